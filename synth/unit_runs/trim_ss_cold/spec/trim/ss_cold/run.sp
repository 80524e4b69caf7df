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
.subckt bpf_node_v1 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcv1p_0 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_1 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_2 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_3 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_4 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_5 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_6 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_7 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1p_8 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_0 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_1 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_2 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_3 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_4 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_5 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_6 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_7 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1n_8 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcfv1v2p_0 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_1 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_2 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_3 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_4 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_5 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_6 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_7 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_0 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_1 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_2 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_3 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_4 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_5 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_6 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_7 n vcm t0b t1b t2b t3b vdda bpf_capf
xgm_in_0 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_in_1 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_in_2 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_in_3 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_in_4 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_in_5 vcm vcm p n cm nb vdda vssa bpf_gmh
xgm_t1_0 p n n p cm nb vdda vssa bpf_gm
xgm_t1_1 p n n p cm nb vdda vssa bpf_gmh
xgm_a1_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_4 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_5 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_6 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a1_7 p n dp dn dcm nb vdda vssa bpf_gmh
xgm_b1_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b1_1 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b1_2 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b1_3 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b1_4 vcm vcm n p cm nb vdda vssa bpf_gmh
xgm_x12_0 p n dp dn dcm nb vdda vssa bpf_gmh
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=11.5
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=8
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xwirep p vssa cparasitic c=46.0f
xwiren n vssa cparasitic c=46.0f
.ends bpf_node_v1
.subckt bpf_node_u1 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcu1p_0 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_1 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_2 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_3 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_4 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_5 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_6 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_7 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_8 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_9 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_10 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_11 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_12 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_13 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_14 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_15 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_16 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_17 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_18 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_19 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_20 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu1p_21 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_22 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_23 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_24 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_25 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_26 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1p_27 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_0 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_1 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_2 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_3 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_4 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_5 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_6 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_7 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_8 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_9 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_10 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_11 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_12 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_13 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_14 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_15 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_16 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_17 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_18 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_19 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_20 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu1n_21 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_22 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_23 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_24 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_25 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_26 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_27 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xgm_a1_0 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_1 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_2 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_3 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_4 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_5 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_6 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a1_7 vcm vcm p n cm nb vdda vssa bpf_gmh
xgm_b1_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b1_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b1_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b1_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b1_4 p n dp dn dcm nb vdda vssa bpf_gmh
xgm_x21_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_x21_1 vcm vcm n p cm nb vdda vssa bpf_gmh
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=9
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=4.5
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xwirep p vssa cparasitic c=32.5f
xwiren n vssa cparasitic c=32.5f
.ends bpf_node_u1
.subckt bpf_node_v2 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcv2p_0 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcv2p_1 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcv2p_2 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcv2p_3 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcv2n_0 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcv2n_1 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcv2n_2 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcv2n_3 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcfv1v2p_0 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_1 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_2 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_3 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_4 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_5 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_6 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2p_7 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_0 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_1 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_2 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_3 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_4 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_5 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_6 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv1v2n_7 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv3v2p_0 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv3v2p_1 vcm p t0b t1b t2b t3b vdda bpf_capf
xcfv3v2n_0 vcm n t0b t1b t2b t3b vdda bpf_capf
xcfv3v2n_1 vcm n t0b t1b t2b t3b vdda bpf_capf
xgm_a2_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a2_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a2_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a2_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a2_4 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_1 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_2 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_3 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_4 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_5 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_6 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_7 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_8 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_9 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_10 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_11 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_12 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_13 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b2_14 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_x21_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_x21_1 p n dp dn dcm nb vdda vssa bpf_gmh
xgm_x23_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_x23_1 p n dp dn dcm nb vdda vssa bpf_gm
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=15
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=8.5
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xwirep p vssa cparasitic c=46.0f
xwiren n vssa cparasitic c=46.0f
.ends bpf_node_v2
.subckt bpf_node_u2 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcu2p_0 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_1 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_2 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_3 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_4 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_5 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_6 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_7 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_8 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_9 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_10 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_11 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_12 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_13 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_14 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_15 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_16 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_17 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_18 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_19 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu2p_20 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_21 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_22 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_23 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_24 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_25 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_26 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2p_27 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_0 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_1 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_2 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_3 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_4 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_5 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_6 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_7 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_8 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_9 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_10 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_11 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_12 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_13 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_14 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_15 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_16 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_17 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_18 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_19 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu2n_20 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_21 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_22 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_23 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_24 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_25 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_26 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu2n_27 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xgm_a2_0 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a2_1 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a2_2 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a2_3 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a2_4 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_b2_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_4 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_5 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_6 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_7 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_8 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_9 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_10 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_11 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_12 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_13 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b2_14 p n dp dn dcm nb vdda vssa bpf_gm
xgm_x12_0 vcm vcm n p cm nb vdda vssa bpf_gmh
xgm_x32_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_x32_1 vcm vcm n p cm nb vdda vssa bpf_gm
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=7.5
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=15
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xwirep p vssa cparasitic c=44.5f
xwiren n vssa cparasitic c=44.5f
.ends bpf_node_u2
.subckt bpf_node_v3 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcv3p_0 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_1 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_2 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_3 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_4 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_5 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_6 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_7 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_8 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_9 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3p_10 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_0 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_1 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_2 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_3 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_4 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_5 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_6 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_7 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_8 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_9 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv3n_10 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcfv3v2p_0 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv3v2p_1 p vcm t0b t1b t2b t3b vdda bpf_capf
xcfv3v2n_0 n vcm t0b t1b t2b t3b vdda bpf_capf
xcfv3v2n_1 n vcm t0b t1b t2b t3b vdda bpf_capf
xgm_t3_0 p n n p cm nb vdda vssa bpf_gm
xgm_t3_1 p n n p cm nb vdda vssa bpf_gm
xgm_a3_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a3_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a3_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_a3_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_1 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_2 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_3 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_4 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_5 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_6 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_7 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_8 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_9 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_10 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_11 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_b3_12 vcm vcm n p cm nb vdda vssa bpf_gmh
xgm_x32_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_x32_1 p n dp dn dcm nb vdda vssa bpf_gm
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=14.5
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=6
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xbuf p n bufp bufn vbg nb vdda vdda vssa bpf_buf
xloadp bufp vssa cap_cmim w=14.1e-6 l=14.1e-6 m=1
xloadn bufn vssa cap_cmim w=14.1e-6 l=14.1e-6 m=1
xwirep p vssa cparasitic c=44.5f
xwiren n vssa cparasitic c=44.5f
.ends bpf_node_v3
.subckt bpf_node_u3 p n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda vssa inject_v=0 inject_i=0
xcu3p_0 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_1 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_2 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_3 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_4 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_5 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_6 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_7 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_8 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_9 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_10 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_11 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_12 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_13 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_14 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_15 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_16 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_17 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_18 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_19 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_20 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_21 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_22 p t0 t1 t2 t3 vssa p vssa bpf_cap
xcu3p_23 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3p_24 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3p_25 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3p_26 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3p_27 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3p_28 p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_0 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_1 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_2 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_3 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_4 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_5 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_6 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_7 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_8 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_9 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_10 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_11 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_12 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_13 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_14 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_15 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_16 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_17 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_18 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_19 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_20 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_21 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_22 n t0 t1 t2 t3 vssa n vssa bpf_cap
xcu3n_23 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_24 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_25 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_26 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_27 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu3n_28 n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xgm_a3_0 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a3_1 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a3_2 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_a3_3 vcm vcm p n cm nb vdda vssa bpf_gm
xgm_b3_0 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_1 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_2 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_3 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_4 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_5 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_6 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_7 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_8 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_9 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_10 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_11 p n dp dn dcm nb vdda vssa bpf_gm
xgm_b3_12 p n dp dn dcm nb vdda vssa bpf_gmh
xgm_x23_0 vcm vcm n p cm nb vdda vssa bpf_gm
xgm_x23_1 vcm vcm n p cm nb vdda vssa bpf_gm
xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=6
vinject cm cmo 0 ac {inject_v}
iinject vssa cmo 0 ac {inject_i}
xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=12.5
xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1
xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1
xclamp p n cm vdda vssa vdda vssa bpf_clamp
xwirep p vssa cparasitic c=38.5f
xwiren n vssa cparasitic c=38.5f
.ends bpf_node_u3
.param iref=5u
.param cdummy=40e-6
vsup   vdda  0     {vdd}
vcmref vcm   0     {vdd-0.25}
vcarea carea 0     {cap_carea*1e15}
vcpara cpara 0     {cap_cpara}
iref   vdda  nb    {iref}
xmref  nb    nb    0     0     sg13_lv_nmos w=2u l=0.5u ng=1
vt0    t0    0     0
vt1    t1    0     0
vt2    t2    0     0
vt3    t3    0     0
vb0    t0b   0     {vdd}
vb1    t1b   0     {vdd}
vb2    t2b   0     {vdd}
vb3    t3b   0     {vdd}
vga    ga    0     {vdd-0.25} ac 1
xg1    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg2    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg3    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg4    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
vfa    fa    0     {vdd-0.25} ac 1
vfb    fb    0     {vdd-0.25}
xf1    fa    fb    t0b t1b t2b t3b vdda  bpf_capf
xf2    fa    fb    t0b t1b t2b t3b vdda  bpf_capf
xf3    fa    fb    t0b t1b t2b t3b vdda  bpf_capf
xf4    fa    fb    t0b t1b t2b t3b vdda  bpf_capf
vra    ra    0     {vdd-0.25}
vrb    rb    0     {vdd-0.25} ac 1
xr1    ra    rb    t0b t1b t2b t3b vdda  bpf_capf
xr2    ra    rb    t0b t1b t2b t3b vdda  bpf_capf
xr3    ra    rb    t0b t1b t2b t3b vdda  bpf_capf
xr4    ra    rb    t0b t1b t2b t3b vdda  bpf_capf
vma    ma    0     {vdd-0.25} ac 1
xcm1   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm2   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm3   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm4   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
vbgref vbg   0     {vdd-0.1}
xv1    v1p v1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v1
xu1    u1p u1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u1
xv2    v2p v2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v2
xu2    u2p u2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u2
xv3    v3p v3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v3
xu3    u3p u3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u3
iv1p   0     v1p  dc 0 ac 1
iv1n   0     v1n  dc 0 ac 1 180
iu1p   0     u1p  dc 0 ac 1
iu1n   0     u1n  dc 0 ac 1 180
iv2p   0     v2p  dc 0 ac 1
iv2n   0     v2n  dc 0 ac 1 180
iu2p   0     u2p  dc 0 ac 1
iu2n   0     u2n  dc 0 ac 1 180
iv3p   0     v3p  dc 0 ac 1
iv3n   0     v3n  dc 0 ac 1 180
iu3p   0     u3p  dc 0 ac 1
iu3n   0     u3n  dc 0 ac 1 180
.nodeset v(nb)=0.35  v(v1p)={vdd-0.25} v(v1n)={vdd-0.25} v(xv1.cm)={vdd-0.48} v(xv1.cmo)={vdd-0.48}  v(xv1.dp)={vdd-0.25} v(xv1.dn)={vdd-0.25} v(xv1.dcm)={vdd-0.48}  v(u1p)={vdd-0.25} v(u1n)={vdd-0.25} v(xu1.cm)={vdd-0.48} v(xu1.cmo)={vdd-0.48}  v(xu1.dp)={vdd-0.25} v(xu1.dn)={vdd-0.25} v(xu1.dcm)={vdd-0.48}  v(v2p)={vdd-0.25} v(v2n)={vdd-0.25} v(xv2.cm)={vdd-0.48} v(xv2.cmo)={vdd-0.48}  v(xv2.dp)={vdd-0.25} v(xv2.dn)={vdd-0.25} v(xv2.dcm)={vdd-0.48}  v(u2p)={vdd-0.25} v(u2n)={vdd-0.25} v(xu2.cm)={vdd-0.48} v(xu2.cmo)={vdd-0.48}  v(xu2.dp)={vdd-0.25} v(xu2.dn)={vdd-0.25} v(xu2.dcm)={vdd-0.48}  v(v3p)={vdd-0.25} v(v3n)={vdd-0.25} v(xv3.cm)={vdd-0.48} v(xv3.cmo)={vdd-0.48}  v(xv3.dp)={vdd-0.25} v(xv3.dn)={vdd-0.25} v(xv3.dcm)={vdd-0.48}  v(u3p)={vdd-0.25} v(u3n)={vdd-0.25} v(xu3.cm)={vdd-0.48} v(xu3.cmo)={vdd-0.48}  v(xu3.dp)={vdd-0.25} v(xu3.dn)={vdd-0.25} v(xu3.dcm)={vdd-0.48}
.control
set num_threads=1
save vga#branch vfa#branch vfb#branch vrb#branch vma#branch vdda carea cpara v1p v1n u1p u1n v2p v2n u2p u2n v3p v3n u3p u3n
op
let supply = v(vdda)
let area = v(carea)
let para = v(cpara)
setplot const
let vlevel = op1.supply
let area_now = op1.area
let para_now = op1.para
let w = 2 * pi * 265e6
let cg = vector(16)
let cf = vector(16)
let cfa = vector(16)
let cfb = vector(16)
let cn_v1 = vector(16)
let cn_u1 = vector(16)
let cn_v2 = vector(16)
let cn_u2 = vector(16)
let cn_v3 = vector(16)
let cn_u3 = vector(16)
let gg = vector(16)
let gf = vector(16)
let cmos = vector(16)
let gmos = vector(16)
let runs = 0
let rest = 0
let bit = 0
let on = 0
let off = 0
let code = 0
while code < 16
let const.rest = code
let const.bit = 0
while bit < 4
let const.on = (rest - 2 * floor(rest / 2)) * vlevel
let const.off = vlevel - on
let const.rest = floor(rest / 2)
if bit = 0
alter @vt0[dc] = on
alter @vb0[dc] = off
end
if bit = 1
alter @vt1[dc] = on
alter @vb1[dc] = off
end
if bit = 2
alter @vt2[dc] = on
alter @vb2[dc] = off
end
if bit = 3
alter @vt3[dc] = on
alter @vb3[dc] = off
end
let const.bit = bit + 1
end
ac lin 1 265e6 265e6
let const.runs = runs + length(frequency)
let const.cg[code] = imag(-vga#branch) / w
let const.gg[code] = real(-vga#branch)
let const.cf[code] = imag(vfb#branch) / w
let const.gf[code] = real(vfb#branch)
let const.cmos[code] = imag(-vma#branch) / w
let const.gmos[code] = real(-vma#branch)
let const.cfa[code] = imag(-vfa#branch) / w - const.cf[code]
let const.cfb[code] = imag(-vrb#branch) / w - const.cf[code]
let const.cn_v1[code] = imag(2 / (v(v1p) - v(v1n))) / w
let const.cn_u1[code] = imag(2 / (v(u1p) - v(u1n))) / w
let const.cn_v2[code] = imag(2 / (v(v2p) - v(v2n))) / w
let const.cn_u2[code] = imag(2 / (v(u2p) - v(u2n))) / w
let const.cn_v3[code] = imag(2 / (v(v3p) - v(v3n))) / w
let const.cn_u3[code] = imag(2 / (v(u3p) - v(u3n))) / w
let const.code = code + 1
end
setplot const
let mg = (cg[0] + cg[15]) / 2
let mf = (cf[0] + cf[15]) / 2
let span_cap = (cg[15] - cg[0]) / (cg[15] + cg[0]) * 100
let span_capf = (cf[15] - cf[0]) / (cf[15] + cf[0]) * 100
let step_cap = 0
let step_capf = 0
let k = 0
while k < 15
let s = abs(cg[k + 1] - cg[k]) / mg * 100
if s > step_cap
let step_cap = s
end
let s = abs(cf[k + 1] - cf[k]) / mf * 100
if s > step_capf
let step_capf = s
end
let k = k + 1
end
let span_node = 1e9
let step_node = 0
let mid_v1 = (cn_v1[0] + cn_v1[15]) / 2
let span_v1 = (cn_v1[15] - cn_v1[0]) / (cn_v1[15] + cn_v1[0]) * 100
let step_v1 = 0
let k = 0
while k < 15
let s = abs(cn_v1[k + 1] - cn_v1[k]) / mid_v1 * 100
if s > step_v1
let step_v1 = s
end
let k = k + 1
end
if span_v1 < span_node
let span_node = span_v1
end
if step_v1 > step_node
let step_node = step_v1
end
let mid_u1 = (cn_u1[0] + cn_u1[15]) / 2
let span_u1 = (cn_u1[15] - cn_u1[0]) / (cn_u1[15] + cn_u1[0]) * 100
let step_u1 = 0
let k = 0
while k < 15
let s = abs(cn_u1[k + 1] - cn_u1[k]) / mid_u1 * 100
if s > step_u1
let step_u1 = s
end
let k = k + 1
end
if span_u1 < span_node
let span_node = span_u1
end
if step_u1 > step_node
let step_node = step_u1
end
let mid_v2 = (cn_v2[0] + cn_v2[15]) / 2
let span_v2 = (cn_v2[15] - cn_v2[0]) / (cn_v2[15] + cn_v2[0]) * 100
let step_v2 = 0
let k = 0
while k < 15
let s = abs(cn_v2[k + 1] - cn_v2[k]) / mid_v2 * 100
if s > step_v2
let step_v2 = s
end
let k = k + 1
end
if span_v2 < span_node
let span_node = span_v2
end
if step_v2 > step_node
let step_node = step_v2
end
let mid_u2 = (cn_u2[0] + cn_u2[15]) / 2
let span_u2 = (cn_u2[15] - cn_u2[0]) / (cn_u2[15] + cn_u2[0]) * 100
let step_u2 = 0
let k = 0
while k < 15
let s = abs(cn_u2[k + 1] - cn_u2[k]) / mid_u2 * 100
if s > step_u2
let step_u2 = s
end
let k = k + 1
end
if span_u2 < span_node
let span_node = span_u2
end
if step_u2 > step_node
let step_node = step_u2
end
let mid_v3 = (cn_v3[0] + cn_v3[15]) / 2
let span_v3 = (cn_v3[15] - cn_v3[0]) / (cn_v3[15] + cn_v3[0]) * 100
let step_v3 = 0
let k = 0
while k < 15
let s = abs(cn_v3[k + 1] - cn_v3[k]) / mid_v3 * 100
if s > step_v3
let step_v3 = s
end
let k = k + 1
end
if span_v3 < span_node
let span_node = span_v3
end
if step_v3 > step_node
let step_node = step_v3
end
let mid_u3 = (cn_u3[0] + cn_u3[15]) / 2
let span_u3 = (cn_u3[15] - cn_u3[0]) / (cn_u3[15] + cn_u3[0]) * 100
let step_u3 = 0
let k = 0
while k < 15
let s = abs(cn_u3[k + 1] - cn_u3[k]) / mid_u3 * 100
if s > step_u3
let step_u3 = s
end
let k = k + 1
end
if span_u3 < span_node
let span_node = span_u3
end
if step_u3 > step_node
let step_node = step_u3
end
let q_cap = 1e9
let q_capf = 1e9
let q_capm = 1e9
let k = 1
while k < 16
let q = (cg[k] - cg[0]) * w / (gg[k] - gg[0])
if q < q_cap
let q_cap = q
end
let q = (cf[k] - cf[0]) * w / (gf[k] - gf[0])
if q < q_capf
let q_capf = q
end
let q = (cmos[k] - cmos[0]) * w / (gmos[k] - gmos[0])
if q < q_capm
let q_capm = q
end
let k = 2 * k
end
let q_min = q_cap
if q_capf < q_min
let q_min = q_capf
end
if q_capm < q_min
let q_min = q_capm
end
let mid_capm = (cmos[0] + cmos[15]) / 2
let step_capm = 0
let k = 0
while k < 15
let s = abs(cmos[k + 1] - cmos[k]) / mid_capm * 100
if s > step_capm
let step_capm = s
end
let k = k + 1
end
let r_capm = (cmos[15] - cmos[0]) / (cmos[15] + cmos[0]) * 100 / step_capm
let span_pct = span_cap
if span_capf < span_pct
let span_pct = span_capf
end
if span_node < span_pct
let span_pct = span_node
end
let step_max_pct = step_cap
if step_capf > step_max_pct
let step_max_pct = step_capf
end
if step_node > step_max_pct
let step_max_pct = step_node
end
let cm_v1 = vector(2)
let cm_u1 = vector(2)
let cm_v2 = vector(2)
let cm_u2 = vector(2)
let cm_v3 = vector(2)
let cm_u3 = vector(2)
let area_up = area_now * 1.1e-15
let para_up = para_now * 1.1
alterparam cap_carea = $&area_up
alterparam cap_cpara = $&para_up
reset
let shared = 0
while shared < 2
if shared = 1
alter @vt0[dc] = vlevel
alter @vt1[dc] = vlevel
alter @vt2[dc] = vlevel
alter @vt3[dc] = vlevel
alter @vb0[dc] = 0
alter @vb1[dc] = 0
alter @vb2[dc] = 0
alter @vb3[dc] = 0
end
ac lin 1 265e6 265e6
let const.runs = runs + length(frequency)
let const.cm_v1[shared] = imag(2 / (v(v1p) - v(v1n))) / w
let const.cm_u1[shared] = imag(2 / (v(u1p) - v(u1n))) / w
let const.cm_v2[shared] = imag(2 / (v(v2p) - v(v2n))) / w
let const.cm_u2[shared] = imag(2 / (v(u2p) - v(u2n))) / w
let const.cm_v3[shared] = imag(2 / (v(v3p) - v(v3n))) / w
let const.cm_u3[shared] = imag(2 / (v(u3p) - v(u3n))) / w
let const.shared = shared + 1
end
setplot const
let p_max = 0
let r_min = 1e9
let f_min = 1e9
let p_v1 = 1 - (cm_v1[0] + cm_v1[1] - cn_v1[0] - cn_v1[15]) / (0.1 * (cn_v1[0] + cn_v1[15]))
let r_v1 = span_v1 / step_v1
let f_v1 = (cn_v1[15] - cn_v1[0]) / mid_v1
if p_v1 > p_max
let p_max = p_v1
end
if r_v1 < r_min
let r_min = r_v1
end
if f_v1 < f_min
let f_min = f_v1
end
let p_u1 = 1 - (cm_u1[0] + cm_u1[1] - cn_u1[0] - cn_u1[15]) / (0.1 * (cn_u1[0] + cn_u1[15]))
let r_u1 = span_u1 / step_u1
let f_u1 = (cn_u1[15] - cn_u1[0]) / mid_u1
if p_u1 > p_max
let p_max = p_u1
end
if r_u1 < r_min
let r_min = r_u1
end
if f_u1 < f_min
let f_min = f_u1
end
let p_v2 = 1 - (cm_v2[0] + cm_v2[1] - cn_v2[0] - cn_v2[15]) / (0.1 * (cn_v2[0] + cn_v2[15]))
let r_v2 = span_v2 / step_v2
let f_v2 = (cn_v2[15] - cn_v2[0]) / mid_v2
if p_v2 > p_max
let p_max = p_v2
end
if r_v2 < r_min
let r_min = r_v2
end
if f_v2 < f_min
let f_min = f_v2
end
let p_u2 = 1 - (cm_u2[0] + cm_u2[1] - cn_u2[0] - cn_u2[15]) / (0.1 * (cn_u2[0] + cn_u2[15]))
let r_u2 = span_u2 / step_u2
let f_u2 = (cn_u2[15] - cn_u2[0]) / mid_u2
if p_u2 > p_max
let p_max = p_u2
end
if r_u2 < r_min
let r_min = r_u2
end
if f_u2 < f_min
let f_min = f_u2
end
let p_v3 = 1 - (cm_v3[0] + cm_v3[1] - cn_v3[0] - cn_v3[15]) / (0.1 * (cn_v3[0] + cn_v3[15]))
let r_v3 = span_v3 / step_v3
let f_v3 = (cn_v3[15] - cn_v3[0]) / mid_v3
if p_v3 > p_max
let p_max = p_v3
end
if r_v3 < r_min
let r_min = r_v3
end
if f_v3 < f_min
let f_min = f_v3
end
let p_u3 = 1 - (cm_u3[0] + cm_u3[1] - cn_u3[0] - cn_u3[15]) / (0.1 * (cn_u3[0] + cn_u3[15]))
let r_u3 = span_u3 / step_u3
let f_u3 = (cn_u3[15] - cn_u3[0]) / mid_u3
if p_u3 > p_max
let p_max = p_u3
end
if r_u3 < r_min
let r_min = r_u3
end
if f_u3 < f_min
let f_min = f_u3
end
let sane = 0
if runs = 18
let sane = 1
end
if cg[0] <= 0
let sane = 0
end
if cf[0] <= 0
let sane = 0
end
if cmos[0] <= 0
let sane = 0
end
if cn_v1[0] <= 0
let sane = 0
end
if cn_u1[0] <= 0
let sane = 0
end
if cn_v2[0] <= 0
let sane = 0
end
if cn_u2[0] <= 0
let sane = 0
end
if cn_v3[0] <= 0
let sane = 0
end
if cn_u3[0] <= 0
let sane = 0
end
if q_min <= 0
let sane = 0
end
if p_max >= 1
let sane = 0
end
if area_now <= 0
let sane = 0
end
if sane = 1
echo "span_cap_pct = $&span_cap"
echo "span_capf_pct = $&span_capf"
echo "span_node_pct = $&span_node"
echo "step_cap_pct = $&step_cap"
echo "step_capf_pct = $&step_capf"
echo "step_node_pct = $&step_node"
echo "span_pct = $&span_pct"
echo "step_max_pct = $&step_max_pct"
echo "q_cap = $&q_cap"
echo "q_capf = $&q_capf"
echo "q_capm = $&q_capm"
echo "r_capm = $&r_capm"
echo "q_min = $&q_min"
let cap_mid_ff = mg / 4 * 1e15
let capf_mid_ff = mf / 4 * 1e15
let capm_mid_ff = mid_capm / 4 * 1e15
let capm_step_ff = (cmos[15] - cmos[0]) / 60 * 1e15
let capf_a_ground_ff = cfa[15] / 4 * 1e15
let capf_b0_ground_ff = cfb[0] / 4 * 1e15
let capf_b15_ground_ff = cfb[15] / 4 * 1e15
echo "cap_mid_ff = $&cap_mid_ff"
echo "capf_mid_ff = $&capf_mid_ff"
echo "capm_mid_ff = $&capm_mid_ff"
echo "capm_step_ff = $&capm_step_ff"
echo "span_v1_pct = $&span_v1"
echo "step_v1_pct = $&step_v1"
echo "span_u1_pct = $&span_u1"
echo "step_u1_pct = $&step_u1"
echo "span_v2_pct = $&span_v2"
echo "step_v2_pct = $&step_v2"
echo "span_u2_pct = $&span_u2"
echo "step_u2_pct = $&step_u2"
echo "span_v3_pct = $&span_v3"
echo "step_v3_pct = $&step_v3"
echo "span_u3_pct = $&span_u3"
echo "step_u3_pct = $&step_u3"
echo "p_v1 = $&p_v1"
echo "r_v1 = $&r_v1"
echo "f_v1 = $&f_v1"
echo "p_u1 = $&p_u1"
echo "r_u1 = $&r_u1"
echo "f_u1 = $&f_u1"
echo "p_v2 = $&p_v2"
echo "r_v2 = $&r_v2"
echo "f_v2 = $&f_v2"
echo "p_u2 = $&p_u2"
echo "r_u2 = $&r_u2"
echo "f_u2 = $&f_u2"
echo "p_v3 = $&p_v3"
echo "r_v3 = $&r_v3"
echo "f_v3 = $&f_v3"
echo "p_u3 = $&p_u3"
echo "r_u3 = $&r_u3"
echo "f_u3 = $&f_u3"
echo "p_max = $&p_max"
echo "r_min = $&r_min"
echo "f_min = $&f_min"
echo "capf_a_ground_ff = $&capf_a_ground_ff"
echo "capf_b0_ground_ff = $&capf_b0_ground_ff"
echo "capf_b15_ground_ff = $&capf_b15_ground_ff"
let cg_ff = cg / 4 * 1e15
let cf_ff = cf / 4 * 1e15
print cg_ff cf_ff
let cn_v1_ff = cn_v1 * 1e15
let cn_u1_ff = cn_u1 * 1e15
let cn_v2_ff = cn_v2 * 1e15
let cn_u2_ff = cn_u2 * 1e15
let cn_v3_ff = cn_v3 * 1e15
let cn_u3_ff = cn_u3 * 1e15
print cn_v1_ff cn_u1_ff cn_v2_ff cn_u2_ff cn_v3_ff cn_u3_ff
else
echo "trim bench error: a sweep is missing or a capacitance or Q came out non-positive"
end
.endc
.param vdd=1.08
.param vddd=1.08
.param corner_id=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
