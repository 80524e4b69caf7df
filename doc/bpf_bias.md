# bpf_bias

## 1. Design

bpf_bias is a constant-gm reference built on rppd. M7 (two reference units, W = 4 um, L = 0.5 um) and M8
(K = 4) share their gates, and R1 in the source of M8 sets the loop current, about 10 uA a branch at tt.
The PMOS mirror M9/M10 closes the loop on the line pg. Because M7 runs at the density of the reference
device (5 uA in W = 2 um, L = 0.5 um), the tail line nb is a copy of its gate voltage and moves over the
corners as constant-gm dictates.

The nb line is driven by its own diode M19, 40 reference units fed with 200 uA by M17 (20 times M10). The
diode keeps the line at the reference density while giving enough current and transconductance to charge the
7 pF of tail gates in the wake-up window.

The node common-mode reference vcm is taken below vdda across the rppd string R2 + R3. The string current
is the sum of two parts. M30 copies one NMOS Vgs from the two-diode stack M28/M29 onto R4, and M23 adds a
small constant-gm share. The Vgs/R4 part falls with temperature and with a slow process, and the
constant-gm part rises, so their sum holds the drop near 0.25 V at every corner. The string runs at about
52 uA so that vbg, tapped 0.1 V below vdda between R2 and R3, stays stiff enough to recharge the buffer's
coupling capacitors at wake-up.

The start-up device M14 pulls pg down while the sense node st is high, and M12 releases it once n1 rises.
It is pulled to vssa directly rather than into n1, because an injector into n1 lost its drive as n1 rose and
left pg slewing for 50 ns at ss_cold.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| en_bias | input | High enables the core. Restored by a vdda inverter pair |
| en_cells | input | High releases nb to the cells, low holds nb at vssa. Restored by a vdda inverter |
| nb | output | Tail bias line, gate voltage of the reference device at its constant-gm current |
| vcm | output | Node common-mode reference, vdda - 0.25 V. Gates only |
| vbg | output | Buffer gate bias, vdda - 0.1 V. High-value resistors only |
| vdda, vssa | supply | Analog supply and ground |

## 3. Power-down

With en_bias low, pg is pulled to vdda (M15), n1 and st to vssa (M16, M13), and the string switch M31 is
opened, so every branch has a device with its gate at a rail. nb, vcm and vbg then sit at vssa (M21, M24,
and vbg through R3). With en_cells low and the core running, M18 opens the nb feed and M20 grounds nb.

## 4. Results

The testbench bias starts one copy from a 20 ns supply ramp with both enables tied to vdda, and sequences a
second copy through power-down, start-up, an en_cells cycle and power-down again, with 7 pF of cparasitic on
nb. The table below gives the schematic figures of `signoff sim signoff/bpf265.toml bias --corner C`.
Start-up is taken to within 5% of the final nb, from the enable edge or from the start of the ramp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_ns | 27.4 | 32.2 | 32.2 |
| startup_en_ns | 19.5 | 20.5 | 17.9 |
| startup_ramp_ns | 27.4 | 32.2 | 32.2 |
| nb_settle_ns | 10.7 | 23.7 | 5.0 |
| i_bias_ua | 238 | 166 | 340 |
| nb_v | 0.339 | 0.393 | 0.287 |
| i_tail_ua (reference device on nb) | 4.95 | 3.06 | 7.54 |
| vcm_v | 0.949 | 0.823 | 1.069 |
| vbg_v | 1.095 | 0.971 | 1.215 |
| pd_current_ua | 0.011 | 0.002 | 0.295 |

The crossed corners were run once by hand with the same deck, on the schematic. At ss, -20 C and 1.32 V,
startup_ns was 26.3, vcm_v 1.043 and i_tail_ua 3.64. At ff, 85 C and 1.08 V, startup_ns was 37.4, vcm_v 0.850
and i_tail_ua 6.72. Note that the tail current rises by about 20% from 1.08 V to 1.32 V at the slow corner,
through the output conductance of M17.

The bias block adds the gate load of the buffer sinks to nb (two W = 240 um, L = 0.5 um devices, about 2 pF)
when the buffer is enabled. The testbench carries only the 7 pF of the transconductor tails.
