# bpf_cmfb node common-mode loop

## 1. Design

bpf_cmfb holds the common-mode loop and the negative-conductance pair of one filter node. Exactly one
bpf_cmfb is placed on each of the six nodes (V1 to V3, U1 to U3), and it drives the load gate line (cmg) of
every bpf_gm and bpf_gmh whose outputs sit on that node. Its capacitance is counted on the node like that of
any other cell.

The cell has one parameter, units, which is the number of unit transconductors whose outputs sit on the
node (a half unit counts 0.5). Every device width is units times the width that one unit needs, made of
fingers of the unit width (ng = ceil(units)), so that a node of N units behaves as N copies of the loop of
one unit. The feed-forward plates grow in area with units. spice/gen_core.py writes units from
synth/design.json.

The common-mode sensing is a differential-difference stage. M8 and M9 compare outp with vcm, and M11 and
M12 compare outn with vcm. The drains of the vcm devices feed the diode M7, which is cmg itself. M7 and the
loads form a mirror of ratio 6.8, so at balance M7 carries 5 uA a unit and each load carries the current
that the unit's tail and the negative-conductance pair draw on its side. C1 and C2 couple the outputs
straight onto cmg, a path past the sensing pairs that cancels part of the phase lag at cmg.

A cross-coupled NMOS pair (M14, M15) with its own small tail (M16) cancels part of the output conductance of
the units. Its tail is mirrored from nb, so its gm follows the constant-gm bias. A PMOS pair from vdda was
rejected because it would run at Vsg = vdda - vcm, about 0.25 V, where its current spreads 500-fold over the
corners. The tail bounds the positive feedback to 1.25 uA a unit, so the node cannot latch after a clamp.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| outp, outn | inout | The node, both sides |
| cmg | output | Load gate line of every unit on the node (diode M7) |
| nb | input | Tail bias line, as for bpf_gm |
| vcm | input | Node common-mode reference, about vdda - 0.25 V. Drives gates only |
| vdda, vssa | supply | 1.08 to 1.32 V, ground |

## 3. Devices

Every device is listed below for one unit (units = 1).

| Device | Type | W / L | Reason |
|---|---|---|---|
| M14, M15 | nmos | 0.3u / 1u | gm near 9 uS a unit, about two thirds of the load and cascode conductance |
| M16 | nmos | 0.5u / 0.5u | A quarter of the nb reference, bounds the latch current |
| M7 | pmos | 5.3u / 0.75u | One load / 6.8, carries the 5 uA that balances the loads at vcm |
| M8, M9, M11, M12 | nmos | 1u / 1u | Long, for linear range over the node swing |
| M10, M13 | nmos | 2u / 0.5u | One nb reference, 5 uA each |
| C1, C2 | cap_cmim | 1.6u x 1.6u | Feed-forward onto cmg, sets the loop phase |
| C6 to C15 | cap_cpara | a + b x units | Pin wiring of the drawn leaf, see below |

C6 to C15 carry the wiring of each pin of the drawn leaf, from Magic's extraction of bpf_cmfb alone at each
drawn count (the leaf tables of synth/pair_loads.toml), as a straight line in units fitted over the
counts drawn for an earlier design (7.5, 9, 11.5 and 15 units), within 8% at each and within 7% at the counts
in synth/pair_loads.toml now (7, 8, 14 and 22). At 10 units that is 25.0 fF on outp and 24.6 fF on outn, 31.1 fF on cmg and
20.7 fF on nb. Wiring to the supplies, vcm and the leaf's own nets is lumped onto vssa (cmg's onto vdda).
tests/test_leaf_wiring.py holds every estimate of 0.2 fF or more to within 10% of each drawn count.

## 4. Results

Every figure below is from the `signoff run signoff/bpf265.toml` of this revision, with no mismatch
samples: the cells from their schematics, the bank units drawn and extracted. The cmfb bench places the six
node fixtures of spice/bpf_nodes.spice (every cell, bank unit, clamp and wire load on the node, the buffer on
V3) on one bpf_bias, at each corner's trim code of the ac bench. Each fixture holds a 0 V source between its
bpf_cmfb and the load gate line. The loop of one node is broken at a time, with the other five closed, and
the return ratio is taken from one voltage-injection and one current-injection run. The net node
conductance is taken per side at 1 kHz with a differential test current. On V1 and V3 it includes the
termination cells.

The loop margins, with the unity-gain frequency in parentheses, are given below (cmfb bench).

| Node | tt margin (deg) | ss_cold margin (deg) | ff_hot margin (deg) |
|---|---|---|---|
| V1 | 73.0 (24 MHz) | 82.0 (42 MHz) | 61.0 (23 MHz) |
| U1 | 53.9 (60 MHz) | 53.6 (62 MHz) | 56.3 (55 MHz) |
| V2 | 59.7 (22 MHz) | 87.3 (31 MHz) | 48.6 (21 MHz) |
| U2 | 53.5 (55 MHz) | 53.1 (57 MHz) | 56.0 (50 MHz) |
| V3 | 68.4 (62 MHz) | 67.3 (64 MHz) | 70.9 (58 MHz) |
| U3 | 52.0 (44 MHz) | 50.9 (45 MHz) | 54.6 (41 MHz) |
| pm_deg (worst) | 52.0 | 50.9 | 48.6 |

The net node conductance per side is given below (cmfb bench).

| Node | tt (uS) | ss_cold (uS) | ff_hot (uS) |
|---|---|---|---|
| V1 | 1846.2 | 1651.4 | 2076.2 |
| U1 | 33.7 | 16.4 | 65.9 |
| V2 | 67.3 | 32.8 | 131.8 |
| U2 | 38.3 | 18.7 | 74.9 |
| V3 | 2068.8 | 1868.6 | 2288.5 |
| U3 | 30.3 | 15.1 | 59.3 |

The common-mode error of the worst node is 12.4 mV at tt, 10.2 mV at ss_cold and 14.0 mV at ff_hot
(cmfb bench).

The share of one unit's output capacitance that the loop carries is 12.1 fF per side at tt, 12.2 fF at
ss_cold and 12.1 fF at ff_hot (gm bench, cout_cmfb_ff, a bpf_cmfb of one unit alone).

## 5. Limits of the bench

The bench finds every operating point from its starting guess (.nodeset in benches/cmfb.sp); the log of this
revision's run shows no gmin or source stepping at any corner. The sweep is 10 points a decade from 1 MHz
to 1 GHz.

The negative-conductance tail is mirrored from nb and does not yet follow the output conductance it cancels,
so the net node conductance of the U nodes and V2 moves with the corner, from 15.1 uS (U3, ss_cold) to
131.8 uS (V2, ff_hot).
Mismatch samples were run on the unit bench only (bpf_gm.md, section 6).
