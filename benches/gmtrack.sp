* ==============================================================================
* gmtrack.sp : transconductance of a bpf_gm unit fed from bpf_bias
* ==============================================================================

.include ../build/netlist/bpf_bias.spice
.include ../build/netlist/bpf_gm.spice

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

xbias  en_b   en_c   nb     vcm    vbg    vddb   0      bpf_bias
xcnb   nb     0      cparasitic C=8p
xccm   vcm    0      cparasitic C=1p
xcbg   vbg    0      cparasitic C=0.2p

* ------------------------------------------------------------------------------
* Measured unit, outputs shorted differentially, CM held by its own CMFB
* ------------------------------------------------------------------------------

xdut   vinp   vinn   outp   outn   cmo    cmo    nb     vcm    vddu   0      bpf_gm
vip    vinp   vcm    0      ac {aci}
vin    vinn   vcm    0      ac {aci} 180
vsh    outp   outn   0      ac {aco}
xclp   outp   0      cap_cmim w={cload_side} l={cload_side} m=1
xcln   outn   0      cap_cmim w={cload_side} l={cload_side} m=1

* ------------------------------------------------------------------------------
* Two more units on the same lines
* ------------------------------------------------------------------------------

xld1   vcm    vcm    l1p    l1n    l1c    l1c    nb     vcm    vddl   0      bpf_gm
xc1p   l1p    0      cap_cmim w={cload_side} l={cload_side} m=1
xc1n   l1n    0      cap_cmim w={cload_side} l={cload_side} m=1
xld2   vcm    vcm    l2p    l2n    l2c    l2c    nb     vcm    vddl   0      bpf_gm
xc2p   l2p    0      cap_cmim w={cload_side} l={cload_side} m=1
xc2n   l2n    0      cap_cmim w={cload_side} l={cload_side} m=1

* ------------------------------------------------------------------------------
* Unit with its outputs held at vcm, for the phase of G in the filter's bias
* ------------------------------------------------------------------------------

* The outputs go to a bench copy of vcm, so their current does not load the bias block
vphs   vddh   0      {vdd}
ehold  vhold  0      vcm    0      1
xph    hinp   hinn   houtp  houtn  hcm    hcm    nb     vcm    vddh   0      bpf_gm
vhip   hinp   vcm    0      ac {acph}
vhin   hinn   vcm    0      ac {acph} 180
vhop   houtp  vhold  0
vhon   houtn  vhold  0

* ------------------------------------------------------------------------------
* Kit resistor alone, same geometry as the one in the bias block
* ------------------------------------------------------------------------------

isense 0      rtop   10u
xrsen  rtop   0      0      rppd w=1e-6 l={r_len} b=0 m=1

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
set r_value = "$&r_kohm"
echo "r_kohm = $&r_kohm"
echo "itot_ua = $&itot"
echo "nb_v = $&nb_v"
echo "vcm_error_mv = $&vcm_error"
set run_ok = 0
if (nb_v gt 0.15) & (nb_v lt 0.6) & (itot gt 20)
  set run_ok = 1
end

* ==============================================================================
* Transconductance, 1 kHz
* ==============================================================================

alterparam aci=0.5
reset
ac lin 1 1k 1k
let gm = 2*real(i(vsh))*1e6
set gm_value = "$&gm"
let gr = gm*1e-6*$r_value*1e3
set gr_value = "$&gr"

* ==============================================================================
* Output conductance, 1 kHz
* ==============================================================================

alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout = -real(i(vsh))*1e6
let gain = 20*log10($gm_value/gout)
set gain_value = "$&gain"
set gout_value = "$&gout"

* ==============================================================================
* Output conductance and phase of G, 265 MHz
* ==============================================================================

ac lin 1 265e6 265e6
let gout_265 = -real(i(vsh))*1e6
set gout_265_value = "$&gout_265"

alterparam aco=0
alterparam acph=0.5
reset
ac lin 1 265e6 265e6
let g_265 = i(vhop) - i(vhon)
let phase_265 = 180/pi*cph(g_265)

if $run_ok eq 1
  echo "gm_us = $gm_value"
  echo "gr_product = $gr_value"
  echo "gain_db = $gain_value"
  echo "gout_us = $gout_value"
  echo "gout_265_us = $gout_265_value"
  echo "gm_phase_deg = $&phase_265"
else
  echo "error: bias not running at the operating point"
end
.endc
.end
