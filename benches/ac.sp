bpf265 ac: frequency response of the filter core at its corner trim code
* ==============================================================================
* ac.sp : frequency response of the filter core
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

.csparam cs_code = {code}
.csparam cs_corner = {corner_id}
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
* 100 ohm differential source, 1 V differential EMF
vsp srcp 0 dc 0.6 ac 0.5
vsn srcn 0 dc 0.6 ac 0.5 180
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn en_bias en_cells hold trim0 trim1 trim2 trim3 vdda vssa bpf265_core

cloadp outp 0 0.3p
cloadn outn 0 0.3p

* ------------------------------------------------------------------------------
* Starting guess for the operating point
* ------------------------------------------------------------------------------
* From zero volts Newton fails on the six common-mode loops and the bias block's
* loops, and gmin stepping then takes about 700 iterations (11 s) for each
* analysis. With outputs near vcm and loop gates one PMOS gate-source voltage
* below the supply each converges in about 50 at tt and ff_hot. The names hold
* for the schematic pair and its extraction alike. ngspice ignores a guess on a
* net that is missing, so a renamed net only costs time.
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
save outp outn

* At ss_cold Newton fails even from the exact operating point of the nets above
* (KLU), and from there gmin stepping follows in any case. The direct attempt is
* skipped there, which saves 100 iterations an analysis.
if cs_corner = 1
  option noopiter
end

* ------------------------------------------------------------------------------
* Response at the corner code
* ------------------------------------------------------------------------------
* One sweep serves the stop band, the band and the plot, because each analysis
* costs an operating point (14 s at ss_cold) and 700 more points cost 3 s. The
* linear grid of 2 MHz (0.75% at 265 MHz) reads a sharp in-band peak within a
* few tenths of a dB, where a log grid of 2.3% read it up to 3 dB low, and it
* holds 50 and 570 MHz exactly.
ac lin 996 10e6 2e9
let gain_db = db(v(outp) - v(outn))
wrdata ac_response.txt gain_db
meas ac gain_50 find gain_db at=50e6
meas ac gain_570 find gain_db at=570e6
meas ac gain_265_db find gain_db at=265e6
meas ac peak max gain_db from=150e6 to=450e6
meas ac f_peak max_at gain_db from=150e6 to=450e6
meas ac band_max max gain_db from=206.9e6 to=339.4e6
* A mismatch sample or a far trim code can lose a band edge. The edges are
* sought on either side of the peak and listed in the bench's may_fail, so such
* a run keeps its gain and peaking (mc_pass) while its centre and bandwidth
* print no value.
let edge_level = peak - 3
meas ac f_low when gain_db=edge_level rise=1 from=100e6 to=$&f_peak
meas ac f_high when gain_db=edge_level fall=1 from=$&f_peak to=560e6

let fc = sqrt(f_low*f_high)
let fc_error_pct = (fc/265e6 - 1)*100
let fbw_pct = (f_high - f_low)/fc*100
let rejection_50_db = gain_265_db - gain_50
let rejection_570_db = gain_265_db - gain_570
let peaking_db = band_max - gain_265_db
let mc_pass = (abs(gain_265_db) le 2) and (peaking_db lt 1.5)

echo "trim_code_used = $&cs_code"
echo "fc_error_pct = $&fc_error_pct"
echo "fbw_pct = $&fbw_pct"
echo "rejection_50_db = $&rejection_50_db"
echo "rejection_570_db = $&rejection_570_db"
echo "peaking_db = $&peaking_db"
echo "mc_pass = $&mc_pass"

* ------------------------------------------------------------------------------
* Untrimmed centre
* ------------------------------------------------------------------------------
* Printed only. At code 7 the band of a far corner lies well off 265 MHz, and an
* edge may fall outside the sweep, so the bench lists these measures in may_fail:
* a miss here never voids the trimmed figures above.
* The trim lines are set to code 7 in place, because a reset would parse the
* whole core again for each mismatch sample.
let supply = @vdda[dc]
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim3 dc = 0
ac lin 251 100e6 600e6
let gain_db = db(v(outp) - v(outn))
meas ac peak_untrimmed max gain_db from=120e6 to=500e6
meas ac f_peak_untrimmed max_at gain_db from=120e6 to=500e6
let edge_untrimmed = peak_untrimmed - 3
meas ac f_low_untrimmed when gain_db=edge_untrimmed rise=1 from=100e6 to=$&f_peak_untrimmed
meas ac f_high_untrimmed when gain_db=edge_untrimmed fall=1 from=$&f_peak_untrimmed to=600e6
let fc_untrimmed_error_pct = (sqrt(f_low_untrimmed*f_high_untrimmed)/265e6 - 1)*100
echo "fc_untrimmed_error_pct = $&fc_untrimmed_error_pct"
.endc

.end
