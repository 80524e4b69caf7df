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
rd_p     cmsrc   d_p   10meg
rd_n     cmsrc   d_n   10meg
cd_p     d_p     0     2p
cd_n     d_n     0     2p
xdis     d_p  d_n  cmg_d  en  hold_d  vdda  vssa  bpf_clamp
ccmg_d   cmg_d   0     0.5p
rcmg_d   cmg_d   cmsrc 10meg
rs_p     hisrc   s_p   10meg
rs_n     losrc   s_n   10meg
cs_p     s_p     0     1.5p
cs_n     s_n     0     1.5p
xshort   s_p  s_n  cmg_s  vdda_s  hold_s  vdda_s  vssa  bpf_clamp
ccmg_s   cmg_s   0     0.5p
vo_p     o_p     0  dc {cm} ac 1
vo_n     o_n     0  dc {cm}
xoff     o_p  o_n  cmg_o  vdda_o  vssa  vdda_o  vssa  bpf_clamp
.control
set num_threads=1
ac lin 1 265meg 265meg
let cpar = -1e15*imag(i(vo_p))/(2*pi*265e6)
echo "cpar_ff = $&cpar"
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
.param vdd=1.2
.param vddd=1.2
.param corner_id=0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
