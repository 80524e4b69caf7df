# bpf_bias

## 1. Design

bpf_bias sets the tail line nb so that the differential transconductance G of every bpf_gm unit tracks
1/R of the kit's rppd. The filter's time constants are C/G, so G must follow the resistor for the capacitor
trim budget to hold. A constant-gm core alone does not achieve this, because the bpf_gm input pair runs in
moderate inversion with short channels and cascodes, and its G follows the tail current rather than 1/R.

The tail line is regulated by a replica of the bpf_gm half circuit built of many copies of the unit devices.
Side A holds 20 copies of the pair device (MA, W = 7 um, L = 0.13 um, two fingers) and side B 128 copies
(MB, sixteen instances of eight copies each), all with their gates on vcm. Each side has cascode copies with
their gates on vdda (MCA, MCB) at the same current density, so both replica drains sit at one voltage. The
shared source node ta is fed by five copies of the unit tail (MT, W = 26 um, L = 0.5 um) with their gates on
the regulated line nbi, and R5 (4 x 4 rppd segments of 1 um x 5.65 um) lies in the source
of side B. The resistor loads RLA and RLB (rppd, 8 segments of 1 um x 6.98 um each, RLB = 4 RLA) force the currents of the two
sides into a ratio of 4 once the servo holds xa at xb. Side A then runs at 0.4 of the unit's current density
and side B at 1/25.6 of that, so the drop across R5 is the Vgs difference over a density ratio of 25.6: 107 mV
at tt and 89 mV at ss_cold, against some 20 mV of the single I and 2I pair that came before.

The density of side A, set by the number of tail copies, was chosen for tracking over the corners. With
side A at the unit's own density G x R at ff_hot fell 1.3 to 2.9% further below tt than with the single
pair, and at 0.3 of it G x R at ss_cold fell 1.2% further (gmtrack at the three corners on trial netlists of
the array). At 0.4 the three corners stay within 0.53% of the G figures that the synthesis uses (section 5).

The servo is a single-stage amplifier with one high-impedance node. M39 and M40 (W = 8 um, L = 2 um) compare
xa and xb, the PMOS mirror M41/M42 loads them, and the output xq carries C6 (cap_cmim, 20 um x 20 um), the
only dominant pole. xq drives M17 into the nbi diode M19 (40 units of the 2 um x 0.5 um reference device),
and nbi carries the replica tails, so the 8 pF nb line is inside the loop as the low-impedance node of M19.
The nodes xa and xb see only the load resistors, so their poles lie far above the unity-gain frequency.

The servo's systematic offset enters G x R directly. M17 is therefore built at the length and current
density of M41, and the amplifier tail M43 (1/5 of M19) sits on nbi, so M17 and M41 carry currents in a
fixed ratio and xq rests at xd at every corner. The printed servo error (xb - xa) is -0.4 to 1.8 mV, where
a tail from the core left 5 to 11 mV.

nb is connected to nbi through the pass switch M18, which carries gate current only, so the units see nbi
without a drop. The replica therefore keeps running while en_cells is low and the cells' line is held at
vssa.

The input gates of gm_in return through 4.17 kOhm to their own tap vcm_in, so the 4.2 pF of the input
network is charged through R6 and does not load vcm, the CMFB reference of every unit and the replica's
gate. R6 matches the gate returns, and C11 filters the input common mode that reaches the tap.

The constant-gm core M7 to M10 with R1 is kept. It biases the vcm generator and the core start-up sense,
and it starts first. The node common-mode reference vcm is taken below vdda across the rppd string R2 + R3.
M30 copies one NMOS Vgs from the two-diode stack M28/M29 onto R4, and M23 adds a small constant-gm share. The
two parts move in opposite directions over process and temperature, so the drop stays near 0.25 V. vbg is
tapped 0.1 V below vdda between R2 and R3.

## 2. Start-up

The replica loop has a state with no current, in which the amplifier tail on nbi is off. The sense device
M54 (one reference unit on nbi) against the weak pull-up M53 holds st2 high while nbi is low, and st2 turns
on M56 (1 um x 1 um), which pulls xq down and so turns on M17. Once nbi nears its working level M54 pulls
st2 to vssa and M56 is off. M56 is sized small so that it does not drive nbi far beyond its final value.

The start-up device M14 of the core pulls pg down while the sense node st is high, and M12 releases it once
n1 rises.

## 3. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| en_bias | input | High enables the block. Restored by a vdda inverter pair |
| en_cells | input | High connects nb to the regulated line nbi, low holds nb at vssa. Restored by a vdda inverter pair |
| nb | output | Tail bias line, gate voltage of the unit tail at the current that makes G x R of a unit constant. Gates only |
| vcm | output | Node common-mode reference, vdda - 0.25 V. Gates only |
| vbg | output | Buffer gate bias, vdda - 0.1 V. High-value resistors only |
| vcm_in | output | Input common-mode tap, vcm through R6 (rppd, 0.5 um x 8.02 um) with C11 (0.6 pF) to vssa. Gate returns only |
| vdda, vssa | supply | Analog supply and ground |

## 4. Power-down

With en_bias low, pg and xq are pulled to vdda (M15, M46), n1, st, st2 and nbi to vssa (M16, M13, M55, M47),
and the string switch M31 is opened, so every branch has a device with its gate at a rail. nb, vcm and vbg
then sit at vssa (M21, M24, and vbg through R3). With en_cells low and the block running, M18 opens and M20
grounds nb.

## 5. Results

The testbench gmtrack feeds nb and vcm of four bpf_gm units from the block, with both enables tied to vdda,
8 pF of cparasitic on nb and 1 pF of cap_cmim per output side. G is taken from the units with their outputs
shorted differentially at 1 kHz. gr_unit is G x R of one unit and gr_product that of the mean of the four
units, because one mismatch draw of the bias moves every unit while each unit's own draw averages out over
the filter. R is taken on 4 x 4 rppd segments of 1 um x 6.4 um, which keeps the resistor's own mismatch
(0.7% a segment) out of the figure. The output conductance is printed across both outputs (gout_across_us)
and per side (gout_side_us, twice the former), and gain_side_db is G over the per-side conductance.

The table below gives the figures of `signoff sim signoff/bpf265.toml gmtrack --corner C --samples 0` on the
schematic as built, with the same figures of the single-pair replica that came before. The synthesis takes
its G figures from these runs, so the change of G x R must stay within 1% at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gr_unit, array replica | 0.8570 | 0.8592 | 0.8369 |
| gr_unit, single pair | 0.8534 | 0.8617 | 0.8414 |
| change of G x R | +0.42% | -0.29% | -0.53% |
| gm_us, array replica | 499.9 | 459.7 | 535.6 |
| gout_side_us | 4.81 | 2.34 | 9.42 |
| gain_side_db | 40.3 | 45.8 | 35.1 |
| servo_error_mv | 0.84 | -0.38 | 1.75 |

The spread under mismatch is taken from `signoff sim signoff/bpf265.toml gmtrack --corner ss_cold --samples 40
--seed 1` on the schematic, and is given in the table below. The single-pair figures are those of the earlier
sign-off run of the same command, which was not repeated.

| Figure | Array replica | Single pair |
|---|---|---|
| gr_unit, sigma/mean (row bias_mismatch) | 2.11% | 12.6% |
| gr_product, sigma/mean | 1.60% | 12.9% |
| nb sigma (mV) | 1.06 | 9.6 |
| servo error sigma (mV) | 1.84 | |

The spread of one unit about the mean of four is 1.31%, so one unit's own draw (tail and pair) accounts for
about 1.5% and the bias for about 1.5%. The row bias_mismatch is still missed (section 6).

The testbench bias starts one copy from a 20 ns supply ramp with both enables tied to vdda, and sequences a
second copy through power-down, start-up, an en_cells cycle and power-down again, with 8 pF of cparasitic on
nb and the core's input network (two 4.17 kOhm gate returns with their coupling and shunt plates) on vcm_in.
A third copy, always on, gives the loop gain of the servo amplifier. A test current is injected into xq and
the loop is opened in a second AC run by plates that ground the replica's source node ta and the
amplifier's tail node so for AC, so the loop gain is Z(open)/Z(closed) - 1 at xq. The amplifier tail sits on
nbi, so the tail node must be held as well, or a local path from xq through M17, nbi and M43 stays closed in
the open-loop run and leaves no clean open-loop impedance at low frequency. Start-up is taken to within 5% of the final nb, from the enable
edge or from the start of the ramp, and must not exceed 150 ns. The servo phase margin must be 45 degrees or
more. The table below gives the schematic figures of `signoff sim signoff/bpf265.toml bias --corner C
--samples 0`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_ns | 43.9 | 63.2 | 40.3 |
| startup_en_ns | 30.0 | 52.3 | 26.4 |
| startup_ramp_ns | 43.9 | 63.2 | 40.3 |
| nb_settle_ns | 19.7 | 19.3 | 19.1 |
| servo_pm_deg (8 pF lumped on nb) | 54.0 | 69.9 | 52.9 |
| servo_ugf_mhz | 26.9 | 22.1 | 26.3 |
| servo_dc_gain_db | 28.0 | 20.1 | 28.9 |
| i_bias_ua | 675 | 556 | 806 |
| nb_v | 0.351 | 0.422 | 0.277 |
| i_tail_ua (reference device on nb) | 5.98 | 5.33 | 6.70 |
| vcm_v | 0.949 | 0.823 | 1.069 |
| vbg_v | 1.095 | 0.971 | 1.215 |
| pd_current_ua | 0.115 | 0.097 | 1.058 |

The loop gain at 1 kHz is that of the whole loop, the replica path and the local path through the amplifier
tail together. It is low (20 dB at ss_cold) because the local path opposes the replica path, but the servo
error that sets G x R is taken directly (servo_error_mv of gmtrack, 1.8 mV or less).

The servo figures above are taken on the bench's lumped loads: 8 pF on nb, 1 pF on vcm and 0.2 pF on vbg.
With bpf_bias in the filter core of the design placed before failures.md F23 instead (the pair extracted,
every other cell from its schematic, code 6), the margin found by double injection at the gate of M17 was
below 45 degrees at tt and at ff_hot, while the loop stayed stable at every corner; only the load on the bias
outputs differs. That run is not one of the project's benches, and it was not taken again on the present
design. The row servo_stability is therefore met on the lumped load and missed with the core on nb
(`signoff/pending`, servo-core-load).

The power-down current at ff_hot rose from 0.425 uA to 1.058 uA with the larger devices, still far below
the 10 uA of the powered-down row. The array adds 293 uA to the block at tt (675 uA against 382 uA of the
single pair), 0.35 mW at 1.2 V. The active power row of bench wake was not run again with it.

Bench cmfb was run with this block at the three corners (`signoff sim signoff/bpf265.toml cmfb --corner C
--samples 0`, schematic). The worst node margin is 48.8, 47.0 and 52.0 degrees at tt, ss_cold and ff_hot,
and the lowest net node conductance 28.9, 14.1 and 56.5 uS per side. The starting guesses of that deck name
three nodes that the block no longer has (nbf, nbr and sa), which ngspice ignores with a warning, and give
the old levels for xa, xb, xd, xq, so, da, db and ta.

## 6. Not covered

The row bias_mismatch (2% or less) is missed by 0.11%. The nb spread of 1.06 mV comes mostly from the 20
copies of side A (0.9 mV of threshold sigma), the five tail copies (0.48 mV) and the servo offset (1.8 mV
sigma at xb - xa, against 217 mV across the loads at ss_cold), set against a drop of 89 mV. The unit's own
1.5% leaves the bias about 1.4%. The vcm generator is unchanged and leaves vcm 26 mV low at ss and 1.32 V.

The crossings were run with the array (`make crossings`, doc/results/crossings.txt, schematic cells; the bias holds no pair). Start-up is
49.6 ns and 69.1 ns and the servo margin 57.5 and 48.7 degrees at ff_hot_low and ff_hot_wcs (8 pF lumped on nb). At ss_cold_bcs
the servo holds its error to 1.03 mV, but its loop gain at 1 kHz falls to 16.2 dB, under the 20 dB that the
bench asks before it prints a margin, so the stability row is not met there (doc/failures.md B15). Start-up there is 42.6 ns.

## 7. Replica arrays under mismatch

Four array replicas have been built. The first had 8 and 128 copies, a PMOS mirror of 16 copies a side and
a two-stage servo with a high-impedance node on xb and one on xq, and gave 1.81% (mean of four units) and
2.47% (one unit) over 40 samples at ss_cold, but its loop had a negative phase margin at every corner.

The second had 16 copies on side A, four tail copies and R5 of 1 um x 7.56 um segments, and is otherwise the
block as built. Over 40 samples (seed 1) at ss_cold it gave 2.20% for one unit and 1.65% for the mean of
four, with G x R of 0.8578, 0.8601 and 0.8370 at tt, ss_cold and ff_hot. With the loop opened at ta alone it
gave servo margins of 49.4, 65.3 and 48.1 degrees and start-up within 59.7 ns.

The third was the second with the servo input pair at 16 um x 4 um (M39, M40). It gave 2.12% for one unit
and 1.59% for the mean of four, with G x R of 0.8581, 0.8600 and 0.8367. With the loop opened at ta alone its
margin was 45.2 degrees at ss_cold, and at tt the phase at unity gain (30.6 MHz) was -150 degrees, a margin of
30 degrees, while the loop gain at 1 kHz could not be taken. It was not taken into the block.

The fourth, with 20 copies on side A and five tail copies, is the block as built (sections 1 and 5).

Each figure of this section comes from `signoff sim signoff/bpf265.toml gmtrack --corner ss_cold --samples 40
--seed 1`, `gmtrack --corner C --samples 0` and `bias --corner C --samples 0` on the schematic of that
replica.
