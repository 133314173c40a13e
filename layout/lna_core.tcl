# lna_core: the drawn core of piano-tank (architecture: Layout and logic), one Magic Tcl script.
# Run by `make layout` (magic -dnull -noconsole in build/layout/), which writes lna_core.mag and
# lna_core.gds there. Kit devices come from the kit's own generators (magic::gencell_makecell
# sky130::*); this script places them and draws every wire, via, tap ring and label itself.
#
# Floorplan (x to the right, y up; um as drawn from the current table; make layout logs them):
#   the core, 308 x 172 um. Bottom band (y 0 - 136): Cin | Cc, a column of four 30 um units and
#   one of a 28 um unit at its foot (x 0 - 64: rfin on Cin's bottom plates at the left edge, g1 the
#   top plates joined by metal4 bars, rfc on Cc's bottom-plate strip at its right, up to Rf's
#   end); the gap column with Rf; Csw (x 75 - 99, its
#   top at the band's top) over Msw's ring (two rows of 32 fingers, 23 x 19 um); the supply
#   decoupling (x 100 - 308, 208 x 135 um): Mdec's 4 rows, a tap strip either side of each, under
#   a 6 x 4 array of Cdec and Cg, whose bottom plates are one vss sheet. Top band (y 138 - 172):
#   the vss foot bus (metal3); the input stage (x 47 - 92, 46 x 16 um in its tap ring, as wide
#   as its wider row) ending left of the right part of Csw's plate, so the tank bus (metal4 over the
#   stage) drops straight onto it; Csw's column sits as far right as the stage needs to clear
#   Cvcas, so any Csw unit from 19 to 24 um draws from its row alone. Over the stage Rq and the
#   tank port, Mfb beside (a tap strip under it); Rsd; the sink array (67 x 18 um in its ring);
#   Cvcas at the top left; the vdd_tank bus (metal3 + metal4) along the top edge, widened down to
#   the sinks' ring right of Rq. Right of the sinks (x 194 - 306) a vdd_tank plate (metal3 +
#   metal4) from the foot bus up into that bus, over Rdec at the right end (12 x 23 um), whose
#   outer ends join the vdd bar on the right edge; under the foot bus a metal2 sheet (115 x 10 um)
#   joins the plate to the decoupling's top bar. vdd_tank is the coil's supply on its own
#   decoupling: the core's whole DC comes in at vdd, through Rdec, and the coil's RF current
#   closes through the decoupling, not through the chip's vdd.
# Ports: tank and vdd_tank side by side at the top edge (the coil's port); g1 and g1m side by side
# left of the stage (the top level's Rg1 joins them); rfin, i_g1 on the left edge; vcas, the
# enables on the top edge; sw on the bottom edge; i_fb and vdd on the right edge; vss on the
# stage's foot bus.

# ----------------------------------------------------------------------------------------------
# Sizes: one table. Each row is the schematic device it draws (block, instance, kit model, W, L,
# nf, m as in the block's netlist); the script checks every row against design/BLOCK.spice and
# stops on a difference, so a resize is a change of one row here. Layout choices follow below.
# ----------------------------------------------------------------------------------------------
set SIZES {
  lna_input    XM1    nfet_01v8        160   0.15   64  1
  lna_input    XM2    nfet_01v8        180   0.15   72  1
  lna_input    XMrep  nfet_01v8        10    0.15    4  1
  lna_input    XRb    res_high_po      0.35  3.5     1  1
  lna_input    XCin   cap_mim_m3_1     30    30      1  4
  lna_input    XCvcas cap_mim_m3_1     30    30      1  1
  lna_feedback XMfb   nfet_01v8        80    0.15   32  1
  lna_feedback XRf    res_high_po      5.73  3.9       1  1
  lna_feedback XCc    cap_mim_m3_1     28    28      1  1
  lna_feedback XMref  nfet_01v8        3     0.25    2  1
  lna_feedback XMsref nfet_01v8        12    0.15    2  1
  lna_feedback XCg    cap_mim_m3_1     30    30      1  2
  lna_feedback XMb0   nfet_01v8        60    0.25   40  1
  lna_feedback XMsb0  nfet_01v8        240   0.15   40  1
  lna_feedback XMb1   nfet_01v8        75    0.25   50  1
  lna_feedback XMsb1  nfet_01v8        240   0.15   40  1
  lna_feedback XMt0   nfet_01v8        3     0.25    2  1
  lna_feedback XMst0  nfet_01v8        12    0.15    2  1
  lna_feedback XMt1a  nfet_01v8        3     0.25    2  1
  lna_feedback XMst1a nfet_01v8        12    0.15    2  1
  lna_feedback XMt1b  nfet_01v8        3     0.25    2  1
  lna_feedback XMst1b nfet_01v8        12    0.15    2  1
  lna_tank     XCsw   cap_mim_m3_1     22.1  22.1    1  1
  lna_tank     XMsw   nfet_01v8        320   0.15   64  1
  lna_tank     XRsd   res_high_po      0.35  89      1  1
  lna_tank     XRq    res_high_po      5.73  5.5     1  1
  lna_tank     XRdec  res_generic_po   12    1       1  4
  lna_tank     XMdec  nfet_01v8        950   5      38  4
  lna_tank     XCdec  cap_mim_m3_1     30    30      1 22
}
# Layout choices (not in the schematic):
set MDEC_ROW   38    ;# Mdec fingers a row: 38 x 5.29 um fills the 6-column MIM array above it
set DEC_TAP_ROWS 1   ;# Mdec rows between tap strips (25 um fingers: 13.7 um from a tap, LU.2 15)
set DEC_COLS   6     ;# columns of the MIM array over Mdec (Cdec, and Cg at the top of column 0)
set RSD_SEGS   9     ;# Rsd in 9 straight pieces in series
set VSS_BUS    4.0   ;# um of metal3 for the stage's vss (24 mA at 6.8 mA/um, 3 x the typical 8 mA)
set TANK_BUS   4.0   ;# um of metal2 + metal3 + metal4 for tank (M2's 24 mA)
set VDD_BUS    4.0   ;# um of metal3 + metal4 for vdd_tank on the top edge: the core's DC from Rdec
                     ;# to the coil's port (54 mA at 2 x 6.8 mA/um; 3 x the typical 10.5 mA is 31.5)
set VDD_IN     2.4   ;# um of metal1 to metal4 for vdd, its port to Rdec's outer ends (the same DC:
                     ;# 46 mA at 2 x 2.8 + 2 x 6.8 mA/um)
set D1_BUS     2.4   ;# um of metal2 between M1's drains and M2's sources (lateral share only)
set SINK_BUS   1.7   ;# um of metal3 for sfb and the sinks' vss (4.5 mA at 2.8 mA/um)
set BASE_BUS   1.0   ;# um of metal2 for a base sink's bus (half its 4.5 mA from either side)
set GATE_LICONS 2    ;# poly contacts at each end of M1's fingers (Rg1: 152 ohm a licon)
set STEM_GAP   0.075 ;# um from M1's diffusion to where its gate stems widen to the pad
set VCAS_GAP   10.0  ;# um from Cvcas to the input stage: vcas, Rb, g1 and g1m ports between

# the painting idioms (layout/idioms.tcl draws nothing by itself)
if {![info exists ROOT]} {set ROOT [file normalize [file join [file dirname [info script]] ..]]}
if {![info exists TOP]} {set TOP lna_core}
source [file join $ROOT layout idioms.tcl]



# ----------------------------------------------------------------------------------------------
# The input stage: M1's row (dummy, M1a, Mrep, M1b, dummy: the replica inside M1's array, same
# finger width and length, every gate finger contacted at both ends by GATE_LICONS licons), M2's
# row above, one tap ring round both, as wide as the wider row (the other centred); vss (metal3)
# under M1, d1 (metal2) between the rows, tank (metal2 to 4) above.
# (X0, Y0): the ring's lower left. Sets IN(...) with the places the other blocks join.
# ----------------------------------------------------------------------------------------------
# the widths of M1's row (dummy, M1a, Mrep, M1b, dummy, 0.35 apart) and of M2's row
proc input_rows {} {
    global S
    set w [dict get $S(M1) wf]; set l [dict get $S(M1) l]; set n [dict get $S(M1) nf]
    set x [expr {4 * 0.35}]
    foreach nf [list 1 [expr {$n / 2}] [dict get $S(Mrep) nf] [expr {$n - $n / 2}] 1] {
        set x [expr {$x + [lindex [size_of [make sky130_fd_pr__nfet_01v8 [nmos $w $l $nf]]] 0]}]
    }
    set g2 [make sky130_fd_pr__[dict get $S(M2) model] [nmos [dict get $S(M2) wf] [dict get $S(M2) l] [dict get $S(M2) nf] topc 0 botc 1]]
    list $x [lindex [size_of $g2] 0]
}
# the ring's outer width: the wider row inside a 1.6 um channel either side
proc input_width {} {
    lassign [input_rows] r1 r2
    expr {2 * (0.6 + 1.6) + max($r1, $r2)}
}
# more poly contacts at a gate pad of M1's row: each a licon 0.34 um further out from the gate
# (0.17 apart), on the pad's poly and li widened as the generator draws them (0.08 round the cut);
# the generator's own licon stays in its cell, so the cuts never overlap. The stem between the
# gate and the pad is widened to the pad's 0.33 um from 0.075 um beyond the diffusion (poly.4).
proc gate_end {name side} {
    set ys [lmap q [dict get $::G($name,raw) nmos] {lindex $q [expr {$side eq "top" ? 3 : 1}]}]
    expr {$side eq "top" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}
}
proc gate_licons {name side n} {
    set dir [expr {$side eq "top" ? 1 : -1}]
    set ys [expr {[gate_end $name $side] + $dir * $::STEM_GAP}]
    foreach pad $::G($name,$side) {
        lassign $pad xc yc
        rect poly [expr {$xc - 0.165}] $ys [expr {$xc + 0.165}] $yc
        for {set k 1} {$k < $n} {incr k} {
            set yk [expr {$yc + $dir * 0.34 * $k}]
            rect polycont [expr {$xc - 0.085}] [expr {$yk - 0.085}] [expr {$xc + 0.085}] [expr {$yk + 0.085}]
        }
        set ye [expr {$yc + $dir * (0.34 * ($n - 1) + 0.085)}]
        rect poly [expr {$xc - 0.165}] $yc [expr {$xc + 0.165}] [expr {$ye + $dir * 0.08}]
        rect locali [expr {$xc - 0.165}] $yc [expr {$xc + 0.165}] $ye
    }
}
proc draw_input {X0 Y0} {
    global S G IN VSS_BUS TANK_BUS D1_BUS
    set w [dict get $S(M1) wf]; set l [dict get $S(M1) l]; set n [dict get $S(M1) nf]
    if {abs([dict get $S(Mrep) wf] - $w) > 1e-6 || [dict get $S(Mrep) l] != $l} {
        error "Mrep must have M1's finger width and length (architecture: Layout and logic)"
    }
    set na [expr {$n / 2}]; set nb [expr {$n - $na}]
    set gA [make sky130_fd_pr__nfet_01v8 [nmos $w $l $na]]
    set gB [make sky130_fd_pr__nfet_01v8 [nmos $w $l $nb]]
    set gR [make sky130_fd_pr__nfet_01v8 [nmos $w $l [dict get $S(Mrep) nf]]]
    set gD [make sky130_fd_pr__nfet_01v8 [nmos $w $l 1]]
    set w2 [dict get $S(M2) wf]; set n2 [dict get $S(M2) nf]
    set g2 [make sky130_fd_pr__[dict get $S(M2) model] [nmos $w2 [dict get $S(M2) l] $n2 topc 0 botc 1]]
    set ring 0.6
    set gap 0.35
    # x: the row, left to right, centred in the ring (which M2's row may make the wider)
    lassign [input_rows] r1 r2
    set order [list dl $gD m1a $gA rep $gR m1b $gB dr $gD]
    set x [expr {$X0 + $ring + 1.6 + (max($r1, $r2) - $r1) / 2.0}]
    set xs {}
    foreach {nm g} $order {lappend xs $x; set x [expr {$x + [lindex [size_of $g] 0] + $gap}]}
    set rowR [expr {$x - $gap}]
    set rowL [lindex $xs 0]
    set X1 [expr {$X0 + 2 * ($ring + 1.6) + max($r1, $r2)}]
    # y: M1's bottom pads 0.86 above the vss bus, so that the g1m line over them clears it
    set L1 [mos_local $gA]
    set ypb [expr {$Y0 + $VSS_BUS + 0.86}]
    set yll [expr {$ypb - [dict get $L1 bot]}]
    foreach {nm g} $order xx $xs {
        set Lx [mos_local $g]
        place $nm $g $xx [expr {$ypb - [dict get $Lx bot]}] [expr {$nm eq "m1b" || $nm eq "dr" ? "h" : ""}]
    }
    set ypt [lindex $G(m1a,top) 0 1]
    set ytop1 [lindex [strip m1a 0] 2]
    set ybot1 [lindex [strip m1a 0] 1]
    # M2 centred over M1's fingers, its strips 0.15 above the d1 bus
    set yd0 [expr {$ypt + 0.115 + 0.55 + 0.3}]
    set yd1 [expr {$yd0 + $D1_BUS}]
    set L2 [mos_local $g2]
    set c1 [expr {([lindex [bbox m1a] 0] + [lindex [bbox m1b] 2]) / 2.0}]
    place m2 $g2 [expr {$c1 - [lindex [size_of $g2] 0] / 2.0}] [expr {$yd1 + 0.21 - [dict get $L2 y0]}]
    set ytop2 [lindex [strip m2 0] 2]
    # M2's drains rise in metal1 to a collector 0.2 over the strips (the sources' metal1 ends
    # there); metal2, metal3 and metal4 stack on the collector alone, so the tank's wiring keeps
    # off the d1 verticals and the ring
    set yc0 [expr {$ytop2 + 0.06 + 0.2}]
    set yc1 [expr {$yc0 + 0.8}]
    set yring1 [expr {max($yc1, [lindex [bbox m2] 3]) + 0.3}]
    set Y1 [expr {$yring1 + $ring}]
    tap_ring $X0 $Y0 $X1 $Y1 $ring

    # --- M1: straps on both ends of every finger, joined to g1m lines (metal3) over them;
    # GATE_LICONS poly contacts at each end of every finger of M1 and the replica
    foreach d {m1a rep m1b} {
        gate_licons $d top $::GATE_LICONS
        gate_licons $d bot $::GATE_LICONS
    }
    set yg1t [expr {$ypt + 0.16}]
    set yg1b [expr {$ypb - 0.16}]
    foreach d {m1a m1b} {
        strap $d top 0.55
        strap $d bot 0.55
        set xa [lindex $G($d,top) 0 2]; set xb [lindex $G($d,top) end 3]
        foreach st $G($d,strips) {
            lassign $st xst sy0 sy1 k
            if {$xst < $xa || $xst > $xb} continue
            # drains (k 0) rise to d1, sources (k 1) fall to vss: the straps' vias sit between them
            if {$k == 1} {stack $xst $yg1t m1 m3 0.26 0.26; lappend IN(st_top) $xst} \
            else {stack $xst $yg1b m1 m3 0.26 0.26; lappend IN(st_bot) $xst}
        }
    }
    # the g1m lines span M1's row and 1.3 um beyond, where metal3 joins them at both ends
    set gx0 [expr {$rowL - 1.3}]; set gx1 [expr {$rowR + 1.3}]
    m3 $gx0 [expr {$yg1t - 0.3}] $gx1 [expr {$yg1t + 0.3}]
    m3 $gx0 [expr {$yg1b - 0.3}] $gx1 [expr {$yg1b + 0.3}]
    m3 $gx0 [expr {$yg1b - 0.3}] [expr {$gx0 + 1.2}] [expr {$yg1t + 0.3}]
    m3 [expr {$gx1 - 1.2}] [expr {$yg1b - 0.3}] $gx1 [expr {$yg1t + 0.3}]
    # a metal4 bar over the row joins the two ends, so both g1m lines are fed from both ends
    m4 $gx0 [expr {$ybot1 + 0.3}] $gx1 [expr {$ytop1 - 0.3}]
    foreach xg [list [expr {$gx0 + 0.6}] [expr {$gx1 - 0.6}]] {
        via v3 [expr {$xg - 0.4}] [expr {$ybot1 + 0.45}] [expr {$xg + 0.4}] [expr {$ytop1 - 0.45}] 0.06 0.06
    }
    # --- M1's drains up to d1, sources down to vss (via1 to the ring, via2 to the bus)
    set yv0 [expr {$Y0 + 0.05}]
    foreach d {m1a m1b} {
        foreach st $G($d,strips) {
            lassign $st xst sy0 sy1 k
            if {$k == 0} {strip_m2 $d [lsearch -exact $G($d,strips) $st] [expr {$yd0 + 0.3}] 0.34} \
            else {strip_m2 $d [lsearch -exact $G($d,strips) $st] $yv0 0.34; vss_drop $xst $Y0 $ring}
        }
    }
    # --- the dummies: gate, drain and source in one, to vss
    foreach d {dl dr} {
        lassign $G($d,top) pt; lassign $G($d,bot) pb
        lassign $pt xc ytp; lassign $pb xc2 ybp
        m1 [expr {$xc - 0.34}] [expr {$ytop1 - 0.2}] [expr {$xc + 0.34}] [expr {$ytp + 0.115}]
        m1 [expr {$xc - 0.34}] [expr {$ybp - 0.115}] [expr {$xc + 0.34}] [expr {$ybot1 + 0.2}]
        foreach i {0 1} {strip_m2 $d $i $yv0; vss_drop [lindex [strip $d $i] 0] $Y0 $ring}
    }
    # --- Mrep: its gates (both ends of every finger) and drains are i_g1, which leaves under the
    # ring in metal2 from the first drain strip; a metal1 strap over each end's gate pads, every
    # drain strip up and down to both straps, every source strip down to vss
    set xrd [lindex [strip rep 0] 0]
    lassign [lindex $G(rep,top) 0] - yrt
    lassign [lindex $G(rep,bot) 0] - yrb
    set xr0 [expr {min($xrd - 0.115, [lindex $G(rep,top) 0 2])}]
    set xr1 [expr {max([lindex [strip rep end] 0] + 0.115, [lindex $G(rep,top) end 3])}]
    strap rep top 0.23 $xr0 $xr1
    strap rep bot 0.23 $xr0 $xr1
    set yig1 [expr {$Y0 - 1.2}]
    foreach st $G(rep,strips) {
        lassign $st xst sy0 sy1 k
        set i [lsearch -exact $G(rep,strips) $st]
        if {$k == 0} {
            foreach {ya yb} [list [expr {$ytop1 - 0.1}] [expr {$yrt}] [expr {$yrb}] [expr {$ybot1 + 0.1}]] {
                m1 [expr {$xst - 0.115}] $ya [expr {$xst + 0.115}] $yb
            }
            if {$i == 0} {strip_m2 rep 0 $yig1}
        } else {
            strip_m2 rep $i $yv0; vss_drop $xst $Y0 $ring
        }
    }
    # --- the d1 bus
    set xd0 1e9; set xd1 -1e9
    foreach d {m1a m1b m2} {foreach st $G($d,strips) {
        set xd0 [expr {min($xd0, [lindex $st 0])}]; set xd1 [expr {max($xd1, [lindex $st 0])}]}}
    m2 [expr {$xd0 - 0.13}] $yd0 [expr {$xd1 + 0.13}] $yd1
    # --- M2: gate strap below (vcas), sources down to d1, drains up to the tank bus
    set ytb0 $yc0
    set ytb1 [expr {max($yc0 + $TANK_BUS, $Y1 + 0.6)}]
    strap m2 bot 0.55
    set xc0 1e9; set xc1 -1e9
    foreach st $G(m2,strips) {
        lassign $st xst sy0 sy1 k
        set i [lsearch -exact $G(m2,strips) $st]
        if {$k == 1} {strip_m2 m2 $i [expr {$yd1 - 0.3}] 0.5} else {
            # 0.3 um over the strip (0.57 mA a strip at 24 mA), 0.5 above it: less tank to d1
            m1 [expr {$xst - 0.15}] [expr {($sy0 + $sy1) / 2.0}] [expr {$xst + 0.15}] $sy1
            m1 [expr {$xst - 0.25}] $sy1 [expr {$xst + 0.25}] [expr {$yc0 + 0.1}]
            set xc0 [expr {min($xc0, $xst)}]; set xc1 [expr {max($xc1, $xst)}]
        }
    }
    m1 [expr {$xc0 - 0.2}] $yc0 [expr {$xc1 + 0.2}] $yc1
    via v1 [expr {$xc0 - 0.1}] [expr {$yc0 + 0.1}] [expr {$xc1 + 0.1}] [expr {$yc1 - 0.1}] 0.06 0.06
    via v2 [expr {$xc0 - 0.1}] [expr {$yc0 + 0.1}] [expr {$xc1 + 0.1}] [expr {$yc1 - 0.1}] 0.06 0.06
    via v3 [expr {$xc0 - 0.1}] [expr {$yc0 + 0.1}] [expr {$xc1 + 0.1}] [expr {$yc1 - 0.1}] 0.06 0.06
    # the tank bus: metal4 from the collector over the ring's top side
    m4 $X0 $ytb0 $X1 $ytb1
    # the stage's vss bus over the ring's bottom side
    m3 $X0 $Y0 $X1 [expr {$Y0 + $VSS_BUS}]
    set IN(vcas_y) [lindex $G(m2,bot) 0 1]
    set IN(vcas_x) [lindex $G(m2,bot) 0 2]
    # vcas leaves M2's strap to the left, past the d1 bus
    set yv [lindex $G(m2,bot) 0 1]
    set xv [expr {$xd0 - 0.13 - 0.6}]
    m1 [expr {$xv - 0.3}] [expr {$yv + 0.115 - 0.55}] [lindex $G(m2,bot) 0 2] [expr {$yv + 0.115}]
    set IN(vcas_l) [expr {$xv - 0.3}]
    set IN(box) [list $X0 $Y0 $X1 $Y1]
    set IN(tank) [list $ytb0 $ytb1]
    set IN(g1m) [list $gx0 $yg1b $yg1t]
    set IN(ig1) [list $xrd $yig1]
    set IN(ring) $ring
    set IN(rg1) [dict create gx0 $gx0 gx1 $gx1 yt $yg1t yb $yg1b bar [list [expr {$ybot1 + 0.3}] [expr {$ytop1 - 0.3}]] \
        via3 [list 0.8 [expr {$ytop1 - $ybot1 - 0.9}]] port [expr {$X0 - 1.25}] portw [expr {$yg1t - $yg1b + 0.6}]]
}
# ----------------------------------------------------------------------------------------------
# Rg1: M1's gate resistance from the drawn geometry, for the top level (the kit's model has no
# gate resistance, the extraction no wire resistance). The network is solved by scripts/rg1.py;
# this writes what it reads, in um, to lna_core.rg1.json: M1's finger, the gate's end and the
# first pad (the stem), the g1m lines' stacks on each side, every finger's pads at both ends, the
# lines' ends, the metal4 bar and its via3 arrays, and the port's metal3.
# ----------------------------------------------------------------------------------------------
proc jlist {xs} {return "\[[join [lmap x $xs {format %.4f $x}] {, }]\]"}
proc rg1_geometry {file} {
    global S G IN
    set d $IN(rg1)
    set pads_top {}; set pads_bot {}
    foreach dv {m1a m1b} {
        foreach pt $G($dv,top) pb $G($dv,bot) {lappend pads_top [lindex $pt 0]; lappend pads_bot [lindex $pb 0]}
    }
    set f [open $file w]
    puts $f "\{"
    puts $f [format {  "finger_w": %.4f, "finger_l": %.4f, "stem_gap": %.4f,} [dict get $S(M1) wf] [dict get $S(M1) l] $::STEM_GAP]
    puts $f [format {  "gate_top": %.4f, "pad_top": %.4f,} [gate_end m1a top] [lindex $G(m1a,top) 0 1]]
    puts $f [format {  "gx0": %.4f, "gx1": %.4f, "yt": %.4f, "yb": %.4f, "port": %.4f, "portw": %.4f,} \
        [dict get $d gx0] [dict get $d gx1] [dict get $d yt] [dict get $d yb] [dict get $d port] [dict get $d portw]]
    puts $f "  \"bar\": [jlist [dict get $d bar]], \"via3\": [jlist [dict get $d via3]],"
    puts $f "  \"stacks_top\": [jlist $IN(st_top)],"
    puts $f "  \"stacks_bot\": [jlist $IN(st_bot)],"
    puts $f "  \"pads_top\": [jlist $pads_top],"
    puts $f "  \"pads_bot\": [jlist $pads_bot],"
    puts $f "  \"licons\": $::GATE_LICONS"
    puts $f "\}"
    close $f
    puts "lna_core.tcl: wrote $file (Rg1's geometry, for scripts/rg1.py)"
}
# a source's metal2 end on the vss ring (via1) and the vss bus above it (via2)
proc vss_drop {x Y0 ring} {
    via v1 [expr {$x - 0.13}] [expr {$Y0 + 0.17}] [expr {$x + 0.13}] [expr {$Y0 + $ring - 0.17}] 0 0.06
    via v2 [expr {$x - 0.14}] [expr {$Y0 + $ring + 0.1}] [expr {$x + 0.14}] [expr {$Y0 + $::VSS_BUS - 0.2}] 0 0.06
}


# ----------------------------------------------------------------------------------------------
# Bottom band, left: Cin (mirrored: bottom plates, rfin, on the left edge) and Cc (bottom plates,
# rfc, on its right), their top plates (g1) joined across by metal4 bars above and below.
# ----------------------------------------------------------------------------------------------
proc draw_caps {X0 Y0} {
    global S G CP
    set ci [dict get $S(Cin) m]; set cc [dict get $S(Cc) m]
    mim_col cin [dict get $S(Cin) w] [dict get $S(Cin) l] $ci $X0 $Y0 h
    lassign [bbox cin] - - x1
    mim_col cc [dict get $S(Cc) w] [dict get $S(Cc) l] $cc [expr {$x1 + 1.6}] $Y0
    set ytop [expr {max([lindex $G(cin,y) 1], [lindex $G(cc,y) 1]) + 0.9}]
    set ybot [expr {min([lindex $G(cin,y) 0], [lindex $G(cc,y) 0]) - 0.9}]
    set xa [top_stub cin [expr {$ytop + 0.8}]]; set xb [top_stub cc [expr {$ytop + 0.8}]]
    top_stub cin [expr {$ybot - 0.8}]; top_stub cc [expr {$ybot - 0.8}]
    m4 [expr {$xa - 0.26}] $ytop [expr {$xb + 0.26}] [expr {$ytop + 0.8}]
    m4 [expr {$xa - 0.26}] [expr {$ybot - 0.8}] [expr {$xb + 0.26}] $ybot
    set CP(g1) [list $xa $ytop [expr {$ytop + 0.8}]]
    set CP(rfin) $G(cin,bx)
    set CP(rfc) $G(cc,bx)
    set CP(box) [list $X0 [expr {$ybot - 0.8}] [lindex [bbox cc] 2] [expr {$ytop + 0.8}]]
}
# ----------------------------------------------------------------------------------------------
# Bottom band, right: the supply decoupling. Mdec's rows (gates vdd_tank on metal2 straps over every
# row of gate pads, sources, drains and body vss on metal1 down every strip) under a MIM array
# whose bottom plates are one vss sheet of metal3: Cdec, with Cg (top plates i_fb) at the top of
# column 0.
# No via2 under a MIM unit: the gates reach metal4 at the block's ends.
# (X0, Y0): lower left of Mdec's rows. Sets DC(...).
# ----------------------------------------------------------------------------------------------
proc draw_decap {X0 Y0} {
    global S G DC MDEC_ROW DEC_COLS
    set nf [expr {[dict get $S(Mdec) nf] * [dict get $S(Mdec) m]}]
    if {$nf % $MDEC_ROW} {error "Mdec: $nf fingers are no whole number of rows of $MDEC_ROW"}
    set rows [expr {$nf / $MDEC_ROW}]
    set nd [dict get $S(Cdec) m]; set ng [dict get $S(Cg) m]
    if {($nd + $ng) % $DEC_COLS} {error "Cdec + Cg: [expr {$nd + $ng}] units fill no $DEC_COLS columns"}
    set per [expr {($nd + $ng) / $DEC_COLS}]
    set gm [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Mdec) wf] [dict get $S(Mdec) l] $MDEC_ROW polycov 50 viagate 50]]
    lassign [size_of $gm] rw rh
    set gc [make sky130_fd_pr__cap_mim_m3_1 [list w [dict get $S(Cdec) w] l [dict get $S(Cdec) l] nx 1 ny $per]]
    lassign [size_of $gc] cw ch
    set harr [expr {$ch + ($ng > 0 ? 0.6 : 0)}]
    # Mdec's rows, in groups of DEC_TAP_ROWS with a tap strip between groups (latch-up: every
    # n-diffusion within 15 um of a p-tap). The rows span at least the MIM array's height: what
    # they lack is shared between the groups, each group keeping its own strip 0.52 um away.
    set groups [expr {($rows + $::DEC_TAP_ROWS - 1) / $::DEC_TAP_ROWS}]
    set hnat [expr {$rows * ($rh + 0.44) - 0.44 + ($groups - 1) * 1.2}]
    set spare 0.0
    if {$groups > 1 && $harr > $hnat} {set spare [expr {ceil(($harr - $hnat) / ($groups - 1) * 100.0) / 100.0}]}
    set y $Y0
    set taps {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r > 0 && $r % $::DEC_TAP_ROWS == 0} {
            # the lower group's strip and the upper group's (one strip when they meet)
            lappend taps [expr {$y + 0.08}] [expr {$y + 0.08 + $spare}]
            set y [expr {$y + 1.2 + $spare}]
        }
        place mdec$r $gm $X0 $y
        set y [expr {$y + $rh + 0.44}]
    }
    set Hrows [expr {$y - 0.44 - $Y0}]
    # the MIM array, centred over the rows
    set arrw [expr {$DEC_COLS * $cw + ($DEC_COLS - 1) * 1.2}]
    set xa [expr {$X0 + ($rw - $arrw) / 2.0}]
    set ya [expr {$Y0 + ($Hrows - $harr) / 2.0}]
    for {set c 0} {$c < $DEC_COLS} {incr c} {
        set x [expr {$xa + $c * ($cw + 1.2)}]
        if {$c == 0 && $ng > 0} {
            mim_col cdec0 [dict get $S(Cdec) w] [dict get $S(Cdec) l] [expr {$per - $ng}] $x $ya
            lassign $G(cdec0,y) - yt
            mim_col cg [dict get $S(Cg) w] [dict get $S(Cg) l] $ng $x [expr {$yt + 0.6}]
            lappend cols cdec0
        } else {
            mim_col cdec$c [dict get $S(Cdec) w] [dict get $S(Cdec) l] $per $x $ya
            lappend cols cdec$c
        }
    }
    set x0 [lindex [bbox mdec0] 0]; set x1 [lindex [bbox mdec0] 2]
    # gates: a metal2 strap over every row of gate pads, the ends joined
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {bot top} {
            set yp [lindex $G(mdec$r,$side) 0 1]
            m2 [expr {$x0 - 1.0}] [expr {$yp - 0.25}] [expr {$x1 + 1.0}] [expr {$yp + 0.25}]
            foreach pad $G(mdec$r,$side) {
                lassign $pad xc yc pa pb
                via v1 [expr {$xc - 0.8}] [expr {$yc - 0.085}] [expr {$xc + 0.8}] [expr {$yc + 0.085}] 0.06 0.06
            }
        }
    }
    set yb [expr {[lindex $G(mdec0,bot) 0 1] - 0.25}]
    set yt [expr {[lindex $G(mdec[expr {$rows - 1}],top) 0 1] + 0.25}]
    # sources and drains: metal1 down every strip, through all rows
    foreach st $G(mdec0,strips) {
        set xs [lindex $st 0]
        m1 [expr {$xs - 0.115}] [expr {$yb - 1.0}] [expr {$xs + 0.115}] [expr {$yt + 1.0}]
    }
    # the tap ring round the rows; the strips' metal1 ends on it
    set rx0 [expr {$x0 - 1.6}]; set rx1 [expr {$x1 + 1.6}]
    set ry0 [expr {$yb - 1.6}]; set ry1 [expr {$yt + 1.6}]
    tap_ring $rx0 $ry0 $rx1 $ry1 0.6
    foreach {ya0 ya1} $taps {
        # two strips less than 1 um apart are drawn as one, its contacts in the middle
        if {$ya1 - $ya0 < 1.0} {
            set strips [list $ya0 [expr {$ya1 + 0.6}]]
        } else {
            set strips [list $ya0 [expr {$ya0 + 0.6}] $ya1 [expr {$ya1 + 0.6}]]
        }
        foreach {yt0 yt1} $strips {
            set yc [expr {($yt0 + $yt1) / 2.0}]
            rect psubdiff $rx0 $yt0 $rx1 $yt1
            rect locali $rx0 $yt0 $rx1 $yt1
            rect psubdiffcont [expr {$rx0 + 0.9}] [expr {$yc - 0.085}] [expr {$rx1 - 0.9}] [expr {$yc + 0.085}]
            rect mcon [expr {$rx0 + 0.9}] [expr {$yc - 0.085}] [expr {$rx1 - 0.9}] [expr {$yc + 0.085}]
            m1 $rx0 $yt0 $rx1 $yt1
        }
    }
    # the gate straps' ends: metal2 outside the strips, then out over the ring to the corners
    m2 [expr {$x0 - 1.0}] $yb [expr {$x0 - 0.4}] $yt
    m2 [expr {$x1 + 0.4}] $yb [expr {$x1 + 1.0}] $yt
    # the vss sheet under the whole array (the bottom plates), over the ring's top and bottom
    lassign $G(cdec0,m3) - ma
    set ms [expr {min([lindex $G(cdec0,m3) 1], $ry0)}]
    set mt [expr {max([lindex $G(cdec1,m3) 3], $ry1)}]
    set mx0 [lindex $G(cdec0,m3) 0]
    set mx1 [lindex [bbox cdec[expr {$DEC_COLS - 1}]] 2]
    m3 $mx0 $ry0 $mx1 $ry1
    # the ring to the sheet: via1 + via2 along its top and bottom sides, clear of every unit
    for {set x [expr {$mx0 + 2.0}]} {$x < $mx1 - 2.0} {set x [expr {$x + 6.0}]} {
        foreach yy [list [expr {$ry0 + 0.3}] [expr {$ry1 - 0.3}]] {
            via v1 [expr {$x - 0.5}] [expr {$yy - 0.13}] [expr {$x + 0.5}] [expr {$yy + 0.13}] 0.06 0.06
            via v2 [expr {$x - 0.5}] [expr {$yy - 0.14}] [expr {$x + 0.5}] [expr {$yy + 0.14}] 0.06 0.06
        }
    }
    # top plates: vdd_tank bars of metal4 above and below the array; Cg's stub rises alone
    set ybar0 [expr {$ry0 - 2.4}]; set ybar1 [expr {$ry1 + 1.6}]
    set xs {}
    foreach c $cols {
        set xc [top_stub $c [expr {$ybar0 + 0.8}]]
        if {$c ne "cdec0" || $ng == 0} {top_stub $c [expr {$ybar1}]}
        lappend xs $xc
    }
    m4 [expr {$rx0 - 2.0}] $ybar0 [expr {$rx1 + 2.0}] [expr {$ybar0 + 0.8}]
    m4 [expr {[lindex $xs 1] - 0.26}] $ybar1 [expr {$rx1 + 2.0}] [expr {$ybar1 + 0.8}]
    # vdd_tank: metal2 end bars down and up to the metal4 bars at the corners, outside the sheet
    foreach xe [list [expr {$rx0 - 1.2}] [expr {$rx1 + 1.2}]] xi [list [expr {$x0 - 0.7}] [expr {$x1 + 0.7}]] {
        m2 [expr {min($xe, $xi) - 0.3}] [expr {$yb - 0.25}] [expr {max($xe, $xi) + 0.3}] [expr {$yb + 0.25}]
        m2 [expr {$xe - 0.3}] [expr {$ybar0 + 0.4}] [expr {$xe + 0.3}] [expr {$yb + 0.25}]
        stack $xe [expr {$ybar0 + 0.4}] m2 m4
    }
    set xe [expr {$rx1 + 1.2}]
    m2 [expr {$x1 + 0.4}] [expr {$yt - 0.25}] [expr {$xe + 0.3}] [expr {$yt + 0.25}]
    m2 [expr {$xe - 0.3}] [expr {$yt - 0.25}] [expr {$xe + 0.3}] [expr {$ybar1 + 0.4}]
    stack $xe [expr {$ybar1 + 0.4}] m2 m4
    set DC(box) [list [expr {$rx0 - 2.0}] $ybar0 [expr {$rx1 + 2.0}] [expr {$ybar1 + 0.8}]]
    set DC(bar) [list [expr {[lindex $xs 1] - 0.26}] $ybar1 [expr {$rx1 + 2.0}] [expr {$ybar1 + 0.8}]]
    set DC(ifb) [list [top_stub cg [expr {$ybar1 + 0.8}]] [expr {$ybar1 + 0.8}]]
    set DC(sheet) [list $mx0 $ry0 $mx1 $ry1]
    set DC(ring) [list $rx0 $ry0 $rx1 $ry1]
}
# ----------------------------------------------------------------------------------------------
# The band switch Msw: MSW_ROWS rows in one tap ring, gates on both ends of every finger (sw on
# metal3 lines over the straps, joined on the left), drains to the sd bus between the rows,
# sources to vss over the ring. (X0, Y0): the ring's lower left. Sets SW(...).
# ----------------------------------------------------------------------------------------------
proc msw_height {} {
    global S
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Msw) wf] [dict get $S(Msw) l] [expr {[dict get $S(Msw) nf] / 2}]]]
    set L [mos_local $g]
    expr {2 * 0.6 + 3.6 + 2 * ([dict get $L top] - [dict get $L bot]) + 3.0}
}
proc msw_width {} {
    global S
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Msw) wf] [dict get $S(Msw) l] [expr {[dict get $S(Msw) nf] / 2}]]]
    expr {[lindex [size_of $g] 0] + 2 * 0.6 + 4.0}
}
proc draw_msw {X0 Y0} {
    global S G SW
    set n [dict get $S(Msw) nf]
    if {$n % 2} {error "Msw: $n fingers don't split into two rows"}
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Msw) wf] [dict get $S(Msw) l] [expr {$n / 2}]]]
    lassign [size_of $g] dw dh
    set L [mos_local $g]
    set ring 0.6
    set xd [expr {$X0 + $ring + 2.0}]
    set X1 [expr {$xd + $dw + 2.0 + $ring}]
    # row B: bottom pads 1.6 above the ring (vss bus B over the ring's bottom side)
    set yB [expr {$Y0 + $ring + 1.8 - [dict get $L bot]}]
    place mswb $g $xd $yB
    set ysd0 [expr {[lindex $G(mswb,top) 0 1] + 0.7}]
    set ysd1 [expr {$ysd0 + 1.6}]
    set yA [expr {$ysd1 + 0.7 - [dict get $L bot]}]
    place mswa $g $xd $yA
    set Y1 [expr {[lindex $G(mswa,top) 0 1] + 1.8 + $ring}]
    tap_ring $X0 $Y0 $X1 $Y1 $ring
    set lines {}
    foreach d {mswa mswb} {
        strap $d top 0.55; strap $d bot 0.55
        set yt [expr {[lindex $G($d,top) 0 1] + 0.16}]; set yb [expr {[lindex $G($d,bot) 0 1] - 0.16}]
        lappend lines $yt $yb
        set xa [lindex $G($d,top) 0 2]; set xb [lindex $G($d,top) end 3]
        foreach st $G($d,strips) {
            lassign $st xs - - k
            set i [lsearch -exact $G($d,strips) $st]
            if {$d eq "mswa"} {
                # row A: drains (k 0) down to sd, sources up to vss
                if {$k == 0} {strip_m2 $d $i [expr {$ysd1 - 0.3}]} else {strip_m2 $d $i [expr {$Y1 - 0.1}]; via v1 [expr {$xs - 0.13}] [expr {$Y1 - $ring + 0.17}] [expr {$xs + 0.13}] [expr {$Y1 - 0.17}] 0 0.06}
                if {$xs > $xa && $xs < $xb} {if {$k == 0} {stack $xs $yt m1 m3 0.26 0.26} else {stack $xs $yb m1 m3 0.26 0.26}}
            } else {
                if {$k == 0} {strip_m2 $d $i [expr {$ysd0 + 0.3}]} else {strip_m2 $d $i [expr {$Y0 + 0.1}]; via v1 [expr {$xs - 0.13}] [expr {$Y0 + 0.17}] [expr {$xs + 0.13}] [expr {$Y0 + $ring - 0.17}] 0 0.06}
                if {$xs > $xa && $xs < $xb} {if {$k == 1} {stack $xs $yt m1 m3 0.26 0.26} else {stack $xs $yb m1 m3 0.26 0.26}}
            }
        }
    }
    set lx0 [expr {$X0 + $ring + 0.3}]
    set lx1 [expr {[lindex [bbox mswa] 2] - 0.2}]
    foreach y $lines {m3 $lx0 [expr {$y - 0.3}] $lx1 [expr {$y + 0.3}]}
    m3 $lx0 [expr {[lindex $lines 3] - 0.3}] [expr {$lx0 + 0.8}] [expr {[lindex $lines 0] + 0.3}]
    # the sd bus between the rows, with metal3 on its right end for Csw's bottom plate
    set xsd0 1e9; set xsd1 -1e9
    foreach d {mswa mswb} {foreach st $G($d,strips) {if {[lindex $st 3] == 0} {
        set xsd0 [expr {min($xsd0, [lindex $st 0])}]; set xsd1 [expr {max($xsd1, [lindex $st 0])}]}}}
    m2 [expr {$xsd0 - 0.13}] $ysd0 [expr {$X1 - $ring - 0.2}] $ysd1
    set SW(sdx) [expr {$X1 - $ring - 0.7}]
    via v2 [expr {$SW(sdx) - 0.4}] [expr {$ysd0 + 0.2}] [expr {$SW(sdx) + 0.4}] [expr {$ysd1 - 0.2}]
    set SW(sdy) $ysd1
    set SW(box) [list $X0 $Y0 $X1 $Y1]
    set SW(sw) [list $lx0 [lindex $lines 3]]
    set SW(ring) $ring
}

# ----------------------------------------------------------------------------------------------
# The feedback sinks: the mirror units in one row, mirrored about the reference diode, with a
# dummy at each end: pairs of fingers (one source strip each) of the sinks with an even count a
# side interdigitated, then the single fingers of the sinks with an odd count a side (the trim
# sinks' one finger a side), each a one-finger device beside the reference like the reference
# itself; their switches in a row above; a bus per sink between the rows.
#   bottom to top: sfb bus, i_fb strap, mirror row, sink buses, switch row, vss (metal3).
# (X0, Y0): the ring's lower left; the sfb bus lies below it. Sets SK(...).
# ----------------------------------------------------------------------------------------------
proc draw_sinks {X0 Y0} {
    global S G SK SINK_BUS BASE_BUS
    # sinks: mirror device, switch device, enable net (the names of lna_feedback)
    set sinks {b0 Mb0 Msb0 en_b0 b1 Mb1 Msb1 en_b1 t0 Mt0 Mst0 en_t0 t1a Mt1a Mst1a en_t1 t1b Mt1b Mst1b en_t1}
    set wf [dict get $S(Mref) wf]; set lm [dict get $S(Mref) l]; set ls [dict get $S(Msref) l]
    set half {}
    set singles {}
    foreach {nm m sw en} $sinks {
        if {abs([dict get $S($m) wf] - $wf) > 1e-6 || [dict get $S($m) l] != $lm} {error "$m: the sink units must equal the reference diode Mref"}
        set f [dict get $S($m) nf]
        if {$f % 2} {error "$m: $f fingers don't split evenly either side of the reference"}
        if {$f / 4} {lappend half $nm [expr {$f / 4}]}
        if {($f / 2) % 2} {lappend singles $nm}
        # a base sink's bus (pairs) carries up to 4.5 mA, a trim sink's a few hundred uA
        set BW($nm) [expr {$f / 4 ? $BASE_BUS / 2.0 : 0.25}]
    }
    set BW(ref) 0.25
    set seq [interleave $half]
    set np [llength $seq]
    set gh [make sky130_fd_pr__nfet_01v8 [nmos $wf $lm [expr {2 * $np}] topc 0 botc 1]]
    set gr [make sky130_fd_pr__nfet_01v8 [nmos $wf $lm [dict get $S(Mref) nf] topc 0 botc 1]]
    set gd [make sky130_fd_pr__nfet_01v8 [nmos $wf $lm 1 topc 0 botc 1]]
    set ring 0.6
    # the mirror row: dummy, pairs (outermost first), singles, reference, the same mirrored, dummy
    set order [list skdl $gd "" skl $gh ""]
    foreach nm $singles {lappend order skl_$nm $gd ""}
    lappend order skref $gr ""
    foreach nm [lreverse $singles] {lappend order skr_$nm $gd h}
    lappend order skr $gh h skdr $gd h
    set ypm [expr {$Y0 + $ring + 1.0}]
    set x [expr {$X0 + $ring + 1.4}]
    # 0.35 um between the devices, 0.4 either side of the reference (its source's metal3 and
    # the next single's, 0.3 apart)
    foreach {nm g o} $order {
        if {$nm in {skref}} {set x [expr {$x + 0.05}]}
        place $nm $g $x [expr {$ypm - [dict get [mos_local $g] bot]}] $o
        set x [expr {[lindex [bbox $nm] 2] + ($nm eq "skref" ? 0.4 : 0.35)}]
    }
    set xrow1 [expr {$x - 0.35}]
    set ym1 [lindex [strip skl 0] 2]
    # sink buses above the mirror row: one per sink and one for the reference (nref)
    set names [concat [lmap {nm m sw en} $sinks {set nm}] ref]
    set yb [expr {$ym1 + 0.65}]
    foreach nm $names {set BUS($nm) [expr {$yb + $BW($nm)}]; set yb [expr {$yb + 2 * $BW($nm) + 0.3}]}
    set ybus1 [expr {$yb - 0.3}]
    # the switch row: one device per sink, gates on top, drains down to the buses
    set xsw [expr {$X0 + $ring + 1.4}]
    set sws [concat [lmap {nm m sw en} $sinks {list $nm $sw $en}] [list [list ref Msref vdd]]]
    foreach t $sws {
        lassign $t nm sw en
        set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S($sw) wf] $ls [dict get $S($sw) nf] topc 1 botc 0]]
        place sw_$nm $g $xsw [expr {$ybus1 + 0.45 - [dict get [mos_local $g] y0]}]
        set xsw [expr {[lindex [bbox sw_$nm] 2] + 1.6}]
    }
    set X1 [expr {max($xrow1, $xsw - 1.6) + 1.4 + $ring}]
    set ytop 0
    foreach t $sws {set ytop [expr {max($ytop, [lindex $G(sw_[lindex $t 0],top) 0 1])}]}
    set Y1 [expr {$ytop + 0.115 + 0.5 + 0.6 + $ring}]
    tap_ring $X0 $Y0 $X1 $Y1 $ring
    # --- mirror row: i_fb strap below (gates), drains down to sfb, sources up to their bus
    set yifb [lindex $G(skl,bot) 0 1]
    m1 [lindex $G(skl,bot) 0 2] [expr {$yifb - 0.45}] [lindex $G(skr,bot) end 3] [expr {$yifb + 0.115}]
    set ysfb1 [expr {$Y0 - 0.45}]
    set ysfb0 [expr {$ysfb1 - $SINK_BUS}]
    set i 0
    set sides {skl skr}
    foreach nm $singles {lappend sides skl_$nm skr_$nm}
    foreach d $sides {
        set p 0
        foreach st $G($d,strips) {
            lassign $st xs sy0 sy1 k
            if {$k == 0} {
                strip_m2 $d [lsearch -exact $G($d,strips) $st] [expr {$ysfb1 - 0.3}]
                via v2 [expr {$xs - 0.14}] [expr {$ysfb0 + 0.2}] [expr {$xs + 0.14}] [expr {$ysfb1 - 0.2}] 0 0.06
            } else {
                # the pair of fingers sharing this source strip (the half on the right is
                # mirrored), or a single finger's source
                if {$d in {skl skr}} {
                    set pi [expr {$d eq "skl" ? ($np - 1 - $p) : $p}]
                    set nm [lindex $seq $pi]
                } else {
                    set nm [string range $d 4 end]
                }
                via v1 [expr {$xs - 0.13}] $sy0 [expr {$xs + 0.13}] $sy1 0 0.06
                via v2 [expr {$xs - 0.14}] $sy0 [expr {$xs + 0.14}] $sy1 0 0.06
                m3 [expr {$xs - 0.18}] [expr {$sy0 - 0.06}] [expr {$xs + 0.18}] [expr {$BUS($nm) + 0.25}]
                via v2 [expr {$xs - 0.14}] [expr {$BUS($nm) - 0.14}] [expr {$xs + 0.14}] [expr {$BUS($nm) + 0.14}] 0 0.06
                lappend USE($nm) $xs
                incr p
            }
        }
    }
    # the reference: its drains on the i_fb strap, its sources up to their bus (nref)
    foreach st $G(skref,strips) {
        lassign $st xr ry0 ry1 k
        via v1 [expr {$xr - 0.13}] $ry0 [expr {$xr + 0.13}] $ry1 0 0.06
        if {$k == 0} {
            m2 [expr {$xr - 0.13}] [expr {$yifb - 0.4}] [expr {$xr + 0.13}] $ry1
            via v1 [expr {$xr - 0.13}] [expr {$yifb - 0.4}] [expr {$xr + 0.13}] [expr {$yifb + 0.05}] 0 0.06
            if {![info exists SK(ifb_x)]} {set SK(ifb_x) $xr}
        } else {
            via v2 [expr {$xr - 0.14}] $ry0 [expr {$xr + 0.14}] $ry1 0 0.06
            m3 [expr {$xr - 0.18}] [expr {$ry0 - 0.06}] [expr {$xr + 0.18}] [expr {$BUS(ref) + 0.25}]
            via v2 [expr {$xr - 0.14}] [expr {$BUS(ref) - 0.14}] [expr {$xr + 0.14}] [expr {$BUS(ref) + 0.14}] 0 0.06
            lappend USE(ref) $xr
        }
    }
    # the dummies: gate, drain and source on the ring
    foreach d {skdl skdr} {
        lassign [lindex $G($d,bot) 0] xc yp
        lassign [strip $d 0] xa sy0 sy1; lassign [strip $d 1] xb
        m1 [expr {min($xa, $xb) - 0.115}] [expr {$yp - 0.115}] [expr {max($xa, $xb) + 0.115}] [expr {$sy0 + 0.3}]
        m1 [expr {min($xa, $xb) - 0.115}] $Y0 [expr {max($xa, $xb) + 0.115}] [expr {$yp}]
    }
    # --- switches: drains down to their bus, sources up to vss, gates on a strap each
    set yvss0 [expr {$Y1 - $ring}]
    foreach t $sws {
        lassign $t nm sw en
        set d sw_$nm
        set xg [expr {[lindex [bbox $d] 0] - 0.6}]
        strap $d top 0.5 [expr {$xg - 0.3}]
        foreach st $G($d,strips) {
            lassign $st xs sy0 sy1 k
            set i [lsearch -exact $G($d,strips) $st]
            if {$k == 0} {
                # drain: metal1 straight down to its bus (metal2), via1 there
                m1 [expr {$xs - 0.115}] [expr {$BUS($nm) - $BW($nm)}] [expr {$xs + 0.115}] $sy0
                via v1 [expr {$xs - 0.13}] [expr {$BUS($nm) - 0.13}] [expr {$xs + 0.13}] [expr {$BUS($nm) + 0.13}] 0 0.06
                lappend USE($nm) $xs
            } else {
                strip_m2 $d $i [expr {$Y1 - 0.1}]
                via v1 [expr {$xs - 0.13}] [expr {$yvss0 + 0.17}] [expr {$xs + 0.13}] [expr {$Y1 - 0.17}] 0 0.06
                via v2 [expr {$xs - 0.14}] [expr {$yvss0 + 0.1}] [expr {$xs + 0.14}] [expr {$Y1 - 0.1}] 0 0.06
            }
        }
        set SK(gate,$nm) [list $xg [lindex $G($d,top) 0 1] $en]
    }
    # the buses, each spanning what it joins
    foreach nm $names {
        set xs [lsort -real $USE($nm)]
        m2 [expr {[lindex $xs 0] - 0.2}] [expr {$BUS($nm) - $BW($nm)}] [expr {[lindex $xs end] + 0.2}] [expr {$BUS($nm) + $BW($nm)}]
    }
    # names for the sinks' inner nets, as the benches probe them in the flat extraction
    # (lna_feedback's nb0 ... nref, xfb_nb0 ... xfb_nref in the core)
    foreach nm $names {
        set x [lindex [lsort -real $USE($nm)] 0]
        box_um [expr {$x - 0.1}] [expr {$BUS($nm) - 0.1}] [expr {$x + 0.1}] [expr {$BUS($nm) + 0.1}]
        label xfb_n$nm c metal2
    }
    # the sfb bus under the ring (metal2 and metal3), the vss bus over its top (metal3)
    set sx0 [expr {$X0 - 0.5}]
    m3 $sx0 $ysfb0 [expr {$X1 - 1.0}] $ysfb1
    box_um $sx0 $ysfb0 [expr {$sx0 + 0.5}] $ysfb1
    label xfb_sfb c metal3
    m3 $X0 $yvss0 $X1 [expr {$Y1 + 0.6}]
    set SK(box) [list $X0 $Y0 $X1 $Y1]
    set SK(sfb) [list $sx0 $ysfb0 [expr {$X1 - 1.0}] $ysfb1]
    set SK(ifb) [list [lindex $G(skl,bot) 0 2] $yifb]
    set SK(vss) [list $X0 $yvss0 $X1 [expr {$Y1 + 0.6}]]
    set SK(sws) $sws
    set SK(seq) $seq
}
# ----------------------------------------------------------------------------------------------
# The core: the blocks placed and joined, and the ports.
# ----------------------------------------------------------------------------------------------
proc port_order {} {return {rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vdd_tank vss}}
proc pn {name} {expr {[lsearch [port_order] $name] + 1}}
proc draw_core {} {
    global S G GEO IN CP DC SW SK VSS_BUS TANK_BUS VDD_BUS VDD_IN SINK_BUS RSD_SEGS CORE VCAS_GAP
    # ---- bottom band: Cin | Cc, the gap column (Rf), the third column (Csw, Msw, Cvcas), decap
    set YB 4.5
    draw_caps 0 [expr {$YB + 2.0}]
    lassign $CP(box) - cy0 ccR cy1
    set xg0 [expr {$ccR + 1.4}]
    set gRf [make [hp_gen [dict get $S(Rf) w]] [res_params Rf]]
    lassign [size_of $gRf] rfw rfh
    set xg1 [expr {$xg0 + 2.4 + $rfw + 0.8}]
    set gcsw [make sky130_fd_pr__cap_mim_m3_1 [list w [dict get $S(Csw) w] l [dict get $S(Csw) l] nx 1 ny 1]]
    set gcv [make sky130_fd_pr__cap_mim_m3_1 [list w [dict get $S(Cvcas) w] l [dict get $S(Cvcas) l] nx 1 ny [dict get $S(Cvcas) m]]]
    lassign [size_of $gcv] cvw cvh
    # Csw's column: the tank's drop (metal4, TANK_BUS wide) lands on the right part of Csw's top
    # plate, and the input stage ends 0.6 um left of it; the column moves right, past the gap
    # column, as far as the stage needs to clear Cvcas (any Csw unit from 19 to 24 um fits)
    set pr [expr {[lindex [bbox_of [dict get $GEO($gcsw) mimcapcontact]] 2] - [lindex $GEO($gcsw,bbox) 0]}]
    set x3 [expr {$xg1 + 1.6}]
    set xin [expr {$x3 + $pr - 0.5 - $TANK_BUS - 0.6 - [input_width]}]
    set x3 [expr {$x3 + max(0.0, 1.0 + $cvw + $VCAS_GAP - $xin)}]
    # the decap, right of the third column (Csw over Msw)
    lassign [size_of $gcsw] csw_w csw_h
    set X3w [expr {max($csw_w, [msw_width])}]
    set xdec [expr {$x3 + $X3w + 4.2}]
    draw_decap $xdec $YB
    lassign $DC(box) dx0 dy0 dx1 dy1
    set ytopb [expr {max($dy1, $cy1)}]
    # Csw at the top of the third column, Msw under it, Cvcas at the bottom
    lassign [size_of $gcsw] csw_w csw_h
    mim_col csw [dict get $S(Csw) w] [dict get $S(Csw) l] 1 $x3 [expr {$ytopb - $csw_h}]
    lassign $G(csw,m3) - csy0
    draw_msw $x3 [expr {$csy0 - 1.6 - [msw_height]}]
    # Msw's height is known now: put it 1.6 under Csw's plate
    lassign $SW(box) - my0 - my1
    set shift [expr {$csy0 - 1.6 - $my1}]
    if {abs($shift) > 0.01} {error "draw_core: Msw placement ($shift)"}
    set F [expr {$ytopb + 2.8}]
    set CORE(F) $F
    set CORE(bottom) 0
    # ---- top band: the input stage, the sinks, the small devices
    # the input stage over Cc and the gap column, its right end over Csw: the tank bus drops
    # straight onto Csw's plate
    set xcsw [lindex $G(csw,units) 0 0]
    lassign [bbox_of $G(csw,plates)] - - cpr cpt
    set xdrop [expr {$cpr - 0.5 - $TANK_BUS / 2.0}]
    set xin [expr {$xdrop - $TANK_BUS / 2.0 - 0.6 - [input_width]}]
    draw_input $xin $F
    rg1_geometry $::TOP.rg1.json
    lassign $IN(box) ix0 iy0 ix1 iy1
    lassign $IN(tank) tb0 tb1
    # the foot vss bus, the whole width, and the decap's vss sheet joined to it
    set xR [expr {$dx1}]
    m3 $ix0 $F $xR [expr {$F + $VSS_BUS}]
    lassign $DC(sheet) sx0 sy0 sx1 sy1
    m3 [expr {$sx1 - 6.0}] $sy1 $sx1 [expr {$F + 0.5}]
    # ---- the tank bus (metal4 only beyond the stage), Csw's plate up to it, the tank port
    m4 $ix1 $tb0 [expr {$xdrop + $TANK_BUS / 2.0}] $tb1
    m4 [expr {$xdrop - $TANK_BUS / 2.0}] [expr {$cpt - 2.5}] [expr {$xdrop + $TANK_BUS / 2.0}] $tb1
    # ---- upper row over the tank bus: Rq and the tank port over the stage, Mfb over the bus's
    # end beside it (its sources go down to sfb right of the stage)
    set yu [expr {$tb1 + 0.6}]
    set gfb [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Mfb) wf] [dict get $S(Mfb) l] [dict get $S(Mfb) nf]]]
    set Lfb [mos_local $gfb]
    place mfb $gfb [expr {$ix1 + 2.0}] [expr {$yu + 0.6 - ([dict get $Lfb bot] - 0.3)}]
    set gRq [make [hp_gen [dict get $S(Rq) w]] [res_params Rq]]
    lassign [size_of $gRq] rqw rqh
    res rq [hp_gen [dict get $S(Rq) w]] [res_params Rq] [expr {$ix1 - $rqw - 2.0}] [expr {$yu + 0.3}]
    set yvdd0 [expr {max([lindex [bbox rq] 3], [lindex [bbox mfb] 3] + 2.0) + 1.2}]
    set yvdd1 [expr {$yvdd0 + $VDD_BUS}]
    set CORE(top) $yvdd1
    # the tank port: metal4 from the bus up to the top edge, left of Rq
    set xtp [expr {[lindex [bbox rq] 0] - 1.5 - $TANK_BUS}]
    m4 $xtp $tb0 [expr {$xtp + $TANK_BUS}] $yvdd1
    # the vdd_tank bus along the top edge (metal3 + metal4), from the tank port to the right end:
    # the core's DC from Rdec to the coil's port, and the coil's RF return to the decoupling
    m3 [expr {$xtp + $TANK_BUS + 0.5}] $yvdd0 $xR $yvdd1
    m4 [expr {$xtp + $TANK_BUS + 0.5}] $yvdd0 $xR $yvdd1
    via v3 [expr {$xtp + $TANK_BUS + 0.8}] [expr {$yvdd0 + 0.3}] [expr {$xR - 0.3}] [expr {$yvdd1 - 0.3}]
    # Mfb: gate (both straps, on the tank bus below), drains up to vdd_tank, sources down to sfb
    set xa [lindex $G(mfb,top) 0 2]; set xb [lindex $G(mfb,top) end 3]
    strap mfb top 0.45 [expr {$xa - 1.6}]; strap mfb bot 0.45 [expr {$xa - 1.6}]
    m1 [expr {$xa - 1.6}] [expr {$tb1 - 0.2}] [expr {$xa - 1.0}] [expr {[lindex $G(mfb,top) 0 1] + 0.115}]
    set ysfb0 [expr {$F + $VSS_BUS + 0.4}]
    set ysfb1 [expr {$ysfb0 + $SINK_BUS}]
    foreach st $G(mfb,strips) {
        lassign $st xs sy0 sy1 k
        set i [lsearch -exact $G(mfb,strips) $st]
        if {$k == 0} {
            strip_m2 mfb $i [expr {$yvdd0 + 0.3}] 0.4
            via v2 [expr {$xs - 0.14}] [expr {$yvdd0 + 0.3}] [expr {$xs + 0.14}] [expr {$yvdd1 - 0.3}] 0 0.06
        } else {
            via v1 [expr {$xs - 0.13}] $sy0 [expr {$xs + 0.13}] $sy1 0 0.06
            via v2 [expr {$xs - 0.14}] $sy0 [expr {$xs + 0.14}] $sy1 0 0.06
            m3 [expr {$xs - 0.18}] [expr {$ysfb0 + 0.3}] [expr {$xs + 0.18}] [expr {$sy1 + 0.06}]
        }
    }
    stack [expr {$xa - 1.3}] [expr {$tb1 + 0.1}] m1 m4 0.26 0.26
    # the stage ring's top side goes on as a p-tap strip under Mfb (latch-up: its n-diffusion
    # within 15 um of a tap), under the tank bus
    set xt1 [lindex [bbox mfb] 2]
    foreach layer {psubdiff locali metal1} {rect $layer [expr {$ix1 - 0.6}] [expr {$iy1 - 0.6}] $xt1 $iy1}
    foreach layer {psubdiffcont mcon} {rect $layer [expr {$ix1 - 0.3}] [expr {$iy1 - 0.385}] [expr {$xt1 - 0.3}] [expr {$iy1 - 0.215}]}
    # Rq: tank below, vdd_tank above
    lassign [res_end rq 0] x y
    stack $x [expr {$y}] m1 m4 0.26 0.26
    m4 [expr {$x - 0.4}] [expr {$tb1 - 0.3}] [expr {$x + 0.4}] $y
    lassign [res_end rq 1] x y
    m1 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$yvdd0 + 0.6}]
    stack $x [expr {$yvdd0 + 0.5}] m1 m3
    # ---- vss of the blocks: Msw's ring to the decap's ring, Cvcas's plate to the decap's sheet
    lassign $SW(box) mx0 my0 mx1 my1
    lassign $DC(ring) rx0 ry0 rx1 ry1
    m1 [expr {$mx1 - 0.6}] [expr {$my0}] [expr {$rx0 + 0.6}] [expr {$my0 + 0.6}]
    # ---- Csw's bottom plate (sd) down to Msw's sd pad; Rsd from sd (up in metal2) to vdd_tank
    lassign $G(csw,bx) bxa bxb
    set xsd [expr {($bxa + $bxb) / 2.0}]
    m3 [expr {$SW(sdx) - 0.4}] [expr {$SW(sdy) - 1.4}] [expr {$SW(sdx) + 0.4}] [expr {$my1 + 0.3}]
    m3 [expr {min($SW(sdx), $xsd) - 0.4}] [expr {$my1 - 0.5}] [expr {max($SW(sdx), $xsd) + 0.4}] [expr {[lindex $G(csw,m3) 1] + 0.6}]
    # Rsd: RSD_SEGS straight pieces of L/RSD_SEGS in series (no bends: LVS measures a bend's
    # length otherwise than the generator draws it), joined end to end by metal1
    set rsdp [res_params Rsd l [format %.3f [expr {double([dict get $S(Rsd) l]) / $RSD_SEGS}]] nx $RSD_SEGS]
    res rsd [hp_gen [dict get $S(Rsd) w]] $rsdp [expr {max($xsd + 3.0, [lindex [bbox mfb] 2] + 2.0)}] [expr {$ysfb1 + 1.5}]
    set n [llength $G(rsd,ends)]
    set bots [lsort -real -index 0 [lrange $G(rsd,ends) 0 [expr {$n / 2 - 1}]]]
    set tops [lsort -real -index 0 [lrange $G(rsd,ends) [expr {$n / 2}] end]]
    set ie 0
    foreach e [concat $bots $tops] {set idx([lindex $e 0],[lindex $e 1]) $ie; incr ie}
    set G(rsd,ends) [concat $bots $tops]
    set segs [expr {$n / 2}]
    for {set k 0} {$k < $segs - 1} {incr k} {
        # top of k to top of k+1 for even k, bottom to bottom for odd k
        set off [expr {$k % 2 == 0 ? $segs : 0}]
        lassign [res_end rsd [expr {$off + $k}]] - - a1 b1 c1 d1
        lassign [res_end rsd [expr {$off + $k + 1}]] - - a2 b2 c2 d2
        if {$k % 2 == 0} {m1 $a1 [expr {$d1 - 0.3}] $c2 $d1} else {m1 $a1 $b1 $c2 [expr {$b1 + 0.3}]}
    }
    set CORE(rsd_x) $xsd
    lassign [res_end rsd 0] x y
    stack $x $y m1 m2 0.26 0.26
    m2 [expr {$x - 0.15}] [expr {$y}] [expr {$x + 0.15}] [expr {$ysfb0 - 0.8}]
    m2 [expr {$xsd - 0.3}] [expr {$ysfb0 - 1.1}] [expr {$x + 0.15}] [expr {$ysfb0 - 0.5}]
    m2 [expr {$xsd - 0.3}] [expr {[lindex $G(csw,m3) 3] - 1.0}] [expr {$xsd + 0.3}] [expr {$ysfb0 - 0.5}]
    stack $xsd [expr {[lindex $G(csw,m3) 3] - 0.8}] m2 m3
    # the free end: the last piece's top (odd count) or bottom (even count)
    set last [expr {$segs % 2 ? $n - 1 : $segs - 1}]
    lassign [res_end rsd $last] x y
    m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$yvdd0 + 0.6}]
    stack $x [expr {$yvdd0 + 0.5}] m1 m3
    # ---- the sinks in the lower row, right of the tank port
    set xsk [expr {max([lindex [bbox mfb] 2] + 3.0, [lindex [bbox rsd] 2] + 3.0, $xcsw + 4.0)}]
    draw_sinks $xsk [expr {$ysfb1 + 0.45}]
    # the sfb bus from Mfb to the sinks (metal3, in the lower row)
    m3 [expr {[lindex [bbox mfb] 0]}] $ysfb0 [lindex $SK(sfb) 2] $ysfb1
    # sinks' vss bus (its ring's top) down to the foot bus beside the block
    lassign $SK(vss) vx0 vy0 vx1 vy1
    m3 [expr {$vx1 + 0.5}] [expr {$F + 1.0}] [expr {$vx1 + 1.7}] $vy1
    m3 [expr {$vx1 - 0.2}] $vy0 [expr {$vx1 + 1.7}] $vy1
    # enables and Msref's gate (lna_feedback's vdd, the core's vdd_tank) up to the top edge in metal2
    foreach t $SK(sws) {
        lassign $t nm sw en
        # the gate line rises from the strap's end, left of the switch
        lassign $SK(gate,$nm) xe gy
        via v1 [expr {$xe - 0.13}] [expr {$gy - 0.05}] [expr {$xe + 0.13}] [expr {$gy + 0.21}] 0.06 0
        if {$en eq "vdd"} {
            m2 [expr {$xe - 0.15}] $gy [expr {$xe + 0.15}] [expr {$yvdd0 + 0.6}]
            via v2 [expr {$xe - 0.14}] [expr {$yvdd0 + 0.2}] [expr {$xe + 0.14}] [expr {$yvdd0 + 0.6}] 0 0.06
        } else {
            m2 [expr {$xe - 0.15}] $gy [expr {$xe + 0.15}] $yvdd1
            lappend EN($en) $xe
        }
    }
    # en_t1 drives two switches: one port on the first, the second joined under the vdd_tank bus
    set CORE(en) [array get EN]
    # ---- i_fb: the reference's drain down to a metal4 line in the gap between the bands, which
    # Cg's top plates reach and which ends at the right edge as the port
    set yif [expr {$ytopb + 1.2}]
    m2 [expr {$SK(ifb_x) - 0.13}] [expr {$yif - 0.3}] [expr {$SK(ifb_x) + 0.13}] [lindex $SK(ifb) 1]
    stack $SK(ifb_x) $yif m2 m4
    lassign $DC(ifb) xcg ycg
    m4 [expr {$xcg - 0.26}] [expr {$ycg - 0.5}] [expr {$xcg + 0.26}] [expr {$yif + 0.4}]
    m4 [expr {min($xcg, $SK(ifb_x)) - 0.4}] [expr {$yif - 0.4}] $xR [expr {$yif + 0.4}]
    # ---- sw: Msw's metal3 feed down the third column's left side, in metal2, to the bottom edge
    lassign $SW(sw) swx swy
    stack [expr {$swx + 0.4}] [expr {$swy}] m2 m3
    m2 [expr {$swx + 0.25}] 0 [expr {$swx + 0.55}] $swy
    set CORE(sw) [list [expr {$swx + 0.25}] [expr {$swx + 0.55}]]
    # ---- Rf in the gap column: rfc (low end) to Cc's bottom plates; sfb (high end) up through the
    # gap between the bands, right past the input stage, to the sfb bus
    res rf [hp_gen [dict get $S(Rf) w]] [res_params Rf] [expr {$xg0 + 2.4}] [expr {$ytopb - $rfh - 1.0}]
    lassign [res_end rf 0] x y
    # on the 5 nm grid: a stack centred off it snaps its vias to 0.255 um, which holds no cut
    set x [snap5 $x]; set y [snap5 $y]
    stack $x $y m1 m4 0.26 0.26
    lassign $CP(rfc) ra rb
    # Cc's bottom-plate strip (metal4 down its right edge) up to the bar, where Cc's column is
    # shorter than Cin's (one unit)
    if {[lindex $G(cc,y) 1] < $y + 0.4} {bot_stub cc [expr {$y + 0.4}]}
    # and its top-plate stubs (g1) joined to the plate itself, which sits further inside the
    # cell's outline than a 30 um unit's does
    lassign [bbox_of $G(cc,plates)] - py0 - py1
    lassign $G(cc,y) cy0 cy1
    set xcc [lindex $G(cc,units) 0 0]
    m4 [expr {$xcc - 0.26}] [expr {$py1 - 0.3}] [expr {$xcc + 0.26}] [expr {$cy1 - 0.2}]
    m4 [expr {$xcc - 0.26}] [expr {$cy0 + 0.2}] [expr {$xcc + 0.26}] [expr {$py0 + 0.3}]
    m4 $ra [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    lassign [res_end rf 1] x y
    set x [snap5 $x]; set y [snap5 $y]
    stack $x $y m1 m2 0.26 0.26
    set yj [expr {$ytopb + 0.6}]
    set xj [expr {$ix1 + 1.0}]
    m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yj + 0.15}]
    m2 [expr {$x - 0.15}] [expr {$yj - 0.15}] [expr {$xj + 0.15}] [expr {$yj + 0.15}]
    m2 [expr {$xj - 0.15}] [expr {$yj - 0.15}] [expr {$xj + 0.15}] [expr {$ysfb0 + 0.4}]
    via v2 [expr {$xj - 0.14}] [expr {$ysfb0 + 0.3}] [expr {$xj + 0.14}] [expr {$ysfb1 - 0.3}] 0 0.06
    m3 [expr {$xj - 0.5}] $ysfb0 [expr {[lindex [bbox mfb] 0] + 0.5}] $ysfb1
    # ---- Cvcas in the top band's left (mirrored: its top plate faces the stage), vcas from M2's
    # strap out of the stage's left side, the port above it; its bottom plate to the stage's ring
    set yvc [expr {$IN(vcas_y) - 0.16}]
    set vxl $IN(vcas_l)
    mim_col cvcas [dict get $S(Cvcas) w] [dict get $S(Cvcas) l] [dict get $S(Cvcas) m] 1.0 [expr {$F + 1.0}] h
    lassign $G(cvcas,m3) ca cb cc cd
    set xvc [expr {$cc + 2.5}]
    via v1 [expr {$vxl + 0.1}] [expr {$yvc - 0.13}] [expr {$vxl + 0.36}] [expr {$yvc + 0.13}] 0.06 0
    m2 $xvc [expr {$yvc - 0.19}] [expr {$vxl + 0.42}] [expr {$yvc + 0.19}]
    stack $xvc $yvc m2 m4
    m4 [expr {$cc - 1.0}] [expr {$yvc - 0.5}] $xvc [expr {$yvc + 0.5}]
    m2 [expr {$xvc - 0.15}] $yvc [expr {$xvc + 0.15}] $yvdd1
    set CORE(vcas) [list [expr {$xvc - 0.15}] [expr {$xvc + 0.15}]]
    set ybr [expr {$yvc + 2.0}]
    m3 [expr {$cc - 0.5}] $ybr [expr {$ix0 + 0.3}] [expr {$ybr + 1.0}]
    stack [expr {$ix0 + 0.3}] [expr {$ybr + 0.5}] m1 m3 0.26 0.26
    # ---- g1: the bar over Cin | Cc to the left edge and on to Rb; Rb from g1 to i_g1 left of the stage
    lassign $CP(g1) gx gy0 gy1
    set gRb [make [hp_gen [dict get $S(Rb) w]] [res_params Rb]]
    lassign [size_of $gRb] rbw rbh
    res rb [hp_gen [dict get $S(Rb) w]] [res_params Rb] [expr {$ix0 - 4.2}] [expr {$F + 1.0}]
    lassign [res_end rb 0] x y
    m4 0 $gy0 [expr {$x + 0.4}] $gy1
    stack $x $y m1 m4 0.26 0.26
    m4 [expr {$x - 0.4}] $gy0 [expr {$x + 0.4}] $y
    # g1's port beside g1m's, where the top level's Rg1 joins them
    set CORE(g1) [list [expr {$x - 0.4}] [expr {$y - 1.2}] [expr {$x + 0.4}] [expr {$y - 0.7}]]
    lassign [res_end rb 1] x y a b c d
    set xi [expr {$c + 0.8}]
    m1 $a $b [expr {$xi + 0.23}] $d
    stack $xi $y m1 m2 0.26 0.26
    lassign $IN(ig1) igx igy
    m2 [expr {$xi - 0.15}] [expr {$igy - 0.15}] [expr {$xi + 0.15}] $y
    m2 0 [expr {$igy - 0.15}] [expr {$igx + 0.13}] [expr {$igy + 0.15}]
    set CORE(ig1) [list $igy]
    # ---- g1m: the stage's g1m line out of its left side, beside g1's end (the top level's Rg1)
    lassign $IN(g1m) gmx gmb gmt
    m3 [expr {$ix0 - 1.5}] [expr {$gmb - 0.3}] [expr {$gmx + 1.2}] [expr {$gmt + 0.3}]
    set CORE(g1m) [list [expr {$ix0 - 1.5}] [expr {$gmb - 0.3}] [expr {$gmb + 0.9}]]
    # ---- Rdec at the right end, between the foot bus and the top bus: its inner ends (each
    # unit's bottom) are vdd_tank, its outer ends (each unit's top) the core's vdd. The whole DC
    # of the core (M1 and the follower) comes in at the vdd port and goes through Rdec to the bus.
    set gRd [make sky130_fd_pr__res_generic_po [list w [dict get $S(Rdec) w] l [dict get $S(Rdec) l] m [dict get $S(Rdec) m] guard 0]]
    lassign [size_of $gRd] rdw rdh
    res rdec sky130_fd_pr__res_generic_po [list w [dict get $S(Rdec) w] l [dict get $S(Rdec) l] m [dict get $S(Rdec) m] guard 0] \
        [expr {$xR - $VDD_IN - 0.6 - $rdw}] [expr {$F + $VSS_BUS + 1.0}]
    set ends $G(rdec,ends)
    set n [llength $ends]
    lassign [bbox rdec] ra rb rc rd
    # the vdd bar: metal1 to metal4 along the right edge, VDD_IN wide, over the outer ends' height
    set xb0 [expr {$xR - $VDD_IN}]
    set yb0 [lindex $ends 1 1]; set yb1 [lindex $ends end 3]
    if {$yb1 > $yvdd0 - 0.4} {error "draw_core: Rdec's top end reaches the top bus"}
    # the vdd_tank plate: metal3 + metal4 from the sinks' vss riser to over Rdec (0.3 short of the
    # vdd bar), from 0.4 over the foot bus up into the top bus
    set xp0 [expr {[lindex $SK(vss) 2] + 1.7 + 1.0}]
    set xp1 [expr {$xb0 - 0.3}]
    set yp0 [expr {$F + $VSS_BUS + 0.4}]
    m3 $xp0 $yp0 $xp1 $yvdd1
    m4 $xp0 $yp0 $xp1 $yvdd1
    via v3 [expr {$xp0 + 0.3}] [expr {$yp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$yvdd1 - 0.3}]
    # the top bus widened down to the sinks' ring (metal3 + metal4) from Rq to the plate: the
    # coil's RF return runs along it, some 100 um from its port to the plate; Rq's body and Mfb's
    # gate (tank) stay 2 um or more below it
    set yw0 [expr {max([lindex $SK(vss) 3], [lindex [bbox rsd] 3], [lindex [bbox mfb] 3] + 2.0) + 0.5}]
    set xw0 [expr {[lindex [bbox rq] 2] + 1.0}]
    m3 $xw0 $yw0 $xp0 $yvdd1
    m4 $xw0 $yw0 $xp0 $yvdd1
    via v3 [expr {$xw0 + 0.3}] [expr {$yw0 + 0.3}] [expr {$xp0 - 0.3}] [expr {$yvdd1 - 0.3}]
    # every end's contact row gets via1 and metal2 (2 um of metal1 + metal2: 11 mA at 2.8 mA/um,
    # a unit's end 7.9 mA at 3 x); the inner ends go straight up to the plate (via2), the outer
    # ends right to the bar in metal1 + metal2, under the plate's edge
    for {set i 0} {$i < $n} {incr i} {
        lassign [res_end rdec $i] x y a b c d
        via v1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        if {$i % 2 == 0} {
            via v2 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        } else {
            m1 [expr {$c - 0.2}] $b $xR $d
            m2 [expr {$c - 0.2}] [expr {$b + 0.04}] $xR [expr {$d - 0.04}]
        }
    }
    m1 $xb0 $yb0 $xR $yb1
    m2 $xb0 $yb0 $xR $yb1
    foreach k {v1 v2 v3} {via $k [expr {$xb0 + 0.2}] [expr {$yb0 + 0.2}] [expr {$xR - 0.2}] [expr {$yb1 - 0.2}] 0.1 0.1}
    set CORE(vdd) [list $xR [expr {($yb0 + $yb1) / 2.0}]]
    # the link to the decoupling (the coil's RF return): a metal2 sheet from under the plate's
    # foot, under the foot bus and the i_fb line, down to the top plates' metal4 bar, joined to
    # the plate by a via2 row and to the bar by via2 + via3 along the bar (clear of the vss riser
    # from the sheet of bottom plates), and at the right end to the gates' metal2 riser
    lassign $DC(bar) bx0 by0 bx1 by1
    lassign $DC(sheet) - - sx1
    set ysh1 [expr {$yp0 + 1.6}]
    if {$ysh1 > $yb0 - 0.5} {error "draw_core: the decoupling's link reaches Rdec's outer end"}
    m2 $xp0 $by0 $xR $ysh1
    via v2 [expr {$xp0 + 0.3}] [expr {$yp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$ysh1 - 0.3}]
    foreach {la lb} [list [expr {max($xp0, $bx0) + 0.3}] [expr {$sx1 - 6.0 - 0.6}] [expr {$sx1 + 0.6}] [expr {$bx1 - 0.3}]] {
        if {$lb - $la < 1.0} continue
        via v2 $la [expr {$by0 + 0.2}] $lb [expr {$by1 - 0.2}]
        via v3 $la [expr {$by0 + 0.2}] $lb [expr {$by1 - 0.2}]
    }
    set CORE(right) $xR
    set CORE(yif) $yif
    # the floorplan, in the log
    foreach {what b} [list "Cin | Cc" $CP(box) "input stage" $IN(box) "Csw" [bbox csw] "Msw ring" $SW(box) \
        "decoupling" $DC(box) "sinks ring" $SK(box) "Cvcas" [bbox cvcas] "Rf" [bbox rf] "Rq" [bbox rq] \
        "Mfb" [bbox mfb] "Rsd" [bbox rsd] "Rdec" [bbox rdec] "Rb" [bbox rb]] {
        lassign $b a c d e
        puts [format "lna_core.tcl: %-12s x %7.2f .. %7.2f  y %7.2f .. %7.2f  (%.1f x %.1f um)" $what $a $d $c $e [expr {$d - $a}] [expr {$e - $c}]]
    }
    puts [format "lna_core.tcl: the core      x 0 .. %.2f  y 0 .. %.2f" $xR $yvdd1]
    set CORE(bus) [list $yvdd0 $yvdd1 $xtp]
}
proc draw_ports {} {
    global CORE G CP IN TANK_BUS
    set top $CORE(top)
    lassign $CP(rfin) a b
    label_port rfin metal4 $a [expr {[lindex $G(cin,y) 0] + 1}] $b [expr {[lindex $G(cin,y) 0] + 3}] [pn rfin]
    label_port g1 metal4 {*}$CORE(g1) [pn g1]
    lassign $CORE(g1m) gmx gmb gmt
    label_port g1m metal3 $gmx $gmb [expr {$gmx + 0.5}] $gmt [pn g1m]
    lassign $CORE(bus) yv0 yv1 xtp
    label_port tank metal4 $xtp [expr {$top - 0.5}] [expr {$xtp + $TANK_BUS}] $top [pn tank]
    lassign $CORE(vcas) a b
    label_port vcas metal2 $a [expr {$top - 0.5}] $b $top [pn vcas]
    label_port i_g1 metal2 0 [expr {[lindex $CORE(ig1) 0] - 0.15}] 0.5 [expr {[lindex $CORE(ig1) 0] + 0.15}] [pn i_g1]
    label_port i_fb metal4 [expr {$CORE(right) - 0.5}] [expr {$CORE(yif) - 0.4}] $CORE(right) [expr {$CORE(yif) + 0.4}] [pn i_fb]
    array set EN $CORE(en)
    foreach en {en_b0 en_b1 en_t0 en_t1} {
        set xs $EN($en)
        set x [lindex $xs 0]
        label_port $en metal2 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top [pn $en]
        if {[llength $xs] > 1} {
            # the second switch of the same enable: joined under the vdd_tank bus in metal1
            set x2 [lindex $xs end]
            set yj [expr {$yv0 - 0.8}]
            foreach xx $xs {stack $xx $yj m1 m2 0.26 0.26}
            m1 [expr {$x - 0.2}] [expr {$yj - 0.2}] [expr {$x2 + 0.2}] [expr {$yj + 0.2}]
        }
    }
    lassign $CORE(sw) a b
    label_port sw metal2 $a 0 $b 0.5 [pn sw]
    label_port vdd_tank metal3 [expr {$xtp + $TANK_BUS + 1.0}] [expr {$top - 0.5}] [expr {$xtp + $TANK_BUS + 3.0}] $top [pn vdd_tank]
    lassign $CORE(vdd) xv yv
    label_port vdd metal3 [expr {$xv - 0.5}] [expr {$yv - 1.0}] $xv [expr {$yv + 1.0}] [pn vdd]
    label_port vss metal3 [lindex $IN(box) 0] $CORE(F) [expr {[lindex $IN(box) 0] + 0.5}] [expr {$CORE(F) + 2.0}] [pn vss]
}
# ----------------------------------------------------------------------------------------------
# Main: check the table, draw, save lna_core.mag and write lna_core.gds (in the working folder)
# ----------------------------------------------------------------------------------------------
if {![info exists PART]} {set PART all}
check_sizes
drc off
snap internal
load $TOP
if {$PART eq "all"} {draw_core; draw_ports}
if {$PART eq "input"} {draw_input 0 0}
if {$PART in {decap}} {
    draw_decap 0 0
    lassign $DC(box) x0 y0
    box_um $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.8}]; label vdd_tank c metal4
    lassign $DC(ring) x0 y0
    box_um $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}]; label vss c metal1
    lassign $DC(ifb) x y
    box_um [expr {$x - 0.26}] [expr {$y - 0.5}] [expr {$x + 0.26}] $y; label i_fb c metal4
}
if {$PART in {caps}} {draw_caps 0 0}
if {$PART eq "input"} {
    # test labels for the block alone
    lassign $IN(box) x0 y0 x1 y1
    box_um $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}]; label vss c metal1
    lassign $IN(tank) t0 t1
    box_um $x0 $t0 [expr {$x0 + 0.5}] $t1; label tank c metal4
    lassign $IN(g1m) gx gb gt
    box_um $gx $gb [expr {$gx + 0.5}] [expr {$gb + 0.3}]; label g1m c metal3
    lassign $IN(ig1) ix iy
    box_um [expr {$ix - 0.13}] $iy [expr {$ix + 0.13}] [expr {$iy + 0.3}]; label i_g1 c metal2
    box_um $IN(vcas_x) [expr {$IN(vcas_y) - 0.1}] [expr {$IN(vcas_x) + 0.2}] [expr {$IN(vcas_y) + 0.1}]; label vcas c metal1
}
select top cell
save $TOP
writeall force
gds write $TOP.gds
puts "lna_core.tcl: wrote $TOP.mag and $TOP.gds"
quit -noprompt
