* trim.sp : capacitance of the trim banks at every code

* ==============================================================================
* trim.sp : capacitance of the trim banks at every code
* ==============================================================================

.include ../build/netlist/bpf_cap.spice
.include ../build/netlist/bpf_capf.spice
.include ../build/netlist/bpf_gm.spice

.param iref=5u
.param cdummy=40e-6

* ------------------------------------------------------------------------------
* Supplies, node common mode, tail bias
* ------------------------------------------------------------------------------

vsup   vdda  0     {vdd}
vcmref vcm   0     {vdd-0.25}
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
xg1    ga    t0 t1 t2 t3 0 ga    bpf_cap
xg2    ga    t0 t1 t2 t3 0 ga    bpf_cap
xg3    ga    t0 t1 t2 t3 0 ga    bpf_cap
xg4    ga    t0 t1 t2 t3 0 ga    bpf_cap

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
* Node u2 as synthesised: 24 bank units a side, 12 with the fixed plate off
* ------------------------------------------------------------------------------

* Cells driving u2 (gm_a2 10, gm_x12 1, gm_x32 4 units) with inputs at the
* common mode. Their cmo and cmg lines are tied, so the node has one CM loop.
xo1    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo2    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo3    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo4    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo5    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo6    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo7    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo8    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo9    vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo10   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo11   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo12   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo13   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo14   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm
xo15   vcm vcm up un ucm ucm nb vcm vdda 0 bpf_gm

* Cells reading u2 (gm_b2, 6 units) into a dummy v2 with its own CM loop
xi1    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xi2    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xi3    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xi4    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xi5    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xi6    up un dp dn dcm dcm nb vcm vdda 0 bpf_gm
xdp    dp    0     cap_cmim w={cdummy} l={cdummy} m=1
xdn    dn    0     cap_cmim w={cdummy} l={cdummy} m=1

* Wire load 10 fF plus 1.5 fF a pin (21 pins), and a bpf_clamp's 10 fF off
* capacitance, as estimates until the clamp is drawn
xwp    up    0     cparasitic c=51.5f
xwn    un    0     cparasitic c=51.5f

xup1   up t0 t1 t2 t3 0 up bpf_cap
xup2   up t0 t1 t2 t3 0 up bpf_cap
xup3   up t0 t1 t2 t3 0 up bpf_cap
xup4   up t0 t1 t2 t3 0 up bpf_cap
xup5   up t0 t1 t2 t3 0 up bpf_cap
xup6   up t0 t1 t2 t3 0 up bpf_cap
xup7   up t0 t1 t2 t3 0 up bpf_cap
xup8   up t0 t1 t2 t3 0 up bpf_cap
xup9   up t0 t1 t2 t3 0 up bpf_cap
xup10  up t0 t1 t2 t3 0 up bpf_cap
xup11  up t0 t1 t2 t3 0 up bpf_cap
xup12  up t0 t1 t2 t3 0 up bpf_cap
xup13  up t0 t1 t2 t3 0 0  bpf_cap
xup14  up t0 t1 t2 t3 0 0  bpf_cap
xup15  up t0 t1 t2 t3 0 0  bpf_cap
xup16  up t0 t1 t2 t3 0 0  bpf_cap
xup17  up t0 t1 t2 t3 0 0  bpf_cap
xup18  up t0 t1 t2 t3 0 0  bpf_cap
xup19  up t0 t1 t2 t3 0 0  bpf_cap
xup20  up t0 t1 t2 t3 0 0  bpf_cap
xup21  up t0 t1 t2 t3 0 0  bpf_cap
xup22  up t0 t1 t2 t3 0 0  bpf_cap
xup23  up t0 t1 t2 t3 0 0  bpf_cap
xup24  up t0 t1 t2 t3 0 0  bpf_cap

xun1   un t0 t1 t2 t3 0 un bpf_cap
xun2   un t0 t1 t2 t3 0 un bpf_cap
xun3   un t0 t1 t2 t3 0 un bpf_cap
xun4   un t0 t1 t2 t3 0 un bpf_cap
xun5   un t0 t1 t2 t3 0 un bpf_cap
xun6   un t0 t1 t2 t3 0 un bpf_cap
xun7   un t0 t1 t2 t3 0 un bpf_cap
xun8   un t0 t1 t2 t3 0 un bpf_cap
xun9   un t0 t1 t2 t3 0 un bpf_cap
xun10  un t0 t1 t2 t3 0 un bpf_cap
xun11  un t0 t1 t2 t3 0 un bpf_cap
xun12  un t0 t1 t2 t3 0 un bpf_cap
xun13  un t0 t1 t2 t3 0 0  bpf_cap
xun14  un t0 t1 t2 t3 0 0  bpf_cap
xun15  un t0 t1 t2 t3 0 0  bpf_cap
xun16  un t0 t1 t2 t3 0 0  bpf_cap
xun17  un t0 t1 t2 t3 0 0  bpf_cap
xun18  un t0 t1 t2 t3 0 0  bpf_cap
xun19  un t0 t1 t2 t3 0 0  bpf_cap
xun20  un t0 t1 t2 t3 0 0  bpf_cap
xun21  un t0 t1 t2 t3 0 0  bpf_cap
xun22  un t0 t1 t2 t3 0 0  bpf_cap
xun23  un t0 t1 t2 t3 0 0  bpf_cap
xun24  un t0 t1 t2 t3 0 0  bpf_cap

* Differential test current, +1 A into up and -1 A into un
iup    0     up    dc 0 ac 1
iun    0     un    dc 0 ac 1 180

.control
set num_threads=1
save vga#branch vfa#branch vfb#branch vrb#branch up un vdda

* ==============================================================================
* All 16 codes at 265 MHz
* ==============================================================================

* Vectors live in the const plot, because every ac run opens a plot of its own.
op
let supply = v(vdda)
setplot const
let vlevel = op1.supply
let w = 2 * pi * 265e6
let cg = vector(16)
let cf = vector(16)
let cfa = vector(16)
let cfb = vector(16)
let cn = vector(16)
let gg = vector(16)
let gf = vector(16)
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
  let const.cfa[code] = imag(-vfa#branch) / w - const.cf[code]
  let const.cfb[code] = imag(-vrb#branch) / w - const.cf[code]
  let const.cn[code] = imag(2 / (v(up) - v(un))) / w
  let const.code = code + 1
end
setplot const

* ==============================================================================
* Span, step and bit Q
* ==============================================================================

let mg = (cg[0] + cg[15]) / 2
let mf = (cf[0] + cf[15]) / 2
let mn = (cn[0] + cn[15]) / 2
let span_cap = (cg[15] - cg[0]) / (cg[15] + cg[0]) * 100
let span_capf = (cf[15] - cf[0]) / (cf[15] + cf[0]) * 100
let span_node = (cn[15] - cn[0]) / (cn[15] + cn[0]) * 100
let step_cap = 0
let step_capf = 0
let step_node = 0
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
  let s = abs(cn[k + 1] - cn[k]) / mn * 100
  if s > step_node
    let step_node = s
  end
  let k = k + 1
end

* Q of each bit from the admittance it adds to code 0
let q_cap = 1e9
let q_capf = 1e9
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
  let k = 2 * k
end
let q_min = q_cap
if q_capf < q_min
  let q_min = q_capf
end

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

* A missing run or a non-positive figure leaves the figures unprinted
let sane = 0
if runs = 16
  let sane = 1
end
if cg[0] <= 0
  let sane = 0
end
if cf[0] <= 0
  let sane = 0
end
if cn[0] <= 0
  let sane = 0
end
if q_min <= 0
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
  echo "q_min = $&q_min"
  let cap_mid_ff = mg / 4 * 1e15
  let capf_mid_ff = mf / 4 * 1e15
  let node_mid_ff = mn * 1e15
  let capf_a_ground_ff = cfa[15] / 4 * 1e15
  let capf_b0_ground_ff = cfb[0] / 4 * 1e15
  let capf_b15_ground_ff = cfb[15] / 4 * 1e15
  echo "cap_mid_ff = $&cap_mid_ff"
  echo "capf_mid_ff = $&capf_mid_ff"
  echo "node_mid_ff = $&node_mid_ff"
  echo "capf_a_ground_ff = $&capf_a_ground_ff"
  echo "capf_b0_ground_ff = $&capf_b0_ground_ff"
  echo "capf_b15_ground_ff = $&capf_b15_ground_ff"
  let cg_ff = cg / 4 * 1e15
  let cf_ff = cf / 4 * 1e15
  let cn_ff = cn * 1e15
  print cg_ff cf_ff cn_ff
else
  echo "trim bench error: a sweep is missing or a capacitance or Q came out non-positive"
end
.endc

.end
