# ==============================================================================
# gm.tcl : the transconductor unit bpf_gm (sourced by bpf_pair.tcl)
# ==============================================================================
# Rows from the bottom: vssa rail (substrate ties); the tail XM0; the cascodes XM3,
# XM4 either side of the input pair, with a dummy at each end of the pair; the
# loads XM5, XM6 in an n-well under the vdda rail (n-well ties); the port lines.
#
# The input pair is one row of four fingers, ABBA about a shared tail:
#   d1 | inp | tail | inn | d2 | inn | tail | inp | d1
# so XM1 (inp, d1) and XM2 (inn, d2) have one centroid. The dummies have their
# own diffusion, with gate, source and drain on vssa.
#
# Layers: Metal1 and Metal2 inside the rows, Metal3 risers between the rows,
# Metal4 port lines across the cell (units abut), Metal1 rails.

namespace eval bpf {}

proc bpf::gm {name devs} {
    bpf::newcell $name
    foreach n {XM0 XM1 XM2 XM3 XM4 XM5 XM6} {
        set p [lindex [bpf::device $devs $n] 3]
        set ng [bpf::val [dict get $p ng]]
        set sz($n) [list [expr {[bpf::val [dict get $p w]] / $ng}] [bpf::val [dict get $p l]] $ng]
    }
    if {[lindex $sz(XM1) 2] != 2 || [lindex $sz(XM2) 2] != 2} { error "$name: the ABBA pair wants two fingers for XM1 and XM2" }
    if {$sz(XM1) ne $sz(XM2) || $sz(XM3) ne $sz(XM4) || $sz(XM5) ne $sz(XM6)} { error "$name: the halves differ in size" }
    lassign $sz(XM1) wp lp
    lassign $sz(XM3) wc lc ngc
    lassign $sz(XM5) wl ll ngl
    lassign $sz(XM0) wt lt ngt

    # --- widths: the load row is the widest
    set dl [bpf::mosdev pmos $wl $ll $ngl]
    set lw [expr {[lindex [dict get $dl bb] 2] - [lindex [dict get $dl bb] 0]}]
    set dt [bpf::mosdev nmos $wt $lt $ngt]
    set tw [expr {[lindex [dict get $dt bb] 2] - [lindex [dict get $dt bb] 0]}]
    set W [bpf::q [expr {max(2 * $lw + 1.0, $tw + 2.0, 16.0)}]]
    set cx [expr {$W / 2.}]

    # --- vssa rail and the tail
    set yr 0.3
    bpf::ptap 0 $W $yr
    bpf::R m1 0 [expr {$yr - 0.25}] $W [expr {$yr + 0.25}]
    set y1 [expr {0.8 + $wt / 2.}]
    set tail [bpf::mos nmos $wt $lt $ngt $cx $y1 nob 1 yb $yr]

    # --- the pair row
    set hp [expr {$wp / 2.}]
    set hc [expr {$wc / 2.}]
    set y2 [bpf::q [expr {[dict get $tail yg] + 0.08 + 0.3 + 0.13 + 0.38 + max($hp, $hc)}]]
    set pair [bpf::mos nmos $wp $lp 4 $cx $y2 noa 1 nog 1]
    set s [dict get $pair xs]; set g [dict get $pair gx]; set yg2 [dict get $pair yg]
    set pd [bpf::mosdev nmos $wp $lp 4]
    set pairhalf [lindex [dict get $pd bb] 2]
    set dd [bpf::mosdev nmos $wp $lp 1]
    set dhalf [lindex [dict get $dd bb] 2]
    set xD [bpf::q [expr {$pairhalf + 0.35 + $dhalf}]]
    set cd [bpf::mosdev nmos $wc $lc $ngc]
    set chalf [lindex [dict get $cd bb] 2]
    set xC [bpf::q [expr {$xD + $dhalf + 0.45 + $chalf}]]
    set dum {}
    foreach side {-1 1} {
        set d [bpf::mos nmos $wp $lp 1 [expr {$cx + $side * $xD}] $y2 noa 1]
        lassign [dict get $d xs] a b
        set top [expr {[dict get $d yg]}]
        foreach x [list $a $b] { bpf::R m1 [expr {$x - 0.13}] [dict get $d by] [expr {$x + 0.13}] $top }
        bpf::R m1 [expr {$a - 0.13}] [expr {[dict get $d by] - 0.13}] [expr {$b + 0.13}] [expr {[dict get $d by] + 0.13}]
        lappend dum $d
    }
    set casc {}
    foreach side {-1 1} { lappend casc [bpf::mos nmos $wc $lc $ngc [expr {$cx + $side * $xC}] $y2] }
    # d1: stripes 0 and 4 and the left cascode's A bar, on Metal2 at mid-row
    bpf::via 1 [lindex $s 0] $y2 h
    bpf::via 1 [lindex $s 4] $y2 h
    bpf::R m2 [expr {[dict get [lindex $casc 0] x2] - 0.1}] [expr {$y2 - 0.105}] [expr {[lindex $s 4] + 0.145}] [expr {$y2 + 0.105}]
    # d2: stripe 2 to the right cascode's first A stripe, on Metal2 above d1. A half
    # cell's diffusion is too short for the line under d1, where the tail's via pads sit.
    set yd2 [expr {$y2 + 0.45}]
    bpf::via 1 [lindex $s 2] $yd2 h
    set cR [lindex $casc 1]
    bpf::via 1 [dict get $cR x1] $yd2 h
    bpf::R m2 [expr {[lindex $s 2] - 0.145}] [expr {$yd2 - 0.105}] [expr {[dict get $cR x1] + 0.145}] [expr {$yd2 + 0.105}]
    # Gates: inn on the middle two, inp on the outer two, bridged in Metal2 above
    set pw [dict get $pair pw]
    bpf::R m1 [expr {[lindex $g 1] - $pw / 2}] [expr {$yg2 - 0.08}] [expr {[lindex $g 2] + $pw / 2}] [expr {$yg2 + 0.08}]
    set yinp [expr {$yg2 + 1.0}]
    set xinp [expr {$cx - $pairhalf - 0.15}]
    foreach k {0 3} {
        set x [lindex $g $k]
        bpf::R m1 [expr {$x - 0.13}] [expr {$yg2 - 0.08}] [expr {$x + 0.13}] [expr {$yinp + 0.145}]
        bpf::via 1 $x $yinp h
    }
    bpf::R m2 [expr {$xinp - 0.145}] [expr {$yinp - 0.105}] [expr {[lindex $g 3] + 0.145}] [expr {$yinp + 0.105}]

    # --- the load row in its n-well
    set hl [expr {$wl / 2.}]
    set y3 [bpf::q [expr {$yinp + 0.4 + 0.13 + 0.38 + $hl}]]
    set xL [bpf::q [expr {$lw / 2. + 0.25}]]
    set loads {}
    foreach side {-1 1} { lappend loads [bpf::mos pmos $wl $ll $ngl [expr {$cx + $side * $xL}] $y3] }
    set yg3 [dict get [lindex $loads 0] yg]
    set yv [bpf::q [expr {$yg3 + 0.08 + 0.55}]]
    bpf::R nwell 0 [expr {$y3 - $hl - 0.55}] $W [expr {$yv + 0.6}]
    bpf::ntap 0.3 [expr {$W - 0.3}] $yv
    bpf::R m1 0 [expr {$yv - 0.25}] $W [expr {$yv + 0.25}]
    # cmg: one gate bar over both loads
    bpf::R m1 [lindex [dict get [lindex $loads 0] gx] 0] [expr {$yg3 - 0.08}] [lindex [dict get [lindex $loads 1] gx] end] [expr {$yg3 + 0.08}]
    # vdda: the loads' A bars (sources) up to the rail at their outer A stripes;
    # with an odd finger count the last stripe is a drain
    # A stripe next to a cascode gate's stack to the rail shares that stack's via.
    foreach d $loads side {-1 1} {
        set xs [dict get $d xs]
        set last [expr {[llength $xs] % 2 ? [llength $xs] - 1 : [llength $xs] - 2}]
        set xg [expr {$cx + $side * ($xC - $chalf - 0.05)}]
        foreach x [list [lindex $xs 0] [lindex $xs $last]] {
            bpf::V m2 $x $y3 $yv 0.21
            if {abs($x - $xg) < 0.5} {
                bpf::R m2 [expr {min($x, $xg) - 0.105}] [expr {$yv - 0.105}] [expr {max($x, $xg) + 0.105}] [expr {$yv + 0.105}]
            } else { bpf::via 1 $x $yv v }
        }
    }

    # --- port lines
    # the two sides of each port pair have a quiet line between them or a wide gap
    set ports {outn cmg outp inn nb inp}
    set yb0 [expr {$yv + 0.9}]
    set offs {0 0.6 1.2 2.1 2.7 3.3}
    foreach n $ports off $offs {
        set ybus($n) [expr {$yb0 + $off}]
        bpf::H m4 $ybus($n) 0 $W 0.3
        bpf::pin $n m4 0.4 $ybus($n)
    }
    set H [bpf::q [expr {$yb0 + [lindex $offs end] + 0.45}]]

    # --- risers (Metal3)
    # tail: the tail's A bar up to the pair's B bar
    set yb2 [dict get $pair by]
    bpf::stack 2 3 $cx $y1 v
    bpf::V m3 $cx $y1 [expr {$yb2 + 0.45}] 0.2
    bpf::stack 1 3 $cx $yb2 v
    # dummies: from the vssa rail to their rings
    foreach d $dum {
        set x [expr {[dict get $d x1] < $cx ? [dict get $d x1] : [dict get $d x2]}]
        bpf::stack 1 3 $x $yr v
        bpf::V m3 $x $yr [expr {[dict get $d by] + 0.45}] 0.2
        bpf::stack 1 3 $x [dict get $d by] v
    }
    # nb: from the tail's gate bar
    set xnb [expr {$cx + $xC + $chalf + 0.6}]
    set ygt [dict get $tail yg]
    bpf::R m1 [lindex [dict get $tail gx] end] [expr {$ygt - 0.08}] [expr {$xnb + 0.145}] [expr {$ygt + 0.08}]
    bpf::stack 1 3 $xnb [dict get $tail yg] v h
    bpf::V m3 $xnb [dict get $tail yg] $ybus(nb) 0.2
    bpf::via 3 $xnb $ybus(nb) v
    # inn and inp
    bpf::stack 1 3 $cx $yg2 v h
    bpf::V m3 $cx $yg2 $ybus(inn) 0.2
    bpf::via 3 $cx $ybus(inn) v
    bpf::via 2 $xinp $yinp v
    bpf::V m3 $xinp $yinp $ybus(inp) 0.2
    bpf::via 3 $xinp $ybus(inp) v
    # outn, outp: cascode B bar (drain) to the load's B bar, and on to the port line
    foreach c $casc d $loads n {outn outp} side {-1 1} {
        set x [expr {$cx + $side * ($xC + $chalf + 0.05)}]
        set bx [lindex [dict get $c xs] 1]
        bpf::R m1 [expr {min($x, $bx) - 0.145}] [expr {[dict get $c by] - 0.13}] [expr {max($x, $bx) + 0.145}] [expr {[dict get $c by] + 0.13}]
        bpf::stack 1 3 $x [dict get $c by] v
        bpf::stack 1 3 $x [dict get $d by] v
        # an odd finger count leaves the left load's drain bar short of the riser
        set lx [dict get $d xs]
        set lb [lindex $lx [expr {[llength $lx] % 2 ? [llength $lx] - 2 : [llength $lx] - 1}]]
        bpf::R m1 [expr {min($x, [lindex $lx 1]) - 0.145}] [expr {[dict get $d by] - 0.13}] [expr {max($x, $lb) + 0.145}] [expr {[dict get $d by] + 0.13}]
        bpf::V m3 $x [dict get $c by] $ybus($n) 0.2
        bpf::via 3 $x $ybus($n) v
    }
    # cascode gates to vdda
    foreach c $casc side {-1 1} {
        set x [expr {$cx + $side * ($xC - $chalf - 0.05)}]
        set gx [dict get $c gx]
        bpf::R m1 [expr {min($x, [lindex $gx 0]) - 0.145}] [expr {[dict get $c yg] - 0.08}] [expr {max($x, [lindex $gx end]) + 0.145}] [expr {[dict get $c yg] + 0.08}]
        bpf::stack 1 3 $x [dict get $c yg] v h
        bpf::V m3 $x [dict get $c yg] [expr {$yv + 0.45}] 0.2
        bpf::stack 1 3 $x $yv v
    }
    # cmg
    set xcm [expr {$cx + $xL + 0.3 * $lw}]
    bpf::stack 1 3 $xcm $yg3 v h
    bpf::V m3 $xcm $yg3 $ybus(cmg) 0.2
    bpf::via 3 $xcm $ybus(cmg) v

    bpf::pin vssa m1 0.4 [expr {$yr + 0.17}]
    bpf::pin vdda m1 0.4 [expr {$yv + 0.17}]
    set buses {}
    foreach n $ports { lappend buses $n $ybus($n) }
    return [dict create W $W H $H buses $buses rails [list vssa $yr vdda $yv]]
}
