# bpf_buf

## 1. Design

bpf_buf is the output buffer of the filter. Each side couples the V3 node through a 0.8 pF cap_cmim (C10,
C20) onto the gate of an NMOS source follower (M10, M20, W = 48 um, L = 0.13 um). The gate is biased from vbg
through a 9 kOhm rppd, so the coupling time constant is 7.5 ns at tt and 9 ns at the slow corner, with the
high-pass corner at 17.7 MHz or more. Each follower is loaded by a sink (M11, M21, W = 240 um, L = 0.5 um)
at the reference density, about 0.6 mA a side at tt. The sink current follows nb over the corners, which keeps
the follower gm roughly constant. The output common mode is vbg minus the follower Vgs and follows vdda.

The sinks keep L = 0.5 um because shorter devices have a higher threshold in this kit and carry less current
at the same nb, not more.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | From the V3 node, common mode about vdda - 0.25 V |
| outp, outn | output | Buffered outputs, 0.3 pF each. Common mode follows vdda |
| vbg | input | Gate bias from bpf_bias |
| nb | input | Tail bias line |
| en | input | High enables the buffer. Restored by a vdda inverter pair |
| vdda, vssa | supply | Analog supply and ground |

## 3. Power-down

With en low, M12 and M22 ground the follower gates, M13 and M23 open the path from vbg so that vbg is not
loaded, and M6 grounds the local sink gate nbs while M5 disconnects it from nb. Each output then has a
follower and a sink with their gates at vssa, and M14 and M24 (W = 0.3 um, L = 0.13 um) hold the outputs at
vssa, so they keep a DC path.

## 4. Results

The testbench buf drives each side from 1 kOhm with 1.2 pF to vssa, which stands for the V3 node, and loads
each output with 0.3 pF. The gain is the differential output over the differential input at the buffer pins.
The figures below are from `signoff sim signoff/bpf265.toml buf --corner C`, on the schematic with the
output pull-downs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_db (265 MHz) | -2.03 | -1.96 | -2.08 |
| gain_150_db | -2.04 | -1.97 | -2.12 |
| gain_400_db | -2.05 | -2.00 | -2.09 |
| cin_ff (per side) | 35.9 | 34.8 | 37.2 |
| gin_us (per side, 265 MHz) | 79.2 | 68.3 | 90.1 |
| i_buf_ua (both sides) | 1574 | 1321 | 1864 |
| vds_sink_mv | 499 | 330 | 673 |
| settle_ns (output CM within 1%) | 74.4 | 110.5 | 56.7 |

The gain is flat within 0.1 dB from 150 to 400 MHz, but it sits about 0.5 dB below the -1.5 dB budget line.
The follower alone gives -1.65 dB at tt, where gmb is 0.096 of gm and the follower and sink output
conductances together are 0.11 of gm, and the coupling divider costs another 0.35 dB. The input also carries
a conductance of about 1/Rb, which the synthesis must count on V3 together with cin_ff.

Settling is set by Rb x Cc and by the recharge of both coupling capacitors from vbg. At ss_cold it takes
110.5 ns, beyond the 80 ns window of the cells.

The crossed corners were run once by hand. At ss, -20 C and 1.32 V the gain was -1.83 dB and settle_ns 84.9,
and at ff, 85 C and 1.08 V the gain was -2.20 dB and vds_sink_mv 467.
