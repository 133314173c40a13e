# lna_bias: the constant-gm bias of piano-tank drawn (architecture: Beyond the specification, the
# rest of the amplifier drawn), one Magic Tcl script. Run by
# `make build/layout/lna_bias/lna_bias.gds` (magic -dnull -noconsole in build/layout/lna_bias/),
# which writes lna_bias.mag and lna_bias.gds there. Kit devices come from the kit's own
# generators; this script places them and draws every wire, via, tap and label itself.
#
# Floorplan (x to the right, y up; make logs the boxes): the block, 167.7 x 126.5 um.
#   top: the pfet mirror (154 x 97 um), one array of 10 rows of 66 fingers of 5 x 2 um in one
#     nwell: a dummy finger at each end of every row (gate, drain and source on vdd), 32 drain
#     strips a row, each the drain of the two fingers either side of it (a pair). Rows go in
#     pairs that share a channel of drain buses (metal3, one per mirror output): the lower row's
#     gates are contacted on top, the upper row's below, and the upper row sits one finger to the
#     right so that the two rows' drain lines (metal2) never meet; an n-tap strip (vdd) under and
#     over every pair. The pairs of fingers are dealt out by the shared `interleave` idiom over
#     half the array (raster order, row by row), and the other half is the first turned by 180
#     degrees about the array's centre, so every output's centroid is the centre.
#   left of the array: the vdd rail (metal3), the outputs' collectors (metal2, one per output)
#     that join the channels' buses, vpb's line (metal2) that joins every row's gate strap; right:
#     the second vdd rail.
#   under the array: the track channel (one metal3 track per net, vdd on top) that every wire of
#     the block ends on; the ports leave it at the left edge.
#   bottom: one p-tap ring (124 x 13 um; vss, the block's only substrate tap) round one row of
#     n-side devices and the resistor array: the resistors (RX1-3 | RS RS2 RS3 | RX4-6 between a
#     dummy strip at each end), the beta multiplier's pair (dummy, MN2a, MN2b, MN1, MN2c, MN2d,
#     dummy), MC2, the vcn stack, MF and M2R, the start-up and the pd pull-downs; then an n-tap
#     ring (25.5 x 13 um) round PN, SP1 and PD. Every terminal leaves upward in metal2 to its
#     track, or down to its ring.
#   PN (vcn's branch, 1/20 of a unit on 4 um fingers) is kept outside the array at its own size:
#   its current only sets where the weak-inversion diodes put nx, which no output's ratio reads.
# Supply currents (sized for 3 times tt, architecture: Layout and logic): vdd, the block's 1.14 mA
# at tt with its outputs, from both rails (metal3) over the n-tap strips (metal1 and metal2, a
# pair of rows' 0.23 mA each); vss, the block's own 0.24 mA, on the p-tap ring (metal1, 0.6 um,
# both sides to the port); i_g1's 0.62 mA on a 0.8 um collector and a 0.6 um track.
# Ports (left edge, schematic order): i_g1 i_fb i_out vcas ibias pd pd_b on their tracks (metal3),
# vdd on the left rail (metal3), vss on the p-tap ring (metal1).

# ----------------------------------------------------------------------------------------------
# Sizes: one table. Each row is the schematic device it draws (block, instance, kit model, W, L,
# nf, m as in the block's netlist); the script checks every row against design/lna_bias.spice and
# stops on a difference, so a resize is a change of one row here. Layout choices follow below.
# ----------------------------------------------------------------------------------------------
set SIZES {
  lna_bias XMN1  nfet_01v8    5.7   0.9   1  1
  lna_bias XMN2a nfet_01v8    5.7   0.9   1  1
  lna_bias XMN2b nfet_01v8    5.7   0.9   1  1
  lna_bias XMN2c nfet_01v8    5.7   0.9   1  1
  lna_bias XMN2d nfet_01v8    5.7   0.9   1  1
  lna_bias XRS   res_high_po  2.85  4.8   1  1
  lna_bias XRS2  res_high_po  2.85  4.8   1  1
  lna_bias XRS3  res_high_po  2.85  4.8   1  1
  lna_bias XMC2  nfet_01v8    40    0.5   8  1
  lna_bias XPA1  pfet_01v8    160   2    32  1
  lna_bias XPB1  pfet_01v8    160   2    32  1
  lna_bias XPG1  pfet_01v8    440   2    88  1
  lna_bias XPG2  pfet_01v8    440   2    88  1
  lna_bias XPG3  pfet_01v8    440   2    88  1
  lna_bias XPG4  pfet_01v8    440   2    88  1
  lna_bias XPI1  pfet_01v8    160   2    32  1
  lna_bias XPO1  pfet_01v8    160   2    32  1
  lna_bias XPO2  pfet_01v8    160   2    32  1
  lna_bias XPF1  pfet_01v8    160   2    32  1
  lna_bias XPF2  pfet_01v8    160   2    32  1
  lna_bias XPC1  pfet_01v8    160   2    32  1
  lna_bias XPC2  pfet_01v8    160   2    32  1
  lna_bias XMF   nfet_01v8    2.5   0.15  1  1
  lna_bias XMFS  nfet_01v8    0.42  3     1  1
  lna_bias XPN   pfet_01v8    8     2     2  1
  lna_bias XMDN1 nfet_01v8    10    0.15  4  1
  lna_bias XMDN2 nfet_01v8    10    0.15  4  1
  lna_bias XM2R  nfet_01v8    2.5   0.15  1  1
  lna_bias XRX1  res_high_po  2.85  4.8   1  1
  lna_bias XRX2  res_high_po  2.85  4.8   1  1
  lna_bias XRX3  res_high_po  2.85  4.8   1  1
  lna_bias XRX4  res_high_po  2.85  4.8   1  1
  lna_bias XRX5  res_high_po  2.85  4.8   1  1
  lna_bias XRX6  res_high_po  2.85  4.8   1  1
  lna_bias XSP1  pfet_01v8    0.42  8     1  1
  lna_bias XSN1  nfet_01v8    1     0.5   1  1
  lna_bias XSN2  nfet_01v8    0.42  0.15  1  1
  lna_bias XSI   nfet_01v8    1     0.5   1  1
  lna_bias XSIY  nfet_01v8    1     0.5   1  1
  lna_bias XPD   pfet_01v8    1     0.15  1  1
  lna_bias XND1  nfet_01v8    1     0.15  1  1
  lna_bias XND2  nfet_01v8    1     0.15  1  1
  lna_bias XND3  nfet_01v8    1     0.15  1  1
  lna_bias XND4  nfet_01v8    1     0.15  1  1
  lna_bias XND5  nfet_01v8    1     0.15  1  1
  lna_bias XND6  nfet_01v8    1     0.15  1  1
}
# Layout choices (not in the schematic):
set MIRROR_ROWS 10   ;# rows of the mirror array (in pairs); 32 drain strips a row for 640 fingers
set MIRROR_TOTAL 640 ;# the array's fingers (architecture and design review F25): a netlist with
                     ;# other counts stops the script, so no output is left out of the array
set BUS_W      0.4   ;# um of metal3 for a drain bus in a channel (0.37 mA at most: i_g1's share)
set BUS_P      0.8   ;# um from bus to bus
set TAP_W      0.8   ;# um of n-tap strip between the pairs of rows (vdd, with metal1 and metal2;
                     ;# 0.23 mA at tt for the two rows beside it, 0.7 mA at 3x)
set TAP_GAP    0.4   ;# um from an n-tap strip to the pfets' diffusion
set RAIL_W     1.2   ;# um of metal3 for each vdd rail (the block's 1.14 mA at tt, 3.4 mA at 3x)
set COL_P      1.0   ;# um from collector to collector (metal2) left of the array
set IG1_W      0.8   ;# um of metal2 for i_g1's collector (0.62 mA at tt, 1.9 mA at 3x; 2.8 mA/um)
set TRACK_P    0.8   ;# um from track to track in the channel (metal3, 0.4 wide but vdd and i_g1)
set TRACK_W    {vdd 1.0 i_g1 0.6}
set DEV_GAP    1.6   ;# um between the n-side devices (room for a gate's riser left of each)
set RES_ORDER {
  -    vss vss
  RX1  vx  vx1
  RX2  vx2 vx1
  RX3  vx2 vx3
  RS   ns  ns2
  RS2  ns3 ns2
  RS3  ns3 vss
  RX4  vx4 vx3
  RX5  vx4 vx5
  RX6  vss vx5
  -    vss vss
}
# (the resistor array, left to right: device, net at its top end, net at its bottom end; "-" is a
# dummy strip. RS sits between two halves of the vx string, so both have their centroid at the
# array's centre; neighbours in series share an end, and vx3 crosses the RS group in metal3)
# the channel's tracks, top down
set TRACKS {vdd nb y i_g1 ibias i_out i_fb vcas vpb nx ns vcn vcnd vx su pd pd_b}

# the painting idioms (layout/idioms.tcl draws nothing by itself)
if {![info exists ROOT]} {set ROOT [file normalize [file join [file dirname [info script]] ..]]}
if {![info exists TOP]} {set TOP lna_bias}
source [file join $ROOT layout idioms.tcl]

proc port_order {} {return {i_g1 i_fb i_out vcas ibias pd pd_b vdd vss}}
proc pn {name} {expr {[lsearch [port_order] $name] + 1}}

# ----------------------------------------------------------------------------------------------
# The netlist's connections: instance -> its nodes (d g s b for a MOS, two ends and body for a
# resistor), so that every wire drawn below follows design/lna_bias.spice.
# ----------------------------------------------------------------------------------------------
proc netlist_nodes {file} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> inst rest]} continue
        set nodes {}
        foreach w $rest {if {[string match sky130_fd_pr__* $w]} break; lappend nodes $w}
        dict set out $inst $nodes
    }
    return $out
}
proc nodes {inst} {dict get $::NODES $inst}

# ----------------------------------------------------------------------------------------------
# The channel: one metal3 track per net. A riser is metal2 from y0 to the track (up from a
# device, down from the array's collectors) with a via2 there; TRK(net) keeps the x of every
# riser, so the track spans what it joins.
# ----------------------------------------------------------------------------------------------
proc track_w {net} {if {[dict exists $::TRACK_W $net]} {dict get $::TRACK_W $net} else {return 0.4}}
proc track_y {net} {
    if {![info exists ::TY($net)]} {error "$::TOP: no track for $net"}
    return $::TY($net)
}
proc rise {net x y0 {w 0.26}} {
    set yt [track_y $net]
    m2 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] [expr {$yt + 0.14}]
    via v2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}] 0 0.06
    lappend ::TRK($net) $x
}
# a strip of a device up to its net's track, or down to the ring under it (its supply)
proc strip_to {name i net supply} {
    lassign [strip $name $i] x y0 y1
    if {$net eq $supply} {
        strip_m2 $name $i [expr {$::RING(y0) + 0.05}]
        via v1 [expr {$x - 0.13}] [expr {$::RING(y0) + 0.17}] [expr {$x + 0.13}] [expr {$::RING(y0) + 0.43}] 0 0.06
    } else {
        strip_m2 $name $i [expr {[track_y $net] + 0.14}]
        set yt [track_y $net]
        via v2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}] 0 0.06
        lappend ::TRK($net) $x
    }
}

# ----------------------------------------------------------------------------------------------
# The mirror array. Its devices are taken from the netlist: every pfet_01v8 with its gate on vpb,
# its source on vdd and fingers of the array's size (5 x 2 um), grouped by the net of its drain.
# PN (4 um fingers, vcn's 1/20 unit) is not one of them and is drawn outside the array.
# (X0, Y0): lower left of the first row (row A of pair 0) and of the first n-tap strip's bottom.
# Sets MR(...): the outputs' collectors, vpb's line, the box.
# ----------------------------------------------------------------------------------------------
proc mirror_devices {} {
    global S MIRROR_TOTAL
    set wf 5; set l 2
    set counts {}
    set total 0
    set ::MIRROR_INST {}
    foreach inst [lsort [dict keys $::NODES]] {
        if {![info exists S($inst)] || [dict get $S($inst) model] ne "pfet_01v8"} continue
        lassign [nodes $inst] d g s b
        if {$g ne "vpb" || $s ne "vdd"} continue
        if {abs([dict get $S($inst) wf] - $wf) > 1e-6 || abs([dict get $S($inst) l] - $l) > 1e-6} {
            puts "lna_bias.tcl: $inst ([dict get $S($inst) wf] x [dict get $S($inst) l] um fingers) outside the array"
            continue
        }
        set nf [expr {[dict get $S($inst) nf] * [dict get $S($inst) m]}]
        if {$nf % 4} {error "$inst: $nf fingers are no whole number of pairs in each half of the array"}
        dict incr counts $d $nf
        incr total $nf
        lappend ::MIRROR_INST $inst
    }
    if {$total != $MIRROR_TOTAL} {error "the mirror array has $total fingers, the architecture's $MIRROR_TOTAL"}
    return $counts
}
proc draw_mirror {X0 Y0} {
    global S G GEO MR MIRROR_ROWS TAP_W TAP_GAP BUS_W BUS_P
    set counts $::MIRROR_COUNTS
    set R $MIRROR_ROWS
    # pairs of fingers (one drain strip each) by output, half of each in each half of the array
    set half {}
    foreach {net nf} $counts {lappend half $net [expr {$nf / 4}]}
    set hseq [interleave $half]
    set seq [concat $hseq [lreverse $hseq]]
    set N [llength $seq]
    if {$N % $R} {error "mirror: $N pairs don't fill $R rows"}
    set P [expr {$N / $R}]
    set nets [dict keys $counts]
    set MR(nets) $nets
    set MR(seq) $seq
    set MR(P) $P
    set nfr [expr {2 * $P + 2}]
    set gA [make sky130_fd_pr__pfet_01v8 [pmos 5 2 $nfr topc 1 botc 0]]
    set gB [make sky130_fd_pr__pfet_01v8 [pmos 5 2 $nfr topc 0 botc 1]]
    # local heights: the diffusion's bottom (A) and top (B) over the cell's bottom
    lassign $GEO($gA,bbox) - ab; lassign [bbox_of [dict get $GEO($gA) pdiff]] - dA0
    lassign $GEO($gB,bbox) - bb; lassign [bbox_of [dict get $GEO($gB) pdiff]] - - - dB1
    set dA0 [expr {$dA0 - $ab}]; set dB1 [expr {$dB1 - $bb}]
    set LA [mos_local $gA]; set LB [mos_local $gB]
    lassign [size_of $gA] rw rh
    set y $Y0
    set taps {}
    for {set j 0} {$j < $R / 2} {incr j} {
        lappend taps $y
        # row A: its diffusion TAP_GAP over the strip, gates on top
        set yA [expr {$y + $TAP_W + $TAP_GAP - $dA0}]
        place ma$j $gA $X0 $yA
        set ypA [lindex $G(ma$j,top) 0 1]
        # the channel: one bus per output, 0.5 over row A's gate strap
        set yb [expr {$ypA + 0.385 + 0.5 + $BUS_W / 2.0}]
        foreach net $nets {set MR(bus,$j,$net) $yb; set yb [expr {$yb + $BUS_P}]}
        set ych1 [expr {$yb - $BUS_P + $BUS_W / 2.0 + 0.5}]
        # row B: its gate strap from the channel's top, one finger to the right
        set p [expr {[lindex [strip ma$j 1] 0] - [lindex [strip ma$j 0] 0]}]
        set yB [expr {$ych1 + 0.385 - [dict get $LB bot]}]
        place mb$j $gB [expr {$X0 + $p}] $yB
        set y [expr {$yB + $dB1 + $TAP_GAP}]
    }
    lappend taps $y
    set MR(p) $p
    set xr0 [expr {$X0 - 0.3}]
    set xr1 [expr {$X0 + $p + $rw + 0.3}]
    set MR(box) [list $X0 $Y0 [expr {$X0 + $p + $rw}] [expr {$y + $TAP_W}]]
    # the nwell over the whole array, the n-tap strips (vdd: tap, li, metal1 and metal2)
    rect nwell [expr {$xr0 - 0.2}] [expr {$Y0 - 0.2}] [expr {$xr1 + 0.2}] [expr {$y + $TAP_W + 0.2}]
    set MR(taps) $taps
    foreach yt $taps {
        set yc [expr {$yt + $TAP_W / 2.0}]
        rect nsubdiff $xr0 $yt $xr1 [expr {$yt + $TAP_W}]
        rect locali $xr0 $yt $xr1 [expr {$yt + $TAP_W}]
        rect nsubdiffcont [expr {$xr0 + 0.3}] [expr {$yc - 0.085}] [expr {$xr1 - 0.3}] [expr {$yc + 0.085}]
        rect mcon [expr {$xr0 + 0.3}] [expr {$yc - 0.085}] [expr {$xr1 - 0.3}] [expr {$yc + 0.085}]
        via v1 [expr {$xr0 + 0.3}] [expr {$yc - 0.13}] [expr {$xr1 - 0.3}] [expr {$yc + 0.13}] 0.06 0.06
        m1 $xr0 $yt $xr1 [expr {$yt + $TAP_W}]
        m2 $xr0 $yt $xr1 [expr {$yt + $TAP_W}]
    }
    # each row: drains to their bus (metal2 over the gate strap, via2 on the bus), sources and
    # the dummies' strips to the n-tap strip beside the row (metal1), the gate strap over the
    # active fingers' pads, each dummy's pad to its outer strip
    set MR(vpb) {}
    for {set r 0} {$r < $R} {incr r} {
        set j [expr {$r / 2}]
        set nm [expr {$r % 2 ? "mb$j" : "ma$j"}]
        set side [expr {$r % 2 ? "bot" : "top"}]
        set row [lrange $seq [expr {$r * $P}] [expr {$r * $P + $P - 1}]]
        set ns [nstrips $nm]
        for {set i 0} {$i < $ns} {incr i} {
            lassign [strip $nm $i] x y0 y1
            if {$i % 2 == 0 && $i > 0 && $i < $ns - 1} {
                set net [lindex $row [expr {($i - 2) / 2}]]
                set yb $MR(bus,$j,$net)
                if {$r % 2} {strip_m2 $nm $i [expr {$yb - 0.14}]} else {strip_m2 $nm $i [expr {$yb + 0.14}]}
                via v2 [expr {$x - 0.14}] [expr {$yb - 0.14}] [expr {$x + 0.14}] [expr {$yb + 0.14}] 0 0.06
                lappend MR(use,$j,$net) $x
            } elseif {$r % 2} {
                m1 [expr {$x - 0.115}] [expr {$y1 - 0.2}] [expr {$x + 0.115}] [expr {[lindex $taps [expr {$j + 1}]] + 0.1}]
            } else {
                m1 [expr {$x - 0.115}] [expr {[lindex $taps $j] + $TAP_W - 0.1}] [expr {$x + 0.115}] [expr {$y0 + 0.2}]
            }
        }
        set pads $G($nm,$side)
        set yp [strap $nm $side 0.5 [lindex $pads 1 2] [lindex $pads end-1 3]]
        foreach pi [list 0 end] si [list 0 [expr {$ns - 1}]] {
            lassign [lindex $pads $pi] xc - pa pb
            lassign [strip $nm $si] xs y0 y1
            if {$r % 2} {m1 [expr {min($xs, $xc) - 0.115}] [expr {$yp - 0.115}] [expr {max($xs, $xc) + 0.115}] [expr {$y0 + 0.3}]} \
            else {m1 [expr {min($xs, $xc) - 0.115}] [expr {$y1 - 0.3}] [expr {max($xs, $xc) + 0.115}] [expr {$yp + 0.115}]}
        }
        # vpb leaves the strap at its left end (first active pad) in metal2
        set xv [expr {[lindex $pads 1 2] + 0.2}]
        set yv [expr {$r % 2 ? $yp - 0.135 : $yp + 0.135}]
        via v1 [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}] 0.06 0.06
        lappend MR(vpb) [list $xv $yv]
    }
    set MR(xr0) $xr0; set MR(xr1) $xr1
}
# the array's wiring beside it: the buses out to the collectors (left), vpb's line, the rails
proc wire_mirror {} {
    global MR COL RAIL_W
    lassign $MR(box) ax0 ay0 ax1 ay1
    set R $::MIRROR_ROWS
    for {set j 0} {$j < $R / 2} {incr j} {
        foreach net $MR(nets) {
            if {![info exists MR(use,$j,$net)]} continue
            set xs [lsort -real $MR(use,$j,$net)]
            set yb $MR(bus,$j,$net)
            set xc $COL($net)
            m3 [expr {$xc - 0.2}] [expr {$yb - $::BUS_W / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$yb + $::BUS_W / 2.0}]
            via v2 [expr {$xc - 0.14}] [expr {$yb - 0.14}] [expr {$xc + 0.14}] [expr {$yb + 0.14}] 0 0.06
            set top($net) $yb
        }
    }
    # the collectors down to their tracks
    foreach net $MR(nets) {
        set w [expr {$net eq "i_g1" ? $::IG1_W : 0.4}]
        rise $net $COL($net) [expr {$top($net) - 0.2}] $w
    }
    # vpb: every row's strap to its line (metal2), the line down to its track
    set ymax 0
    foreach v $MR(vpb) {
        lassign $v xv yv
        m2 [expr {$COL(vpb) - 0.2}] [expr {$yv - 0.19}] [expr {$xv + 0.19}] [expr {$yv + 0.19}]
        set ymax [expr {max($ymax, $yv)}]
    }
    rise vpb $COL(vpb) [expr {$ymax + 0.19}] 0.4
    # the n-tap strips to the vdd rails (metal1 under the collectors, a stack at each rail)
    set xl [expr {$RAIL_W / 2.0}]
    set xr [expr {$COL(rail_r) + $RAIL_W / 2.0}]
    foreach yt $MR(taps) {
        set yc [expr {$yt + $::TAP_W / 2.0}]
        m1 0 $yt $MR(xr0) [expr {$yt + $::TAP_W}]
        m1 $MR(xr1) $yt [expr {$COL(rail_r) + $RAIL_W}] [expr {$yt + $::TAP_W}]
        stack $xl $yc m1 m3 0.6 0.5
        stack $xr $yc m1 m3 0.6 0.5
    }
    set yv [track_y vdd]
    set ytop [expr {[lindex $MR(taps) end] + $::TAP_W}]
    m3 0 $yv $RAIL_W $ytop
    m3 $COL(rail_r) $yv [expr {$COL(rail_r) + $RAIL_W}] $ytop
    lappend ::TRK(vdd) $xl $xr
}

# ----------------------------------------------------------------------------------------------
# The n-side row and the resistors, inside one p-tap ring; the pfets PN, SP1 and PD in an n-tap
# ring beside it. Every device is placed with its cell's bottom at RING(yd) and its gates
# contacted on top. (X0, Y0): the p-tap ring's lower left.
# ----------------------------------------------------------------------------------------------
proc gen_of {inst args} {
    global S
    set m [dict get $S($inst) model]
    set mk [expr {[string match nfet* $m] ? "nmos" : "pmos"}]
    make sky130_fd_pr__$m [$mk [dict get $S($inst) wf] [dict get $S($inst) l] [dict get $S($inst) nf] topc 1 botc 0 {*}$args]
}
# a device with its own gate net: drain strips (the kit's side 0) and source strips to their nets,
# the gate strap extended 0.9 um to the left, where the gate's riser goes up
proc dev {name inst x supply {orient ""}} {
    global G RING
    place $name [gen_of $inst] $x $RING(yd) $orient
    lassign [nodes $inst] d gn s
    for {set i 0} {$i < [nstrips $name]} {incr i} {
        set k [lindex [strip $name $i] 3]
        strip_to $name $i [expr {$k == 0 ? $d : $s}] $supply
    }
    set xl [lindex [bbox $name] 0]
    set yp [strap $name top 0.5 [expr {$xl - 0.9}]]
    set xg [expr {$xl - 0.6}]
    via v1 [expr {$xg - 0.13}] [expr {$yp + 0.005}] [expr {$xg + 0.13}] [expr {$yp + 0.265}] 0.06 0.06
    rise $gn $xg [expr {$yp + 0.135}]
    return [expr {[lindex [bbox $name] 2] + $::DEV_GAP}]
}
# the beta multiplier's pair in one row: dummy, MN2a, MN2b, MN1, MN2c, MN2d, dummy (the right half
# mirrored), 0.35 um apart; one gate strap over the five (nb), its riser from MN1's pad
proc draw_pair {x} {
    global G S RING
    set order {mnd0 - "" mn2a MN2a "" mn2b MN2b "" mn1 MN1 "" mn2c MN2c h mn2d MN2d h mnd1 - h}
    foreach {nm inst o} $order {
        set g [gen_of [expr {$inst eq "-" ? "MN1" : $inst}]]
        place $nm $g $x $RING(yd) $o
        set x [expr {[lindex [bbox $nm] 2] + 0.35}]
        if {$inst eq "-"} {
            # dummy: gate, drain and source on vss
            lassign [lindex $G($nm,top) 0] xc yp
            lassign [strip $nm 0] xa - y1; lassign [strip $nm 1] xb
            m1 [expr {min($xa, $xb) - 0.115}] [expr {$y1 - 0.3}] [expr {max($xa, $xb) + 0.115}] [expr {$yp + 0.115}]
            strip_to $nm 0 vss vss; strip_to $nm 1 vss vss
            continue
        }
        lassign [nodes $inst] d gn s
        foreach i {0 1} {
            set k [lindex [strip $nm $i] 3]
            strip_to $nm $i [expr {$k == 0 ? $d : $s}] vss
        }
    }
    set yp [lindex $G(mn2a,top) 0 1]
    m1 [lindex $G(mn2a,top) 0 2] [expr {$yp - 0.115}] [lindex $G(mn2d,top) 0 3] [expr {$yp + 0.385}]
    lassign [lindex $G(mn1,top) 0] xg
    via v1 [expr {$xg - 0.13}] [expr {$yp + 0.005}] [expr {$xg + 0.13}] [expr {$yp + 0.265}] 0.06 0.06
    rise nb $xg [expr {$yp + 0.135}]
    return [expr {$x - 0.35 + $::DEV_GAP}]
}
# the resistor array: RES_ORDER's strips in one generated array; series neighbours joined at the
# ends they share (metal1), vx3 across the RS group (metal3), ns and vx up to their tracks, the
# dummies' and the string's vss ends to the ring
proc draw_res {x} {
    global G S RING RES_ORDER
    set n [expr {[llength $RES_ORDER] / 3}]
    set w [dict get $S(RS) w]; set l [dict get $S(RS) l]
    foreach {inst t b} $RES_ORDER {
        if {$inst eq "-"} continue
        if {[dict get $S($inst) w] != $w || [dict get $S($inst) l] != $l} {error "$inst: the resistor array's strips must be equal"}
        lassign [nodes $inst] a c
        if {[lsort [list $a $c]] ne [lsort [list $t $b]]} {error "$inst: RES_ORDER's ends $t $b, the netlist's $a $c"}
    }
    res rarr [hp_gen $w] [list w $w l $l guard 0 nx $n] $x $RING(yd)
    set ends $G(rarr,ends)
    set bots [lsort -real -index 0 [lrange $ends 0 [expr {$n - 1}]]]
    set tops [lsort -real -index 0 [lrange $ends $n end]]
    set G(rarr,ends) [concat $bots $tops]
    set i 0
    foreach {inst t b} $RES_ORDER {
        set E(top,$i) [res_end rarr [expr {$n + $i}]]
        set E(bot,$i) [res_end rarr $i]
        set NETS(top,$i) $t; set NETS(bot,$i) $b
        incr i
    }
    foreach side {top bot} {
        for {set i 0} {$i < $n} {incr i} {
            set net $NETS($side,$i)
            lassign $E($side,$i) xc yc a b c d
            if {$net eq "vss"} {
                if {$side eq "bot"} {
                    stack $xc $yc m1 m2 0.26 0.26
                    m2 [expr {$xc - 0.13}] [expr {$RING(y0) + 0.05}] [expr {$xc + 0.13}] $yc
                    via v1 [expr {$xc - 0.13}] [expr {$RING(y0) + 0.17}] [expr {$xc + 0.13}] [expr {$RING(y0) + 0.43}] 0 0.06
                } else {
                    stack $xc $yc m1 m2 0.26 0.26
                    m2 [expr {$xc - 0.13}] $yc [expr {$xc + 0.13}] [expr {$RING(y1) - 0.05}]
                    via v1 [expr {$xc - 0.13}] [expr {$RING(y1) - 0.43}] [expr {$xc + 0.13}] [expr {$RING(y1) - 0.17}] 0 0.06
                }
                continue
            }
            # a neighbour on the same net at the same side: metal1 across the gap
            if {$i + 1 < $n && $NETS($side,[expr {$i + 1}]) eq $net} {
                lassign $E($side,[expr {$i + 1}]) - - a2 b2 c2 d2
                m1 $c [expr {max($b, $b2)}] $a2 [expr {min($d, $d2)}]
                set LNK($net) [list [expr {($c + $a2) / 2.0}] [expr {(max($b, $b2) + min($d, $d2)) / 2.0}]]
                set JOINED($net) 1
            }
            lappend AT($net) [list $xc $yc]
        }
    }
    foreach net [array names AT] {
        set pts $AT($net)
        if {[info exists JOINED($net)]} continue
        if {[llength $pts] == 2} {
            # two ends apart: metal3 between stacks
            lassign [lindex $pts 0] xa ya; lassign [lindex $pts 1] xb yb
            stack $xa $ya m1 m3 0.26 0.26; stack $xb $yb m1 m3 0.26 0.26
            m3 [expr {min($xa, $xb) - 0.3}] [expr {$ya - 0.3}] [expr {max($xa, $xb) + 0.3}] [expr {$ya + 0.3}]
            set LNK($net) [list $xa $ya]
        } elseif {[llength $pts] == 1} {
            lassign [lindex $pts 0] xc yc
            via v1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}] 0.06 0.06
            rise $net $xc $yc
        } else {error "resistor array: $net at [llength $pts] ends"}
    }
    set ::RES_LNK [array get LNK]
    return [expr {[lindex [bbox rarr] 2] + $::DEV_GAP}]
}
proc draw_band {X0 Y0 xd} {
    global RING G
    set x $xd
    set x [draw_res $x]
    set x [draw_pair $x]
    set x [dev mc2 MC2 [expr {$x + 0.6}] vss]
    foreach {nm inst} {mdn1 MDN1 mdn2 MDN2 mf MF m2r M2R sn1 SN1 sn2 SN2 si SI siy SIY mfs MFS \
                       nd1 ND1 nd2 ND2 nd3 ND3 nd4 ND4 nd5 ND5 nd6 ND6} {
        set x [dev $nm $inst [expr {$x + 0.6}] vss]
    }
    set X1 [expr {$x - $::DEV_GAP + 2.0 + 0.6}]
    tap_ring $X0 $RING(y0) $X1 $RING(y1) 0.6
    set RING(px) [list $X0 $X1]
    # the pfets in an n-tap ring of their own, 2 um to the right (vdd: sources down to it, the ring
    # up to the vdd track)
    set N0 [expr {$X1 + 2.0}]
    set x [expr {$N0 + 0.6 + 2.0}]
    foreach {nm inst} {pn PN sp1 SP1 pd PD} {set x [dev $nm $inst [expr {$x + 0.6}] vdd]}
    set N1 [expr {$x - $::DEV_GAP + 2.0 + 0.6}]
    ntap_ring $N0 $RING(y0) $N1 $RING(y1) 0.6
    set xv [expr {$N1 - 0.3}]
    via v1 [expr {$xv - 0.13}] [expr {$RING(y1) - 0.43}] [expr {$xv + 0.13}] [expr {$RING(y1) - 0.17}] 0 0.06
    rise vdd $xv [expr {$RING(y1) - 0.5}]
    set RING(nx) [list $N0 $N1]
    return $N1
}

# ----------------------------------------------------------------------------------------------
# Heights before drawing: the band's ring from the tallest device, the channel over it, the array
# over the channel.
# ----------------------------------------------------------------------------------------------
proc band_height {} {
    global S
    set h 0
    foreach inst [dict keys $::NODES] {
        if {![info exists S($inst)]} continue
        set m [dict get $S($inst) model]
        if {$m eq "res_high_po"} {continue}
        if {[lsearch $::MIRROR_INST $inst] >= 0} continue
        set L [mos_local [gen_of $inst]]
        set h [expr {max($h, [dict get $L top] + 0.385)}]
    }
    set w [dict get $S(RS) w]
    set g [make [hp_gen $w] [list w $w l [dict get $S(RS) l] guard 0 nx [expr {[llength $::RES_ORDER] / 3}]]]
    expr {max($h, [lindex [size_of $g] 1])}
}
proc draw_all {} {
    global RING TY TRK COL MR TRACKS TRACK_P RAIL_W COL_P
    set ::MIRROR_COUNTS [mirror_devices]
    # the band: ring from y 0, devices 2 um over its bottom
    set RING(y0) 0.0
    set RING(yd) 2.0
    set RING(y1) [expr {$RING(yd) + [band_height] + 1.4 + 0.6}]
    # the channel's tracks, top down (vdd first), from 1.2 um over the ring
    set y [expr {$RING(y1) + 1.2}]
    foreach net [lreverse $TRACKS] {
        set w [track_w $net]
        set TY($net) [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + ($TRACK_P - 0.4)}]
    }
    set ych1 [expr {$y - ($TRACK_P - 0.4)}]
    # the columns left of the array: rail, collectors (i_g1 next to the array side), vpb
    set x [expr {$RAIL_W + 1.0}]
    foreach net {nb y ibias i_out i_fb vcas i_g1} {
        if {$net eq "i_g1"} {set x [expr {$x + ($::IG1_W - 0.4) / 2.0}]}
        set COL($net) $x
        set x [expr {$x + $COL_P + ($net eq "i_g1" ? ($::IG1_W - 0.4) / 2.0 : 0)}]
    }
    set COL(vpb) $x
    set XA [expr {$x + 1.5}]
    draw_mirror $XA [expr {$ych1 + 1.5}]
    lassign $MR(box) - - ax1
    set COL(rail_r) [expr {$MR(xr1) + 1.0}]
    wire_mirror
    # the band under the channel, its devices right of the collectors
    set bx1 [draw_band 0.0 0.0 $XA]
    # tracks: each spans what it joins; the ports' run on to the left edge
    set xr [expr {max($bx1, $COL(rail_r) + $RAIL_W)}]
    foreach net $TRACKS {
        if {![info exists TRK($net)]} {error "track $net joins nothing"}
        set xs [lsort -real $TRK($net)]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {$net in [port_order]} {set x0 0}
        if {$net eq "vdd"} {set x1 [expr {$COL(rail_r) + $RAIL_W}]}
        set w [track_w $net]
        m3 $x0 [expr {$TY($net) - $w / 2.0}] $x1 [expr {$TY($net) + $w / 2.0}]
    }
    set ::TOPY [expr {[lindex $MR(taps) end] + $::TAP_W}]
    set ::RIGHTX $xr
    # the floorplan, in the log
    foreach {what b} [list "mirror" $MR(box) "resistors" [bbox rarr] "pair row" [list [lindex [bbox mnd0] 0] [lindex [bbox mnd0] 1] [lindex [bbox mnd1] 2] [lindex [bbox mnd1] 3]] \
        "p-tap ring" [list [lindex $RING(px) 0] $RING(y0) [lindex $RING(px) 1] $RING(y1)] \
        "n-tap ring" [list [lindex $RING(nx) 0] $RING(y0) [lindex $RING(nx) 1] $RING(y1)] \
        "channel" [list 0 [expr {$RING(y1) + 1.2}] $xr $ych1]] {
        lassign $b a c d e
        puts [format "lna_bias.tcl: %-10s x %7.2f .. %7.2f  y %7.2f .. %7.2f  (%.1f x %.1f um)" $what $a $d $c $e [expr {$d - $a}] [expr {$e - $c}]]
    }
    puts [format "lna_bias.tcl: the block  x 0 .. %.2f  y 0 .. %.2f" $xr $::TOPY]
    puts "lna_bias.tcl: mirror array from [llength $::MIRROR_INST] devices: [join $::MIRROR_INST { }]"
    for {set r [expr {$::MIRROR_ROWS - 1}]} {$r >= 0} {incr r -1} {
        set row [lrange $MR(seq) [expr {$r * $MR(P)}] [expr {$r * $MR(P) + $MR(P) - 1}]]
        puts "lna_bias.tcl: mirror row $r: [join [lmap n $row {mirror_letter $n}] {}]"
    }
    puts "lna_bias.tcl: (A nb = PA1, B y = PB1, G i_g1, F i_fb, O i_out, I ibias, C vcas: a letter a pair of fingers, a dummy finger at each end)"
}
proc mirror_letter {net} {dict get {nb A y B i_g1 G i_fb F i_out O ibias I vcas C} $net}
proc draw_ports {} {
    global TY RING TRACKS
    foreach net {i_g1 i_fb i_out vcas ibias pd pd_b} {
        set w [track_w $net]
        label_port $net metal3 0 [expr {$TY($net) - $w / 2.0}] 0.5 [expr {$TY($net) + $w / 2.0}] [pn $net]
    }
    label_port vdd metal3 0 [expr {$TY(vdd) + 1.0}] $::RAIL_W [expr {$TY(vdd) + 2.0}] [pn vdd]
    label_port vss metal1 0 [expr {$RING(y0) + 1.0}] 0.6 [expr {$RING(y0) + 2.0}] [pn vss]
    # names for the inner nets, as the benches probe them (v(xb.nb) ...)
    foreach net $TRACKS {
        if {$net in [port_order]} continue
        set x [lindex [lsort -real $::TRK($net)] 0]
        box_um [expr {$x - 0.1}] [expr {$TY($net) - 0.1}] [expr {$x + 0.1}] [expr {$TY($net) + 0.1}]
        label $net c metal3
    }
    foreach {net pt} $::RES_LNK {
        if {$net in $TRACKS} continue
        lassign $pt x y
        box_um [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
        label $net c [expr {$net eq "vx3" ? "metal3" : "metal1"}]
    }
}

# ----------------------------------------------------------------------------------------------
# Main: check the table, draw, save lna_bias.mag and write lna_bias.gds (in the working folder)
# ----------------------------------------------------------------------------------------------
check_sizes
set NODES [netlist_nodes $ROOT/design/lna_bias.spice]
drc off
snap internal
load $TOP
draw_all
draw_ports
select top cell
save $TOP
writeall force
gds write $TOP.gds
puts "lna_bias.tcl: wrote $TOP.mag and $TOP.gds"
quit -noprompt
