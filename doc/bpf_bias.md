# bpf_bias

## 1. Design

bpf_bias sets the tail line nb so that the differential transconductance G of every bpf_gm unit tracks
1/R of the kit's rppd. The filter's time constants are C/G, so G must follow the resistor for the capacitor
trim budget to hold. A constant-gm core alone does not achieve this, because the bpf_gm input pair runs in
moderate inversion with short channels and cascodes, and its G follows the tail current rather than 1/R.

The loop is built from a replica of the bpf_gm half circuit. M32 and M33 are copies of one pair device
(W = 7 um, L = 0.13 um, two fingers), both with their gates on vcm, each under a copy of the pair cascode
(M34, M35, W = 6 um, L = 0.15 um, gate on vdda). M36 is a copy of the bpf_gm tail (W = 26 um, L = 0.5 um) on the local line nbr, so the replica source node
ta sits at the tail voltage of the units. The PMOS mirror M37/M38 forces M33 to carry twice the current of
M32, and R5 (rppd, 1 um x 6.4 um) in the source of M32 takes up the gate-voltage difference. At balance
Vgs(2I) - Vgs(I) = I x R5, so the secant transconductance of the cascoded device between I and 2I is 1/R5.

The bpf_gm pair device runs at 1.5 I, midway between the two replica currents, so its G is 1/R5 to second
order in every inversion region. Because the cascodes are copied as well, the loss of transconductance through
the pair's output conductance is part of the replica and follows the corners.

The servo amplifier M39 to M43 compares the drains xb and xa of the mirror and drives xq, the gate line of
the PMOS feeds M44 (into the local diode M45 on nbr) and M17 (into the nb diode M19, ten times larger). The
amplifier holds xb at xa, which gives the two mirror devices the same Vsd and the two replica devices the
same drain voltage. Without it the drain of M33 followed the supply, and drain-induced barrier lowering in
the 0.15 um device moved G·R by about 2% per 0.24 V of supply. C6 (cap_cmim, 26 um x 26 um) on xq sets the
dominant pole. The amplifier tail M43 is fed from n1 of the constant-gm core.

The input gates of gm_in return through 4.17 kOhm to their own tap vcm_in, so the 4.2 pF of the input
network is charged through R6 and does not load vcm, the CMFB reference of every unit and the replica's
gate. R6 matches the gate returns, and C11 filters the input common mode that reaches the tap.

The constant-gm core M7 to M10 with R1 is kept. It biases the servo amplifier, the vcm generator and the
start-up sense, and it starts first. The node common-mode reference vcm is taken below vdda across the rppd
string R2 + R3. M30 copies one NMOS Vgs from the two-diode stack M28/M29 onto R4, and M23 adds a small
constant-gm share. The two parts move in opposite directions over process and temperature, so the drop stays
near 0.25 V. vbg is tapped 0.1 V below vdda between R2 and R3.

The nb line is driven by M19, 40 units of the reference device (W = 2 um, L = 0.5 um), so it still carries
the gate voltage of a unit at its own current, about 5 to 7 uA. M19 and M45 share the same density and the
feeds M17 and M44 share the same gate, so nb equals nbr. The local loop therefore never sees the 8 pF of the
nb line, and nb can be released by en_cells while the loop keeps running.

## 2. Start-up

The replica loop has a state with no current, in which xb can sit below xa and hold xq at vdda. Two devices
remove it. M48 presets xb to vdda while the block is off, and the weak M49 (W = 0.15 um, L = 8 um) keeps
pulling xb up while it is on, so the amplifier always turns the feeds on first. M49 adds a fraction of a
percent to the current of M38, which shifts G by less than that.

The mirror M37/M38 uses L = 0.15 um with W/L near 160 to keep its Vsg low and the replica cascodes in
saturation. An earlier L = 0.5 um version had 1.2 pF on xa, which the small initial replica current charged
too slowly, and the loop relaxed for about 250 ns before it settled. The short devices cut that capacitance by
a factor of ten. Their poor output resistance does no harm because the servo holds their Vsd equal.

The start-up device M14 pulls pg down while the sense node st is high, and M12 releases it once n1 rises.

## 3. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| en_bias | input | High enables the block. Restored by a vdda inverter pair |
| en_cells | input | High releases nb to the cells, low holds nb at vssa. Restored by a vdda inverter |
| nb | output | Tail bias line, gate voltage of a W=2u L=0.5u unit at the current that makes G = 1/R of rppd |
| vcm | output | Node common-mode reference, vdda - 0.25 V. Gates only |
| vbg | output | Buffer gate bias, vdda - 0.1 V. High-value resistors only |
| vcm_in | output | Input common-mode tap, vcm through R6 (rppd, 0.5 um x 8.02 um) with C11 (0.6 pF) to vssa. Gate returns only |
| vdda, vssa | supply | Analog supply and ground |

## 4. Power-down

With en_bias low, pg and xq are pulled to vdda (M15, M46), n1, st and nbr to vssa (M16, M13, M47), xb is
preset to vdda (M48) and the string switch M31 is opened, so every branch has a device with its gate at a
rail. nb, vcm and vbg then sit at vssa (M21, M24, and vbg through R3). With en_cells low and the core running,
M18 opens the nb feed and M20 grounds nb.

## 5. Results

The testbench gmtrack feeds nb and vcm of three bpf_gm units from the block, with both enables tied to vdda,
8 pF of cparasitic on nb and 1 pF of cap_cmim per output side. G is taken as in the gm bench from one unit
with its outputs shorted differentially at 1 kHz. R is the resistance of an rppd of the same geometry as R5,
driven alone with 10 uA in the same deck. The table below gives the schematic figures of gmtrack at each
corner, run by hand with the corner's model sections, temperature and supply. The crossings are ss at -20 C
and 1.32 V, and ff at 85 C and 1.08 V. The change of G x R is taken against tt.

| Figure | tt | ss_cold | ff_hot | ss, 1.32 V | ff, 1.08 V |
|---|---|---|---|---|---|
| gm_us | 495.1 | 457.4 | 532.5 | 477.6 | 521.1 |
| r_kohm | 1.714 | 1.869 | 1.563 | 1.869 | 1.563 |
| gr_product | 0.8488 | 0.8550 | 0.8320 | 0.8925 | 0.8142 |
| change of G x R | 0 | +0.7% | -2.0% | +5.2% | -4.1% |
| itot_ua | 67.0 | 49.2 | 88.7 | 52.4 | 86.2 |
| gain_db | 47.5 | 52.0 | 41.2 | 52.3 | 40.0 |
| vcm error (mV) | -1.4 | -7.2 | -0.6 | -26.5 | +19.8 |

The table above was taken with the earlier bpf_gm unit (pair W = 16 um, L = 0.15 um). After the unit's
pair and cascode were made faster, the replica devices were resized to match, and `signoff sim
signoff/bpf265.toml gmtrack --corner C --samples 0` (schematic) gave the figures below. The crossings were
not run again with this sizing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 497.8 | 461.1 | 538.5 |
| r_kohm | 1.714 | 1.869 | 1.563 |
| gr_product | 0.8534 | 0.8617 | 0.8414 |
| change of G x R | 0 | +1.0% | -1.4% |
| itot_ua | 80.5 | 61.5 | 102.7 |
| gain_db | 46.4 | 51.8 | 41.1 |

The gmtrack bench now drives four units from the same input and shorts each one's outputs, and gr_product is
G x R of their mean, because one mismatch draw of the bias moves every unit while each unit's own draw
averages out over the filter. gr_unit is the same figure for one unit. R is taken on 4 x 4 rppd segments of
1 um x 6.4 um, which keeps the resistor's own mismatch (0.7% a segment) out of the figure. The output
conductance is printed across both outputs (gout_across_us) and per side (gout_side_us, twice the former),
and gain_side_db is G over the per-side conductance. The table below gives the figures of
`signoff sim signoff/bpf265.toml gmtrack --corner C --samples 0` on the schematic as built.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 497.8 | 461.1 | 538.5 |
| gr_product | 0.8534 | 0.8617 | 0.8414 |
| gout_across_us | 2.38 | 1.18 | 4.76 |
| gout_side_us | 4.77 | 2.36 | 9.52 |
| gain_side_db | 40.4 | 45.8 | 35.1 |

The per-side gain shows that the gain_db of the tables above, taken on the
across-both-outputs conductance, read 6 dB high.

The G x R product must stay within 3% at the three corners and within 5% at the crossings. The crossing at
ss and 1.32 V misses by 0.2%. With an ideal vcm of exactly vdda - 0.25 V the same loop moved G x R by less
than 1% between 1.08 V and 1.32 V, so the residue at the crossings comes from the vcm error, which shifts the
cascode and output operating points of the units but not of the replica.

The testbench bias starts one copy from a 20 ns supply ramp with both enables tied to vdda, and sequences a
second copy through power-down, start-up, an en_cells cycle and power-down again, with 8 pF of cparasitic on
nb and the core's input network (two 4.17 kOhm gate returns with their coupling and shunt plates) on vcm_in.
A third copy, always on, gives the loop gain of the servo amplifier. A test current is injected into xq and
the loop is opened in a second AC run by a plate that grounds nbr for AC, so the loop gain is Z(open)/Z(closed)
- 1 at xq. Start-up is taken to within 5% of the final nb, from the enable edge or from the start of the ramp,
and must not exceed 150 ns. The servo phase margin must be 45 degrees or more. The table below gives the
schematic figures of `signoff sim signoff/bpf265.toml bias --corner C` with C6 of 26 um x 26 um.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_ns | 93.5 | 145.7 | 51.1 |
| startup_en_ns | 85.6 | 140.2 | 45.6 |
| startup_ramp_ns | 93.5 | 145.7 | 51.1 |
| nb_settle_ns | 15.5 | 20.2 | 11.8 |
| servo_pm_deg | 47.8 | 54.6 | 47.1 |
| servo_ugf_mhz | 47.7 | 34.5 | 56.1 |
| servo_dc_gain_db | 34.9 | 37.1 | 31.9 |
| i_bias_ua | 382 | 334 | 452 |
| nb_v | 0.351 | 0.422 | 0.278 |
| i_tail_ua (reference device on nb) | 5.94 | 5.35 | 6.75 |
| vcm_v | 0.949 | 0.823 | 1.069 |
| vcm_in_v | 0.949 | 0.823 | 1.069 |
| vbg_v | 1.095 | 0.971 | 1.215 |
| pd_current_ua | 0.015 | 0.004 | 0.425 |

With the earlier C6 of 10 um x 10 um the same loop-gain run gave a phase margin of 26.0, 31.6 and 26.0
degrees at tt, ss_cold and ff_hot, with unity gain near 90 MHz, and start-up took 40 to 102 ns. With
30 um x 30 um the margin was 52 to 60 degrees, but start-up at ss_cold took 163.5 ns. A 25 um plate met
both rows at the three corners, but left 44.4 degrees at the crossing of fast transistors with slow passives
(ff_hot_wcs, `make crossings`). The 26 um plate gives 45.8 degrees there and 145.7 ns of start-up at ss_cold;
both rows hold with little margin (0.8 degrees and 4.3 ns). A 27 um plate took start-up at ss_cold to 149.6 ns.

The bias testbench was also run once at the crossings with `--at vdd=1.32` at ss_cold and `--at vdd=1.08`
at ff_hot, on the schematic. At ss and 1.32 V startup_ns was 80.0, vcm_v 1.044 and i_tail_ua 4.60. At ff and
1.08 V startup_ns was 40.6, vcm_v 0.850 and i_tail_ua 7.58.

## 6. Not covered

The replica is still the single pair of section 1, and its G x R spreads widely under mismatch. Over 40
samples (seed 1) of `signoff sim signoff/bpf265.toml gmtrack --corner ss_cold --samples 40 --seed 1` the
mean G x R of four units has a sigma/mean of 12.9% (0.64 to 1.15), against the 2% of the row
bias_mismatch. Section 7 gives the array replica that was tried. The vcm generator is unchanged and leaves
vcm 26 mV low at ss and 1.32 V.

## 7. Replica array under mismatch

A replica of many unit devices was built and run on the gmtrack bench, but not taken into the block,
because its servo loop was unstable. Its small side was 8 copies of the pair device (7 um x 0.13 um) and its
large side 128 copies, so the density ratio was 16, and R5 (9 branches of two 1 um x 6.15 um segments) sat
in the source of the large side. Each side had its own cascode copies and 16 PMOS mirror copies a side, and
the tail was 10 copies of the unit tail with its gate on nb, which removed the nbr to nb mirror (its M45 and
M19 mismatch alone moved nb by 2.2 mV sigma). The drop across R5 was 124 mV at tt against some 20 mV before.

The table below gives the spread over 40 samples (seed 1) at ss_cold of that array and of the block as it
is, from the gmtrack bench with four units on the lines.

| Figure | Array replica | Single pair (block as built) |
|---|---|---|
| G x R, mean of four units, sigma/mean | 1.81% | 12.9% |
| G x R, one unit, sigma/mean | 2.47% | 12.6% |
| nb sigma (mV) | 1.3 | 9.6 |
| Replica current at tt (uA) | about 770 | about 77 |

One unit alone spreads by 1.5% sigma at a fixed nb (its own tail and pair), which the filter averages over
its 54 units. The array moved G x R by +1.1% at ss_cold and -1.7% at ff_hot against tt. Its servo loop had
a loop gain of 35 to 47 dB and two high-impedance nodes, xq and xb, whose poles fell near 1 MHz and a few
MHz, so the phase margin was negative (about -35 to -57 degrees) at every corner, and larger plates on xq or
xb, or a zero in series with C6, did not restore it within the start-up row.
