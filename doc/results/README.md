# Recorded runs outside CI

The files here are written by make targets that CI does not run. Each file's first line names the target,
the revision it ran on and whether the tree held uncommitted changes. The drawn pair and the drawn bank
units run from their extraction, every other cell from its schematic.

| File | Target | Contents |
|---|---|---|
| crossings.txt | `make crossings` | Each block's shortest bench at ss_cold_bcs (slow, 1.08 V, -20 C, fast passives), ff_hot_low (fast, 1.08 V, 85 C) and ff_hot_wcs (fast, 1.32 V, 85 C, slow passives), with every row's verdict and the exit status |
| trim_sweep_CORNER.txt | `make sweep-trim` | Bench ac at every trim code 0 to 15 at tt, ss_cold and ff_hot |

## 1. Crossings

The run of revision 69d4c5e gives the following.

| Block | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|
| bpf_bias, start-up (ns) / servo margin (deg) | 42.6 / none printed | 49.6 / 57.5 | 69.1 / 48.7 |
| bpf_cmfb on the six nodes, margin (deg) / lowest node conductance (uS) | 46.9 / 17.9 | 54.5 / 65.6 | 44.8 / 46.2 |
| Filter, gain at 265 MHz (dB) | +0.49 | -1.92 | -0.67 |
| Filter, centre error (%) | +1.95 | +1.05 | +1.35 |
| Filter, fractional bandwidth (%) | 47.8 | 45.6 | 47.0 |

Every block runs at every crossing. At ss_cold_bcs bench bias prints no servo margin, because the servo's
loop gain at 1 kHz is 16.2 dB against the 20 dB it asks (doc/failures.md B15). The filter misses the gain
at ff_hot_low, and the CMFB loop of v2 keeps 44.8 degrees at ff_hot_wcs (G16). The trim rows miss at every
crossing as at the three corners. All are listed in signoff/pending. The unit's per-side gain, the bias
and gmtrack figures and the buffer and clamp figures are in the file.

## 2. Trim sweep

The run of revision 69d4c5e gives the following at the code each corner runs at and its neighbours
(bench ac, gain at 265 MHz, centre error, fractional bandwidth).

| Corner | Code | Gain (dB) | Centre (%) | FBW (%) |
|---|---|---|---|---|
| tt | 5 | +0.27 | +5.17 | 47.8 |
| tt | 6 | +0.11 | +1.46 | 48.0 |
| tt | 7 | -0.07 | -2.11 | 48.3 |
| ss_cold | 2 | +1.64 | +6.56 | 48.3 |
| ss_cold | 3 | +1.37 | +1.93 | 48.7 |
| ss_cold | 4 | +1.13 | -2.43 | 49.0 |
| ff_hot | 8 | -1.29 | +5.02 | 45.8 |
| ff_hot | 9 | -1.41 | +1.67 | 46.0 |
| ff_hot | 10 | -1.55 | -1.29 | 46.2 |

One code moves the centre by 3 to 5% near each corner's code, more at the low codes. Two codes at each
corner lie inside the centre window of +-4% (6 and 7 at tt, 3 and 4 at ss_cold, 9 and 10 at ff_hot), and
the benches run the ones that the design was placed at (spice/bpf_codes.spice). At ff_hot code 10 would
miss the gain row. Far from its own code the band peaks (3.9 dB at tt code 15, 12.3 dB at ss_cold code 15,
17.8 dB at ff_hot code 0) and loses gain.
