* ==============================================================================
* buf.sp : bpf_buf gain, input load, current and wake-up
* ==============================================================================
* XBUF_AC is enabled throughout for the operating point and AC, and XBUF_TR
* wakes up with en_cells. The source of each copy stands for the V3 node.

.include ../build/netlist/bpf_bias.spice
.include ../build/netlist/bpf_buf.spice

* ------------------------------------------------------------------------------
* Supplies, enables and sources
* ------------------------------------------------------------------------------
.param tr    = 100p
.param t_en  = 300n
.param v3_cm = {vdd - 0.25}

vdda     vdda     0  {vdd}
vdda_b   vdda_b   0  {vdd}
vdda_t   vdda_t   0  {vdd}
vssa     vssa     0  0

ven_b    en_bias  0  pwl(0 0 10n 0 {10n+tr} {vdd})
ven_c    en_cells 0  pwl(0 0 {t_en} 0 {t_en+tr} {vdd})

vsrc_p   src_p    0  dc {v3_cm} ac 0.5
vsrc_n   src_n    0  dc {v3_cm} ac 0.5 180
rsrc_p   src_p    v3_p   1k
rsrc_n   src_n    v3_n   1k
cv3_p    v3_p     0      1.2p
cv3_n    v3_n     0      1.2p
vmeas_p  v3_p     in_p   0
vmeas_n  v3_n     in_n   0

* ------------------------------------------------------------------------------
* Enabled copy for AC
* ------------------------------------------------------------------------------
xbias_ac vdda     vdda     nb_a  vcm_a  vbg_a  vcmi_a  vdda    vssa  bpf_bias
xbuf_ac  in_p  in_n  out_p  out_n  vbg_a  nb_a  vdda  vdda_b  vssa  bpf_buf
xcnb_a   nb_a     vssa  cparasitic C=7p
cout_p   out_p    0     0.3p
cout_n   out_n    0     0.3p

* ------------------------------------------------------------------------------
* Wake-up copy
* ------------------------------------------------------------------------------
vtr_p    tr_src_p 0  {v3_cm}
vtr_n    tr_src_n 0  {v3_cm}
rtr_p    tr_src_p tr_p   1k
rtr_n    tr_src_n tr_n   1k
ctr_p    tr_p     0      1.2p
ctr_n    tr_n     0      1.2p
xbias_tr en_bias  en_cells nb_t  vcm_t  vbg_t  vcmi_t  vdda_t  vssa  bpf_bias
xbuf_tr  tr_p  tr_n  tro_p  tro_n  vbg_t  nb_t  en_cells  vdda_t  vssa  bpf_buf
xcnb_t   nb_t     vssa  cparasitic C=7p
ctro_p   tro_p    0     0.3p
ctro_n   tro_n    0     0.3p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let i_buf = -1e6*i(vdda_b)
let vds_sink = 1e3*min(v(out_p), v(out_n))
if v(nb_a) < 0.15
  echo "error: bias did not start in the operating point"
else
  set bias_ok = 1
  echo "i_buf_ua = $&i_buf"
  echo "vds_sink_mv = $&vds_sink"
end

* ------------------------------------------------------------------------------
* Gain and input admittance
* ------------------------------------------------------------------------------
ac lin 3 150meg 400meg
let h = (v(out_p) - v(out_n))/(v(in_p) - v(in_n))
let gain_150 = db(h[0])
let gain_400 = db(h[2])
ac lin 1 265meg 265meg
let h = (v(out_p) - v(out_n))/(v(in_p) - v(in_n))
let gain = db(h)
let y_in = i(vmeas_p)/v(in_p)
let cin = 1e15*imag(y_in)/(2*pi*265e6)
let gin = 1e6*real(y_in)
if $?bias_ok
  echo "gain_db = $&gain"
  echo "gain_150_db = $&ac1.gain_150"
  echo "gain_400_db = $&ac1.gain_400"
  echo "cin_ff = $&cin"
  echo "gin_us = $&gin"
end

* ------------------------------------------------------------------------------
* Wake-up of the output common mode
* ------------------------------------------------------------------------------
save v(tro_p) v(tro_n)
tran 50p 600n
let cm = (v(tro_p) + v(tro_n))/2
meas tran cm_end avg cm from=560n to=600n
let dev = abs(cm - cm_end)
let band = 0.01*cm_end
let t_set = -1
meas tran t_set when dev=band cross=last from=300n to=590n
let settle = 1e9*(t_set - 300n)
if t_set < 0
  echo "error: output common mode never reached its band"
else
  echo "settle_ns = $&settle"
end
.endc
.end
