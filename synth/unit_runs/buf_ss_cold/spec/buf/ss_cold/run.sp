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
xbias_ac vdda     vdda     nb_a  vcm_a  vbg_a  vcmi_a  vdda    vssa  bpf_bias
xbuf_ac  in_p  in_n  out_p  out_n  vbg_a  nb_a  vdda  vdda_b  vssa  bpf_buf
xcnb_a   nb_a     vssa  cparasitic C=7p
cout_p   out_p    0     0.3p
cout_n   out_n    0     0.3p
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
.param vdd=1.08
.param vddd=1.08
.param corner_id=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
