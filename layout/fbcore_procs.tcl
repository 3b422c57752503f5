# Drawing and wiring procedures for layout/fbcore.tcl. Every coordinate is in um.

namespace eval fb {
    variable cells {}
    variable channels {}
    variable segments {}
    variable kit sky130_fd_pr__
}

# PAINT
proc fb::q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc fb::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fb::q $x1]um [fb::q $y1]um [fb::q $x2]um [fb::q $y2]um
    paint $layer
}

proc fb::hwire {layer width x1 x2 y} {
    set h [expr {$width / 2.0}]
    fb::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc fb::vwire {layer width x y1 y2} {
    set h [expr {$width / 2.0}]
    fb::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc fb::square {layer x y half} {
    fb::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal pads are painted before the cut, so the cut keeps both layers.
proc fb::via {kind x y} {
    switch $kind {
        mcon { fb::square li $x $y 0.115; fb::square m1 $x $y 0.145; fb::square mcon $x $y 0.085 }
        via1 { fb::square m1 $x $y 0.16; fb::square m2 $x $y 0.16; fb::square via1 $x $y 0.13 }
        via2 { fb::rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]; fb::square m3 $x $y 0.165; fb::square via2 $x $y 0.14 }
        via3 { fb::square m3 $x $y 0.19; fb::square m4 $x $y 0.19; fb::square via3 $x $y 0.16 }
    }
}

proc fb::label {net layer x y} {
    fb::rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    magic::label $net c $layer
    port make
}

# OVERLAP GUARD
# Stubs and risers of different nets on one layer must never come closer than the
# layer's spacing; the script stops at the first clash instead of leaving a short. A strict
# claim keeps clear of its own net too, for wires that meet their net only through a via.
proc fb::claim {layer net x1 y1 x2 y2 {strict 0}} {
    variable segments
    set gap [dict get {m1 0.14 m2 0.14 m3 0.3 m4 0.3 li 0.17} $layer]
    foreach s $segments {
        lassign $s l n a1 b1 a2 b2
        if {$l ne $layer || ($n eq $net && !$strict)} continue
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) clashes with $n at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend segments [list $layer $net $x1 $y1 $x2 $y2]
}

# DEVICE CELLS
# Each device is drawn once by the kit's generator in a cell of its own. Its diffusion
# box is read back, so the terminals follow whatever offset the generator chose.
proc fb::device {name kind params} {
    variable cells
    variable kit
    set cell fbcore_$name
    load $cell
    set p [dict merge [sky130::${kit}${kind}_defaults] $params]
    sky130::${kit}${kind}_draw $p
    select top cell
    set bb [lmap v [select bbox] {magic::i2u $v}]
    set diff {}
    if {[string match *fet* $kind]} {
        box values {*}[select bbox]
        select area ndiff,pdiff,ndiffc,pdiffc,nmos,pmos
        set diff [lmap v [select bbox] {magic::i2u $v}]
        select clear
    }
    dict set cells $name [dict create cell $cell kind $kind params $p bbox $bb diff $diff]
    return $cell
}

# MIM unit size {w l} of one fbnet instance in the core's netlist, so the drawing follows it.
proc fb::units {path instance} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line "^$instance\\s.*\\smw=(\\S+)\\s+ml=(\\S+)" $text - w l]} {
        error "$path: no mw and ml on $instance"
    }
    return [list w $w l $l]
}

proc fb::info {name key} {
    variable cells
    set c [dict get $cells $name]
    if {[dict exists $c $key]} { return [dict get $c $key] }
    return [dict get $c params $key]
}

# Place a device with its origin at (x, y) and return an instance record.
proc fb::place {name x y} {
    load fbcore
    box values 0 0 0 0
    getcell [fb::info $name cell] child 0 0 parent [fb::q $x]um [fb::q $y]um
    return [dict create name $name x $x y $y]
}

# Terminal k of an instance: k = 0 is the leftmost diffusion, nf the rightmost.
proc fb::sd_x {inst k} {
    set d [fb::info [dict get $inst name] diff]
    set l [fb::info [dict get $inst name] l]
    return [expr {[dict get $inst x] + [lindex $d 0] + 0.145 + $k * ($l + 0.29)}]
}

proc fb::diff_y {inst side} {
    set d [fb::info [dict get $inst name] diff]
    return [expr {[dict get $inst y] + [lindex $d [expr {$side eq "top" ? 3 : 1}]]}]
}

# Gate contact row: above the diffusion when topc is set, else below it.
proc fb::gate_y {inst} {
    set name [dict get $inst name]
    set gpc [expr {[string match pfet* [fb::info $name kind]] ? 0.32 : 0.275}]
    if {[fb::info $name topc]} { return [expr {[fb::diff_y $inst top] + $gpc}] }
    return [expr {[fb::diff_y $inst bottom] - $gpc}]
}

proc fb::gate_x {inst k} {
    set l [fb::info [dict get $inst name] l]
    return [expr {[fb::sd_x $inst $k] + 0.145 + $l / 2.0}]
}

# Guard ring centre line, from the cell box: the tap is 0.17 wide and its well
# reaches 0.18 beyond it.
proc fb::ring {inst side} {
    set bb [fb::info [dict get $inst name] bbox]
    set inset 0.265
    switch $side {
        left   { return [expr {[dict get $inst x] + [lindex $bb 0] + $inset}] }
        right  { return [expr {[dict get $inst x] + [lindex $bb 2] - $inset}] }
        bottom { return [expr {[dict get $inst y] + [lindex $bb 1] + $inset}] }
        top    { return [expr {[dict get $inst y] + [lindex $bb 3] - $inset}] }
    }
}

# Tie diffusion k to the guard ring in local interconnect, sideways or along y.
proc fb::tie {inst k side} {
    set x [fb::sd_x $inst $k]
    set yc [expr {([fb::diff_y $inst top] + [fb::diff_y $inst bottom]) / 2.0}]
    switch $side {
        left - right { fb::hwire li 0.17 $x [fb::ring $inst $side] $yc }
        top - bottom { fb::vwire li 0.17 $x $yc [fb::ring $inst $side] }
    }
}

# CHANNELS
# A channel is a stack of horizontal metal2 tracks, one for each net, in the order given.
proc fb::channel {name y nets} {
    variable channels
    set tracks {}
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 0.45 + 0.6 * $i}]
        incr i
    }
    dict set channels $name [dict create y $y top [expr {$y + 0.6 * $i + 0.3}] tracks $tracks spans {}]
    return [expr {$y + 0.6 * $i + 0.3}]
}

proc fb::track {ch net} {
    variable channels
    return [dict get $channels $ch tracks $net]
}

proc fb::reach {ch net x} {
    variable channels
    set spans [dict get $channels $ch spans]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    dict set channels $ch spans $spans
}

# Metal1 from a terminal at (x, y) to the net's track, with a via1 on the track.
proc fb::stub {ch net x y} {
    fb::stubto $net $x $y [fb::track $ch $net]
    fb::reach $ch $net $x
}

proc fb::stubto {net x y t} {
    fb::claim m1 $net [expr {$x - 0.13}] [expr {min($y, $t)}] [expr {$x + 0.13}] [expr {max($y, $t)}]
    fb::claim m1 $net [expr {$x - 0.16}] [expr {$t - 0.16}] [expr {$x + 0.16}] [expr {$t + 0.16}]
    fb::vwire m1 0.26 $x $y $t
    fb::via via1 $x $t
}

# Metal3 from the net's track in one channel to its track in another, or to a height y.
proc fb::riser {net x from to {strict 0}} {
    set y1 [expr {[string is double $from] ? $from : [fb::track $from $net]}]
    set y2 [expr {[string is double $to] ? $to : [fb::track $to $net]}]
    fb::claim m3 $net [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] $strict
    fb::vwire m3 0.4 $x $y1 $y2
    foreach ch [list $from $to] {
        if {![string is double $ch]} {
            fb::via via2 $x [fb::track $ch $net]
            fb::reach $ch $net $x
        }
    }
}

# Metal4 down to the net's track: via3 and via2 on one metal3 pad, large enough for met3.6.
proc fb::drop {net x ch} {
    set t [fb::track $ch $net]
    fb::claim m3 $net [expr {$x - 0.25}] [expr {$t - 0.25}] [expr {$x + 0.25}] [expr {$t + 0.25}]
    fb::square m3 $x $t 0.25
    fb::via via3 $x $t
    fb::via via2 $x $t
    fb::reach $ch $net $x
}

# A riser at the first of the given places that keeps clear of every other metal3 wire.
proc fb::riserat {net xs from to} {
    foreach x $xs {
        if {![catch {fb::riser $net $x $from $to 1}]} { return $x }
    }
    error "no place for the riser of $net among $xs"
}

# Tracks are painted last, each from its leftmost to its rightmost connection.
proc fb::tracks {} {
    variable channels
    dict for {ch c} $channels {
        dict for {net span} [dict get $c spans] {
            lassign $span a b
            if {$b - $a < 0.4} { set b [expr {$a + 0.4}] }
            fb::hwire m2 0.32 [expr {$a - 0.1}] [expr {$b + 0.1}] [fb::track $ch $net]
        }
    }
}

# CAPACITOR ARRAYS
# cols x rows of one MIM cell, slot (row, col) holding {top bottom} nets, row 0 at the bottom.
# Top plates leave to the left on metal4 and bottom plates to the right on metal3, and both run
# along the gaps between columns to the channel ch, whose near edge is at y: below the array
# when dir is down, above it when up. The row nearest the channel takes the wires nearest its
# column, so no wire crosses another row's. The channel must hold the top-plate nets further
# from the array than the bottom-plate nets, so that no drop pad lands on a riser.
proc fb::caparray {name x y cols rows slots ch {dir down}} {
    set bb [fb::info $name bbox]
    set w [fb::info $name w]
    set pw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set ph [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set span [expr {1.1 * $rows}]
    set gap [fb::capgap $rows]
    set x0 [expr {$x + max(2.6, $span + 1.5)}]
    set height [expr {$rows * ($ph + 1.5) - 1.5}]
    set y0 [expr {$dir eq "down" ? $y + 1.5 : $y - 1.5 - $height}]
    for {set c 0} {$c < $cols} {incr c} {
        set pl [expr {$x0 + $c * ($pw + $gap)}]
        set pr [expr {$pl + $pw}]
        set cx [expr {$pl + $pw / 2.0}]
        for {set r 0} {$r < $rows} {incr r} {
            lassign [lindex $slots $r $c] top bottom
            set k [expr {$dir eq "down" ? $r : $rows - 1 - $r}]
            set cy [expr {$y0 + $r * ($ph + 1.5) + $ph / 2.0}]
            fb::place $name $cx $cy
            fb::claim m3 $bottom $pl [expr {$cy - $ph / 2.0}] $pr [expr {$cy + $ph / 2.0}]

            # top plate
            set xt [expr {$pl - 1.1 - 1.1 * $k}]
            set edge [expr {$cx - $w / 2.0 - 0.535 + 0.3}]
            fb::hwire m4 0.6 $xt $edge $cy
            fb::vwire m4 0.6 $xt [fb::track $ch $top] $cy
            fb::drop $top $xt $ch
            fb::reach $ch $top $xt

            # bottom plate
            set xb [expr {$pr + 0.2 + 1.1 * $k}]
            fb::hwire m3 0.6 $pr $xb $cy
            fb::riser $bottom $xb $ch $cy
        }
    }
    set xend [expr {$x0 + $cols * ($pw + $gap) - $gap}]
    set yend [expr {$y0 + $height}]
    return [list [expr {$xend + $span + 1.1}] [expr {$dir eq "down" ? $yend + 0.5 : $y0 - 0.5}]]
}

# Gap between columns: one wire pitch for each row, and 1.4 um from the last riser to the
# next bottom plate for the kit's MIM spacing to other metal3.
proc fb::capgap {rows} { return [expr {max(4.8, 1.1 * $rows + 0.7)}] }

# FEEDBACK BANKS
# One network in chain order, element 1 (at out) on the left and the range switch on the
# right. Column i holds element i: its transistor next to the channel ch, a bank channel of
# five tracks beyond it, then the element's four MIM units of one cell in a column, each from
# joint a (bottom plate) to joint b (top plate). A joint takes t0
# or t1 by the parity of its place in the chain, so over any column the tracks carry the two
# joints of that element only. A vss shield on metal3 and metal4 stands at both ends, and the
# first one goes on to the channel's shield track vsskey. A dummy column beyond each end shield
# and a dummy row along the far edge close the array. dir is 1
# for a bank above ch, whose top is then at ych, and -1 for one below it. x0 is the left edge
# of the dummy column. Returns the bank's far edge.
proc fb::bank {range x0 ch ych dir element switch unit vsskey} {
    set joints [list out n1$range n2$range n3$range n4$range n5$range end$range]
    set eb [fb::info $element bbox]
    set ub [fb::info $unit bbox]
    set tw [expr {[lindex $eb 2] - [lindex $eb 0]}]
    set pw [expr {[lindex $ub 2] - [lindex $ub 0]}]
    set uh [expr {[lindex $ub 3] - [lindex $ub 1]}]
    set pitch [fb::bankpitch $element $unit]
    set side [expr {$dir > 0 ? "top" : "bottom"}]

    # ROWS
    # Cells keep the origin their generator drew them at, so every place is taken from the box.
    set ex [expr {([lindex $eb 0] + [lindex $eb 2]) / 2.0}]
    set ux [expr {([lindex $ub 0] + [lindex $ub 2]) / 2.0}]
    set uy [expr {([lindex $ub 1] + [lindex $ub 3]) / 2.0}]
    set yt [expr {$ych + ($dir > 0 ? 0.6 - [lindex $eb 1] : -0.6 - [lindex $eb 3])}]
    set yb [expr {$yt + ($dir > 0 ? [lindex $eb 3] + 0.3 : [lindex $eb 1] - 0.3)}]
    set tracks {}
    foreach name {m in t0 t1 vss} {
        dict set tracks $name [expr {$yb + $dir * (0.45 + 0.6 * [dict size $tracks])}]
    }
    set rows {}
    for {set r 0} {$r < 5} {incr r} {
        lappend rows [expr {$yb + $dir * (3.8 + $uh / 2.0 + $r * ($uh + 1.2))}]
    }
    set yend [expr {[lindex $rows end] + $dir * ($uh / 2.0 + 0.9)}]
    set segments {}

    set shields [list [expr {$x0 + $pitch}]]
    set x1 [expr {[lindex $shields 0] + max(1.4 + $pw / 2.0, $tw / 2.0 + 0.7)}]
    for {set i 1} {$i <= 6} {incr i} {
        set xc [expr {$x1 + ($i - 1) * $pitch}]
        set a [lindex $joints [expr {$i - 1}]]
        set b [lindex $joints $i]
        set ta t[expr {($i - 1) % 2}]
        set tb t[expr {$i % 2}]
        set m m$range$i

        # ELEMENT
        set inst [fb::place $element [expr {$xc - $ex}] $yt]
        set edge [fb::diff_y $inst $side]
        set nf [fb::info $element nf]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} {
                fb::tie $inst $k $side
                continue
            }
            set track [expr {$k % 4 ? $tb : $ta}]
            set net [expr {$k % 4 ? $b : $a}]
            fb::stubto $net [fb::sd_x $inst $k] $edge [dict get $tracks $track]
            dict lappend segments [list $track $net] [fb::sd_x $inst $k]
        }
        fb::stubto $m [fb::sd_x $inst 1] $edge [dict get $tracks m]
        dict lappend segments [list m $m] [fb::sd_x $inst 1]
        set gy [fb::gate_y $inst]
        fb::hwire m1 0.23 [expr {[fb::gate_x $inst 0] - 0.3}] [expr {[fb::gate_x $inst [expr {$nf - 1}]] + 0.3}] $gy
        fb::stub $ch g$range$i [fb::gate_x $inst 0] $gy

        # UNITS
        # All four units span the element, top plates on joint b and bottom plates on joint a.
        # The top plates meet on metal4 at the capacitor's centre line, which comes down to b's
        # track. The inner two units meet on the generator's bottom-plate strip over their gap,
        # at its width: a step of a few nm off a wide plate is a notch. The well net m rises
        # from its track to the channel on the same line.
        foreach y [lrange $rows 0 3] { fb::place $unit [expr {$xc - $ux}] [expr {$y - $uy}] }
        lassign $rows y1 y2 y3 y4
        set xm [expr {$xc - $pw / 2.0 + 0.2 + [fb::info $unit w] / 2.0}]
        fb::vwire m4 0.52 $xm $y4 [dict get $tracks $tb]
        fb::pad $b $xm [dict get $tracks $tb]
        dict lappend segments [list $tb $b] $xm
        fb::via via2 $xm [dict get $tracks m]
        dict lappend segments [list m $m] $xm
        fb::riser $m $xm [dict get $tracks m] $ch
        fb::vwire m4 0.48 [expr {$xc + $pw / 2.0 - 0.26}] $y2 $y3

        # joint a straight into the near unit
        set xn [expr {$xm + 1.5}]
        fb::riser $a $xn [dict get $tracks $ta] [expr {$y1 - $dir * ($uh / 2.0 - 0.3)}]
        fb::via via2 $xn [dict get $tracks $ta]
        dict lappend segments [list $ta $a] $xn
        if {$i == 1} { fb::riser out $xn [dict get $tracks $ta] $ch }

        # and on metal4 along the left gap to the far unit, from a tab at each unit's outer corner
        set xa [expr {$xc - $pw / 2.0 - 0.53}]
        set ya1 [expr {$y1 - $dir * ($uh / 2.0 - 0.19)}]
        set ya4 [expr {$y4 + $dir * ($uh / 2.0 - 0.19)}]
        foreach y [list $ya1 $ya4] {
            fb::rect m3 [expr {$xa - 0.19}] [expr {$y - 0.19}] [expr {$xc - $pw / 2.0 + 0.1}] [expr {$y + 0.19}]
            fb::via via3 $xa $y
        }
        fb::vwire m4 0.5 $xa $ya1 $ya4

        # joint a again along the near unit's contact side into the second unit
        set xf [expr {$xc + $pw / 2.0 + 0.65}]
        set yj [expr {$y2 - $dir * ($uh / 2.0 - 0.3)}]
        fb::riser $a $xf [dict get $tracks $ta] $yj
        fb::hwire m3 0.4 [expr {$xc + $pw / 2.0 - 0.4}] $xf $yj
        fb::via via2 $xf [dict get $tracks $ta]
        dict lappend segments [list $ta $a] $xf
    }
    # No shield stands between the columns. Shields there put about 7 fF to vss on every joint,
    # and without them chain nodes that are not neighbours still couple by less than 0.02 fF.
    lappend shields [expr {$xf + 0.7}]

    # DUMMIES
    # An end column is tied to the outer shield next to it, and the far row to a metal4 rail
    # along the far edge between the two shields.
    for {set c 0} {$c <= 7} {incr c} {
        set xc [expr {$x1 + ($c - 1) * $pitch}]
        if {$c == 0 || $c == 7} {
            foreach y $rows { fb::dummy $unit $xc $y [lindex $shields [expr {min($c, 1)}]] }
        } else {
            fb::dummy $unit $xc [lindex $rows end] {} $yend
        }
    }
    fb::hwire m4 0.4 {*}$shields $yend

    # RANGE SWITCH
    set sb [fb::info $switch bbox]
    set xc [expr {$x1 + 5 * $pitch}]
    set xs [expr {max($xc + $tw / 2.0 + 1.4, [lindex $shields end] + 0.6) - [lindex $sb 0]}]
    set inst [fb::place $switch $xs [expr {$ych + ($dir > 0 ? 0.6 - [lindex $sb 1] : -0.6 - [lindex $sb 3])}]]
    set edge [fb::diff_y $inst $side]
    set end [lindex $joints 6]
    fb::stubto $end [fb::sd_x $inst 0] $edge [dict get $tracks t0]
    dict lappend segments [list t0 $end] [fb::sd_x $inst 0]
    set xi [fb::sd_x $inst 1]
    set xr [expr {$xi + 0.6}]
    fb::stubto in $xi $edge [dict get $tracks in]
    fb::riser in $xr [dict get $tracks in] $ch
    fb::via via2 $xr [dict get $tracks in]
    dict lappend segments [list in in] $xi $xr
    fb::stub $ch sel_[dict get {h hi l lo} $range] $xs [fb::gate_y $inst]
    set xg [fb::ring $inst left]
    set yc [expr {([fb::diff_y $inst top] + [fb::diff_y $inst bottom]) / 2.0}]
    fb::via mcon $xg $yc
    # the switch's body reaches vss at the last shield, so no vss track runs along the joints' tracks
    fb::stubto vss $xg $yc [dict get $tracks vss]
    dict lappend segments [list vss vss#switch] $xg [lindex $shields end]

    # SHIELDS
    set ys [dict get $tracks vss]
    foreach x $shields {
        fb::riser vss $x $ys $yend
        fb::vwire m4 0.4 $x $ys $yend
        fb::via via3 $x $ys
        fb::via via3 $x $yend
        fb::via via2 $x $ys
    }
    dict lappend segments [list vss vss] [lindex $shields 0]
    set xv [lindex $shields 0]
    set yv [fb::track $ch $vsskey]
    fb::riser vss $xv $ys $yv
    fb::via via2 $xv $yv
    fb::reach $ch $vsskey $xv

    # BANK CHANNEL
    dict for {key places} $segments {
        lassign $key track net
        set y [dict get $tracks $track]
        set left [expr {[tcl::mathfunc::min {*}$places] - 0.25}]
        set right [expr {max([tcl::mathfunc::max {*}$places] + 0.25, $left + 0.4)}]
        fb::claim m2 $net $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        fb::hwire m2 0.32 $left $right $y
    }
    return $yend
}

# A dummy unit centred at (cx, cy) with both plates on vss: metal4 joins the top plate to the
# bottom plate's strip and runs on to the shield at xs, or without xs along y to the rail at yr.
proc fb::dummy {unit cx cy xs {yr {}}} {
    set ub [fb::info $unit bbox]
    set pw [expr {[lindex $ub 2] - [lindex $ub 0]}]
    fb::place $unit [expr {$cx - ([lindex $ub 0] + [lindex $ub 2]) / 2.0}] [expr {$cy - ([lindex $ub 1] + [lindex $ub 3]) / 2.0}]
    set plate [expr {$cx - $pw / 2.0 + 0.2 + [fb::info $unit w]}]
    set strip [expr {$cx + $pw / 2.0 - 0.02}]
    fb::hwire m4 0.6 [expr {$plate - 0.7}] [expr {$strip - 0.3}] $cy
    if {$xs eq ""} {
        fb::vwire m4 0.6 [expr {$strip - 0.3}] $cy $yr
    } elseif {$xs > $cx} {
        fb::hwire m4 0.6 [expr {$strip - 0.3}] $xs $cy
    } else {
        fb::hwire m4 0.6 $xs [expr {$cx - $pw / 2.0 + 1.5}] $cy
    }
}

# Column pitch of a bank, as drawn by fb::bank.
proc fb::bankpitch {element unit} {
    set eb [fb::info $element bbox]
    set ub [fb::info $unit bbox]
    return [expr {max([lindex $ub 2] - [lindex $ub 0] + 3.0, [lindex $eb 2] - [lindex $eb 0] + 1.4)}]
}

# Depth of a bank from its channel edge to its far edge, as drawn by fb::bank.
proc fb::bankdepth {element unit} {
    set eb [fb::info $element bbox]
    set ub [fb::info $unit bbox]
    set uh [expr {[lindex $ub 3] - [lindex $ub 1]}]
    return [expr {0.9 + [lindex $eb 3] - [lindex $eb 1] + 3.8 + 5.0 * $uh + 4.8 + 0.9}]
}

# Metal3 pad with via2 and via3, where metal4 comes down to a metal2 track.
proc fb::pad {net x y} {
    fb::claim m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    fb::square m3 $x $y 0.25
    fb::via via3 $x $y
    fb::via via2 $x $y
}

# Metal2 from a point to a metal3 track at xt, with via1 at the point and via2 at the track.
proc fb::jog {net x y xt} {
    fb::claim m2 $net [expr {min($x, $xt) - 0.185}] [expr {$y - 0.16}] [expr {max($x, $xt) + 0.185}] [expr {$y + 0.16}]
    fb::via via1 $x $y
    fb::hwire m2 0.32 $x $xt $y
    fb::via via2 $xt $y
}

# STACKS
# Single units on one column, centred at cx from y upward, at the pitch where the poly contacts
# of neighbours coincide, so every real unit shares one gate. nets holds {drain source} for each
# row. The source strip faces side; dtracks and stracks map nets to metal3 tracks on the drain
# and source sides. The gate is taken at the rows in grows to the source-side track of gate.
# A dummy row with its own poly closes each end, gate, drain and source on dummy.
proc fb::stack {name cx y nets side dtracks stracks gate grows dummy} {
    set w [fb::info $name w]
    set l [fb::info $name l]
    set gpc [expr {[string match pfet* [fb::info $name kind]] ? 0.32 : 0.275}]
    set dy [expr {$w + 2 * $gpc}]
    set n [llength $nets]
    set out [expr {$side eq "east" ? 1 : -1}]
    set ks [expr {$side eq "east" ? 1 : 0}]
    set kd [expr {1 - $ks}]
    set rows {}
    for {set r 0} {$r < $n} {incr r} { lappend rows [list [expr {$y + $r * $dy}] [lindex $nets $r]] }
    lappend rows [list [expr {$y - $dy - 0.6}] dummy] [list [expr {$y + ($n - 1) * $dy + $dy + 0.6}] dummy]
    foreach row $rows {
        lassign $row yc pair
        set inst [fb::place $name $cx $yc]
        set xs [fb::sd_x $inst $ks]
        set xd [fb::sd_x $inst $kd]
        if {$pair eq "dummy"} {
            fb::rect m1 [expr {min($xs, $xd) - 0.115}] [expr {$yc - 0.12}] [expr {max($xs, $xd) + 0.115}] [expr {$yc + 0.12}]
            set far [expr {$yc < $y ? -1 : 1}]
            fb::vwire m1 0.26 $cx $yc [expr {$yc + $far * ($w / 2.0 + $gpc)}]
            fb::jog $dummy $xs $yc [dict get $stracks $dummy]
            continue
        }
        lassign $pair drain source
        fb::jog $drain $xd $yc [dict get $dtracks $drain]
        fb::jog $source $xs $yc [dict get $stracks $source]
    }
    foreach r $grows {
        set yg [expr {$y + $r * $dy + $w / 2.0 + $gpc}]
        set xv [expr {[fb::sd_x [dict create name $name x $cx y $y] $ks] + $out * 0.455}]
        fb::hwire m1 0.23 $cx $xv $yg
        fb::jog $gate $xv $yg [dict get $stracks $gate]
    }
    return [list [expr {$y - $dy - 0.6 - $w / 2.0 - $gpc - 0.3}] [expr {$y + $n * $dy + 0.6 + $w / 2.0 + $gpc + 0.3}]]
}

# Tap strip from x1 to x2 at y, with its contacts and local interconnect; kind psd or nsd.
proc fb::tapstrip {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    fb::rect $kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    fb::rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    fb::rect li [expr {$x1 + 0.02}] [expr {$y - 0.165}] [expr {$x2 - 0.02}] [expr {$y + 0.165}]
}

# A tap strip's local interconnect up to a metal3 track at xt.
proc fb::tapto {net xt y {dir -1}} {
    fb::via mcon [expr {$xt + $dir * 0.9}] $y
    fb::hwire m1 0.29 [expr {$xt + $dir * 0.9}] [expr {$xt + $dir * 0.45}] $y
    fb::jog $net [expr {$xt + $dir * 0.45}] $y $xt
}

# COMMON CENTROID
# Slots (col, row) of a cols x rows array go in mirror pairs about the centre. The most central
# pair takes first, the outermost last, and the rest go out from the centre to the group with
# the largest share still to place, so every group spreads evenly over the array.
proc fb::centroid {cols rows dx dy groups first last} {
    set pairs {}
    for {set c 0} {$c < $cols / 2} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set d [expr {hypot(($c - ($cols - 1) / 2.0) * $dx, ($r - ($rows - 1) / 2.0) * $dy)}]
            lappend pairs [list $c $r $d]
        }
    }
    set pairs [lsort -real -index 2 $pairs]
    set slots {}
    set order [lrange $pairs 1 end]
    if {[llength $last]} {
        set outer [lindex $pairs end]
        set order [lrange $pairs 1 end-1]
        dict set slots [lrange $outer 0 1] [lindex $last 0]
        dict set slots [list [expr {$cols - 1 - [lindex $outer 0]}] [expr {$rows - 1 - [lindex $outer 1]}]] [lindex $last 1]
    }
    set centre [lindex $pairs 0]
    dict set slots [lrange $centre 0 1] [lindex $first 0]
    dict set slots [list [expr {$cols - 1 - [lindex $centre 0]}] [expr {$rows - 1 - [lindex $centre 1]}]] [lindex $first 1]
    set left [dict create {*}$groups]
    foreach pair $order {
        set best {}
        set score -1
        foreach {g total} $groups {
            set share [expr {double([dict get $left $g]) / $total}]
            if {$share > $score} { set score $share; set best $g }
        }
        dict incr left $best -1
        lassign $pair c r
        dict set slots [list $c $r] $best
        dict set slots [list [expr {$cols - 1 - $c}] [expr {$rows - 1 - $r}]] $best
    }
    return $slots
}

proc fb::vtap {kind x y1 y2} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    fb::rect $kind [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    fb::rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
    fb::rect li [expr {$x - 0.165}] [expr {$y1 + 0.42}] [expr {$x + 0.165}] [expr {$y2 - 0.42}]
}
