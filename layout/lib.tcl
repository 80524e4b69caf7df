# ==============================================================================
# lib.tcl : drawing helpers for the bpf_pair layout (sourced by bpf_pair.tcl)
# ==============================================================================
# Units are um. Devices come from the kit's generators (magic::gencell_makecell
# sg13g2::...); everything else is painted as rectangles. Each transistor gets
# three terminal bars, so that any device is wired the same way:
#   G : Metal1 bar over its gate contacts, above the diffusion
#   A : Metal2 bar at mid-diffusion, Via1 on the even stripes (the two ends)
#   B : Metal1 stripes drawn down to a Metal1 bar under the diffusion (odd stripes)

namespace eval bpf {}

# ------------------------------------------------------------------------------
# Numbers and reading SPICE
# ------------------------------------------------------------------------------

proc bpf::q {v} { return [expr {round($v * 200.0) / 200.0}] }

# A SPICE value or expression in um (w, l) or plain (others); units is the instance parameter.
proc bpf::val {text {units 1}} {
    set t [string trim [string tolower $text] "'\"\{\} "]
    set t [regsub -all {units} $t $units]
    regsub -all {([0-9.]+(?:e[-+]?[0-9]+)?)u\M} $t {(\1)} t
    regsub -all {([0-9.]+)e-6\M} $t {(\1)} t
    return [expr "double($t)"]
}

# {name {nodes} model {key value ...}} for each device line of .subckt NAME in FILE
proc bpf::subckt {file name} {
    set f [open $file]; set text [read $f]; close $f
    set text [regsub -all {\n\+} $text " "]
    set inside 0; set devs {}; set ports {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\**\\.subckt\\s+$name\\s+(.*)\$" $line -> rest]} {
            set inside 1
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\**\.ends} $line]} break
        if {$line eq "" || [string index $line 0] in {* .}} continue
        set nodes {}; set params {}
        foreach w [regsub -all {\s*=\s*} $line =] {
            if {[string first = $w] >= 0} {
                lassign [split $w =] k v
                lappend params [string tolower $k] $v
            } else { lappend nodes $w }
        }
        set model [lindex $nodes end]
        lappend devs [list [lindex $nodes 0] [lrange $nodes 1 end-1] $model $params]
    }
    return [list $ports $devs]
}

# One device's line by name
proc bpf::device {devs name} {
    foreach d $devs { if {[string equal -nocase [lindex $d 0] $name]} { return $d } }
    error "no device $name"
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc bpf::R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [bpf::q $x1]um [bpf::q $y1]um [bpf::q $x2]um [bpf::q $y2]um
    paint $layer
}
proc bpf::E {layer x1 y1 x2 y2} {
    box values [bpf::q $x1]um [bpf::q $y1]um [bpf::q $x2]um [bpf::q $y2]um
    erase $layer
}

# Wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc bpf::H {layer y x1 x2 {w 0.2}} { bpf::R $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc bpf::V {layer x y1 y2 {w 0.2}} { bpf::R $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }

# A via between metal n and n+1 (1 to 4) centred at x y: its cut with 0.05 end caps
# on both metals along dir (h or v), 0.01 at the sides.
proc bpf::via {n x y {dir h}} {
    set a 0.145; set b 0.105
    if {$dir eq "v"} { lassign [list $b $a] a b }
    bpf::R via$n [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
# Vias from metal lo up to metal hi (1..6, 6 = TopMetal1), one after another
# 0.45 apart along dir (h: +x, v: +y) from (x, y), since Magic reads no stacked cuts:
# metal lo must reach (x, y), metal hi the last place. The metals between get pads.
# first sets the lowest via's own direction (h on a horizontal Metal1 bar).
proc bpf::stack {lo hi x y {dir h} {first ""}} {
    set dx [expr {$dir eq "h" ? 0.45 : 0}]; set dy [expr {$dir eq "h" ? 0 : 0.45}]
    for {set n $lo} {$n < $hi} {incr n} {
        set k [expr {$n - $lo}]
        set vx [expr {$x + $k * $dx}]; set vy [expr {$y + $k * $dy}]
        if {$n == 5} {
            bpf::R via5 [expr {$vx - 0.32}] [expr {$vy - 0.32}] [expr {$vx + 0.32}] [expr {$vy + 0.32}]
            bpf::R m6 [expr {$vx - 0.84}] [expr {$vy - 0.84}] [expr {$vx + 0.84}] [expr {$vy + 0.84}]
        } else {
            bpf::via $n $vx $vy [expr {$n == $lo && $first ne "" ? $first : $dir}]
        }
        if {$n > $lo} {
            # the pad of metal n joins the via below and this one
            set px [expr {$vx - $dx}]; set py [expr {$vy - $dy}]
            set e [expr {$n == 5 ? 0.33 : 0.145}]
            bpf::R m$n [expr {min($px, $vx) - $e}] [expr {min($py, $vy) - $e}] [expr {max($px, $vx) + $e}] [expr {max($py, $vy) + $e}]
        }
    }
}

proc bpf::pin {name layer x y} {
    # A patch of the metal in this cell, so that the label lies on a shape of the cell itself
    set h [expr {$layer eq "m6" ? 0.82 : $layer eq "m7" ? 1.0 : 0.1}]
    bpf::R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [bpf::q $x]um [bpf::q $y]um [bpf::q $x]um [bpf::q $y]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

array set bpf::made {}

# A generated cell, with its facts read from its port labels:
# xs (stripe centres), gx (gate centres), yc (stripe centre line), yg (gate contacts),
# half (half the diffusion height), bb (bounding box).
proc bpf::mosdev {type wf l nf} {
    set key "$type $wf $l $nf"
    if {[info exists ::bpf::made($key)]} { return $::bpf::made($key) }
    set g [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
               viasrc 0 viadrn 0 viagate 0 guard 0 topc 1 botc 0 doports 1]
    load $g
    select top cell
    set bb [box values]
    array unset at
    set i [port first]
    while {$i >= 0} {
        set n [port $i name]
        findlabel $n
        set at($n) [lrange [box values] 0 1]
        set i [port $i next]
    }
    load $::bpf::cur
    if {$nf == 1} {
        set x0 [lindex $at(D) 0]; set p [expr {[lindex $at(S) 0] - $x0}]; set yc [lindex $at(D) 1]; set yg [lindex $at(G) 1]
    } else {
        set x0 [lindex $at(D0) 0]; set p [expr {[lindex $at(S1) 0] - $x0}]; set yc [lindex $at(D0) 1]; set yg [lindex $at(G0) 1]
    }
    set xs {}; set gx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + $k * $p}] }
    for {set k 0} {$k < $nf} {incr k} { lappend gx [expr {$x0 + ($k + 0.5) * $p}] }
    set half [expr {$wf < 0.3 ? 0.15 : $wf / 2.}]
    set info [dict create cell $g xs $xs gx $gx yc $yc yg $yg half $half wf $wf l $l nf $nf bb $bb type $type]
    set ::bpf::made($key) $info
    return $info
}

# Place a device so that its diffusion centre lies at (x, y), and draw its
# terminal bars. Returns the device facts moved to (x, y), with
#   ga: gate bar y, ay: A bar y, by: B bar y, x1 x2: extent of its stripes.
# opts: nob 1 leaves the B bar out (the stripes then end at yb, given).
proc bpf::mos {type wf l nf x y args} {
    set o [dict merge {nob 0 yb {} noa 0 nog 0} $args]
    set d [bpf::mosdev $type $wf $l $nf]
    set bb [dict get $d bb]
    set ox [expr {$x}]; set oy [expr {$y - [dict get $d yc]}]
    box values [bpf::q [expr {$ox + [lindex $bb 0]}]]um [bpf::q [expr {$oy + [lindex $bb 1]}]]um \
        [bpf::q [expr {$ox + [lindex $bb 0]}]]um [bpf::q [expr {$oy + [lindex $bb 1]}]]um
    getcell [dict get $d cell]
    set xs {}; foreach v [dict get $d xs] { lappend xs [expr {$v + $ox}] }
    set gx {}; foreach v [dict get $d gx] { lappend gx [expr {$v + $ox}] }
    set yg [expr {[dict get $d yg] + $oy}]
    set half [dict get $d half]
    set l [dict get $d l]
    set pw [expr {max($l - 0.04, 0.26)}]
    # Gate bar
    if {![dict get $o nog]} {
        set g1 [expr {min([lindex $gx 0] - $pw/2, [lindex $gx 0] - 0.3)}]
        set g2 [expr {max([lindex $gx end] + $pw/2, [lindex $gx end] + 0.3)}]
        bpf::R m1 $g1 [expr {$yg - 0.08}] $g2 [expr {$yg + 0.08}]
    }
    # A bar: Via1 on the even stripes, Metal2 between the first and last
    set stripe [expr {$half < 0.16 ? 0.08 : $half - 0.07}]
    if {![dict get $o noa]} {
        set ax {}
        for {set k 0} {$k < [llength $xs]} {incr k 2} { lappend ax [lindex $xs $k] }
        # A narrow device's vias sit 30 nm low: at 0.28 um the generator's gate contacts
        # come within 0.18 um of a centred via pad.
        set ya [expr {$half < 0.16 ? $y - 0.03 : $y}]
        foreach xa $ax {
            bpf::via 1 $xa $ya h
            if {$half < 0.16} { bpf::R m1 [expr {$xa - 0.13}] [expr {$y - 0.3}] [expr {$xa + 0.13}] [expr {$ya + 0.105}] }
            # Under 0.5 um the contact's Metal1 and the via come under M1.d's 0.09 um2
            # (0.46 um: 0.0895), so the stripe is drawn 0.1 um longer downwards.
            if {$half >= 0.16 && $half < 0.25} { bpf::R m1 [expr {$xa - 0.13}] [expr {$y - $half + 0.07 - 0.1}] [expr {$xa + 0.13}] [expr {$y + 0.105}] }
        }
        bpf::R m2 [expr {[lindex $ax 0] - 0.105}] [expr {$ya - 0.105}] [expr {[lindex $ax end] + 0.105}] [expr {$ya + 0.105}]
    }
    # B stripes down to the B bar
    set by [expr {$y - $half - ($half < 0.16 ? 0.5 : 0.38)}]
    if {[dict get $o yb] ne ""} { set by [dict get $o yb] }
    set bx {}
    for {set k 1} {$k < [llength $xs]} {incr k 2} { lappend bx [lindex $xs $k] }
    foreach xb $bx { bpf::R m1 [expr {$xb - 0.13}] $by [expr {$xb + 0.13}] [expr {$y + $stripe}] }
    if {![dict get $o nob] && [llength $bx] > 0} {
        bpf::R m1 [expr {[lindex $bx 0] - 0.13}] [expr {$by - 0.13}] [expr {[lindex $bx end] + 0.13}] [expr {$by + 0.13}]
    }
    return [dict merge $d [dict create xs $xs gx $gx yg $yg ay $y by $by x1 [lindex $xs 0] x2 [lindex $xs end] pw $pw \
                               top [expr {$oy + [lindex $bb 3]}] bot [expr {$oy + [lindex $bb 1]}]]]
}

# A MIM capacitor from the kit's generator, centred at (x, y). The generator
# leaves out the TopVia1 (Vmim) of a plate under 2 um, drawing its contact area
# too small for one cut; that area is widened to the plate in the generated cell.
proc bpf::mim {w l x y} {
    set key "mim $w $l"
    if {![info exists ::bpf::made($key)]} {
            set g [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
        load $g
        if {$w < 2.0 || $l < 2.0} {
            bpf::R mimcc [expr {-$w/2.}] [expr {-$l/2.}] [expr {$w/2.}] [expr {$l/2.}]
        }
        select top cell
        set bb [box values]
        load $::bpf::cur
        set ::bpf::made($key) [list $g $bb]
    }
    lassign $::bpf::made($key) g bb
    box values [bpf::q [expr {$x + [lindex $bb 0]}]]um [bpf::q [expr {$y + [lindex $bb 1]}]]um \
        [bpf::q [expr {$x + [lindex $bb 0]}]]um [bpf::q [expr {$y + [lindex $bb 1]}]]um
    getcell $g
}

# Substrate tie strip (vssa) and n-well tie strip (vdda) with Metal1 over them
proc bpf::ptap {x1 x2 y {h 0.3}} {
    bpf::R psd $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    bpf::R psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
proc bpf::ntap {x1 x2 y {h 0.3}} {
    bpf::R nsd $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    bpf::R nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc bpf::newcell {name} {
    set ::bpf::cur $name
    load $name
    select top cell
    delete
    box values 0 0 0 0
}
