# cdta_third: one row of resistors, NMOS and PMOS over a Metal3 channel, capacitors below
drc off
snap internal
load cdta_third

# Every terminal drops to its net's track in the channel: sources, drains and
# resistor ends on Metal2, gates and capacitor plates on Metal4.
set tracks {}
set stripes {}
set gates {}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {generator name params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    set b [box values]
    move [expr {$x - [lindex $b 0]}]um [expr {$y - [lindex $b 1]}]um
    select clear
}

# MOS unit: fingers alternate drain and source from the left
proc mos {type name w l nf drain gate source} {
    global x stripes gates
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
        lappend stripes [list [expr {$x + $dx + $k * $pitch}] $dy $net]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [list [expr {$x + $dx + 0.19 + $l / 2.0 + $k * $pitch}] \
            [expr {$dy + $w + 0.335}] $gate]
    }
    set x [expr {$x + 2 * $dx + $nf * $pitch + 1.5}]
}

# Resistor as a chain of an even number of straight segments joined by Metal1,
# so both ends sit at the bottom. The generator's own snake shorts its ends.
proc chain {name w l n first second} {
    global x stripes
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
    lappend stripes [list [expr {$x + $w / 2.0}] 0.2 $first]
    lappend stripes [list [expr {$x + ($n - 1) * $pitch + $w / 2.0}] 0.2 $second]
    set x [expr {$x + $n * $pitch + 1.3}]
}

proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# substrate tie across the row, closing a ring with the strips above and below
set top 26.9
proc column {} {
    global x top
    tie $x -2.0 [expr {$x + 0.8}] [expr {$top + 0.8}]
    set x [expr {$x + 2.3}]
}

# Resistors
set x 1.5
chain RSK 0.5 192 8 ks vss
chain RRS 0.5 342 16 rsd vss
chain RN 0.5 292 14 rs ksf
chain RPM 0.5 973 42 pm pmf
chain RB 0.5 520 22 rb vss
chain RS 1.5 5 2 s1 s2
chain R3 1.5 116 6 vdd p3
chain R4 1.5 116 6 vdd p4
chain RP 0.5 900 38 vdd pp
chain RF 0.5 487 22 pd pdf

# Bias and differencer NMOS
mos nmos MBC 2 8 1 ib ib nb
mos nmos MB 2 8 10 nb nb vss
mos nmos MSK 2 8 9 inp ksf ks
mos nmos MRS 2 8 6 rs rs rsd
mos nmos MDI 2 8 2 inp inp vss
mos nmos MDC 2 8 2 z inp vss
mos nmos MBP 2 8 12 pbc nb vss
mos nmos MBPC 2 2 4 pm ib pbc
mos nmos MRD 25 8 2 pd pd rb
mos nmos MCP 2 8 8 vcr nb vss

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
column

# Pair in common centroid, ABBA BAAB
column
mos nmos DP0 10 8 1 vss vss vss
set index 0
foreach unit {A B B A B A A B} {
    if {$unit eq "A"} {
        mos nmos M1_$index 10 8 6 n1 z s1
    } else {
        mos nmos M2_$index 10 8 6 o pdf s2
    }
    incr index
}
mos nmos DP1 10 8 1 vss vss vss
column

# Standing current of o
mos nmos MIO 2 8 26 io nb vss
mos nmos MIOC 2 2 24 oc pd io

# beside the cascodes that it biases
chain RX 0.5 130 6 o oc

# PMOS in one well
set x [expr {$x + 3}]
set pmos_start $x
mos pmos MPS 2 8 2 psk pm vdd
mos pmos MPSC 4 1 1 rs vcr psk
mos pmos MPM 2 8 4 pm pm vdd
mos pmos MPR 2 8 4 pr pmf vdd
mos pmos MPRC 4 1 1 pd vcr pr
mos pmos M3 12 2 1 n1 n1 p3
mos pmos M4 12 2 1 o n1 p4
mos pmos MPP 4 0.5 1 vcr vcr pp

# Copies interleaved between dummies
mos pmos DO0 4.5 3.5 1 vdd vdd vdd
mos pmos MFB 4.5 3.5 1 pf o vdd
mos pmos MO 4.5 3.5 1 po o vdd
mos pmos MFW 4.5 3.5 1 pw o vdd
mos pmos DO1 4.5 3.5 1 vdd vdd vdd
mos pmos MOC 12 0.5 1 o oc po
mos pmos MFBC 12 0.5 1 fb oc pf
mos pmos MFWC 12 0.5 1 out oc pw
set pmos_end $x

# Substrate ties above and below the row, well tie low enough for LU.a
set well_tie 14.5
tie 0 -2.0 [expr {$pmos_start - 2}] -1.2
tie 0 $top [expr {$pmos_start - 2}] [expr {$top + 0.8}]
tie 0 -2.0 0.8 [expr {$top + 0.8}]
tie [expr {$pmos_start - 2.8}] -2.0 [expr {$pmos_start - 2}] [expr {$top + 0.8}]
tie [expr {$pmos_start - 2}] -2.0 [expr {$pmos_end + 1}] -1.2
rect nwell [expr {$pmos_start - 0.8}] -0.3 [expr {$pmos_end + 0.2}] [expr {$well_tie + 1.2}]
rect nsd $pmos_start $well_tie [expr {$pmos_end - 1}] [expr {$well_tie + 0.8}]
rect nsc [expr {$pmos_start + 0.2}] [expr {$well_tie + 0.2}] [expr {$pmos_end - 1.2}] [expr {$well_tie + 0.6}]
rect metal1 $pmos_start $well_tie [expr {$pmos_end - 1}] [expr {$well_tie + 0.8}]

# Capacitors: each group's top plates joined on TopMetal1 above the row,
# bottom plates on Metal5 below it
set channel_top -2.6
set pitch_track 0.8
# nets that follow vdd at one end, the integrator's quiet high-impedance nets
# at the other beside vss, so a supply step couples little into them
set nets {vdd pw pf po pp p3 p4 psk pm pmf pr vcr rs rsd ks ksf inp ib nb pbc io oc fb out rb it s1 s2 z pd pdf n1 o vss}
set index 0
foreach net $nets {
    dict set tracks $net [expr {$channel_top - 0.5 - $index * $pitch_track}]
    incr index
}
set channel_bottom [expr {$channel_top - 0.5 - $index * $pitch_track}]
set strap_top [expr {$channel_bottom - 1.0}]
set cap_top [expr {$strap_top - 5.0}]
set x 1.5
set groups {}
foreach {net bottom units w} {z vss 24 28.9 pdf vss 8 28.85 ksf vss 8 28.85 n1 vss 1 10 pmf vdd 4 28.85} {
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
    lappend groups [list $net $bottom $start [expr {$x - 1.4}] $w]
    set x [expr {$x + 3}]
}

# Drops
# a column where no gate's Metal4 comes down into the channel
proc free_x {from to} {
    global gates
    for {set x [expr {$from + 1}]} {$x < $to - 1} {set x [expr {$x + 0.5}]} {
        set clear 1
        foreach g $gates {
            if {abs([lindex $g 0] - $x) < 1.0} {set clear 0}
        }
        if {$clear} {return $x}
    }
    error "no free column between $from and $to"
}
proc via {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

foreach s $stripes {
    lassign $s sx sy net
    set ty [dict get $tracks $net]
    rect metal2 [expr {$sx - 0.1}] [expr {$ty - 0.2}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
    via via2 $sx $ty
}
foreach g $gates {
    lassign $g gx gy net
    set ty [dict get $tracks $net]
    rect metal2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.5}]
    via via2 $gx [expr {$gy + 0.25}]
    via via3 $gx [expr {$gy + 0.25}]
    rect metal4 [expr {$gx - 0.15}] [expr {$ty - 0.2}] [expr {$gx + 0.15}] [expr {$gy + 0.45}]
    via via3 $gx $ty
}

# substrate ties to vss in the gaps left of each section, well tie to vdd
set ty [dict get $tracks vss]
foreach tx [list 0.4 [expr {$pmos_start - 2.4}]] {
    rect metal2 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] -1.6
    via via1 $tx -1.6
    via via2 $tx $ty
}
set tx [free_x $pmos_start [expr {$pmos_start + 20}]]
set ty [dict get $tracks vdd]
via via1 $tx [expr {$well_tie + 0.4}]
via via2 $tx [expr {$well_tie + 0.4}]
via via3 $tx [expr {$well_tie + 0.4}]
rect metal4 [expr {$tx - 0.15}] [expr {$ty - 0.2}] [expr {$tx + 0.15}] [expr {$well_tie + 0.6}]
via via3 $tx $ty

# Tracks, each only as long as its connections
set reach {}
foreach item [concat $stripes $gates] {
    lassign $item ix iy net
    if {![dict exists $reach $net]} {dict set reach $net [list $ix $ix]}
    lassign [dict get $reach $net] lo hi
    dict set reach $net [list [expr {min($lo, $ix)}] [expr {max($hi, $ix)}]]
}
proc reach_to {net x} {
    global reach
    lassign [dict get $reach $net] lo hi
    dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# capacitor plates up to the channel, the top plate's drop as near its net as the group allows
foreach group $groups {
    lassign $group net bottom start end w
    lassign [dict get $reach $net] lo hi
    set target [expr {max(min(($lo + $hi) / 2.0, $end - 12), $start + 2)}]
    set tx [free_x $target $end]
    reach_to $net $tx
    set ty [dict get $tracks $net]
    set sy [expr {$strap_top - 2.5}]
    via via5 $tx $sy 0.8
    via metal5 $tx $sy 1.0
    via via4 $tx $sy
    rect metal4 [expr {$tx - 0.2}] $sy [expr {$tx + 0.2}] $ty
    via via3 $tx $ty
    # bottom plate, up under the units
    if {$tx - $start > 8} {set bx [free_x [expr {$start + 2}] [expr {$tx - 2}]]} else {set bx [free_x [expr {$tx + 2}] $end]}
    reach_to $bottom $bx
    set by [expr {$cap_top - $w - 2.5}]
    set ty [dict get $tracks $bottom]
    via via4 $bx $by
    rect metal4 [expr {$bx - 0.2}] $by [expr {$bx + 0.2}] $ty
    via via3 $bx $ty
}

# supplies from the left edge, where their ports are
reach_to vss 0
reach_to vdd 0
foreach net $nets {
    set ty [dict get $tracks $net]
    lassign [dict get $reach $net] lo hi
    rect metal3 [expr {$lo - 0.5}] [expr {$ty - 0.2}] [expr {$hi + 0.5}] [expr {$ty + 0.2}]
}

# Ports on the tracks' left ends
foreach net {inp z fb out it ib vdd vss} {
    set ty [dict get $tracks $net]
    set lo [lindex [dict get $reach $net] 0]
    box values [expr {$lo - 0.4}]um [expr {$ty - 0.1}]um [expr {$lo - 0.2}]um [expr {$ty + 0.1}]um
    label $net FreeSans 0.3 0 0 0 c metal3
    port make
}

save cdta_third
gds write cdta_third.gds
quit -noprompt
