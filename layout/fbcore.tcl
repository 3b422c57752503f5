# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fbcore.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here fbcore_procs.tcl]
set out [file join [file dirname $here] build layout]
file delete -force $out
file mkdir $out
cd $out
snap internal

# DEVICE CELLS
fb::device fol  nfet_01v8 {w 2 l 2 guard 1 topc 1 botc 0}            ;# follower, gate up
fb::device sink nfet_01v8 {w 2 l 2 guard 1 topc 0 botc 1}            ;# sink, gate down
fb::device prh  pfet_01v8 {w 1 l 1 nf 2 guard 1 topc 0 botc 1}       ;# hi element, both halves
fb::device prl  pfet_01v8 {w 1 l 1 nf 20 guard 1 topc 0 botc 1}      ;# lo element, 10 units a half
fb::device sw   nfet_01v8 {w 0.42 l 1 guard 1 topc 0 botc 1}         ;# range switch
fb::device chi  cap_mim_m3_1 {w 9.6 l 9.6}
fb::device clo  cap_mim_m3_1 {w 26.5 l 26.5}
fb::device dac  nfet_01v8 {w 0.42 l 16 guard 0}                     ;# trim DAC unit
fb::device ref  nfet_01v8 {w 1 l 4 guard 0}                          ;# reference mirror unit
fb::device rep  pfet_01v8 {w 1 l 1 guard 0}                          ;# replica unit
fb::device son  nfet_01v8 {w 0.42 l 2 guard 1 topc 1 botc 0}         ;# steering and park
fb::device ninv nfet_01v8 {w 0.42 l 0.15 guard 1 topc 1 botc 0}
fb::device pinv pfet_01v8 {w 0.84 l 0.15 guard 1 topc 1 botc 0}
fb::device n054 nfet_01v8 {w 0.5 l 4 guard 1 topc 1 botc 0}          ;# servo diode
fb::device p24  pfet_01v8 {w 2 l 4 guard 1 topc 1 botc 0}
fb::device p14  pfet_01v8 {w 1 l 4 guard 1 topc 1 botc 0}
fb::device psw  pfet_01v8 {w 0.42 l 2 guard 1 topc 1 botc 0}         ;# boost switch
fb::device ccc  cap_mim_m3_1 {w 14 l 14}                             ;# servo Miller capacitor

load fbcore

# TRIM DAC
# 4 x 38 units of 0.42/16 with gates on line: the line diode, the base and the five binary
# legs in one common-centroid array. The central pair holds leg 0 and a spare unit tied to
# line on all three terminals; a dummy row closes every column and a dummy column each side.
set dacslots [fb::centroid 4 38 20.0 0.97 {line 48 base 12 d4 8 d3 4 d2 2 d1 1} {d0 spare} {}]
set s 8.145
set ydac 3.5
set dy 0.97
set dnets {line idac d4 d3 d2 d1 d0}
set x [expr {2.0 + 8.29}]
set xd0 $x
set vss0 [expr {$x + $s + 1.15}]
set line0 [expr {$vss0 + 0.8}]
set xc0 [expr {$line0 + 1.15 + $s}]
set xc1 [expr {$xc0 + 2 * $s + 7.1}]
set line1 [expr {$xc1 + $s + 1.15}]
set vss1 [expr {$line1 + 0.8}]
set line2 [expr {$vss1 + 0.8}]
set xc2 [expr {$line2 + 1.15 + $s}]
set xc3 [expr {$xc2 + 2 * $s + 7.1}]
set line3 [expr {$xc3 + $s + 1.15}]
set vss2 [expr {$line3 + 0.8}]
set xd1 [expr {$vss2 + 1.15 + $s}]
set pairs(0) {}
set pairs(1) {}
set i 0
foreach net $dnets {
    dict set pairs(0) $net [expr {$xc0 + $s + 1.15 + 0.8 * $i}]
    dict set pairs(1) $net [expr {$xc2 + $s + 1.15 + 0.8 * $i}]
    incr i
}
set columns [list \
    [list $xc0 west 0 $pairs(0) [list vss $vss0 line $line0]] \
    [list $xc1 east $dy $pairs(0) [list vss $vss1 line $line1]] \
    [list $xc2 west 0 $pairs(1) [list vss $vss1 line $line2]] \
    [list $xc3 east $dy $pairs(1) [list vss $vss2 line $line3]]]
set c 0
foreach column $columns {
    lassign $column xc side offset dtracks stracks
    set nets {}
    for {set r 0} {$r < 38} {incr r} {
        set g [dict get $dacslots [list $c $r]]
        lappend nets [dict get {line {line vss} base {idac vss} d0 {d0 vss} d1 {d1 vss} d2 {d2 vss} d3 {d3 vss} d4 {d4 vss} spare {line line}} $g]
    }
    fb::stack dac $xc [expr {$ydac + $offset / 2.0}] $nets $side $dtracks $stracks line {9 28} vss
    incr c
}
set dummies [lrepeat 38 dummy]
fb::stack dac $xd0 $ydac $dummies east {} [list vss $vss0] {} {} vss
lassign [fb::stack dac $xd1 [expr {$ydac + $dy / 2.0}] $dummies west {} [list vss $vss2] {} {} vss] ybot ytop
set xdac [expr {$xd1 + 8.29}]
set ytap [expr {$ytop + 0.4}]
# Substrate taps around and through the array keep every unit within 15 um of one (LU.2).
fb::tapstrip psd 1.05 [expr {$xdac + 0.95}] 0.6
fb::tapstrip psd 1.05 [expr {$xdac + 0.95}] $ytap
foreach x [list 1.3 $vss0 [expr {$xc0 + $s + 3.55}] $vss1 [expr {$xc2 + $s + 3.55}] $vss2 [expr {$xdac + 0.7}]] {
    fb::vtap psd $x 0.6 $ytap
}
set y0 [expr {$ytap + 0.6}]
set ca [fb::channel dac $y0 {d0 d1 d2 d3 d4 idac line vss vdd n0 n1 n2 n3 n4 nb vf iref vbp p3}]
foreach x [list $vss0 $vss1 $vss2] {
    fb::tapto vss $x 0.6
    fb::tapto vss $x $ytap
    fb::riser vss $x 0.6 dac
}
foreach x [list $line0 $line1 $line2 $line3] { fb::riser line $x [expr {$ydac - 0.5}] dac }
foreach k {0 1} {
    dict for {net x} $pairs($k) { fb::riser $net $x [expr {$ydac - 0.5}] dac }
}

# REPLICA UNITS
# 49 units of 1/1 and three spares tied to rg, 4 x 13 in one n-well at vcm, with dummy
# rows and columns on vcm
set repslots [fb::centroid 4 13 3.0 1.64 {real 24} {real spare} {spare spare}]
set s 0.645
set dy 1.64
set x [expr {$xdac + 3.5 + 0.79}]
set rd0 $x
set vcm0 [expr {$x + $s + 1.15}]
set rg0 [expr {$vcm0 + 0.8}]
set rc0 [expr {$rg0 + 1.15 + $s}]
set ridac0 [expr {$rc0 + $s + 1.15}]
set rgd0 [expr {$ridac0 + 0.8}]
set rc1 [expr {$rgd0 + 1.15 + $s}]
set rg1 [expr {$rc1 + $s + 1.15}]
set vcm1 [expr {$rg1 + 0.8}]
set rg2 [expr {$vcm1 + 0.8}]
set rc2 [expr {$rg2 + 1.15 + $s}]
set ridac1 [expr {$rc2 + $s + 1.15}]
set rgd1 [expr {$ridac1 + 0.8}]
set rc3 [expr {$rgd1 + 1.15 + $s}]
set rg3 [expr {$rc3 + $s + 1.15}]
set vcm2 [expr {$rg3 + 0.8}]
set rd1 [expr {$vcm2 + 1.15 + $s}]
set yrep 4.5
set columns [list \
    [list $rc0 west 0 [list idac $ridac0 rg $rgd0] [list vcm $vcm0 rg $rg0]] \
    [list $rc1 east $dy [list idac $ridac0 rg $rgd0] [list vcm $vcm1 rg $rg1]] \
    [list $rc2 west 0 [list idac $ridac1 rg $rgd1] [list vcm $vcm1 rg $rg2]] \
    [list $rc3 east $dy [list idac $ridac1 rg $rgd1] [list vcm $vcm2 rg $rg3]]]
set c 0
foreach column $columns {
    lassign $column xc side offset dtracks stracks
    set nets {}
    for {set r 0} {$r < 13} {incr r} {
        lappend nets [dict get {real {idac vcm} spare {rg rg}} [dict get $repslots [list $c $r]]]
    }
    fb::stack rep $xc [expr {$yrep + $offset / 2.0}] $nets $side $dtracks $stracks rg {4 8} vcm
    incr c
}
set dummies [lrepeat 13 dummy]
lassign [fb::stack rep $rd0 $yrep $dummies east {} [list vcm $vcm0] {} {} vcm] ybot
lassign [fb::stack rep $rd1 [expr {$yrep + $dy / 2.0}] $dummies west {} [list vcm $vcm2] {} {} vcm] - ytop
set xrep [expr {$rd1 + 0.79}]
set ylow [expr {$ybot - 0.6}]
set yhigh [expr {$ytop + 0.6}]
fb::rect nwell [expr {$rd0 - 2.0}] [expr {$ylow - 0.6}] [expr {$xrep + 1.2}] [expr {$yhigh + 0.6}]
fb::tapstrip nsd [expr {$rd0 - 1.6}] [expr {$xrep + 0.8}] $ylow
fb::tapstrip nsd [expr {$rd0 - 1.6}] [expr {$xrep + 0.8}] $yhigh
foreach x [list [expr {$rd0 - 1.35}] $vcm0 $vcm1 $vcm2 [expr {$xrep + 0.55}]] {
    fb::vtap nsd $x $ylow $yhigh
}
foreach x [list $vcm0 $vcm1 $vcm2] dir {1 1 -1} {
    fb::tapto vcm $x $ylow $dir
    fb::tapto vcm $x $yhigh $dir
}
set yout [expr {$yhigh + 0.6}]
set top [fb::channel replica $yout {idac vcm rg vf}]
foreach x [list $ridac0 $ridac1] { fb::riser idac $x [expr {$yrep - 0.5}] replica }
foreach x [list $vcm0 $vcm1 $vcm2] { fb::riser vcm $x $ylow replica }
foreach x [list $rg0 $rgd0 $rg1 $rg2 $rgd1 $rg3] { fb::riser rg $x [expr {$yrep - 0.5}] replica }

# SERVO MILLER CAPACITOR
lassign [fb::caparray ccc [expr {$xrep - 15.86 - 1.4}] $top 1 1 {{{idac vf}}} replica] xcap ycap
set xright [expr {max($xrep, $xcap) + 1.0}]

# STEERING AND SERVO ROWS
# nmos row: drains and sources down to the DAC channel, gates up to the middle channel;
# pmos row: drains and sources down to the middle channel, gates up to its own
set nrow {}
for {set i 0} {$i < 5} {incr i} {
    lappend nrow [list son idac d$i code$i body] [list son vdd d$i n$i body] [list ninv n$i vss code$i tie]
}
lappend nrow {ninv nb vss boost tie} {fol vf vss idac tie} {n054 vf vss vf tie}
set prow {}
for {set i 0} {$i < 5} {incr i} { lappend prow [list pinv n$i vdd code$i tie] }
lappend prow {pinv nb vdd boost tie} {psw line pb nb body} {p14 p3 vdd p3 tie} {p14 line vdd p3 tie}
lappend prow {p14 pb vdd p3 tie} {p14 pb vdd p3 tie} {p14 pb vdd p3 tie}
lappend prow {p24 vbp vdd vbp tie} {p24 vf vdd vbp tie} {p24 vf vdd vbp tie} {p24 vf vdd vbp tie}

proc devicerow {devices y below above body xstart} {
    set x $xstart
    foreach device $devices {
        lassign $device name drain source gate bulk
        set bb [fb::info $name bbox]
        set x [expr {$x - [lindex $bb 0]}]
        set inst [fb::place $name $x $y]
        fb::stub $below $drain [fb::sd_x $inst 0] [fb::diff_y $inst bottom]
        fb::stub $below $source [fb::sd_x $inst 1] [fb::diff_y $inst bottom]
        fb::stub $above $gate $x [fb::gate_y $inst]
        if {$bulk eq "tie"} {
            fb::tie $inst 1 right
        } else {
            set xr [fb::ring $inst left]
            set yc [expr {([fb::diff_y $inst top] + [fb::diff_y $inst bottom]) / 2.0}]
            fb::via mcon $xr $yc
            fb::stub $below $body $xr $yc
        }
        set x [expr {$x + [lindex $bb 2] + 0.6}]
    }
    return $x
}

set xrows 19.0
set yn [expr {$ca + 0.6 + 2.0}]
set cb [expr {$yn + 2.0 + 0.6}]
set top [fb::channel middle $cb {code0 code1 code2 code3 code4 boost idac n0 n1 n2 n3 n4 vf nb vbp p3 line pb vdd}]
set yp [expr {$top + 0.6 + 2.1}]
set cd [expr {$yp + 2.1 + 0.6}]
set top [fb::channel pgate $cd {code0 code1 code2 code3 code4 boost nb p3 vbp}]
set xn [devicerow $nrow $yn dac middle vss $xrows]
set xp [devicerow $prow $yp middle pgate vdd $xrows]
fb::rect nwell [expr {$xrows - 0.2}] [expr {$yp - 2.3}] [expr {$xp - 0.4}] [expr {$yp + 2.3}]
set ylower $top

# REFERENCE MIRROR
# 4 x 26 units of 1/4 with gates on iref: 50 for the reference diode, 50 for the pmos line
# and one for the fine line, plus three spares tied to iref
set refslots [fb::centroid 4 26 10.0 1.55 {iref 25 vbp 25} {p3 spare} {spare spare}]
set s 2.145
set dy 1.55
set x [expr {max($xn, $xp) + 1.5}]
set fv0 $x
set fi0 [expr {$x + 0.8}]
set fc0 [expr {$fi0 + 1.15 + $s}]
set fc1 [expr {$fc0 + 2 * $s + 3.9}]
set fi1 [expr {$fc1 + $s + 1.15}]
set fv1 [expr {$fi1 + 0.8}]
set fi2 [expr {$fv1 + 0.8}]
set fc2 [expr {$fi2 + 1.15 + $s}]
set fc3 [expr {$fc2 + 2 * $s + 3.9}]
set fi3 [expr {$fc3 + $s + 1.15}]
set fv2 [expr {$fi3 + 0.8}]
set ftracks(0) {}
set ftracks(1) {}
set i 0
foreach net {iref vbp p3} {
    dict set ftracks(0) $net [expr {$fc0 + $s + 1.15 + 0.8 * $i}]
    dict set ftracks(1) $net [expr {$fc2 + $s + 1.15 + 0.8 * $i}]
    incr i
}
set yref [expr {$ca + 3.5}]
set columns [list \
    [list $fc0 west 0 $ftracks(0) [list vss $fv0 iref $fi0]] \
    [list $fc1 east $dy $ftracks(0) [list vss $fv1 iref $fi1]] \
    [list $fc2 west 0 $ftracks(1) [list vss $fv1 iref $fi2]] \
    [list $fc3 east $dy $ftracks(1) [list vss $fv2 iref $fi3]]]
set c 0
set ybot 1e9
set ytop -1e9
foreach column $columns {
    lassign $column xc side offset dtracks stracks
    set nets {}
    for {set r 0} {$r < 26} {incr r} {
        lappend nets [dict get {iref {iref vss} vbp {vbp vss} p3 {p3 vss} spare {iref iref}} [dict get $refslots [list $c $r]]]
    }
    lassign [fb::stack ref $xc [expr {$yref + $offset / 2.0}] $nets $side $dtracks $stracks iref {8 17} vss] low high
    set ybot [expr {min($ybot, $low)}]
    set ytop [expr {max($ytop, $high)}]
    incr c
}
set xref [expr {$fv2 + 0.3}]
set ylow [expr {$ybot - 0.6}]
set yhigh [expr {$ytop + 0.6}]
fb::tapstrip psd [expr {$fv0 - 0.3}] $xref $ylow
fb::tapstrip psd [expr {$fv0 - 0.3}] $xref $yhigh
foreach x [list $fv0 [expr {$fc0 + $s + 1.95}] $fv1 [expr {$fc2 + $s + 1.95}] $fv2] {
    fb::vtap psd $x $ylow $yhigh
}
foreach x [list $fv0 $fv1 $fv2] dir {1 1 -1} {
    fb::tapto vss $x $yhigh $dir
    fb::riser vss $x $yhigh dac
}
foreach x [list $fi0 $fi1 $fi2 $fi3] { fb::riser iref $x [expr {$ytop - 1.0}] dac }
foreach k {0 1} {
    dict for {net x} $ftracks($k) { fb::riser $net $x [expr {$ytop - 1.0}] dac }
}
set ylower [expr {max($ylower, $yhigh + 0.6)}]

set y0 $ylower
set x0 24.0

# SINKS
# One slot pattern for sinks and followers: the replica's eight units (r) and the eight
# elements (e) share one centroid, with a dummy (d) at each end.
set pattern {d r r e e r r e e e e r r e e r r d}
set pitch 6.0
set elements {gh1 gl1 gh2 gl2 gh3 gl3 gh4 gl4}

set top [fb::channel sinkgate $y0 {vf vfs}]
set ysink [expr {$top + 0.6 + 1.9}]
set top [expr {$ysink + 1.9 + 0.6}]
set top [fb::channel wells $top [concat vss $elements rg vdd]]

set ydnw [expr {$top + 0.6}]
set yfol [expr {$ydnw + 1.03 + 0.6 + 1.9}]
set ydnwtop [expr {$yfol + 1.9 + 0.6 + 1.03}]
set top [fb::channel folgate [expr {$ydnwtop + 1.0}] {vcm mh1 mh2 mh3 mh4 ml1 ml2 ml3 ml4 gh1 gh2 gh3 gh4 gl1 gl2 gl3 gl4 sel_hi sel_lo}]

set e 0
set slot 0
foreach kind $pattern {
    set x [expr {$x0 + $slot * $pitch}]
    set s [fb::place sink $x $ysink]
    set f [fb::place fol $x $yfol]
    switch $kind {
        d {
            foreach inst [list $s $f] {
                fb::tie $inst 0 left
                fb::tie $inst 1 right
                fb::vwire li 0.17 $x [fb::gate_y $inst] [fb::ring $inst [expr {$inst eq $s ? "bottom" : "top"}]]
                fb::stub wells vss [fb::sd_x $inst 1] [fb::diff_y $inst [expr {$inst eq $s ? "top" : "bottom"}]]
            }
        }
        r - e {
            if {$kind eq "r"} {
                set g rg; set m vcm; set v vfs
            } else {
                set g [lindex $elements $e]; set m [string map {g m} $g]; set v vf
                incr e
            }
            fb::tie $s 1 right
            fb::stub sinkgate $v $x [fb::gate_y $s]
            fb::stub wells $g [fb::sd_x $s 0] [fb::diff_y $s top]
            fb::stub wells vss [fb::sd_x $s 1] [fb::diff_y $s top]
            fb::tie $f 0 left
            fb::stub wells $g [fb::sd_x $f 0] [fb::diff_y $f bottom]
            fb::stub wells vdd [fb::sd_x $f 1] [fb::diff_y $f bottom]
            fb::stub folgate $m $x [fb::gate_y $f]
            if {$kind eq "e"} { fb::riser $g [expr {$x + 2.9}] wells folgate }
        }
    }
    incr slot
}

# FOLLOWER WELLS
# Every follower sits in its own p-well, cut out of one deep n-well by n-well strips.
set xdnw1 [expr {$x0 - 1.9 - 0.6 - 1.03}]
set xdnw2 [expr {$x0 + ($slot - 1) * $pitch + 1.9 + 0.6 + 1.03}]
box values [fb::q $xdnw1]um [fb::q $ydnw]um [fb::q $xdnw2]um [fb::q $ydnwtop]um
sky130::deep_nwell_draw
for {set i 0} {$i < $slot - 1} {incr i} {
    set x [expr {$x0 + ($i + 0.5) * $pitch}]
    fb::rect nwell [expr {$x - 0.5}] [expr {$ydnw + 0.5}] [expr {$x + 0.5}] [expr {$ydnwtop - 0.5}]
}
foreach x [list [expr {$x0 + 0.5 * $pitch}] [expr {$x0 + ($slot - 1.5) * $pitch}]] {
    fb::via mcon $x $ydnw
    fb::stub wells vdd $x $ydnw
}

# ELEMENTS
# hi1..hi4, the two range switches around in, then lo4..lo1
set yrow [expr {$top + 0.8 + 1.42}]
set joints(h) {out n1h n2h n3h endh}
set joints(l) {out n1l n2l n3l endl}
set order {h1 h2 h3 h4 swh swl l4 l3 l2 l1}
set ci [expr {$yrow + 1.42 + 0.8}]
set top [fb::channel elements $ci {in vss out n1h n2h n3h endh n1l n2l n3l endl mh1 mh2 mh3 mh4 ml1 ml2 ml3 ml4}]
set x 2.0
set mrisers {}
foreach cell $order {
    set name [expr {[string match sw* $cell] ? "sw" : "pr[string index $cell 0]"}]
    set bb [fb::info $name bbox]
    set x [expr {$x - [lindex $bb 0]}]
    set inst [fb::place $name $x $yrow]
    set right [expr {$x + [lindex $bb 2]}]
    if {$name eq "sw"} {
        set range [string index $cell 2]
        fb::stub elements [lindex $joints($range) 4] [fb::sd_x $inst 0] [fb::diff_y $inst top]
        fb::stub elements in [fb::sd_x $inst 1] [fb::diff_y $inst top]
        fb::stub folgate sel_[expr {$range eq "h" ? "hi" : "lo"}] $x [fb::gate_y $inst]
        set xr [fb::ring $inst left]
        set yc [expr {([fb::diff_y $inst top] + [fb::diff_y $inst bottom]) / 2.0}]
        fb::via mcon $xr $yc
        fb::stub elements vss $xr $yc
    } else {
        set range [string index $cell 0]
        set i [string index $cell 1]
        set nf [fb::info $name nf]
        set m m$range$i
        set g g$range$i
        set a [lindex $joints($range) [expr {$i - 1}]]
        set b [lindex $joints($range) $i]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} {
                fb::tie $inst $k top
            } else {
                fb::stub elements [expr {$k % 4 ? $b : $a}] [fb::sd_x $inst $k] [fb::diff_y $inst top]
            }
        }
        fb::stub elements $m [fb::sd_x $inst 1] [fb::diff_y $inst top]
        set gy [fb::gate_y $inst]
        fb::hwire m1 0.23 [expr {[fb::gate_x $inst 0] - 0.3}] [expr {[fb::gate_x $inst [expr {$nf - 1}]] + 0.3}] $gy
        fb::stub folgate $g [fb::gate_x $inst 0] $gy
        lappend mrisers [list $m [expr {$right - [lindex $bb 2] + [lindex $bb 0]}] $right]
    }
    set x [expr {$right + 1.6}]
}

# FEEDBACK CAPACITORS
# Each element's two capacitors sit diagonally opposite, so all four share the array's centre.
set slots(h) {}
set slots(l) {}
foreach range {h l} {
    set lower {}
    set upper {}
    for {set i 1} {$i <= 4} {incr i} {
        lappend lower [list m$range$i [lindex $joints($range) [expr {$i - 1}]]]
        lappend upper [list m$range[expr {5 - $i}] [lindex $joints($range) [expr {5 - $i}]]]
    }
    set slots($range) [list $lower $upper]
}
lassign [fb::caparray chi 2.0 $top 4 2 $slots(h) elements 1] xhi ytop
set top [fb::channel landing [expr {$ytop + 0.5}] {vss out n1l n2l n3l endl ml1 ml2 ml3 ml4}]
set i 0
foreach net {vss out n1l n2l n3l endl ml1 ml2 ml3 ml4} {
    fb::riser $net [expr {$xhi + 2.0 + $i}] landing elements
    incr i
}
fb::caparray clo 2.0 $top 4 2 $slots(l) landing 1

# Each element's well net rises beside its element, clear of the capacitor wires.
foreach riser $mrisers {
    lassign $riser m left right
    set c [expr {($left + $right) / 2.0}]
    set places [list [expr {$right + 0.8}] [expr {$left - 0.8}]]
    foreach d {0 -0.8 0.8 -1.6 1.6} { lappend places [expr {$c + $d}] }
    fb::riserat $m $places folgate elements
}

# RISERS
# Lanes at the left edge join the lower channels, and the supplies reach the core above.
set lanes {
    {vss dac elements} {code0 middle pgate} {code1 middle pgate} {code2 middle pgate} {code3 middle pgate}
    {code4 middle pgate} {boost middle pgate} {n0 dac middle} {n1 dac middle} {n2 dac middle}
    {n3 dac middle} {n4 dac middle} {nb dac pgate} {vf dac sinkgate} {idac dac middle}
    {line dac middle} {vbp dac pgate} {p3 dac pgate} {vdd dac wells}
}
set xlanes {8.0 2.5 3.3 4.1 4.9 5.7 6.5 8.9 9.7 10.5 11.3 12.1 12.9 13.7 14.5 15.3 16.1 16.9 17.7 18.5}
foreach lane $lanes x $xlanes {
    lassign $lane net from to
    set path [lrange {dac middle pgate sinkgate wells elements} [lsearch {dac middle pgate sinkgate wells elements} $from] [lsearch {dac middle pgate sinkgate wells elements} $to]]
    set prev {}
    foreach ch $path {
        if {[dict exists [dict get $fb::channels $ch tracks] $net]} {
            if {$prev ne ""} { fb::riser $net $x $prev $ch }
            set prev $ch
        }
    }
}
fb::riser idac [expr {$rd0 - 1.0}] replica dac
foreach {net ch} {vcm folgate rg wells vf sinkgate} {
    fb::riser $net $xright replica $ch
    set xright [expr {$xright + 0.8}]
}

# PORTS
fb::tracks
foreach {net ch} {
    in elements out elements vdd wells vss wells vf sinkgate vfs sinkgate rg wells vcm folgate
    sel_hi folgate sel_lo folgate iref dac code0 pgate code1 pgate code2 pgate code3 pgate
    code4 pgate boost pgate
    mh1 folgate mh2 folgate mh3 folgate mh4 folgate ml1 folgate ml2 folgate ml3 folgate ml4 folgate
    gh1 folgate gh2 folgate gh3 folgate gh4 folgate gl1 folgate gl2 folgate gl3 folgate gl4 folgate
} {
    set span [dict get $fb::channels $ch spans $net]
    fb::label $net metal2 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] [fb::track $ch $net]
}

select top cell
gds write fbcore.gds
foreach cell [concat [dict keys $fb::cells] {{}}] {
    load fbcore[expr {$cell eq "" ? "" : "_$cell"}]
    save
}
quit -noprompt
