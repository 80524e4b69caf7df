# bpf265 design failures

Each entry below is a failure met while the macro was designed, with its cause and the fix taken. Figures are
from the schematic unless an entry says otherwise, and each names the bench that showed it.

## 1. Transconductor

| No. | Failure | Cause | Fix |
|---|---|---|---|
| G1 | Unit gain 25 to 29 dB (bench gm) | Intrinsic gain of a 0.13 to 0.2 um input pair is only 10 to 18 | NMOS cascode with its gate on vdda |
| G2 | Cascode in triode at ff_hot, margin -54 mV (bench gm) | A wide cascode has too little Vgs, so it takes the pair's headroom | Narrow cascode that splits the headroom with the pair |
| G3 | Loads near triode at ff_hot (bench gm) | Narrow PMOS loads have a Vdsat close to their 0.25 V | Loads widened, later lengthened to 0.75 um for output conductance |
| G4 | PMOS cross-coupled negative-conductance pair unusable | It runs at Vsg = vdda - vcm = 0.25 V, so its current moves 500-fold over corners, and it latches after a clamp | Cross-coupled NMOS pair with its own tail, which bounds the positive feedback |
| G5 | CMFB margin against accuracy (bench cmfb) | An amplifier with enough gain for a 20 mV error left 58 degrees on the 12-unit node | 4 fF feed-forward capacitors from the outputs onto cmo |
| G6 | Filter peaking by 10 dB at the low band edge (bench ac, tt) | Every unit lagged by 5.8 degrees at 265 MHz, the pole of the cascode node; two lagging cells in a gyrator act as a negative conductance on the resonator | Faster cascode (6u/0.15u) and shorter pair (7u/0.13u): lag 2.8 degrees |
| G7 | Response peaked by 25 dB at 317 MHz (bench ac, tt) | 8 fF lead capacitors from each input to its output cut the lag to 1.2 degrees but coupled every output back to its input, which in unbalanced gyrators is a capacitive V-U coupling that the model lacked | Lead capacitors removed; the synthesis models the remaining lag instead |
| G8 | Lead capacitor onto the cascode node did nothing | That node follows the input at about gm1/gm3, so the capacitor carries almost no current | Abandoned |
| G9 | Unit gain printed 6 dB high, 41.6 dB at ff_hot where the unit gives 35.6 dB (bench gm) | The output conductance was taken across both outputs, half the per-side figure, and used as if per side | Per-side conductance printed (gout_side_us), gain taken against it |
| G10 | Net node conductance -28 and -39 uS per side on U1 and U2 at ss_cold, nodes latched at the operating point (bench cmfb) | The first bpf_cmfb scaled each device's width with one finger, so the negative-conductance tail of a 15-unit node was one 7.5 um device without the narrow-width threshold of the 0.5 um unit device; it cancelled 12.2 uS a unit instead of 7.7 | Every device of bpf_cmfb made of fingers of the unit width: +35.4 uS on U2 at ss_cold, every node positive |
| G11 | Loop margin 27 degrees on V2 at tt (bench cmfb) | All six loops were broken at once, each node on a bias block of its own; the loop also runs through nb, so a bias block that serves one node is not the loop of the core | One bias block for the six nodes, one loop broken at a time |
| G12 | A lead device of 1 um x 0.13 um gave 4.4 degrees of lead at ss_cold against 2.1 at ff_hot (bench lead) | A short triode device keeps nearly the same resistance over corners, while the node's fixed share and the MIM corner already raise the lead at ss_cold | L = 1 um, W = 4.4 um: 629 ohm at ss_cold to 803 ohm at ff_hot, net lag 0.01 to 0.08 degrees |
| G13 | Unit gain 35.6 dB at ff_hot, 40.3 dB at tt, against 40 dB (bench gm) | The negative-conductance tail is mirrored from nb and cancels 7.7 to 8.7 uS while the load and cascode conductance moves from 10.8 to 17.0 uS per side | Open: a tail that follows the conductance it cancels (replica load at the node's Vsd) is not built |
| G14 | Bench cmfb at ss_cold ran 27 minutes, and in the present form was stopped at 30 minutes after five of six nodes | The operating point of the six node fixtures and bpf_bias fails gmin and source stepping at ss_cold and falls back to the transient operating point, once before every ac analysis | A starting guess (.nodeset) for the loop nodes and the bias block's inner nodes: every analysis converges directly, 36 s at each corner |
| G15 | One unit of 40 mismatch samples at ss_cold (seeds 10001 to 10040) has a net output conductance of -0.13 uS per side, and its open-loop gain has no finite value (bench gmtrack) | At ss_cold the cross pair cancels all but about 1 uS a side, and its mismatch is of that order | With the array replica of bpf_bias (B14) both sets are positive: 0.98 uS at least on the sign-off's samples, 0.60 uS on seeds 10001 to 10040 (bench gmtrack, ss_cold) |
| G16 | CMFB loop margin 39.1 degrees on V2 at fast transistors with slow passives, 1.32 V, 85 C (bench cmfb, make crossings), 45.9 at ff_hot; the schematic pair's design gave 52.5 there | The design placed on the drawn loads puts 7 bank units, 14 C12 units and the 14-unit bpf_cmfb on V2, the heaviest node, and its loop crosses at 20.6 MHz with less phase left. Not traced further | Open: 44.8 degrees there with the design placed on the drawn bank units (F21), 42.7 degrees once the cells carry their drawn leaf's wiring (F23, doc/results/crossings.txt); listed with the crossings in signoff/pending |

## 2. Bias

| No. | Failure | Cause | Fix |
|---|---|---|---|
| B1 | vcm reference 0.21 to 0.41 V below vdda over corners (bench bias) | A mirrored constant-gm current through a resistor rises with temperature and fast process | String current Vgs/R4 plus a small constant-gm share: 0.251 to 0.257 V |
| B2 | Start-up 72 ns at ss_cold, later 273 to 350 ns (bench bias) | Injector tied into a node that rises, and 1.2 pF on the replica mirror charged by a small current | Injector pulls the PMOS gate line; short wide mirror, stronger servo tail: 39 to 101 ns |
| B3 | Unit G -30% at ss_cold, +27% at ff_hot with the first bias (benches gm, gmtrack) | The constant-gm core held the gm of its own devices, while the unit's pair runs near weak inversion at another density | Replica of the unit's pair at I and 2I under a copy of its cascode, R5 between them, servo amplifier: G x R within +1.0 / -1.4% |
| B4 | Start-up stuck at nb = 0.04 V | A zero-current state of the servo | Preset of xb in power-down and a weak pull-up |
| B5 | Supply sensitivity of G x R of 2% per 0.24 V | The replica drain followed the supply | Servo amplifier holds both replica drains equal |
| B6 | Servo loop phase margin 26.0 to 31.6 degrees, unity gain near 90 MHz (bench bias, loop gain at xq) | C6 of 10 um x 10 um on xq was too small for the loop gain | C6 of 25 um x 25 um: 45.8 to 53.3 degrees, start-up 50 to 142 ns |
| B7 | G x R spreads by 12.9% sigma/mean over 40 samples at ss_cold (bench gmtrack, mean of four units) | One replica pair sets G from a drop of some 20 mV against a few mV of offset, and the nbr to nb mirror adds 2.2 mV sigma on nb | Open: an array replica (8 and 128 unit copies, tail on nb) gave 1.81%, but its servo loop was unstable (doc/bpf_bias.md section 7) |
| B8 | Operating point of the array replica with the servo output stuck in 2 of 40 samples (bench gmtrack) | The servo's source node follows xb when xb is high, so xq cannot fall far enough to open M17 | gmtrack fails a run whose servo error exceeds 30 mV; M17 doubled in the array |
| B9 | Servo phase margin 44.4 degrees at fast transistors with slow passives, 1.32 V, 85 C (bench bias, make crossings) | The 25 um plate left only 0.8 degrees at ff_hot (B6); the crossing takes the rest. Not traced further | C6 from 25 um to 26 um: 45.8 degrees there, 47.1 to 54.6 at the three corners, start-up 145.7 ns at ss_cold |
| B10 | Servo error 5 to 11 mV and G x R at ff_hot 2.7 to 4.3% below the single pair's tracking with the first array of resistor loads (bench gmtrack, nominal at three corners) | The servo pair sat near triode under xq, and xq stood away from xd because M17 and the amplifier tail followed different references | Servo pair 8 um x 2 um, M17 at the length and density of M41, amplifier tail M43 on nbi, side A at 0.4 of the unit density: servo error -0.4 to 1.6 mV, G x R within 0.52% of the single pair at tt, ss_cold and ff_hot |
| B11 | G x R of one unit spreads by 2.20% sigma/mean over 40 samples at ss_cold, 1.65% for the mean of four (bench gmtrack, array of 16 and 128 copies on a one-pole servo) | nb spreads by 1.26 mV: the 16 copies of side A, the four tail copies and the servo offset against a drop of 94 mV, besides the unit's own 1.6% | Side A to 20 copies and five tail copies (B14) |
| B12 | With the servo pair at 16 um x 4 um the spread fell to 2.12%, but the servo margin fell to 30 degrees at tt and 45.2 at ss_cold (bench bias, loop opened at ta) | The larger gates load xa and xb | Not taken; the 8 um x 2 um pair stays |
| B13 | Bench bias printed no servo margin at tt and ff_hot with 20 copies on side A: the loop gain at 1 kHz could not be taken | The amplifier tail on nbi leaves a local path from xq through M17, nbi and M43 back to xq, which stayed closed when only ta was grounded, so Z(open) at low frequency was not the passive impedance of xq | The open-loop run grounds the amplifier tail node so as well: whole-loop gain 20 to 29 dB, margin 52.9 to 69.9 degrees |
| B14 | G x R of one unit spreads by 2.11% sigma/mean over 40 samples at ss_cold, 1.60% for the mean of four (bench gmtrack, 20 and 128 copies, five tail copies) | nb spreads by 1.06 mV against a drop of 89 mV, besides the unit's own 1.5% | Kept as the best that meets servo_stability and start-up (63.2 ns or less); row bias_mismatch still missed (doc/bpf_bias.md section 6) |
| B15 | Bench bias printed no servo margin at slow transistors with fast passives, 1.08 V, -20 C (make crossings): the loop gain at 1 kHz was 16.2 dB against the 20 dB that the bench asks before it prints a margin; the servo error was 1.03 mV and the margin, had it been printed, 75 degrees at 22.9 MHz | The local path through the amplifier tail on nbi opposes the replica path (B13), and with low passives the replica path's gain falls; nominal ss_cold already sits at 20.1 dB | Open: the amplifier needs a tail of its own, off nbi, which changes the block's mismatch figures. The bench now prints the start-up figures and the loop gain when no margin is printed, so only the stability row misses there |

## 3. Buffer and clamps

| No. | Failure | Cause | Fix |
|---|---|---|---|
| O1 | Buffer settled in 130 ns (bench buf) | Gate pull-downs loaded vbg, and both coupling capacitors recharged through 7.7 kOhm | PMOS switch opens the vbg path when off; string at 4x the current: 73 ns tt, 102 ns ss_cold |
| O2 | Shorter sinks carried less current | Short devices have a higher threshold in this kit | Sinks kept at L = 0.5 um |
| O3 | Buffer gain -2.0 dB against a -1.5 +- 0.3 dB target (bench buf) | Body effect and output conductance of the follower, and the coupling divider | Not fixed in the buffer; the synthesis takes the measured gain |
| O4 | Buffer outputs without a DC path in power-down | Follower and sink both have their gates at vssa | M14 and M24 hold the outputs at vssa |

## 4. Capacitor banks and trim

| No. | Failure | Cause | Fix |
|---|---|---|---|
| C1 | Uneven steps, 3.63% (bench trim) | One-finger bits had another open-switch residual than the wider bits | Equal fingers in every bit, LSB plate 0.7% larger |
| C2 | First floating bank spanned 41% | A large open-switch residual was assumed, but the series switch leaves almost none | Fixed plate resized |
| C3 | Floating bank loads its switch side with 30 to 106 fF a unit | PMOS width needed for a bit Q of 50 at ss_cold | The load is measured and carried onto v2 in the synthesis |
| C4 | Node span 20.0% at ff_hot, step 3.71% at ss_cold (bench trim, every node) | A third to a half of each node is untrimmed cell capacitance, which does not follow cap_cmim's corner | Open: see `signoff/pending` |
| C5 | V1 spans 21.1% with its largest step 7.8% above its mean (bench trim, tt) | A third of V1's bank units are the bit-plate side of C12, where an open PMOS switch keeps about 40% of its bit through the switch junction, so that side gives 1.98 fF a code instead of 3.34 and steps unevenly. The synthesis counts it as a clean bank, so V1 is also 2.5% heavier at code 6 than the synthesis set it | Open: two C12 units turned round in the candidate of C6 |

The attempts below bring the nodes inside the trim window (span 25% or more and step 3.5% or less at every corner). Trim figures are the narrowest span and largest step of the nodes named, from bench trim on the schematic. Response figures are gain at 265 MHz, centre error and fractional bandwidth from bench ac at the corner's fixed code, against +0.55 dB, +0.40%, 45.3% (tt), +2.73 dB, -8.65%, 22.3% (ss_cold) and -1.80 dB, -0.62%, 44.1% (ff_hot) for the committed design.

| No. | Change | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| C6 | V1, V2, U1, U2, U3 each get one bpf_capm a side (MOS bits in the node's own share), a sized fixed plate and new bpf_cap counts, and two of the four C12 units are turned round; node totals at code 6 held at the synthesis values | trim: five nodes 25.28 to 25.54%, 3.41 to 3.45%; V3 24.80%, 3.42%. ac: +0.66 dB, +0.54%, 46.1% | trim: five nodes 25.20 to 25.79%, 3.44 to 3.45%; V3 26.39%, 3.63%. ac: +2.96 dB, +2.93%, 46.5% | trim: five nodes 25.15 to 25.20%, 3.37 to 3.44%; V3 22.96%, 3.17%. ac: -2.30 dB, -2.00%, 43.7% at code 11; -1.87 dB, +1.11%, 43.9% at code 10 | Five nodes meet both rows at every corner; V3 is unchanged and misses. Bits that no longer follow the MIM corner leave the nodes 0.8 to 3% heavier at ff_hot code 11, so the band falls there; at ss_cold the band recovers. Not taken into design.json, since ff_hot gets worse at its fixed code |
| C7 | V3 alone: seven bpf_cap units and one bpf_capm (cside 1.14 um, wcap 0.4 um), on the bench trim deck of C6 | 24.98%, 3.43% | 26.41%, 3.62% | 23.28%, 3.20% | No gain. V3's cells are three quarters of its capacitance and it has no fixed plate, so an open MOS bit's 20% residual has no room: bits in V3's own share would need about 110 fF of residual where 42 fF is free |
| C8 | V3 alone: C23 turned round (switch side and its junctions on V3), six bpf_cap units and a 1.21 um plate, on the bench trim deck of C6 | 24.57%, 3.34% | 25.74%, 3.50% | 23.16%, 3.15% | Step met at ss_cold; span still misses at tt and ff_hot, because the switch junctions also add 30 fF a unit of untrimmed capacitance at code 0 |
| C9 | C6 with C8's turned C23 unit, V3 rebuilt with one bpf_cap unit, one bpf_capm (cside 3.30 um, wcap 0.15 um) and a 2.06 um plate, V2 derived again (synth/design_trim.json) | trim: narrowest span 24.25% (V3), largest step 3.442%. ac: +0.66 dB, +0.55%, 46.1% | trim: 25.16%, 3.448%. ac: +3.01 dB, +3.09%, 46.4% at code 2; +1.68 dB, -2.39%, 44.3% at code 3 | trim: 22.87% (V3), 3.446%. ac: -2.38 dB, -2.15%, 43.8% at code 11; -1.95 dB, +0.94%, 44.0% at code 10 | Step met by every node at every corner; span met by five nodes, V3 misses at tt and ff_hot. At ss_cold the band recovers (centre and bandwidth inside their limits), at ff_hot code 11 it falls as in C6. Kept beside design.json for a choice of the ff_hot code |

## 5. Synthesis and the filter

| No. | Failure | Cause | Fix |
|---|---|---|---|
| F1 | The 5x parasitic rule is missed on five of six nodes | Cell capacitance per unit of G, and V1 and V3 carry many units | Open: unit capacitance cut from 69 to 52 fF a unit; rule still printed as missed |
| F2 | Not predistortable at a unit gain of 16 to 25 | Loss shift above the lowest pole's real part | Unit gain of 41 to 50 dB |
| F3 | Model gain 1.4 dB above the transistors at tt, and the offset moves with corner (bench ac) | Losses and phase the model leaves out | Gain calibration at tt; the corner spread is open |
| F4 | Gain +2.6 dB at ss_cold and -1.8 dB at ff_hot, bandwidth 43.9 and 44.0% (bench ac) | The response is very sensitive to the unit's lag, which in the filter moves from -3.26 degrees at ss_cold to -2.49 at ff_hot (bench gmtrack), and to the output conductance, 1.2 to 4.8 uS. The synthesis took the tt unit figures at every corner and counted the output conductance at half its per-side value, so it predicted neither | Open: see section 7 |
| F5 | Gain could only move in 3.5 dB steps | gm_in is a whole number of units | A shunt cap_cmim at the input gates divides off the excess |
| F6 | Model gain spread under 1 dB against 4.4 dB on the transistors (bench ac, model) | F4's two causes | Cell figures per corner from the block benches in a generated table, output conductance per side; the model now spreads by 4.63 dB against 4.43 dB, within 0.16 dB at each corner |
| F7 | Model bandwidth at ss_cold 27.3% against 43.9% on the transistors (bench ac, model) | The model's band dips by 3.5 dB near 300 MHz at ss_cold, just past the -3 dB level under its peak, so its upper edge falls at 287 MHz; 0.26 degrees less lag or 1.1 uS more output conductance a side gives 45.8 to 46.2% | Open: the figure is ill-conditioned there; the ss_cold dip is not traced further |
| F8 | A lead on the fixed plates cannot close the corner spread of the committed design (model) | Bringing tt and ss_cold to the ff_hot gain needs 2.4 to 3.3 times the ff_hot lead at ss_cold, against about 1.31 from a triode NMOS, and narrows the band at tt and ss_cold to 40.5 to 42.9% | Open: place the design again with the lead's measured resistance |
| F9 | No whole-unit design scores better than the committed one at every corner (model) | gm_x12 of one unit forces gm_a1 to eleven units, and u1 carries their output conductance | Half units: a 63.5-unit design wins at all three corners in the model; built with bpf_gmh half cells, it is the design now (section 7, A4) |
| F10 | The filter with the drawn whole-unit pair: -10.2 dB at 265 MHz, no centre or bandwidth found (bench ac, tt, extracted pair) | The synthesis sized the drawn nodes for 32 to 40 fF of wiring a side, and the extraction gives 350 to 1030 fF, so resonators 1 and 2 sit near 186 and 176 MHz (model on the extracted loads) | The synthesis takes the four drawn nodes' loads from the extraction (scripts/pair_loads.py, synth/pair_loads.toml) and the design is placed again until the loads hold (make pair-loads) |
| F11 | Largest step of a drawn bank unit 1.66 times its mean step, residual share 0.198 against 0.094 (model on the extracted loads, tt) | The wiring onto the bits' bottom plates is not binary-weighted (2.33, 1.70, 3.10 and 8.13 fF onto bits of 3.7 to 29.7 fF a unit), and the bottom plates carry 2.3 to 5.2 fF to quiet nets against 0.1 to 0.8 fF estimated | Open: the drawn bpf_cap must weight its bit wiring with the bits; the synthesis holds the drawn nodes to their mean step, and the drawn nodes' largest step of 5.6 to 6.4% is printed as it is |
| F12 | A half-unit design placed on the extracted loads centres at codes 3, 1 and 7 and lies 9% low at tt at the benches' codes 6, 2 and 10 (model) | The search took each corner's best code, while the benches fix theirs | The design is placed and judged at the benches' codes (--bench-codes 6,2,10) |
| F13 | With the drawn pair the centre lies at -14.0% (tt) and -12.8% (ss_cold) at the benches' codes, and the band peaks by 3.0 to 3.2 dB, where the schematic pair with the same loads as cap_cpara gives +3.2% and -7.0% (bench ac, extracted and schematic pair) | The bit plates of one bank unit couple to each other: the extraction holds 5.5 pF between unnamed nets, the bottom plates of bits in the same bpf_cap or bpf_capf unit (19.7 fF between the bit 2 and bit 3 plates of a C12 unit, against 13 and 26 fF of MIM), which pair_loads.py does not read. The same ac deck run by hand with ngspice (tt, design_drawn.json, its extraction merged) gives -14.0% with every capacitor and +4.8% centre, 48.1% bandwidth and 0.78 dB peaking with only those plate-to-plate capacitors removed | Open: the loads file must hold each unit's plate-to-plate coupling and the synthesis must take the bank's code-dependent capacitance from it, or the bank units must be drawn with a grounded line between bit plates |
| F14 | A design placed on the loads with the plate coupling (synth/design_drawn.json, 75 units) centres at -4.1%, -0.4% and -3.7% at the benches' codes with 0.1 to 0.5 dB of peaking, but its bandwidth is 44.5% at tt and 40.6% at ff_hot, its gain -1.92 dB at ff_hot, and its own extraction moves the loads by 65% (bench ac, extracted pair, three corners) | The coupling bends each drawn unit's trim curve (48.9 fF at code 6 against 35.4 fF without it at tt, largest step 3.3 times the mean), and the pair's wiring grows with its bank and cell counts, so placement and extraction have not met. On the design's own extraction the model reads the centre 1.3 to 3.5 points lower than the drawn pair | Open: pair_loads.py reads the plate coupling and the synthesis solves each unit's plate network (section 11 of doc/synthesis.md); the loop of placement and extraction must go on, and the steps need bank units drawn with a grounded line between bit plates |
| F15 | The fixed side loads of one extraction miss those of another design by -28.5% to +41.5%, so a design placed on one extraction moved its own loads by 65% (F14) | Most of a node's wiring lies inside the leaf cells (a transconductor output 8.0 fF, a bpf_cmfb 21 to 36 fF, a clamp 8.8 fF a side) and moves with the unit counts, while the synthesis took one fixed load a node | Each leaf is extracted alone and the synthesis composes every design's loads from its own instances plus the extraction's remainder (section 11.1 of doc/synthesis.md). The composed loads came within 1.7% of an extraction that they had not seen (2.9% on the part off the bank bits), and the 61-unit design placed on them moved its own loads by 3.3% at most |
| F16 | The 61-unit design placed on the composed loads centres at +5.2% at ss_cold and gives -1.57 dB at ff_hot with its drawn pair, and that pair fails LVS (bench ac with the extraction in place of the schematic pair, no LVS, three corners) | The search put the ss_cold centre at +4.2%, at the edge of its limit, and the drawn pair centres 0.6 to 2.4 points above the model on the same extraction. The bpf_cmfb of v2 serves 10.5 units and draws XM14 and XM15 at 3.19 um against 3.15 um | Open: the model's gap to the drawn pair (F14) and the half-unit bpf_cmfb drawn off by more than 1% |
| F17 | On the bank units redrawn for L6 the best design of a whole search gave 44.4% bandwidth at tt, and the 61-unit design 36.9% at ff_hot (model on the extracted loads, benches' codes 6, 2 and 10) | Half of each drawn bit was wiring onto its bottom plate (L13), which does not follow the MIM corner (9.3% high at ss_cold, 9.3% low at ff_hot), so the trim codes that centre each corner moved closer together and the codes fixed by the benches left ss_cold 5% high and ff_hot 17% low | The units were drawn again with a third of that wiring (L13), and each corner's code now comes with the design (spice/bpf_codes.spice, below) |
| F18 | A search free to choose each corner's code centred the design at codes 2, 0 and 4, leaving no code below ss_cold (model) | The search takes the code with the lowest score at each corner, and lower codes carry less untrimmed capacitance | The design is placed at codes fixed near the middle with the corner spread the free search found (6, 4, 8), then judged at codes 6, 3 and 8, where its model centres lie within 2% (synth/design.json). gen_core writes them into spice/bpf_codes.spice, which every filter bench and bench pair include, so that the benches and the design never disagree on a code again (bench pair had ff_hot at 11 against 10 in the others) |
| F19 | The design placed on the composed loads (70 units, codes 6, 3 and 8) gives +1.89 dB at ss_cold with the drawn pair, against +0.73 dB predicted, and 44.7% bandwidth at ff_hot, against 47.0% (bench ac, extracted pair; tt +0.59 dB, 46.2%, centre -0.18%) | Not traced; the model's loads held to 4.7% on the design's own extraction (make pair-loads round), so the gap lies in the cells' corner figures, as with the schematic pair (A2 to A4) | The gain: F20. The bandwidth at ff_hot stays in signoff/pending |
| F20 | The 265 MHz gain of the drawn-pair design stood 0.59 dB above 0 at tt, so ss_cold read +1.89 dB (bench ac, extracted pair) | The gain calibration (-0.66 dB, bench less model at tt) was taken on the schematic pair's design, and with the drawn pair the bench reads only 0.07 dB under the model | Calibration taken again on this design (-0.07 dB, synth/estimates.toml) and the input cell's gain set with it: the gate shunt grows from 108 to 265 fF a side, and bench ac gives +0.01, +1.30 and -1.41 dB, bench wake +0.04, +1.32 and -1.38 dB (tt, ss_cold, ff_hot), and all 40 mismatch samples at ss_cold pass (0.725 before) |
| F21 | With the bank units of resonator 3 and C23 run as drawn, the bandwidth fell to 31.5% at tt, 27.8% at ss_cold and 31.6% at ff_hot, the gain at 265 MHz to -1.94 dB at ff_hot, and 0 of 40 mismatch samples passed at ss_cold, where the nominal response peaked 3.1 dB (bench ac, every bank unit from its extraction) | The synthesis gave the drawn wiring only to the pair's units. Those of v3, u3 and C23 kept the MIM and switch figures of the unit schematic, whose estimate was 0.1 fF a LSB on the bit bottom plates, while the drawn bpf_cap carries 26 fF more at mid code and bpf_capf 14 fF (doc/bpf_cap.md section 3), about 0.4 pF a side on v3 and 0.5 pF on u3, so resonator 3 tuned below resonators 1 and 2. Benches ac, wake, noise and im3 ran those units from the same schematic and agreed with the synthesis | Both units are listed by their layout in signoff/bpf265.toml, so every bench runs them from their extraction; their schematics carry the drawn wiring as estimated loads (tests/test_unit_wiring.py); the synthesis gives the units outside the pair the drawn unit's wiring (drawn_bank, doc/synthesis.md section 11); the node fixtures no longer lump the wiring that the units carry themselves. The design was placed again (F22): v3 13 units a side (13 with the fixed plate off), u3 18 (8), C23 1 unit, the pair, C12 and every cell but the input cell (9.5 units, 10 before) unchanged |
| F22 | The best design of the new search (60.5 units, codes 6, 3 and 8) gave 47.5% at tt but peaked 4.4 dB at 318 MHz at ss_cold, where the band edges closed in to 8.5% (bench ac); the model put that peaking at 1.7 dB | Not traced. As in F7, the model reads the ss_cold response near 300 MHz poorly, and the design's termination cells (2.5 units) damp less than the committed design's (3.5) | The eight best refined designs of the same search were written out and five of them run in bench ac (a second search placed at codes 6, 4 and 8 was not run in the bench). The fifth (score 469.2 against 408.1), which keeps the committed pair and every cell but the input cell and banks resonator 3 and C23 again, holds every row of bench ac at tt and ss_cold and gives +5.1% centre at ff_hot code 8, where the model gives +2.2%; it is judged at codes 6, 3 and 9 (+1.7% at ff_hot). With the calibration taken on it (-0.12 dB) its gain at tt would leave ff_hot at -1.51 dB, so the tt gain is set 0.13 dB above 0 (gain_target_db in synth/estimates.toml), which puts ss_cold and ff_hot equally inside the gain limits |
| F23 | With the cells outside the pair carrying their drawn leaf's wiring, bench ac gave 43.9% and -1.68 dB at ff_hot, 43.4% and -2.18 dB at ff_hot with vdda at 1.08 V, 43.7% at tt and 39.6% with 2.1 dB of peaking at ss_cold (design of F22, codes 6, 3 and 9, pair and bank units extracted) | The synthesis counted each leaf's own wiring only for the cells between two nodes of the pair. gm_in, gm_t1, resonator 3's cells, gm_x23, gm_x32 and the bpf_cmfb and clamp of V3 and U3 took none of it, and their schematics carried only 2 to 3 fF on the inner nets of bpf_gm, so the benches agreed with the synthesis. A transconductor output carries 7.4 to 8.0 fF a side and a bpf_cmfb 20 to 41 fF, about 137 fF a side on V1, 218 fF on V3 and 136 fF on U3, which tuned resonators 1 and 3 low and narrowed the band | The schematics of bpf_gm, bpf_gmh, bpf_clamp and bpf_cmfb carry their drawn leaf's pin wiring (tests/test_leaf_wiring.py), the pair's schematic view and the node fixtures leave every leaf's own wiring out of their lumps, the synthesis adds it for the cells outside the pair and the input gates (core_loads), and the rows gain_265_low_supply and bandwidth_low_supply run bench ac at ff_hot and 1.08 V. The design was placed again (section 7, A5 to A12): 74 units, gain +0.15, +1.22 and -1.32 dB, bandwidth 50.2, 51.3 and 48.2%, 40 of 40 mismatch samples; at 1.08 V 47.9% and -1.85 dB, still missed. The trim span of V1 falls from 20.6 to 19.1% at ff_hot |

## 6. Benches and tools

| No. | Failure | Cause | Fix |
|---|---|---|---|
| T1 | `meas` on `vdb(outp,outn)` found no vector | ngspice's measure does not take a two-node difference there | The difference is made with `let` first |
| T2 | PMOS drain and source swapped in a typed schematic | The kit's PMOS symbol has its source on top | Labels placed from the symbol's own pin list |
| T3 | A whole-macro transient took 20 minutes | About 2,000 PSP devices, a quarter of them bank switches | Shorter timeline; the run stays in CI with a longer limit |
| T4 | A measure that finds no crossing voids the run | signoff refuses a run whose measure found nothing | Settling is taken as the last crossing of the band |
| T5 | Bench trim at ss_cold ran past its 30-minute limit in CI, and took 17 minutes at tt | Every code's operating point failed Newton from 0 V on the six loop nodes and fell back to gmin and then source stepping; the open bank plates were not the cause, as a 10 GOhm shunt on every node did not help | A starting guess (.nodeset) with the outputs at vcm and the loop gates one PMOS Vgs below vdda: every code converges directly, 28 s a corner, with all 936 plates open at code 0 |
| T6 | Transients at ss_cold ran 2 to 2.5 times longer than at tt (bench wake 26 min, tt 12 min) | With the SPARSE 1.3 solver the matrix factor took 89 s of a 215 s core transient at ss_cold against 10 s at tt, at the same iteration count | KLU for every analysis but .noise (`[spice] options`): the same core transient took 123 s at ss_cold, figures unchanged to five digits |
| T7 | The wake tone gain sat 0.6 dB (tt), 1.2 dB (ss_cold) and 0.3 dB (ff_hot) below the 265 MHz gain of bench ac | A 20 mV differential tone already compresses the units' pairs: the same core transient gave +0.45 dB at 2 mV and -0.17 dB at 20 mV, against +0.46 dB in ac, at 10 ps and at 50 ps steps alike | Wake tone at 4 mV differential, integrated with the trapezoidal rule, because gear at 100 ps took a further 0.25 dB off: +0.44 dB at tt |
| T8 | A centre met at ss_cold (+1.35%) came from a log grid of 2.3% that read the ss_cold peak 1 to 2 dB low, which put both -3 dB edges too far out | bench ac took peak and edges on its log sweep | Band on a 2 MHz linear grid: ss_cold reads a 5.2 dB peak, edges 216 and 269 MHz, centre -9.1%, FBW 22%; the centre row is listed open at ss_cold |
| T9 | The trim sweep gave no figure at codes 13 to 15 (tt) and 0 to 3 (ff_hot), and 14 of 40 mismatch samples gave no value (bench ac) | The upper edge was sought from 265 MHz and the lower one below it, so a band lying wholly on one side lost an edge; the failed measure voided the whole run, gain and peaking too | Edges sought either side of the peak (max_at), edges and the figures built on them in the bench's may_fail: every code and sample now has a value, the nominal figures unchanged |
| T10 | The planted fault crossed_m23 stopped applying after the core was regenerated, and CI failed on it | The patch carries netlist lines of the generated core, whose line numbers and counts move with every design | Patch rebuilt from the regenerated core; it must be rebuilt whenever synth/design.json changes |
| T11 | The committed core stayed the old design after synth/design.json was replaced by a renamed file | git mv keeps the file's old time, so make saw the generated netlists as newer and did not rebuild them; the tests compared the stale build with the stale copy | Caught before landing by the bench figures; the design file was touched and the core regenerated. A clean clone rebuilds from scratch, so CI would have failed the rebuilt check |
| T12 | Bench ac spent 36 of its 45 s at tt (schematic) on its three operating points, each found by gmin stepping after Newton failed (700 to 830 iterations) | From zero volts Newton does not converge on the six common-mode loops and the bias block's loops | A starting guess (.nodeset) on the core's loop nets and the bias block in ac, im3 and noise: 30 to 50 iterations an operating point at tt and ff_hot, figures unchanged to five digits (schematic and drawn pair). At ss_cold KLU still fails Newton, even from the exact operating point of those nets. Sparse 1.3 converged there on the nominal run but not on mismatch samples, where its gmin stepping took 80 to 116 s a run, so bench ac stays on KLU and skips the direct attempt at ss_cold (option noopiter) |
| T13 | Bench ac read the gain at 570 MHz too low, so rejection_570 printed 0.15 dB (tt), 0.07 to 0.19 dB (ss_cold, nominal and four samples) and 0.43 dB (ff_hot) under the response (schematic) | The stop band was taken on a log grid of 12%, so 570 MHz was interpolated between 562 and 631 MHz | One linear 2 MHz sweep from 10 MHz to 2 GHz holds 50 and 570 MHz exactly and serves the band and the plot too, which also saves one operating point a run |
| T14 | Bench wake took 8,400 time points at tt (546 s) and 8,650 at ss_cold (485 s, schematic), where its 150 ps largest step alone needs 3,900 | ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, the sequencer's bridges here | `set xtrtol=7` before the transient: 6,100 to 6,350 points, 386 s at tt, 357 s at ss_cold and 394 s at ff_hot (from 481 s), wake-up within 0.01 ns and tone gain within 0.007 dB on the schematic and the drawn pair |
| T15 | In samples 5 and 37 of the 40 at ss_cold the operating point of the untrimmed sweep (code 7) converged only by ngspice's transient fallback, after gmin and source stepping failed, and signoff notes that a node may float (bench ac, drawn pair extracted, signoff run); on the design of F23 it is sample 11, with a singular matrix reported at the loop tail of v2's bpf_cmfb | Not traced | Open: only the printed untrimmed figures of that sample come from that point; the judged figures of every sample come from the first operating point at the corner's code, found by gmin stepping |
| T16 | The planted fault crossed_m23 was no longer caught: with M23 reversed the 570 MHz rejection stayed at 26.7, 27.8 and 25.6 dB (tt, ss_cold, ff_hot) against 25 dB (signoff run, fault run) | The design placed for the drawn bank units (F21) rejects 570 MHz by 34 to 37 dB, against 36 to 45 dB before, and the reversed coupling takes about 9 dB off it | The same patch applied to a copy and run in bench ac at the three corners moves the band up by 2.6 points and fails the centre at every corner (4.07%, 4.56% and 4.35%), so the fault is judged on spec:centre |

## 7. Attempts on the corner response

The rows gain_265 and bandwidth miss at ss_cold and ff_hot. Attempts A1 to A4 below were run on the schematic
with bench ac (or the same deck run by hand with the corner's model sections), each with the corner's trim
code. A5 to A13 place the design again after F23, each built in a scratch copy (make build) and run with
`signoff sim` bench ac at codes 6, 3 and 9 with the drawn pair and bank units extracted, A13 in the signoff
run; the changes are against the design of F22.

| No. | Change | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| A1 | Whole-unit design, now synth/design_whole.json (gain +dB, centre %, FBW %) | +0.46, +0.11, 45.2 | +2.59, +1.35, 43.9 | -1.84, -0.90, 44.0 | Gain and FBW miss at both extremes |
| A2 | rppd of about 460 ohm in series with each used bank unit, design not placed again | -2.11, -1.42, 40.6 | not run | -4.35, -1.88, 40.2 | Damping rises everywhere; the tt to ff_hot gap stays 2.2 dB, because the trim code cancels the resistor's R x C spread while the lag does not follow it |
| A3 | Always-on NMOS (W 1 um, L 0.13 um) in series with each used fixed plate, design not placed again | -1.47, -0.69, 42.0 | -0.67, -1.83, 36.4 | -3.24, -1.22, 41.8 | The ss_cold to ff_hot spread falls from 4.4 to 2.6 dB, as the switch resistance moves the same way as the lag; FBW misses until the design is placed again with the switch modelled |
| A4 | Half-unit design of the three-corner synthesis (63.5 units, gm_x12 of one half cell), placed again, ff_hot at the synthesis's code 10 | +0.09, -1.80, 47.4 | +1.72, -0.04, 50.0 | -1.58, -0.40, 44.6 (code 11: -1.83, -3.41, 44.3) | Kept. The ss_cold peaking is gone, so bandwidth and centre are met there; gain misses by 0.22 dB at ss_cold and 0.08 dB at ff_hot, and bandwidth by 0.43 points at ff_hot. The spread of 3.3 dB is wider than the 3 dB window, so no gain setting meets both ends |
| A5 | After F23, design of F22 with gm_a3 and gm_x32 a half unit more, input cell set again (11.5 units) | -0.13, +0.12, 49.3 | +1.20, +0.91, 46.9 | -1.73, +0.55, 48.1 | 1.08 V at ff_hot: -2.26 dB, 47.7%. Gain spread of 2.93 dB between ss_cold and ff_hot leaves no margin |
| A6 | A5 with one V1 unit less | -0.11, +0.43, 49.4 | +1.19, +0.99, 46.5 | -1.71, +0.91, 48.2 | 1.08 V: -2.23 dB. Spread 2.90 dB |
| A7 | A5 with two V1 units less | -0.07, +0.89, 49.5 | +1.24, +1.60, 45.8 | -1.65, +1.43, 48.3 | 1.08 V: -2.16 dB. Spread 2.90 dB, ss_cold at the bandwidth limit |
| A8 | A7 with one V2 unit less | -0.09, +1.77, 49.6 | +1.16, +2.74, 45.2 | -1.63, +2.27, 48.9 | ss_cold peaks 1.64 dB, so the nominal response fails the mismatch criterion |
| A9 | Model search from A5 for a wider band (gm_a1 +0.5, V1 -3, V2 -2, V3 -1, U3 -1, U1 +1 with two fixed plates on) | -0.21, +1.47, 54.9 | +0.65, +1.08, 53.8 | -1.53, +2.31, 53.1 | Spread 2.18 dB, but ss_cold peaks 1.58 dB |
| A10 | Model search from A5 holding the model spread (gm_a1 +0.5, one fixed plate on at V1 and U1, V2 -2, V3 -1, U3 -1) | -0.11, +2.04, 52.7 | +0.96, +1.96, 51.6 | -1.57, +2.66, 50.8 | 1.08 V: -2.10 dB, 50.4%. Spread 2.53 dB, ss_cold peaking 1.19 dB |
| A11 | A10 with the gain calibration taken on it (offset -0.36 dB, tt target +0.20 dB, input cell 11.5 units) | +0.18, +1.90, 52.6 | +1.24, +1.82, 51.7 | -1.29, +2.52, 50.7 | 1.08 V: -1.82 dB. Its extraction moved the U1 loads by 6.9%; on the new loads signoff run passed 34 of 40 mismatch samples (six peak 1.51 to 1.71 dB) |
| A12 | A11 with gm_t3 a half unit more, input cell 12 units | +0.13, +1.44, 49.6 | +1.13, +1.42, 49.8 | -1.30, +1.99, 47.8 | ss_cold peaking 0.90 dB. gm_t1 a half unit more gave 1.13 dB, gm_x23 a half unit more 1.71 dB, both terminations 0.80 dB at 76 units |
| A13 | A12 with one more U3 fixed plate left off | +0.15, +1.38, 50.2 | +1.22, +1.41, 51.3 | -1.32, +1.90, 48.2 | Kept (signoff run): ss_cold peaking 0.63 dB (bench ac), 40 of 40 mismatch samples, 74 units, 9.88 mW; 1.08 V: -1.85 dB, 47.9% |

A3 needs the synthesis to model the switch as a bank admittance jwC/(1 + jwRC) with R per corner, to score
all three corners, and a new port on bpf_cap for the fixed plate's switch side.

## 8. Layout

The rows below were met on the drawn pair bpf_pair (layout/), with the check that showed each.

| No. | Failure | Cause | Fix |
|---|---|---|---|
| L1 | LVS failed on the half-unit pair: 795 NMOS against 796, 104 PMOS against 100, v1n short of a gate and cm_v1, cm_u2 on extra PMOS gates (`signoff extract`) | bpf_gmh was drawn by the bpf_gm procedure, whose risers were placed for the whole cell's 13-finger tail, 3.5 um pair fingers and 6-finger loads. With 6 tail fingers the nb riser fell past the tail's gate bar, the d2 line under d1 ran into the tail's and a dummy's via pads (tail and d2 on vssa), and with 3 load fingers the left load's drain bar ended short of the outn riser | Tail gate bar drawn out to the nb riser, d2 line placed above d1, each load's drain bar drawn to its riser; the leaf cells then match their netlists apart from the shorted dummies |
| L2 | 12 Metal1 area (M1.d), 4 Metal1 spacing (M1.b) and 4 Via1 spacing (V1.b) markers in bpf_gmh (check drc) | The lone via pads of L1, and a 3-finger load puts a source stripe 0.05 um from the cascode gate's via stack to vdda | L1's fixes, and that stripe joins the stack's Metal2 pad instead of taking its own via |
| L3 | 8 Metal1 spacing (M1.b) markers in bpf_cmfb at 7.5 units (check drc) | The cross pair's fingers are 0.28 um wide (7.5 x 0.3 um over 8 fingers), and at that width the kit generator's gate contacts come 0.175 um from a centred Via1 pad | The drain vias of every device under 0.32 um are drawn 30 nm low |
| L4 | Wiring 546 to 887 fF a side on the half-unit pair against the 32 to 40 fF the synthesis took (`signoff extract`) | Only 51 to 96 fF a side lies outside the leaf cells (trunks, port lines, straps); the rest is the cells' own: a bank unit couples about 15 fF to its own bottom plates and 5 fF to ground, a C12 unit about 22 fF on each side, a transconductor output 11 fF a unit | Partly: v loops and clamps above the transconductors, 0.9 um port-line pitch in bpf_gm and the column cells, shielded and narrower trunks, the C12 b line and the nb riser moved give 497 to 821 fF a side; the synthesis must take the extracted loads |
| L5 | The lower zero of the drawn pair is 119 to 121 MHz against 140 to 180 MHz (bench pair, three corners) | L4: the unit counts and trim were sized for 32 to 40 fF of wiring a node | Open until the synthesis places the design with the extracted loads |
| L6 | The bit plates of one bank unit coupled 13.8 fF (bits 0 and 1), 14.0 (1, 2), 19.6 (2, 3) and 4.7 (0, 3) to each other, which bent every unit's trim curve (bpf_cap extracted alone; F13, F14) | All four group lines ran side by side on Metal4, 0.3 um apart, across every row of the 4 x 4 array: 13.3 to 13.4 fF of each neighbouring pair (the unit extracted once more with its MIM cells emptied). The rest came from Metal5 plate edges 0.33 um apart, 12 of them between bits 2 and 3, and from lines under other bits' plates | Units redrawn: a 3 x 5 array with every bit centred, each plate in a Metal5 grid on the top plate, each bit's plates on one Metal4 line in its own column gap, an a line under each column, a Metal3 plane on a under the unit, split bits joined by Metal5 links. At most 0.79 fF between two bits (doc/bpf_pair.md section 3) |
| L7 | In the redrawn units bit 2's top-plate-to-bottom-plate capacitance came 17 to 20% over its binary share (units extracted alone) | Its two halves were joined by a 20 um Metal4 link over the plane, 2.7 fF to the top plate | The longest link drawn on Metal5 under the array and the others above the TopMetal1 sheet, none under metal: +6 to +7% |
| L8 | Endcap markers V1.c1, M2.c1 and V4.c1 in the first redrawn units and Cnt.b between two abutting units (the kit's decks on two abutting units of each kind) | Gap and plate centres fell on 2.5 nm (half of a 0.745 um strip), so via pads were snapped 5 nm short of their endcap; the substrate-tie contacts ended 0.07 um from the cell edge | Gap centres on the 10 nm grid and plate centres half a pitch from them, stubs 0.25 um past their Via4, tie contacts 0.2 um from the edges |
| L9 | Each bottom plate's capacitance to quiet nets missed its binary share by more than 15%: bit 0 +16%, bit 2 +19% in bpf_cap, bit 0 +37%, bit 2 +24% in bpf_capf (`make pex`, scripts/pair_loads.py) | Each switch device added a fixed part beside its per-plate collectors: drains on the even stripes, so a device of n plates had n + 1 drain stripes with its ends among them, and the gate riser beside the first collector. Bit 2 also carries its 20 um Metal5 link, about 0.45 fF to the substrate through the plane, and the corner plates and outer gap lines | Partly: drains on the odd stripes (one a plate, sources at the device ends) and gate risers on Metal3 give bit 0 +12% and bit 2 +20% in bpf_cap, bit 0 +34% and bit 2 +26% in bpf_capf. A Metal4 link with Metal5 bridges over the gap lines took bit 2 only to +31% (unit alone) and coupled bits 2 and 3 by 1.07 fF, so it was not kept. Open |
| L10 | The pair of a 63.5-unit design found on the drawn design's own loads, with bpf_cmfb at 9.5 units on U1, drew devices 2.90 um wide against 2.85 um and failed LVS (doc/synthesis.md section 11) | Fingers were rounded to 10 nm: 2.85 um over 10 fingers gave 0.29 um (+1.75%), and 5.5 units gave -1.82% | A device whose single rounded width misses by more than 0.5% is drawn as two rows of fingers 10 nm apart that add up exactly. Every count from 5 to 20 units in 0.5-unit steps matches with 0 DRC markers (`signoff run --only drc,lvs` on a copy of the pair, four counts at a time) |
| L11 | 7 Metal1 area markers (M1.d) in bpf_cmfb at 5.5 and 6.5 units (check drc) | The tail's 0.46 um fingers: the contact's Metal1 and its Via1 pad cover 0.0895 um² | The drain stripes of fingers from 0.32 to 0.5 um drawn 0.1 um longer downwards |
| L12 | The drawn design of synth/design_drawn.json gave one Via4 spacing marker (V4.b) on a trunk (check drc) | Its bpf_cmfb cells of v1 and v2 share a row at two heights, so their nb lines met the trunk 0.22 um apart, each with its own Via4 | Lines of one net that meet their trunk less than 0.5 um apart are joined on Metal4 and share one Via4 |
| L13 | Each bit plate of the redrawn units carried about 3.5 fF of wiring to the top plate, as much as its MIM: 4.07, 7.43, 15.90 and 28.42 fF on bits 0 to 3 of bpf_cap (`make pex`, scripts/pair_loads.py). That wiring switches with the bit but does not follow cap_cmim's corner, so the trim no longer tracked the corners | Every conductor around a plate was a. With each part left unconnected in the unit extracted alone, a bit-3 plate took 1.96 fF from the Metal5 grid 0.3 um away, 0.79 fF from the Metal3 plane, 0.44 fF from the a lines and 0.35 fF from the TopMetal1 sheet (bit 0: 2.07, 1.13, 0.52, 0.35) | Plane and a lines under the columns removed, grid 0.7 um from the plates and none under the first row (there it took 0.7 fF of bit 2 from its link), TopMetal1 in 1.64 um strips over the rows: 1.36, 2.47, 5.44, 10.72 fF (33 to 37% of each MIM), plates at most 0.94 fF apart. Without the grid, bits 2 and 3 coupled 2.0 fF, so the grid stays. The unit grows from 24.1 x 30.7 um to 27.4 x 33.6 um |
