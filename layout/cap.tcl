# ==============================================================================
# cap.tcl : the bank units bpf_cap and bpf_capf (sourced by bpf_pair.tcl)
# ==============================================================================
# Both units have one fixed MIM and a binary array of 1, 2, 4 and 8 unit MIMs on
# one top plate (a, TopMetal1), each bit switched by its own transistors. The
# fifteen places of the array hold the bits about one centre, so that every
# bit's centroid is the array's:
#
#   row 2:  2 3 1 3 2       Each plate sits in a Metal5 grid on a, 0.7 um
#   row 1:  3 3 0 3 3       away, so that no two plates face each other. A bit's
#   row 0:  2 3 1 3 2       plates reach a Metal4 line in one column gap by a stub
#   gap:   0 1 2 3 4 5      under the plate itself, and each gap holds one bit's line.
#
# Everything around a bit plate is a, and that wiring switches with the bit but not
# with the MIM's corner. So the unit has no Metal3 plane and no a lines between the
# gap lines, and TopMetal1 joins the MIMs in strips over the rows, not in a sheet.
#
# Gap bits 2 3 1 0 3 2. Bits 3 and 2 take two gaps each and have their switch
# split in two halves, one under each of their gaps.

namespace eval bpf {}

# Bit of each place, row 0 first, and the bit of each column gap
set bpf::places {{2 3 1 3 2} {3 3 0 3 3} {2 3 1 3 2}}
set bpf::gap_bits {2 3 1 0 3 2}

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
        lappend sw [list [expr {[bpf::val [dict get $p w]] / $ng}] [bpf::val [dict get $p l]] [expr {int(round($ng))}]]
    }
    set type [expr {$kind eq "cap" ? "nmos" : "pmos"}]
    set unit 0
    foreach c $caps { set unit [expr {max($unit, [lindex $c 0], [lindex $c 1])}] }
    set half [expr {$unit / 2. + 0.6}]

    # --- each place's gap: the neighbouring one that carries its bit
    set gaps [llength $bpf::gap_bits]
    set rows [llength $bpf::places]
    set cols [llength [lindex $bpf::places 0]]
    array unset plates
    set placed {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set b [lindex $bpf::places $r $c]
            if {[lindex $bpf::gap_bits $c] == $b} { set k $c } \
            elseif {[lindex $bpf::gap_bits [expr {$c + 1}]] == $b} { set k [expr {$c + 1}] } \
            else { error "$name: place $r $c of bit $b has no gap of its bit beside it" }
            lappend placed [list $r $c $b $k]
            incr plates($k)
        }
    }

    # --- switches: one device a gap, two fingers a plate
    # Drains on the odd stripes, one a plate with its own collector, sources on the
    # even ones: a device ends on its sources, and every drain has a source either side.
    set gapdev {}
    for {set k 0} {$k < $gaps} {incr k} {
        set b [lindex $bpf::gap_bits $k]
        lassign [lindex $sw $b] wf l ng
        set n [expr {2 * $plates($k)}]
        if {$ng != 2 * (1 << $b)} { error "$name: XM$b has $ng fingers, the array wants two a plate" }
        set d [bpf::mosdev $type $wf $l $n]
        set xs [dict get $d xs]
        set drains {}
        for {set s 1} {$s < [llength $xs]} {incr s 2} { lappend drains [lindex $xs $s] }
        set o [expr {([lindex $drains 0] + [lindex $drains end]) / 2.}]
        lappend gapdev [list $b $wf $l $n $o [dict get $d bb] $drains]
    }

    # --- array pitch
    # Plate to grid 0.7 um: at 0.3 um the grid's sidewalls took 2 fF of each plate.
    # Grid strips 0.3 um between rows and at least 0.6 um over the gap lines, wider
    # where two switches under neighbouring gaps need it.
    set space 0.7
    set strip 0.3
    set px [expr {2 * $half + 2 * $space + 0.6}]
    for {set k 1} {$k < $gaps} {incr k} {
        lassign [lindex $gapdev [expr {$k - 1}]] - - - - o1 bb1
        lassign [lindex $gapdev $k] - - - - o2 bb2
        set px [expr {max($px, ([lindex $bb1 2] - $o1) - ([lindex $bb2 0] - $o2) + 0.35)}]
    }
    set px [expr {ceil($px / 0.01 - 1e-6) * 0.01}]
    set py [expr {ceil((2 * $half + 2 * $space + $strip) / 0.01 - 1e-6) * 0.01}]
    set gapw [expr {floor(($px - 2 * $half - 2 * $space) / 0.01 + 1e-6) * 0.01}]

    # --- rail and switches
    set yr 0.3
    set wlast [lindex $sw end 0]
    set yd [expr {$kind eq "cap" ? 1.1 : 1.35 + $wlast / 2.}]
    lassign [lindex $gapdev 0] - - - - o0 bb0
    # Gap centres on the 10 nm grid, plate centres half a pitch on
    set xg0 [expr {ceil((max(0.3 + $gapw / 2., 0.25 - ([lindex $bb0 0] - $o0))) / 0.01 - 1e-6) * 0.01}]
    set X0 [expr {$xg0 - $gapw / 2.}]
    set xg {}
    for {set k 0} {$k < $gaps} {incr k} { lappend xg [expr {$xg0 + $k * $px}] }
    set sws {}
    for {set k 0} {$k < $gaps} {incr k} {
        lassign [lindex $gapdev $k] b wf l n o bb drains
        set xc [expr {[lindex $xg $k] - $o}]
        set d [bpf::mos $type $wf $l $n $xc $yd noa 1 nob 1 yb $yd]
        set half [dict get $d half]
        set stripe [expr {$half < 0.16 ? 0.08 : $half - 0.07}]
        # sources down to the rail (NMOS) or to the b bar (PMOS)
        set by [expr {$yd - $half - ($half < 0.16 ? 0.5 : 0.38)}]
        set ybot [expr {$kind eq "cap" ? $yr : $by}]
        set xs [dict get $d xs]
        for {set s 0} {$s < [llength $xs]} {incr s 2} {
            set x [lindex $xs $s]
            bpf::R m1 [expr {$x - 0.13}] $ybot [expr {$x + 0.13}] [expr {$yd + $stripe}]
        }
        # drain vias, 30 nm low on a narrow finger as in bpf::mos
        set ya [expr {$half < 0.16 ? $yd - 0.03 : $yd}]
        set dx [lmap x $drains { expr {$x + $xc} }]
        foreach x $dx {
            bpf::via 1 $x $ya h
            if {$half < 0.16} { bpf::R m1 [expr {$x - 0.13}] [expr {$yd - 0.3}] [expr {$x + 0.13}] [expr {$ya + 0.105}] }
        }
        lappend sws [dict merge $d [dict create bit $b drains $dx ya $ya by $by]]
    }
    set xlast [expr {[lindex $xg end] - [lindex $gapdev end 4] + [lindex $gapdev end 5 2]}]
    set XR [expr {[lindex $xg end] + $gapw / 2.}]
    # The lane at the right edge (fbot, or b) clears the switches and the array
    set xl [bpf::q [expr {max($xlast + 0.35, $XR + 0.7)}]]
    set W [bpf::q [expr {$xl + 0.6}]]
    if {$kind eq "cap"} {
        # contacts held 0.2 um from the cell edges, clear of the next unit's
        bpf::R psd 0 [expr {$yr - 0.15}] $W [expr {$yr + 0.15}]
        bpf::R psc 0.2 [expr {$yr - 0.08}] [expr {$W - 0.2}] [expr {$yr + 0.08}]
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
    # Each gate rises over the device's first source stripe, 0.57 um from its first drain
    foreach d $sws {
        set xg0 [lindex [dict get $d xs] 0]
        set yg [dict get $d yg]
        set yv [expr {$yg + 0.4}]
        set yt [lindex $trims [dict get $d bit]]
        bpf::R m1 [expr {$xg0 - 0.13}] $yg [expr {$xg0 + 0.13}] [expr {$yv + 0.145}]
        bpf::via 1 $xg0 $yv v
        if {$yt - $yv < 1.0} {
            bpf::V m2 $xg0 [expr {$yv - 0.145}] $yt 0.29
            bpf::stack 2 4 $xg0 [expr {$yt - 0.45}] v
        } else {
            # Up on Metal3, off the plane of the drain collectors beside it
            bpf::V m2 $xg0 [expr {$yv - 0.145}] [expr {$yv + 0.595}] 0.29
            bpf::via 2 $xg0 [expr {$yv + 0.45}] v
            bpf::V m3 $xg0 [expr {$yv + 0.305}] [expr {$yt + 0.145}] 0.21
            bpf::via 3 $xg0 $yt v
        }
    }

    # --- collectors: one a plate, each from its drain stripe up past the trim lines,
    # so that the switch side of every plate is drawn alike; a short Metal4 bar
    # joins those of one gap to its line.
    set ys [expr {[lindex $trims end] + 0.35}]
    set yline [expr {$ys + 0.45}]
    for {set k 0} {$k < $gaps} {incr k} {
        set drains [dict get [lindex $sws $k] drains]
        foreach x $drains {
            bpf::V m2 $x [expr {[dict get [lindex $sws $k] ya] - 0.105}] [expr {$ys + 0.145}] 0.21
            bpf::stack 2 4 $x $ys v
        }
        # the bar takes one drain pitch a plate, so that it grows with the bit
        set pitch [expr {2 * ([lindex [dict get [lindex $sws $k] xs] 1] - [lindex [dict get [lindex $sws $k] xs] 0])}]
        bpf::H m4 $yline [expr {[lindex $drains 0] - $pitch / 2.}] [expr {[lindex $drains end] + $pitch / 2.}] 0.29
    }

    # --- the array: plates and their stubs
    set ylow [expr {$yline + 0.145 + 1.6}]
    set Y0 [expr {ceil(($ylow + 1.7) / 0.01 - 1e-6) * 0.01}]
    set YT [expr {$Y0 + $rows * $py + $strip}]
    set cx {}; for {set c 0} {$c < $cols} {incr c} { lappend cx [expr {[lindex $xg $c] + $px / 2.}] }
    set cy {}; for {set r 0} {$r < $rows} {incr r} { lappend cy [expr {$Y0 + $strip + ($py - $strip) / 2. + $r * $py}] }
    array unset reach
    foreach p $placed {
        lassign $p r c b k
        lassign [lindex $caps $b] w l
        set x [lindex $cx $c]; set y [lindex $cy $r]
        bpf::mim $w $l $x $y
        # the drop sits 0.7 um toward the plate's gap, clear of the column's a line
        set s [expr {[lindex $xg $k] > $x ? 1 : -1}]
        bpf::via 4 [expr {$x + $s * 0.7}] $y h
        bpf::H m4 $y [expr {min($x + $s * 0.45, [lindex $xg $k] - 0.1)}] [expr {max($x + $s * 0.45, [lindex $xg $k] + 0.1)}] 0.2
        set reach($k) [expr {max([info exists reach($k)] ? $reach($k) : $yline, $y)}]
    }

    # --- TopMetal1 and the grid's pads
    # Strips 1.64 um wide (the MIM's own TopMetal1) over the rows, joined at both
    # ends of the array and by a band above it; a sheet over the array took 0.35 to
    # 0.55 fF of each plate. Pads on the grid over the end columns meet the band by a
    # TopVia1.
    set yv5 [expr {$YT + 0.45}]
    set yband [expr {$yv5 + 0.32 + 0.34}]
    foreach y [lrange $cy 0 end-1] { bpf::R m6 $X0 [expr {$y - 0.82}] $XR [expr {$y + 0.82}] }
    bpf::R m6 $X0 [expr {[lindex $cy end] - 0.82}] $XR $yband
    bpf::R m6 $X0 $Y0 [expr {$X0 + 1.64}] $yband
    bpf::R m6 [expr {$XR - 1.64}] $Y0 $XR $yband
    foreach x [list [lindex $cx 0] [lindex $cx end]] {
        bpf::R m5 [expr {$x - 0.8}] [expr {$YT - 0.1}] [expr {$x + 0.8}] [expr {$yv5 + 0.45}]
        bpf::R via5 [expr {$x - 0.32}] [expr {$yv5 - 0.32}] [expr {$x + 0.32}] [expr {$yv5 + 0.32}]
    }

    # --- links between the gaps of a split bit
    # Metal5 with no metal above. The longest runs under the array, 2.6 um below
    # the first row, so that its gap lines end at their plates; the others above the
    # TopMetal1 band, 3.5 um apart.
    set links {}
    for {set b 0} {$b < 4} {incr b} {
        set on {}
        for {set k 0} {$k < $gaps} {incr k} { if {[lindex $bpf::gap_bits $k] == $b} { lappend on $k } }
        if {[llength $on] > 1} { lappend links [list [expr {[lindex $xg [lindex $on end]] - [lindex $xg [lindex $on 0]]}] $b $on] }
    }
    set ylink [expr {$yband - 2.5}]
    set links [lsort -real -index 0 $links]
    foreach link $links {
        lassign $link span b on
        if {$link eq [lindex $links end]} {
            set y $ylow
        } else {
            set ylink [expr {$ylink + 3.5}]
            set y $ylink
        }
        bpf::H m5 $y [expr {[lindex $xg [lindex $on 0]] - 0.25}] [expr {[lindex $xg [lindex $on end]] + 0.25}] 0.2
        foreach k $on {
            bpf::via 4 [lindex $xg $k] $y h
            set reach($k) [expr {max($reach($k), $y + 0.1)}]
        }
    }
    set ylink [expr {max($ylink, $yband)}]
    set ya [expr {$ylink + 1.0}]
    bpf::H m4 $ya 0 $W 0.4

    # The first column's pad goes on up to the a line
    set x [lindex $cx 0]
    bpf::R m5 [expr {$x - 0.8}] [expr {$yv5 + 0.45}] [expr {$x + 0.8}] [expr {$ya + 0.3}]
    bpf::via 4 $x $ya h

    # --- gap lines
    for {set k 0} {$k < $gaps} {incr k} {
        if {![info exists reach($k)]} { error "$name: gap $k serves no plate" }
        bpf::V m4 [lindex $xg $k] $yline [expr {$reach($k) + 0.1}] 0.2
    }

    # --- the grid on a: column strips over the gap lines, row strips between rows
    # None under the first row: there it ran beside bit 2's link and took 0.7 fF of a
    # from bit 2 alone.
    foreach x $xg { bpf::R m5 [expr {$x - $gapw / 2.}] $Y0 [expr {$x + $gapw / 2.}] $YT }
    for {set r 1} {$r <= $rows} {incr r} {
        set y [expr {$Y0 + $r * $py}]
        bpf::R m5 $X0 $y $XR [expr {$y + $strip}]
    }

    # --- the fixed MIM above the array
    set xf [expr {$W / 2.}]
    set yf [expr {$ya + 1.5 + $bigl / 2.}]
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
    # fixed to a: a TopMetal1 bridge across the gap between the band and the fixed plate
    dict set sites fixed_a [list m6 [expr {$xf - 1.4}] [expr {$yband - 0.2}] [expr {$xf + 1.4}] [expr {[lindex $f6 1] + 0.2}]]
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
