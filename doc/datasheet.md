# bpf265 datasheet

Sixth-order gm-C bandpass filter macro, IHP SG13G2, 265 MHz centre, 50% fractional bandwidth.

## 1. Description

bpf265 selects a sub-band in the IF of a wideband receiver. It is a chain of three resonators, each a
capacitor node V and a gyrator of two transconductors around a second node U that holds the inductor
current. Neighbouring resonators are coupled twice: magnetically, by a pair of cross transconductors that
realise a mutual inductance, and electrically, by a trimmed floating capacitor. The 1-2 pair is
electric-dominant and places a transmission zero below the band, and the 2-3 pair is magnetic-dominant and
places one above it. All signal paths are fully differential.

The input is AC-coupled onto an input transconductor that drives V1, and V3 drives an AC-coupled
source-follower buffer. Every transconductor is a whole number of one unit cell, with at most one half
cell, so the filter is built from 74 units in all. A constant-gm bias servos a replica of the unit so that its transconductance tracks 1/R
of the kit's rppd, and a 4-bit capacitor trim takes out the R x C spread of the process. A wake-up
sequencer brings the bias, the cells and the clamps up in order and raises READY.

![Frequency response](plots/response_tt.png)

The response above is bench ac at the typical corner, trim code 6, with resonators 1 and 2 and every bank unit as drawn and extracted (`make response` on this revision).

## 2. Pins

The macro has the pins below. Every analog pin is referred to vssa.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | Differential signal from a 100 ohm source, AC-coupled on chip |
| outp, outn | output | Filtered differential signal, each side into 0.3 pF. Common mode follows vdda (vbg minus a follower Vgs) |
| pd | input | Power-down, active high, asynchronous. Must be high until vdda and vddd are both valid |
| clk | input | 100 MHz clock of the sequencer |
| trim0..trim3 | input | Static capacitor trim code, vdda levels, buffered inside |
| ready | output | High once the wake-up sequence has finished |
| vdda, vssa | supply | Analog supply, 1.08 V to 1.32 V |
| vddd, vssd | supply | Sequencer supply, equal to vdda within 50 mV |

## 3. Operation

With pd high every current source is off, both sides of every V and U node and the buffer gates are pulled
to vssa, and the buffer's followers and sinks are off. When pd falls, the sequencer synchronises the release to clk and raises
en_bias, which starts the bias alone. Six clock cycles later it raises en_cells, which releases the ground
clamps and starts every tail, load and common-mode loop, while the differential clamps still hold each node
pair together. Eight cycles later it opens the differential clamps, and one cycle after that it raises
ready. A high pd returns every output to the power-down state at once, without the clock. Without a clock,
ready stays low.

The sequencer has no power-on reset. pd must therefore be held high while the supplies rise, or the
enables can start in any order.

## 4. Trim

Trim code 0 gives the smallest capacitance and the highest centre frequency, code 15 the lowest. Every
capacitor that sets a time constant is trimmed by the same code, the floating couplings C12 and C23
included, so near each corner's code the response moves in frequency with little change of shape, by
about 3.6% a code at tt. Far from it the nodes' trims part, and the band peaks by up to 4.7 dB at code 0
at tt, 10.4 dB at code 15 at ss_cold and 14.8 dB at code 0 at ff_hot (`make sweep-trim`,
doc/results/trim_sweep_*.txt). The codes below are the ones the
synthesis places the design at for each corner (spice/bpf_codes.spice), as a trim would set them.

| Corner | Process, supply, temperature | Trim code |
|---|---|---|
| tt | tt, 1.2 V, 27 C | 6 |
| ss_cold | ss, 1.08 V, -20 C, passives wcs | 3 |
| ff_hot | ff, 1.32 V, 85 C, passives bcs | 9 |

## 5. Electrical characteristics

The figures below are from the `signoff run` of this revision, at each corner's trim code, with the 100 ohm
differential source and 0.3 pF on each output. Every bench runs resonators 1 and 2 (bpf_pair) and every
bank unit (bpf_cap, bpf_capf) as drawn and extracted, and every other cell from its schematic; bench trim
takes each node on a fixture that holds its drawn bank units and its schematic cells, with the rest of the
pair's wiring lumped per side. The corners are listed in section 4.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit | Bench |
|---|---|---|---|---|---|---|
| Gain at 265 MHz | differential output over source EMF | 0.15 | 1.22 | -1.32 | dB | ac |
| Centre frequency error | after trim | 1.38 | 1.41 | 1.90 | % | ac |
| Centre frequency error | code 7 | -2.1 | -13.2 | 9.0 | % | ac |
| Fractional bandwidth | -3 dB edges against peak gain | 50.2 | 51.3 | 48.2 | % | ac |
| Rejection | 50 MHz, against 265 MHz | 43.4 | 44.2 | 42.4 | dB | ac |
| Rejection | 570 MHz, against 265 MHz | 35.0 | 36.9 | 33.0 | dB | ac |
| Settled tone gain | 265 MHz, 4 mV peak differential | 0.16 | 1.21 | -1.31 | dB | wake |
| Wake-up time | pd release to ready and tone within 1 dB | 189 | 189 | 184 | ns | wake |
| Supply power | active, all supplies | 9.88 | | | mW | wake |
| Powered-down vdda current | larger of before release and 200 ns after re-entry | | | 4.01 | uA | wake |
| Input-referred noise | 265 MHz, .noise | 13.0 | | | nV/rtHz | noise |
| In-band IM3 | two tones of 100 mV peak differential | -11.1 | | | dBc | im3 |
| Trim span, narrowest node | (C15 - C0)/(C15 + C0) | 19.9 | 20.5 | 19.1 | % | trim |
| Trim step, largest of any node | of the mid-range capacitance | 4.78 | 4.91 | 4.61 | % | trim |

The figures are those of the design placed on the drawn pair's extracted wiring, with every bank unit
carrying the drawn unit's own wiring and every other leaf cell its drawn leaf's (synthesis.md section 11.3),
and with the array replica of bpf_bias (B14 in failures.md). The limits of the specification are met at every
corner for every row above but the trim rows and the stretch IM3 row. The gain and the settled tone gain lie
0.18 to 0.29 dB inside their limits at ss_cold and ff_hot, because the response is sensitive to the lag of
the unit transconductor and to its output conductance, both of which move over corners; the tt gain is set
0.20 dB above 0 to split that margin. At ff_hot with vdda at 1.08 V the gain at 265 MHz falls to -1.85 dB,
outside its limit, with the bandwidth at 47.9% (bench ac, rows gain_265_low_supply and bandwidth_low_supply).
The trim rows miss because a half or more of each node does not switch (the cells and the drawn wiring) and
the drawn bank unit's own steps are uneven (bpf_cap.md section 3). The linearity is poor: a 20 mV tone
already compresses the gain by 0.6 dB at tt, so the wake bench drives a 4 mV tone.

## 6. Verification

Every figure in this datasheet is from ngspice, with the kit's junction areas. Resonators 1 and 2
(bpf_pair) are drawn, pass DRC and LVS (bpf_pair.md) and run as extracted in every bench; the bank units
bpf_cap and bpf_capf, drawn for the pair, run from their own extraction on resonator 3 and C23 and in
benches trim and cmfb. The rest of resonator 3, the input and output cells and the bias run from their
schematics with estimated wire loads; bpf_gm, bpf_gmh, bpf_clamp and bpf_cmfb carry their drawn leaf's own
wiring as such loads. Benches trim and cmfb run each node on a fixture, on which the rest
of the pair's wiring is lumped per side at the tt code. The whole macro runs with the sequencer as
compiled SystemVerilog in d_cosim (bench wake) at tt, ss_cold and ff_hot. The filter core alone is judged
in bench ac, with 40 fixed-seed mismatch samples at ss_cold, all of which keep the 265 MHz gain within 2 dB and the in-band peaking below 1.5 dB. Each leaf cell has its own bench (gm, gmtrack,
cmfb, bias, buf, clamp, trim), described in its note in this folder.

The following was not run: the real-number model and its agreement with the transistors, the sequencer's
self-checking bench, reset test and OpenROAD flow, a wake-up
run with vddd 50 mV away from vdda, and a power-up with pd low. The open items and their reasons are in
`signoff/pending`, and the design failures met so far in `failures.md`.

spice/bpf_pair.spice is the pair with its wiring lumped per side, with which bpf265_core centres far above
265 MHz; simulate the filter with the pair's extraction (`make pex`, build/layout/bpf_pair.pex.spice).
