# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fbcore.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here fbcore_procs.tcl]
set root [file dirname $here]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out
snap internal

# DEVICE CELLS
fb::device fol  nfet_01v8 {w 2 l 2 guard 1 topc 1 botc 0}            ;# follower, gate up
fb::device sink nfet_01v8 {w 2 l 2 guard 1 topc 0 botc 1}            ;# sink, gate down
fb::device prh  pfet_01v8 {w 1 l 1 nf 2 guard 1 topc 1 botc 0}       ;# hi element, both halves, gate up
fb::device prl  pfet_01v8 {w 1 l 1 nf 20 guard 1 topc 0 botc 1}      ;# lo element, 10 units a half
fb::device swh  nfet_01v8 {w 0.42 l 1 guard 1 topc 1 botc 0}         ;# range switches
fb::device swl  nfet_01v8 {w 0.42 l 1 guard 1 topc 0 botc 1}
foreach range {hi lo} {
    fb::device c$range cap_mim_m3_1 [dict merge [fb::units [file join $root ip fbcore.sp] x$range] {nx 1 ny 1 tconnect 1 bconnect 1}]
}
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

# SINKS AND FOLLOWERS
# One slot pattern for sinks and followers: the replica's eight units (r) and the twelve
# elements (e) share one centroid, with a dummy (d) at each end.
set pattern {d r r e e e r r e e e e e e r r e e e r r d}
set pitch 6.0
set elements {gh1 gl1 gh2 gl2 gh3 gl3 gh4 gl4 gh5 gl5 gh6 gl6}
set x0 9.0
set y0 $ylower

# The replica's nets rise in a lane right of the mirror and the followers, and the replica
# and the hi capacitors sit right of that lane.
set xlane [expr {max($xref + 0.8, $x0 + ([llength $pattern] - 1) * $pitch + 3.53 + 0.8)}]

set top [fb::channel sinkgate $y0 {vf vfs}]
set ysink [expr {$top + 0.6 + 1.9}]
set top [expr {$ysink + 1.9 + 0.6}]
set top [fb::channel wells $top [concat vss $elements rg vdd]]

set ydnw [expr {$top + 0.6}]
set yfol [expr {$ydnw + 1.03 + 0.6 + 1.9}]
set ydnwtop [expr {$yfol + 1.9 + 0.6 + 1.03}]

# REPLICA UNITS
# 30 units of 1/1 and six spares tied to rg, 4 x 9 in one n-well at vcm, with dummy rows
# and columns on vcm
set repslots [fb::centroid 4 9 3.0 1.64 {real 14 spare 2} {real real} {spare spare}]
set s 0.645
set dy 1.64
set x [expr {$xlane + 5.0}]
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
    for {set r 0} {$r < 9} {incr r} {
        lappend nets [dict get {real {idac vcm} spare {rg rg}} [dict get $repslots [list $c $r]]]
    }
    fb::stack rep $xc [expr {$yrep + $offset / 2.0}] $nets $side $dtracks $stracks rg {2 6} vcm
    incr c
}
set dummies [lrepeat 9 dummy]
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
set reptop [fb::channel replica $yout {idac vcm rg vf}]
foreach x [list $ridac0 $ridac1] { fb::riser idac $x [expr {$yrep - 0.5}] replica }
foreach x [list $vcm0 $vcm1 $vcm2] { fb::riser vcm $x $ylow replica }
foreach x [list $rg0 $rgd0 $rg1 $rg2 $rgd1 $rg3] { fb::riser rg $x [expr {$yrep - 0.5}] replica }

# SERVO MILLER CAPACITOR
# beside the replica units, wired up into their channel
fb::caparray ccc [expr {$xrep + 1.7}] $yout 1 1 {{{idac vf}}} replica up

# FEEDBACK CHANNEL
# Every element's well net runs between two tracks of its own gate net, and each such group
# has a vss shield track on each side. in and out sit at the top, each between shields, clear
# of every chain net. The hi bank hangs below the channel right of the lane and the lo bank
# stands on it.
set feedback {vcm vss#0}
foreach range {h l} base {0 6} {
    for {set i 1} {$i <= 6} {incr i} {
        lappend feedback g$range$i m$range$i g$range$i#guard vss#[expr {$base + $i}]
    }
}
lappend feedback sel_hi sel_lo vss#13 in vss#14 out vss#15
set ygate [expr {max($ydnwtop + 1.0, $reptop + 1.0 + [fb::bankdepth prh chi])}]
set top [fb::channel folgate $ygate $feedback]

# SINK AND FOLLOWER SLOTS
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
            if {$kind eq "e"} { fb::riser $g [expr {$x + 0.9}] wells folgate }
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

# Neighbouring slots belong to different elements, often of the two networks. A vss line over
# every inner strip, on metal1 past the followers and on metal3 up to the first shield track of
# the feedback channel, keeps their gate nets and risers from seeing each other.
for {set i 1} {$i < $slot - 2} {incr i} {
    set x [expr {$x0 + ($i + 0.5) * $pitch}]
    fb::stubto vss $x $ydnwtop [fb::track wells vss]
    fb::riser vss $x [fb::track wells vss] [fb::track folgate vss#0]
    fb::via via2 $x [fb::track wells vss]
    fb::via via2 $x [fb::track folgate vss#0]
}

# FEEDBACK BANKS
# hi right of the replica's lane, lo from the left edge. The hi bank's out riser climbs the
# whole channel, so the hi bank stands 1 um further right, clear of the lo bank's well risers.
set yhibottom [fb::bank h [expr {$xlane + 4.3}] folgate $ygate -1 prh swh chi vss#0]
if {$yhibottom < $reptop + 0.3} { error "hi bank reaches down to $yhibottom, into the replica at $reptop" }
fb::bank l 2.5 folgate $top 1 prl swl clo vss#15

# RISERS
# Lanes at the left edge join the lower channels, and the supplies reach the core above.
set lanes {
    {vss dac wells} {vf dac sinkgate} {vdd dac wells} {code0 middle pgate} {code1 middle pgate}
    {code2 middle pgate} {code3 middle pgate} {code4 middle pgate} {boost middle pgate} {n0 dac middle}
    {n1 dac middle} {n2 dac middle} {n3 dac middle} {n4 dac middle} {nb dac pgate}
    {idac dac middle} {line dac middle} {vbp dac pgate} {p3 dac pgate}
}
set xlanes {2.5 3.3 4.1 5.7 6.5 7.3 8.1 8.9 9.7 10.5 11.3 12.1 12.9 13.7 14.5 15.3 16.1 16.9 17.7}
foreach lane $lanes x $xlanes {
    lassign $lane net from to
    set order {dac middle pgate sinkgate wells}
    set path [lrange $order [lsearch $order $from] [lsearch $order $to]]
    set prev {}
    foreach ch $path {
        if {[dict exists [dict get $fb::channels $ch tracks] $net]} {
            if {$prev ne ""} { fb::riser $net $x $prev $ch }
            set prev $ch
        }
    }
}
foreach {net ch} {idac dac vcm folgate rg wells vf sinkgate} {
    fb::riser $net $xlane replica $ch
    set xlane [expr {$xlane + 0.8}]
}

# vss climbs on at the left edge through every shield track of the feedback channel, and the
# shields run its whole length.
set shields [lsearch -all -inline -glob [dict keys [dict get $fb::channels folgate tracks]] vss#*]
set yshield [tcl::mathfunc::max {*}[lmap key $shields {fb::track folgate $key}]]
fb::riser vss 2.5 wells $yshield
set xend [tcl::mathfunc::max {*}[lmap span [dict values [dict get $fb::channels folgate spans]] {lindex $span 1}]]
foreach key $shields {
    fb::via via2 2.5 [fb::track folgate $key]
    fb::reach folgate $key 2.5
    fb::reach folgate $key $xend
}

# WELL GUARDS
# The follower drives the gate net at the well's potential, so gate tracks on both sides of the
# well track take its load off vss. A load to vss on a well hangs on the middle of an element and
# lowers the feedback capacitance, and the long well tracks held most of it. The second gate
# track spans the well track and meets the first through a metal3 jumper near the follower.
foreach range {h l} {
    for {set i 1} {$i <= 6} {incr i} {
        set g g$range$i
        lassign [dict get $fb::channels folgate spans m$range$i] a b
        set places {}
        for {set k 0} {$k < 20} {incr k} { lappend places [expr {$a + 0.6 + 0.5 * $k}] }
        set y1 [fb::track folgate $g]
        set y2 [fb::track folgate $g#guard]
        set x [fb::riserat $g $places $y1 $y2]
        foreach y [list $y1 $y2] { fb::via via2 $x $y }
        fb::reach folgate $g $x
        fb::reach folgate $g#guard [expr {$a - 0.6}]
        fb::reach folgate $g#guard [expr {$b + 0.6}]
    }
}

# PORTS
fb::tracks
set ports {
    in folgate out folgate vdd wells vss wells vf sinkgate vfs sinkgate rg wells vcm folgate
    sel_hi folgate sel_lo folgate iref dac code0 pgate code1 pgate code2 pgate code3 pgate
    code4 pgate boost pgate
}
foreach prefix {mh gh ml gl} {
    for {set i 1} {$i <= 6} {incr i} { lappend ports $prefix$i folgate }
}
foreach {net ch} $ports {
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
