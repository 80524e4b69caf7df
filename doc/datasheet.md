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
53 identical units. A constant-gm bias servos a replica of the unit so that its transconductance tracks 1/R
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
to vssa, and the outputs are low. When pd falls, the sequencer synchronises the release to clk and raises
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
| ff_hot | ff, 1.32 V, 85 C, passives bcs | 11 |

## 5. Electrical characteristics

RESULTS_TABLE

## 6. Verification

VERIFICATION_TEXT
