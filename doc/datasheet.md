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
source-follower buffer. Every transconductor is a whole number of one unit cell, so the filter is built from
54 identical units. A constant-gm bias servos a replica of the unit so that its transconductance tracks 1/R
of the kit's rppd, and a 4-bit capacitor trim takes out the R x C spread of the process. A wake-up
sequencer brings the bias, the cells and the clamps up in order and raises READY.

![Frequency response](plots/response_tt.png)

The response above is the schematic at the typical corner, trim code 6, from bench ac.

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
pair together. Eight cycles later it opens the differential clamps, and two cycles after that it raises
ready. A high pd returns every output to the power-down state at once, without the clock. Without a clock,
ready stays low.

The sequencer has no power-on reset. pd must therefore be held high while the supplies rise, or the
enables can start in any order.

## 4. Trim

Trim code 0 gives the smallest capacitance and the highest centre frequency, code 15 the lowest. Every
capacitor that sets a time constant is trimmed by the same code, the floating couplings C12 and C23
included, so the response moves in frequency without changing shape. The codes below are the ones the
benches fix for each corner.

| Corner | Process, supply, temperature | Trim code |
|---|---|---|
| tt | tt, 1.2 V, 27 C | 6 |
| ss_cold | ss, 1.08 V, -20 C, passives wcs | 2 |
| ff_hot | ff, 1.32 V, 85 C, passives bcs | 10 |

## 5. Electrical characteristics

The figures below are from the `signoff run` of this revision on the schematic, at each corner's trim
code, with the 100 ohm differential source and 0.3 pF on each output. The corners are listed in section 4.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit | Bench |
|---|---|---|---|---|---|---|
| Gain at 265 MHz | differential output over source EMF | 0.12 | 1.69 | -1.61 | dB | ac |
| Centre frequency error | after trim | -1.38 | -0.33 | -0.91 | % | ac |
| Centre frequency error | code 7 | -4.8 | -17.6 | 9.0 | % | ac |
| Fractional bandwidth | -3 dB edges against peak gain | 47.4 | 50.0 | 44.6 | % | ac |
| Rejection | 50 MHz, against 265 MHz | 39.6 | 40.8 | 38.6 | dB | ac |
| Rejection | 570 MHz, against 265 MHz | 44.4 | 43.1 | 44.9 | dB | ac |
| Settled tone gain | 265 MHz, 4 mV peak differential | 0.14 | 1.72 | -1.59 | dB | wake |
| Wake-up time | pd release to ready and tone within 1 dB | 184 | 184 | 184 | ns | wake |
| Supply power | active, all supplies | 8.86 | | | mW | wake |
| Powered-down vdda current | larger of before release and 200 ns after re-entry | | | 3.71 | uA | wake |
| Input-referred noise | 265 MHz, .noise | 21.5 | | | nV/rtHz | noise |
| In-band IM3 | two tones of 100 mV peak differential | -10.5 | | | dBc | im3 |
| Trim span, narrowest node | (C15 - C0)/(C15 + C0) | 19.9 | 20.7 | 18.8 | % | trim |
| Trim step, largest of any node | of the mid-range capacitance | 3.68 | 3.63 | 3.70 | % | trim |

The figures are those of the half-unit design with the array replica of bpf_bias (B14 in failures.md). The limits of the specification are
met at tt for every row above but the trim rows and the stretch IM3 row. At ss_cold the gain and the settled
tone gain, and at ff_hot the gain, the settled tone gain and the bandwidth are outside their limits, because
the response is sensitive to the lag of the unit transconductor and to its output conductance, both of which
move over corners. The linearity is poor: a 20 mV tone already compresses the gain by 0.6 dB at tt, so the
wake bench drives a 4 mV tone.

## 6. Verification

Every figure in this datasheet is from the schematic in ngspice, with the kit's junction areas and
estimated wire loads. The pair bpf_pair is drawn and passes DRC and LVS (bpf_pair.md), but its extraction is not yet in these runs (signoff/pending, drawn-pair-in-filter). The whole macro runs with the sequencer as
compiled SystemVerilog in d_cosim (bench wake) at tt, ss_cold and ff_hot. The filter core alone is judged
in bench ac, with 40 fixed-seed mismatch samples at ss_cold. Each leaf cell has its own bench (gm, gmtrack,
cmfb, bias, buf, clamp, trim), described in its note in this folder.

The following was not run: the real-number model and its agreement with the transistors, the sequencer's
self-checking bench, reset test and OpenROAD flow, the crossings of the corners for most blocks, a wake-up
run with vddd 50 mV away from vdda, and a power-up with pd low. The open items and their reasons are in
`signoff/pending`, and the design failures met so far in `failures.md`.
