# bpf265

bpf265 is a sixth-order gm-C bandpass filter macro for IHP SG13G2. It selects a sub-band in the IF of a
wideband receiver: centre 265 MHz, 50% fractional bandwidth, and one finite transmission zero on each side
of the band. The zeros come from mixed electric and magnetic coupling of three resonators. Each inductor is
a gyrator of two transconductors, each mutual inductance a cross-coupling transconductor pair, and each
capacitive coupling a trimmed cap_cmim bank. The macro has a power-down pin, a 4-bit capacitor trim and a
clocked wake-up sequencer that raises READY.

```
          +----------------------------- bpf265_core -----------------------------+
 inp,inn -+- Cc - gm_in -> [R1 V1<->U1] <-> [R2 V2<->U2] <-> [R3 V3<->U3] - bpf_buf -+-> outp,outn
          |        gm_t1 on V1       C12, x12/x21      C23, x23/x32      gm_t3 on V3   |   0.3 pF each
          |  bpf_bias -> nb, vcm, vbg        bpf_clamp on V1..V3, U1..U3               |
          +---------------------------------------------------------------------------+
 pd, clk   -> bpf_seq (d_cosim) -> en_bias, en_cells, hold -> bpf265_core     bpf_seq -> ready
 trim[3:0] -> bpf_trim -> bpf_cap banks on V1..V3, U1..U3 and bpf_capf banks on C12, C23
```

## Results

The table below gives every locked row of the specification and the rows of the project's own with the
figures of `signoff run signoff/bpf265.toml` on this revision, at each corner's trim code (6, 3 and 9,
spice/bpf_codes.spice). Every bench runs the drawn pair (build/layout/bpf_pair.pex.spice) and the drawn
bank units bpf_cap and bpf_capf (build/layout/bpf_cap.pex.spice, bpf_capf.pex.spice) from their
extraction, wherever they stand: in the pair, on resonator 3 and C23, alone or on a node fixture. Every
other cell runs from its schematic. Benches trim and cmfb judge each node on its fixture, where the rest
of the drawn pair's wiring is lumped per side (see `signoff/pending`); benches bias and gmtrack hold no
bank unit. signoff labels every row "on the schematic", since the macro as a whole is not drawn. A row
marked "missed" is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Gain at 265 MHz (dB) | -1.5 to 1.5 | 0.15 | 1.22 | -1.32 | ac | met |
| Centre error after trim (%) | -4 to 4 | 1.38 | 1.41 | 1.90 | ac | met |
| Fractional bandwidth (%) | 45 to 60 | 50.2 | 51.3 | 48.2 | ac | met |
| Rejection at 50 MHz (dB) | 25 or more | 43.4 | 44.2 | 42.4 | ac | met |
| Rejection at 570 MHz (dB) | 25 or more | 35.0 | 36.9 | 33.0 | ac | met |
| Centre error at code 7 (%) | printed | -2.1 | -13.2 | 9.0 | ac | printed |
| Mismatch yield, 40 samples | 0.975 or more | | 1.000 | | ac | met |
| Trim span of the narrowest node (%) | 25 or more | 19.9 | 20.5 | 19.1 | trim | missed |
| Largest trim step of any node (%) | 3.5 or less | 4.78 | 4.91 | 4.61 | trim | missed |
| Settled tone gain, whole macro (dB) | -1.5 to 1.5 | 0.16 | 1.21 | -1.31 | wake | met (function_tt and function) |
| Wake-up, PD release to READY and tone settled (ns) | 300 or less | 189 | 189 | 184 | wake | met |
| Active power (mW) | 10 or less | 9.88 | | | wake | met |
| Powered-down current (uA) | 10 or less | | | 4.01 | wake | met |
| CMFB phase margin, worst of six nodes (deg) | 45 or more | 52.0 | 50.9 | 48.6 | cmfb | met |
| Bias start-up (ns) | 150 or less | 43.9 | 63.1 | 40.3 | bias | met |
| Model centre against transistors (%) | -2 to 2 | | | | model | not built |
| Sequencer bench, reset test, flow | 0 failures, 0 unknown, no violation, slack 0 or more | | | | seq_* | not built |
| In-band IM3 (dBc), stretch | -35 or less | -11.1 | | | im3 | missed (stretch) |
| Input-referred noise (nV/rtHz), stretch | 25 or less | 13.0 | | | noise | met (stretch) |
| Spread of G x R, 40 samples (sigma/mean), own | 0.02 or less | | 0.0221 | | gmtrack | missed |
| Gain at 265 MHz, ff_hot at 1.08 V (dB), own | -1.5 to 1.5 | | | -1.85 | ac | missed |
| Fractional bandwidth, ff_hot at 1.08 V (%), own | 45 to 60 | | | 47.9 | ac | met |
| Servo phase margin of bpf_bias (deg), own, 8 pF lumped on nb | 45 or more | 54.0 | 69.9 | 52.9 | bias | met on the bench's lumped load; missed with the filter core on nb of the design before doc/failures.md F23 (below 45 at tt and ff_hot by double injection, a run outside the benches, not taken again; doc/bpf_bias.md section 5) |
| Net node conductance per side, lowest node (uS), own | 0 or more | 30.3 | 15.1 | 59.3 | cmfb | met |
| Net unit conductance per side, 40 samples (uS), own | 0 or more | | 0.98 | | gmtrack | met |
| Untrimmed share p, worst node, own stretch | 0.15 or less | 0.58 | 0.55 | 0.61 | trim | missed (stretch) |
| Span over largest step, worst node, own | 7.143 or more | 5.71 | 5.78 | 5.64 | trim | missed |
| Switched fraction, worst node, own | 0.50 or more | 0.398 | 0.410 | 0.383 | trim | missed |

The drawn pair is checked on its own by `signoff run signoff/bpf_pair.toml`, from its layout and
its extraction (figures of that run on this revision).

| Row or check | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| DRC markers, kit deck | 0 | 0 | | | drc | met |
| LVS against the drawn schematic | match | match | | | lvs | met |
| LU.b violations, own script | 0 | 0 | | | rules | met |
| Wide-line spacing violations, own script | 0 | 0 | | | rules | met |
| Lower transmission zero of the pair (MHz), own | 140 to 180 | 140 | 140 | 142 | pair | met |
| Planted layout fault swapped_fixed_straps | caught by lvs | caught | | | faults | met |

The last clean CI run (`.ci/run` on a clean clone with an empty HOME, on the revision before this
paragraph) took 794 s (13.2 minutes) on 8 cores with 3,331 s of user and 35 s of system time (56.1
CPU-minutes), within the 30 minutes and 90 CPU-minutes aimed at. It runs both configurations: the
sign-off of bpf265, whose benches run the drawn pair and bank units from their extraction, and that of
bpf_pair, which adds about 1.5 minutes. Bench ac with its 40 mismatch samples and the three whole-macro
transients of bench wake take most of it.

## Use

Two commands set up and run everything on a machine with the tools below.

```
make          # leaf netlists, sequencer, generated SPICE, the typical-corner response and its plot
make test     # pytest, then `signoff run` on every configuration in signoff/
```

`make` writes the response plot to `build/response_tt.png`; the copy in `doc/plots/` is the one the
datasheet shows. Three longer targets run outside CI and record their runs in `doc/results/`, failures
too: `make sweep-trim` (every trim code at every corner), `make crossings` (each block's shortest bench
where process, supply, temperature and passives part ways) and `make unit-table` (the cell figures that the
synthesis reads, kept in `synth/`; it now stops at the bank figures, see `signoff/pending`). `make pair-loads` places the design again on the drawn pair's
extracted wiring and repeats until the loads hold; it replaces `synth/design.json`.

`make layout` draws bpf_pair in Magic under `build/layout/`, its bank units among its leaves, and `make pex`
extracts the pair and the two bank units and merges their parallel fingers and MIM units
(`scripts/pex_merge.py`). `signoff run signoff/bpf_pair.toml` checks the
drawn pair (DRC, LVS, extraction, the own rule checks, its lower zero and a planted layout fault). The
filter's configuration, `signoff/bpf265.toml`, lists the pair and the two bank units with their layouts, so
its benches run them from their extractions. `make pair-loads` extracts the pair and its leaves alone (`scripts/leaf_extract.py`),
composes the loads of the design from them (`scripts/pair_loads.py`) and places the design again until its
own extraction moves the loads by less than 5%; each corner's trim code comes with the design
(`spice/bpf_codes.spice`).

spice/bpf_pair.spice is the pair with its wiring lumped per side, with which bpf265_core centres far above
265 MHz; simulate the filter with the pair's extraction (`make pex`, build/layout/bpf_pair.pex.spice).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, Python 3 with numpy,
matplotlib and pytest (`requirements.txt`), the klayout Python module (under `$PYTHON_EXE` here) for
`scripts/rules.py`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Rows and parts
not yet met are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bpf_gm, bpf_gmh, bpf_cmfb, bpf_lead, bpf_bias, bpf_buf, bpf_clamp, bpf_cap, bpf_capf, bpf_capm, bpf_trim |
| `spice/` | Levels above the leaves: bpf_pair, bpf265_core, the node fixtures and the corners' trim codes (generated by `spice/gen_core.py`), bpf265 (hand-written) |
| `rtl/` | Wake-up sequencer bpf_seq and its d_cosim wrapper |
| `synth/` | Synthesis of element values and unit counts (`bpf_synth.py`, `design.json` generated by it) |
| `benches/` | ngspice testbenches |
| `layout/` | Magic scripts of bpf_pair and its leaf cells |
| `scripts/` | Response plot, cell figure table, LU.b and wide-line spacing measure, extraction merge, leaf extraction, pair loads |
| `sweeps/` | Configuration of the crossings (outside CI) |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | Datasheet, cell notes, design review, design-failure notes and recorded runs (`doc/results/`) |
