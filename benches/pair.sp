bpf_pair pair: V1 to V2 transfer of the pair alone and its lower transmission zero
* ==============================================================================
* pair.sp : resonators 1 and 2 with their mixed coupling, alone
* ==============================================================================
* Simulates bpf_pair (from its extraction in signoff/bpf_pair.toml) with bpf_bias
* for nb and vcm, and the trim lines at the corner's fixed code. V1 is held by
* ideal sources at vcm with 1 V differential AC, so V2 answers only through the
* 1-2 coupling: the electric path C12 and the magnetic path x12 through U2 cancel
* at the pair's transmission zero, near w^2 = G_x12 G_b2 / (C12 C_U2).
*
* Prints
*   zero_low_mhz   frequency of the deepest point of |V2/V1| from 80 to 240 MHz
*   zero_depth_db  |V2/V1| there
*   v2_v1_265_db   |V2/V1| at 265 MHz

* bpf_bias is no cell of this configuration, and xschem comments out the
* .subckt line of its top cell, so the deck gives that line around its netlist.
.subckt bpf_bias en_bias en_cells nb vcm vbg vcm_in vdda vssa
.include ../build/netlist/bpf_bias.spice
.ends bpf_bias
.include ../spice/bpf_pair.spice

* ------------------------------------------------------------------------------
* Trim code of each corner, as bench ac
* ------------------------------------------------------------------------------
.include ../spice/bpf_codes.spice
.param code = {corner_id == 1 ? code_ss_cold : corner_id == 2 ? code_ff_hot : code_tt}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ------------------------------------------------------------------------------
* Supplies, bias, control and trim lines
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias vdda vdda nb vcm vbg vcm_in vdda vssa bpf_bias
ven  en   0 {vdd}
vhold hold 0 0
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vt3 t3 0 {vdd*bit3}
vt0b t0b 0 {vdd*(1 - bit0)}
vt1b t1b 0 {vdd*(1 - bit1)}
vt2b t2b 0 {vdd*(1 - bit2)}
vt3b t3b 0 {vdd*(1 - bit3)}

* ------------------------------------------------------------------------------
* V1 held at vcm with 1 V differential AC
* ------------------------------------------------------------------------------
ecmp v1p_dc 0 vcm 0 1
ecmn v1n_dc 0 vcm 0 1
vacp v1p v1p_dc dc 0 ac 0.5
vacn v1n v1n_dc dc 0 ac 0.5 180

xdut v1p v1n v2p v2n u2p u2n cm_v1 cm_u2 nb vcm en hold t0 t1 t2 t3 t0b t1b t2b t3b vdda vssa bpf_pair

.control
save v2p v2n
ac lin 321 80e6 400e6
let h_db = db(v(v2p) - v(v2n))
meas ac zero_depth_db min h_db from=80e6 to=240e6
meas ac zero_low_hz min_at h_db from=80e6 to=240e6
meas ac v2_v1_265_db find h_db at=265e6
let zero_low_mhz = zero_low_hz/1e6
echo "zero_low_mhz = $&zero_low_mhz"
echo "zero_depth_db = $&zero_depth_db"
echo "v2_v1_265_db = $&v2_v1_265_db"
.endc

.end
