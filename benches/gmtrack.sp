* ==============================================================================
* gmtrack.sp : transconductance of a bpf_gm unit fed from bpf_bias
* ==============================================================================

.include ../build/netlist/bpf_bias.spice
.include ../build/netlist/bpf_gm.spice
.include ../build/netlist/bpf_cmfb.spice

.param aci=0 aco=0 acph=0
.param cload_side=25.8e-6
.param r_len=6.4e-6

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------

vbias  vddb   0      {vdd}
vunit  vddu   0      {vdd}
vload  vddl   0      {vdd}
ven_b  en_b   0      {vdd}
ven_c  en_c   0      {vdd}

* ------------------------------------------------------------------------------
* Bias block and its line loads
* ------------------------------------------------------------------------------

xbias  en_b   en_c   nb     vcm    vbg    vcmi   vddb   0      bpf_bias
xcnb   nb     0      cparasitic C=8p
xccm   vcm    0      cparasitic C=1p
xcbg   vbg    0      cparasitic C=0.2p

* ------------------------------------------------------------------------------
* Measured units, outputs shorted differentially, CM held by their own CMFB
* ------------------------------------------------------------------------------

* Four units share the input and the bias lines. Their mean G is what moves the
* band, because the filter averages the units' own mismatch over 54 units.
vip    vinp   vcm    0      ac {aci}
vin    vinn   vcm    0      ac {aci} 180

xdut   vinp   vinn   outp   outn   cmo    nb     vddu   0      bpf_gm
xdutcm outp   outn   cmo    nb     vcm    vddu   0      bpf_cmfb units=1
vsh    outp   outn   0      ac {aco}
xclp   outp   0      cap_cmim w={cload_side} l={cload_side} m=1
xcln   outn   0      cap_cmim w={cload_side} l={cload_side} m=1

xu1    vinp   vinn   u1p    u1n    u1c    nb     vddl   0      bpf_gm
xu1cm  u1p    u1n    u1c    nb     vcm    vddl   0      bpf_cmfb units=1
vsh1   u1p    u1n    0
xc1p   u1p    0      cap_cmim w={cload_side} l={cload_side} m=1
xc1n   u1n    0      cap_cmim w={cload_side} l={cload_side} m=1
xu2    vinp   vinn   u2p    u2n    u2c    nb     vddl   0      bpf_gm
xu2cm  u2p    u2n    u2c    nb     vcm    vddl   0      bpf_cmfb units=1
vsh2   u2p    u2n    0
xc2p   u2p    0      cap_cmim w={cload_side} l={cload_side} m=1
xc2n   u2n    0      cap_cmim w={cload_side} l={cload_side} m=1
xu3    vinp   vinn   u3p    u3n    u3c    nb     vddl   0      bpf_gm
xu3cm  u3p    u3n    u3c    nb     vcm    vddl   0      bpf_cmfb units=1
vsh3   u3p    u3n    0
xc3p   u3p    0      cap_cmim w={cload_side} l={cload_side} m=1
xc3n   u3n    0      cap_cmim w={cload_side} l={cload_side} m=1

* ------------------------------------------------------------------------------
* Unit with its outputs held at vcm, for the phase of G in the filter's bias
* ------------------------------------------------------------------------------

* The outputs go to a bench copy of vcm, so their current does not load the bias block
vphs   vddh   0      {vdd}
ehold  vhold  0      vcm    0      1
xph    hinp   hinn   houtp  houtn  hcm    nb     vddh   0      bpf_gm
xphcm  houtp  houtn  hcm    nb     vcm    vddh   0      bpf_cmfb units=1
vhip   hinp   vcm    0      ac {acph}
vhin   hinn   vcm    0      ac {acph} 180
vhop   houtp  vhold  0
vhon   houtn  vhold  0

* ------------------------------------------------------------------------------
* Kit resistor of 1 um x 6.4 um, 4 x 4 of them to average its own mismatch
* ------------------------------------------------------------------------------

isense 0      rtop   10u
xrs00  rtop   r01    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs01  r01    r02    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs02  r02    r03    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs03  r03    0      0      rppd w=1e-6 l={r_len} b=0 m=1
xrs10  rtop   r11    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs11  r11    r12    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs12  r12    r13    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs13  r13    0      0      rppd w=1e-6 l={r_len} b=0 m=1
xrs20  rtop   r21    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs21  r21    r22    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs22  r22    r23    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs23  r23    0      0      rppd w=1e-6 l={r_len} b=0 m=1
xrs30  rtop   r31    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs31  r31    r32    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs32  r32    r33    0      rppd w=1e-6 l={r_len} b=0 m=1
xrs33  r33    0      0      rppd w=1e-6 l={r_len} b=0 m=1

.control
set num_threads=1

* ==============================================================================
* Operating point
* ==============================================================================

op
let r_kohm = v(rtop)/10e-6/1e3
let itot = -i(vunit)*1e6
let nb_v = v(nb)
let vcm_error = (v(vcm) - (v(vddb) - 0.25))*1e3
let servo_error = (v(xbias.xb) - v(xbias.xa))*1e3
set r_value = "$&r_kohm"
echo "r_kohm = $&r_kohm"
echo "itot_ua = $&itot"
echo "nb_v = $&nb_v"
echo "vcm_error_mv = $&vcm_error"
echo "servo_error_mv = $&servo_error"
set run_ok = 0
if (nb_v gt 0.15) & (nb_v lt 0.6) & (itot gt 20) & (abs(servo_error) lt 30)
  set run_ok = 1
end

* ==============================================================================
* Transconductance, 1 kHz
* ==============================================================================

alterparam aci=0.5
reset
ac lin 1 1k 1k
let gm = 2*real(i(vsh))*1e6
let gm_mean = (real(i(vsh)) + real(i(vsh1)) + real(i(vsh2)) + real(i(vsh3)))/2*1e6
set gm_value = "$&gm"
set gm_mean_value = "$&gm_mean"
let gr = gm*1e-6*$r_value*1e3
let gr_mean = gm_mean*1e-6*$r_value*1e3
set gr_value = "$&gr"
set gr_mean_value = "$&gr_mean"

* ==============================================================================
* Output conductance, 1 kHz
* ==============================================================================

* vsh drives across both outputs, which sees the two sides in series.
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout_across = -real(i(vsh))*1e6
let gout_side = 2*gout_across
* A sample whose common-mode loop leaves a negative conductance per side has no
* finite open-loop gain; it is then printed as the highest figure, 200 dB.
let gain = 200
if gout_side gt $gm_value*1e-10
  let gain = 20*log10($gm_value/gout_side)
end
set gain_value = "$&gain"
set gout_across_value = "$&gout_across"
set gout_side_value = "$&gout_side"

* ==============================================================================
* Output conductance and phase of G, 265 MHz
* ==============================================================================

ac lin 1 265e6 265e6
let gout_265 = -2*real(i(vsh))*1e6
set gout_265_value = "$&gout_265"

alterparam aco=0
alterparam acph=0.5
reset
ac lin 1 265e6 265e6
let g_265 = i(vhop) - i(vhon)
let phase_265 = 180/pi*cph(g_265)

if $run_ok eq 1
  echo "gm_us = $gm_value"
  echo "gm_mean_us = $gm_mean_value"
  echo "gr_unit = $gr_value"
  echo "gr_product = $gr_mean_value"
  echo "gout_across_us = $gout_across_value"
  echo "gout_side_us = $gout_side_value"
  echo "gout_side_265_us = $gout_265_value"
  echo "gain_side_db = $gain_value"
  echo "gm_phase_deg = $&phase_265"
else
  echo "error: bias not running at the operating point"
end
.endc
.end
