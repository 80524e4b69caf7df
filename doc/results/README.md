# Recorded runs outside CI

The files here are written by make targets that CI does not run. Each file's first line names the target,
the revision it ran on and whether the tree held uncommitted changes. All figures are from the schematic.

| File | Target | Contents |
|---|---|---|
| crossings.txt | `make crossings` | Each block's shortest bench at ss_cold_bcs (slow, 1.08 V, -20 C, fast passives), ff_hot_low (fast, 1.08 V, 85 C) and ff_hot_wcs (fast, 1.32 V, 85 C, slow passives), with every row's verdict and the exit status |
| trim_sweep_CORNER.txt | `make sweep-trim` | Bench ac at every trim code 0 to 15 at tt, ss_cold and ff_hot |

## 1. Crossings

The run of revision 640d149 gives the following. Its header reads `-dirty` because the target wrote its
own record before it asked git for the revision; no source file was changed.

| Block | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|
| bpf_bias, start-up (ns) / servo margin (deg) | 121.8 / 55.5 | 60.0 / 51.8 | 62.0 / 45.8 |
| bpf_cmfb on the six nodes, margin (deg) / lowest node conductance (uS) | 46.3 / 19.2 | 54.1 / 64.5 | 52.1 / 44.2 |
| Filter, gain at 265 MHz (dB) | +0.92 | -2.21 | -0.75 |
| Filter, centre error (%) | +3.08 | -2.29 | -3.63 |
| Filter, fractional bandwidth (%) | 46.5 | 44.4 | 47.9 |

Every block runs at every crossing. The servo margin of bpf_bias at ff_hot_wcs was 44.4 degrees with the
earlier 25 um plate, so the plate was widened to 26 um (doc/failures.md B9). The filter at ff_hot_low misses
gain and bandwidth as it does at ff_hot, and the trim rows miss at every crossing as at the three corners;
both are listed in signoff/pending. The unit's per-side gain, the bias and gmtrack figures and the buffer
and clamp figures are in the file.

## 2. Trim sweep

The run of revision ee2910d gives the following at the code each corner runs at and its neighbours
(bench ac, gain at 265 MHz, centre error, fractional bandwidth).

| Corner | Code | Gain (dB) | Centre (%) | FBW (%) |
|---|---|---|---|---|
| tt | 5 | +0.45 | +1.79 | 47.6 |
| tt | 6 | +0.09 | -1.80 | 47.4 |
| ss_cold | 1 | +2.15 | +4.29 | 49.8 |
| ss_cold | 2 | +1.72 | -0.04 | 50.0 |
| ss_cold | 3 | +1.27 | -4.14 | 50.1 |
| ff_hot | 9 | -1.34 | +2.72 | 44.8 |
| ff_hot | 10 | -1.58 | -0.40 | 44.6 |

One code moves the centre by 3 to 6%, more at the low codes. At ss_cold only code 2 lies inside the
centre window of +-4%; at tt codes 5 and 6 do, and at ff_hot codes 9 to 11. The benches run each corner at the code that puts the centre
nearest 265 MHz, as a user trims. At ff_hot code 9 would also meet the gain row, but not the bandwidth row.
Far from its own code the band peaks (7.4 dB at tt code 15, 19 dB at ss_cold code 15) and loses gain.
