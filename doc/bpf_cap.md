# bpf_cap and bpf_capf trim capacitor units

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

A bpf_cap unit gives C(code) = 68.6 fF + 3.71 fF x (15 x 0.095 + 0.905 x code) per side. An open NMOS switch leaves 9.5 % of its bit's capacitance on the node. The LSB plate is made 0.7 % larger than the unit plate to balance its own switch residual, which is larger than that of the wider bits. A bpf_capf unit gives C_ab(code) = 73.6 fF + 3.34 fF x code. An open PMOS switch leaves no measurable coupling (0.02 % of its bit), but the switches load the b side with 30 fF at code 0 rising by 5.06 fF per code, which synth/gm_unit.toml passes on to the synthesis. The a side is left unloaded.

The trim bench measures Im(Y)/w at 265 MHz at all 16 codes, on four units of each form and on node u2 of the synthesis with its real bpf_gm cells (15 driving, 6 reading), 24 bpf_cap units a side of which 12 have the fixed plate off, and estimated wire and clamp loads. Its figures at the three corners are given below (benches/trim.sp, schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bpf_cap mid-range (fF a unit) | 99.07 | 108.49 | 89.65 |
| bpf_cap span (%) | 25.43 | 25.52 | 25.30 |
| bpf_cap largest step (%) | 3.44 | 3.44 | 3.43 |
| bpf_capf mid-range (fF a unit) | 98.62 | 108.17 | 89.06 |
| bpf_capf span (%) | 25.40 | 25.31 | 25.52 |
| bpf_capf largest step (%) | 3.39 | 3.37 | 3.40 |
| Node u2 mid-range (fF) | 2385 | 2547 | 2233 |
| Node u2 span (%) | 25.35 | 26.09 | 24.37 |
| Node u2 largest step (%) | 3.43 | 3.52 | 3.30 |
| Lowest bit Q, bpf_cap | 92.9 | 65.5 | 121.6 |
| Lowest bit Q, bpf_capf | 95.3 | 51.9 | 147.6 |
| span_pct | 25.35 | 25.31 | 24.37 |
| step_max_pct | 3.44 | 3.52 | 3.43 |

Both unit forms hold a span of 25 % or more in steps of 3.5 % or less at every corner. The u2 node meets both at tt only. Its untrimmed cell capacitance (about a third of the node) does not follow the cap_cmim corner, so its step widens to 3.52 % at ss_cold and its span narrows to 24.37 % at ff_hot. A node meets both rows at every corner only when its parasitic share is near a fifth or less, which is the 5x rule of the synthesis.

## 4. Wiring in the level above

Every unit of a node is instantiated separately, never with m=. Tie `fbot` of every unit to vssa. Tie `fixed` to the node side for the first `units - fixed_off` units of each node in design.json and to vssa for the rest. Connect `b` of each floating bank to the node named `b` in design.json (v2 for both C12 and C23), because the synthesis counts the switch load there.
