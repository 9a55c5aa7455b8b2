# cdta_third: two device rows folded around a Metal3 channel, capacitors above and below
drc off
snap internal
load cdta_third

# Every terminal drops to its net's track on its own side of the channel:
# sources, drains and resistor ends on Metal2, gates and capacitor plates on
# Metal4. A net used on both sides has a track in each half, joined by a
# Metal4 jumper, so the drops of the two rows never cross.
set stripes {}
set gates {}
set blocked {}

# The lower row is drawn in its own coordinates, mirrored about the channel:
# y grows away from the channel in both rows.
set mirror ""
proc flip {y} {
    global mirror
    if {$mirror eq ""} {return $y}
    return [expr {$mirror - $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [flip $y1]
    set y2 [flip $y2]
    box values ${x1}um [expr {min($y1, $y2)}]um ${x2}um [expr {max($y1, $y2)}]um
    paint $layer
}

proc place {generator name params x y} {
    global mirror
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    if {$mirror ne ""} {
        upsidedown
        select clear
        select cell $name
    }
    set b [box values]
    set bottom $y
    if {$mirror ne ""} {set bottom [expr {$mirror - $y - [lindex $b 3] + [lindex $b 1]}]}
    move [expr {$x - [lindex $b 0]}]um [expr {$bottom - [lindex $b 1]}]um
    select clear
}

# MOS unit: fingers alternate drain and source from the left
proc mos {type name w l nf drain gate source} {
    global x stripes gates half
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p botc 0
    place sg13_lv_$type $name $p $x 0
    if {$type eq "nmos"} {set dx 0.15; set dy 0.21} else {set dx 0.46; set dy 0.34}
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend stripes [list [expr {$x + $dx + $k * $pitch}] $dy $net $half]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list [expr {$x + $dx + 0.19 + $l / 2.0 + $k * $pitch}] \
            [expr {$dy + $w + 0.335}] $gate $half]
    }
    set x [expr {$x + 2 * $dx + $nf * $pitch + 1.5}]
}

# Resistor as a chain of an even number of straight segments joined by Metal1,
# so both ends sit at the channel side. The generator's own snake shorts its ends.
proc chain {name w l n first second} {
    global x stripes half
    set segment [expr {round(200 * $l / $n) / 200.0}]
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $segment
    dict set p guard 0
    dict set p bar 0
    set pitch [expr {$w + 0.7}]
    for {set k 0} {$k < $n} {incr k} {
        set x0 [expr {$x + $k * $pitch}]
        place rppd ${name}_$k $p $x0 0
        # the heads' own Metal2 is under the minimum area
        rect metal2 [expr {$x0 + 0.05}] -0.015 [expr {$x0 + $w - 0.05}] 0.385
        rect metal2 [expr {$x0 + 0.05}] [expr {$segment + 0.475}] [expr {$x0 + $w - 0.05}] [expr {$segment + 0.875}]
        if {$k < $n - 1} {
            if {$k % 2} {set y1 0.045} else {set y1 [expr {$segment + 0.525}]}
            rect metal1 [expr {$x0 + 0.1}] $y1 [expr {$x0 + $pitch + $w - 0.1}] [expr {$y1 + 0.29}]
        }
    }
    lappend stripes [list [expr {$x + $w / 2.0}] 0.2 $first $half]
    lappend stripes [list [expr {$x + ($n - 1) * $pitch + $w / 2.0}] 0.2 $second $half]
    set x [expr {$x + $n * $pitch + 1.3}]
}

proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# substrate tie across the row, closing a ring with the strips on both sides
set top 26.9
proc column {} {
    global x top
    tie $x -2.0 [expr {$x + 0.8}] [expr {$top + 0.8}]
    set x [expr {$x + 2.3}]
}

# Channel
# Vdd-following nets at the outer edges, the quiet high-impedance nets in the
# middle between vss shields, so a supply step couples little into them.
set order(upper) {pm pbc ib nb inp ks rsd rs ksf rb pd shield pdf it s1 s2 z shield n1 shield o vss}
set order(lower) {vss o shield n1 shield z s1 s2 pdf shield pd rb io oc nb vcr rs ksf pm pmf psk pr pp p3 p4 pf po pw fb out vdd}
set channel_top -2.6
set pitch_track 0.8
set tracks {}
set shields {}
set index 0
foreach half {upper lower} {
    foreach net $order($half) {
        set y [expr {$channel_top - 0.5 - $index * $pitch_track}]
        if {$net eq "shield"} {lappend shields $y} else {dict set tracks $net/$half $y}
        incr index
    }
}
set channel_bottom [expr {$channel_top - 0.5 - $index * $pitch_track}]
set base(upper) ""
set base(lower) [expr {$channel_bottom - 2.6}]
set cursor(upper) 1.5
set cursor(lower) 1.5
set half upper
set x 1.5
proc row {name} {
    global x half cursor base mirror
    set cursor($half) $x
    set half $name
    set x $cursor($name)
    set mirror $base($name)
}

# Upper row: resistors, bias, differencer and tails
row upper
chain RSK 0.5 192 8 ks vss
chain RRS 0.5 342 16 rsd vss
chain RN 0.5 292 14 rs ksf
chain RB 0.5 540 24 rb vss
chain RS 1.5 5 2 s1 s2
chain RF 0.5 487 22 pd pdf
mos nmos MBC 2 8 1 ib ib nb
mos nmos MB 2 8 10 nb nb vss
mos nmos MSK 2 8 9 inp ksf ks
mos nmos MRS 2 8 6 rs rs rsd
mos nmos MDI 2 8 2 inp inp vss
mos nmos MDC 2 8 2 z inp vss
mos nmos MBP 2 8 12 pbc nb vss
mos nmos MBPC 2 2 4 pm ib pbc

# Tails interleaved between dummies
column
mos nmos DT0 8 8 1 vss vss vss
set index 0
foreach unit {1 2 D D D 2 1 D D D 1 2} {
    switch $unit {
        1 {mos nmos MT1_$index 8 8 1 s1 it vss}
        2 {mos nmos MT2_$index 8 8 1 s2 it vss}
        D {mos nmos MTD_$index 8 8 1 it it vss}
    }
    incr index
}
mos nmos DT1 8 8 1 vss vss vss

# Lower row: bias, standing current of o, PMOS loads and copies
row lower
mos nmos MRD 10 8 5 pd pd rb
mos nmos MCP 2 8 8 vcr nb vss
mos nmos MIO 2 8 26 io nb vss
chain RPM 0.5 973 42 pm pmf
chain RP 0.5 900 38 vdd pp
chain R3 1.5 116 6 vdd p3
chain R4 1.5 116 6 vdd p4

# beside the cascodes that they bias
mos nmos MIOC 2 2 24 oc pd io
chain RX 0.5 130 6 o oc

# PMOS in one well
set x [expr {$x + 3}]
set pmos_start $x
mos pmos MPS 2 8 2 psk pm vdd
mos pmos MPSC 4 1 1 rs vcr psk
mos pmos MPM 2 8 4 pm pm vdd
mos pmos MPR 2 8 4 pr pmf vdd
mos pmos MPRC 4 1 1 pd vcr pr
mos pmos MPP 4 0.5 1 vcr vcr pp

# Copies interleaved between dummies
mos pmos DO0 4.5 3.5 1 vdd vdd vdd
mos pmos MFB 4.5 3.5 1 pf o vdd
mos pmos MO 4.5 3.5 1 po o vdd
mos pmos MFW 4.5 3.5 1 pw o vdd
mos pmos DO1 4.5 3.5 1 vdd vdd vdd
mos pmos MFWC 12 0.5 1 out oc pw
mos pmos MFBC 12 0.5 1 fb oc pf
mos pmos MOC 12 0.5 1 o oc po

# mirror load beside the pair
mos pmos M4 12 2 1 o n1 p4
mos pmos M3 12 2 1 n1 n1 p3
set pmos_end $x
set well_tie 14.5
rect nwell [expr {$pmos_start - 0.8}] -0.3 [expr {$pmos_end + 0.2}] [expr {$well_tie + 1.2}]
rect nsd $pmos_start $well_tie [expr {$pmos_end - 1}] [expr {$well_tie + 0.8}]
rect nsc [expr {$pmos_start + 0.2}] [expr {$well_tie + 0.2}] [expr {$pmos_end - 1.2}] [expr {$well_tie + 0.6}]
rect metal1 $pmos_start $well_tie [expr {$pmos_end - 1}] [expr {$well_tie + 0.8}]
set x [expr {$pmos_end + 1.5}]

# Pair in common centroid across the channel, ABBA over BAAB
set start [expr {max($cursor(upper), $x)}]
set cursor(upper) $start
set x $start
row upper
column
mos nmos DP0 10 8 1 vss vss vss
set index 0
foreach unit {A B B A B A A B} {
    if {$index == 4} {
        row lower
        set x $start
        column
        mos nmos DP2 10 8 1 vss vss vss
    }
    if {$unit eq "A"} {
        mos nmos M1_$index 10 8 6 n1 z s1
    } else {
        mos nmos M2_$index 10 8 6 o pdf s2
    }
    incr index
}
mos nmos DP3 10 8 1 vss vss vss
column
row upper
mos nmos DP1 10 8 1 vss vss vss
column
set row_end [expr {max($cursor(upper), $cursor(lower), $x)}]

# Substrate rings, tied to vss at the left edge; the nwell keeps 1.2 um from them
foreach half {upper lower} {
    row $half
    tie 0 -2.0 $row_end -1.2
    tie 0 $top $row_end [expr {$top + 0.8}]
    tie 0 -2.0 0.8 [expr {$top + 0.8}]
    tie [expr {$row_end - 0.8}] -2.0 $row_end [expr {$top + 0.8}]
}
row lower
tie [expr {$pmos_start - 2.8}] -2.0 [expr {$pmos_start - 2}] [expr {$top + 0.8}]

# Capacitors beyond each row: top plates joined on TopMetal1 on the row's
# side, bottom plates on Metal5 on the far side
proc caps {frame strap_top list} {
    global mirror groups
    set mirror $frame
    set cap_top [expr {$strap_top - 5.0}]
    set x 1.5
    foreach {net bottom units w} $list {
        set p [sg13g2::cap_cmim_defaults]
        dict set p w $w
        dict set p l $w
        set start $x
        for {set k 0} {$k < $units} {incr k} {
            place cap_cmim C${net}_$k $p $x [expr {$cap_top - $w - 1.2}]
            rect metal6 [expr {$x + $w / 2 - 2}] [expr {$cap_top - 3}] [expr {$x + $w / 2 + 2}] [expr {$strap_top - 1}]
            set x [expr {$x + $w + 1.2 + 1.4}]
        }
        rect metal6 $start [expr {$strap_top - 4}] [expr {$x - 1.4}] [expr {$strap_top - 1}]
        rect metal5 $start [expr {$cap_top - $w - 4.2}] [expr {$x - 1.4}] [expr {$cap_top - $w - 0.9}]
        lappend groups [list $net $bottom $start [expr {$x - 1.4}] $w $mirror $strap_top]
        set x [expr {$x + 3}]
    }
}
set groups {}
caps [expr {$top + 1.8}] 0 {z vss 24 28.9}
caps "" [expr {$base(lower) - $top - 1.8}] {pmf vdd 4 28.85 ksf vss 8 28.85 pdf vss 8 28.85 n1 vss 1 13.9}
set mirror ""

# Drops
# a column where no gate's or jumper's Metal4 comes down into the channel
proc free_x {from to} {
    global gates blocked
    for {set x [expr {$from + 1}]} {$x < $to - 1} {set x [expr {$x + 0.5}]} {
        set clear 1
        foreach g $gates {
            if {abs([lindex $g 0] - $x) < 1.0} {set clear 0}
        }
        foreach b $blocked {
            if {abs($b - $x) < 1.2} {set clear 0}
        }
        if {$clear} {return $x}
    }
    error "no free column between $from and $to"
}
proc via {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc track {key} {
    global tracks
    return [flip [dict get $tracks $key]]
}

foreach s $stripes {
    lassign $s sx sy net half
    set mirror $base($half)
    set ty [track $net/$half]
    rect metal2 [expr {$sx - 0.1}] [expr {$ty - 0.2}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
    via via2 $sx $ty
}
foreach g $gates {
    lassign $g gx gy net half
    set mirror $base($half)
    set ty [track $net/$half]
    rect metal2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.5}]
    via via2 $gx [expr {$gy + 0.25}]
    via via3 $gx [expr {$gy + 0.25}]
    rect metal4 [expr {$gx - 0.15}] [expr {$ty - 0.2}] [expr {$gx + 0.15}] [expr {$gy + 0.45}]
    via via3 $gx $ty
}

# rings to vss at the left edge, well tie to vdd
foreach half {upper lower} {
    set mirror $base($half)
    set ty [track vss/$half]
    rect metal2 0.25 $ty 0.55 -1.6
    via via1 0.4 -1.6
    via via2 0.4 $ty
}
set mirror $base(lower)
set tx [free_x $pmos_start [expr {$pmos_start + 20}]]
lappend blocked $tx
set ty [track vdd/lower]
via via1 $tx [expr {$well_tie + 0.4}]
via via2 $tx [expr {$well_tie + 0.4}]
via via3 $tx [expr {$well_tie + 0.4}]
rect metal4 [expr {$tx - 0.15}] [expr {$ty - 0.2}] [expr {$tx + 0.15}] [expr {$well_tie + 0.6}]
via via3 $tx $ty

# Tracks, each only as long as its connections
set reach {}
proc reach_to {key x} {
    global reach
    if {![dict exists $reach $key]} {dict set reach $key [list $x $x]}
    lassign [dict get $reach $key] lo hi
    dict set reach $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
foreach item [concat $stripes $gates] {
    lassign $item ix iy net half
    reach_to $net/$half $ix
}

# capacitor plates up to the channel, the top plate's drop as near its net as the group allows
foreach group $groups {
    lassign $group net bottom start end w mirror strap_top
    set half [expr {$mirror eq "" ? "lower" : "upper"}]
    set cap_top [expr {$strap_top - 5.0}]
    set lo $start
    set hi $end
    if {[dict exists $reach $net/$half]} {lassign [dict get $reach $net/$half] lo hi}
    set target [expr {max(min(($lo + $hi) / 2.0, $end - 12), $start + 2)}]
    set tx [free_x $target $end]
    lappend blocked $tx
    reach_to $net/$half $tx
    set ty [track $net/$half]
    set sy [expr {$strap_top - 2.5}]
    via via5 $tx $sy 0.8
    via metal5 $tx $sy 1.0
    via via4 $tx $sy
    rect metal4 [expr {$tx - 0.2}] $sy [expr {$tx + 0.2}] $ty
    via via3 $tx $ty
    # bottom plate, up under the units
    if {$tx - $start > 8} {set bx [free_x [expr {$start + 2}] [expr {$tx - 2}]]} else {set bx [free_x [expr {$tx + 2}] $end]}
    lappend blocked $bx
    reach_to $bottom/$half $bx
    set by [expr {$cap_top - $w - 2.5}]
    set ty [track $bottom/$half]
    via via4 $bx $by
    rect metal4 [expr {$bx - 0.2}] $by [expr {$bx + 0.2}] $ty
    via via3 $bx $ty
}
set mirror ""

# Jumpers between the halves of a net
foreach key [dict keys $reach] {
    lassign [split $key /] net half
    if {$half ne "upper" || ![dict exists $reach $net/lower]} continue
    lassign [dict get $reach $net/upper] lo1 hi1
    lassign [dict get $reach $net/lower] lo2 hi2
    set lo [expr {max($lo1, $lo2)}]
    set hi [expr {min($hi1, $hi2)}]
    if {$lo > $hi} {lassign [list $hi $lo] lo hi}
    set tx [free_x $lo [expr {$hi + 60}]]
    lappend blocked $tx
    reach_to $net/upper $tx
    reach_to $net/lower $tx
    set y1 [dict get $tracks $net/upper]
    set y2 [dict get $tracks $net/lower]
    rect metal4 [expr {$tx - 0.2}] [expr {$y2 - 0.2}] [expr {$tx + 0.2}] [expr {$y1 + 0.2}]
    via via3 $tx $y1
    via via3 $tx $y2
}

# Shields the length of the channel, tied to both vss tracks at the right end
set sx [expr {$row_end + 1}]
reach_to vss/upper $sx
reach_to vss/lower $sx
set ys [concat $shields [dict get $tracks vss/upper] [dict get $tracks vss/lower]]
rect metal4 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
foreach y $ys {
    via via3 $sx $y
}
foreach y $shields {
    rect metal3 0 [expr {$y - 0.2}] [expr {$sx + 0.5}] [expr {$y + 0.2}]
}

# supplies from the left edge, where their ports are
foreach key {vss/upper vss/lower vdd/lower} {
    reach_to $key 0
}
dict for {key y} $tracks {
    if {![dict exists $reach $key]} continue
    lassign [dict get $reach $key] lo hi
    rect metal3 [expr {$lo - 0.5}] [expr {$y - 0.2}] [expr {$hi + 0.5}] [expr {$y + 0.2}]
}

# Ports on the tracks' left ends
foreach net {inp z fb out it ib vdd vss} {
    set key $net/upper
    if {![dict exists $reach $key]} {set key $net/lower}
    set y [dict get $tracks $key]
    set lo [lindex [dict get $reach $key] 0]
    box values [expr {$lo - 0.4}]um [expr {$y - 0.1}]um [expr {$lo - 0.2}]um [expr {$y + 0.1}]um
    label $net FreeSans 0.3 0 0 0 c metal3
    port make
}

save cdta_third
gds write cdta_third.gds
quit -noprompt
