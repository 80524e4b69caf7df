* trim.sp : capacitance of the trim banks at every code

* ==============================================================================
* trim.sp : capacitance of the trim banks at every code
* ==============================================================================

.include ../build/netlist/bpf_cap.spice
.include ../build/netlist/bpf_capf.spice
.include ../build/netlist/bpf_capm.spice
.include ../build/netlist/bpf_gm.spice
.include ../build/netlist/bpf_cmfb.spice
.include ../build/netlist/bpf_clamp.spice
.include ../build/netlist/bpf_buf.spice
.include ../spice/bpf_nodes.spice

.param iref=5u
.param cdummy=40e-6

* ------------------------------------------------------------------------------
* Supplies, node common mode, tail bias
* ------------------------------------------------------------------------------

vsup   vdda  0     {vdd}
vcmref vcm   0     {vdd-0.25}

* Capacitor corner of the run, read back for the corner share below
vcarea carea 0     {cap_carea*1e15}
vcpara cpara 0     {cap_cpara}
iref   vdda  nb    {iref}
xmref  nb    nb    0     0     sg13_lv_nmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Trim lines, driven to a rail by the control loop
* ------------------------------------------------------------------------------

vt0    t0    0     0
vt1    t1    0     0
vt2    t2    0     0
vt3    t3    0     0
vb0    t0b   0     {vdd}
vb1    t1b   0     {vdd}
vb2    t2b   0     {vdd}
vb3    t3b   0     {vdd}

* ------------------------------------------------------------------------------
* Four grounded units, fixed plates on, node held at its common mode
* ------------------------------------------------------------------------------

vga    ga    0     {vdd-0.25} ac 1
xg1    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg2    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg3    ga    t0 t1 t2 t3 0 ga 0  bpf_cap
xg4    ga    t0 t1 t2 t3 0 ga 0  bpf_cap

* ------------------------------------------------------------------------------
* Four floating units, driven from a and from b in turn
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Four MOS trim units of middle size
* ------------------------------------------------------------------------------

vma    ma    0     {vdd-0.25} ac 1
xcm1   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm2   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm3   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2
xcm4   ma    t0 t1 t2 t3 0 bpf_capm cside=2 wcap=2

* ------------------------------------------------------------------------------
* Every V and U node with its cells, banks, clamp and wire load
* ------------------------------------------------------------------------------

* Each node is alone, its neighbours held at vcm, so the test current sees the
* node's whole capacitance, the untrimmed cell parasitics included.
vbgref vbg   0     {vdd-0.1}
xv1    v1p v1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v1
xu1    u1p u1n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u1
xv2    v2p v2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v2
xu2    u2p u2n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u2
xv3    v3p v3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_v3
xu3    u3p u3n t0 t1 t2 t3 t0b t1b t2b t3b nb vcm vbg vdda 0 bpf_node_u3

* Differential test current into each node, +1 A into p and -1 A into n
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

.control
set num_threads=1
save vga#branch vfa#branch vfb#branch vrb#branch vma#branch vdda carea cpara v1p v1n u1p u1n v2p v2n u2p u2n v3p v3n u3p u3n

* ==============================================================================
* All 16 codes at 265 MHz
* ==============================================================================

* Vectors live in the const plot, because every ac run opens a plot of its own.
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

* ==============================================================================
* Span, step and bit Q
* ==============================================================================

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

* Whole nodes: the narrowest span and the largest step of the six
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

* Q of each bit from the admittance it adds to code 0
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

* The MOS unit has no fixed part, so only its evenness counts: R of a perfect bank is 7.5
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

* ==============================================================================
* Share of each node that follows the capacitor corner
* ==============================================================================

* cap_carea and cap_cpara are raised by 10 % and codes 0 and 15 are run again.
* What does not grow is the node's untrimmed share p (cell, loop, clamp and switch
* capacitance and the plates' edge term), which holds still while cap_cmim moves
* over corners. reset drops the trim lines back to code 0.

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

* p, R = span over largest step, f = (C15 - C0) over the mid-range capacitance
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

* A missing run or a non-positive figure leaves the figures unprinted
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

.end
