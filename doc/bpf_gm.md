# bpf_gm unit transconductor

## 1. Design

bpf_gm is the unit transconductor of the filter. Every gyrator half, cross-coupling cell, termination and the
input stage is built from whole units placed in parallel, and the units on one node share that node's
common-mode loop.

The signal path is an NMOS differential pair (M1, M2) on an NMOS tail (M0), cascoded by M3 and M4 and loaded
by PMOS current sources (M5, M6). The cascode gates sit on vdda. The pair drain is then one cascode Vgs below
vdda while the outputs sit 0.25 V below it, so the pair and the cascode share the headroom in the same way at
every supply. Without the cascode the short input pair gives a cell gain of only 25 to 30 dB.

The phase of G sets the Q of the filter's resonators, because two lagging units in a gyrator act as a negative
conductance of about G times the lag on each node. Most of the lag comes from the cascode node (pair drain to
cascode source), whose capacitance is dominated by gate overlap and junctions that scale with width. The pair
is therefore narrow (7 um at L = 0.13 um) and runs at 34 uA per side, and the cascode uses L = 0.15 um, which
puts the cascode pole near 6 GHz. The remaining lag of about 30 ps (2.8 degrees at 265 MHz, gm bench, tt) is
not cancelled in the cell. The synthesis carries it as a delay on every transconductance (bpf265 element
synthesis, section 1).

Lead capacitors from each input onto the output of the opposite device were tried and removed. They cut the
lag from 2.8 to 1.2 degrees (gm bench, tt), but they also pass each output back to its own input. The two
units of a gyrator are not equal in size, so this reverse path does not cancel and acts as a capacitive
coupling between the V and U nodes. With them the filter peaked by 25 dB at 317 MHz (bench ac, tt, schematic).

A cross-coupled NMOS pair (M14, M15) with its own small tail (M16) cancels about half of the remaining output
conductance. Its tail is mirrored from nb, so its gm follows the constant-gm bias. A cross-coupled PMOS pair
from vdda was rejected. Its gates would sit at the node common mode, so it would run at Vsg = vdda - vcm, about
0.25 V, deep in weak inversion. One-device operating points put its current at 2.3 nA at ss_cold, 74 nA at tt
and 1.2 uA at ff_hot (W/L = 20), a 500-fold spread that over-cancels at ff_hot. Its current also grows without
bound as one output falls, so it latches after a clamp. The tail of M14 and M15 bounds the positive feedback
to 1.25 uA, and the cell cannot latch.

The common-mode feedback is a differential-difference stage. M8 and M9 compare outp with vcm, and M11 and M12
compare outn with vcm. The drains of the vcm devices feed the diode M7, which is the cmo output. The level
above ties cmo to cmg, so M7 and the loads form a mirror of ratio 6.8. At balance M7 carries 5 uA, and the
loads then carry the current that the tail and the negative-conductance pair draw on each side. C1 and C2
(4.1 fF each) couple the outputs straight onto cmo, a path past the sensing pairs that cancels part of the
phase lag at cmo. Without them the cmfb bench gave 47.7 degrees at ss_cold, which leaves too little margin.
There is no resistor on the outputs.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | Differential input, common mode at vcm |
| outp, outn | output | Differential current output. A positive v(inp) - v(inn) drives current into outp (the inp device drains outn) |
| cmo | output | Output of the cell's common-mode amplifier (diode M7) |
| cmg | input | Gate line of the PMOS loads. Tied to cmo of every unit on the same node |
| nb | input | Tail bias line. Gate voltage of a diode-connected sg13_lv_nmos W=2u L=0.5u at 5 uA (tt) |
| vcm | input | Node common-mode reference, about vdda - 0.25 V. Drives gates only |
| vdda, vssa | supply | 1.08 to 1.32 V, ground |

## 3. Devices

Every device is listed below with its size and the reason for it.

| Device | Type | W / L / ng | Reason |
|---|---|---|---|
| M1, M2 | nmos | 7u / 0.13u / 2 | Narrow for low input capacitance and low drain overlap on the cascode node |
| M0 | nmos | 26u / 0.5u / 13 | 13 x the nb reference device, 68 uA at tt |
| M3, M4 | nmos | 6u / 0.15u / 2 | Short L for a fast cascode node, width leaves the pair its Vds at ff_hot |
| M5, M6 | pmos | 36u / 0.75u / 6 | Vdsat 0.16 V (tt) to 0.18 V (ff_hot) at Vsd 0.25 V, L for gain at ff_hot |
| M14, M15 | nmos | 0.3u / 1u / 1 | gm near 9 uS, about half of the conductance left after the cascode |
| M16 | nmos | 0.5u / 0.5u / 1 | Quarter of the reference, bounds the latch current |
| M7 | pmos | 5.3u / 0.75u / 1 | M5 / 6.8, carries the 5 uA that balances the loads at vcm |
| M8, M9, M11, M12 | nmos | 1u / 1u / 1 | Long, for linear range over the node swing |
| M10, M13 | nmos | 2u / 0.5u / 1 | 1 x the reference, 5 uA each |
| C1, C2 | cap_cmim | 1.6u x 1.6u | Feedforward onto cmo, sets the loop phase |
| C3 to C6 | cap_cpara | 2 to 3 fF | Estimated wire loads on tail, pair drains and cmo |

The tail ratio to the nb reference is 13 for the pair, 2 x 1 for the sensing pairs and 0.25 for the
negative-conductance pair, 15.25 in all.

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

Every figure in this section was taken on the schematic, with each bench run once per corner and no mismatch
samples. The gm bench holds the outputs on 1.2 pF of cap_cmim per side, shorted differentially so that the
cell's own loop sets the common mode. Capacitances are AC admittances at 1 MHz of an unloaded unit. The phase
of G is taken at 265 MHz on a unit whose outputs are held at vcm by 0 V sources, with G = (current into outp -
current into outn) / (v(inp) - v(inn)), and the flatness is the spread of |G| from 150 to 400 MHz. The output
conductance is measured across both outputs.

The gm bench runs each corner at two reference currents. The unit current (iunit) is the reference that gives
G = 0.5 mS at that corner and stands for the constant-gm bias, and 5 uA is the fixed reference.
The unit current points are listed first (gm bench).

| Figure | tt (5 uA) | ss_cold (5.3 uA) | ff_hot (4.9 uA) |
|---|---|---|---|
| gm_unit_us | 497.0 | 501.4 | 500.8 |
| gm_phase_deg (negative is a lag) | -2.82 | -3.03 | -2.64 |
| gm_delay_ps | 29.6 | 31.8 | 27.7 |
| gm_flat_pct | 0.09 | 0.12 | 0.08 |
| gout_unit_us | 2.41 | 1.57 | 4.18 |
| gain_unit_db | 46.3 | 50.1 | 41.6 |
| cin_unit_ff | 12.3 | 12.4 | 12.3 |
| cout_unit_ff | 39.5 | 39.2 | 40.3 |
| itot_unit_ua | 80.3 | 69.1 | 93.0 |

The same figures at the fixed 5 uA reference (gm bench) follow, with the phase margin of the cmfb bench.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 497.0 | 481.7 | 507.2 |
| gm_phase_5ua_deg | -2.82 | -3.14 | -2.61 |
| gout_us | 2.41 | 1.44 | 4.28 |
| gain_db | 46.3 | 50.5 | 41.5 |
| gm_4ua_us, gm_6p5ua_us | 429, 590 | 413, 576 | 441, 597 |
| gain_4ua_db, gain_6p5ua_db | 47.5, 44.8 | 52.1, 48.7 | 42.5, 40.2 |
| gmid_pair | 16.0 | 18.8 | 14.1 |
| itot_ua | 80.3 | 65.4 | 94.6 |
| cin_ff | 12.3 | 12.4 | 12.3 |
| cout_ff | 39.5 | 39.1 | 40.4 |
| cnb_ff | 111.7 | 112.5 | 112.1 |
| cm_error_mv (one unit, three tied units) | -10.0 | -8.0 | -11.5 |
| recover_cm_mv, recover_vd_mv | -10.0, 0.08 | -8.0, 0.12 | -11.5, 0.03 |
| pd_na | 1.1 | 0.07 | 33.7 |
| pm_deg (worse node, cmfb bench) | 51.7 | 50.6 | 54.1 |
| ugf_mhz (21 units on 2.4 pF, cmfb bench) | 59.8 | 61.0 | 55.7 |

The cmfb bench breaks the cmo and cmg lines of a 21-unit node on 2.4 pF per side (node A) and of a 4-unit
node on 2.0 pF per side (node B), and takes the return ratio from one voltage-injection and one
current-injection run. Node B has the lower margin at every corner.

The recovery figures are taken 135 ns after the ground clamps and then the differential clamp release the
outputs. The powered-down unit has nb at vssa and cmo and cmg at vdda, with its nodes at vssa.

Note that the unit current follows the tail. At fast and hot the tail Vds of 0.59 V adds channel-length
modulation, so the tail carries about 16 times the reference instead of 13, and less reference is needed for
0.5 mS there than at typical.

In the filter the units are biased by bpf_bias. The gmtrack bench feeds one unit from bpf_bias and gives
the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 497.8 | 461.1 | 538.5 |
| gm_phase_deg | -2.82 | -3.26 | -2.49 |
| gout_us | 2.39 | 1.18 | 4.76 |
| gain_db | 46.4 | 51.9 | 41.1 |
| itot_ua | 80.5 | 61.5 | 102.7 |
| G x R against tt (%) | 0 | +1.0 | -1.4 |

The lag and the output conductance both move with the corner. Slow and cold gives more lag and less loss than
typical, and fast and hot gives less lag and more loss.

## 6. Crossings and mismatch

These runs were made once on the schematic, outside the sign-off corners, at the unit current of the nearer
corner. They were made while the lead capacitors of section 1 were still in the cell and were not repeated
after their removal. The capacitors do not change the operating point or the gm and gain figures, which are
taken at 1 kHz. Their removal moved the cmfb margin by 0.2 degrees or less at the sign-off corners. The phase
of G at the crossings was not measured again and is left out.

| Run | Result |
|---|---|
| gm, ff process, 85 C, 1.08 V, 4.9 uA | gm 460 uS, gain 42.9 dB, pair margin 63 mV, cascode margin 44 mV |
| gm, ss process, -20 C, 1.32 V, 5.3 uA | gm 564 uS, gain 48.0 dB, all margins above 110 mV |
| cmfb, ff process, 85 C, 1.08 V | pm_deg 54.0, ugf 51 MHz |

The net output conductance stayed positive in every run. Mismatch samples were not run on this sizing.

## 7. Not covered

The cell's own two-tone linearity was not run. The filter's im3 bench covers it at typical. The loop margin
assumes no transmission backwards across the cmo and cmg break, which holds to the extent that the Cgd of the
sensing pairs can be neglected.

The cell has no deliberate path from its outputs back to its inputs. What remains is the gate-drain overlap of
the pair behind the cascode, which was not measured on its own. The filter's response with this sizing, and
how far it depends on the lag of the units, is given in bpf265 element synthesis, section 6.
