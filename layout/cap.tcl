# ==============================================================================
# cap.tcl : the bank units bpf_cap and bpf_capf (sourced by bpf_pair.tcl)
# ==============================================================================
# Both units have one fixed MIM and a binary array of 1, 2, 4 and 8 unit MIMs on
# one top plate (a, TopMetal1), each group switched by its own transistor. The
# sixteen places of the array hold the groups in common centroid:
#
#   row 3:  C3 C4 C2 C4        C4 on the checkerboard, C3 on four places and C2 on
#   row 2:  C4 C3 C4 D         two about the centre; C1 and the dummy D share the
#   row 1:  C1 C4 C3 C4        last pair. A column of dummies stands at each side.
#   row 0:  C4 C2 C4 C3        Dummies have both plates on a.
#
# Each group's bottom plates drop by Via4 to its own Metal4 line in every row, and
# a Metal2 collector joins the rows above the group's switch.

namespace eval bpf {}

# Places of the groups (row col), bit 0 to 3, and the dummy place
set bpf::groups {{{1 0}} {{0 1} {3 2}} {{1 2} {2 1} {0 3} {3 0}} {{0 0} {0 2} {1 1} {1 3} {2 0} {2 2} {3 1} {3 3}}}
set bpf::dummy_place {2 3}

# The unit of either kind. kind cap: switches are NMOS to vssa, fixed MIM fixed-fbot.
# kind capf: switches are PMOS to b, fixed MIM a-b.
proc bpf::bank {name kind devs} {
    bpf::newcell $name
    # --- sizes from the netlist
    set big [bpf::device $devs XC0]
    set bigw [bpf::val [dict get [lindex $big 3] w]]
    set bigl [bpf::val [dict get [lindex $big 3] l]]
    set caps {}; set sw {}
    for {set i 0} {$i < 4} {incr i} {
        set c [bpf::device $devs XC[expr {$i + 1}]]
        set m [bpf::val [dict get [lindex $c 3] m]]
        if {$m != (1 << $i)} { error "$name: XC[expr {$i + 1}] has m=$m, the array wants [expr {1 << $i}]" }
        lappend caps [list [bpf::val [dict get [lindex $c 3] w]] [bpf::val [dict get [lindex $c 3] l]]]
        set t [bpf::device $devs XM$i]
        set p [lindex $t 3]
        set ng [bpf::val [dict get $p ng]]
        lappend sw [list [expr {[bpf::val [dict get $p w]] / $ng}] [bpf::val [dict get $p l]] $ng]
    }
    set type [expr {$kind eq "cap" ? "nmos" : "pmos"}]
    set unit 0
    foreach c $caps { set unit [expr {max($unit, [lindex $c 0], [lindex $c 1])}] }
    set p [expr {ceil(($unit + 1.48) / 0.05 - 1e-6) * 0.05}]
    set plate [expr {$unit / 2. + 0.6}]

    # --- rail and switches
    set yr 0.3
    set wlast [lindex $sw end 0]
    set yd [expr {$kind eq "cap" ? 1.1 : 1.35 + $wlast / 2.}]
    set x 0.25
    set sws {}
    foreach s $sw {
        lassign $s wf l ng
        set d [bpf::mosdev $type $wf $l $ng]
        set bb [dict get $d bb]
        set xc [expr {$x - [lindex $bb 0]}]
        if {$kind eq "cap"} {
            lappend sws [bpf::mos $type $wf $l $ng $xc $yd nob 1 yb $yr]
        } else {
            lappend sws [bpf::mos $type $wf $l $ng $xc $yd]
        }
        set x [expr {$xc + [lindex $bb 2] + 0.35}]
    }
    # The lane at the right edge (fbot, or b) clears the switches and the array
    set xl [bpf::q [expr {max($x + 0.35, 6 * $p + 0.3 + 0.7)}]]
    set W [bpf::q [expr {$xl + 0.6}]]
    if {$kind eq "cap"} {
        bpf::ptap 0 $W $yr
    } else {
        # PMOS in one n-well tied to vdda along the rail
        bpf::R nwell 0 -0.2 $W [expr {$yd + $wlast / 2. + 0.9}]
        bpf::ntap 0.3 [expr {$W - 0.3}] $yr
    }
    bpf::R m1 0 [expr {$yr - 0.25}] $W [expr {$yr + 0.25}]

    # --- trim lines (Metal4) and the gate stubs up to them
    set yt0 [expr {$yd + 1.2 + ($kind eq "capf" ? $wlast / 2. : 0)}]
    set trims {}
    for {set i 0} {$i < 4} {incr i} {
        set y [expr {$yt0 + 0.5 * $i}]
        lappend trims $y
        bpf::H m4 $y 0 $W 0.24
    }
    for {set i 0} {$i < 4} {incr i} {
        set d [lindex $sws $i]
        set xg [lindex [dict get $d gx] 0]
        set yg [dict get $d yg]
        set yv [expr {$yg + 0.4}]
        bpf::R m1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$yv + 0.145}]
        bpf::via 1 $xg $yv v
        bpf::V m2 $xg [expr {$yv - 0.145}] [lindex $trims $i] 0.29
        bpf::stack 2 4 $xg [expr {[lindex $trims $i] - 0.45}] v
    }

    # --- the array
    set X0 0.3
    set Ya [expr {[lindex $trims end] + 0.6}]
    set cx {}; for {set c -1} {$c <= 4} {incr c} { lappend cx [expr {$X0 + ($c + 1) * $p + $p / 2.}] }
    set ry {}; for {set r 0} {$r < 4} {incr r} { lappend ry [expr {$Ya + $r * $p + $p / 2.}] }
    set xa [expr {[lindex $cx 0] - $plate}]
    set xb [expr {[lindex $cx end] + $plate}]
    set ytop [expr {[lindex $ry end] + $plate}]
    # Metal4 lines of the four groups in each row, over the array and the collectors
    set l1 $xa; set l2 $xb
    foreach d $sws { set l1 [expr {min($l1, [dict get $d x1] - 0.3)}]; set l2 [expr {max($l2, [dict get $d x2] + 0.3)}] }
    set line {}
    foreach y $ry {
        set l {}
        foreach off {-0.75 -0.25 0.25 0.75} { lappend l [expr {$y + $off}]; bpf::H m4 [expr {$y + $off}] $l1 $l2 0.2 }
        lappend line $l
    }
    # Collectors: above each switch's last A stripe, from its A bar to the top row's line
    set coll {}
    for {set i 0} {$i < 4} {incr i} {
        set d [lindex $sws $i]
        set xc [lindex [dict get $d xs] end]
        if {[llength [dict get $d xs]] % 2 == 0} { set xc [lindex [dict get $d xs] end-1] }
        lappend coll $xc
        bpf::V m2 $xc $yd [lindex $line end $i] 0.21
        for {set r 0} {$r < 4} {incr r} { bpf::stack 2 4 $xc [expr {[lindex $line $r $i] - 0.45}] v }
    }
    # Unit capacitors
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $caps $i] w l
        foreach place [lindex $bpf::groups $i] {
            lassign $place r c
            set x [lindex $cx [expr {$c + 1}]]; set y [lindex $ry $r]
            bpf::mim $w $l $x $y
            bpf::via 4 $x [lindex $line $r $i] h
        }
    }
    # Dummies: the columns at each side and the dummy place, on a strip of Metal5
    lassign [lindex $caps 3] w l
    set ystrip [expr {$ytop + 1.0}]
    foreach c {-1 4} {
        set x [lindex $cx [expr {$c + 1}]]
        for {set r 0} {$r < 4} {incr r} { bpf::mim $w $l $x [lindex $ry $r] }
        bpf::R m5 [expr {$x - $plate}] [expr {[lindex $ry 0] - $plate}] [expr {$x + $plate}] $ystrip
    }
    lassign $bpf::dummy_place r c
    bpf::mim $w $l [lindex $cx [expr {$c + 1}]] [lindex $ry $r]
    bpf::R m5 [lindex $cx [expr {$c + 1}]] [expr {[lindex $ry $r] - $plate}] [lindex $cx end] [expr {[lindex $ry $r] + $plate}]
    # The top plate: one TopMetal1 sheet; the dummy strips meet it and the a line by TopVia1 and Via4
    set ya [expr {$ytop + 0.55}]
    set ysheet [expr {$ya + 0.21 + 0.45}]
    bpf::H m4 $ya 0 $W 0.4
    foreach x [list [lindex $cx 0] [lindex $cx end]] {
        bpf::R via5 [expr {$x - 0.32}] [expr {$ya - 0.32}] [expr {$x + 0.32}] [expr {$ya + 0.32}]
        bpf::via 4 [expr {$x + ($x < $W / 2. ? 0.7 : -0.7)}] $ya h
    }
    bpf::R m6 $xa [expr {[lindex $ry 0] - $plate}] $xb $ysheet

    # --- the fixed MIM above the array
    set xf [expr {$W / 2.}]
    set yf [expr {$ysheet + 1.5 + $bigl / 2.}]
    bpf::mim $bigw $bigl $xf $yf
    set f5 [list [expr {$xf - $bigw / 2. - 0.6}] [expr {$yf - $bigl / 2. - 0.6}] [expr {$xf + $bigw / 2. + 0.6}] [expr {$yf + $bigl / 2. + 0.6}]]
    set f6 [list [expr {$xf - $bigw / 2. + 0.2}] [expr {$yf - $bigl / 2. + 0.2}] [expr {$xf + $bigw / 2. - 0.2}] [expr {$yf + $bigl / 2. - 0.2}]]
    set H [bpf::q [expr {[lindex $f5 3] + 0.3}]]
    set sites [dict create W $W H $H]
    if {$kind eq "cap"} {
        # fbot: a Metal5 lane at the right edge, down to the rail (a stack there ties it to vssa)
        bpf::R m5 [lindex $f5 2] [expr {[lindex $f5 1] + 0.2}] [expr {$xl + 0.3}] [expr {[lindex $f5 1] + 1.2}]
        bpf::R m5 [expr {$xl - 0.3}] [expr {$yr - 0.3}] [expr {$xl + 0.3}] [expr {[lindex $f5 1] + 1.2}]
        dict set sites fbot_vssa [list stack 1 5 $xl $yr v]
        # fixed to fbot: TopVia1 on a tab right of the plate
        set yt [expr {$yf}]
        bpf::R m5 [lindex $f5 2] [expr {$yt - 1.0}] [expr {[lindex $f5 2] + 1.4}] [expr {$yt + 1.0}]
        bpf::R m6 [lindex $f6 2] [expr {$yt - 1.1}] [expr {[lindex $f5 2] + 1.9}] [expr {$yt + 1.1}]
        dict set sites fixed_fbot [list via5 [expr {[lindex $f5 2] + 0.7}] $yt]
        bpf::pin fbot m5 $xl 2.0
        bpf::pin fixed m6 $xf $yf
    } else {
        # capf: the fixed MIM's bottom plate is b; it reaches the switches' B bars by a Metal5 lane
        set by [dict get [lindex $sws 0] by]
        bpf::R m5 [lindex $f5 2] [expr {[lindex $f5 1] + 0.2}] [expr {$xl + 0.3}] [expr {[lindex $f5 1] + 1.2}]
        bpf::R m5 [expr {$xl - 0.3}] [expr {$by - 0.3}] [expr {$xl + 0.3}] [expr {[lindex $f5 1] + 1.2}]
        bpf::R m1 [dict get [lindex $sws 0] x1] [expr {$by - 0.13}] [expr {$xl + 0.3}] [expr {$by + 0.13}]
        bpf::stack 1 5 $xl $by v
    }
    # fixed to a: a TopMetal1 bridge across the gap between the sheet and the fixed plate
    dict set sites fixed_a [list m6 [expr {$xf - 1.4}] [expr {$ysheet - 0.2}] [expr {$xf + 1.4}] [expr {[lindex $f6 1] + 0.2}]]
    if {$kind eq "capf"} { bpf::R {*}[dict get $sites fixed_a] }

    bpf::pin a m4 0.5 $ya
    set buses [list a $ya]
    for {set i 0} {$i < 4} {incr i} {
        set n [expr {$kind eq "cap" ? "t$i" : "t${i}b"}]
        bpf::pin $n m4 0.5 [lindex $trims $i]
        lappend buses $n [lindex $trims $i]
    }
    set rail [expr {$kind eq "cap" ? "vssa" : "vdda"}]
    bpf::pin $rail m1 0.5 [expr {$yr + 0.17}]
    if {$kind eq "capf"} {
        # b on its own Metal4 line under the trim lines, from the lane, 0.66 um clear
        # of t0b: at 0.26 um that line took 4 fF of each unit's b side
        set yb [expr {[lindex $trims 0] - 0.9}]
        bpf::H m4 $yb 0 $W 0.24
        bpf::via 4 $xl $yb h
        bpf::pin b m4 0.5 $yb
        lappend buses b $yb
    }
    return [dict merge $sites [dict create buses $buses rails [list $rail $yr]]]
}
