* ==============================================================================
* bias.sp : bpf_bias start-up, servo loop margin and power-down current
* ==============================================================================
* XRAMP starts from a supply ramp with both enables tied to its vdda, XSEQ runs
* power-down, start-up, an en_cells cycle and power-down again, and XAC, always
* on, gives the loop gain of the servo amplifier at xq.

.include ../build/netlist/bpf_bias.spice

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
.param tr   = 100p
.param t_on = 300n
.param t_co = 700n
.param t_ci = 900n
.param t_pd = 1300n

vramp  vdd_ramp  0  pwl(0 0 10n 0 30n {vdd})
vseq   vdd_seq   0  {vdd}
vssa   vssa      0  0

ven_b  en_bias   0  pwl(0 0 {t_on} 0 {t_on+tr} {vdd} {t_pd} {vdd} {t_pd+tr} 0)
ven_c  en_cells  0  pwl(0 0 {t_on} 0 {t_on+tr} {vdd} {t_co} {vdd} {t_co+tr} 0
+                       {t_ci} 0 {t_ci+tr} {vdd} {t_pd} {vdd} {t_pd+tr} 0)

* ------------------------------------------------------------------------------
* Cells and loads
* ------------------------------------------------------------------------------
xramp  vdd_ramp  vdd_ramp  nb_r  vcm_r  vbg_r  vcmi_r  vdd_ramp  vssa  bpf_bias
xseq   en_bias   en_cells  nb_s  vcm_s  vbg_s  vcmi_s  vdd_seq   vssa  bpf_bias
vac    vdd_ac    0         {vdd}
xac    vdd_ac    vdd_ac    nb_a  vcm_a  vbg_a  vcmi_a  vdd_ac    vssa  bpf_bias

* Lumped line loads: nb, vcm and vbg wiring and gates
xcnb_r nb_r   vssa  cparasitic C=8p
xcnb_s nb_s   vssa  cparasitic C=8p
xcnb_a nb_a   vssa  cparasitic C=8p
xccm_r vcm_r  vssa  cparasitic C=1p
xccm_s vcm_s  vssa  cparasitic C=1p
xccm_a vcm_a  vssa  cparasitic C=1p
xcbg_r vbg_r  vssa  cparasitic C=0.2p
xcbg_s vbg_s  vssa  cparasitic C=0.2p
xcbg_a vbg_a  vssa  cparasitic C=0.2p

* Input network of the core on vcm_in: gate returns, coupling and shunt plates
.subckt input_network vcmi vssa
xrbp   gp     vcmi  vssa  rppd w=0.50e-6 l=8.02e-6 m=1 b=0
xrbn   gn     vcmi  vssa  rppd w=0.50e-6 l=8.02e-6 m=1 b=0
xccp   gp     vssa  cap_cmim w=36.51e-6 l=36.51e-6 m=1
xccn   gn     vssa  cap_cmim w=36.51e-6 l=36.51e-6 m=1
xcsp   gp     vssa  cap_cmim w=9.04e-6 l=9.04e-6 m=1
xcsn   gn     vssa  cap_cmim w=9.04e-6 l=9.04e-6 m=1
.ends input_network
xin_r  vcmi_r vssa  input_network
xin_s  vcmi_s vssa  input_network
xin_a  vcmi_a vssa  input_network

* Loop probe: a test current into xq, and plates that ground the replica's
* source node ta and the amplifier's tail node so for AC in the second run.
* The amplifier tail sits on nbi, so so must be held too, or the local path
* from xq through nbi and the tail stays closed in the open-loop run.
iprobe vssa   xac.xq   dc 0 ac 1
cbreak xac.ta  vssa  1e-18
cbrks  xac.so  vssa  1e-18

* Reference device on nb, as drawn in the tails
vtail  tail_d  0  0.6
xtail  tail_d  nb_s  vssa  vssa  sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.control
set num_threads=1
save v(nb_r) v(nb_s) v(vcm_s) v(vbg_s) v(vcmi_s) i(vseq) i(vtail) v(vdd_seq) v(xac.xq) v(xac.xa) v(xac.xb) v(xac.ta)
* A 200 ps step gives the start-up times of a 50 ps step within 0.03 ns, at a
* quarter of the time, since every step solves the whole replica array.
tran 200p 1600n

* ------------------------------------------------------------------------------
* Settled values
* ------------------------------------------------------------------------------
meas tran nb_on    avg v(nb_s)    from=680n  to=700n
meas tran nb_end   avg v(nb_s)    from=1270n to=1300n
meas tran nb_ramp  avg v(nb_r)    from=1500n to=1600n
meas tran vcm_v    avg v(vcm_s)   from=1270n to=1300n
meas tran vbg_v    avg v(vbg_s)   from=1270n to=1300n
meas tran vcmi_v   avg v(vcmi_s)  from=1270n to=1300n
meas tran i_on     avg i(vseq)    from=1270n to=1300n
meas tran i_tail   avg i(vtail)   from=1270n to=1300n
meas tran i_pd0    avg i(vseq)    from=200n  to=300n
meas tran i_pd1    avg i(vseq)    from=1500n to=1600n

* ------------------------------------------------------------------------------
* Last exits from the 5% band of nb
* ------------------------------------------------------------------------------
let dev_en = abs(v(nb_s) - nb_on)
let dev_rp = abs(v(nb_r) - nb_ramp)
let dev_ce = abs(v(nb_s) - nb_end)
let band_en = 0.05*nb_on
let band_rp = 0.05*nb_ramp
let band_ce = 0.05*nb_end
let t_en = -1
let t_rp = -1
let t_ce = -1
meas tran t_en when dev_en=band_en cross=last from=300n to=690n
meas tran t_rp when dev_rp=band_rp cross=last from=0    to=1500n
meas tran t_ce when dev_ce=band_ce cross=last from=900n to=1290n

let ok = (t_en gt 0) & (t_rp gt 0) & (t_ce gt 0) & (nb_on gt 0.15) & (nb_ramp gt 0.15)
let startup_en = 1e9*(t_en - 300n)
let startup_ramp = 1e9*(t_rp - 10n)
let startup = max(startup_en, startup_ramp)
let nb_settle = 1e9*(t_ce - 900n)
let i_bias = -1e6*i_on
let pd_current = 1e6*max(abs(i_pd0), abs(i_pd1))
let i_tail_ua = -1e6*i_tail

if ok
  echo "startup_ns = $&startup"
  echo "startup_en_ns = $&startup_en"
  echo "startup_ramp_ns = $&startup_ramp"
  echo "nb_settle_ns = $&nb_settle"
else
  echo "error: nb never reached its band"
end
echo "i_bias_ua = $&i_bias"
echo "vcm_v = $&vcm_v"
echo "vbg_v = $&vbg_v"
echo "vcm_in_v = $&vcmi_v"
echo "nb_v = $&nb_end"
echo "i_tail_ua = $&i_tail_ua"
echo "pd_current_ua = $&pd_current"

* ------------------------------------------------------------------------------
* Servo loop gain: T = Z(open) / Z(closed) - 1 at xq
* ------------------------------------------------------------------------------
* xq is driven by the servo's output current, so opening the loop at ta and so
* leaves the passive admittance of xq as it is.
op
let servo_error = abs(v(xac.xb) - v(xac.xa))*1e3
set servo_error_value = "$&servo_error"
ac dec 50 1k 10g
let z_closed = v(xac.xq)
alter cbreak capacitance = 1
alter cbrks capacitance = 1
ac dec 50 1k 10g
let loop = v(xac.xq)/ac1.z_closed - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let loop_dc = real(loop[0])
let loop_dc_db = 20*log10(loop_dc)
let servo_pm = 180 + phase_unity
let servo_ugf = f_unity/1e6
let loop_ok = (loop_dc gt 10) & ($servo_error_value lt 30)

* Without regulation or 20 dB of loop gain the margin is not printed, so the
* stability row misses, and the start-up figures above still stand.
echo "servo_error_abs_mv = $servo_error_value"
echo "servo_dc_gain_db = $&loop_dc_db"
if loop_ok
  echo "servo_pm_deg = $&servo_pm"
  echo "servo_ugf_mhz = $&servo_ugf"
end

.endc
.end
