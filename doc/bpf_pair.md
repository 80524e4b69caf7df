# bpf_pair: layout

Resonators 1 and 2 with their mixed coupling (C12, the cross cells x12 and x21), as
drawn in Magic with the IHP SG13G2 kit's own device generators. `make layout` builds
`build/layout/bpf_pair.gds` (and the .mag files in `build/layout/mag`) from
`build/spice/bpf_pair.spice`; nothing of the layout is committed but the script.

![bpf_pair layout](plots/bpf_pair_layout.png)

Rendered from `build/layout/bpf_pair.gds` by KLayout (active, poly, Metal1 to Metal5,
MIM and TopMetal1 shown). The drawing is 477.2 um x 733.1 um (349,870 um²).

## Floorplan

A spine of vertical Metal5 trunks, one for each net of the pair, runs up the middle.
Each node's p and n trunks have the longest free quiet trunk (a trim line, nb or vcm)
between them, and the next node stands a wider gap away; the loop lines alternate with
the shorter quiet trunks. vssa and vdda have a trunk at each edge of the spine, joined
under the rows by TopMetal1. Instances that share all their nets abut in a row on one
side of the spine; their port lines (Metal4) and rails (Metal1) run into the spine and
meet their trunks by vias. Two rows share a height where no port line of the left meets
another net's line of the right.

Every node's cells lie on one side of the transconductors: the u banks, loops and
clamps below them, the v clamps, loops and banks above. A trunk runs only between the
first and last rows of its net, so the u trunks end at the transconductors from below
and the v trunks from above.

The rows are listed below from the bottom up.

| Rows | Left | Right |
|---|---|---|
| 3 | u2p banks, 10 9 9 units | u2n banks |
| 3 | u1p banks, 10 9 9 units | u1n banks |
| 1 | bpf_cmfb of u1 (9 units) | |
| 1 | bpf_cmfb of u2 (7.5 units) | |
| 1 | bpf_clamp of u1 | bpf_clamp of u2 |
| 1 | gm_a1, 7 units | gm_a2, 5 units |
| 1 | gm_a1, 1 half unit | gm_b2, 8 units |
| 1 | gm_b1, 4 units | gm_x21, 1 unit |
| 1 | gm_b1, 1 half unit | gm_x21, 1 half unit |
| 1 | gm_x12, 1 half unit | |
| 1 | gm_b2, 7 units | |
| 1 | bpf_clamp of v1 | bpf_clamp of v2 |
| 1 | bpf_cmfb of v1 (11.5 units) | |
| 1 | bpf_cmfb of v2 (15 units) | |
| 1 | v1p banks, 9 units | v1n banks |
| 1 | v2p banks, 4 units | v2n banks |
| 1 | C12 units (bpf_capf) on the p sides, 8 | on the n sides, 8 |

198 instances: 32 bpf_gm, 4 bpf_gmh, 4 bpf_cmfb, 138 bpf_cap, 16 bpf_capf, 4 bpf_clamp.
The rows, their order and their lengths come from the netlist, so a change of unit
counts in synth/design.json moves them. The fixed MIM of each bank unit is strapped by
its own nets: to its node (a TopMetal1 bridge) or to its bottom plate on vssa (a TopVia1).

## Cells

Every leaf is drawn once, from the device sizes of its netlist in `build/netlist/`.
Each transistor comes from `sg13g2::sg13_lv_nmos` or `sg13_lv_pmos` (through
`magic::gencell_makecell`), each MIM from `sg13g2::cap_cmim`.

| Cell | Size (um) | Drawing |
|---|---|---|
| bpf_gm | 16.4 x 23.1 | tail XM0 over the vssa ties; input pair XM1/XM2 as one four-finger row ABBA about the shared tail, a dummy with its own diffusion at each end (gate, source and drain on vssa); cascodes XM3/XM4 either side; loads XM5/XM6 in one n-well under the vdda ties; six Metal4 port lines 0.24 um wide at 0.9 um pitch, outn, cmg, outp, then 1.8 um higher inn, nb, inp; the nb riser 0.8 um clear of the outp riser |
| bpf_gmh | 16.0 x 21.6 | bpf_gm at half width: a 6-finger tail, 1.75 um pair fingers and 3-finger loads, drawn by the same procedure |
| bpf_cap | 20.9 x 26.5 | the 1, 2, 4, 8 unit MIMs in a 4 x 4 common-centroid array (C4 on the checkerboard, C3 and C2 about the centre, C1 and a dummy on the last pair), a dummy column each side, all under one TopMetal1 top plate; each group's bottom plates on its own Metal4 line, a Metal2 collector above its switch; the fixed MIM above the array |
| bpf_capf | 21.6 x 28.7 | the same array, PMOS switches to b in an n-well, the fixed MIM between a and b; the b line 0.66 um clear of t0b |
| bpf_cmfb | 21.3 to 30.5 x 47.3 to 49.0 | one device a row and one Metal3 column a net, one cell for each unit count (7.5, 9, 11.5, 15); port lines nb, outp, cmg, outn, vcm at 0.9 um pitch, so that each side lies between its loop line and a quiet line; the two MIMs over the port lines on one bottom plate (cmg) |
| bpf_clamp | 11.7 x 47.1 | one device a row, one column a net, as bpf_cmfb; port lines en, p, cmg, n, hold |

A loop of a half-unit node gives fingers off the 10 nm grid (units x 0.3 um over
ceil(units) fingers in the cross pair). They are drawn on it, within the 1% that LVS allows.
The drain vias of a device under 0.32 um are drawn 30 nm below the diffusion centre,
because at 0.28 um the generator's gate contacts come within 0.18 um of a centred via.
The generator leaves the Vmim cut out of a MIM under 2 um, drawing its contact area too
small; the script widens that area to the plate in the generated cell. All leaves have
their substrate ties next to their NMOS rows and their n-well ties over their PMOS rows.

## Checks

The results below are from `signoff run signoff/bpf_pair.toml -j 2 --out
build/signoff_pair` on the present design (synth/design.json, half units).

| Check | Result |
|---|---|
| drc | 0 markers, the kit's KLayout deck (main and extra rules) |
| lvs | match: every device, size and port (netgen, after Magic's extraction) |
| pex | 20652 fF of wiring capacitance in all (bpf_pair.wiring_fF), coupling included |
| faults | swapped_fixed_straps (tests/faults/) fails lvs |
| spec rule_lu_b, rule_wide_spacing | met: 0 and 0 (bench rules) |
| spec zero_low | missed: 119 MHz at tt, 118 at ss_cold and 121 at ff_hot in the clean CI run (119, 119 and 121 in the run above), against 140 to 180 MHz (signoff/pending) |

The LVS schematic, `build/layout/bpf_pair.lvs.spice`, is the pair as drawn
(`spice/gen_core.py --drawn`, without the estimated wire loads) with the leaves'
subcircuits, their cparasitic loads left out too. The netlist that the benches simulate,
`build/layout/bpf_pair.pex.spice` (`make pex`), is Magic's extraction with its 6,320
transistor fingers and 3,858 MIM units merged into 898 and 643 instances with m copies
(`scripts/pex_merge.py`). It gives the same bench ac figures to six digits and takes 85 s
in place of 235 s at tt. The layout takes 7 s to build,
`signoff extract signoff/bpf_pair.toml bpf_pair -D pex=` 35 s, and the whole run 4 minutes 8 s
on two jobs (drc 62 s, lvs 40 s, pex 40 s, benches pair and rules 207 s, the fault 40 s).

## Extracted figures

Bench `pair` (`benches/pair.sp`) holds V1 at vcm with 1 V differential AC and reads V2,
with bpf_bias and the corner's trim code (6, 2, 11). The figures below are from the
same run, on the extracted pair.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Lower transmission zero (MHz) | 119 | 119 | 121 |
| Zero depth (dB) | -45.4 | -43.9 | -48.9 |
| \|V2/V1\| at 265 MHz (dB) | -2.60 | -2.47 | -2.31 |

Wiring capacitance on each node side is listed below (fF, from `signoff extract
signoff/bpf_pair.toml bpf_pair -D pex=`). Loop lines are the cm_ nets, inner nets the bank units'
bottom plates and the cells' own inner nodes.

| Side | Total | To quiet nets | To its other side | To other nodes | To loop lines | To inner nets |
|---|---|---|---|---|---|---|
| v1p | 519 | 194 | 12 | 21 | 24 | 268 |
| v1n | 517 | 180 | 12 | 32 | 24 | 268 |
| v2p | 497 | 245 | 12 | 24 | 60 | 155 |
| v2n | 505 | 241 | 12 | 41 | 56 | 156 |
| u1p | 798 | 297 | 8 | 9 | 44 | 441 |
| u1n | 800 | 294 | 8 | 11 | 45 | 441 |
| u2p | 821 | 326 | 15 | 9 | 32 | 439 |
| u2n | 815 | 312 | 15 | 14 | 34 | 440 |

gen_core's estimate was 32.5 to 40 fF a side. Only 42 to 68 fF a side lies outside the
leaf cells (trunks, port lines and straps): the same nets extracted in each leaf alone
and summed over the instances give 431 to 759 fF a side. A bank unit couples about
15 fF to its own bottom plates (TopMetal1 edges over the 0.6 um Metal5 margins that
MIM.c asks round each 1.52 um plate) and about 5 fF to ground, and the 28 units of a u
node give 622 fF a side. The 8 C12 units give 174 fF a side on v1 and 162 fF on v2, and
a transconductor output takes 7.4 to 8.0 fF a unit. The coupling from v1 to v2 (19 fF a
side) is mostly the C12 units' own plates, in parallel with C12.

The half-unit pair was first drawn with the floorplan and cells of the whole-unit one,
and gave 546 to 887 fF a side (p to n 10 to 25 fF, to the loop lines 26 to 86 fF). The
v loops and clamps above the transconductors, the wider port-line pitch in the cells,
shielded p and n trunks, 0.4 um signal trunks and the moved C12 b line and nb riser took
27 to 113 fF off each side, p to n coupling to 8 to 15 fF and loop-line coupling to 24 to
60 fF. The trunk pitch alone moves little: at 3.2 um in place of 1.6 um the totals
changed by -3 to +25 fF, because the port lines grow with the spine.

The zero stays far below its window, as with the whole-unit pair (124 to 127 MHz):
the unit counts and trim were sized for 32 to 40 fF of wiring a node, so the drawn pair
needs the synthesis to take its extracted loads. Until then signoff/bpf265.toml keeps
the schematic pair and the item stands in signoff/pending. Bench ac with the pair drawn at
its first LVS match (the same devices, before the wiring was cut) gives -8.6 dB at 265 MHz
and a centre 31.6% low at tt. The design placed on the extracted loads and the plate
coupling of the bank units (synth/design_drawn.json, doc/synthesis.md section 11) puts
the zero of its own drawn pair at 153 MHz, inside the row.
