bpf265 wake: power-down, wake-up, settled tone and re-entry of the whole macro
* ==============================================================================
* wake.sp : wake-up, tone gain, power and power-down current
* ==============================================================================

.include ../build/netlist/bpf_gm.spice
.include ../build/netlist/bpf_cmfb.spice
.include ../build/netlist/bpf_bias.spice
.include ../build/netlist/bpf_buf.spice
.include ../build/netlist/bpf_clamp.spice
.include ../build/netlist/bpf_cap.spice
.include ../build/netlist/bpf_capf.spice
.include ../build/netlist/bpf_trim.spice
.include ../spice/bpf_pair.spice
.include ../spice/bpf265_core.spice
.include ../spice/bpf265.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model bpf_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bpf_seq.vvp"]

* ------------------------------------------------------------------------------
* Trim code of each corner
* ------------------------------------------------------------------------------
.include ../spice/bpf_codes.spice
* trim_code of 0 to 15 overrides the corner's code (sweeps only)
.param trim_code = -1
.param code = {trim_code >= 0 ? trim_code : corner_id == 1 ? code_ss_cold : corner_id == 2 ? code_ff_hot : code_tt}

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ------------------------------------------------------------------------------
* Timing of the run
* ------------------------------------------------------------------------------
* Trapezoidal integration: gear's numerical damping at the 100 ps step took
* 0.25 dB off the tone against the ac bench.
.options method=trap

* Re-entry falls on a whole number of tone periods, where the cancelling source
* below stops the tone, so the power-down stretch runs with a quiet input.
.param f_tone    = 265e6
.param t_release = 40n
.param t_reenter = {100/f_tone}
.param t_stop    = {t_reenter + 210n}
.param tone_amp  = 0.002

.csparam cs_vdd       = {vdd}
.csparam cs_vddd      = {vddd}
.csparam cs_t_release = {t_release}
.csparam cs_t_reenter = {t_reenter}
.csparam cs_t_stop    = {t_stop}
.csparam cs_tone_amp  = {tone_amp}
.csparam cs_f_tone    = {f_tone}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* 100 MHz clock and pd, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vddd} {t_release} {vddd} {t_release+100p} 0 {t_reenter} 0 {t_reenter+100p} {vddd})
rpd pd_src pd 50

vtrim0 trim0_src 0 {vdd*bit0}
vtrim1 trim1_src 0 {vdd*bit1}
vtrim2 trim2_src 0 {vdd*bit2}
vtrim3 trim3_src 0 {vdd*bit3}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

* ------------------------------------------------------------------------------
* Tone source and loads
* ------------------------------------------------------------------------------
* 100 ohm differential source, tone_amp peak on each side (2*tone_amp differential EMF).
* The tone is 4 mV peak differential. At 20 mV the units' pairs already compress
* the gain by 0.6 dB at tt, so a larger tone would not give the small-signal gain.
vsp srcp0 0 sin(0.6 {tone_amp} {f_tone})
vsn srcn0 0 sin(0.6 {-tone_amp} {f_tone})
vspx srcp srcp0 sin(0 {-tone_amp} {f_tone} {t_reenter})
vsnx srcn srcn0 sin(0 {tone_amp} {f_tone} {t_reenter})
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn pd clk trim0 trim1 trim2 trim3 ready vdda vssa vddd vssd bpf265

cloadp outp 0 0.3p
cloadn outn 0 0.3p
cready ready 0 10f

.control
set num_threads=1
save outp outn ready vdda#branch vddd#branch
* A 150 ps largest step, 25 points a tone period, moves the settled tone gain
* by 0.03 dB at most against 100 ps and saves a quarter of the run.
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds XSPICE
* devices (the sequencer's bridges here), which took 8,400 time points in place
* of 6,100. The default is set back: the figures move by 0.01 ns and 0.007 dB.
set xtrtol=7
tran 50p $&cs_t_stop 0 150p
let vout = v(outp) - v(outn)

* ------------------------------------------------------------------------------
* Ready
* ------------------------------------------------------------------------------
let ready_level = cs_vddd/2
meas tran t_ready when v(ready)=$&ready_level rise=1
let ready_ns = (t_ready - cs_t_release)*1e9

* ------------------------------------------------------------------------------
* Settled tone
* ------------------------------------------------------------------------------
let period = 1/cs_f_tone
let t_final_end = cs_t_reenter - 2e-9
let t_final_start = t_final_end - 8*period
meas tran final_max max vout from=$&t_final_start to=$&t_final_end
meas tran final_min min vout from=$&t_final_start to=$&t_final_end
let final_amp = (final_max - final_min)/2
let tone_gain_db = 20*log10(final_amp/(2*cs_tone_amp))

* Last one-period window whose amplitude lies outside 1 dB of the final one
let t_settle = cs_t_release
let t_a = cs_t_release
while t_a < t_final_start
  let t_b = t_a + period
  meas tran window_max max vout from=$&t_a to=$&t_b
  meas tran window_min min vout from=$&t_a to=$&t_b
  let window_amp = (window_max - window_min)/2
  if window_amp < 0.8913*final_amp | window_amp > 1.1220*final_amp
    let t_settle = t_b
  end
  let t_a = t_b
end
let tone_ns = (t_settle - cs_t_release)*1e9
let wake_ns = tone_ns
if ready_ns > tone_ns
  let wake_ns = ready_ns
end

* ------------------------------------------------------------------------------
* Supply currents
* ------------------------------------------------------------------------------
let t_run_start = t_final_start
let t_run_end = t_final_end
meas tran i_vdda_run avg i(vdda) from=$&t_run_start to=$&t_run_end
meas tran i_vddd_run avg i(vddd) from=$&t_run_start to=$&t_run_end
let power_mw = -(i_vdda_run*cs_vdd + i_vddd_run*cs_vddd)*1e3

let t_before_start = cs_t_release - 25e-9
let t_before_end = cs_t_release - 5e-9
let t_after_start = cs_t_reenter + 195e-9
let t_after_end = cs_t_reenter + 205e-9
meas tran i_pd_before avg i(vdda) from=$&t_before_start to=$&t_before_end
meas tran i_pd_after avg i(vdda) from=$&t_after_start to=$&t_after_end
meas tran i_pdd_after avg i(vddd) from=$&t_after_start to=$&t_after_end
let pd_before_ua = -i_pd_before*1e6
let pd_after_ua = -i_pd_after*1e6
let pd_current_ua = pd_before_ua
if pd_after_ua > pd_before_ua
  let pd_current_ua = pd_after_ua
end
let pd_digital_ua = -i_pdd_after*1e6

echo "ready_ns = $&ready_ns"
echo "tone_ns = $&tone_ns"
echo "wake_ns = $&wake_ns"
echo "tone_gain_db = $&tone_gain_db"
echo "power_mw = $&power_mw"
echo "pd_before_ua = $&pd_before_ua"
echo "pd_after_ua = $&pd_after_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_digital_ua = $&pd_digital_ua"
.endc

.end
