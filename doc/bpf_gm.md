# bpf_gm unit transconductor

## 1. Design

bpf_gm is the unit transconductor of the filter. Every gyrator half, cross-coupling cell, termination and the
input stage is built from whole units placed in parallel, and the units on one node share that node's
common-mode loop.

The signal path is an NMOS differential pair (M1, M2) on an NMOS tail (M0), cascoded by M3 and M4 and loaded
by PMOS current sources (M5, M6). The cascode gates sit on vdda. The pair drain is then one cascode Vgs below
vdda while the outputs sit 0.25 V below it, so the pair and the cascode share the headroom in the same way at
every supply. Without the cascode the short input pair gives a cell gain of only 25 to 30 dB.

A cross-coupled NMOS pair (M14, M15) with its own small tail (M16) cancels about half of the remaining output
conductance. Its tail is mirrored from nb, so its gm follows the constant-gm bias. A cross-coupled PMOS pair
from vdda was rejected. Its gates would sit at the node common mode, so it would run at Vsg = vdda - vcm, about
0.25 V, deep in weak inversion. One-device operating points put its current at 2.3 nA at ss_cold, 74 nA at tt
and 1.2 uA at ff_hot (W/L = 20), a 500-fold spread that over-cancels at ff_hot. Its current also grows without
bound as one output falls, so it latches after a clamp. The tail of M14 and M15 bounds the positive feedback
to 1.25 uA, and the cell cannot latch.

The common-mode feedback is a differential-difference stage. M8 and M9 compare outp with vcm, and M11 and M12
compare outn with vcm. The drains of the vcm devices feed the diode M7, which is the cmo output. The level
above ties cmo to cmg, so M7 and the loads form a mirror of ratio 5.5. At balance M7 carries 5 uA, and the
loads then carry the current that the tail and the negative-conductance pair draw on each side. C1 and C2
(13 fF each) couple the outputs straight onto cmo, a path past the sensing pairs that cancels part of the
phase lag at cmo. With C1 and C2 cut to 1u x 1u the cmfb bench gave 58.6 degrees at tt instead of 73.4.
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
| M1, M2 | nmos | 16u / 0.15u / 4 | Short L for low input capacitance, gm/Id 18 to 25 at 25 to 31 uA |
| M0 | nmos | 20u / 0.5u / 10 | 10 x the nb reference device, 50 uA at tt |
| M3, M4 | nmos | 4u / 0.3u / 2 | Narrow, so that Vgs leaves Vds to both pair and cascode at ff_hot |
| M5, M6 | pmos | 24u / 0.5u / 6 | Vdsat 0.13 to 0.17 V at Vsd 0.25 V, L for low gds |
| M14, M15 | nmos | 0.3u / 1u / 1 | gm near 9 uS, about half of the conductance left after the cascode |
| M16 | nmos | 0.5u / 0.5u / 1 | Quarter of the reference, bounds the latch current |
| M7 | pmos | 4.4u / 0.5u / 1 | M5 / 5.5, carries the 5 uA that balances the loads at vcm |
| M8, M9, M11, M12 | nmos | 1u / 1u / 1 | Long, for linear range over the node swing |
| M10, M13 | nmos | 2u / 0.5u / 1 | 1 x the reference, 5 uA each |
| C1, C2 | cap_cmim | 3u x 3u | Feedforward onto cmo, sets the loop phase |
| C3 to C6 | cap_cpara | 2 to 3 fF | Estimated wire loads on tail, pair drains and cmo |

The tail ratio to the nb reference is 10 for the pair, 2 x 1 for the sensing pairs and 0.25 for the
negative-conductance pair, 12.25 in all.

## 4. Headroom

One-device operating points were run first, with the drain at the node common mode. The pair device
(W=16u L=0.15u ng=4) and the load device (W=24u L=0.5u ng=6) each carried 25 uA. Their figures are listed
below.

| Corner | NMOS Vth (V) | NMOS Vgs (V) | NMOS gm/Id (1/V) | PMOS Vth (V) | PMOS Vsg (V) | PMOS Vdsat at Vsd 0.25 V (V) |
|---|---|---|---|---|---|---|
| ss_cold (1.08 V, -20 C) | 0.515 | 0.515 | 24.5 | 0.431 | 0.526 | 0.131 |
| ff_hot (1.32 V, 85 C) | 0.404 | 0.375 | 19.4 | 0.283 | 0.379 | 0.169 |

At ss_cold the pair Vgs is 0.52 V, so the tail keeps 0.30 V.
The tightest corner is fast and hot at low supply, where the cascode sits at its saturation edge
(section 6).

## 5. Results

The figures below come from the gm and cmfb benches on the schematic, at each corner with a 5 uA reference.
The gm bench holds the outputs on 1.2 pF of cap_cmim per side, shorted differentially so that the cell's own
loop sets the common mode. Capacitances are AC admittances at 1 MHz of an unloaded unit. The cmfb bench breaks
the cmo and cmg lines of a 12-unit node on 1.0 pF per side and of a 4-unit node on 2.0 pF per side, and takes
the return ratio from one voltage-injection and one current-injection run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 496.9 | 499.6 | 485.7 |
| gout_us | 2.12 | 1.51 | 3.91 |
| gain_db | 47.4 | 50.4 | 41.9 |
| gm_4ua_us, gm_6p5ua_us | 426, 594 | 425, 603 | 420, 574 |
| gain_4ua_db, gain_6p5ua_db | 48.9, 45.7 | 52.0, 48.7 | 43.0, 40.5 |
| gmid_pair | 20.9 | 24.8 | 18.1 |
| itot_ua | 67.3 | 55.3 | 78.5 |
| cin_ff | 28.4 | 28.5 | 28.7 |
| cout_ff | 40.6 | 41.3 | 40.4 |
| cnb_ff | 88.9 | 89.2 | 89.4 |
| vds_tail_mv, tail_margin_mv | 477, 340 | 300, 183 | 662, 502 |
| vsd_load_mv, load_margin_mv | 261, 109 | 261, 132 | 260, 81 |
| pair_margin_mv | 77 | 117 | 33 |
| cascode_margin_mv | 96 | 164 | 22 |
| cm_error_mv (one unit, three tied units) | -11.1 | -11.0 | -9.6 |
| recover_cm_mv, recover_vd_mv | -11.1, 0.08 | -11.0, 0.11 | -9.6, 0.04 |
| pd_na | 1.7 | 0.12 | 38.5 |
| pm_deg (worse node) | 73.4 | 73.2 | 74.5 |
| ugf_mhz (12 units on 1.0 pF) | 89.4 | 91.2 | 83.5 |

The recovery figures are taken 135 ns after the ground clamps and then the differential clamp release the
outputs. The powered-down unit has nb at vssa and cmo and cmg at vdda, with its nodes at vssa.

Note that the unit current follows the tail. The figures above hold the reference at 5 uA at every corner,
while the constant-gm bias moves it, and the tail Vds of 0.66 V at ff_hot adds channel-length modulation.

## 6. Crossings and mismatch

These runs were made once, outside the sign-off corners.

| Run | Result |
|---|---|
| gm, ff process, 85 C, 1.08 V | gain 42.3 dB, gm 448 uS, cascode margin -2 mV (at the edge), pair margin 35 mV |
| gm, ss process, -20 C, 1.32 V | gain 48.5 dB, gm 561 uS, all margins above 110 mV |
| cmfb, ff process, 85 C, 1.08 V | pm_deg 74.5, ugf 78 MHz |
| gm, ss_cold, 5 mismatch samples | gout 0.98 to 1.71 uS, gain 49.5 to 54.0 dB, cm_error -17.3 to +3.0 mV |
| gm, ff_hot, 5 mismatch samples | gout 3.53 to 4.15 uS, gain 41.5 to 42.7 dB, cm_error -15.7 to +4.8 mV |

The net output conductance stayed positive in every run. Five samples say nothing about yield, and the
common-mode error in mismatch approaches the 20 mV target, so the sense pairs are the first candidates for
a larger area.

## 7. Not covered

The cell's own two-tone linearity was not run. The filter's im3 bench covers it at typical. The loop margin
assumes no transmission backwards across the cmo and cmg break, which holds to the extent that the Cgd of the
sensing pairs can be neglected.
