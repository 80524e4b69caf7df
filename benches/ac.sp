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
.param code_tt      = 6
.param code_ss_cold = 2
.param code_ff_hot  = 10
* trim_code of 0 to 15 overrides the corner's code (sweeps only)
.param trim_code = -1
.param code = {trim_code >= 0 ? trim_code : corner_id == 1 ? code_ss_cold : corner_id == 2 ? code_ff_hot : code_tt}

.csparam cs_code = {code}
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

.control
save outp outn

* ------------------------------------------------------------------------------
* Response at the corner code
* ------------------------------------------------------------------------------
* The stop band is taken first, and its two gains are kept in variables because
* the band sweep below opens a new plot.
ac dec 20 10e6 2e9
let gain_db = db(v(outp) - v(outn))
meas ac gain_50 find gain_db at=50e6
meas ac gain_570 find gain_db at=570e6
set gain_50_kept = $&gain_50
set gain_570_kept = $&gain_570
wrdata ac_response.txt gain_db

* A linear grid of 2 MHz (0.75% at 265 MHz) so that a sharp in-band peak is
* read within a few tenths of a dB; a log grid of 2.3% read it up to 3 dB low.
ac lin 231 100e6 560e6
let gain_db = db(v(outp) - v(outn))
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
let rejection_50_db = gain_265_db - $gain_50_kept
let rejection_570_db = gain_265_db - $gain_570_kept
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
