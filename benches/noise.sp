bpf265 noise: input-referred noise of the filter core
* ==============================================================================
* noise.sp : input-referred noise at 265 MHz from .noise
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Trim code of each corner
* ------------------------------------------------------------------------------
* corner_id 0 typical, 1 slow and cold, 2 fast and hot
.param code_tt      = 6
.param code_ss_cold = 2
.param code_ff_hot  = 10
* trim_code of 0 to 15 overrides the corner's code (sweeps only)
.param trim_code = -1
.param code = {trim_code >= 0 ? trim_code : corner_id == 1 ? code_ss_cold : corner_id == 2 ? code_ff_hot : code_tt}

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ------------------------------------------------------------------------------
* Supplies, control pins
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

xtie_bias  en_bias  vdda vssa sg13g2_tiehi
xtie_cells en_cells vdda vssa sg13g2_tiehi
xtie_hold  hold     vdda vssa sg13g2_tielo

vtrim0 trim0_src 0 {vdd*bit0}
vtrim1 trim1_src 0 {vdd*bit1}
vtrim2 trim2_src 0 {vdd*bit2}
vtrim3 trim3_src 0 {vdd*bit3}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
* One differential source, so the input-referred noise is referred to it.
* The 100 ohm source's own noise (1.29 nV/rtHz) is included.
.options sparse
vcm_src srcn 0 dc 0.6
vs srcp srcn dc 0 ac 1
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn en_bias en_cells hold trim0 trim1 trim2 trim3 vdda vssa bpf265_core

cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
noise v(outp,outn) vs lin 3 260e6 270e6
setplot noise1
let noise_nv = 1e9*inoise_spectrum[1]
let output_noise_nv = 1e9*onoise_spectrum[1]
echo "output_noise_nv = $&output_noise_nv"
echo "noise_nv = $&noise_nv"
.endc

.end
