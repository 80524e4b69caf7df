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
