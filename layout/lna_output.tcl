# lna_output: the source-follower output stage of piano-tank (architecture: Blocks; Beyond the
# specification, the rest of the amplifier drawn), one Magic Tcl script. Run by `make layout`
# (magic -dnull -noconsole in build/layout/lna_output/), which writes lna_output.mag and .gds
# there. Kit devices come from the kit's own generators; this script places them and draws every
# wire, via, tap ring and label itself, with the idioms of layout/idioms.tcl.
#
# Floorplan (x to the right, y up; make layout logs the figures):
#   top:    the vdd bus (metal3) over the top side of Mo's tap ring
#           Mo, one row of 32 fingers, every finger's gate contacted at both ends (tank on a
#           metal1 strap over each end), the straps joined left of the row, where tank leaves
#           on the left edge in metal2: short, narrow, and under no bus; drains up to vdd,
#           sources down to out
#           the out bus (metal3) over the tap side that Mo's ring shares with the sink's, to
#           the out port on the right edge
#   middle: the sink row in its tap ring: dummy, Ms's left half, Md, Ms's right half
#           (mirrored), dummy; one i_out strap (metal1) under every gate; Ms's drains up to
#           out, its sources down to the nso bus (metal3) under the ring; Md's drains on the
#           strap (the diode), its source (nsd) and i_out down in metal2 under the nso bus
#   bottom: Rso (two strips in parallel) under Ms's left half, its top ends on the nso bus;
#           Rdo beside it, its top end on nsd; Cfo (the 30 um MIM) at the right, its top plate
#           on the i_out line (metal4), which ends on the right edge as the i_out port; vss on
#           a spine down the left edge that joins both rings (the one substrate tap), Rso's
#           low ends (the vss port, where the stage's current leaves), Rdo's low end and Cfo's
#           bottom plate.
# Ports (the schematic's order): tank on the left edge at Mo's gate, out and i_out on the right
# edge, vdd on the top edge, vss on the left edge at Rso's low ends.

# ----------------------------------------------------------------------------------------------
# Sizes: one table, each row the schematic device it draws (block, instance, kit model, W, L, nf,
# m as in design/lna_output.spice); check_sizes stops on a difference.
# ----------------------------------------------------------------------------------------------
set SIZES {
  lna_output XMo  nfet_01v8     160   0.15  32  1
  lna_output XMs  nfet_01v8     276   0.5   46  1
  lna_output XMd  nfet_01v8     12    0.5    2  1
  lna_output XRso res_high_po   5.73  0.8    1  2
  lna_output XRdo res_high_po   2.85  9.2    1  1
  lna_output XCfo cap_mim_m3_1  30    30     1  1
}
# Layout choices (not in the schematic). The stage's current (2.4 mA at tt, 4.0 mA at the
# highest-current crossing, the schematic's Ms comment) runs vdd bus, Mo, out bus, Ms, nso bus,
# Rso, vss port: the metal3 buses and the bar on Rso's low ends carry 3 times 4.0 mA; each
# finger strip's metal2 line (0.26 um, 0.73 mA at 2.8 mA/um) carries at most 0.25 mA (Mo's 16
# source strips), and lands on its bus through two via2 cuts or more.
set SUPPLY_BUS 2.0   ;# um of metal3 for vdd, out and nso (13.6 mA at 6.8 mA/um)
set RING       0.6   ;# tap ring width
set MO_CHAN    1.6   ;# um between Mo's row and its ring (the tank join sits in the left one)
set SINK_CHAN  1.4   ;# um between the sink row and its ring, left and right
set ROW_GAP    0.35  ;# um between the devices of the sink row
set TANK_W     0.3   ;# um of metal2 for tank from the join to the left edge

if {![info exists ROOT]} {set ROOT [file normalize [file join [file dirname [info script]] ..]]}
if {![info exists TOP]} {set TOP lna_output}
source [file join $ROOT layout idioms.tcl]

proc port_order {} {return {tank out i_out vdd vss}}
proc pn {name} {expr {[lsearch [port_order] $name] + 1}}

# ----------------------------------------------------------------------------------------------
# The sink row: dummy, Ms's left half, Md at the centre, Ms's right half (mirrored), dummy, all of
# one finger (Ms's); gates on one i_out strap under the row; one tap ring. (X0, Y0): the ring's
# lower left. Ms's drains (kind 0) rise to yout, its sources (kind 1) fall to ynso; Md's drains
# join the strap, its source and its right drain fall to yj. Sets SK(...).
# ----------------------------------------------------------------------------------------------
proc draw_sink {X0 Y0 yout ynso yj} {
    global S G SK RING SINK_CHAN ROW_GAP SUPPLY_BUS
    set wf [dict get $S(Ms) wf]; set l [dict get $S(Ms) l]; set n [dict get $S(Ms) nf]
    if {abs([dict get $S(Md) wf] - $wf) > 1e-6 || [dict get $S(Md) l] != $l} {
        error "Md must have Ms's finger width and length (architecture: the sink and its diode in one row)"
    }
    if {$n % 2} {error "Ms: $n fingers don't split into two halves either side of Md"}
    set gh [make sky130_fd_pr__nfet_01v8 [nmos $wf $l [expr {$n / 2}] topc 0 botc 1]]
    set gd [make sky130_fd_pr__nfet_01v8 [nmos $wf $l [dict get $S(Md) nf] topc 0 botc 1]]
    set gx [make sky130_fd_pr__nfet_01v8 [nmos $wf $l 1 topc 0 botc 1]]
    set ypm [expr {$Y0 + $RING + 1.0}]
    set x [expr {$X0 + $RING + $SINK_CHAN}]
    foreach {nm g o} [list sdl $gx "" msl $gh "" md $gd "" msr $gh h sdr $gx h] {
        place $nm $g $x [expr {$ypm - [dict get [mos_local $g] bot]}] $o
        set x [expr {[lindex [bbox $nm] 2] + $ROW_GAP}]
    }
    set X1 [expr {$x - $ROW_GAP + $SINK_CHAN + $RING}]
    set Y1 [expr {[lindex [bbox msl] 3] + 0.8 + $RING}]
    tap_ring $X0 $Y0 $X1 $Y1 $RING
    # i_out: one strap over every gate pad of Ms and Md
    set yp [strap msl bot 0.45 [lindex $G(msl,bot) 0 2] [lindex $G(msr,bot) end 3]]
    # Ms: drains up to the out bus, sources down to the nso bus (via2 on each)
    foreach d {msl msr} {
        foreach st $G($d,strips) {
            lassign $st xs sy0 sy1 k
            set i [lsearch -exact $G($d,strips) $st]
            if {$k == 0} {
                # drains: the out bus's lower half (Mo's sources land on its upper half)
                strip_m2 $d $i [expr {$yout - 0.15}]
                via v2 [expr {$xs - 0.14}] [expr {$yout - $SUPPLY_BUS / 2.0 + 0.15}] [expr {$xs + 0.14}] [expr {$yout - 0.15}] 0 0.06
            } else {
                strip_m2 $d $i $ynso
                via v2 [expr {$xs - 0.14}] [expr {$ynso - $SUPPLY_BUS / 2.0 + 0.2}] [expr {$xs + 0.14}] [expr {$ynso + $SUPPLY_BUS / 2.0 - 0.2}] 0 0.06
            }
        }
    }
    # Md: drains on the strap; the source (nsd) and the right drain (i_out) down to yj
    foreach st $G(md,strips) {
        lassign $st xs sy0 sy1 k
        set i [lsearch -exact $G(md,strips) $st]
        if {$k == 0} {m1 [expr {$xs - 0.115}] $yp [expr {$xs + 0.115}] [expr {$sy0 + 0.1}]}
    }
    set SK(nsd) [lindex [strip md 1] 0]
    set SK(iout) [lindex [strip md end] 0]
    strip_m2 md 1 [expr {$yj - 0.15}]
    strip_m2 md [expr {[nstrips md] - 1}] $yj
    # the dummies: gate, drain and source on the ring's bottom side
    foreach d {sdl sdr} {
        lassign [lindex $G($d,bot) 0] xc ypd
        lassign [strip $d 0] xa sy0 sy1; lassign [strip $d 1] xb
        m1 [expr {min($xa, $xb) - 0.115}] [expr {$ypd - 0.115}] [expr {max($xa, $xb) + 0.115}] [expr {$sy0 + 0.3}]
        m1 [expr {min($xa, $xb) - 0.115}] $Y0 [expr {max($xa, $xb) + 0.115}] $ypd
    }
    set xs0 1e9; set xs1 -1e9
    foreach d {msl msr} {foreach st $G($d,strips) {
        set xs0 [expr {min($xs0, [lindex $st 0])}]; set xs1 [expr {max($xs1, [lindex $st 0])}]}}
    set SK(xs) [list $xs0 $xs1]
    set SK(box) [list $X0 $Y0 $X1 $Y1]
}
# ----------------------------------------------------------------------------------------------
# The follower Mo: one row, every finger's gate contacted at both ends, the two straps joined in
# the left channel (tank); drains (kind 0, the outer strips among them) up to yvdd, sources down
# to yout; one tap ring whose bottom side is the sink ring's top side. (X0, Y0): its lower left.
# ----------------------------------------------------------------------------------------------
proc follower_height {} {
    global S RING
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Mo) wf] [dict get $S(Mo) l] [dict get $S(Mo) nf]]]
    set L [mos_local $g]
    # ring, 1.0 to the bottom pads, pad to pad, the top strap (0.385 over its pad), 0.6, ring
    expr {$RING + 1.0 + [dict get $L top] - [dict get $L bot] + 0.385 + 0.6 + $RING}
}
proc draw_follower {X0 Y0 yvdd yout} {
    global S G FO RING MO_CHAN SUPPLY_BUS
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Mo) wf] [dict get $S(Mo) l] [dict get $S(Mo) nf]]]
    set L [mos_local $g]
    set xd [expr {$X0 + $RING + $MO_CHAN}]
    place mo $g $xd [expr {$Y0 + $RING + 1.0 - [dict get $L bot]}]
    set X1 [expr {[lindex [bbox mo] 2] + $MO_CHAN + $RING}]
    set Y1 [expr {$Y0 + [follower_height]}]
    tap_ring $X0 $Y0 $X1 $Y1 $RING
    # tank: a strap over each end's pads, both carried left to the join (0.4 um of metal1)
    set xj0 [expr {$xd - 0.7}]; set xj1 [expr {$xd - 0.3}]
    set ypt [strap mo top 0.5 $xj0]
    set ypb [strap mo bot 0.5 $xj0]
    m1 $xj0 [expr {$ypb + 0.115 - 0.5}] $xj1 [expr {$ypt - 0.115 + 0.5}]
    foreach st $G(mo,strips) {
        lassign $st xs sy0 sy1 k
        set i [lsearch -exact $G(mo,strips) $st]
        if {$k == 0} {
            strip_m2 mo $i $yvdd
            via v2 [expr {$xs - 0.14}] [expr {$yvdd - $SUPPLY_BUS / 2.0 + 0.2}] [expr {$xs + 0.14}] [expr {$yvdd + $SUPPLY_BUS / 2.0 - 0.2}] 0 0.06
        } else {
            # sources: the out bus's upper half (the sink's drains land on its lower half)
            strip_m2 mo $i [expr {$yout + 0.15}]
            via v2 [expr {$xs - 0.14}] [expr {$yout + 0.15}] [expr {$xs + 0.14}] [expr {$yout + $SUPPLY_BUS / 2.0 - 0.15}] 0 0.06
        }
    }
    # tank leaves the join at the row's mid height, in metal2 over the ring to the left edge
    set yt [expr {($ypt + $ypb) / 2.0}]
    via v1 $xj0 [expr {$yt - 0.13}] $xj1 [expr {$yt + 0.13}] 0 0.06
    set FO(tank) [list $yt [expr {($xj0 + $xj1) / 2.0}]]
    set FO(box) [list $X0 $Y0 $X1 $Y1]
}
# ----------------------------------------------------------------------------------------------
# The block: bottom band first (its height sets the rows' place), then the rows, buses and ports.
# ----------------------------------------------------------------------------------------------
proc draw_output {} {
    global S G SK FO OUT RING SUPPLY_BUS TANK_W
    set B $SUPPLY_BUS
    # --- bottom band: Cfo's column sets its height
    set gc [make sky130_fd_pr__cap_mim_m3_1 [list w [dict get $S(Cfo) w] l [dict get $S(Cfo) l] nx 1 ny 1]]
    lassign [size_of $gc] cw ch
    set gso [make [hp_gen [dict get $S(Rso) w]] [res_params Rso nx [dict get $S(Rso) m]]]
    lassign [size_of $gso] sow soh
    set gdo [make [hp_gen [dict get $S(Rdo) w]] [res_params Rdo]]
    lassign [size_of $gdo] dow doh
    set yc0 0.5
    set yj [expr {$yc0 + $ch + 1.5}]
    # the sink ring's bottom; the nso bus under and over its bottom side
    set Y0 [expr {$yj + 2.4}]
    set ynso [expr {$Y0 + 0.4 - $B / 2.0}]
    # the rows' heights: the sink ring's from its devices, the follower's from its own
    set gh [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Ms) wf] [dict get $S(Ms) l] [expr {[dict get $S(Ms) nf] / 2}] topc 0 botc 1]]
    set YB1 [expr {$Y0 + $RING + 1.0 - [dict get [mos_local $gh] bot] + [lindex [size_of $gh] 1] + 0.8 + $RING}]
    # the out bus over the shared tap side, 0.15 um clear of Mo's lower tank strap
    set yout [expr {$YB1 - 0.5}]
    set YA0 [expr {$YB1 - $RING}]
    set YA1 [expr {$YA0 + [follower_height]}]
    # the vdd bus over Mo's ring's top side, 0.3 um clear of the upper tank strap
    set yvdd [expr {$YA1 + 0.1}]
    draw_sink 0 $Y0 $yout $ynso $yj
    draw_follower 0 $YA0 $yvdd $yout
    lassign $SK(box) - - XB1 -
    lassign $FO(box) - - XA1 -
    # --- the buses: vdd over Mo's ring, out over the shared side to the right edge, nso under
    # the sink ring from Rso's end to the last source
    set xcfo [expr {2.0 + $sow + 1.0 + $dow + 1.5}]
    set W [expr {max($XB1, $xcfo + $cw + 0.5)}]
    m3 0 [expr {$yvdd - $B / 2.0}] $XA1 [expr {$yvdd + $B / 2.0}]
    m3 0 [expr {$yout - $B / 2.0}] $W [expr {$yout + $B / 2.0}]
    lassign $SK(xs) xs0 xs1
    m3 2.0 [expr {$ynso - $B / 2.0}] [expr {$xs1 + 0.3}] [expr {$ynso + $B / 2.0}]
    # --- Rso under Ms's left half: top ends up to the nso bus, low ends on a metal1 bar to the
    # spine, where the vss port is
    set yso [expr {$ynso - $B / 2.0 - 0.3 - $soh}]
    res rso [hp_gen [dict get $S(Rso) w]] [res_params Rso nx [dict get $S(Rso) m]] 2.0 $yso
    set ne [llength $G(rso,ends)]
    set lows {}; set highs {}
    for {set i 0} {$i < $ne} {incr i} {
        set e [res_end rso $i]
        if {[lindex $e 1] < $yso + $soh / 2.0} {lappend lows $e} else {lappend highs $e}
    }
    foreach e $highs {
        lassign $e - - a b c d
        m3 $a $b $c [expr {$ynso}]
        via v1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}] 0.06 0.06
        via v2 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}] 0.06 0.06
    }
    # the low ends: via1 + via2 over each, one metal3 bar to the left edge (the vss port, where
    # the stage's current leaves) and one metal1 bar onto the spine
    set lb0 1e9; set lb1 -1e9; set lx1 0
    foreach e $lows {
        lassign $e - - a b c d
        set lb0 [expr {min($lb0, $b)}]; set lb1 [expr {max($lb1, $d)}]; set lx1 [expr {max($lx1, $c)}]
        via v1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}] 0.06 0.06
        via v2 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}] 0.06 0.06
    }
    m1 0 $lb0 $lx1 $lb1
    m3 0 $lb0 $lx1 $lb1
    set OUT(vss) [list $lb0 $lb1]
    # --- Rdo beside Rso, its top end's centre on yj: nsd from Md's source along yj (metal2)
    set xdo [expr {2.0 + $sow + 1.0}]
    set ldo [res_local $gdo]
    set yto [expr {([lindex $ldo end 1] + [lindex $ldo end 3]) / 2.0}]
    res rdo [hp_gen [dict get $S(Rdo) w]] [res_params Rdo] $xdo [expr {$yj - $yto}]
    lassign [res_end rdo 1] xr yr
    set xr [snap5 $xr]
    stack $xr $yj m1 m2 0.26 0.26
    m2 [expr {$xr - 0.15}] [expr {$yj - 0.3}] [expr {$SK(nsd) + 0.13}] $yj
    # Rdo's low end to the spine (metal1)
    lassign [res_end rdo 0] - - a b c d
    m1 0 $b $c $d
    # --- Cfo: top plate (i_out) up to the i_out line (metal4) along yj to the right edge; the
    # line starts at Md's right drain; bottom plate (vss) on a metal3 bus along the bottom
    mim_col cfo [dict get $S(Cfo) w] [dict get $S(Cfo) l] 1 $xcfo $yc0
    set xi [snap5 $SK(iout)]
    stack $xi $yj m2 m4
    m4 [expr {$xi - 0.26}] [expr {$yj - 0.4}] $W [expr {$yj + 0.4}]
    # the stub from the plate itself (a single unit's plate sits 0.4 um inside the cell's outline)
    lassign [bbox_of $G(cfo,plates)] - - - py1
    set xcf [lindex $G(cfo,units) 0 0]
    m4 [expr {$xcf - 0.26}] [expr {$py1 - 0.3}] [expr {$xcf + 0.26}] $yj
    lassign $G(cfo,m3) ma mb mc md
    m3 0 0 [expr {$ma + 2.0}] [expr {$mb + 2.0}]
    # --- the spine: metal1 down the left edge from the sink ring to the bottom bus, via1 + via2
    # onto the bus (the rings' vss, Rso's and Rdo's low ends, Cfo's bottom plate: one net)
    m1 0 0 1.2 [expr {$Y0 + $RING}]
    via v1 0.2 0.2 1.0 [expr {$mb + 1.8}] 0.06 0.06
    via v2 0.2 0.2 1.0 [expr {$mb + 1.8}] 0.06 0.06
    # --- tank: metal2 from the join to the left edge
    lassign $FO(tank) yt xjc
    m2 0 [expr {$yt - $TANK_W / 2.0}] $xjc [expr {$yt + $TANK_W / 2.0}]
    set OUT(W) $W
    set OUT(H) [expr {$yvdd + $B / 2.0}]
    set OUT(yout) $yout
    set OUT(yj) $yj
    set OUT(vdd) [list [expr {$yvdd - $B / 2.0}] [expr {$yvdd + $B / 2.0}] $XA1]
    # the floorplan, in the log
    foreach {what b} [list "Mo ring" $FO(box) "sink ring" $SK(box) "Rso" [bbox rso] "Rdo" [bbox rdo] "Cfo" [bbox cfo]] {
        lassign $b a c d e
        puts [format "lna_output.tcl: %-10s x %7.2f .. %7.2f  y %7.2f .. %7.2f  (%.1f x %.1f um)" $what $a $d $c $e [expr {$d - $a}] [expr {$e - $c}]]
    }
    puts [format "lna_output.tcl: the block x 0 .. %.2f  y 0 .. %.2f  (%.0f um2)" $W $OUT(H) [expr {$W * $OUT(H)}]]
}
proc draw_ports {} {
    global OUT FO TANK_W SUPPLY_BUS
    lassign $FO(tank) yt
    label_port tank metal2 0 [expr {$yt - $TANK_W / 2.0}] 0.5 [expr {$yt + $TANK_W / 2.0}] [pn tank]
    set W $OUT(W)
    set B $SUPPLY_BUS
    label_port out metal3 [expr {$W - 0.5}] [expr {$OUT(yout) - $B / 2.0}] $W [expr {$OUT(yout) + $B / 2.0}] [pn out]
    label_port i_out metal4 [expr {$W - 0.5}] [expr {$OUT(yj) - 0.4}] $W [expr {$OUT(yj) + 0.4}] [pn i_out]
    lassign $OUT(vdd) v0 v1 xa1
    label_port vdd metal3 [expr {$xa1 / 2.0 - 1.0}] [expr {$v1 - 0.5}] [expr {$xa1 / 2.0 + 1.0}] $v1 [pn vdd]
    lassign $OUT(vss) s0 s1
    label_port vss metal3 0 $s0 0.5 $s1 [pn vss]
}
# ----------------------------------------------------------------------------------------------
# Main: check the table, draw, save lna_output.mag and write lna_output.gds (in the working folder)
# ----------------------------------------------------------------------------------------------
check_sizes
drc off
snap internal
load $TOP
draw_output
draw_ports
select top cell
save $TOP
writeall force
gds write $TOP.gds
puts "lna_output.tcl: wrote $TOP.mag and $TOP.gds"
quit -noprompt
