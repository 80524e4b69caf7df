# bpf_pair: layout

Resonators 1 and 2 with their mixed coupling (C12, the cross cells x12 and x21), as
drawn in Magic with the IHP SG13G2 kit's own device generators. `make layout` builds
`build/layout/bpf_pair.gds` (and the .mag files in `build/layout/mag`) from
`build/spice/bpf_pair.spice`; nothing of the layout is committed but the script.

![bpf_pair layout](plots/bpf_pair_layout.png)

Rendered from `build/layout/bpf_pair.gds` by KLayout (`make layout-plot`, scripts/plot_layout.py; active, poly, Metal1 to Metal5,
MIM and TopMetal1 shown). The drawing is 607.8 um x 652.8 um (3.9679e5 um², bpf_pair.area_um2).

## 1. Floorplan

A spine of vertical Metal5 trunks, one for each net of the pair, runs up the middle.
Each node's p and n trunks have the longest free quiet trunk (a trim line, nb or vcm)
between them, and the next node stands a wider gap away; the loop lines alternate with
the shorter quiet trunks. vssa and vdda have a trunk at each edge of the spine, joined
under the rows by TopMetal1. Instances that share all their nets abut in a row on one
side of the spine; their port lines (Metal4) and rails (Metal1) run into the spine and
meet their trunks by vias. Two rows share a height where no port line of the left meets
another net's line of the right. Where the lines of one net from the two sides of a row
reach their trunk less than 0.5 um apart (cells of two heights), they are joined on
Metal4 and share one Via4.

Every node's cells lie on one side of the transconductors: the u banks, loops and
clamps below them, the v clamps, loops and banks above. A trunk runs only between the
first and last rows of its net, so the u trunks end at the transconductors from below
and the v trunks from above.

The present design (synth/design.json) has the cells below in the pair, drawn in 17 rows.

| Node | Transconductors driving it | bpf_cmfb | Bank units a side |
|---|---|---|---|
| v1 | gm_b1, 7 units | 22.5 units | 19, with 14 C12 units (bpf_capf) to v2 |
| u1 | gm_a1, 6 units; gm_x21, 1 unit | 7 units | 11 |
| v2 | gm_b2, 14 units | 14 units | 5 |
| u2 | gm_a2, 5 units; gm_x12, 0.5 unit | 8 units | 15 |

170 instances: 33 bpf_gm, 1 bpf_gmh, 4 bpf_cmfb, 100 bpf_cap, 28 bpf_capf, 4 bpf_clamp.
The rows, their order and their lengths come from the netlist, so a change of unit
counts in synth/design.json moves them. The fixed MIM of each bank unit is strapped by
its own nets: to its node (a TopMetal1 bridge) or to its bottom plate on vssa (a TopVia1).

## 2. Cells

Every leaf is drawn once, from the device sizes of its netlist in `build/netlist/`.
Each transistor comes from `sg13g2::sg13_lv_nmos` or `sg13_lv_pmos` (through
`magic::gencell_makecell`), each MIM from `sg13g2::cap_cmim`. The cells are listed below.

| Cell | Size (um) | Drawing |
|---|---|---|
| bpf_gm | 16.4 x 23.1 | tail XM0 over the vssa ties; input pair XM1/XM2 as one four-finger row ABBA about the shared tail, a dummy with its own diffusion at each end (gate, source and drain on vssa); cascodes XM3/XM4 either side; loads XM5/XM6 in one n-well under the vdda ties; six Metal4 port lines 0.24 um wide at 0.9 um pitch, outn, cmg, outp, then 1.8 um higher inn, nb, inp; the nb riser 0.8 um clear of the outp riser |
| bpf_gmh | 16.0 x 21.6 | bpf_gm at half width: a 6-finger tail, 1.75 um pair fingers and 3-finger loads, drawn by the same procedure |
| bpf_cap | 27.4 x 33.6 | the 1, 2, 4, 8 unit MIMs in a 3 x 5 array about one centre, in a Metal5 grid on the top plate, joined by TopMetal1 strips over the rows (section 3); six NMOS switch devices under the array, one for each column gap; the fixed MIM above the array |
| bpf_capf | 27.4 x 35.8 | the same array, PMOS switches to b in an n-well, the fixed MIM between a and b |
| bpf_cmfb | 19.5 to 41.5 x 48.1 to 54.9 | one device a row and one Metal3 column a net, one cell for each unit count (7, 8, 14, 22.5); port lines nb, outp, cmg, outn, vcm at 0.9 um pitch, so that each side lies between its loop line and a quiet line; the two MIMs over the port lines on one bottom plate (cmg) |
| bpf_clamp | 11.7 x 47.1 | one device a row, one column a net, as bpf_cmfb; port lines en, p, cmg, n, hold |

A device of bpf_cmfb has units x w over ceil(units) fingers. Its fingers are drawn on
the 10 nm grid, in one width where that comes within 0.5% of the netlist's width, and
otherwise in two rows of fingers 10 nm apart whose widths add up to it exactly. At
11.5 units the cross pair is 3 fingers of 0.28 um and 9 of 0.29 um (3.45 um); one width
would give 3.48 um, and at 9.5 units 2.90 um against 2.85 um, outside the 1% that LVS
allows. Every count from 5 to 20 units in 0.5-unit steps matches and is free of DRC
markers (section 4), and so does the 22.5-unit cell of the present v1 in the pair's own
signoff run. A transconductor of any half-unit count is whole bpf_gm cells and
at most one bpf_gmh, so its count only changes the number of instances.

The drain vias of a device under 0.32 um are drawn 30 nm below the diffusion centre,
because at 0.28 um the generator's gate contacts come within 0.18 um of a centred via.
The drain stripes of fingers from 0.32 to 0.5 um are drawn 0.1 um longer downwards,
because the contact's Metal1 and the via cover only 0.0895 um² at 0.46 um (M1.d asks
0.09 um²). The generator leaves the Vmim cut out of a MIM under 2 um, drawing its
contact area too small; the script widens that area to the plate in the generated cell.
All leaves have their substrate ties next to their NMOS rows and their n-well ties over
their PMOS rows.

## 3. Bank units

The 15 unit MIMs of bpf_cap and bpf_capf stand in three rows of five, with every bit's
centroid at the centre of the array:

```
row 2:  2 3 1 3 2
row 1:  3 3 0 3 3
row 0:  2 3 1 3 2
gap:   0 1 2 3 4 5     bits of the gaps: 2 3 1 0 3 2
```

Each plate's bottom plate (Metal5) sits in a grid of Metal5 on the top plate a, 0.7 um
from it, so that no two plates face each other. The grid has no strip under the first
row. Each column gap carries one bit's Metal4 line under its grid strip, and a plate
reaches the gap of its bit beside it by a Metal4 stub under its own plate. The MIMs' top
plates are joined by TopMetal1 strips 1.64 um wide, one over each row, which meet a
strip at either end of the array and a band above it. No other metal on a lies near the
plates. Bits 3 and 2 take two gaps each; their halves are joined by Metal5 links with no
metal above, bit 2's under the array, 2.6 um below the first row, and bit 3's above the
TopMetal1 band. Each gap has its own switch device below it, with two fingers a plate.
Its drains lie on the odd stripes, one a plate with its own collector up to the gap's
line, and its sources on the even stripes, so that a device ends on its sources and
every drain has a source on either side: the switch side grows with the bit.

The first drawing, a 4 x 4 array with all four groups' Metal4 lines side by side in
every row, coupled the bottom plates of one unit to each other. The figures below come
from bpf_cap extracted alone (Magic `extract all`, `ext2spice cthresh 0`), and the
lines' part from the same unit extracted once more with its MIM cells emptied.

| Bits | Coupling (fF) | Metal4 group lines side by side | Plate edges and lines under other plates |
|---|---|---|---|
| 0-1 | 13.82 | 13.44 | 0.38 |
| 1-2 | 14.03 | 13.36 | 0.67 |
| 2-3 | 19.61 | 13.28 | 6.33, of which about 5.0 from 12 facing plate edges |
| 0-3 | 4.65 | 2.26 | 2.39, of which about 1.3 from 3 facing plate edges |
| 1-3 | 3.68 | 0.10 | 3.58, of which about 2.5 from 6 facing plate edges |
| 0-2 | 0.69 | 0.08 | 0.61 |

The grid of the next drawing kept the plates apart, but every conductor around a plate
was then on a: the grid 0.3 um away, a Metal3 plane on a under the whole unit, an a line
under each column centre and a TopMetal1 sheet over the array. Each plate carried about
3.5 fF of that wiring, as much as its MIM. It switches with the bit as the MIM does but
does not follow the MIM's corner, so the trim no longer tracked the corners. The table
below splits it, from bpf_cap extracted alone with the grid, the plane, the a lines and
the sheet each left unconnected, so that each shows as a net of its own.

| Part on a | Bit 0 (fF) | One bit-3 plate (fF) |
|---|---|---|
| Metal5 grid, 0.3 um from the plates | 2.07 | 1.96 |
| Metal3 plane under the unit | 1.13 | 0.79 |
| a lines under the columns and the a port line | 0.52 | 0.44 |
| TopMetal1 sheet | 0.35 | 0.35 |
| All | 4.07 | 3.54 |

A part taken away hands some of its field to the others. With the grid 1.0 um away its
share fell to 0.77 fF a plate, but the plane's rose to 1.07 fF and the sheet's to
0.55 fF. Without the grid and the plane, each plate kept about 1 fF, but bits 2 and 3
coupled 2.0 fF. The present units therefore keep the grid at 0.7 um and drop the plane
and the column lines, and the sheet is cut to strips over the rows. The grid's strip
under the first row ran beside bit 2's link and took 0.7 fF of a from bit 2 alone, so it
was left out.

The table below gives each unit's figures for the three drawings, per unit, bits 0 to 3,
with each bit's deviation from its binary share of the unit's total. The leaf figures
are from each unit extracted alone; the pair figures are from `scripts/pair_loads.py` on
the pair extracted by `make pex` (u1p for bpf_cap, v1p for bpf_capf).

| Figure | Unit | 4 x 4 array | Grid at 0.3 um | Grid at 0.7 um |
|---|---|---|---|---|
| Largest plate-to-plate coupling (fF), leaf | bpf_cap | 19.61 | 0.68 | 0.94 |
| | bpf_capf | 19.74 | 0.59 | 0.95 |
| Largest plate-to-plate coupling (fF), pair | bpf_cap | 19.61 | 0.68 | 0.94 |
| | bpf_capf | 19.74 | 0.59 | 0.95 |
| Top plate to bottom plate (fF), leaf | bpf_cap | 2.35, 1.73, 3.14, 8.13 (+130, -15, -23, -1%) | 4.08, 7.44, 15.80, 28.38 (+10, 0, +6, -5%) | 1.37, 2.48, 5.46, 10.64 (+3, -7, +3, 0%) |
| | bpf_capf | 2.26, 1.67, 3.08, 8.04 (+125, -17, -23, 0%) | 4.02, 7.41, 15.91, 28.38 (+8, 0, +7, -5%) | 1.33, 2.43, 5.33, 10.56 (+2, -7, +2, +1%) |
| Bottom plate to quiet nets (fF), leaf | bpf_cap | 2.84, 2.28, 3.33, 5.40 (+207, +24, -10, -27%) | 0.71, 1.18, 3.60, 4.61 (+5, -12, +34, -14%) | 1.15, 2.01, 5.39, 7.41 (+8, -5, +27, -13%) |
| | bpf_capf | 2.70, 1.82, 2.56, 3.81 (+272, +25, -12, -34%) | 0.65, 0.93, 3.06, 3.31 (+23, -12, +44, -22%) | 1.07, 1.73, 4.75, 5.96 (+19, -4, +32, -17%) |
| Top plate to bottom plate (fF), pair | bpf_cap | 2.33, 1.71, 3.10, 8.13 (+129, -16, -24, 0%) | 4.07, 7.43, 15.90, 28.42 (+9, 0, +7, -5%) | 1.36, 2.47, 5.44, 10.72 (+2, -7, +2, 0%) |
| | bpf_capf | 2.23, 1.64, 3.04, 8.05 (+124, -18, -24, +1%) | 4.01, 7.39, 15.99, 28.30 (+8, 0, +8, -5%) | 1.32, 2.42, 5.31, 10.53 (+1, -7, +2, +1%) |
| Bottom plate to quiet nets (fF), pair | bpf_cap | 2.83, 2.30, 3.31, 5.18 (+211, +27, -9, -29%) | 0.71, 1.18, 3.03, 4.59 (+12, -7, +20, -10%) | 1.15, 2.01, 4.85, 7.39 (+12, -2, +18, -10%) |
| | bpf_capf | 2.64, 1.82, 2.49, 3.50 (+279, +31, -11, -37%) | 0.64, 0.91, 2.41, 3.22 (+34, -5, +26, -16%) | 1.06, 1.71, 4.12, 5.87 (+25, 0, +21, -14%) |
| Bottom plate to switch side b (fF), pair | bpf_capf | 0.67, 1.29, 2.35, 4.80 (+10, +7, -3, -1%) | 0.56, 1.12, 2.41, 4.80 (-5, -6, +2, +1%) | 0.56, 1.12, 2.43, 4.80 (-5, -6, +2, +1%) |
| Top plate to quiet nets (fF), leaf | bpf_cap | 6.06 | 12.23 | 8.60 |
| Size (um) | bpf_cap | 20.9 x 26.8 (559 um²) | 24.1 x 30.7 (740 um²) | 27.4 x 33.6 (921 um²) |
| | bpf_capf | 21.6 x 28.7 (618 um²) | 25.8 x 32.9 (849 um²) | 27.4 x 35.8 (979 um²) |

Every coupling between two bit plates is 1 fF or less, and each bit's top-plate wiring
lies within 8% of its binary share and at 33 to 37% of its MIM (3.7, 7.4, 14.8 and 29.7
fF). The closest couplings are those of bits 2 and 3 (0.94 fF in bpf_cap), which set the
grid's spacing and the link's depth. With no plane under them, the bit lines and plates
see the substrate, so each bottom plate's capacitance to quiet nets is about 1.6 to 1.9
times that of the grid at 0.3 um. It still misses its binary share for bit 2 (+18% in
bpf_cap, +21% in bpf_capf, in the pair) and for bit 0 (+12%, +25%). Bit 2 carries its 20
um link and the corner plates and outer gap lines at the unit's edges. In bpf_capf each
PMOS switch still adds a fixed part beside its per-plate drains, which weighs most on
the one-plate bit 0. The unit's width and height are now set by the array (in bpf_cap
4.72 um gap pitch and 4.42 um row pitch), with the link zones above and below it.

## 4. Checks

The results below are from `signoff run signoff/bpf_pair.toml` on the present design
(synth/design.json, placed on the loads of this layout), which ends in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | 0 markers, the kit's KLayout deck (main and extra rules) |
| lvs | match: every device, size and port (netgen, after Magic's extraction) |
| pex | 12679 fF of wiring capacitance in all (bpf_pair.wiring_fF), coupling included |
| faults | swapped_fixed_straps (tests/faults/) fails lvs |
| spec rule_lu_b, rule_wide_spacing | met: 0 and 0 (bench rules) |
| spec zero_low | met: 140 MHz at tt, 140 at ss_cold and 142 at ff_hot, against 140 to 180 MHz |

The run took 88 s on an 8-core machine that ran the filter's own sign-off at the same time (drc 41 s,
lvs 34 s, pex 34 s, spec 46 s, the fault 41 s, partly in parallel). The bpf_cmfb counts from 5 to 20 units in 0.5-unit steps were
checked by `signoff run signoff/bpf_pair.toml --only drc,lvs`, four at a time in an
earlier pair with its four loop cells set to them in the pair netlist and the LVS
schematic: LVS matched at every count and DRC gave 0 markers. The counts from 7 to 12.5
units were checked before the drain stripes of section 2 were lengthened, the others
after it. The present design's 22.5 units on v1 lie outside that range and pass in the run above.

The LVS schematic, `build/layout/bpf_pair.lvs.spice`, is the pair as drawn
(`spice/gen_core.py --drawn`, without the estimated wire loads) with the leaves'
subcircuits, their cparasitic loads left out too. The netlist that the benches simulate,
`build/layout/bpf_pair.pex.spice` (`make pex`), is Magic's extraction with its 5,589
transistor fingers and 2,056 MIM units merged into 786 and 531 instances with m copies
(`scripts/pex_merge.py`).

## 5. Extracted figures

Bench `pair` (`benches/pair.sp`) holds V1 at vcm with 1 V differential AC and reads V2,
with bpf_bias and the corner's trim code (6, 3 and 9, spice/bpf_codes.spice). The figures
below are from `signoff sim signoff/bpf_pair.toml pair --corner C --samples 0` on the
extracted pair of this revision.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Lower transmission zero (MHz) | 140 | 140 | 142 |
| Zero depth (dB) | -44.0 | -41.4 | -49.3 |
| \|V2/V1\| at 265 MHz (dB) | 7.0 | 5.5 | 8.0 |

Wiring capacitance on each node side is listed below (fF, `scripts/pair_loads.py` on the
extraction of `make pex`). Quiet nets include the loop lines; the bank column is the
wiring onto the bank units' bit plates.

| Side | Total | To quiet nets | Cell inner nets | To its other side | To other nodes | Bank units | Onto bit plates |
|---|---|---|---|---|---|---|---|
| v1p | 1137 | 419 | 17 | 13 | 35 | 19 + 14 C12 | 652 |
| v1n | 1142 | 413 | 18 | 13 | 45 | 19 + 14 C12 | 652 |
| u1p | 463 | 217 | 11 | 9 | 7 | 11 | 219 |
| u1n | 463 | 215 | 12 | 9 | 8 | 11 | 219 |
| v2p | 703 | 408 | 20 | 12 | 38 | 5 | 100 |
| v2n | 713 | 405 | 20 | 12 | 51 | 5 | 100 |
| u2p | 623 | 291 | 11 | 14 | 8 | 15 | 299 |
| u2n | 614 | 277 | 12 | 14 | 13 | 15 | 299 |

The wiring onto the bit plates (about 20 fF a unit, 33 to 37% of each bit's MIM) switches
with the bits. The rest follows the unit counts: a design's loads are composed from the
leaves extracted alone and a remainder of 24 to 59 fF a side (doc/synthesis.md section
11.1), and this design's own extraction moved them by 0.6% at most against the loads it
was placed on. The filter's configuration, signoff/bpf265.toml, runs with this extraction.
