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

The table below gives every locked row of the specification with the figures of the `signoff run` of this
revision, all from the schematic (no layout is drawn yet), at the corner's fixed trim code. A row marked
"missed" is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Gain at 265 MHz (dB) | -1.5 to 1.5 | 0.46 | 2.59 | -1.84 | ac | missed at ss_cold, ff_hot |
| Centre error after trim (%) | -4 to 4 | 0.11 | 1.35 | -0.90 | ac | met |
| Fractional bandwidth (%) | 45 to 60 | 45.2 | 43.9 | 44.0 | ac | missed at ss_cold, ff_hot |
| Rejection at 50 MHz (dB) | 25 or more | 43.6 | 45.6 | 41.7 | ac | met |
| Rejection at 570 MHz (dB) | 25 or more | 45.9 | 46.4 | 44.9 | ac | met |
| Centre error at code 7 (%) | printed | -3.4 | -16.1 | 12.1 | ac | printed |
| Mismatch yield, 40 samples | 0.975 or more | | see note | | ac | missed |
| Trim span of the narrowest node (%) | 25 or more | 21.1 | 22.2 | 20.0 | trim | missed |
| Largest trim step of any node (%) | 3.5 or less | 3.56 | 4.04 | 3.58 | trim | missed |
| Settled tone gain, whole macro (dB) | -1.5 to 1.5 | -0.17 | 1.44 | -2.17 | wake | met at tt (function_tt), missed at ff_hot |
| Wake-up, PD release to READY and tone settled (ns) | 300 or less | 189 | 189 | 184 | wake | met |
| Active power (mW) | 10 or less | 7.54 | | | wake | met |
| Powered-down current (uA) | 10 or less | | | 2.72 | wake | met |
| CMFB phase margin, heaviest node (deg) | 45 or more | 51.7 | 50.6 | 54.1 | cmfb | met |
| Bias start-up (ns) | 150 or less | 67.6 | 102.3 | 39.9 | bias | met |
| Model centre against transistors (%) | -2 to 2 | | | | model | not built |
| Sequencer bench, reset test, flow | 0 failures, 0 unknown, no violation, slack 0 or more | | | | seq_* | not built |
| In-band IM3 (dBc), stretch | -35 or less | -14.0 | | | im3 | missed (stretch) |
| Input-referred noise (nV/rtHz), stretch | 25 or less | 19.0 | | | noise | met (stretch) |

In the mismatch run at ss_cold the response peaks by up to 14 dB, and 21 of the 40 samples lose a band edge
altogether, so no yield figure is printed. A whole CI run on 8 cores took 39 to 48 minutes in the runs made
so far, most of it in the whole-macro transient and the trim bench at ss_cold, above the 30 minutes aimed at.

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
synthesis reads, kept in `synth/`). `make layout` draws bpf_pair in Magic under `build/layout/`, and
`signoff run layout/bpf_pair.toml` checks it; that configuration is not yet in `signoff/`
(see `signoff/pending`).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, Python 3 with numpy,
matplotlib and pytest (`requirements.txt`), the klayout Python module (under `$PYTHON_EXE` here) for
`scripts/rules.py`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Rows and parts
not yet met are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bpf_gm, bpf_gmh, bpf_cmfb, bpf_lead, bpf_bias, bpf_buf, bpf_clamp, bpf_cap, bpf_capf, bpf_capm, bpf_trim |
| `spice/` | Levels above the leaves: bpf_pair and bpf265_core (generated by `spice/gen_core.py`), bpf265 (hand-written) |
| `rtl/` | Wake-up sequencer bpf_seq and its d_cosim wrapper |
| `synth/` | Synthesis of element values and unit counts (`bpf_synth.py`, `design.json` generated by it) |
| `benches/` | ngspice testbenches |
| `layout/` | Magic script of bpf_pair and its configuration |
| `scripts/` | Response plot, cell figure table, LU.b and wide-line spacing measure |
| `sweeps/` | Configuration of the crossings (outside CI) |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | Datasheet, cell notes, design review, design-failure notes and recorded runs (`doc/results/`) |
