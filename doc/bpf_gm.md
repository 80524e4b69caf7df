# bpf_gm unit transconductor

## 1. Design

bpf_gm is the unit transconductor of the filter. Every gyrator half, cross-coupling cell, termination and the
input stage is built from whole units placed in parallel, with one half unit (bpf_gmh) where a count ends in
0.5. The units on one node share that node's common-mode loop, bpf_cmfb (doc/bpf_cmfb.md), which drives
their load gate line cmg.

The signal path is an NMOS differential pair (M1, M2) on an NMOS tail (M0), cascoded by M3 and M4 and loaded
by PMOS current sources (M5, M6). The cascode gates sit on vdda. The pair drain is then one cascode Vgs below
vdda while the outputs sit 0.25 V below it, so the pair and the cascode share the headroom in the same way at
every supply. Without the cascode the short input pair gives a cell gain of only 25 to 30 dB.

The phase of G sets the Q of the filter's resonators, because two lagging units in a gyrator act as a negative
conductance of about G times the lag on each node. Most of the lag comes from the cascode node (pair drain to
cascode source), whose capacitance is dominated by gate overlap and junctions that scale with width. The pair
is therefore narrow (7 um at L = 0.13 um) and runs at 34 uA per side, and the cascode uses L = 0.15 um, which
puts the cascode pole near 5.4 GHz. The remaining lag of about 30 ps (2.8 degrees at 265 MHz, gm bench, tt)
is not cancelled in the cell. It is cancelled at the node by bpf_lead under the fixed capacitor plates
(section 7).

Lead capacitors from each input onto the output of the opposite device were tried and removed. They cut the
lag from 2.8 to 1.2 degrees (gm bench, tt), but they also pass each output back to its own input. The two
units of a gyrator are not equal in size, so this reverse path does not cancel and acts as a capacitive
coupling between the V and U nodes. With them the filter peaked by 25 dB at 317 MHz (bench ac, tt, schematic).

bpf_gmh is half of bpf_gm, every device at half the width, the same length and the same current density. Its
pair and cascode keep two fingers, so that the drain junctions on the cascode node scale with width as in
the unit and the lag stays that of the unit.

## 2. Ports

The ports of bpf_gm and bpf_gmh are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | Differential input, common mode at vcm |
| outp, outn | output | Differential current output. A positive v(inp) - v(inn) drives current into outp (the inp device drains outn) |
| cmg | input | Gate line of the PMOS loads, driven by the bpf_cmfb of the node |
| nb | input | Tail bias line. Gate voltage of a diode-connected sg13_lv_nmos W=2u L=0.5u at 5 uA (tt) |
| vdda, vssa | supply | 1.08 to 1.32 V, ground |

## 3. Devices

Every device of bpf_gm is listed below with its size and the reason for it. bpf_gmh halves every width, with
M0 at 13u in 6 fingers (6.5 x the reference) and M5, M6 at 18u in 3 fingers.

| Device | Type | W / L / ng | Reason |
|---|---|---|---|
| M1, M2 | nmos | 7u / 0.13u / 2 | Narrow for low input capacitance and low drain overlap on the cascode node |
| M0 | nmos | 26u / 0.5u / 13 | 13 x the nb reference device, 68 uA at tt |
| M3, M4 | nmos | 6u / 0.15u / 2 | Short L for a fast cascode node, width leaves the pair its Vds at ff_hot |
| M5, M6 | pmos | 36u / 0.75u / 6 | Vdsat 0.16 V (tt) to 0.18 V (ff_hot) at Vsd 0.25 V, L for gain at ff_hot |
| C3 to C5 | cap_cpara | 2 to 3 fF | Estimated wire loads on tail and pair drains |
| C6 to C21 | cap_cpara | 0.11 to 11.9 fF | Pin wiring of the drawn leaf, see below |

C6 to C21 carry the wiring of each pin of the drawn leaf, from Magic's extraction of bpf_gm alone (the leaf
tables of synth/pair_loads.toml): 8.0 fF on outp, 7.4 fF on outn, 4.1 fF on inp and 3.8 fF on inn, of which
2.6 to 2.8 fF runs from each output to cmg and 1.3 fF from each input to nb. Wiring to the supplies and to
the leaf's own nets is lumped onto vssa (cmg's onto vdda), and couplings under 0.1 fF are left out. bpf_gmh
carries its own leaf's figures in the same places (6.3, 5.8, 4.0 and 3.7 fF). tests/test_leaf_wiring.py holds
every estimate of 0.2 fF or more to within 10% of the drawn leaf. The pair's extraction holds this wiring
itself, so the pair's schematic view and the node fixtures leave it out of their lumps.

## 4. Headroom

The pair and the cascode share Vgs1 less the two saturation voltages. The margins below (Vds less Vdsat) come
from the operating point of the gm bench at a 5 uA reference. The tightest corner is fast and hot, where the
pair Vgs is lowest.

| Corner | Tail margin (mV) | Pair margin (mV) | Cascode margin (mV) | Load margin (mV) |
|---|---|---|---|---|
| tt | 270 | 92 | 148 | 102 |
| ss_cold | 120 | 120 | 222 | 125 |
| ff_hot | 427 | 63 | 67 | 76 |

## 5. Results

Every figure in this section was taken on the schematic with the gm bench, run once per corner with no
mismatch samples. Each unit in the bench has a bpf_cmfb of one unit (units = 1) on its outputs, so every
output figure includes the unit's share of its node's loop. The bench holds the outputs on 1.2 pF of cap_cmim
per side, shorted differentially so that the loop sets the common mode. Capacitances are AC admittances per
side at 1 MHz of an unloaded unit. The phase of G is taken at 265 MHz on a unit whose outputs are held at vcm
by 0 V sources, with G = (current into outp - current into outn) / (v(inp) - v(inn)), and the flatness is the
spread of |G| from 150 to 400 MHz. The output conductance is per side (the bench drives 1 V across both
outputs and doubles the current), and the unit's gain is G over it.

These runs are the ones kept in synth/unit_runs, taken before the schematic carried its drawn leaf's pin
wiring (C6 to C21). The capacitances below are therefore those of the devices and the inner-net estimates
alone; the leaf wiring adds about 8 fF a side to cout_unit_ff and 4 fF to cin_unit_ff, and the synthesis
adds it to these figures itself (synthesis.md section 11.1).

The gm bench runs each corner at two reference currents. The unit current (iunit) is the reference that gives
G = 0.5 mS at that corner and stands for the constant-gm bias, and 5 uA is the fixed reference. The figures
that the synthesis and the real-number model take are those at the unit current, listed first (gm bench).

| Figure | tt (5 uA) | ss_cold (5.3 uA) | ff_hot (4.9 uA) |
|---|---|---|---|
| gm_unit_us | 497.0 | 501.4 | 500.8 |
| gout_side_us | 4.83 | 3.13 | 8.35 |
| gain_unit_db | 40.3 | 44.1 | 35.6 |
| gm_phase_deg (negative is a lag) | -2.82 | -3.03 | -2.64 |
| gm_delay_ps | 29.6 | 31.8 | 27.7 |
| gm_flat_pct | 0.09 | 0.12 | 0.08 |
| cin_unit_ff | 12.3 | 12.4 | 12.3 |
| cout_unit_ff | 39.5 | 39.2 | 40.3 |
| cout_cmfb_ff (part of cout_unit_ff) | 12.1 | 12.2 | 12.1 |
| itot_unit_ua | 80.3 | 69.1 | 93.0 |
| gm_half_us | 245.2 | 247.7 | 246.7 |
| gm_half_phase_deg | -2.89 | -3.09 | -2.71 |
| cin_half_ff | 6.19 | 6.24 | 6.20 |
| cout_half_ff | 21.1 | 20.9 | 21.4 |

The half unit's output conductance (gout_half_side_us, 1.58 uS at tt) is printed but is not half of the
unit's, because a bpf_cmfb of half a unit has a negative-conductance pair of 0.15 um width, narrower than any
finger on a real node. On a node the half unit shares the node's loop, and its share is half that of a unit.

The same figures at the fixed 5 uA reference (gm bench) follow.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 497.0 | 481.7 | 507.2 |
| gm_phase_5ua_deg | -2.82 | -3.14 | -2.61 |
| gout_5ua_side_us | 4.83 | 2.87 | 8.55 |
| gain_5ua_db | 40.3 | 44.5 | 35.5 |
| gm_4ua_us, gm_6p5ua_us | 429, 591 | 413, 576 | 441, 597 |
| gain_4ua_db, gain_6p5ua_db | 41.5, 38.8 | 46.0, 42.7 | 36.5, 34.1 |
| gmid_pair | 16.0 | 18.8 | 14.1 |
| itot_ua | 80.3 | 65.4 | 94.6 |
| cin_ff | 12.3 | 12.4 | 12.3 |
| cout_ff | 39.5 | 39.1 | 40.4 |
| cnb_ff | 111.7 | 112.5 | 112.1 |
| cm_error_mv (one unit, three units on one loop) | -10.0, -10.3 | -8.0, -8.3 | -11.5, -11.5 |
| recover_cm_mv, recover_vd_mv | -10.0, 0.08 | -8.0, 0.12 | -11.5, 0.03 |
| pd_na | 1.1 | 0.07 | 33.7 |

The unit's gain is below the 40 dB that the plan needs at ff_hot (35.6 dB) and only just above it at tt
(40.3 dB). The gain figures printed before this revision took the output conductance across both outputs as
if it were per side and read 6 dB high. The negative-conductance pair cancels 7.7 uS per side at ss_cold,
8.4 uS at tt and 8.7 uS at ff_hot (a unit at its unit current with and without the pair's tail, schematic), while the conductance it cancels
(load and cascode) moves from 10.8 to 17.0 uS. A tail that follows that conductance is not built yet.

The recovery figures are taken 135 ns after the ground clamps and then the differential clamp release the
outputs. The powered-down unit has nb at vssa and cmg at vdda, with its nodes at vssa.

Note that the unit current follows the tail. At fast and hot the tail Vds of 0.59 V adds channel-length
modulation, so the tail carries about 16 times the reference instead of 13, and less reference is needed for
0.5 mS there than at typical.

## 6. Mismatch

Ten mismatch samples (seed 1) of the gm bench were run at ss_cold and ff_hot on the schematic. Each sample
has one unit with a bpf_cmfb of one unit, the worst case for the loop's own mismatch, because a node's loop
is made of N unit-width fingers. The ranges over the samples are given below (gm bench).

| Figure | ss_cold | ff_hot |
|---|---|---|
| gm_unit_us | 470 to 551 | 478 to 537 |
| gout_side_us | 2.47 to 5.13 | 6.91 to 10.38 |
| gain_unit_db | 40.0 to 46.6 | 33.8 to 36.8 |
| gm_phase_deg | -3.21 to -2.79 | -2.75 to -2.50 |
| cm_error_mv | -26.4 to 7.7 | -29.9 to 5.7 |
| pair_margin_mv | 105 to 131 | 50 to 74 |
| cascode_margin_mv | 203 to 239 | 48 to 84 |

The output conductance per side stayed positive in every sample.

## 7. Lag lead

bpf_lead is a triode NMOS (W 4.4 um, L 1 um, gate on vdda) between the bottom of a fixed cap_cmim plate and
vssa. The plate's bottom sits at vssa, so the device runs at Vds = 0 and Vgs = vdda. At L = 1 um its
resistance moves over the corners as the units' lag needs: mobility and threshold make it 629 ohm at ss_cold,
686 ohm at tt and 803 ohm at ff_hot. A short device (L = 0.13 um) moved the other way (860, 699 and 694 ohm)
and gave twice the lead at ss_cold that it gave at ff_hot. Together with the fixed share, which the trim code
moves (less switched capacitance at ss_cold), the lead then follows the lag.

The lead bench builds a representative node: one unit with its bpf_cmfb, three bpf_cap units a side at the
corner's trim code, their three fixed plates (6.71 um x 6.71 um) each in series with one bpf_lead, and
13 fF of wire, all on bpf_bias. A copy without the leads gives the lag without them. The node lag is
-(phase of v(out)/v(in) + 90 degrees) of the integrator, so it includes the loss angle of the output
conductance. The lead is the difference of the two, and the net lag is the lag of G less the lead
(lead bench, schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lead_r_ohm | 686 | 629 | 803 |
| gm_phase_deg | -2.82 | -3.26 | -2.49 |
| node_lag_plain_deg (without lead) | 2.23 | 2.96 | 1.40 |
| node_lag_lead_deg (with lead) | -0.52 | -0.24 | -1.07 |
| lead_deg | 2.74 | 3.20 | 2.47 |
| net_lag_deg | 0.08 | 0.06 | 0.01 |
| node_c_ff (per side) | 335 | 318 | 353 |
| fixed_share | 0.62 | 0.71 | 0.53 |

The net lag is 0.08 degrees or less at all three corners and spreads by 0.06 degrees. The lead at ss_cold is
1.29 times that at ff_hot.

The lead of a node is about w R C_plate p, with C_plate the plate of one bank unit, R the lead resistance of
that plate and p the node's fixed share at its corner code. A node whose fixed share at tt is p therefore
needs R = 686 ohm x 0.62 / p under every fixed plate, which is a bpf_lead of width 4.4 um x p / 0.62 at
L = 1 um (R scales as 1/W at fixed L). A node with no fixed plate (V3 in the present design) gets no lead
from this rule. The lead is not yet placed in the core, because bpf_cap has no port for its fixed plate's
bottom.

## 8. Crossings

These runs were made once on the schematic, outside the sign-off corners, at the unit current of the nearer
corner, on the cell before the common-mode loop was moved into bpf_cmfb and with the lead capacitors of
section 1 still in it. They were not repeated.

| Run | Result |
|---|---|
| gm, ff process, 85 C, 1.08 V, 4.9 uA | gm 460 uS, pair margin 63 mV, cascode margin 44 mV |
| gm, ss process, -20 C, 1.32 V, 5.3 uA | gm 564 uS, all margins above 110 mV |
| cmfb, ff process, 85 C, 1.08 V | pm_deg 54.0, ugf 51 MHz |

## 9. Not covered

The cell's own two-tone linearity was not run. The filter's im3 bench covers it at typical. The loop margin
assumes no transmission backwards across the cmg break, which holds to the extent that the Cgd of the
sensing pairs can be neglected.

The cell has no deliberate path from its outputs back to its inputs. What remains is the gate-drain overlap of
the pair behind the cascode, which was not measured on its own.
