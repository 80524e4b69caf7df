* cmfb.sp : common-mode loop margin of every filter node

* ==============================================================================
* cmfb.sp : common-mode loop margin of every filter node
* ==============================================================================

.include ../build/netlist/bpf_gm.spice
.include ../build/netlist/bpf_cmfb.spice
.include ../build/netlist/bpf_bias.spice
.include ../build/netlist/bpf_cap.spice
.include ../build/netlist/bpf_capf.spice
.include ../build/netlist/bpf_clamp.spice
.include ../build/netlist/bpf_buf.spice
.include ../spice/bpf_nodes.spice


* Trim code of each corner, as in the ac bench
.param code = {corner_id == 1 ? 2 : corner_id == 2 ? 10 : 6}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* ------------------------------------------------------------------------------
* Supplies, enables, trim lines
* ------------------------------------------------------------------------------

vsup   vdda  0     {vdd}
ven_b  en_b  0     {vdd}
ven_c  en_c  0     {vdd}
vt0    t0    0     {vdd*bit0}
vt1    t1    0     {vdd*bit1}
vt2    t2    0     {vdd*bit2}
vt3    t3    0     {vdd*bit3}
vb0    t0b   0     {vdd*(1-bit0)}
vb1    t1b   0     {vdd*(1-bit1)}
vb2    t2b   0     {vdd*(1-bit2)}
vb3    t3b   0     {vdd*(1-bit3)}

* ------------------------------------------------------------------------------
* Bias block, shared by every node as in the core
* ------------------------------------------------------------------------------

xbias  en_b  en_c  nb    vcm   vbg   vcmi  vdda  0     bpf_bias

* ------------------------------------------------------------------------------
* Every node with all its cells, loop broken inside the fixture
* ------------------------------------------------------------------------------

xv1    v1p v1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v1
xu1    u1p u1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u1
xv2    v2p v2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v2
xu2    u2p u2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u2
xv3    v3p v3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v3
xu3    u3p u3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u3

* Differential test current for the net node conductance, +ag into p, -ag into n
igv1p  0     v1p   dc 0 ac 0
igv1n  0     v1n   dc 0 ac 0 180
igu1p  0     u1p   dc 0 ac 0
igu1n  0     u1n   dc 0 ac 0 180
igv2p  0     v2p   dc 0 ac 0
igv2n  0     v2n   dc 0 ac 0 180
igu2p  0     u2p   dc 0 ac 0
igu2n  0     u2n   dc 0 ac 0 180
igv3p  0     v3p   dc 0 ac 0
igv3n  0     v3n   dc 0 ac 0 180
igu3p  0     u3p   dc 0 ac 0
igu3n  0     u3n   dc 0 ac 0 180

* ------------------------------------------------------------------------------
* Starting guess for the operating point
* ------------------------------------------------------------------------------

* Six high-impedance nodes, each set only by its own common-mode loop: from zero
* volts Newton fails and source stepping takes a minute an analysis. Outputs near
* vcm and loop gates one PMOS gate-source voltage below the supply let the
* operating point converge directly; ngspice drops the guesses once converged.
.nodeset v(nb)=0.35
+ v(v1p)={vdd-0.25} v(v1n)={vdd-0.25} v(xv1.cm)={vdd-0.48} v(xv1.cmo)={vdd-0.48}
+ v(xv1.dp)={vdd-0.25} v(xv1.dn)={vdd-0.25} v(xv1.dcm)={vdd-0.48}
+ v(u1p)={vdd-0.25} v(u1n)={vdd-0.25} v(xu1.cm)={vdd-0.48} v(xu1.cmo)={vdd-0.48}
+ v(xu1.dp)={vdd-0.25} v(xu1.dn)={vdd-0.25} v(xu1.dcm)={vdd-0.48}
+ v(v2p)={vdd-0.25} v(v2n)={vdd-0.25} v(xv2.cm)={vdd-0.48} v(xv2.cmo)={vdd-0.48}
+ v(xv2.dp)={vdd-0.25} v(xv2.dn)={vdd-0.25} v(xv2.dcm)={vdd-0.48}
+ v(u2p)={vdd-0.25} v(u2n)={vdd-0.25} v(xu2.cm)={vdd-0.48} v(xu2.cmo)={vdd-0.48}
+ v(xu2.dp)={vdd-0.25} v(xu2.dn)={vdd-0.25} v(xu2.dcm)={vdd-0.48}
+ v(v3p)={vdd-0.25} v(v3n)={vdd-0.25} v(xv3.cm)={vdd-0.48} v(xv3.cmo)={vdd-0.48}
+ v(xv3.dp)={vdd-0.25} v(xv3.dn)={vdd-0.25} v(xv3.dcm)={vdd-0.48}
+ v(u3p)={vdd-0.25} v(u3n)={vdd-0.25} v(xu3.cm)={vdd-0.48} v(xu3.cmo)={vdd-0.48}
+ v(xu3.dp)={vdd-0.25} v(xu3.dn)={vdd-0.25} v(xu3.dcm)={vdd-0.48}

* The bias block's own loops need a guess too: the values are its ss_cold
* operating point, close enough at the other corners.
.nodeset v(vcm)={vdd-0.25} v(vcmi)={vdd-0.25} v(vbg)={vdd-0.11}
+ v(xbias.cmt)={vdd-0.008} v(xbias.v2)={vdd-0.253}
+ v(xbias.da)=0.522 v(xbias.db)=0.522 v(xbias.n1)=0.395 v(xbias.nbi)=0.422
+ v(xbias.pg)=0.545 v(xbias.rs)=0.051 v(xbias.sb)=0.360 v(xbias.so)=0.377
+ v(xbias.st)=0.026 v(xbias.ta)=0.271 v(xbias.va)=0.392 v(xbias.vw)=0.357
+ v(xbias.xa)=0.863 v(xbias.xb)=0.862 v(xbias.xd)=0.515 v(xbias.xq)=0.513

.control
set num_threads=1
save v1p v1n u1p u1n v2p v2n u2p u2n v3p v3n u3p u3n
+ nb vcm
+ xv1.cmo xu1.cmo xv2.cmo xu2.cmo xv3.cmo xu3.cmo
+ v.xv1.vinject#branch v.xu1.vinject#branch v.xv2.vinject#branch
+ v.xu2.vinject#branch v.xv3.vinject#branch v.xu3.vinject#branch

* ==============================================================================
* Operating point
* ==============================================================================

op
let cm_worst = 0
foreach node v1 u1 v2 u2 v3 u3
  let cm_now = abs((v({$node}p) + v({$node}n))/2 - v(vcm))*1e3
  if cm_now > cm_worst
    let cm_worst = cm_now
  end
end
echo "cm_error_max_mv = $&cm_worst"

* ==============================================================================
* Net node conductance per side, 1 kHz
* ==============================================================================

* Sources are altered rather than parameters, so that no reset repeats the slow
* operating point of the six nodes.
foreach node v1 u1 v2 u2 v3 u3
  alter @ig{$node}p[acmag] = 1
  alter @ig{$node}n[acmag] = 1
end
ac lin 1 1k 1k
let conductances = vector(6)
let index = 0
foreach node v1 u1 v2 u2 v3 u3
  let g_side = 2/real(v({$node}p) - v({$node}n))*1e6
  let conductances[index] = g_side
  echo "gnode_{$node}_us = $&g_side"
  let index = index + 1
  alter @ig{$node}p[acmag] = 0
  alter @ig{$node}n[acmag] = 0
end
let g_worst = vecmin(conductances)
echo "gnode_min_us = $&g_worst"
setplot const
let margins = vector(6)

* ==============================================================================
* Loop margin of each node, broken alone with the other five closed
* ==============================================================================

* The driver side (cmo) is taken as unilateral; then a voltage-injection and a
* current-injection run give the return ratio exactly as T = (i2 - v1) / (v1 + 1 - i2).
let index = 0
foreach node v1 u1 v2 u2 v3 u3
  alter @v.x{$node}.vinject[acmag] = 1
  ac dec 10 1meg 1g
  set voltage_plot = $curplot
  alter @v.x{$node}.vinject[acmag] = 0
  alter @i.x{$node}.iinject[acmag] = 1
  ac dec 10 1meg 1g
  alter @i.x{$node}.iinject[acmag] = 0
  let loop = (v.x{$node}.vinject#branch - {$voltage_plot}.v(x{$node}.cmo))/({$voltage_plot}.v(x{$node}.cmo) + 1 - v.x{$node}.vinject#branch)
  let loop_mag = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf when loop_mag=0 fall=1
  meas ac phase_ugf find loop_phase at=ugf
  meas ac dc_gain find loop_mag at=1meg
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_{$node}_deg = $&pm"
  echo "ugf_{$node}_mhz = $&ugf_mhz"
  echo "loop_gain_{$node}_db = $&dc_gain"
  let const.margins[const.index] = pm
  let const.index = const.index + 1
end
setplot const
let pm_worst = vecmin(margins)
echo "pm_deg = $&pm_worst"
.endc
.end
