* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 klu
.temp 27
.param vdd=1.2
.param vddd=1.2
.param corner_id=0
.include cells.spice
.param iref=5u aci=0 aco=0 acnb=0 acph=0 acc=0
.param cload_side=28.3e-6
.param iunit_tt=5u iunit_ss_cold=5.3u iunit_ff_hot=4.9u
.param iunit = {corner_id == 1 ? iunit_ss_cold : corner_id == 2 ? iunit_ff_hot : iunit_tt}
vbias  vddb  0     {vdd}
vunit  vddu  0     {vdd}
vtie   vddt  0     {vdd}
vaux   vddx  0     {vdd}
vphs   vddh  0     {vdd}
vunitp iunitv 0    {iunit}
vcmref vcm   0     {vdd-0.25}
iref   vddb  nb    {iref}
xmref  nb    nb    0     0     sg13_lv_nmos w=2u l=0.5u ng=1
xdut   vinp  vinn  outp  outn  cmo  nb    vddu  0     bpf_gm
xdcm   outp  outn  cmo   nb    vcm  vddu  0     bpf_cmfb units=1
vip    vinp  vcm   0     ac {aci}
vin    vinn  vcm   0     ac {aci} 180
vsh    outp  outn  0     ac {aco}
xclp   outp  0     cap_cmim w={cload_side} l={cload_side} m=1
xcln   outn  0     cap_cmim w={cload_side} l={cload_side} m=1
xcap   cinp  cinn  coutp coutn ccmo nbc   vddx  0     bpf_gm
xccm   coutp coutn ccmo  nbc   vcm  vddx  0     bpf_cmfb units=1
vcip   cinp  vcm   0     ac {aci}
vcin   cinn  vcm   0     ac {aci} 180
vcsh   coutp coutn 0     ac {aco}
vcnb   nbc   nb    0     ac {acnb}
xcmo   mop   mon   mcg   nb    vcm  vddx  0     bpf_cmfb units=1
vmop   mop   vcm   0     ac {acc}
vmon   mon   vcm   0     ac {acc} 180
xph    hinp  hinn  houtp houtn hcm  nb    vddh  0     bpf_gm
xhcm   houtp houtn hcm   nb    vcm  vddh  0     bpf_cmfb units=1
vhip   hinp  vcm   0     ac {acph}
vhin   hinn  vcm   0     ac {acph} 180
vhop   houtp vcm   0
vhon   houtn vcm   0
vhalf  vddf  0     {vdd}
xhf    finp  finn  foutp foutn fcm  nb    vddf  0     bpf_gmh
xhfcm  foutp foutn fcm   nb    vcm  vddf  0     bpf_cmfb units=0.5
vfip   finp  vcm   0     ac {aci}
vfin   finn  vcm   0     ac {aci} 180
vfsh   foutp foutn 0     ac {aco}
xcfp   foutp 0     cap_cmim w={cload_side} l={cload_side} m=1
xcfn   foutn 0     cap_cmim w={cload_side} l={cload_side} m=1
xhc    kinp  kinn  koutp koutn kcm  nb    vddf  0     bpf_gmh
xhccm  koutp koutn kcm   nb    vcm  vddf  0     bpf_cmfb units=0.5
vkip   kinp  vcm   0     ac {aci}
vkin   kinn  vcm   0     ac {aci} 180
vksh   koutp koutn 0     ac {aco}
xhp    jinp  jinn  joutp joutn jcm  nb    vddf  0     bpf_gmh
xhpcm  joutp joutn jcm   nb    vcm  vddf  0     bpf_cmfb units=0.5
vjip   jinp  vcm   0     ac {acph}
vjin   jinn  vcm   0     ac {acph} 180
vjop   joutp vcm   0
vjon   joutn vcm   0
xtie1  vcm   vcm   toutp toutn tcm  nb    vddt  0     bpf_gm
xtie2  vcm   vcm   toutp toutn tcm  nb    vddt  0     bpf_gm
xtie3  vcm   vcm   toutp toutn tcm  nb    vddt  0     bpf_gm
xtcm   toutp toutn tcm   nb    vcm  vddt  0     bpf_cmfb units=3
xctp   toutp 0     cap_cmim w={cload_side} l={cload_side} m=1
xctn   toutn 0     cap_cmim w={cload_side} l={cload_side} m=1
xrec   vcm   vcm   routp routn rcm  nb    vddx  0     bpf_gm
xrcm   routp routn rcm   nb    vcm  vddx  0     bpf_cmfb units=1
xcrp   routp 0     cap_cmim w={cload_side} l={cload_side} m=1
xcrn   routn 0     cap_cmim w={cload_side} l={cload_side} m=1
vgnd   gclamp 0    pulse({vdd} 0 30n 200p 200p 1 2)
vdif   dclamp 0    pulse(0 {vdd} 29n 200p 200p 31n 200)
xswp   routp gclamp 0     0  sg13_lv_nmos w=4u l=0.13u ng=2
xswn   routn gclamp 0     0  sg13_lv_nmos w=4u l=0.13u ng=2
xswd   routp dclamp routn 0  sg13_lv_nmos w=4u l=0.13u ng=2
vpd    vddp  0     {vdd}
xpd    0     0     0     0     vddp 0     vddp  0     bpf_gm
xpdcm  0     0     vddp  0     0    vddp  0     bpf_cmfb units=1
.control
set num_threads=1
op
let itot = -i(vunit)*1e6
let cmerr = ((v(outp)+v(outn))/2 - v(vcm))*1e3
let cmerr3 = ((v(toutp)+v(toutn))/2 - v(vcm))*1e3
let vds_tail = v(xdut.tail)*1e3
let vsd_load = (v(vddu) - v(outp))*1e3
let tail_margin = vds_tail - @n.xdut.xm0.nsg13_lv_nmos[vdss]*1e3
let load_margin = vsd_load - @n.xdut.xm5.nsg13_lv_pmos[vdss]*1e3
let pair_margin = (v(xdut.d1) - v(xdut.tail))*1e3 - @n.xdut.xm1.nsg13_lv_nmos[vdss]*1e3
let cascode_margin = (v(outn) - v(xdut.d1))*1e3 - @n.xdut.xm3.nsg13_lv_nmos[vdss]*1e3
let gmid_pair = @n.xdut.xm1.nsg13_lv_nmos[gm]/@n.xdut.xm1.nsg13_lv_nmos[ids]
echo "itot_ua = $&itot"
echo "cm_error_mv = $&cmerr"
echo "cm_error3_mv = $&cmerr3"
echo "vds_tail_mv = $&vds_tail"
echo "tail_margin_mv = $&tail_margin"
echo "vsd_load_mv = $&vsd_load"
echo "load_margin_mv = $&load_margin"
echo "pair_margin_mv = $&pair_margin"
echo "cascode_margin_mv = $&cascode_margin"
echo "gmid_pair = $&gmid_pair"
alterparam aci=0.5
reset
ac lin 1 1k 1k
let gm = 2*real(i(vsh))*1e6
set gm_value = "$&gm"
echo "gm_us = $&gm"
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout = -2*real(i(vsh))*1e6
let gain = 20*log10($gm_value/gout)
echo "gout_5ua_side_us = $&gout"
echo "gain_5ua_db = $&gain"
alterparam aco=0
alterparam aci=0.5
reset
ac lin 1 1meg 1meg
let cin = imag(-i(vcip))/(2*pi*1e6*0.5)*1e15
echo "cin_ff = $&cin"
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1meg 1meg
let cout = imag(-i(vcsh))/(2*pi*1e6*0.5)*1e15
echo "cout_ff = $&cout"
alterparam aco=0
alterparam acnb=1
reset
ac lin 1 1meg 1meg
let cnb = imag(-i(vcnb))/(2*pi*1e6)*1e15
echo "cnb_ff = $&cnb"
alterparam acnb=0
alterparam aci=0.5
alterparam iref=4u
reset
ac lin 1 1k 1k
let gm_low = 2*real(i(vsh))*1e6
set gm_low = "$&gm_low"
echo "gm_4ua_us = $gm_low"
alterparam iref=6.5u
reset
ac lin 1 1k 1k
let gm_high = 2*real(i(vsh))*1e6
set gm_high = "$&gm_high"
echo "gm_6p5ua_us = $gm_high"
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout_high = -2*real(i(vsh))*1e6
let gain_high = 20*log10($gm_high/gout_high)
echo "gain_6p5ua_db = $&gain_high"
alterparam iref=4u
reset
ac lin 1 1k 1k
let gout_low = -2*real(i(vsh))*1e6
let gain_low = 20*log10($gm_low/gout_low)
echo "gain_4ua_db = $&gain_low"
alterparam aci=0
alterparam aco=0
alterparam acph=0.5
alterparam iref=5u
reset
ac lin 1 265meg 265meg
let g_ph = i(vhop) - i(vhon)
let phase_ref = 180/pi*cph(g_ph)
echo "gm_phase_5ua_deg = $&phase_ref"
op
let iunit_now = v(iunitv)
let iunit_ua = iunit_now*1e6
echo "iunit_ua = $&iunit_ua"
alterparam iref = $&iunit_now
reset
op
let itot_unit = -i(vunit)*1e6
echo "itot_unit_ua = $&itot_unit"
ac lin 26 150meg 400meg
let g_band = mag(i(vhop) - i(vhon))
let g_max = vecmax(g_band)
let g_min = vecmin(g_band)
let flat = 100*(g_max - g_min)/g_min
echo "gm_flat_pct = $&flat"
ac lin 1 265meg 265meg
let g_ph = i(vhop) - i(vhon)
let phase = 180/pi*cph(g_ph)
let delay = -phase/360/265e6*1e12
echo "gm_phase_deg = $&phase"
echo "gm_delay_ps = $&delay"
let g_half_ph = i(vjop) - i(vjon)
let phase_half = 180/pi*cph(g_half_ph)
echo "gm_half_phase_deg = $&phase_half"
alterparam acph=0
alterparam aci=0.5
reset
ac lin 1 1k 1k
let gm_unit = 2*real(i(vsh))*1e6
set gm_unit = "$&gm_unit"
echo "gm_unit_us = $gm_unit"
let gm_half = 2*real(i(vfsh))*1e6
set gm_half = "$&gm_half"
echo "gm_half_us = $gm_half"
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1k 1k
let gout_unit = -2*real(i(vsh))*1e6
let gain_unit = 20*log10($gm_unit/gout_unit)
echo "gout_side_us = $&gout_unit"
echo "gain_unit_db = $&gain_unit"
let gout_half = -2*real(i(vfsh))*1e6
let gain_half = 20*log10($gm_half/gout_half)
echo "gout_half_side_us = $&gout_half"
echo "gain_half_db = $&gain_half"
alterparam aco=0
alterparam aci=0.5
reset
ac lin 1 1meg 1meg
let cin_unit = imag(-i(vcip))/(2*pi*1e6*0.5)*1e15
echo "cin_unit_ff = $&cin_unit"
let cin_half = imag(-i(vkip))/(2*pi*1e6*0.5)*1e15
echo "cin_half_ff = $&cin_half"
alterparam aci=0
alterparam aco=1
reset
ac lin 1 1meg 1meg
let cout_unit = imag(-i(vcsh))/(2*pi*1e6*0.5)*1e15
echo "cout_unit_ff = $&cout_unit"
let cout_half = imag(-i(vksh))/(2*pi*1e6*0.5)*1e15
echo "cout_half_ff = $&cout_half"
alterparam aco=0
alterparam acc=0.5
reset
ac lin 1 1meg 1meg
let cout_cmfb = imag(-i(vmop))/(2*pi*1e6*0.5)*1e15
echo "cout_cmfb_ff = $&cout_cmfb"
alterparam acc=0
alterparam aco=0
alterparam aci=0
alterparam iref=5u
reset
save routp routn vcm i(vpd)
tran 50p 200n
let node_cm = (v(routp)+v(routn))/2 - v(vcm)
let node_vd = v(routp) - v(routn)
meas tran rec_cm find node_cm at=195n
meas tran rec_vd find node_vd at=195n
meas tran ipd avg i(vpd) from=150n to=195n
let rec_cm_mv = rec_cm*1e3
let rec_vd_mv = rec_vd*1e3
let pd_na = -ipd*1e9
echo "recover_cm_mv = $&rec_cm_mv"
echo "recover_vd_mv = $&rec_vd_mv"
echo "pd_na = $&pd_na"
.endc
.param vdd=1.2
.param vddd=1.2
.param corner_id=0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
