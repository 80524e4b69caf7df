* bpf_cmfb
.subckt bpf_cmfb outp outn cmg nb vcm vdda vssa units=1
XM14 outp outn xt vssa sg13_lv_nmos w='units*0.3u' l=1u ng='ceil(units)' m=1
XM15 outn outp xt vssa sg13_lv_nmos w='units*0.3u' l=1u ng='ceil(units)' m=1
XM16 xt nb vssa vssa sg13_lv_nmos w='units*0.5u' l=0.5u ng='ceil(units)' m=1
XM7 cmg cmg vdda vdda sg13_lv_pmos w='units*5.3u' l=0.75u ng='ceil(units)' m=1
XM8 vdda outp sa vssa sg13_lv_nmos w='units*1u' l=1u ng='ceil(units)' m=1
XM9 cmg vcm sa vssa sg13_lv_nmos w='units*1u' l=1u ng='ceil(units)' m=1
XM10 sa nb vssa vssa sg13_lv_nmos w='units*2u' l=0.5u ng='ceil(units)' m=1
XM11 vdda outn sb vssa sg13_lv_nmos w='units*1u' l=1u ng='ceil(units)' m=1
XM12 cmg vcm sb vssa sg13_lv_nmos w='units*1u' l=1u ng='ceil(units)' m=1
XM13 sb nb vssa vssa sg13_lv_nmos w='units*2u' l=0.5u ng='ceil(units)' m=1
XC1 outp cmg cap_cmim w='sqrt(units)*1.6e-6' l='sqrt(units)*1.6e-6' m=1
XC2 outn cmg cap_cmim w='sqrt(units)*1.6e-6' l='sqrt(units)*1.6e-6' m=1
XC6 cmg vssa cparasitic C='units*3f'
.ends bpf_cmfb
