* lead.sp : lag of a filter node with and without the tracking lead

* ==============================================================================
* lead.sp : lag of a filter node with and without the tracking lead
* ==============================================================================

.include ../build/netlist/bpf_gm.spice
.include ../build/netlist/bpf_cmfb.spice
.include ../build/netlist/bpf_lead.spice
.include ../build/netlist/bpf_cap.spice
.include ../build/netlist/bpf_bias.spice

.param aci=0 acph=0
.param lead_w=4.4u lead_l=1u
.param cplate=6.71e-6

* Trim code of each corner, as in the ac bench
.param code = {corner_id == 1 ? 2 : corner_id == 2 ? 10 : 6}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ------------------------------------------------------------------------------
* Supplies, bias, trim lines
* ------------------------------------------------------------------------------

vsup   vdda  0     {vdd}
ven_b  en_b  0     {vdd}
ven_c  en_c  0     {vdd}
vt0    t0    0     {vdd*bit0}
vt1    t1    0     {vdd*bit1}
vt2    t2    0     {vdd*bit2}
vt3    t3    0     {vdd*bit3}

xbias  en_b  en_c  nb    vcm   vbg   vcmi  vdda  0     bpf_bias

* ------------------------------------------------------------------------------
* Node with the lead: one unit, its loop, three bank units a side
* ------------------------------------------------------------------------------

* The bank units keep their switched bits; their fixed plates are drawn here so
* that each bottom plate can return through its own bpf_lead.
xla    ip    in    lp    ln    lcm   nb    vdda  0     bpf_gm
xlacm  lp    ln    lcm   nb    vcm   vdda  0     bpf_cmfb units=1
xlbp1  lp    t0 t1 t2 t3 0 0 0 bpf_cap
xlbp2  lp    t0 t1 t2 t3 0 0 0 bpf_cap
xlbp3  lp    t0 t1 t2 t3 0 0 0 bpf_cap
xlbn1  ln    t0 t1 t2 t3 0 0 0 bpf_cap
xlbn2  ln    t0 t1 t2 t3 0 0 0 bpf_cap
xlbn3  ln    t0 t1 t2 t3 0 0 0 bpf_cap
xlfp1  lp    lbp1  cap_cmim w={cplate} l={cplate} m=1
xlfp2  lp    lbp2  cap_cmim w={cplate} l={cplate} m=1
xlfp3  lp    lbp3  cap_cmim w={cplate} l={cplate} m=1
xlfn1  ln    lbn1  cap_cmim w={cplate} l={cplate} m=1
xlfn2  ln    lbn2  cap_cmim w={cplate} l={cplate} m=1
xlfn3  ln    lbn3  cap_cmim w={cplate} l={cplate} m=1
xrp1   lbp1  vdda  0     bpf_lead width={lead_w} length={lead_l}
xrp2   lbp2  vdda  0     bpf_lead width={lead_w} length={lead_l}
xrp3   lbp3  vdda  0     bpf_lead width={lead_w} length={lead_l}
xrn1   lbn1  vdda  0     bpf_lead width={lead_w} length={lead_l}
xrn2   lbn2  vdda  0     bpf_lead width={lead_w} length={lead_l}
xrn3   lbn3  vdda  0     bpf_lead width={lead_w} length={lead_l}
xlwp   lp    0     cparasitic c=13f
xlwn   ln    0     cparasitic c=13f

* ------------------------------------------------------------------------------
* The same node without the lead, fixed plates straight on vssa
* ------------------------------------------------------------------------------

xna    ip    in    np    nn    ncm   nb    vdda  0     bpf_gm
xnacm  np    nn    ncm   nb    vcm   vdda  0     bpf_cmfb units=1
xnbp1  np    t0 t1 t2 t3 0 np 0 bpf_cap
xnbp2  np    t0 t1 t2 t3 0 np 0 bpf_cap
xnbp3  np    t0 t1 t2 t3 0 np 0 bpf_cap
xnbn1  nn    t0 t1 t2 t3 0 nn 0 bpf_cap
xnbn2  nn    t0 t1 t2 t3 0 nn 0 bpf_cap
xnbn3  nn    t0 t1 t2 t3 0 nn 0 bpf_cap
xnwp   np    0     cparasitic c=13f
xnwn   nn    0     cparasitic c=13f

* One fixed plate alone, for its capacitance
xfix   fix   0     cap_cmim w={cplate} l={cplate} m=1
vfix   fix   0     ac {aci}

vip    ip    vcm   0     ac {aci}
vin    in    vcm   0     ac {aci} 180

* ------------------------------------------------------------------------------
* Unit with its outputs held at vcm, for the phase of G
* ------------------------------------------------------------------------------

* The outputs go to a bench copy of vcm, so their current does not load the bias block
ehold  vhold 0     vcm   0     1
xph    hp    hn    houtp houtn hcm   nb    vdda  0     bpf_gm
xphcm  houtp houtn hcm   nb    vcm   vdda  0     bpf_cmfb units=1
vhip   hp    vcm   0     ac {acph}
vhin   hn    vcm   0     ac {acph} 180
vhop   houtp vhold 0
vhon   houtn vhold 0

.control
set num_threads=1

* ==============================================================================
* Lead resistance at the operating point
* ==============================================================================

op
let lead_r = 1/@n.xrp1.xm1.nsg13_lv_nmos[gds]
echo "lead_r_ohm = $&lead_r"
let nb_v = v(nb)
echo "nb_v = $&nb_v"

* ==============================================================================
* Integrator phase at 265 MHz, both nodes, and the phase of G
* ==============================================================================

alterparam aci=0.5
alterparam acph=0.5
reset
ac lin 1 265meg 265meg
let node_lead = 180/pi*cph(v(lp) - v(ln))
let node_plain = 180/pi*cph(v(np) - v(nn))
let lag_lead = -(node_lead + 90)
let lag_plain = -(node_plain + 90)
let g_phase = 180/pi*cph(i(vhop) - i(vhon))
let lead = lag_plain - lag_lead
let net_lag = -g_phase - lead
echo "node_lag_plain_deg = $&lag_plain"
echo "node_lag_lead_deg = $&lag_lead"
echo "gm_phase_deg = $&g_phase"
echo "lead_deg = $&lead"
echo "net_lag_deg = $&net_lag"
let c_node = mag(i(vhop) - i(vhon))/(2*pi*265e6*mag(v(np) - v(nn)))*1e15
let c_fixed = 3*mag(i(vfix))/(2*pi*265e6*0.5)*1e15
let share = c_fixed/c_node
echo "node_c_ff = $&c_node"
echo "fixed_c_ff = $&c_fixed"
echo "fixed_share = $&share"
.endc
.end
