* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 klu
.temp -20
.param vdd=1.08
.param vddd=1.08
.param corner_id=1
.include cells.spice
.param aci=0 aco=0 acph=0
.param cload_side=25.8e-6
.param r_len=6.4e-6
vbias  vddb   0      {vdd}
vunit  vddu   0      {vdd}
vload  vddl   0      {vdd}
ven_b  en_b   0      {vdd}
ven_c  en_c   0      {vdd}
xbias  en_b   en_c   nb     vcm    vbg    vcmi   vddb   0      bpf_bias
xcnb   nb     0      cparasitic C=8p
xccm   vcm    0      cparasitic C=1p
xcbg   vbg    0      cparasitic C=0.2p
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
vphs   vddh   0      {vdd}
ehold  vhold  0      vcm    0      1
xph    hinp   hinn   houtp  houtn  hcm    nb     vddh   0      bpf_gm
xphcm  houtp  houtn  hcm    nb     vcm    vddh   0      bpf_cmfb units=1
vhip   hinp   vcm    0      ac {acph}
vhin   hinn   vcm    0      ac {acph} 180
vhop   houtp  vhold  0
vhon   houtn  vhold  0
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
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout_across = -real(i(vsh))*1e6
let gout_side = 2*gout_across
let gain = 200
if gout_side gt $gm_value*1e-10
let gain = 20*log10($gm_value/gout_side)
end
set gain_value = "$&gain"
set gout_across_value = "$&gout_across"
set gout_side_value = "$&gout_side"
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
.param vdd=1.08
.param vddd=1.08
.param corner_id=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
