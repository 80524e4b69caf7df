# ==============================================================================
# col.tcl : cells with one device a row and a Metal3 column a net (bpf_cmfb, bpf_clamp)
# ==============================================================================
# The columns stand at the left; every device's gate bar (Metal1), A bar (Metal2)
# and B bar (Metal1) runs left to its net's column and meets it by a via stack.
# NMOS rows sit over the vssa rail with substrate-tie rows between them, PMOS rows
# in one n-well under the vdda rail. Port nets end on Metal4 lines across the cell.

namespace eval bpf {}

# rows: {type wf l nf netA netG netB} for a device, or {ptap} for a tie row.
# buses: port nets with a Metal4 line, from the bottom up. Returns the cell's facts.
proc bpf::colcell {name rows buses {mims {}}} {
    bpf::newcell $name
    # --- columns
    set nets {}
    foreach r $rows { if {[lindex $r 0] ne "ptap"} { foreach n [lrange $r 4 6] { if {$n ni $nets} { lappend nets $n } } } }
    foreach n {vssa vdda} { if {$n ni $nets} { lappend nets $n } }
    set order {}
    foreach n $buses { if {$n in $nets} { lappend order $n } }
    foreach n $nets { if {$n ni $order} { lappend order $n } }
    set k 0
    foreach n $order { set col($n) [expr {0.6 + 0.8 * $k}]; incr k }
    set x0 [expr {0.6 + 0.8 * $k + 0.3}]
    # --- widths
    set W [expr {$x0 + 1.0}]
    foreach r $rows {
        if {[lindex $r 0] eq "ptap"} continue
        lassign $r type wf l nf
        set bb [dict get [bpf::mosdev $type $wf $l $nf] bb]
        set W [expr {max($W, $x0 + [lindex $bb 2] - [lindex $bb 0] + 0.6)}]
    }
    if {[llength $mims]} {
        set wm 0
        foreach c $mims { set wm [expr {max($wm, [lindex $c 2])}] }
        set W [expr {max($W, [llength $mims] * $wm + ([llength $mims] - 1) * 1.4 + 2 * (0.7 + 0.45 + 1.2 + 0.9))}]
    }
    set W [bpf::q $W]
    # --- vssa rail
    set yr 0.3
    bpf::ptap 0 $W $yr
    bpf::R m1 0 [expr {$yr - 0.25}] $W [expr {$yr + 0.25}]
    set span(vssa) [list [expr {$yr + 0.45}]]
    bpf::stack 1 3 $col(vssa) $yr v h
    set top [expr {$yr + 0.6}]
    set stacks {}
    set prev nmos
    set nwell ""
    foreach r $rows {
        if {[lindex $r 0] eq "ptap"} {
            set y [expr {$top + 0.5}]
            bpf::ptap $x0 [expr {$W - 0.3}] $y
            bpf::R m1 [expr {$col(vssa) - 0.145}] [expr {$y - 0.2}] [expr {$W - 0.3}] [expr {$y + 0.2}]
            bpf::stack 1 3 $col(vssa) $y v h
            lappend span(vssa) [expr {$y + 0.45}]
            set top [expr {$y + 0.6}]
            continue
        }
        lassign $r type wf l nf nA nG nB
        set d [bpf::mosdev $type $wf $l $nf]
        set bb [dict get $d bb]
        set half [dict get $d half]
        set gup [expr {[dict get $d yg] - [dict get $d yc]}]
        if {$type eq "pmos" && $prev eq "nmos"} {
            set top [expr {$top + 0.9}]
            set nwell [expr {$top - 0.1}]
        }
        set prev $type
        set yd [bpf::q [expr {$top + 0.25 + 0.6 + ($half < 0.16 ? 0.5 : 0.38) + $half}]]
        set x [expr {$x0 - [lindex $bb 0]}]
        set m [bpf::mos $type $wf $l $nf $x $yd]
        set yg [dict get $m yg]; set by [dict get $m by]
        # gate bar to its column, up the column by a Metal1 stub clear of the A bar, and into it
        set ygv [expr {$yg + 0.25}]
        bpf::R m1 [expr {$col($nG) - 0.145}] [expr {$yg - 0.08}] [lindex [dict get $m gx] 0] [expr {$yg + 0.08}]
        bpf::R m1 [expr {$col($nG) - 0.145}] [expr {$yg - 0.08}] [expr {$col($nG) + 0.145}] [expr {$ygv + 0.105}]
        bpf::stack 1 3 $col($nG) $ygv v h
        lappend span($nG) [expr {$ygv + 0.45}]
        # A bar to its column
        bpf::R m2 [expr {$col($nA) - 0.145}] [expr {$yd - 0.105}] [dict get $m x1] [expr {$yd + 0.105}]
        bpf::via 2 $col($nA) $yd v
        lappend span($nA) $yd
        # B bar to its column, and down into it
        if {[llength [dict get $m xs]] > 1} {
            bpf::R m1 [expr {$col($nB) - 0.145}] [expr {$by - 0.13}] [lindex [dict get $m xs] 1] [expr {$by + 0.13}]
        }
        bpf::stack 1 3 $col($nB) [expr {$by - 0.45}] v
        bpf::R m1 [expr {$col($nB) - 0.145}] [expr {$by - 0.45 - 0.105}] [expr {$col($nB) + 0.145}] $by
        lappend span($nB) [expr {$by - 0.45}] $by
        set top [expr {$ygv + 0.45 + 0.145}]
    }
    # --- vdda rail over the n-well
    set yv [expr {$top + 0.45}]
    if {$nwell ne ""} {
        bpf::R nwell 0 $nwell $W [expr {$yv + 0.6}]
        bpf::ntap 0.3 [expr {$W - 0.3}] $yv
    }
    bpf::R m1 0 [expr {$yv - 0.25}] $W [expr {$yv + 0.25}]
    bpf::stack 1 3 $col(vdda) $yv v h
    lappend span(vdda) [expr {$yv + 0.45}]
    # --- port lines
    set yb0 [expr {$yv + 1.2}]
    foreach n $buses {
        set ybus($n) [expr {$yb0 + 0.9 * [lsearch $buses $n]}]
        bpf::H m4 $ybus($n) 0 $W 0.24
        bpf::pin $n m4 0.3 $ybus($n)
        if {[info exists col($n)]} {
            bpf::via 3 $col($n) $ybus($n) v
            lappend span($n) $ybus($n)
        }
    }
    set H [expr {$ybus([lindex $buses end]) + 0.45}]
    # --- columns
    foreach n $order {
        if {![info exists span($n)]} continue
        set ys [lsort -real $span($n)]
        bpf::V m3 $col($n) [expr {[lindex $ys 0] - 0.1}] [expr {[lindex $ys end] + 0.1}] 0.2
    }
    # --- MIMs over the port lines: {top bottom w l} each; one bottom plate for all
    if {[llength $mims]} {
        set bot [lindex $mims 0 1]
        set wm 0; set lm 0
        foreach c $mims { set wm [expr {max($wm, [lindex $c 2])}]; set lm [expr {max($lm, [lindex $c 3])}] }
        set ym [bpf::q [expr {$ybus([lindex $buses 0]) + ($ybus([lindex $buses end]) - $ybus([lindex $buses 0])) / 2.}]]
        set gap 1.4
        set span_x [expr {[llength $mims] * $wm + ([llength $mims] - 1) * $gap}]
        set xm0 [expr {$W / 2. - $span_x / 2.}]
        set i 0
        foreach c $mims {
            lassign $c tnet bnet w l
            if {$bnet ne $bot} { error "$name: the MIMs do not share a bottom plate" }
            set xc [bpf::q [expr {$xm0 + $wm / 2. + $i * ($wm + $gap)}]]
            bpf::mim $w $l $xc $ym
            # the top plate's tab out past the bottom plate, to an island over its port line
            set side [expr {$i == 0 ? -1 : 1}]
            set xe [expr {$xc + $side * ($w / 2. + 0.7 + 0.45 + 1.2)}]
            set xi [expr {$xc + $side * ($w / 2. + 0.7 + 0.45 + 0.5)}]
            bpf::R m6 [expr {$xc + $side * ($w / 2. - 0.2)}] [expr {min($ybus($tnet) - 0.9, $ym - $l / 2. + 0.2)}] $xe [expr {max($ybus($tnet) + 0.9, $ym + $l / 2. - 0.2)}]
            bpf::R m5 [expr {$xi - 0.45}] [expr {$ybus($tnet) - 0.45}] [expr {$xi + 0.45 + $side * 0.0}] [expr {$ybus($tnet) + 0.45}]
            bpf::R m5 [expr {min($xi, $xi + $side * 0.6) - 0.45}] [expr {$ybus($tnet) - 0.45}] [expr {max($xi, $xi + $side * 0.6) + 0.45}] [expr {$ybus($tnet) + 0.45}]
            bpf::R via5 [expr {$xi - 0.32}] [expr {$ybus($tnet) - 0.32}] [expr {$xi + 0.32}] [expr {$ybus($tnet) + 0.32}]
            bpf::via 4 [expr {$xi + $side * 0.6}] $ybus($tnet) h
            incr i
        }
        set p1 [expr {$xm0 - 0.7}]; set p2 [expr {$xm0 + $span_x + 0.7}]
        bpf::R m5 $p1 [expr {$ym - $lm / 2. - 0.7}] $p2 [expr {$ym + $lm / 2. + 0.7}]
        bpf::via 4 [expr {$W / 2.}] $ybus($bot) h
        set H [expr {max($H, $ym + $lm / 2. + 0.9)}]
    }
    bpf::pin vssa m1 0.3 [expr {$yr + 0.17}]
    bpf::pin vdda m1 0.3 [expr {$yv + 0.17}]
    set bl {}
    foreach n $buses { lappend bl $n $ybus($n) }
    return [dict create W [bpf::q $W] H [bpf::q $H] buses $bl rails [list vssa $yr vdda $yv]]
}

# The fingers of one device on the 10 nm grid: {{wf nf} ...}, one width where
# it comes within 0.5% of the netlist's width, else two rows of widths 10 nm
# apart that add up to it exactly. A half-unit node gives fingers off the grid
# (9.5 units: 2.85 um over 10 fingers), and one rounded width can miss LVS's 1%.
proc bpf::fingers {w ng} {
    set one [expr {round($w / $ng * 100.0) / 100.0}]
    if {abs($one * $ng - $w) <= 0.005 * $w} { return [list [list $one $ng]] }
    set lo [expr {round(floor($w / $ng * 100.0 + 1e-6)) / 100.0}]
    set wide [expr {int(round(($w - $lo * $ng) * 100.0))}]
    return [list [list $lo [expr {$ng - $wide}]] [list [expr {round($lo * 100.0 + 1) / 100.0}] $wide]]
}

# bpf_cmfb of a given unit count: sizes from its netlist
proc bpf::cmfb {name devs units} {
    foreach d $devs {
        lassign $d dn nodes model p
        if {![string match -nocase "*mos" $model]} continue
        set ng [expr {int(round([bpf::val [dict get $p ng] $units]))}]
        set dev($dn) {}
        foreach part [bpf::fingers [bpf::val [dict get $p w] $units] $ng] {
            lassign $part wf nf
            lappend dev($dn) [list [string range $model end-3 end] $wf [bpf::val [dict get $p l] $units] $nf]
        }
        set net($dn) $nodes
    }
    # {type wf l nf A G B}: drain as A, source as B; a device of two widths takes two rows
    set rows {}
    foreach dn {XM16 XM10 XM13 ptap XM14 XM15 XM8 XM9 ptap XM11 XM12 XM7} {
        if {$dn eq "ptap"} { lappend rows ptap; continue }
        lassign $net($dn) nd ng ns
        foreach part $dev($dn) { lappend rows [list {*}$part $nd $ng $ns] }
    }
    set mims {}
    foreach cn {XC1 XC2} {
        lassign [bpf::device $devs $cn] dn nodes model p
        lappend mims [list {*}$nodes [bpf::q [bpf::val [dict get $p w] $units]] [bpf::q [bpf::val [dict get $p l] $units]]]
    }
    # each side between its loop line and a quiet line
    return [bpf::colcell $name $rows {nb outp cmg outn vcm} $mims]
}

proc bpf::clamp {name devs} {
    set n {}; set p {}
    foreach d $devs {
        lassign $d dn nodes model pr
        if {![string match -nocase "*mos" $model]} continue
        set ng [bpf::val [dict get $pr ng]]
        set row [list [string range $model end-3 end] [expr {[bpf::val [dict get $pr w]] / $ng}] [bpf::val [dict get $pr l]] [expr {int(round($ng))}] \
                     [lindex $nodes 0] [lindex $nodes 1] [lindex $nodes 2]]
        if {[string match -nocase "*nmos" $model]} { lappend n $row } else { lappend p $row }
    }
    set rows [concat [lrange $n 0 3] ptap [lrange $n 4 end] $p]
    return [bpf::colcell $name $rows {en p cmg n hold}]
}
