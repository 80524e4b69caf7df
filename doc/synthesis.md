# bpf265 element synthesis

## 1. Network

The filter is three coupled resonators in gm-C form. Resonator i has a capacitor node Vi and a gyrator node Ui that holds its inductor current. The gyrator cell from Vi to Ui is straight (+1) and the cell from Ui back to Vi is crossed (-1), so the resonator inductance is L_i = C_Ui / (G_a G_b). Floating capacitors C12 and C23 give the electric coupling. Cross cells V1 to U2, V2 to U1, V2 to U3 and V3 to U2 give the off-diagonal terms of the reciprocal inductance matrix Gamma = L^-1, whose 1-3 term is zero as built. Termination cells (output crossed onto their own input) load V1 and V3, the input cell drives V1 from the gm_in gates, and V3 drives bpf_buf.

Every figure is written in differential terms with per-side capacitances, so the node equations read like single-ended ones. The script models the network as built, Y = sC + Gc + Gamma/s, with the full six-node matrices. Each cell loads its output node with its output conductance and output capacitance and its input node with its input capacitance, each node also carries a clamp, a wire load and (V3) the buffer input, and the input cell sees the coupling-capacitor divider at its gates. Resonant frequencies are taken from L = Gamma^-1, and K12, K23 and the small K13 that the zero Gamma13 implies are reported.

The 1-2 pair is electric-dominant and puts its transmission zero below the band, and the 2-3 pair is magnetic-dominant and puts its zero above it. Both cross pairs are crossed (-1), which gives a positive mutual inductance opposing the capacitive path. The transfer then has one zero at DC, one at infinity and the two finite zeros.

## 2. Method

`synth/bpf_synth.py` works in four steps:

1. A normalised prototype (grounded and floating capacitors, Gamma, terminations) is fitted to edges of 205 and 343 MHz, a flat band and zeros at 140 and 500 MHz.
2. For a range of V-node impedance levels and U-node scalings, every transconductor is rounded to whole bpf_gm units.
3. With the cells fixed, the eight capacitances are refitted on the as-built model, output conductances included. This refit is the predistortion for the cells' finite gain.
4. Each capacitance is quantised to bank units, and a coordinate search over the unit counts (and gm_in) scores the response, the 5x rule and the unit count.

A grounded node is built of N bpf_cap units, of which some have their fixed plate tied to vssa. Leaving fixed plates off makes the untrimmed cell parasitic take the place of fixed MIM, so the whole node, parasitic included, keeps the bank's relative step. The floating banks on a V node and the switch load that a bpf_capf unit puts on its b side count in that node's step.

Unit figures are read from `synth/gm_unit.toml`. A missing or non-numeric figure stops the script. The kit's R x C spread (1.201 at ss_cold, 0.819 at ff_hot) is applied with the cap_cmim share on the banks and the remainder on gm, and device parasitics are held at their tt values.

## 3. Element values

The values below are from synth/bpf_synth.py with synth/gm_unit.toml of the gm and trim benches at tt (schematic) and estimated buffer, clamp and wire loads, model. The gm unit is 0.497 mS.

| Cell | From | To | Units | Sign |
|---|---|---|---|---|
| gm_in | in | v1 | 3 | +1 |
| gm_t1 | v1 | v1 | 1 | -1 |
| gm_t3 | v3 | v3 | 1 | -1 |
| gm_a1 | v1 | u1 | 11 | +1 |
| gm_b1 | u1 | v1 | 3 | -1 |
| gm_a2 | v2 | u2 | 10 | +1 |
| gm_b2 | u2 | v2 | 6 | -1 |
| gm_a3 | v3 | u3 | 4 | +1 |
| gm_b3 | u3 | v3 | 11 | -1 |
| gm_x12 | v1 | u2 | 1 | -1 |
| gm_x21 | v2 | u1 | 2 | -1 |
| gm_x23 | v2 | u3 | 2 | -1 |
| gm_x32 | v3 | u2 | 4 | -1 |

The 59 units draw about 4.0 mA at the 67 uA per unit of the gm bench at tt. The capacitor banks per side are listed below.

| Node or pair | bpf_cap units | Fixed plate off | bpf_capf units |
|---|---|---|---|
| v1 | 10 | 10 | |
| v2 | 3 | 0 | |
| v3 | 15 | 13 | |
| u1 | 21 | 10 | |
| u2 | 24 | 12 | |
| u3 | 20 | 9 | |
| v1 (a) to v2 (b) | | | 7 |
| v3 (a) to v2 (b) | | | 2 |

## 4. Predicted response

The response at each corner's trim code is given below (same run, model, output of bpf_buf over the source EMF).

| Figure | tt, code 7 | ss_cold, code 3 | ff_hot, code 12 |
|---|---|---|---|
| Lower edge (MHz) | 205.8 | 207.2 | 205.9 |
| Upper edge (MHz) | 337.0 | 340.9 | 336.5 |
| Centre error (%) | -0.63 | +0.28 | -0.67 |
| Fractional bandwidth (%) | 49.8 | 50.3 | 49.6 |
| Gain at 265 MHz (dB) | -0.20 | +0.34 | -0.77 |
| In-band ripple (dB) | 1.34 | 1.31 | 1.37 |
| Rejection at 50 MHz (dB) | 44.3 | 44.9 | 43.7 |
| Rejection at 570 MHz (dB) | 53.9 | 56.1 | 51.2 |
| Zeros (MHz) | 153.6, 606.1 | 151.1, 595.6 | 157.4, 621.8 |

At tt the resonators sit at 244.8, 226.2 and 264.9 MHz from L = Gamma^-1, with K12 = 0.151, K23 = 0.452 and K13 = 0.068 (M13 = 16 nH). Without trim the centre moves by -14.0 % at ss_cold and +16.1 % at ff_hot.

The ripple is larger than the prototype's 0.38 dB because V1 and V3 are parasitic-bound and have every fixed plate off, so their capacitance cannot be set finely. The upper zero lies near 600 MHz instead of 500 MHz, which the search accepted for the rejection it gives at 570 MHz.

## 5. Design rules

The 5x parasitic rule (node capacitance over the parasitic of the cells, clamp, wires and switch loads on it) is not met on any node with the gm bench's capacitances, as the table shows (same run).

| Node | v1 | v2 | v3 | u1 | u2 | u3 |
|---|---|---|---|---|---|---|
| C / C_parasitic | 2.37 | 2.54 | 1.89 | 3.07 | 2.82 | 3.21 |

V1 and V3 carry the input and termination cells and the buffer, and the cross cell of the electric-dominant pair forces gm_a1 to about eleven times its size, so these nodes cannot reach 5x at any impedance level. The large parasitic share also limits the node trim at the corners (section 6).

The loss check compares the largest loss shift of the resonators, (g_V/C_V + g_U/C_U)/2, with the real part of the lowest pole. The table gives both for the gm bench's gain and for the review's sensitivity gains (same run).

| Cell gain A | Loss shift (w0) | Lowest pole (w0) | Predistortable | Gain at 265 MHz (dB) | FBW (%) |
|---|---|---|---|---|---|
| 234 (gm bench) | 0.0068 | 0.0371 | yes | -0.20 | 49.8 |
| 25 | 0.0635 | 0.0371 | no | -4.99 | 43.4 |
| 20 | 0.0794 | 0.0371 | no | -6.20 | 41.9 |
| 16 | 0.0992 | 0.0371 | no | -7.65 | 40.6 |

Every capacitor, C12 and C23 included, follows one trim code. The trim span and largest step of every node, parasitic included, are given below for the same run. The MIM parts scale with the corner and the device parasitics do not, so a parasitic-heavy node widens its step at ss_cold and narrows its span at ff_hot.

| Node | tt span / step (%) | ss_cold span / step (%) | ff_hot span / step (%) |
|---|---|---|---|
| v1 | 25.15 / 3.35 | 26.13 / 3.48 | 24.04 / 3.21 |
| v2 | 25.82 / 3.44 | 25.80 / 3.44 | 25.84 / 3.44 |
| v3 | 25.99 / 3.47 | 27.28 / 3.64 | 24.58 / 3.28 |
| u1 | 25.78 / 3.44 | 26.55 / 3.54 | 24.89 / 3.32 |
| u2 | 25.33 / 3.38 | 26.16 / 3.49 | 24.39 / 3.25 |
| u3 | 25.62 / 3.42 | 26.35 / 3.51 | 24.78 / 3.30 |

The model step is the mean step. The bank's largest step is about 1 % above its mean.

## 6. Verification

`tests/test_synth.py` checks the model against closed forms: two identical resonators under magnetic coupling alone at K = 0.15 and 0.45 against w0/sqrt(1 +- K) with w0 from L11 of Gamma^-1, and a two-resonator mixed-coupling case worked by hand for its two poles and its zero within 1 %. It finds a legal code at both corners of the R x C spread for the committed design, with centre, bandwidth, rejection and zero positions in their limits, and checks that the floating capacitors follow the code. The edge finder, the rejection figures, the worst-of selection and the span and step measure are checked against known answers, and a missing, garbled or unreadable unit file must raise.

The patch `tests/faults/flip_coupling_sign.patch` reverses the sign of the 1-2 coupling's cross cells. Applied to a copy, it makes the mixed-coupling case and the magnetic-coupling cases (through the sign of K) fail. Magnetic coupling alone gives the same two modes for either sign, so the mode frequencies alone would not catch it.

The trim bench on the u2 node with real bpf_gm instances measured a mid-range capacitance of 2385 fF at tt against 2385 fF predicted, and spans of 26.09 % at ss_cold and 24.37 % at ff_hot against 26.16 % and 24.39 % predicted (benches/trim.sp, schematic).
