# Layout rules measured by the project

## 1. Design

Two of the kit's layout rules are measured on the drawn pair bpf_pair by scripts/rules.py, a KLayout Python script run under $PYTHON_EXE. It reads a GDS and its top cell, flattens the hierarchy and prints two counts, `lu_b_violations` and `wide_spacing_violations`, with one line for each violation giving its centre and box in um. It also prints `nplus_areas` and `substrate_ties`, the number of N+ areas and ties that LU.b saw. The rows rule_lu_b and rule_wide_spacing of signoff/bpf_pair.limits.toml read the two counts from the bench `rules` and allow none.

The script is run by hand as follows.

    $PYTHON_EXE scripts/rules.py build/gds/bpf_pair.gds bpf_pair

The layer numbers are read by name from the kit's sg13g2.lyp (libs.tech/klayout/tech). Only the drawing datatypes are read, so pin, fill and text shapes do not count.

## 2. LU.b, distance to a substrate tie

Every part of every N+ area outside a well must lie within 20 um of a substrate tie. An N+ area is Activ that is not under pSD or nSD.block, which is how the kit's deck derives N+ (the kit's NMOS is drawn without nSD). A substrate tie is Activ under pSD that holds a Cont covered by Metal1. An area or tie under NWell or PWell.block is outside the substrate and is not counted.

Each tie is grown by 20 um in every direction (a 256-sided polygon that encloses the circle, so the reach is at least 20 um and at most 4 nm more). Each connected part of N+ area left outside the grown ties is one violation. A long N+ area with a tie at one end therefore gives one violation, and its box shows the part that is too far.

## 3. Spacing beside wide lines

A line is wide where an opening by half the width threshold leaves it standing, so only a part wider than the threshold counts. Every metal shape closer than the spacing to a wide part, over a parallel run above the run threshold, is a violation. Overlapping or touching violations on one layer are counted once, and the line names every rule broken there (for example `M2.e/M2.f`). The rules are given in the table below.

| Rule | Layers | Width above (um) | Parallel run above (um) | Spacing, at least (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 | any run | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.60 |
| Mn.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| Mn.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 5.0 | 50.0 | 5.0 |

Distances are Euclidean, so a corner that comes nearer than the spacing beyond the end of a run is counted too. The check is made without shielding, because with shielding a wide line does not see a second wide line across the gap. A TopMetal2 line inside IND is not taken as wide, as in the kit's TM2.bR.

The kit's M1.e asks for a parallel run above 1.0 um. It is held here at any run, which is stricter. The kit's sg13g2_dfrbp_1 cell, for example, gives five M1.e violations by this script and none with the kit's run condition (scripts/rules.py on sg13g2_stdcell.gds).

## 4. Failures

The script exits with status 2 and prints no count when the GDS is missing or cannot be read, when it holds no such top cell, when the layer map is missing or lacks a layer, or when the cell holds no shape on any layer that the rules read. With `--netlist FILE` it also requires FILE to define a subcircuit of the top cell's name, so that the bench measures the same cell that is simulated.

## 5. Not covered

The script measures these two rules and nothing else. The kit's DRC, LVS and every other rule are checked by the sign-off. It does not follow DigiSub or nBuLay when it decides what lies in the substrate, and it does not check that a tie is wired to the ground net. Slots in wide lines and 45-degree lines have no rules of their own here.
