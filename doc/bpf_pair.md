# bpf_pair: layout

Resonators 1 and 2 with their mixed coupling (C12, the cross cells x12 and x21), as
drawn in Magic with the IHP SG13G2 kit's own device generators. `make layout` builds
`build/layout/bpf_pair.gds` (and the .mag files in `build/layout/mag`) from
`build/spice/bpf_pair.spice`; nothing of the layout is committed but the script.

![bpf_pair layout](plots/bpf_pair_layout.png)

Rendered from `build/layout/bpf_pair.gds` by KLayout (active, poly, Metal1 to Metal5,
MIM and TopMetal1 shown). The drawing is 470.8 um x 571.1 um.

## Floorplan

A spine of vertical Metal5 trunks, one for each net of the pair, runs up the middle;
every moving net (a node side or a loop line) has a quiet trunk beside it (a trim
line, a bias or an enable), and vssa and vdda have a trunk at each edge of the spine,
joined under the rows by TopMetal1. Instances that share all their nets abut in a row
on one side of the spine; their port lines (Metal4) and rails (Metal1) run into the
spine and meet their trunks by vias. Two rows share a height where no port line of
the left meets another net's line of the right.

| Rows, bottom to top | Left | Right |
|---|---|---|
| 4 | u2p banks, 9 9 9 8 units | u2n banks |
| 2 | u1p banks, 10 10 units | u1n banks |
| 1 | bpf_cmfb of v1 (6 units) | bpf_cmfb of u1 (13 units) |
| 1 | bpf_cmfb of v2 (5 units) | bpf_cmfb of u2 (15 units) |
| 2 | bpf_clamp of v1, of v2 | bpf_clamp of u1, of u2 |
| 1 | gm_a1, 11 units | gm_a2, 10 units |
| 1 | gm_b1, 2 units | gm_b2, 5 units |
| 2 | gm_x12, 1 unit; gm_x21, 2 units | |
| 1 | v1p banks, 8 units | v1n banks |
| 1 | v2p banks, 3 units | v2n banks |
| 1 | C12 units (bpf_capf) on the p sides, 4 | on the n sides, 4 |

179 instances: 31 bpf_gm, 4 bpf_cmfb, 132 bpf_cap, 8 bpf_capf, 4 bpf_clamp. The rows,
their order and their lengths come from the netlist: a change of unit counts in
synth/design.json moves them. The fixed MIM of each bank unit is strapped by its own
nets: to its node (a TopMetal1 bridge) or to its bottom plate on vssa (a TopVia1).

## Cells

Every leaf is drawn once, from the device sizes of its netlist in `build/netlist/`.
Each transistor comes from `sg13g2::sg13_lv_nmos` or `sg13_lv_pmos` (through
`magic::gencell_makecell`), each MIM from `sg13g2::cap_cmim`.

| Cell | Size (um) | Drawing |
|---|---|---|
| bpf_gm | 16.4 x 20.4 | tail XM0 over the vssa ties; input pair XM1/XM2 as one four-finger row ABBA about the shared tail, a dummy with its own diffusion at each end (gate, source and drain on vssa); cascodes XM3/XM4 either side; loads XM5/XM6 in one n-well under the vdda ties; six Metal4 port lines, each pair of sides split by a quiet line or a 0.6 um gap |
| bpf_cap | 20.9 x 26.5 | the 1, 2, 4, 8 unit MIMs in a 4 x 4 common-centroid array (C4 on the checkerboard, C3 and C2 about the centre, C1 and a dummy on the last pair), a dummy column each side, all under one TopMetal1 top plate; each group's bottom plates on its own Metal4 line, a Metal2 collector above its switch; the fixed MIM above the array |
| bpf_capf | 21.6 x 28.6 | the same array, PMOS switches to b in an n-well, the fixed MIM between a and b |
| bpf_cmfb | 16.7 to 30.5 x 46.9 to 48.2 | one device a row and one Metal3 column a net, one cell for each unit count (5, 6, 13, 15); the two MIMs over the port lines on one bottom plate (cmg) |
| bpf_clamp | 11.7 x 45.6 | one device a row, one column a net, as bpf_cmfb |

The generator leaves the Vmim cut out of a MIM under 2 um, drawing its contact area too
small; the script widens that area to the plate in the generated cell. All leaves have
their substrate ties next to their NMOS rows and their n-well ties over their PMOS rows.

## Checks

The present design has half cells in the pair (four bpf_gmh, and bpf_cmfb at 11.5 and 7.5 units). The
script draws bpf_gmh with the bpf_gm procedure and puts the fractional bpf_cmfb fingers on the 10 nm grid,
but the drawing is not clean yet: 12 Metal1 area, 12 Metal1 spacing and 4 Via1 spacing markers, and LVS
finds 104 PMOS against 100 with the loop lines cm_v1 and cm_u2 on extra gates. The configuration is kept in
`layout/`, out of `signoff/`, until it passes, and the item stands in `signoff/pending`. The figures below
are those of the whole-unit pair.


`signoff run layout/bpf_pair.toml` on the whole-unit design (synth/design_whole.json), before the half-unit design was placed:

| Check | Result |
|---|---|
| drc | 0 markers, the kit's KLayout deck (main and extra rules) |
| lvs | match: every device, size and port (netgen, after Magic's extraction) |
| pex | 18959 fF of wiring capacitance in all (bpf_pair.wiring_fF), coupling included |
| faults | swapped_fixed_straps (tests/faults/) fails lvs |
| spec rule_lu_b, rule_wide_spacing | pending: bench `rules` is not in this tree |
| spec zero_low | missed: 124 to 127 MHz against 140 to 180 MHz (signoff/pending) |

The LVS schematic, `build/layout/bpf_pair.lvs.spice`, is the pair as drawn
(`spice/gen_core.py --drawn`, without the estimated wire loads) with the leaves'
subcircuits, their cparasitic loads left out too. The layout takes 8 s to build, the
drc, lvs and pex checks about 2 minutes.

## Extracted figures

Bench `pair` (`benches/pair.sp`) holds V1 at vcm with 1 V differential AC and reads V2,
with bpf_bias and the corner's trim code (6, 2, 11):

| Figure | Drawn pair (extracted), tt | Schematic of the drawn pair, tt |
|---|---|---|
| Lower transmission zero (MHz) | 124 | 165 |
| \|V2/V1\| at 265 MHz (dB) | -5.2 | -0.28 |

The extracted zero is 124 MHz at tt and 124 to 127 MHz over the three corners, against
165 MHz from the same devices without wiring. With the extraction's wiring capacitors
taken out, the extracted devices alone give 166 MHz, so the shift is all wiring.

Wiring capacitance on each node side (fF, from `signoff extract layout/bpf_pair.toml
bpf_pair`):

| Side | Total | To quiet nets | To its other side | To other nodes | To inner nets |
|---|---|---|---|---|---|
| v1p | 411 | 195 | 16 | 11 | 189 |
| v1n | 428 | 185 | 16 | 37 | 190 |
| v2p | 348 | 228 | 16 | 12 | 92 |
| v2n | 380 | 232 | 16 | 40 | 93 |
| u1p | 683 | 329 | 8 | 22 | 323 |
| u1n | 687 | 345 | 8 | 10 | 324 |
| u2p | 1032 | 445 | 17 | 18 | 552 |
| u2n | 1020 | 437 | 17 | 13 | 552 |

gen_core's estimate was 32.5 to 40 fF a side. The inner nets are the bank units'
bottom plates: each unit's top plate couples about 15 fF to its own bottom plates
(TopMetal1 edges over the 0.6 um Metal5 margins that MIM.c asks round each 1.52 um
plate), and about 5 fF to ground; a TopMetal1 line a row in place of the sheet saved
1 fF of the 21. The p-to-n coupling was 91 to 116 fF a node before the quiet trunks and
port lines were put between the sides.

In the filter (`signoff sim signoff/bpf265.toml ac --corner tt`, code 6):

| Figure, tt | Schematic | Drawn pair |
|---|---|---|
| Gain at 265 MHz (dB) | +0.55 | -10.2 |
| Centre error (%) | +0.40 | not found |
| Bandwidth (%) | 45.3 | not found |

With the drawn pair the response peaks at 178 MHz (+3.0 dB) and the upper -3 dB edge
is not reached, so bench ac finds no centre or bandwidth: resonators 1 and 2 sit far
below 265 MHz. At trim code 0, the least capacitance the banks give, the response peaks
at 224 MHz (+7.1 dB) with -4.0 dB at 265 MHz, so the trim cannot bring the band back.
With the drawn pair, `signoff run signoff/bpf265.toml` measures no ac figure at any
corner, gives a settled tone gain of -10.5 dB at tt (bench wake), and its ss_cold wake
run does not finish in 50 minutes; the whole run took 95 minutes on 8 cores. The unit
counts and trim were sized for 32 to 40 fF of wiring a node, so the drawn pair needs the
synthesis to take its extracted loads. Until then signoff/bpf265.toml keeps the schematic
pair and the item stands in signoff/pending.
