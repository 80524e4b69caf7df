* ==============================================================================
* clamp.sp : bpf_clamp discharge, differential short and node load
* ==============================================================================
* The node sources feed through 10 MOhm so that the clamps see almost no
* other current.

.include ../build/netlist/bpf_clamp.spice

* ------------------------------------------------------------------------------
* Supplies, enables and node sources
* ------------------------------------------------------------------------------
.param tr    = 100p
.param cm    = {vdd - 0.25}
.param t_dis = 100n
.param t_hld = 300n
.param t_ret = 400n

vdda     vdda    0  {vdd}
vdda_s   vdda_s  0  {vdd}
vdda_o   vdda_o  0  {vdd}
vssa     vssa    0  0
ven      en      0  pwl(0 {vdd} {t_dis} {vdd} {t_dis+tr} 0 {t_ret} 0 {t_ret+tr} {vdd})
vhold_d  hold_d  0  pwl(0 0 {t_hld} 0 {t_hld+tr} {vdd})
vhold_s  hold_s  0  pwl(0 0 {t_dis} 0 {t_dis+tr} {vdd})
vcmsrc   cmsrc   0  {cm}
vhi      hisrc   0  {cm + 0.15}
vlo      losrc   0  {cm - 0.15}

* ------------------------------------------------------------------------------
* Ground clamps into 2 pF per side
* ------------------------------------------------------------------------------
rd_p     cmsrc   d_p   10meg
rd_n     cmsrc   d_n   10meg
cd_p     d_p     0     2p
cd_n     d_n     0     2p
xdis     d_p  d_n  cmg_d  en  hold_d  vdda  vssa  bpf_clamp
ccmg_d   cmg_d   0     0.5p
rcmg_d   cmg_d   cmsrc 10meg

* ------------------------------------------------------------------------------
* Differential short on 1.5 pF per side
* ------------------------------------------------------------------------------
rs_p     hisrc   s_p   10meg
rs_n     losrc   s_n   10meg
cs_p     s_p     0     1.5p
cs_n     s_n     0     1.5p
xshort   s_p  s_n  cmg_s  vdda_s  hold_s  vdda_s  vssa  bpf_clamp
ccmg_s   cmg_s   0     0.5p

* ------------------------------------------------------------------------------
* Idle copy for the added capacitance
* ------------------------------------------------------------------------------
vo_p     o_p     0  dc {cm} ac 1
vo_n     o_n     0  dc {cm}
xoff     o_p  o_n  cmg_o  vdda_o  vssa  vdda_o  vssa  bpf_clamp

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Added capacitance, idle
* ------------------------------------------------------------------------------
ac lin 1 265meg 265meg
let cpar = -1e15*imag(i(vo_p))/(2*pi*265e6)
echo "cpar_ff = $&cpar"

* ------------------------------------------------------------------------------
* Discharge and short
* ------------------------------------------------------------------------------
save v(d_p) v(d_n) v(s_p) v(s_n) i(vdda)
tran 20p 500n
let t_p = -1
let t_n = -1
let t_s = -1
meas tran t_p when v(d_p)=0.05 fall=1 from=100n
meas tran t_n when v(d_n)=0.05 fall=1 from=100n
let diff = v(s_p) - v(s_n)
meas tran t_s when diff=1m fall=1 from=100n
meas tran d_start find diff at=100n
meas tran i_run  avg i(vdda) from=50n  to=100n
meas tran i_off  avg i(vdda) from=250n to=300n
meas tran i_both avg i(vdda) from=380n to=400n
meas tran i_back avg i(vdda) from=480n to=500n
let i_static = 1e9*max(max(abs(i_run), abs(i_off)), max(abs(i_both), abs(i_back)))

let found = (t_p gt 0) & (t_n gt 0)
if found
  let discharge = 1e9*(max(t_p, t_n) - 100n)
  echo "discharge_ns = $&discharge"
else
  echo "error: a ground clamp never took its node below 50 mV"
end
let found = (t_s gt 0) & (d_start gt 0.29)
if found
  let short = 1e9*(t_s - 100n)
  echo "short_ns = $&short"
else
  echo "error: the short never took the difference below 1 mV"
end
echo "i_static_na = $&i_static"
.endc
.end
