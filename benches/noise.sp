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
.include ../spice/bpf_codes.spice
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

* ------------------------------------------------------------------------------
* Starting guess for the operating point
* ------------------------------------------------------------------------------
* From zero volts Newton fails on the six common-mode loops and the bias block's
* loops, and gmin stepping then takes about 700 iterations (11 s). With outputs
* near vcm and loop gates one PMOS gate-source voltage below the supply the
* operating point converges in about 50. The names hold for the schematic pair
* and its extraction alike. ngspice ignores a guess on a net that is missing, so
* a renamed net only costs time.
.nodeset v(xdut.nb)=0.35
+ v(xdut.v1p)={vdd-0.25} v(xdut.v1n)={vdd-0.25} v(xdut.cm_v1)={vdd-0.48}
+ v(xdut.xpair.u1p)={vdd-0.25} v(xdut.xpair.u1n)={vdd-0.25} v(xdut.xpair.cm_u1)={vdd-0.48}
+ v(xdut.v2p)={vdd-0.25} v(xdut.v2n)={vdd-0.25} v(xdut.xpair.cm_v2)={vdd-0.48}
+ v(xdut.u2p)={vdd-0.25} v(xdut.u2n)={vdd-0.25} v(xdut.cm_u2)={vdd-0.48}
+ v(xdut.v3p)={vdd-0.25} v(xdut.v3n)={vdd-0.25} v(xdut.cm_v3)={vdd-0.48}
+ v(xdut.u3p)={vdd-0.25} v(xdut.u3n)={vdd-0.25} v(xdut.cm_u3)={vdd-0.48}

* Bias block: its ss_cold operating point, close enough at the other corners
.nodeset v(xdut.vcm)={vdd-0.25} v(xdut.vcm_in)={vdd-0.25} v(xdut.vbg)={vdd-0.11}
+ v(xdut.xbias.cmt)={vdd-0.008} v(xdut.xbias.v2)={vdd-0.253}
+ v(xdut.xbias.da)=0.522 v(xdut.xbias.db)=0.522 v(xdut.xbias.n1)=0.395 v(xdut.xbias.nbi)=0.422
+ v(xdut.xbias.pg)=0.545 v(xdut.xbias.rs)=0.051 v(xdut.xbias.sb)=0.360 v(xdut.xbias.so)=0.377
+ v(xdut.xbias.st)=0.026 v(xdut.xbias.ta)=0.271 v(xdut.xbias.va)=0.392 v(xdut.xbias.vw)=0.357
+ v(xdut.xbias.xa)=0.863 v(xdut.xbias.xb)=0.862 v(xdut.xbias.xd)=0.515 v(xdut.xbias.xq)=0.513

.control
set num_threads=1
noise v(outp,outn) vs lin 3 260e6 270e6
setplot noise1
let noise_nv = 1e9*inoise_spectrum[1]
let output_noise_nv = 1e9*onoise_spectrum[1]
echo "output_noise_nv = $&output_noise_nv"
echo "noise_nv = $&noise_nv"
.endc

.end
