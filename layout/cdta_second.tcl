# cdta_second: two NMOS rows below a routing channel, PMOS and resistors above it,
# MIM units stacked over the PMOS row. Every terminal is brought to a horizontal Metal3
# track of its net in the channel, on Metal4 from below and from the MIM units and on
# Metal2 from the PMOS row and the resistors.
drc off
snap internal
load cdta_second

# channel tracks, one a net: nets held from vss below vdd, PMOS gates above it,
# each group's quiet nets between shields of its own rail
set nets {vss ib shield nb shield pdf shield pd shield z shield ksf it s1 s2 io inp ks rsd rs rb pbc fb out
    vdd o vshield shield n1 shield vshield oc vshield vcr vshield pm vshield pmf pr psk pp p3 p4 po pf pw}
set pitch 0.7
set i 0
set shields {}
set vshields {}
foreach net $nets {
    set y [expr {1.0 + $i * $pitch}]
    if {$net eq "shield"} {
        lappend shields $y
    } elseif {$net eq "vshield"} {
        lappend vshields $y
    } else {
        set track($net) $y
        set span($net) {}
    }
    incr i
}
set channel_top [expr {1.0 + $i * $pitch + 0.7}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {gen name params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move ${dx}um ${dy}um
}

# Metal4 columns cross the channel from both sides, so every new one must keep
# 0.6 um clear of those drawn before
set columns {}

proc clear {xs} {
    global columns
    foreach x $xs {
        foreach c $columns {
            if {abs($x - $c) < 0.6} { return 0 }
        }
    }
    return 1
}

proc free {x} {
    for {set i 0} {$i < 40} {incr i} {
        foreach candidate [list [expr {$x + $i * 0.3}] [expr {$x - $i * 0.3}]] {
            if {[clear $candidate]} { return $candidate }
        }
    }
    error "no free Metal4 column near $x"
}

# the upper resistor tier reaches the channel on Metal4 across the lower one
set upper 0

# drop a terminal at (x, y) on Metal3 to its net's track
proc drop {net x y} {
    global track span columns
    set t $track($net)
    if {$y < $t || $::upper} {
        via via3 $x $y
        rect metal4 [expr {$x - 0.15}] [expr {min($y, $t) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $t) + 0.15}]
        via via3 $x $t
        lappend columns $x
    } else {
        via via2 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $t
    }
    lappend span($net) $x
}

# one MOS: fingers of width w, D and S stripes joined on Metal3 bars, gate bar on top;
# the bars reach a drop zone on the right; returns the next free x
proc mos {type name nf w l x0 ybase gate drain source} {
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    set fp [expr {$l + 0.38}]
    set half [expr {$nf * $fp / 2.0 + 0.3}]
    # the lower row's drops pass through the upper one
    if {$ybase < $::nbase} {
        for {set i 0} {$i < 100} {incr i} {
            set zone [expr {$x0 + 2.0 * $half + 1.0}]
            if {[clear [list $zone [expr {$zone + 0.6}] [expr {$zone + 1.2}]]]} break
            set x0 [expr {$x0 + 0.3}]
        }
    }
    set cx [expr {$x0 + $half + 0.4}]
    set cy [expr {$ybase + $w / 2.0}]
    place sg13_lv_${type} $name $p $cx $cy
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    set yd [expr {$cy - $w / 4.0}]
    set ys [expr {$cy + $w / 4.0}]
    set left [expr {$cx - $nf * $fp / 2.0 - 0.15}]
    set zone [expr {$cx + $half + 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i - $nf / 2.0) * $fp}]
        via via2 $xs [expr {$i % 2 ? $ys : $yd}]
        if {$i < $nf} { via via2 [expr {$xs + $fp / 2.0}] $yg }
        # short gates get their Metal2 bars lengthened to the minimum area
        if {$i < $nf && $l < 1.0} {
            set xg [expr {$xs + $fp / 2.0}]
            set hw [expr {$l / 2.0 - 0.11}]
            rect metal2 [expr {$xg - $hw}] [expr {$cy + $w / 2.0 + 0.075}] [expr {$xg + $hw}] [expr {$cy + $w / 2.0 + 0.675}]
            rect metal2 [expr {$xg - $hw}] [expr {$cy - $w / 2.0 - 0.675}] [expr {$xg + $hw}] [expr {$cy - $w / 2.0 - 0.075}]
        }
    }
    set k 0
    foreach net [list $gate $drain $source] y [list $yg $yd $ys] {
        set xd [expr {$zone + $k * 0.6}]
        rect metal3 $left [expr {$y - 0.15}] [expr {$xd + 0.15}] [expr {$y + 0.15}]
        drop $net $xd $y
        incr k
    }
    return [expr {$zone + 3 * 0.6 + 0.6}]
}

# one resistor as n straight rppd segments in series, starting at the bottom left;
# returns the next free x
proc resistor {name n l x0 ybase net1 net2} {
    set p [sg13g2::rppd_defaults]
    dict set p w 0.5
    dict set p l $l
    dict set p bar 0
    if {$::upper} {
        for {set i 0} {$i < 100} {incr i} {
            if {[clear [list [expr {$x0 + 0.6}] [expr {$x0 + 1.5 + ($n - 1) * 2.2 + 1.5}]]]} break
            set x0 [expr {$x0 + 0.3}]
        }
    }
    set cy [expr {$ybase + $l / 2.0 + 1.1}]
    set yt [expr {$cy + $l / 2.0 + 0.24}]
    set yb [expr {$cy - $l / 2.0 - 0.24}]
    set x [expr {$x0 + 1.5}]
    for {set i 0} {$i < $n} {incr i} {
        set xs [expr {$x + $i * 2.2}]
        place rppd ${name}_$i $p $xs $cy
        foreach y [list $yt $yb] {
            via via1 $xs $y
            pad metal2 $xs $y
            via via2 $xs $y
            pad metal3 $xs $y
        }
        if {$i > 0} {
            set y [expr {$i % 2 ? $yt : $yb}]
            rect metal3 [expr {$xs - 2.2}] [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
        }
    }
    rect metal3 [expr {$x0 + 0.45}] [expr {$yb - 0.15}] $x [expr {$yb + 0.15}]
    drop $net1 [expr {$x0 + 0.6}] $yb
    set xe [expr {$x + ($n - 1) * 2.2}]
    set ye [expr {$n % 2 ? $yt : $yb}]
    rect metal3 $xe [expr {$ye - 0.15}] [expr {$xe + 1.65}] [expr {$ye + 0.15}]
    drop $net2 [expr {$xe + 1.5}] $ye
    return [expr {$xe + 2.4}]
}

# one MIM unit of 28.85 um, plates taken down on Metal4 columns at x and xb
proc mim {name xc x xb y top bottom} {
    global track span
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 28.85
    dict set p l 28.85
    place cap_cmim $name $p $xc $y
    set yp [expr {$y - 15.025 - 1.2}]
    rect metal6 [expr {$x - 0.82}] [expr {$yp - 0.82}] [expr {$x + 0.82}] [expr {$y - 13.0}]
    via via5 $x $yp 0.31
    rect metal5 [expr {$x - 0.35}] [expr {$yp - 0.35}] [expr {$x + 0.35}] [expr {$yp + 0.35}]
    rect metal5 [expr {$xb - 0.35}] [expr {$yp - 0.35}] [expr {$xb + 0.35}] [expr {$y - 14.0}]
    foreach xv [list $x $xb] net [list $top $bottom] {
        via via4 $xv $yp
        pad metal4 $xv $yp
        set t $track($net)
        rect metal4 [expr {$xv - 0.15}] [expr {$t - 0.15}] [expr {$xv + 0.15}] $yp
        via via3 $xv $t
        lappend span($net) $xv
    }
}

# substrate tie strip under a row, strapped to vss at both ends
proc tie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    set xr [free [expr {$x2 + 0.6}]]
    rect metal1 [expr {$x1 - 1.0}] [expr {$y - 0.4}] [expr {$xr + 0.4}] [expr {$y + 0.4}]
    foreach xt [list [expr {$x1 - 0.6}] $xr] {
        via via1 $xt $y
        pad metal2 $xt $y
        via via2 $xt $y
        pad metal3 $xt $y
        drop vss $xt $y
    }
}

# upper NMOS row: tails and pair under the copy mirror, the copy's cascode bias beside them
set nbase -14.0
set x 0.0
set x [mos nmos MRD 5 10 8 $x $nbase pd pd rb]
set ring_left $x
set x [expr {$x + 1.8}]
set x [mos nmos MTD_0 1 8 8 $x $nbase it it vss]
set x [mos nmos MT1 1 8 8 $x $nbase it s1 vss]
set x [mos nmos MT2 1 8 8 $x $nbase it s2 vss]
set x [mos nmos MTD_1 1 8 8 $x $nbase it it vss]
foreach unit {A B B A A B B A} index {0 1 2 3 4 5 6 7} {
    if {$unit eq "A"} {
        set x [mos nmos M1_$index 2 10 8 $x $nbase z n1 s1]
    } else {
        set x [mos nmos M2_$index 2 10 8 $x $nbase pdf o s2]
    }
}
set ring_right [expr {$x + 0.4}]
set x [expr {$ring_right + 1.0}]
set nright $x

# guard ring around the tails and the pair, closed by the row's tie
foreach {x1 y1 x2 y2} [list \
        $ring_left [expr {$nbase - 1.6}] $ring_right [expr {$nbase - 0.8}] \
        $ring_left [expr {$nbase - 1.6}] [expr {$ring_left + 0.8}] -1.4 \
        [expr {$ring_right - 0.8}] [expr {$nbase - 1.6}] $ring_right -1.4] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
tie 0 $nright -1.8

# middle NMOS row: copy cascode bias and the bias mirror
set nlow [expr {$nbase - 6.5}]
set x 0.0
set x [mos nmos MIOC 8 2 2 $x $nlow pd oc io]
set x [mos nmos MIO 9 2 8 $x $nlow nb io vss]
set x [mos nmos MCP 8 2 8 $x $nlow nb vcr vss]
set x [mos nmos MBC 1 2 8 $x $nlow ib ib nb]
set x [mos nmos MB 10 2 8 $x $nlow nb nb vss]
set x [mos nmos MBPC 4 2 2 $x $nlow ib pm pbc]
tie 0 $x [expr {$nlow - 1.8}]

# bottom NMOS row: level shift and the input side
set nlow [expr {$nlow - 6.5}]
set x 0.0
set x [mos nmos MSK 16 2 8 $x $nlow ksf inp ks]
set x [mos nmos MRS 6 2 8 $x $nlow rs rs rsd]
set x [mos nmos MDI 1 1.5 8 $x $nlow inp inp vss]
set x [mos nmos MDC 1 1.5 8 $x $nlow inp z vss]
set x [mos nmos MBP 12 2 8 $x $nlow nb pbc vss]
tie 0 $x [expr {$nlow - 1.8}]

# PMOS row, copy mirror interdigitated between dummies over the pair
set pbase [expr {$channel_top + 3.0}]
set x 0.0
set x [mos pmos MPS 2 2 8 $x $pbase pm psk vdd]
set x [mos pmos MPSC 1 4 1 $x $pbase vcr rs psk]
set x [mos pmos MPM 4 2 8 $x $pbase pm pm vdd]
set x [mos pmos MPR 4 2 8 $x $pbase pmf pr vdd]
set x [mos pmos MPRC 1 4 1 $x $pbase vcr pd pr]
set x [mos pmos M3 1 4 2 $x $pbase n1 n1 p3]
set x [mos pmos M4 1 4 2 $x $pbase n1 o p4]
set x [mos pmos MPP 1 4 0.5 $x $pbase vcr vcr pp]
set x [mos pmos MDUMMY_0 1 1.5 3.5 $x $pbase vdd vdd vdd]
set x [mos pmos MFW_0 1 1.5 3.5 $x $pbase o pw vdd]
set x [mos pmos MFW_1 1 1.5 3.5 $x $pbase o pw vdd]
set x [mos pmos MO 1 1.5 3.5 $x $pbase o po vdd]
set x [mos pmos MFB 1 1.5 3.5 $x $pbase o pf vdd]
set x [mos pmos MFW_2 1 1.5 3.5 $x $pbase o pw vdd]
set x [mos pmos MFW_3 1 1.5 3.5 $x $pbase o pw vdd]
set x [mos pmos MDUMMY_1 1 1.5 3.5 $x $pbase vdd vdd vdd]
set x [mos pmos MOC 1 4 0.5 $x $pbase oc o po]
set x [mos pmos MFBC 1 4 0.5 $x $pbase oc fb pf]
set x [mos pmos MFWC 4 4 0.5 $x $pbase oc out pw]
set pright $x

# well and its tie, substrate tie above
rect nwell -0.5 [expr {$pbase - 2.4}] [expr {$pright + 0.5}] [expr {$pbase + 5.4}]
rect nsd 0 [expr {$pbase - 1.8}] $pright [expr {$pbase - 1.0}]
rect nsc 0.2 [expr {$pbase - 1.6}] [expr {$pright - 0.2}] [expr {$pbase - 1.2}]
rect metal1 -1.0 [expr {$pbase - 1.8}] [expr {$pright + 0.4}] [expr {$pbase - 1.0}]
foreach xt [list -0.6 [expr {$pright + 0.1}]] {
    set yt [expr {$pbase - 1.4}]
    via via1 $xt $yt
    rect metal2 [expr {$xt - 0.15}] [expr {$track(vdd) - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
    via via2 $xt $track(vdd)
    lappend span(vdd) $xt
}
rect psd 0 [expr {$pbase + 6.4}] $pright [expr {$pbase + 7.2}]
rect psc 0.2 [expr {$pbase + 6.6}] [expr {$pright - 0.2}] [expr {$pbase + 7.0}]
rect metal1 0 [expr {$pbase + 6.4}] $pright [expr {$pbase + 7.2}]

# MIM units over the PMOS row, one net a column: z in the middle, filters at the sides
set y0 [expr {$pbase + 7.2 + 19.0}]
set i 0
foreach net {pmf ksf ksf z z pdf pdf} {
    set xc [expr {15.5 + $i * 31.0}]
    set xt [free $xc]
    lappend columns $xt
    set xb [free [expr {$xc - 10.0}]]
    lappend columns $xb
    for {set row 0} {$row < 4} {incr row} {
        mim C_${i}_$row $xc $xt $xb [expr {$y0 + $row * 36.0}] $net [expr {$net eq "pmf" ? "vdd" : "vss"}]
    }
    incr i
}
set mright [expr {15.5 + 6 * 31.0 + 15.0}]

# mirror balance capacitor, first beside the PMOS row to keep the n1 track short
set cb 6.6
set p [sg13g2::cap_cmim_defaults]
dict set p w $cb
dict set p l $cb
set xb [expr {max($pright, $mright) + 6.0}]
set yb [expr {$channel_top + 12.0}]
place cap_cmim CB $p $xb $yb
set yp [expr {$yb - $cb / 2.0 - 1.8}]
rect metal6 [expr {$xb - 0.82}] [expr {$yp - 0.82}] [expr {$xb + 0.82}] [expr {$yb - $cb / 2.0 + 1.1}]
via via5 $xb $yp 0.31
rect metal5 [expr {$xb - 0.35}] [expr {$yp - 0.35}] [expr {$xb + 0.35}] [expr {$yp + 0.35}]
set xq [expr {$xb - $cb / 2.0 + 1.1}]
rect metal5 [expr {$xq - 0.35}] [expr {$yp - 0.35}] [expr {$xq + 0.35}] [expr {$yb - $cb / 2.0 + 0.1}]
foreach xv [list $xb $xq] net {n1 vss} {
    via via4 $xv $yp
    pad metal4 $xv $yp
    via via3 $xv $yp
    pad metal3 $xv $yp
    drop $net $xv $yp
}

# resistors, 60 um segments at most; the copy mirror's own first
set rbase [expr {$channel_top + 2.0}]
set x [expr {$xb + 6.0}]
set x [resistor R3 2 60 $x $rbase vdd p3]
set x [resistor R4 2 60 $x $rbase vdd p4]
set x [resistor RX 6 62.5 $x $rbase o oc]
set x [resistor RS 1 11.6 $x $rbase s1 s2]
set x [resistor RF 8 60.87 $x $rbase pd pdf]
set x [resistor RB 10 54 $x $rbase rb vss]
set x [resistor RN 6 48.67 $x $rbase rs ksf]
set upper 1
set rbase [expr {$rbase + 71.0}]
set x [expr {$xb + 6.0}]
set x [resistor RP 16 56.25 $x $rbase vdd pp]
set x [resistor RPM 16 60.81 $x $rbase pm pmf]
set x [resistor RRS 6 57 $x $rbase rsd vss]
set x [resistor RSK 2 68 $x $rbase ks vss]
set upper 0

# tracks and port labels
foreach net [array names span] {
    if {[llength $span($net)] == 0} continue
    set xs [lsort -real $span($net)]
    set t $track($net)
    rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$t - 0.15}] [expr {[lindex $xs end] + 0.4}] [expr {$t + 0.15}]
}
set right 0
foreach net [array names span] {
    foreach x $span($net) { if {$x > $right} { set right $x } }
}

# n1 runs the whole channel between vss shields: its ground capacitance has to
# follow the copy node's, or a supply edge reaches the output through the mirror
rect metal3 0 [expr {$track(n1) - 0.15}] $right [expr {$track(n1) + 0.15}]

foreach y $shields {
    rect metal3 -1.55 [expr {$y - 0.15}] [expr {$right + 0.4}] [expr {$y + 0.15}]
    via via3 -1.4 $y
}
via via3 -1.4 $track(vss)
rect metal3 -1.55 [expr {$track(vss) - 0.15}] 0 [expr {$track(vss) + 0.15}]
rect metal4 -1.55 [expr {$track(vss) - 0.15}] -1.25 [expr {[lindex $shields end] + 0.15}]
foreach y $vshields {
    rect metal3 -2.15 [expr {$y - 0.15}] [expr {$right + 0.4}] [expr {$y + 0.15}]
    via via3 -2.0 $y
}
via via3 -2.0 $track(vdd)
rect metal3 -2.15 [expr {$track(vdd) - 0.15}] 0 [expr {$track(vdd) + 0.15}]
rect metal4 -2.15 [expr {$track(vdd) - 0.15}] -1.85 [expr {[lindex $vshields end] + 0.15}]

foreach port {inp z fb out it ib vdd vss} {
    set xs [lsort -real $span($port)]
    set x [lindex $xs 0]
    set t $track($port)
    box values [expr {$x - 0.15}]um [expr {$t - 0.15}]um [expr {$x + 0.15}]um [expr {$t + 0.15}]um
    label $port FreeSans 0.3 0 0 0 c metal3
    port make
}

save cdta_second
gds write ../cdta_second.gds
quit -noprompt
