# ==============================================================================
# bpf_pair.tcl : Magic layout of bpf_pair, resonators 1 and 2 with their coupling
# ==============================================================================
# Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bpf_pair.tcl
# with BPF_PAIR (the generated pair netlist), BPF_NETDIR (the leaf netlists) and
# BPF_OUT (where bpf_pair.gds and the .mag files go) in the environment.
#
# Each leaf cell is drawn once from its netlist's device sizes (layout/cap.tcl,
# gm.tcl, col.tcl), one bpf_cmfb for each unit count. The instance list and every
# instance's nets come from the pair netlist; its estimated wire loads (cparasitic)
# are left out, since the extraction stands for the wiring.
#
# Floorplan: a spine of vertical Metal5 trunks, one for each net, runs up the
# middle. Instances that share all their nets abut in rows on either side, their
# port lines (Metal4) and rails (Metal1) running into the spine, where each meets
# its net's trunk by a via. Rows from the bottom: the u banks, the u loops and clamps,
# the transconductors, the v clamps and loops, the v banks and the C12 units at the
# top. Two rows share a height where no port line of the left meets another net's
# line of the right.

set here [file dirname [file normalize [info script]]]
foreach f {lib.tcl cap.tcl gm.tcl col.tcl} { source [file join $here $f] }
drc off
crashbackups stop

proc getenv {name default} { if {[info exists ::env($name)]} { return $::env($name) } ; return $default }
set root [file dirname $here]
set pairfile [getenv BPF_PAIR $root/build/spice/bpf_pair.spice]
set netdir   [getenv BPF_NETDIR $root/build/netlist]
set out      [getenv BPF_OUT $root/build/layout]
file mkdir $out

# ------------------------------------------------------------------------------
# The pair netlist
# ------------------------------------------------------------------------------

lassign [bpf::subckt $pairfile bpf_pair] pair_ports insts
set kept {}
foreach i $insts {
    lassign $i name nodes model params
    if {[string equal -nocase $model cparasitic]} continue   ;# estimated wire load
    lappend kept $i
}
set insts $kept

# Leaf cells: draw each once, and read its port order
array set leaf {}
proc leaf_ports {cell} {
    lassign [bpf::subckt $::netdir/$cell.spice $cell] ports devs
    return [list $ports $devs]
}
foreach i $insts {
    lassign $i name nodes model params
    set cell [string tolower $model]
    if {$cell eq "bpf_cmfb"} {
        set u [expr {[dict exists $params units] ? [dict get $params units] : 1}]
        set key bpf_cmfb_[string map {. p} $u]
    } else { set key $cell }
    set of($name) $key
    if {[info exists leaf($key)]} continue
    lassign [leaf_ports $cell] ports devs
    set lports($key) $ports
    switch $cell {
        bpf_gm    { set leaf($key) [bpf::gm $key $devs] }
        bpf_gmh   { set leaf($key) [bpf::gm $key $devs] }
        bpf_cap   { set leaf($key) [bpf::bank $key cap $devs] }
        bpf_capf  { set leaf($key) [bpf::bank $key capf $devs] }
        bpf_clamp { set leaf($key) [bpf::clamp $key $devs] }
        bpf_cmfb  { set leaf($key) [bpf::cmfb $key $devs $u] }
        default   { error "bpf_pair holds $cell, which layout/ does not draw" }
    }
    # where the cell's drawing starts: instances are placed by their bounding box
    load $key
    select top cell
    dict set leaf($key) bb [box values]
    puts "LEAF $key [dict get $leaf($key) W] x [dict get $leaf($key) H], box [box values]"
}

# ------------------------------------------------------------------------------
# Groups of instances on the same nets, cut into rows
# ------------------------------------------------------------------------------

set groups {}
foreach i $insts {
    lassign $i name nodes model params
    set key $of($name)
    array unset pn
    foreach p $lports($key) n $nodes { set pn($p) $n }
    set shared {}
    foreach p $lports($key) { if {$p ni {fixed fbot}} { lappend shared $p $pn($p) } }
    set gk [list $key $shared]
    if {![info exists members($gk)]} { lappend groups $gk; set members($gk) {} }
    lappend members($gk) [list $name [array get pn]]
}

# Most units a row of each kind
array set most {bpf_cap 10 bpf_capf 8 bpf_gm 11 bpf_gmh 11}
proc netof {shared port} { return [dict get $shared $port] }
# Rank in the floorplan, from the bottom: u banks, u loops and clamps, transconductors,
# v clamps and loops, v banks, C12. Each node's cells then lie on one side of the
# transconductors, so that its trunk ends there.
proc rank {gk} {
    lassign $gk key shared
    switch -glob $key {
        bpf_cap   { set u [expr {[string index [netof $shared a] 0] eq "u"}]; return [expr {$u ? 0 : 6}] }
        bpf_cmfb* { set u [expr {[string index [netof $shared outp] 0] eq "u"}]; return [expr {$u ? 1 : 5}] }
        bpf_clamp { set u [expr {[string index [netof $shared p] 0] eq "u"}]; return [expr {$u ? 2 : 4}] }
        bpf_gm*   { return 3 }
        bpf_capf  { return 7 }
    }
    return 8
}
set segs {}
foreach gk $groups {
    lassign $gk key shared
    set n [llength $members($gk)]
    set m [expr {[info exists most($key)] ? $most($key) : 1}]
    set k [expr {int(ceil(double($n) / $m))}]
    set at 0
    for {set s 0} {$s < $k} {incr s} {
        set size [expr {$n / $k + ($s < $n % $k ? 1 : 0)}]
        set a ""
        if {[dict exists $shared a]} { set a [dict get $shared a] }
        # order: rank, the node's resonator (u1 banks nearer the transconductors), segment, p before n
        set r [rank $gk]
        set res 0
        regexp {(\d+)[pn]$} $a -> res
        set pol [expr {[string index $a end] eq "n" ? 1 : 0}]
        set sk [list $r [expr {$r == 0 ? -$res : $res}] $s $pol [llength $segs]]
        lappend segs [list $sk $key $shared [lrange $members($gk) $at [expr {$at + $size - 1}]]]
        incr at $size
    }
}
set segs [lsort -index 0 -command {apply {{a b} {
    foreach x $a y $b { if {$x < $y} { return -1 } elseif {$x > $y} { return 1 } }
    return 0 }}} $segs]

# ------------------------------------------------------------------------------
# The spine's trunks
# ------------------------------------------------------------------------------

set nets {}
foreach s $segs { foreach {p n} [lindex $s 2] { if {$n ni $nets} { lappend nets $n } } }
foreach s $segs { foreach m [lindex $s 3] { foreach {p n} [lindex $m 1] { if {$n ni $nets} { lappend nets $n } } } }
foreach p $pair_ports { if {$p ni $nets} { error "port $p of bpf_pair reaches no instance" } }
set supplies {vssa vdda}
# Node sides by resonator, v before u, p before n; their loop lines; then the rest
proc trunk_key {n} {
    if {[regexp {^([vu])(\d+)([pn])$} $n -> k r s]} { return [list 0 $r [string map {v 0 u 1} $k] [string map {p 0 n 1} $s]] }
    if {[regexp {^cm_([vu])(\d+)$} $n -> k r]} { return [list 1 $r [string map {v 0 u 1} $k]] }
    return [list 2 $n]
}
set signal {}
foreach n $nets { if {$n ni $supplies} { lappend signal [list [trunk_key $n] $n] } }
set signal [lsort -index 0 -dictionary $signal]
# Ranks each net reaches, for the length of its trunk
foreach s $segs {
    set r [lindex $s 0 0]
    set on [dict values [lindex $s 2]]
    foreach m [lindex $s 3] { lappend on {*}[dict values [lindex $m 1]] }
    foreach n [lsort -unique $on] {
        if {![info exists lo($n)]} { set lo($n) $r; set hi($n) $r }
        set lo($n) [expr {min($lo($n), $r)}]; set hi($n) [expr {max($hi($n), $r)}]
    }
}
# Shields: the quiet trunks, longest first. Each node's p and n trunks have the
# longest free one between them, and the next node stands a wider gap away; the
# loop lines alternate with the shorter ones.
set moving {}; set quiet {}
foreach s $signal { if {[lindex $s 0 0] < 2} { lappend moving $s } else { lappend quiet [list [expr {$lo([lindex $s 1]) - $hi([lindex $s 1])}] [lindex $s 1] $s] } }
set quiet [lmap q [lsort -index 0 -integer [lsort -index 1 $quiet]] { lindex $q 2 }]
set signal {}; set wide {}
for {set k 0} {$k < [llength $moving]} {incr k} {
    set s [lindex $moving $k]
    lappend signal $s
    set node [expr {[lindex $s 0 0] == 0}]
    if {[llength $quiet] && (!$node || [lindex $s 0 3] == 0)} { lappend signal [lindex $quiet 0]; set quiet [lrange $quiet 1 end] }
    if {$node && [lindex $s 0 3] == 1} { lappend wide [lindex $s 1] }
}
set signal [concat $signal $quiet]
set pitch 1.6
set x 6.0
foreach s $signal {
    set tx([lindex $s 1]) $x
    set x [expr {$x + ([lindex $s 1] in $wide ? 2 * $pitch : $pitch)}]
}
set S [expr {$x - $pitch + 6.0}]
set tx(vssa,L) 1.0; set tx(vdda,L) 3.8
set tx(vdda,R) [expr {$S - 3.8}]; set tx(vssa,R) [expr {$S - 1.0}]
set gap 2.0

# Two segments share a row unless a port line of the left (running right to its
# trunk) meets a line of another net on the right (running left to its own).
proc fits {l r} {
    global leaf tx
    set bl [dict get $leaf([lindex $l 1]) buses]
    set br [dict get $leaf([lindex $r 1]) buses]
    foreach {pl yl} $bl {
        foreach {pr yr} $br {
            if {abs($yl - $yr) >= 0.48} continue
            set nl [dict get [lindex $l 2] $pl]; set nr [dict get [lindex $r 2] $pr]
            if {$nl ne $nr && $tx($nl) + 1.0 > $tx($nr)} { return 0 }
        }
    }
    return 1
}
set rows {}
set left $segs
while {[llength $left]} {
    set a [lindex $left 0]; set left [lrange $left 1 end]
    set b ""
    for {set k 0} {$k < [llength $left]} {incr k} {
        set c [lindex $left $k]
        if {[lindex $c 0 0] == [lindex $a 0 0] && [fits $a $c]} { set b $c; set left [lreplace $left $k $k]; break }
    }
    lappend rows [list $a $b]
}

# ------------------------------------------------------------------------------
# Placing and wiring
# ------------------------------------------------------------------------------

bpf::newcell bpf_pair
set ::bpf::cur bpf_pair
set y 0.0
set reach {}
proc reach_add {net y} { global reach; dict lappend reach $net $y }

proc place {cell name x y} {
    global leaf
    lassign [dict get $leaf($cell) bb] bx by
    set x [expr {$x + $bx}]; set y [expr {$y + $by}]
    box values [bpf::q $x]um [bpf::q $y]um [bpf::q $x]um [bpf::q $y]um
    getcell $cell
    identify $name
}

# Draws one segment with its left or right edge at xe, bottom at y
proc segment {seg side xe y} {
    global leaf tx S gap reach
    lassign $seg sk key shared mem
    set f $leaf($key)
    set W [dict get $f W]
    set n [llength $mem]
    set x0 [expr {$side eq "L" ? $xe - $n * $W : $xe}]
    set k 0
    foreach m $mem {
        lassign $m name pn
        set xi [expr {$x0 + $k * $W}]
        place $key $name $xi $y
        # straps of the fixed MIM of a bank unit, by its nets
        if {$key eq "bpf_cap"} {
            set a [dict get $pn a]; set fixed [dict get $pn fixed]; set fbot [dict get $pn fbot]
            set rail [dict get $pn vssa]
            if {$fbot eq $rail} {
                lassign [dict get $f fbot_vssa] what lo hi sx sy dir
                bpf::stack $lo $hi [expr {$xi + $sx}] [expr {$y + $sy}] $dir
            } else { error "$name: fbot on $fbot, which the drawing ties only to vssa" }
            if {$fixed eq $a} {
                lassign [dict get $f fixed_a] l x1 y1 x2 y2
                bpf::R $l [expr {$xi + $x1}] [expr {$y + $y1}] [expr {$xi + $x2}] [expr {$y + $y2}]
            } elseif {$fixed eq $fbot} {
                lassign [dict get $f fixed_fbot] l sx sy
                set cx [expr {$xi + $sx}]; set cy [expr {$y + $sy}]
                bpf::R via5 [expr {$cx - 0.32}] [expr {$cy - 0.32}] [expr {$cx + 0.32}] [expr {$cy + 0.32}]
            } else { error "$name: fixed on $fixed, neither its node nor its bottom plate" }
        }
        incr k
    }
    # port lines into the spine, each to its trunk
    set edge [expr {$side eq "L" ? $xe : $xe}]
    foreach {p by} [dict get $f buses] {
        set net [dict get $shared $p]
        set yy [expr {$y + $by}]
        set xt $tx($net)
        if {$side eq "L"} { bpf::H m4 $yy [expr {$edge - 0.5}] [expr {$xt + 0.3}] 0.24 } \
        else { bpf::H m4 $yy [expr {$xt - 0.3}] [expr {$edge + 0.5}] 0.24 }
        # Lines of one net from both sides of a row can meet their trunk a little
        # apart (cells of two heights): they are joined on Metal4 and share one Via4.
        set near ""
        if {[dict exists $reach $net]} {
            foreach y0 [dict get $reach $net] { if {abs($y0 - $yy) < 0.5} { set near $y0 } }
        }
        if {$near eq ""} {
            bpf::via 4 $xt $yy h
        } elseif {$near != $yy} {
            bpf::R m4 [expr {$xt - 0.3}] [expr {min($near, $yy) - 0.12}] [expr {$xt + 0.3}] [expr {max($near, $yy) + 0.12}]
        }
        reach_add $net $yy
    }
    # rails to this side's supply trunks
    foreach {p ry} [dict get $f rails] {
        set net [dict get $shared $p]
        set yy [expr {$y + $ry}]
        set xt $tx($net,$side)
        if {$side eq "L"} { bpf::R m1 [expr {$edge - 0.5}] [expr {$yy - 0.25}] [expr {$xt + 0.3}] [expr {$yy + 0.25}] } \
        else { bpf::R m1 [expr {$xt - 1.65}] [expr {$yy - 0.25}] [expr {$edge + 0.5}] [expr {$yy + 0.25}] }
        bpf::stack 1 5 [expr {$xt - 1.35}] $yy h
        reach_add $net,$side $yy
    }
    return [dict get $f H]
}

foreach r $rows {
    puts "ROW [lindex $r 0 1] [llength [lindex $r 0 3]] [dict get [lindex $r 0 2] [lindex [lindex $r 0 2] 0]] | [lindex $r 1 1] [llength [lindex $r 1 3]] [expr {[lindex $r 1] ne {} ? [dict get [lindex $r 1 2] [lindex [lindex $r 1 2] 0]] : {}}]"
}
foreach r $rows {
    lassign $r a b
    set h [segment $a L [expr {-$gap}] $y]
    if {$b ne ""} { set h [expr {max($h, [segment $b R [expr {$S + $gap}] $y])}] }
    set y [expr {$y + $h + 3.0}]
}
set ytop $y

# Supplies: both sides' trunks, joined under the rows by TopMetal1
set ys(vssa) -3.0; set ys(vdda) -7.0
foreach net $supplies {
    bpf::R m6 0 [expr {$ys($net) - 1.0}] $S [expr {$ys($net) + 1.0}]
    foreach side {L R} {
        set xt $tx($net,$side)
        bpf::R via5 [expr {$xt - 0.32}] [expr {$ys($net) - 0.32}] [expr {$xt + 0.32}] [expr {$ys($net) + 0.32}]
        set ys_all [list $ys($net)]
        if {[dict exists $reach $net,$side]} { set ys_all [lsort -real [concat [dict get $reach $net,$side] $ys($net)]] }
        bpf::V m5 $xt [expr {[lindex $ys_all 0] - 0.6}] [expr {[lindex $ys_all end] + 0.6}] 2.0
    }
    bpf::pin $net m5 $tx($net,L) [expr {$ys($net) + 0.8}]
}
# Signal trunks
foreach s $signal {
    set net [lindex $s 1]
    set ys_all [lsort -real [dict get $reach $net]]
    bpf::V m5 $tx($net) [expr {[lindex $ys_all 0] - 0.5}] [expr {[lindex $ys_all end] + 0.5}] 0.4
    if {$net in $pair_ports} { bpf::pin $net m5 $tx($net) [expr {[lindex $ys_all end] + 0.2}] }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load bpf_pair
select top cell
puts "BPF_PAIR [llength $insts] instances in [llength $rows] rows, box [box values]"
gds write [file join $out bpf_pair.gds]
file mkdir [file join $out mag]
cd [file join $out mag]
writeall force
puts "BPF_PAIR written to $out"
quit -noprompt
