source build/layout/devices.tcl

gds readonly true
gds read build/layout/devices.gds
load klamp_core
units microns

# HELPERS
# Parallel TopMetal2 bands of one net sit 5 um apart, the space beside a line
# wider than 5 um over a run of more than 50 um (TM2.bR).
set tm2_gap 5.0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Metal pads on every level from low to high, and vias between them. Magic cuts
# via1 to via4 5 nm inside the region, so the pads grow 0.1 um for the end
# enclosure; TopMetal1 grows 0.35 um over a TopVia1 region for its 0.42 um.
proc pads {low high x1 y1 x2 y2} {
    for {set k $low} {$k <= $high} {incr k} {
        set grow 0.1
        if {$k == 6} {set grow [expr {$low <= 5 ? 0.35 : 0.0}]}
        if {$k == 7} {set grow 0.0}
        rect m$k [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}
proc stack {low high x1 y1 x2 y2} {
    pads $low $high $x1 $y1 $x2 $y2
    for {set k $low} {$k < $high} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
}

# The resistance extraction lumps a via region into one node, so a long
# strap gets its vias in pieces of at most 8 um and keeps its length.
proc vias {layer x1 y1 x2 y2} {
    set along [expr {$x2 - $x1 >= $y2 - $y1}]
    set start [expr {$along ? $x1 : $y1}]
    set stop [expr {$along ? $x2 : $y2}]
    set count [expr {max(1, int(ceil(($stop - $start + 2) / 10.0)))}]
    set piece [expr {($stop - $start + 2) / $count - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$start + $k * ($piece + 2)}]
        if {$along} {
            rect $layer $a $y1 [expr {$a + $piece}] $y2
        } else {
            rect $layer $x1 $a $x2 [expr {$a + $piece}]
        }
    }
}

# A plate gets its vias in a grid of such pieces.
proc via_grid {layer x1 y1 x2 y2} {
    set count [expr {max(1, int(ceil(($y2 - $y1 + 2) / 10.0)))}]
    set piece [expr {($y2 - $y1 + 2) / $count - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$y1 + $k * ($piece + 2)}]
        vias $layer $x1 $a $x2 [expr {$a + $piece}]
    }
}

# A stack like the one above for a wide path, its via levels in a grid
proc plate {low high x1 y1 x2 y2} {
    pads $low $high $x1 $y1 $x2 $y2
    for {set k $low} {$k < $high} {incr k} {
        via_grid via$k $x1 $y1 $x2 $y2
    }
}

# relative to the origin set by `at`
proc at {x y} {
    set ::ox $x
    set ::oy $y
}
proc r {layer x1 y1 x2 y2} {
    rect $layer [expr {$::ox + $x1}] [expr {$::oy + $y1}] [expr {$::ox + $x2}] [expr {$::oy + $y2}]
}
proc s {low high x1 y1 x2 y2} {
    stack $low $high [expr {$::ox + $x1}] [expr {$::oy + $y1}] [expr {$::ox + $x2}] [expr {$::oy + $y2}]
}

proc place {cell x y} {
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    getcell $cell child 0 0
    incr ::placed($cell)
}

proc entry {leaf name} {
    foreach item $::leaf($leaf) {
        if {[lindex $item 0] eq $name} {return $item}
    }
    error "no $name in $leaf"
}
proc cell {leaf name} {lindex [entry $leaf $name] 1}
proc members {leaf prefix} {
    set cells {}
    foreach item $::leaf($leaf) {
        if {[string match "${prefix}(*" [lindex $item 0]]} {lappend cells [lindex $item 1]}
    }
    return $cells
}

# MIM size from the cell's Metal5 box, which is 0.6 um larger on every side
proc mim_w {cell} {expr {[lindex $::cell_box($cell) 2] - 0.6}}
proc mim_l {cell} {expr {[lindex $::cell_box($cell) 3] - 0.6}}
proc top {cell} {lindex $::cell_box($cell) 3}
proc wide {cell} {lindex $::cell_box($cell) 2}

# lower edge of a straight resistor's far pin
proc pin_top {cell} {
    expr {[top $cell] - ([string match rppd* $cell] ? 0.48 : 0.46)}
}

proc tap {x y} {
    rect psd $x $y [expr {$x + 2}] [expr {$y + 2}]
    rect m1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 5}] [expr {$y + 1.9}]
    rect psc [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 1.4}] [expr {$y + 1.4}]
    stack 1 5 [expr {$x + 3.1}] [expr {$y + 0.3}] [expr {$x + 4.7}] [expr {$y + 1.7}]
}

proc pin {name index x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    label $name c m7
    port make $index
}

# Finger width and count from a MOS cell's name
proc fingers {cell} {
    regexp {_w([0-9p]+)_l[0-9p]+_ng([0-9]+)$} $cell -> w ng
    list [expr {[string map {p .} $w] / $ng}] $ng
}

# A MOS with a contact on every gate joined by a Metal1 bar below, the even
# strips down to a Metal2 bus under the bar and the odd ones up to a bus
# above. The gate bar is at -1.3 to -0.4, the lower bus at -3.5 to -1.7 and
# the upper bus from w + 0.8 to w + 2.6; the strips sit 1.38 apart.
proc mos {cell x y} {
    lassign [fingers $cell] w ng
    place $cell $x $y
    at $x $y
    for {set k 0} {$k < $ng} {incr k} {
        set xg [expr {0.34 + 1.38 * $k}]
        r poly $xg -1.2 [expr {$xg + 1.0}] -0.18
        r pc [expr {$xg + 0.15}] -1.05 [expr {$xg + 0.85}] -0.55
    }
    r m1 -0.27 -1.3 [expr {1.38 * $ng + 0.5}] -0.4
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {0.07 + 1.38 * $k}]
        if {$k % 2 == 0} {
            r m1 [expr {$xs - 0.07}] 0.3 [expr {$xs + 0.23}] 1.3
            r via1 [expr {$xs - 0.025}] 0.4 [expr {$xs + 0.185}] 1.2
            r m2 [expr {$xs - 0.07}] -3.5 [expr {$xs + 0.23}] 1.3
        } else {
            r m1 [expr {$xs - 0.07}] [expr {$w - 1.3}] [expr {$xs + 0.23}] [expr {$w - 0.3}]
            r via1 [expr {$xs - 0.025}] [expr {$w - 1.2}] [expr {$xs + 0.185}] [expr {$w - 0.4}]
            r m2 [expr {$xs - 0.07}] [expr {$w - 1.3}] [expr {$xs + 0.23}] [expr {$w + 2.6}]
        }
    }
    set last_even [expr {1.38 * ($ng - $ng % 2)}]
    set last_odd [expr {1.38 * ($ng - 1 + $ng % 2)}]
    r m2 -0.07 -3.5 [expr {$last_even + 0.3}] -1.7
    r m2 1.31 [expr {$w + 0.8}] [expr {$last_odd + 0.3}] [expr {$w + 2.6}]

    # substrate tie along an NMOS, Metal1 from -5.5 to -4.3
    if {[string match nmos* $cell]} {
        r psd -0.27 -5.4 [expr {1.38 * $ng + 0.3}] -4.4
        r psc -0.1 -5.2 [expr {1.38 * $ng + 0.1}] -4.6
        r m1 -0.27 -5.5 [expr {1.38 * $ng + 0.3}] -4.3
    }
}

# gate bar to the lower or the upper bus, on the right of the last strip
proc diode_tie {cell x y side} {
    lassign [fingers $cell] w ng
    set xt [expr {1.38 * $ng + 0.9}]
    at $x $y
    r m1 [expr {$xt - 0.4}] -1.3 [expr {$xt + 0.8}] -0.4
    if {$side eq "lower"} {
        r m1 $xt -3.5 [expr {$xt + 0.8}] -0.4
        r m2 [expr {1.38 * ($ng - $ng % 2)}] -3.5 [expr {$xt + 0.8}] -1.7
        s 1 2 [expr {$xt + 0.1}] -3.4 [expr {$xt + 0.7}] -1.8
    } else {
        r m1 $xt -1.3 [expr {$xt + 0.8}] [expr {$w + 2.6}]
        r m2 1.31 [expr {$w + 0.8}] [expr {$xt + 0.8}] [expr {$w + 2.6}]
        s 1 2 [expr {$xt + 0.1}] [expr {$w + 0.9}] [expr {$xt + 0.7}] [expr {$w + 2.5}]
    }
}

# gate bar out to a Metal2 pad right of the device, for a lead up to a track
proc gate_pad {cell x y} {
    lassign [fingers $cell] w ng
    set xt [expr {$x + 1.38 * $ng + 0.9}]
    rect m1 [expr {$xt - 0.4}] [expr {$y - 1.3}] [expr {$xt + 1.0}] [expr {$y - 0.4}]
    stack 1 2 [expr {$xt + 0.1}] [expr {$y - 1.2}] [expr {$xt + 0.9}] [expr {$y - 0.5}]
    return $xt
}

# FLOORPLAN
set P 7.1                                   ;# array pitch, pSD 0.31 apart
set n1 [llength [members lna_input XQ1]]
set n2 [llength [members lna_second XQ2]]
set npn [lindex [members lna_input XQ1] 0]

set CT1 [cell lna_bias XCT1]
set CT2 [cell lna_bias XCT2]
set CD [members lna_rail XCD]
set CG [members lna_rail XCG]
set RF [cell lna_rail XRF]
set RT1 [cell lna_bias XRT1]
set M1 [entry lna_rail XM1]
set follower [lindex $M1 1]
set cells [lindex $M1 3]
lassign [fingers $follower] w_follower ng

# Rail block and bias below the vss strap: row B on the bottom edge, row A of
# caps, row D of the reference cascodes and ties, then the bias tracks. The
# rail strap is the top edge, so c1 reaches its pin in a few microns.
set yB 5
set hB [expr {max($w_follower + 10, [top $RF] + 3, [mim_l [lindex $CG 0]] + 7, [mim_l $CT2] + 7, [top $RT1] + 4)}]
set yA [expr {$yB + $hB + 8}]
set rowA_top [expr {$yA + max([mim_l [lindex $CD 0]], [mim_l $CT1]) + 0.6}]
set yD [expr {$rowA_top + 6}]
set y_track [expr {$yD + 32}]
set nets {t1 t2 br1 br2 cr1 cr2 top1 top2 gt vcas}
foreach net $nets {
    set track($net) [expr {$y_track + 2.5 * [lsearch $nets $net]}]
}
set Yv0 [expr {$track(vcas) + 6.5}]          ;# vss strap
set Yv1 [expr {$Yv0 + 16}]
set YR [expr {$Yv1 + 18}]                    ;# centre line of both arrays

set CIN [cell lna_input XCIN]
set x_cin 14
set y_cin [expr {$YR + 30}]
set C12 [cell lna_second XC12]
set CL1 [cell lna_rail XCL1]
set y_c12 [expr {$YR - 16.3}]
set y_cl1 [expr {max($YR + 20, $y_c12 + [mim_l $C12] + 6)}]
set Yr0 [expr {max($y_cin + [mim_l $CIN] + 4, $y_cl1 + [mim_l $CL1] + 19)}]   ;# rail strap
set Yr1 [expr {$Yr0 + 16}]

set x_riser 6                                ;# b1 riser
set x1 [expr {$x_riser + 12}]
set x1_last [expr {$x1 + ($n1 - 1) * $P}]
set x_qr1 [expr {$x1_last + 2 * $P}]
set x_c12 [expr {$x_qr1 + 11}]
set RS2 [cell lna_second XRS2]
set x_rs2 [expr {$x_c12 + [mim_w $C12] + 4}]
set CF2 [cell lna_second XCF2]
set x_rb2 [expr {$x_rs2 + [wide $RS2] + 0.6}]
set x_cf2 [expr {$x_rs2 + [wide $RS2] + 2.8}]
set x2 [expr {$x_cf2 + [mim_w $CF2] + 8.2}]
set x2_last [expr {$x2 + ($n2 - 1) * $P}]
set x_qr2 [expr {$x2_last + 2 * $P}]
set COUT [cell lna_second XCOUT]
set x_cout [expr {$x_qr2 + 8}]

# ARRAYS
# One column: emitter from the device's Metal2 up to a TopMetal1 island under
# the TopMetal2 emitter strap, collector up to the TopMetal1 strap above the
# row, base down to the TopMetal1 strap below it. Every device gets the same.
# The collector stack lies along the row at the near edge of its strap, 1.48
# um long and 1.02 um deep, so each via level gets 12 cuts and TopVia1 two,
# and its stub is as wide. A wider one costs as much S21 in capacitance to the
# substrate as it saves. The base keeps its single narrow pad, set well away
# from the emitter: on b1 a wider stack cost more S21, S11 and noise figure in
# capacitance than it saved in resistance, and on b2 it came out even. Stage 2
# widens its emitter on Metal2 for more cuts, because it loses 0.3 dB for each
# ohm of common emitter resistance; stage 1 keeps the smaller e1 capacitance.
proc column {x y {half 0.85}} {
    at $x $y
    r m2 [expr {-$half - 0.15}] -0.7 [expr {$half + 0.15}] 0.7
    r m3 [expr {-$half - 0.1}] -0.7 [expr {$half + 0.1}] 0.7
    r m4 [expr {-$half - 0.1}] -0.7 [expr {$half + 0.1}] 0.7
    r m5 [expr {-$half - 0.15}] -0.7 [expr {$half + 0.15}] 0.7
    r via2 -$half -0.6 $half 0.6
    r via3 -$half -0.6 $half 0.6
    r via4 -$half -0.6 $half 0.6
    r m6 [expr {-$half - 0.45}] -1.0 [expr {$half + 0.45}] 1.0
    r via5 -$half -0.5 $half 0.5

    r m1 -0.74 1.01 0.74 3.25
    s 1 6 -0.74 3.25 0.74 4.27

    r m1 -0.41 -4.01 0.41 -1.02
    s 1 6 -0.31 -3.91 0.31 -3.29
}
proc emitter_via {x y {half 0.95}} {
    at $x $y
    r via6 -$half -0.95 $half 0.95
}

proc straps {x_first x_last y} {
    rect m6 [expr {$x_first - 1.5}] [expr {$y - 5.9}] [expr {$x_last + 1.5}] [expr {$y - 2.9}]
    rect m6 [expr {$x_first - 1.5}] [expr {$y + 2.9}] [expr {$x_last + 1.5}] [expr {$y + 5.9}]
    rect m7 [expr {$x_first - 2.5}] [expr {$y - 1.5}] [expr {$x_last + 2.5}] [expr {$y + 1.5}]
}

# stage 1
for {set i 0} {$i < $n1} {incr i} {
    set x [expr {$x1 + $i * $P}]
    place $npn $x $YR
    column $x $YR
    emitter_via $x $YR
}
straps $x1 $x1_last $YR

# stage 2
for {set i 0} {$i < $n2} {incr i} {
    set x [expr {$x2 + $i * $P}]
    place $npn $x $YR
    column $x $YR 1.85
    emitter_via $x $YR 1.95
}
straps $x2 $x2_last $YR
rect m7 [expr {$x2 - 3.5}] [expr {$Yv1 - 1}] [expr {$x2 + 0.5}] $YR
rect m7 [expr {$x2_last - 0.5}] [expr {$Yv1 - 1}] [expr {$x2_last + 3.5}] $YR

# MIRROR REFERENCES
# Collector, base and emitter leave the row on Metal2 and run down across the
# vss strap to the bias tracks.
set crossings {}                             ;# x of every line across the vss strap
set above {}                                 ;# net and x of the drops from the arrays
proc reference {x y collector base emitter} {
    global Yv0 Yv1 crossings above track
    set collector_track $track($collector)
    set base_track $track($base)
    place $::npn $x $y
    at $x $y
    r m1 -0.925 1.01 0.925 2.9
    s 1 2 -0.8 1.55 0.8 2.8
    r m2 -4.5 1.45 0 2.9
    r m2 -4.5 [expr {$collector_track - $y}] -3.7 2.9
    s 2 3 -4.5 [expr {$collector_track - $y}] -3.7 [expr {$collector_track - $y + 1}]

    r m1 -0.975 -3.0 0.975 -1.02
    s 1 2 -0.8 -2.9 0.8 -1.6
    r m2 -0.9 [expr {$base_track - $y}] 0.9 -1.5
    s 2 3 -0.9 [expr {$base_track - $y}] 0.9 [expr {$base_track - $y + 1}]

    lappend crossings [expr {$x - 4.1}] $x
    lappend above $collector [expr {$x - 4.5}] $base [expr {$x - 0.9}]

    # QR1 returns through e1 with its array, so its mirror ratio sees the
    # drop of this stack; the pad is wide to keep it near 0.3 ohm.
    if {$emitter eq "vss"} {
        r m2 0.9 -0.5 4.5 0.5
        r m2 3.7 [expr {$Yv0 + 5 - $y}] 4.5 0.5
        s 2 5 3.7 [expr {$Yv0 + 5.1 - $y}] 4.5 [expr {$Yv1 - 2 - $y}]
        lappend crossings [expr {$x + 4.1}]
    } else {
        r m2 0.9 -0.7 2.6 0.7
        s 2 7 2.0 -4.8 8.0 0.8
    }
}
reference $x_qr1 $YR cr1 br1 e1
reference $x_qr2 $YR cr2 br2 vss
rect m7 [expr {$x1_last + 2.5}] [expr {$YR - 1.5}] [expr {$x_qr1 + 8}] [expr {$YR + 1.5}]

# INPUT
place $CIN $x_cin $y_cin
set w [mim_w $CIN]
set y_rfin [expr {$y_cin + [mim_l $CIN] / 2}]
rect m7 0 [expr {$y_rfin - 5}] [expr {$x_cin + $w - 1}] [expr {$y_rfin + 5}]
rect via6 [expr {$x_cin + 1}] [expr {$y_rfin - 4.5}] [expr {$x_cin + $w - 1.5}] [expr {$y_rfin + 4.5}]
pin rfin 1 0 [expr {$y_rfin - 5}] 4 [expr {$y_rfin + 5}]

# lb_in: the bottom plate out to its pin and to RB1
set RB1 [cell lna_bias XRB1]
set x_rb1 3.6
set y_rb1 [expr {$YR + 16}]

set x_lb [expr {$x_cin + [mim_w $CIN] - 2}]
rect m5 3.5 [expr {$YR + 20}] [expr {$x_lb + 2}] [expr {$y_cin + 0.5}]
stack 5 7 5 [expr {$YR + 20.5}] $x_lb [expr {$YR + 27.5}]
rect m7 0 [expr {$YR + 20.5}] $x_lb [expr {$YR + 27.5}]
pin lb_in 6 0 [expr {$YR + 20.5}] 4 [expr {$YR + 27.5}]
place $RB1 $x_rb1 $y_rb1
set top_pin [pin_top $RB1]
at $x_rb1 $y_rb1
r m1 0.02 $top_pin 0.98 [expr {$top_pin + 1.4}]
s 1 5 0.1 [expr {$top_pin + 0.1}] 0.9 [expr {$top_pin + 1.3}]
r m1 0.02 -1.7 0.98 -0.13
s 1 2 0.1 -1.6 0.9 -0.5
r m2 0.0 [expr {$track(t1) - $y_rb1}] 1.0 -0.5
s 2 3 0.0 [expr {$track(t1) - $y_rb1}] 1.0 [expr {$track(t1) - $y_rb1 + 1}]
lappend crossings [expr {$x_rb1 + 0.5}]
lappend above t1 $x_rb1

# b1: TopMetal1 riser from the base strap, out on TopMetal2
rect m6 $x_riser [expr {$YR - 5.9}] [expr {$x1 - 4.5}] [expr {$YR + 13}]
rect m6 $x_riser [expr {$YR - 5.9}] [expr {$x1 - 1.5}] [expr {$YR - 2.9}]
rect m7 0 [expr {$YR + 6}] [expr {$x1 - 4.5}] [expr {$YR + 13}]
rect via6 [expr {$x_riser + 0.6}] [expr {$YR + 6.5}] [expr {$x1 - 5}] [expr {$YR + 12.5}]
pin b1 7 0 [expr {$YR + 6}] 4 [expr {$YR + 13}]

# e1: the stage-1 emitter strap runs on to the edge
rect m7 0 [expr {$YR - 3.5}] [expr {$x1 - 2.5}] [expr {$YR + 3.5}]
rect m7 0 [expr {$YR - 1.5}] $x1 [expr {$YR + 1.5}]
pin e1 8 0 [expr {$YR - 3.5}] 4 [expr {$YR + 3.5}]

# INTERSTAGE
# C12 top plate joins the c1 strap, which runs over QR1
place $C12 $x_c12 $y_c12
rect m6 [expr {$x1_last + 1.5}] [expr {$YR + 2.9}] [expr {$x_c12 + 3}] [expr {$YR + 5.9}]

# RS2 across its full width: b2s down to a Metal5 bridge from the C12 bottom
# plate, b2 up to the TopMetal1 base bus of stage 2
set y_rs2 [expr {$YR - 12}]
place $RS2 $x_rs2 $y_rs2
set w [wide $RS2]
at $x_rs2 $y_rs2
r m1 0.02 -5.3 [expr {$w - 0.2}] -0.07
s 1 5 0.2 -5.2 [expr {$w - 0.4}] -0.9
r m5 [expr {$x_c12 + [mim_w $C12] - $x_rs2}] -5.3 [expr {$w - 0.3}] -0.8
set rs2_top [pin_top $RS2]
r m1 0.02 $rs2_top [expr {$w - 0.2}] [expr {$rs2_top + 5.6}]
s 1 6 0.2 [expr {$rs2_top + 0.5}] [expr {$w - 0.4}] [expr {$YR - 6.1 - $y_rs2}]
rect m6 [expr {$x_rs2 - 0.15}] [expr {$YR - 11}] [expr {$x2 - 1.5}] [expr {$YR - 2.9}]
rect m6 [expr {$x_rs2 - 0.15}] [expr {$YR - 5.9}] $x2 [expr {$YR - 2.9}]

# The resistance extraction hangs every stage-2 base on the start node of
# this net, and a label makes that node here, where RS2 enters.
box values [expr {$x_rs2 + 2}] [expr {$YR - 5.9}] [expr {$x_rs2 + 8}] [expr {$YR - 2.9}]
label b2 c m6

# RB2 beside RS2, its own resistor between the bias and the base node
set RB2 [cell lna_bias XRB2]
set y_rb2 [expr {$YR - 15.5}]
place $RB2 $x_rb2 $y_rb2
set top_pin [pin_top $RB2]
at $x_rb2 $y_rb2
r m1 0.02 $top_pin 0.98 [expr {$top_pin + 1.4}]
s 1 6 0.1 [expr {$top_pin + 0.1}] 0.9 [expr {$top_pin + 1.3}]
r m1 0.02 -1.9 0.98 -0.13
s 1 2 0.1 -1.8 0.9 -0.5
r m2 0.0 [expr {$track(t2) - $y_rb2}] 1.0 -0.5
s 2 3 0.0 [expr {$track(t2) - $y_rb2}] 1.0 [expr {$track(t2) - $y_rb2 + 1}]
lappend crossings [expr {$x_rb2 + 0.5}]
lappend above t2 $x_rb2
rect m6 [expr {$x_rs2 - 0.15}] [expr {$YR - 7.0}] [expr {$x_rb2 + 1.25}] [expr {$YR - 2.9}]

# CF2 above the bus, its bottom plate down onto it through a TopVia1 row
set y_cf2 [expr {$YR - 1.2}]
place $CF2 $x_cf2 $y_cf2
set w [mim_w $CF2]
rect m5 [expr {$x_cf2 - 0.6}] [expr {$YR - 5.9}] [expr {$x_cf2 + $w + 0.6}] $y_cf2
stack 5 6 [expr {$x_cf2 + 0.5}] [expr {$YR - 5.55}] [expr {$x_cf2 + $w - 0.5}] [expr {$YR - 3.25}]

# RF2 from the CF2 top plate (fb2) up and over to the c2 strap
set RF2 [cell lna_second XRF2]
set x_rf2 [expr {$x_cf2 + 8}]
set y_rf2 [expr {$y_cf2 + [mim_l $CF2] + 4.2}]
place $RF2 $x_rf2 $y_rf2
set rf2_top [pin_top $RF2]
at $x_rf2 $y_rf2
r m1 -1.6 -3.1 3.6 -0.13
s 1 6 -1.5 -3.0 3.5 -0.5
r m6 -1.85 [expr {$y_cf2 + [mim_l $CF2] - 3 - $y_rf2}] 3.85 -2.0
r m1 -1.6 $rf2_top 3.6 [expr {$rf2_top + 3.2}]
s 1 6 -1.5 [expr {$rf2_top + 0.4}] 3.5 [expr {$rf2_top + 3.1}]
r m6 -1.85 [expr {$rf2_top + 0.05}] [expr {$x2 + 1.5 - $x_rf2}] [expr {$rf2_top + 3.45}]
r m6 [expr {$x2 - 3.5 - $x_rf2}] [expr {$YR + 5 - $y_rf2}] [expr {$x2 + 1.5 - $x_rf2}] [expr {$rf2_top + 3.45}]

# RD2 from the c2 strap up to the rail strap
set RD2 [cell lna_second XRD2]
set x_rd2 [expr {$x2_last - 20}]
set y_rd2 [expr {$YR + 11}]
place $RD2 $x_rd2 $y_rd2
set top_pin [pin_top $RD2]
at $x_rd2 $y_rd2
r m1 0.02 -3.0 1.98 -0.13
s 1 6 0.1 -2.9 1.9 -0.9
r m6 -0.25 [expr {$YR + 5 - $y_rd2}] 2.25 -1.5
r m1 0.02 $top_pin 1.98 [expr {$top_pin + 1.5}]
s 1 3 0.1 [expr {$top_pin + 0.1}] 1.9 [expr {$top_pin + 1.4}]
r m3 0.0 $top_pin 2.0 [expr {$Yr0 + 4 - $y_rd2}]
s 3 6 0.0 [expr {$Yr0 + 2 - $y_rd2}] 2.0 [expr {$Yr0 + 4 - $y_rd2}]

# OUTPUT
place $COUT $x_cout [expr {$YR - 2}]
set w [mim_w $COUT]
rect m6 [expr {$x2_last + 1.5}] [expr {$YR + 2.9}] [expr {$x_cout + 3}] [expr {$YR + 5.9}]
set x_out [expr {$x_cout + $w}]
rect m5 $x_out [expr {$YR - 4.1}] [expr {$x_out + 8.3}] [expr {$YR + 3.6}]

# c2 up from the COUT top plate to a TopMetal2 line out to the pin
rect m6 [expr {$x_cout + 0.3}] [expr {$YR + 2.9}] [expr {$x_out - 0.3}] [expr {$YR + 13.5}]
rect via6 [expr {$x_cout + 0.8}] [expr {$YR + 9}] [expr {$x_out - 0.8}] [expr {$YR + 13}]

# ROUT under the rfout tab, its foot on the vss strap
set ROUT [cell lna_second XROUT]
set x_rout [expr {$x_out + 2.5}]
set y_rout [expr {$YR - 2.5 - [pin_top $ROUT]}]
place $ROUT $x_rout $y_rout
at $x_rout $y_rout
set top_pin [pin_top $ROUT]
r m1 0.02 $top_pin 1.98 [expr {$top_pin + 1.3}]
s 1 5 0.2 [expr {$top_pin + 0.1}] 1.8 [expr {$top_pin + 1.2}]
r m5 0.1 $top_pin 1.9 [expr {$YR + 0.5 - $y_rout}]
r m1 0.02 -1.5 1.98 -0.13
s 1 5 0.2 -1.4 1.8 -0.3
r m5 0.1 [expr {$Yv1 - 1 - $y_rout}] 1.9 -0.3

# L1 GROUP
# c1 rises beside C12 straight to its pin on both top metals; RD1, RISO and
# CL1 make rail1 next to it. The rail strap starts right of them, so neither
# crosses it.
set xa [expr {$x_c12 - 6}]
set y_max [expr {$Yr1 + 6}]
rect m6 [expr {$xa - 5}] [expr {$YR + 2.9}] [expr {$xa + 3}] $y_max
rect m7 [expr {$xa - 5}] [expr {$YR + 8}] [expr {$xa + 3}] $y_max
vias via6 [expr {$xa - 4.5}] [expr {$YR + 8.5}] [expr {$xa + 2.5}] [expr {$y_max - 0.5}]

set RD1 [cell lna_input XRD1]
set x_rd1 [expr {$xa + 5}]
set y_rd1 [expr {$Yr0 - 14}]
place $RD1 $x_rd1 $y_rd1
rect m1 [expr {$xa + 0.3}] [expr {$y_rd1 - 2.1}] [expr {$x_rd1 + [wide $RD1] - 0.2}] [expr {$y_rd1 - 0.13}]
stack 1 6 [expr {$xa + 0.4}] [expr {$y_rd1 - 2.0}] [expr {$xa + 2.6}] [expr {$y_rd1 - 0.3}]
set rd1_top [expr {$y_rd1 + [pin_top $RD1]}]

# RISO right of the rail1 riser, each end stacked across its full width: the
# top into the rail strap, the foot onto rail1
set RISO [cell lna_rail XRISO]
set x_iso [expr {$xa + 12}]
set x_res [expr {$x_iso + 5.8}]
set y_iso [expr {$Yr0 - 8}]
place $RISO $x_res $y_iso
set w [wide $RISO]
set iso_top [expr {$y_iso + [pin_top $RISO]}]
rect m1 [expr {$x_res + 0.02}] $iso_top [expr {$x_res + $w - 0.02}] [expr {$Yr1 - 0.4}]
plate 1 6 [expr {$x_res + 0.2}] [expr {$iso_top + 0.5}] [expr {$x_res + $w - 0.2}] [expr {$Yr1 - 0.5}]

# rail1: RD1's top, RISO's foot and the CL1 plate, then up to its pin. The
# foot stack reaches down to 0.7 um from CL1's bottom plate, the Metal5
# space beside a wide plate, and its TopMetal1 joins CL1's top plate.
place $CL1 $x_c12 $y_cl1
set y_foot [expr {$y_cl1 + [top $CL1] + 0.8}]
rect m1 [expr {$x_rd1 + 0.02}] $rd1_top [expr {$x_iso + 6}] [expr {$rd1_top + 0.5}]
rect m1 [expr {$x_iso + 0.02}] [expr {$y_foot - 0.1}] [expr {$x_res + $w - 0.02}] [expr {$y_iso - 0.07}]
plate 1 6 [expr {$x_iso + 0.85}] $y_foot [expr {$x_res + $w - 0.2}] [expr {$y_iso - 1.0}]
rect m6 [expr {$x_iso + 0.5}] [expr {$y_cl1 + [mim_l $CL1] - 3}] [expr {$x_res + $w + 0.15}] $y_foot
rect m6 [expr {$x_iso + 0.5}] $y_foot [expr {$x_iso + 3.9}] $y_max
rect m7 [expr {$x_iso + 0.5}] [expr {$y_foot - 0.35}] [expr {$x_res + $w}] [expr {$Yr0 - 2}]
rect m7 [expr {$x_iso + 0.5}] [expr {$y_foot - 0.35}] [expr {$x_iso + 3.5}] $y_max
via_grid via6 [expr {$x_iso + 1}] $y_foot [expr {$x_res + $w - 0.5}] [expr {$y_iso - 1.0}]
vias via6 [expr {$x_iso + 1}] [expr {$y_iso}] [expr {$x_iso + 3}] [expr {$y_max - 0.5}]

# its bottom plate down to the vss strap past the end of the input array
rect m5 [expr {$x1_last + 3.5}] [expr {$y_cl1 - 0.6}] [expr {$x_c12 + 1}] [expr {$y_cl1 + 2}]
rect m5 [expr {$x1_last + 3.5}] [expr {$Yv0 + 2}] [expr {$x1_last + 6}] [expr {$y_cl1 + 2}]

# ROW A: CT1 AND THE RAIL DECOUPLING CAPS
set gap 3.8
set x_ct1 6
place $CT1 $x_ct1 $yA
set x [expr {$x_ct1 + [mim_w $CT1] + 1.2 + $gap}]
set x_cd {}
foreach c $CD {
    place $c $x $yA
    lappend x_cd $x
    set x [expr {$x + [mim_w $c] + 1.2 + $gap}]
}
set x_rowA_end [expr {$x - $gap - 0.6}]
foreach x [concat $x_ct1 $x_cd] {
    rect m5 [expr {$x + 5}] [expr {$yA + 10}] [expr {$x + 25}] [expr {$Yv0 + 1}]
}
foreach x [lrange $x_cd 1 end] {
    rect m6 [expr {$x - $gap - 2}] [expr {$yA + 10}] [expr {$x + 2}] [expr {$yA + 20}]
}

# ROW B: FOLLOWER
# The follower is split into cells side by side with a substrate tie between
# them and at both ends, because a tie only above and below its 80 um fingers
# leaves their middle more than 20 um away (LU.b). Odd strips go down to the
# vdd bus, even strips up to the rail bus, each on Metal2 over its full length.
set X 12
set Y [expr {$yB + 4}]
set segment [expr {1.38 * $ng + 3.0}]
set span [expr {($cells - 1) * $segment + 1.38 * $ng + 0.3}]
set x_end [expr {$X + $span + 2.0}]
set x_ties [expr {$cells * $segment - 0.85}]
at $X $Y
for {set c 0} {$c < $cells} {incr c} {
    set x0 [expr {$c * $segment}]
    place $follower [expr {$X + $x0}] $Y
    for {set k 0} {$k < $ng} {incr k} {
        set xg [expr {$x0 + 0.34 + 1.38 * $k}]
        r poly $xg -1.2 [expr {$xg + 1.0}] -0.18
        r pc [expr {$xg + 0.15}] -1.05 [expr {$xg + 0.85}] -0.55
    }
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x0 + 0.07 + 1.38 * $k}]
        r m1 [expr {$xs - 0.07}] 0.3 [expr {$xs + 0.23}] [expr {$w_follower - 0.3}]
        r via1 [expr {$xs - 0.025}] 0.4 [expr {$xs + 0.185}] [expr {$w_follower - 0.4}]
        if {$k % 2} {
            r m2 [expr {$xs - 0.07}] -3.5 [expr {$xs + 0.23}] [expr {$w_follower - 0.3}]
        } else {
            r m2 [expr {$xs - 0.07}] 0.3 [expr {$xs + 0.23}] [expr {$w_follower + 2.6}]
        }
    }
}
r m1 -0.27 -1.3 [expr {$x_end - $X + 3.2}] -0.4
s 1 3 [expr {$x_end - $X + 1.4}] -1.2 [expr {$x_end - $X + 3.1}] -0.5

# substrate ties below, above and between the cells, out to the Metal5 at the left edge
for {set c 0} {$c <= $cells} {incr c} {
    set xt [expr {$c * $segment - 1.85}]
    r psd $xt 0 [expr {$xt + 1}] [expr {$w_follower + 4.0}]
    r psc [expr {$xt + 0.2}] 0.3 [expr {$xt + 0.8}] [expr {$w_follower - 0.3}]
    r m1 [expr {$xt + 0.1}] 0 [expr {$xt + 0.9}] [expr {$w_follower + 4.1}]
}
foreach {low high} [list -3.2 -2.2 [expr {$w_follower + 3.0}] [expr {$w_follower + 4.0}]] {
    r psd -1.85 $low $x_ties $high
    r psc -1.65 [expr {$low + 0.2}] [expr {$x_ties - 0.2}] [expr {$high - 0.2}]
    r m1 [expr {0.5 - $X}] [expr {$low - 0.1}] $x_ties [expr {$high + 0.1}]
    s 1 5 [expr {0.5 - $X}] $low [expr {2.5 - $X}] $high
}
rect m5 0 $yB 3 [expr {$yA + 5}]
rect m5 0 $yA [expr {$x_ct1 + 1}] [expr {$yA + 5}]

# vdd: lower bus to the drain column and down to the pin on the bottom edge
r m2 -6.0 -3.5 $span -1.7
s 2 3 -6.0 -3.4 -4.0 -1.8
rect m3 [expr {$X - 6}] 0.5 [expr {$X - 4}] [expr {$Y + $w_follower + 2.6}]
stack 3 7 [expr {$X - 6}] 0.5 [expr {$X - 4}] 3.0
pin vdd 3 [expr {$X - 6}] 0 [expr {$X - 4}] 3.0

# rail: every source strip onto Metal3 along its whole length, and each cell
# stacked through to TopMetal1 on its own plate, since the kit asks for a
# slit in metal over 30 um wide. TopMetal2 crosses the cells in three bands
# tm2_gap apart, and the last cell's TopMetal1 runs on up to the first
# decoupling cap.
r m2 0 [expr {$w_follower + 0.8}] $span [expr {$w_follower + 2.6}]
set y_bus [expr {$Y + $w_follower + 2.6}]
set y_vdd [expr {$yB + 2 + [pin_top [cell lna_rail XRTOP]] + 0.1}]    ;# Metal4 line from RTOP
for {set c 0} {$c < $cells} {incr c} {
    set x0 [expr {$X + $c * $segment}]
    set x_right [expr {$x0 + 1.38 * $ng + 0.3}]
    for {set k 0} {$k <= $ng} {incr k 2} {
        set xs [expr {$x0 + 0.07 + 1.38 * $k}]
        vias via2 [expr {$xs - 0.025}] [expr {$Y + 0.4}] [expr {$xs + 0.185}] [expr {$y_bus - 0.1}]
    }
    rect m3 [expr {$x0 - 0.07}] [expr {$Y + 0.3}] $x_right $y_bus
    rect m5 [expr {$x0 - 0.07}] [expr {$Y + 0.3}] $x_right $y_bus

    # Metal4 in two parts 0.6 um clear of the vdd line, the space beside wide metal
    foreach {low high} [list [expr {$Y + 0.3}] [expr {$y_vdd - 0.6}] [expr {$y_vdd + 1.6}] $y_bus] {
        plate 3 5 [expr {$x0 + 0.03}] [expr {$low + 0.1}] [expr {$x_right - 0.1}] [expr {$high - 0.1}]
    }
    plate 5 6 [expr {$x0 + 0.43}] [expr {$Y + 0.8}] [expr {$x_right - 0.5}] [expr {$y_bus - 0.5}]
    rect m6 [expr {$x0 - 0.07}] [expr {$Y + 0.3}] $x_right $y_bus
}
set x_tab [expr {$X + ($cells - 1) * $segment - 0.07}]
if {$x_tab > [lindex $x_cd 0] + 10} {error "the last follower cell ends short of the first decoupling cap"}
rect m6 $x_tab [expr {$Y + 0.3}] [expr {$X + $span}] [expr {$yA + 5}]
set band [expr {($y_bus - $Y - 0.3 - 2 * $tm2_gap) / 3}]
for {set k 0} {$k < 3} {incr k} {
    set low [expr {$Y + 0.3 + $k * ($band + $tm2_gap)}]
    rect m7 [expr {$X - 0.07}] $low [expr {$X + $span}] [expr {$low + $band}]
    for {set c 0} {$c < $cells} {incr c} {
        set x0 [expr {$X + $c * $segment}]
        via_grid via6 [expr {$x0 + 0.43}] [expr {$low + 0.5}] [expr {$x0 + 1.38 * $ng - 0.2}] [expr {$low + $band - 0.5}]
    }
}
rect m7 $x_tab [expr {$y_bus + 2}] [expr {$X + $span}] [expr {$yA - 2}]
via_grid via6 [expr {$x_tab + 0.5}] [expr {$y_bus + 2.5}] [expr {$X + $span - 0.5}] [expr {$yA - 2.5}]

# g: gate column to the gate filter caps beside the follower
set CG1 [lindex $CG 1]
set CG0 [lindex $CG 0]
set x_cg1 [expr {$x_end + 9}]
set x_cg0 [expr {$x_cg1 + [mim_w $CG1] + 1.2 + $gap}]
place $CG1 $x_cg1 $yB
place $CG0 $x_cg0 $yB
set y2 [expr {$yB + 2}]
set y_gs [expr {$yB + [mim_l $CG1] + 3.5}]
rect m3 [expr {$x_end + 1.4}] [expr {$y2 - 1.8}] [expr {$x_end + 3.1}] [expr {$y_gs + 2}]
stack 3 6 [expr {$x_end + 1.4}] $y_gs [expr {$x_end + 3.1}] [expr {$y_gs + 2}]
rect m6 [expr {$x_end + 1.05}] [expr {$y_gs - 0.35}] [expr {$x_cg1 + 6}] [expr {$y_gs + 2.35}]
rect m6 [expr {$x_cg1 + 1}] [expr {$yB + [mim_l $CG1] - 3}] [expr {$x_cg1 + 6}] [expr {$y_gs + 2.35}]
rect m6 [expr {$x_cg0 - $gap - 2}] [expr {$yB + 20}] [expr {$x_cg0 + 2}] [expr {$yB + 30}]
foreach x [list $x_cg1 $x_cg0] c [list $CG1 $CG0] {
    rect m5 [expr {$x + 10}] [expr {$yB + [mim_l $c]}] [expr {$x + 30}] $yA
}

# ROW B: DIVIDER, DIODE STACK AND GATE RESISTOR
set RTOP [cell lna_rail XRTOP]
set RBOT [cell lna_rail XRBOT]
set x_rf [expr {$x_cg0 + [mim_w $CG0] + 4.6}]
place $RF $x_rf $y2
set x_rtop [expr {$x_rf + [wide $RF] + 4}]
set x_rbot [expr {$x_rtop + 5}]

# Divider of two resistors into a stack of two diode-connected NMOS, the
# lower one on vss through a Metal5 riser to the plates of row A. The tap
# between the resistors is a Metal2 line under their feet.
proc divider {upper lower diodes x_upper x_lower y} {
    lassign $diodes high low
    place $upper $x_upper $y
    place $lower $x_lower $y
    foreach x [list $x_upper $x_lower] {
        rect m1 [expr {$x + 0.02}] [expr {$y - 3.1}] [expr {$x + 0.48}] [expr {$y - 0.13}]
        stack 1 2 [expr {$x + 0.1}] [expr {$y - 3.0}] [expr {$x + 0.4}] [expr {$y - 2.4}]
    }
    rect m2 [expr {$x_upper - 2}] [expr {$y - 3.1}] [expr {$x_lower + 0.5}] [expr {$y - 2.3}]

    # far end of the lower resistor onto the lower bus of the first diode. Its
    # lead is as wide as the pin and its via pad starts at the pin's edge, so
    # both keep the pins' 0.22 um from the near end's lead, the Metal1 space
    # beside a line wider than 0.3 um over a run of more than 1 um (M1.e).
    set x_high [expr {$x_lower + 6}]
    set x_low [expr {$x_high + 7}]
    set y_mos [expr {$y + 1.5}]
    lassign [lindex $::cell_pins($lower) 1] pin_left - pin_right
    set x_far [expr {$x_lower + $pin_left}]
    rect m1 $x_far [expr {$y - 1.7}] [expr {$x_lower + $pin_right}] [expr {$y - 0.13}]
    stack 1 2 [expr {$x_far + 0.1}] [expr {$y - 1.6}] [expr {$x_far + 0.4}] [expr {$y - 1.0}]
    rect m2 $x_far [expr {$y - 1.7}] [expr {$x_high + 0.3}] [expr {$y - 0.9}]
    foreach cell [list $high $low] x [list $x_high $x_low] {
        mos $cell $x $y_mos
        diode_tie $cell $x $y_mos lower
    }

    # the upper bus of the first onto the lower bus of the second
    lassign [fingers $high] w ng
    at $x_high $y_mos
    r m2 1.31 [expr {$w + 0.8}] 5.0 [expr {$w + 2.6}]
    r m2 4.0 -3.5 5.0 [expr {$w + 2.6}]
    r m2 4.0 -3.5 7.3 -1.7

    at $x_low $y_mos
    r m2 1.31 [expr {$w + 0.8}] 4.9 [expr {$w + 2.6}]
    s 2 5 3.7 [expr {$w + 0.9}] 4.5 [expr {$w + 2.5}]
    r m5 3.6 -5.5 4.6 [expr {$::yA - $y_mos}]

    # both substrate ties onto the riser
    rect m1 [expr {$x_high - 0.27}] [expr {$y_mos - 5.5}] [expr {$x_low + 4.8}] [expr {$y_mos - 4.3}]
    s 1 5 3.7 -5.4 4.5 -4.4
    set ::riser [expr {$x_low + 3.6}]
    return [expr {$x_low + 8}]
}

# vref: RF's foot joins the divider's tap line
set x_next [divider $RTOP $RBOT [list [cell lna_rail XMD2] [cell lna_rail XMD1]] $x_rtop $x_rbot $y2]
set riser_md1 $riser
rect m1 [expr {$x_rf + 0.02}] [expr {$y2 - 3.1}] [expr {$x_rf + 0.48}] [expr {$y2 - 0.13}]
stack 1 2 [expr {$x_rf + 0.1}] [expr {$y2 - 3.0}] [expr {$x_rf + 0.4}] [expr {$y2 - 2.4}]
rect m2 $x_rf [expr {$y2 - 3.1}] [expr {$x_rtop - 1.9}] [expr {$y2 - 2.3}]

# g: RF's far end on Metal3 under the gate caps to the gate column
set x_g [expr {$x_rf + [wide $RF] - 0.45}]
rect m1 [expr {$x_g - 0.24}] [expr {$y2 - 1.8}] [expr {$x_g + 0.22}] [expr {$y2 - 0.13}]
stack 1 3 [expr {$x_g - 0.16}] [expr {$y2 - 1.7}] [expr {$x_g + 0.14}] [expr {$y2 - 0.9}]
rect m3 [expr {$x_end + 1.4}] [expr {$y2 - 1.8}] [expr {$x_g + 0.24}] [expr {$y2 - 0.8}]

# vdd: RTOP's top on Metal4 to the drain column
set rtop_top [expr {$y2 + [pin_top $RTOP]}]
rect m1 [expr {$x_rtop + 0.02}] $rtop_top [expr {$x_rtop + 0.48}] [expr {$rtop_top + 1.2}]
stack 1 4 [expr {$x_rtop + 0.1}] [expr {$rtop_top + 0.1}] [expr {$x_rtop + 0.4}] [expr {$rtop_top + 1.1}]
rect m4 [expr {$X - 6}] [expr {$rtop_top + 0.1}] [expr {$x_rtop + 0.5}] [expr {$rtop_top + 1.1}]
stack 3 4 [expr {$X - 6}] [expr {$rtop_top + 0.1}] [expr {$X - 4}] [expr {$rtop_top + 1.1}]

# BIAS
# resistor with pins at its foot (b odd) or at both ends; nets by track or wire
proc foot {x y} {
    rect m1 [expr {$x + 0.02}] [expr {$y - 2.2}] [expr {$x + 0.98}] [expr {$y - 0.13}]
    stack 1 2 [expr {$x + 0.1}] [expr {$y - 2.1}] [expr {$x + 0.9}] [expr {$y - 1.0}]
}

# A Metal2 drop from below must clear those coming down from the arrays.
proc up_to {x y net} {
    global track crossings
    foreach c $crossings {
        if {abs($c - $x - 0.5) < 1.8} {error "the $net drop at $x meets one from above"}
    }
    rect m2 [expr {$x + 0.0}] $y [expr {$x + 1.0}] [expr {$track($net) + 1}]
    stack 2 3 $x $track($net) [expr {$x + 1.0}] [expr {$track($net) + 1}]
}

# first x from start on at which drops at these offsets clear those from above
proc clear {start offsets} {
    set x $start
    foreach c $::crossings {
        foreach offset $offsets {
            if {abs($c - $x - $offset - 0.5) < 1.9} {
                return [clear [expr {$x + 0.5}] $offsets]
            }
        }
    }
    return $x
}

set drops {}

# CASCODE GATE REFERENCE
# RG1, RG2, MG2 and MG1 repeat RTOP, RBOT, MD2 and MD1 beside them; RG1 shares
# the vdd line on Metal4.
set RG1 [cell lna_bias XRG1]
set x_rg1 $x_next
set x_rg2 [expr {$x_rg1 + 5}]
set x_after [divider $RG1 [cell lna_bias XRG2] [list [cell lna_bias XMG2] [cell lna_bias XMG1]] $x_rg1 $x_rg2 $y2]
set rg1_top [expr {$y2 + [pin_top $RG1]}]
rect m1 [expr {$x_rg1 + 0.02}] $rg1_top [expr {$x_rg1 + 0.48}] [expr {$rg1_top + 1.2}]
stack 1 4 [expr {$x_rg1 + 0.1}] [expr {$rg1_top + 0.1}] [expr {$x_rg1 + 0.4}] [expr {$rg1_top + 1.1}]
rect m4 $x_rtop [expr {$rtop_top + 0.1}] [expr {$x_rg1 + 0.5}] [expr {$rtop_top + 1.1}]
up_to [expr {$x_rg1 + 2}] [expr {$y2 - 3.1}] vcas
lappend drops vcas [expr {$x_rg1 + 2}]

# GATE OF THE PMOS TIES
# MPR and MCR over RBOT and the diodes, RSR between them and RF
set MPR [cell lna_bias XMPR]
set MCR [cell lna_bias XMCR]
set RSR [cell lna_bias XRSR]
set x_rsr [expr {$x_rtop - 2}]
set y_rsr [expr {$y2 + 50.5}]
place $RSR $x_rsr $y_rsr
at $x_rsr $y_rsr
r m1 0.02 -1.0 0.48 -0.15
s 1 5 0.1 -0.9 0.4 -0.25
r m5 0.0 -1.0 0.5 [expr {$yA - $y_rsr}]
set rsr_top [expr {$y_rsr + [pin_top $RSR]}]
rect m1 [expr {$x_rsr + 0.02}] $rsr_top [expr {$x_rsr + 0.48}] [expr {$rsr_top + 1.2}]
stack 1 2 [expr {$x_rsr + 0.1}] [expr {$rsr_top + 0.1}] [expr {$x_rsr + 0.4}] [expr {$rsr_top + 1.1}]
up_to $x_rsr [expr {$rsr_top + 0.1}] gt
lappend drops gt $x_rsr

set x_mpr [expr {$x_rtop + 5}]
set x_mcr [expr {$x_mpr + 14}]
set y_m [expr {$y2 + 53}]
mos $MPR $x_mpr $y_m
diode_tie $MPR $x_mpr $y_m upper
lassign [fingers $MPR] w ng
up_to [expr {$x_mpr + 1.31}] [expr {$y_m + $w + 0.8}] gt
lappend drops gt [expr {$x_mpr + 1.31}]

# rep: the lower buses of MPR and MCR
mos $MCR $x_mcr $y_m
rect m2 [expr {$x_mpr + 1.38 * $ng}] [expr {$y_m - 3.5}] [expr {$x_mcr + 0.3}] [expr {$y_m - 1.7}]
set xt [gate_pad $MCR $x_mcr $y_m]
up_to $xt [expr {$y_m - 1.3}] vcas
lappend drops vcas $xt

# MCR's substrate tie onto the riser of MD1
rect m1 [expr {$x_mcr + 1}] [expr {$y_m - 5.5}] [expr {$riser_md1 + 1}] [expr {$y_m - 4.3}]
stack 1 5 [expr {$riser_md1 + 0.1}] [expr {$y_m - 5.4}] [expr {$riser_md1 + 0.9}] [expr {$y_m - 4.4}]

# vdd: MCR's upper bus on Metal3 down to the vdd line
lassign [fingers $MCR] w ng
at $x_mcr $y_m
s 2 3 1.36 [expr {$w + 0.9}] 1.56 [expr {$w + 2.5}]
r m3 1.26 [expr {$w + 0.8}] 4.9 [expr {$w + 2.6}]
r m3 3.9 [expr {$rtop_top + 0.1 - $y_m}] 4.9 [expr {$w + 2.6}]
s 3 4 4.0 [expr {$rtop_top + 0.2 - $y_m}] 4.8 [expr {$rtop_top + 1.0 - $y_m}]

# REFERENCE TIES
set RT2 [cell lna_bias XRT2]
set y_rt [expr {$yB + 3}]
set x_rt1 [clear $x_after {0 3.56}]
set x_rt2 [clear [expr {$x_rt1 + 8}] {0 3.56}]
foreach {x c a b} [list $x_rt1 $RT1 t1 br1 $x_rt2 $RT2 t2 br2] {
    place $c $x $y_rt
    set xb [expr {$x + [wide $c] - 1.18}]
    foot $x $y_rt
    foot $xb $y_rt
    up_to $x [expr {$y_rt - 2.2}] $a
    up_to $xb [expr {$y_rt - 2.2}] $b
    lappend drops $a $x $b $xb
}

# iref pin and the two series resistors
set RS1 [cell lna_bias XRS1]
set RS2B [cell lna_bias XRS2]
set x_rs1 [clear [expr {$x_rt2 + 8}] 0]
set x_rs2b [clear [expr {$x_rs1 + 5}] 0]
set y_rs [expr {$yB + 10}]
place $RS1 $x_rs1 $y_rs
place $RS2B $x_rs2b $y_rs
foot $x_rs1 $y_rs
foot $x_rs2b $y_rs
rect m2 $x_rs1 [expr {$y_rs - 2.2}] [expr {$x_rs2b + 1}] [expr {$y_rs - 1.0}]
set x_iref [expr {$x_rs1 + 1}]
stack 2 7 $x_iref 0.5 [expr {$x_iref + 4}] 3.5
rect m2 $x_iref 0.4 [expr {$x_iref + 1}] [expr {$y_rs - 1.0}]
pin iref 5 $x_iref 0 [expr {$x_iref + 4}] 3.5
foreach {x c net} [list $x_rs1 $RS1 top1 $x_rs2b $RS2B top2] {
    set y_top [expr {$y_rs + [pin_top $c]}]
    rect m1 [expr {$x + 0.02}] $y_top [expr {$x + 0.98}] [expr {$y_top + 1.2}]
    stack 1 2 [expr {$x + 0.1}] [expr {$y_top + 0.1}] [expr {$x + 0.9}] [expr {$y_top + 1.1}]
    up_to $x $y_top $net
    lappend drops $net $x
}

# CT2 last in row B; both mirror caps reach their tracks from a tab
set x_ct2 [clear [expr {$x_rs2b + 6}] [expr {[mim_w $CT2] - 9.7}]]
place $CT2 $x_ct2 $yB
rect m5 [expr {$x_ct2 + 5}] [expr {$yB + [mim_l $CT2]}] [expr {$x_ct2 + 25}] $yA
foreach {x y c net} [list $x_ct1 $yA $CT1 t1 $x_ct2 $yB $CT2 t2] {
    set plate_top [expr {$y + [mim_l $c]}]
    set xt [expr {$x + [mim_w $c] - 10}]
    rect m6 $xt [expr {$plate_top - 3}] [expr {$xt + 6}] [expr {$plate_top + 3.5}]
    stack 2 6 [expr {$xt + 0.4}] [expr {$plate_top + 1.5}] [expr {$xt + 5.6}] [expr {$plate_top + 3.2}]
    up_to [expr {$xt + 0.3}] [expr {$plate_top + 1.4}] $net
    lappend drops $net [expr {$xt + 0.3}]
}

# ROW D: CASCODES, PMOS TIES AND THEIR CAPS
# Each cascode's source bus rises on its left to cr, the drains to top; each
# PMOS has its source bus on top and its drain bus on t.
set y_d [expr {$yD + 4}]
set x_d 70
foreach stage {1 2} {
    set MC [cell lna_bias XMC$stage]
    set MT [cell lna_bias XMT$stage]
    set CF [cell lna_bias XCF$stage]

    lassign [fingers $MC] w ng
    set x_d [clear $x_d [list -2.5 1.31 [expr {1.38 * $ng + 0.9}]]]
    mos $MC $x_d $y_d
    rect m2 [expr {$x_d - 2.5}] [expr {$y_d - 3.5}] $x_d [expr {$y_d - 1.7}]
    up_to [expr {$x_d - 2.5}] [expr {$y_d - 3.5}] cr$stage
    up_to [expr {$x_d + 1.31}] [expr {$y_d + $w + 0.8}] top$stage
    set xt [gate_pad $MC $x_d $y_d]
    up_to $xt [expr {$y_d - 1.3}] vcas

    # substrate tie up to the vss strap of a row A cap
    set x_tie {}
    foreach x [concat $x_ct1 $x_cd] {
        if {$x + 6 > $x_d && $x + 6 < $x_d + 1.38 * $ng - 2} {set x_tie [expr {$x + 6}]}
        if {$x + 5 < $x_d && $x + 25 > $x_d + 2} {set x_tie [expr {$x_d + 0.5}]}
    }
    if {$x_tie eq ""} {error "no vss strap over XMC$stage"}
    stack 1 5 $x_tie [expr {$y_d - 5.4}] [expr {$x_tie + 1.2}] [expr {$y_d - 4.4}]
    lappend drops cr$stage [expr {$x_d - 2.5}] top$stage [expr {$x_d + 1.31}] vcas $xt

    lassign [fingers $MT] w ng
    set x_d [clear [expr {$xt + 9.8}] {-3.5 1.31 3.66}]
    mos $MT $x_d $y_d
    rect m2 [expr {$x_d - 3.5}] [expr {$y_d - 3.5}] $x_d [expr {$y_d - 1.7}]
    up_to [expr {$x_d - 3.5}] [expr {$y_d - 3.5}] top$stage
    up_to [expr {$x_d + 1.31}] [expr {$y_d + $w + 0.8}] t$stage
    set xt [gate_pad $MT $x_d $y_d]
    up_to $xt [expr {$y_d - 1.3}] gt
    lappend drops top$stage [expr {$x_d - 3.5}] t$stage [expr {$x_d + 1.31}] gt $xt

    # top plate to top on TopMetal1, bottom plate to t on Metal5
    set x_d [expr {$xt + 6}]
    set y_cf [expr {$yD + 1}]
    place $CF $x_d $y_cf
    set plate_top [expr {$y_cf + [mim_l $CF]}]
    at $x_d 0
    r m6 4 [expr {$plate_top - 3}] 8 [expr {$track(top$stage) + 1.35}]
    s 3 6 4.35 $track(top$stage) 7.65 [expr {$track(top$stage) + 1}]
    r m5 16 [expr {$plate_top - 1}] 20 [expr {$track(t$stage) + 1.1}]
    s 3 5 16.1 $track(t$stage) 19.9 [expr {$track(t$stage) + 1}]
    lappend drops top$stage [expr {$x_d + 4.35}] t$stage [expr {$x_d + 16.1}]
    set x_d [expr {$x_d + [mim_w $CF] + 8}]
}

# tracks from end to end of their drops
foreach net $nets {
    set xs {}
    foreach {n x} $drops {
        if {$n eq $net} {lappend xs $x}
    }
    foreach {n x} $above {
        if {$n eq $net} {lappend xs $x}
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.5}] $track($net) [expr {[lindex $xs end] + 1.5}] [expr {$track($net) + 1}]
}

# EDGES AND STRAPS
set x_max [expr {max($x_out + 20, $x_rowA_end + 8, $x_ct2 + [mim_w $CT2] + 8)}]
set x_up [expr {$x_max - 10}]                ;# rail riser under the RF lines
set x_wide [expr {$x_max - 26}]              ;# and elsewhere

# vss strap and substrate ties; its TopMetal1 stops short of the rail riser
rect m5 0 $Yv0 $x_max $Yv1
rect m6 0 $Yv0 [expr {$x_wide - 1.7}] $Yv1
rect m7 0 $Yv0 $x_max $Yv1
rect via5 0.5 [expr {$Yv0 + 5}] [expr {$x_wide - 2.5}] [expr {$Yv1 - 0.5}]
rect via6 0.5 [expr {$Yv0 + 5}] [expr {$x_wide - 2.5}] [expr {$Yv1 - 0.5}]
for {set x 8} {$x < $x_up - 6} {set x [expr {$x + 20}]} {
    set clear 1
    foreach c $crossings {
        if {abs($c - $x - 2.5) < 6} {set clear 0}
    }
    if {$clear} {tap $x [expr {$Yv0 + 1}]}
}
pin vss 4 0 $Yv0 4 $Yv1

# RAIL
# TopMetal2 carries the rail over the decoupling caps in three bands tm2_gap
# apart beside their own TopMetal1, then both top metals go up the right edge
# and along the top to RISO. The riser is TopMetal1 alone across the vss
# strap, and only 10 um wide under the rfout and c2 lines, so that they gain
# no capacitance.
set h_cd [mim_l [lindex $CD 0]]
set band [expr {($h_cd - 2 * $tm2_gap) / 3}]
for {set k 0} {$k < 3} {incr k} {
    set low [expr {$yA + $k * ($band + $tm2_gap)}]
    rect m7 $x_tab $low [expr {$x_wide - 2}] [expr {$low + $band}]
    foreach x $x_cd c $CD {
        set right [expr {min($x + [mim_w $c], $x_wide - 2) - 0.5}]
        via_grid via6 [expr {$x + 0.5}] [expr {$low + 0.5}] $right [expr {$low + $band - 0.5}]
    }
}
rect m6 $x_wide [expr {$yA + 10}] $x_max [expr {$YR - 12}]
rect m6 $x_up [expr {$yA + 10}] $x_max $Yr1
rect m7 $x_wide $yA $x_max [expr {$Yv0 - 2}]
rect m7 $x_wide [expr {$Yv1 + 2}] $x_max [expr {$YR - 12}]
rect m7 $x_up [expr {$Yv1 + 2}] $x_max [expr {$YR - 6}]
rect m7 $x_up [expr {$YR + 15.5}] $x_max $Yr0
rect m6 $x_wide [expr {$YR + 20}] $x_max $Yr0
rect m7 $x_wide [expr {$YR + 20}] $x_max $Yr0
foreach {left low right high} [list \
        $x_wide [expr {$yA + 10}] $x_max [expr {$Yv0 - 2}] \
        $x_wide [expr {$Yv1 + 2}] $x_max [expr {$YR - 12}] \
        $x_up [expr {$YR - 11}] $x_max [expr {$YR - 6}] \
        $x_up [expr {$YR + 15.5}] $x_max [expr {$YR + 19.5}] \
        $x_wide [expr {$YR + 20}] $x_max $Yr0] {
    via_grid via6 [expr {$left + 0.5}] [expr {$low + 0.5}] [expr {$right - 0.5}] [expr {$high - 0.5}]
}

# the strap along the top edge
set x_rail [expr {$x_iso + 5.6}]
rect m6 $x_rail $Yr0 $x_max $Yr1
rect m7 $x_rail $Yr0 $x_max $Yr1
vias via6 [expr {$x_rail + 0.5}] [expr {$Yr0 + 0.5}] [expr {$x_max - 0.5}] [expr {$Yr1 - 0.5}]

# rfout, c2 and rail at the right edge, rail on its riser
stack 5 7 [expr {$x_out + 2.2}] [expr {$YR - 4}] [expr {$x_out + 8.2}] [expr {$YR + 3.5}]
rect m7 [expr {$x_out + 2.2}] [expr {$YR - 4}] $x_max [expr {$YR + 3.5}]
pin rfout 2 [expr {$x_max - 4}] [expr {$YR - 4}] $x_max [expr {$YR + 3.5}]
rect m7 [expr {$x_cout + 0.3}] [expr {$YR + 8.5}] $x_max [expr {$YR + 13.5}]
pin c2 10 [expr {$x_max - 4}] [expr {$YR + 8.5}] $x_max [expr {$YR + 13.5}]
pin rail 11 [expr {$x_max - 4}] [expr {$YR + 16}] $x_max [expr {$YR + 20}]

# c1 and rail1 on the top edge
pin c1 9 [expr {$xa - 5}] [expr {$y_max - 5}] [expr {$xa + 3}] $y_max
pin rail1 12 [expr {$x_iso + 0.5}] [expr {$y_max - 5}] [expr {$x_iso + 3.5}] $y_max

# A device added to a leaf needs a place in this script; stop rather than
# write a core that LVS will refuse.
foreach block [array names leaf] {
    foreach item $leaf($block) {
        lassign $item name cell nets copies
        incr needed($cell) $copies
    }
}
foreach cell [lsort [array names needed]] {
    if {![info exists placed($cell)] || $placed($cell) != $needed($cell)} {
        error "$cell: [expr {[info exists placed($cell)] ? $placed($cell) : 0}] placed, $needed($cell) in the leaves"
    }
}

gds write build/klamp_core.gds
quit -noprompt
