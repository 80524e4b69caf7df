# bpf_cap, bpf_capf and bpf_capm trim capacitor units

## 1. Design

bpf_cap is one side of a grounded node capacitor, and bpf_capf one side of a floating coupling capacitor. Each unit is a fixed cap_cmim plus four binary bits. Bit k is a cap_cmim of 2^k equal unit plates (m = 2^k) in series with a switch of 2^(k+1) equal fingers, so every bit keeps the same share of residual capacitance when its switch is open. Code 0 is the smallest capacitance and code 15 the largest. Every capacitor of the filter, C12 and C23 included, follows the same four trim lines.

In bpf_cap the bit plates go to vssa through NMOS switches (0.2 um fingers, L = 0.13 um) whose gates are driven to vdda to switch a bit in. The node sits near vdda - 0.25 V. The fixed plate (68.6 fF) lies between the ports `fixed` and `fbot`, and the level above ties `fbot` to vssa. The level above ties `fixed` to `a` to use it, or to vssa to leave it out, and design.json gives for each node how many units have it left out (`fixed_off`). This lets the untrimmed capacitance of the cells on a node take the place of fixed MIM, so the node as a whole keeps the bank's relative step.

In bpf_capf the fixed plate (73.6 fF) lies between `a` and `b`, and each bit plate hangs from `a` and reaches `b` through a PMOS switch (1.8 um fingers, L = 0.13 um, n-well at vdda). Both plates sit at the node common mode, so a bit is switched in by driving its gate tkb to vssa. The PMOS width is set by the Q row at ss_cold, where the gate overdrive is smallest.

## 2. Ports

The ports of bpf_cap are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| a | inout | Node side |
| t0, t1, t2, t3 | input | Trim bits, vdda switches the bit in |
| vssa | supply | Ground, NMOS bulk and switch sources |
| fixed | inout | Fixed plate, tied to a (used) or to vssa (left out) |
| fbot | inout | Bottom of the fixed plate, tied to vssa in the level above |

The ports of bpf_capf are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| a | inout | Side of the first node, bit plates |
| b | inout | Side of the second node, switch side |
| t0b, t1b, t2b, t3b | input | Inverted trim bits, vssa switches the bit in |
| vdda | supply | Supply, n-well of the switches |

## 3. Characteristics

A bpf_cap unit gives C(code) = 68.6 fF + 3.71 fF x (15 x 0.095 + 0.905 x code) per side from its MIM and switches alone. An open NMOS switch leaves 9.5 % of its bit's capacitance on the node. The LSB plate is made 0.7 % larger than the unit plate to balance its own switch residual, which is larger than that of the wider bits. A bpf_capf unit gives C_ab(code) = 73.6 fF + 3.34 fF x code from its MIM and switches alone. An open PMOS switch leaves no measurable coupling (0.02 % of its bit), but the switches load the b side with 30 fF at code 0 rising by 5.06 fF per code, which the unit table (synth/unit_figures.toml) passes on to the synthesis. Seen from the a side, an open bit keeps about 40 % of its plate through the switch junction to the n-well, so the a side gains only 1.98 fF a code and its largest step (7 to 8) lies 29 % above its mean step.

The drawn unit adds its own wiring (section 4): in bpf_cap 1.36, 2.47, 5.44 and 10.61 fF from the top plate onto the bit plates, 33 to 37 % of each bit's MIM, 1.2 to 7.4 fF from each bit plate to quiet nets and 9.0 fF from the top plate to quiet nets; in bpf_capf 1.32 to 10.53 fF onto the bit plates, 0.56 to 4.80 fF from the bit plates to the switch side, 1.89 fF between the sides, 8.5 fF (a side) and 12.4 fF (b side) to quiet nets. That wiring follows no MIM corner, so at mid code the drawn bpf_cap is 26 fF and the drawn bpf_capf 14 fF heavier than their MIM and switches alone.

The trim bench measures Im(Y)/w at 265 MHz at all 16 codes on four units of each form. The columns MIM and switches are the unit schematic as it stood with 0.1 fF per LSB on the bit bottom plates and no other wiring, the runs that the unit table keeps (synth/unit_runs, benches/trim.sp). The columns drawn are the units as drawn for the pair, from their extraction (bench trim of `signoff sim signoff/bpf265.toml trim` on this revision, which lists both units by their layout).

| Figure | tt MIM and switches | tt drawn | ss_cold MIM and switches | ss_cold drawn | ff_hot MIM and switches | ff_hot drawn |
|---|---|---|---|---|---|---|
| bpf_cap mid-range (fF a unit) | 99.07 | 125.21 | 108.49 | 134.68 | 89.65 | 115.73 |
| bpf_cap span (%) | 25.43 | 23.57 | 25.52 | 23.73 | 25.30 | 23.39 |
| bpf_cap largest step (%) | 3.44 | 4.12 | 3.44 | 4.10 | 3.43 | 4.14 |
| bpf_cap lowest bit Q | 92.9 | 54.1 | 65.5 | 39.5 | 121.6 | 61.3 |
| bpf_capf mid-range (fF a unit) | 98.62 | 112.86 | 108.17 | 122.45 | 89.06 | 103.24 |
| bpf_capf span (%) | 25.40 | 28.60 | 25.31 | 28.21 | 25.52 | 29.07 |
| bpf_capf largest step (%) | 3.39 | 4.21 | 3.37 | 4.13 | 3.40 | 4.31 |
| bpf_capf lowest bit Q | 95.3 | 76.5 | 51.9 | 41.9 | 147.6 | 117.2 |

The MIM and switches alone hold a span of 25 % or more in steps of 3.5 % or less at every corner. The drawn bpf_cap misses both: its 9.0 fF to quiet nets does not switch, and its bit wiring is 7 % under to 2 % over binary (doc/bpf_pair.md), so its largest step is 4.1 %. The drawn bpf_capf spans more than its MIM, because the wiring between its sides and onto its bit plates switches with the bits. The lowest bit Q of the drawn bpf_cap falls below 50 at ss_cold (39.5), since the wiring onto each bit adds to the capacitance that its switch carries.

The schematics carry the drawn wiring as estimated wire loads (cap_cpara), so that a simulation of the schematic sees the drawn unit's loads; tests/test_unit_wiring.py holds every estimate of 0.2 fF or more within 10 % of the extraction. Every bench of the sign-off runs both units from their extraction, and the synthesis adds the drawn wiring to the units' MIM and switch figures of the unit table (doc/synthesis.md section 11.3).

## 4. Wiring in the level above

Both units are drawn once, in layout/cap.tcl, and every unit of the filter is that drawing: those of v1, u1, v2, u2 and C12 in bpf_pair, and those of v3, u3 and C23, which the sign-off takes from the unit's own extraction. Every unit of a node is instantiated separately, never with m=. Tie `fbot` of every unit to vssa. Tie `fixed` to the node side for the first `units - fixed_off` units of each node in design.json and to vssa for the rest. Connect `b` of each floating bank to the node named `b` in design.json (v2 for both C12 and C23), because the synthesis counts the switch load there.

## 5. MOS trim unit bpf_capm

bpf_capm is a grounded trim unit without a fixed part. Each of its 15 fingers is a cap_cmim plate (side `cside`) beside an NMOS gate capacitor (width `wcap`, L = 0.5 um, gate on the node, channel on the finger's bottom), and bit k holds 2^k fingers on one NMOS switch of 2^(k+1) fingers sized at 0.06 um per fF of finger capacitance. With the switch closed the MOS capacitor is inverted at Vgs = vcm. Both parameters are set per node, so that the bits carry MOS capacitance in the node's own share. A node's switched fraction then moves over corners with the node itself and no longer with cap_cmim alone, which is what holds its span and step inside the trim window.

Its ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| a | inout | Node side |
| t0, t1, t2, t3 | input | Trim bits, vdda switches the bit in |
| vssa | supply | Ground, NMOS bulk and switch sources |

An open switch leaves about 20 % of a MOS finger on the node (the channel's depletion and junction capacitance), against 9.5 % of a plate. This residual is untrimmed capacitance that moves against the MIM corner, so a node can take MOS bits only where it has fixed plate capacitance to give up. The trim bench measures four units of cside = 2 um and wcap = 2 um (benches/trim.sp, schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bpf_capm mid-range (fF a unit) | 164.6 | 163.8 | 165.2 |
| bpf_capm step (fF a code) | 15.71 | 15.90 | 15.46 |
| Span over largest step R (7.5 for equal steps) | 7.44 | 7.42 | 7.44 |
| Lowest bit Q | 82.7 | 68.8 | 81.4 |

## 6. Node trim window

Span and step of a node both scale with its switched fraction f = (C15 - C0) / C_mid. Both rows hold at every corner only if f_ss / f_ff is at most 3.5 R / 25, where R is the node's span over its largest step. With bits of cap_cmim alone, f follows the MIM corner by the node's untrimmed share p, the share that does not scale with cap_cmim (cells, loop, clamp, switch loads). The trim bench prints p, R and f of every node; p is measured by raising cap_carea and cap_cpara by 10 % and reading codes 0 and 15 again. Its figures for the present design are given below (benches/trim.sp, every bank unit drawn and extracted on the node fixtures, `signoff run signoff/bpf265.toml` of this revision).

| Node | p tt / ss_cold / ff_hot | R tt / ss_cold / ff_hot | f tt / ss_cold / ff_hot | Span (%) | Largest step (%) |
|---|---|---|---|---|---|
| V1 | 0.441 / 0.417 / 0.469 | 5.71 / 5.78 / 5.64 | 0.398 / 0.410 / 0.383 | 19.89 / 20.50 / 19.13 | 3.483 / 3.549 / 3.393 |
| U1 | 0.543 / 0.519 / 0.571 | 5.73 / 5.80 / 5.66 | 0.547 / 0.569 / 0.522 | 27.37 / 28.46 / 26.09 | 4.776 / 4.908 / 4.614 |
| V2 | 0.491 / 0.466 / 0.519 | 6.50 / 6.53 / 6.47 | 0.493 / 0.487 / 0.497 | 24.64 / 24.35 / 24.86 | 3.789 / 3.726 / 3.845 |
| U2 | 0.529 / 0.505 / 0.557 | 5.73 / 5.80 / 5.65 | 0.531 / 0.551 / 0.508 | 26.55 / 27.55 / 25.39 | 4.634 / 4.751 / 4.490 |
| V3 | 0.580 / 0.554 / 0.610 | 5.73 / 5.80 / 5.65 | 0.415 / 0.436 / 0.392 | 20.76 / 21.78 / 19.59 | 3.624 / 3.757 / 3.465 |
| U3 | 0.421 / 0.398 / 0.448 | 5.73 / 5.79 / 5.65 | 0.483 / 0.495 / 0.468 | 24.13 / 24.75 / 23.39 | 4.215 / 4.272 / 4.140 |

R is 5.6 to 5.8 on every node but V2 (6.5 to 6.6), the drawn bpf_cap's own figure (section 3), so 3.5 R / 25 lies at 0.80 to 0.92 and no node can hold both rows at any corner: a span of 25 % brings a largest step of 4.3 % or more. The drawn wiring, 9 fF a unit on the pins and a third of each bit onto its plate, follows no MIM corner, so p lies 0.1 to 0.3 above its value with the units' MIM and switches alone. V2 takes the b side of both floating banks, whose switch junctions switch with the bits, so its f holds over corners (0.98).

On the unit schematics without their wiring and an earlier design, a candidate bank set, synth/design_trim.json, held every node's largest step at 3.45 % or less and brought V1, V2, U1, U2 and U3 inside the window at every corner. Each node got one bpf_capm a side, a fixed cap_cmim plate a side and new bpf_cap counts. Two of the four C12 units and the one C23 unit were turned round, so that their switch side, whose PMOS junctions switch with the bits, lay on V1 and V3. The node totals at code 6 were those of the synthesis, except V3, which kept its total. The sizes were found by superposing the measured 16-code curves of each unit form on the measured node curves at the three corners. The trim bench of that revision gave the figures below (benches/trim.sp, schematic units without their wiring).

| Node | bpf_cap units (fixed plates) | bpf_capm cside, wcap (um) | Plate (um) | Span tt / ss_cold / ff_hot (%) | Largest step tt / ss_cold / ff_hot (%) |
|---|---|---|---|---|---|
| V1 | 2 (0) | 1.68, 1.89 | 5.16 | 25.29 / 25.25 / 25.15 | 3.442 / 3.439 / 3.426 |
| U1 | 12 (11) | 2.36, 4.01 | 4.22 | 25.49 / 25.71 / 25.15 | 3.412 / 3.447 / 3.367 |
| V2 | 3 (2) | 1.86, 2.89 | 5.10 | 25.36 / 25.16 / 25.46 | 3.431 / 3.406 / 3.446 |
| U2 | 25 (23) | 2.99, 3.89 | 5.80 | 25.53 / 25.79 / 25.16 | 3.418 / 3.448 / 3.371 |
| V3 | 1 (0) | 3.30, 0.15 | 2.06 | 24.25 / 25.48 / 22.87 | 3.281 / 3.446 / 3.096 |
| U3 | 24 (21) | 1.27, 1.77 | 5.46 | 25.46 / 25.68 / 25.16 | 3.419 / 3.440 / 3.384 |

V3 could not be brought inside the span window. Its cells were three quarters of its capacitance at code 0 and it had no fixed plate left, so the residual of MOS bits found no room and its switched fraction still fell by about 10 % from ss_cold to ff_hot (doc/failures.md, C7 to C9). The candidate was not taken into design.json, because at the fixed corner codes its nodes weighed 0.8 to 3 % more at ff_hot code 11 and the band there moved down (C6, C9). It was not tried with the drawn units.
