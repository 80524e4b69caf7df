# Recorded runs outside CI

The files here are written by make targets that CI does not run. Each file's first line names the target,
the revision it ran on and whether the tree held uncommitted changes. The drawn pair and the drawn bank
units run from their extraction, every other cell from its schematic.

| File | Target | Contents |
|---|---|---|
| crossings.txt | `make crossings` | Each block's shortest bench at ss_cold_bcs (slow, 1.08 V, -20 C, fast passives), ff_hot_low (fast, 1.08 V, 85 C) and ff_hot_wcs (fast, 1.32 V, 85 C, slow passives), with every row's verdict and the exit status |
| trim_sweep_CORNER.txt | `make sweep-trim` | Bench ac at every trim code 0 to 15 at tt, ss_cold and ff_hot |

## 1. Crossings

The run of revision 02d7550 gives the following.

| Block | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|
| bpf_bias, start-up (ns) / servo margin (deg) | 42.6 / none printed | 49.6 / 57.5 | 69.1 / 48.7 |
| bpf_cmfb on the six nodes, margin (deg) / lowest node conductance (uS) | 49.4 / 19.2 | 56.5 / 68.8 | 42.7 / 48.4 |
| Filter, gain at 265 MHz (dB) | +0.67 | -1.85 | -0.84 |
| Filter, centre error (%) | +2.15 | +1.29 | +0.77 |
| Filter, fractional bandwidth (%) | 49.7 | 47.9 | 49.8 |

Every block runs at every crossing. At ss_cold_bcs bench bias prints no servo margin, because the servo's
loop gain at 1 kHz is 16.2 dB against the 20 dB it asks (doc/failures.md B15). The filter misses the gain
at ff_hot_low, and the CMFB loop of v2 keeps 42.7 degrees at ff_hot_wcs (G16). The trim rows miss at every
crossing as at the three corners. All are listed in signoff/pending. The bench ac lines marked vdd=1.08 come
from the rows gain_265_low_supply and bandwidth_low_supply, which the crossings configuration runs at every
corner. The unit's per-side gain, the bias and gmtrack figures and the buffer and clamp figures are in the
file.

## 2. Trim sweep

The run of revision 02d7550 gives the following at the code each corner runs at and its neighbours
(bench ac, gain at 265 MHz, centre error, fractional bandwidth). The sweep also ran each code with vdda at
1.08 V, because the rows gain_265_low_supply and bandwidth_low_supply take it; those lines are in the files.

| Corner | Code | Gain (dB) | Centre (%) | FBW (%) |
|---|---|---|---|---|
| tt | 5 | +0.40 | +4.99 | 50.0 |
| tt | 6 | +0.15 | +1.38 | 50.2 |
| tt | 7 | -0.10 | -2.11 | 50.4 |
| ss_cold | 2 | +1.67 | +5.84 | 51.0 |
| ss_cold | 3 | +1.22 | +1.41 | 51.3 |
| ss_cold | 4 | +0.87 | -2.78 | 51.6 |
| ff_hot | 8 | -1.16 | +5.18 | 48.0 |
| ff_hot | 9 | -1.32 | +1.90 | 48.2 |
| ff_hot | 10 | -1.48 | -1.00 | 48.4 |

One code moves the centre by 3 to 4% near each corner's code, more at the low codes. Two codes at tt and
ss_cold and three at ff_hot lie inside the centre window of +-4% (6 and 7 at tt, 3 and 4 at ss_cold, 9 to 11
at ff_hot), and the benches run the ones that the design was placed at (spice/bpf_codes.spice). At ff_hot
code 10 keeps the gain row by 0.02 dB. Far from its own code the band peaks (4.7 dB at tt code 0, 10.4 dB
at ss_cold code 15, 14.8 dB at ff_hot code 0) and loses gain.
