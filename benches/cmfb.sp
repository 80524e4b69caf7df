* cmfb.sp : common-mode loop margin of the heaviest node

* ==============================================================================
* cmfb.sp : common-mode loop margin of the heaviest node
* ==============================================================================

.include ../build/netlist/bpf_gm.spice

* Capacitance per side of each node. The number of units is the number of
* instance lines under each node heading.
.param cnode_a=2.4p
.param cnode_b=2.0p
.param av=1 ai=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup   vdda  0     {vdd}
vcmref vcm   0     {vdd-0.25}
iref   vdda  nb    5u
xmref  nb    nb    0     0     sg13_lv_nmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Node A, 21 units: cmo and cmg broken by voltage and current injection
* ------------------------------------------------------------------------------

vinja  cmga  cmoa  0     ac {av}
iinja  0     cmoa  0     ac {ai}
cpa    outpa 0     {cnode_a}
cna    outna 0     {cnode_a}
xa1    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa2    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa3    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa4    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa5    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa6    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa7    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa8    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa9    vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa10   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa11   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa12   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa13   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa14   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa15   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa16   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa17   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa18   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa19   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa20   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm
xa21   vcm   vcm   outpa outna cmoa cmga nb  vcm  vdda  0  bpf_gm

* ------------------------------------------------------------------------------
* Node B, 4 units
* ------------------------------------------------------------------------------

vinjb  cmgb  cmob  0     ac {av}
iinjb  0     cmob  0     ac {ai}
cpb    outpb 0     {cnode_b}
cnb    outnb 0     {cnode_b}
xb1    vcm   vcm   outpb outnb cmob cmgb nb  vcm  vdda  0  bpf_gm
xb2    vcm   vcm   outpb outnb cmob cmgb nb  vcm  vdda  0  bpf_gm
xb3    vcm   vcm   outpb outnb cmob cmgb nb  vcm  vdda  0  bpf_gm
xb4    vcm   vcm   outpb outnb cmob cmgb nb  vcm  vdda  0  bpf_gm

.control
set num_threads=1

* ==============================================================================
* Voltage injection, then current injection
* ==============================================================================

op
ac dec 40 100k 10g
let va = v(cmoa)
let vb = v(cmob)
alterparam av=0
alterparam ai=1
reset
ac dec 40 100k 10g
let ia = i(vinja)
let ib = i(vinjb)

* ==============================================================================
* Return ratio and margins
* ==============================================================================

* The driver side (cmo) is taken as unilateral; then the two runs give the return
* ratio exactly as T = (i2 - v1) / (v1 + 1 - i2).
let loop_a = (ia - ac1.va)/(ac1.va + 1 - ia)
let loop_b = (ib - ac1.vb)/(ac1.vb + 1 - ib)
let mag_a = db(loop_a)
let mag_b = db(loop_b)
let phase_a = 180/pi*cph(loop_a)
let phase_b = 180/pi*cph(loop_b)
meas ac ugf_a when mag_a=0 fall=1
meas ac ugf_b when mag_b=0 fall=1
meas ac phase_ugf_a find phase_a at=ugf_a
meas ac phase_ugf_b find phase_b at=ugf_b
meas ac dc_gain_a find mag_a at=100k
meas ac dc_gain_b find mag_b at=100k
let pm_a = 180 + phase_ugf_a
let pm_b = 180 + phase_ugf_b
let pm = pm_a
if pm_b < pm_a
  let pm = pm_b
end
let ugf = ugf_a/1e6
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
let ugf_b_mhz = ugf_b/1e6
echo "ugf_b_mhz = $&ugf_b_mhz"
echo "loop_gain_db = $&dc_gain_a"
.endc
.end
