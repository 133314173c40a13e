# lna_cmos: the tank's fixed MOS capacitance of piano-tank (architecture: Beyond the
# specification, the rest of the amplifier drawn), one Magic Tcl script. Run by `make
# build/layout/lna_cmos/lna_cmos.gds` (magic -dnull -noconsole in build/layout/lna_cmos/), which
# writes lna_cmos.mag and lna_cmos.gds there. Cmos's rows come from the kit's own generator
# (magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8); this script places them and draws the
# gate's contacts and straps, the vss wiring, the tap ring and the labels.
#
# Floorplan (x to the right, y up; um as drawn, make logs them): one array of 40 equal gates,
# ROWS rows of 10 fingers of 1.795 x 1 um, in one p-tap ring (vss, the substrate's tap):
#
#      ring ───────────────────────────────────────────────
#      │ ┃ ══════ strap 4 (row 3's top pads) ══════════ ┃ │
#      │ ┃  row 3: | | | | | | | | | |  ─ vss (metal2) ─ ┃ │
#      │ ┃ ══════ strap 3 (rows 2 and 3) ══════════════ ┃ │
#      │ ┃  row 2                                        ┃ │
#    cg ▶┃ ══════ strap 2 (rows 1 and 2) ══════════════ ┃ │
#      │ ┃  row 1                                        ┃ │
#      │ ┃ ══════ strap 1 (rows 0 and 1) ══════════════ ┃ │
#      │ ┃  row 0                                        ┃ │
#      │ ┃ ══════ strap 0 (row 0's bottom pads) ═══════ ┃ │
#      ring ─────────────────────────────────── vss ───────
#
# The gate (cg): every finger contacted at both ends (the generator's pad, two licons, and one more
# row of licons on a poly bar across the row's pads, CONTACT_ROWS), the pads of facing rows on one
# metal1 strap, the straps joined at both ends by metal1 verticals; the port on the left vertical
# at the middle strap. Sources, drains and body are vss: every diffusion strip has via1 onto a
# metal2 bus along its row's middle, which lands on the ring's sides. The cell carries no supply
# current, only the tank's RF current through Cmos (about 2 mA peak for 0.3 V of swing at 1.85 GHz).
# Ports: cg on metal1 (left vertical, middle strap), vss on the ring's metal1 (bottom left).
# The gate's resistance, which neither the kit's model nor the capacitance-only extraction holds,
# is Rpo in design/cmos_loss.spice; the script logs its pieces from the drawn geometry.

# ----------------------------------------------------------------------------------------------
# Sizes: one table, checked against design/lna_cmos.spice (check_sizes stops on a difference).
# ----------------------------------------------------------------------------------------------
set SIZES {
  lna_cmos     XCmos  nfet_01v8        71.8  1      40  1
}
# Layout choices (not in the schematic):
set ROWS         4    ;# rows of equal fingers: 4 x 10 keeps each gate strap 13 um long
set CONTACT_ROWS 2    ;# licon rows at each finger end: the generator's pad and one bar row
set RING         0.6  ;# um, the p-tap ring's width
set GAP          0.5  ;# um between the rows, the gate verticals and the ring
set VERT_W       1.2  ;# um of metal1 in each gate vertical
set OUTER_M1     0.7  ;# um of metal1 beyond the outer pad rows' centres (strap 0 and the top one)
set VSS_W        0.8  ;# um of metal2 in each row's vss bus

# the painting idioms (layout/idioms.tcl draws nothing by itself)
if {![info exists ROOT]} {set ROOT [file normalize [file join [file dirname [info script]] ..]]}
if {![info exists TOP]} {set TOP lna_cmos}
source [file join $ROOT layout idioms.tcl]

# the ports in the schematic's order (its .subckt line)
proc port_order {} {
    set f [open $::ROOT/design/lna_cmos.spice]; set text [read $f]; close $f
    regexp -line {^\.subckt\s+lna_cmos\s+(.*)$} $text -> ports
    return $ports
}
proc pn {name} {expr {[lsearch [port_order] $name] + 1}}

# ----------------------------------------------------------------------------------------------
# A gate strap over one or two rows of pads (pads: each row's centre y and the side it faces, +1
# for a row's top pads, -1 for its bottom ones), from x0 to x1 (the verticals' outer edges); the
# pads' poly is joined by a bar across the row, with one more row of licons and mcons 0.37 um
# further out than the generator's (0.20 um from its cuts: licon 0.17, mcon 0.19 apart) on the bar.
# gx0, gx1: the gates' outer edges. Returns the strap's metal1 y range.
# ----------------------------------------------------------------------------------------------
proc gate_strap {pads gx0 gx1 x0 x1 {outer 0}} {
    set py0 1e9; set py1 -1e9; set ly0 1e9; set ly1 -1e9; set my0 1e9; set my1 -1e9
    foreach {y d} $pads {
        foreach {a b} [list [expr {$y + $d * 0.135}] [expr {$y + $d * 0.535}]] {
            set py0 [expr {min($py0, $a, $b)}]; set py1 [expr {max($py1, $a, $b)}]}
        foreach {a b} [list [expr {$y + $d * 0.035}] [expr {$y + $d * 0.535}]] {
            set ly0 [expr {min($ly0, $a, $b)}]; set ly1 [expr {max($ly1, $a, $b)}]}
        set m [expr {$outer ? $::OUTER_M1 : 0.515}]
        foreach {a b} [list [expr {$y - $d * 0.115}] [expr {$y + $d * $m}]] {
            set my0 [expr {min($my0, $a, $b)}]; set my1 [expr {max($my1, $a, $b)}]}
    }
    if {$::CONTACT_ROWS > 1} {
        # poly and li first, then the contacts over them
        rect poly $gx0 $py0 $gx1 $py1
        rect locali $gx0 $ly0 $gx1 $ly1
        foreach {y d} $pads {
            set yc [expr {$y + $d * 0.37}]
            rect polycont [expr {$gx0 + 0.08}] [expr {$yc - 0.085}] [expr {$gx1 - 0.08}] [expr {$yc + 0.085}]
            rect viali [expr {$gx0 + 0.08}] [expr {$yc - 0.085}] [expr {$gx1 - 0.08}] [expr {$yc + 0.085}]
        }
    }
    m1 $x0 $my0 $x1 $my1
    return [list $my0 $my1]
}

# ----------------------------------------------------------------------------------------------
# Cmos: ROWS rows of equal fingers in one tap ring, the ring's lower left at (0, 0).
# ----------------------------------------------------------------------------------------------
proc draw_cmos {} {
    global S G CM ROWS RING GAP VERT_W OUTER_M1 VSS_W
    set nf [dict get $S(Cmos) nf]
    if {$nf % $ROWS} {error "Cmos: $nf fingers don't fill $ROWS equal rows"}
    set g [make sky130_fd_pr__nfet_01v8 [nmos [dict get $S(Cmos) wf] [dict get $S(Cmos) l] [expr {$nf / $ROWS}]]]
    lassign [size_of $g] rw rh
    set L [mos_local $g]
    # rows' pitch: the facing pad rows' bar contacts 0.20 apart
    set pitch [expr {[dict get $L top] - [dict get $L bot] + 2 * 0.455 + 0.20}]
    set xv0 [expr {$RING + $GAP}]
    set xr [expr {$xv0 + $VERT_W + $GAP}]
    set xv1 [expr {$xr + $rw + $GAP}]
    set X1 [expr {$xv1 + $VERT_W + $GAP + $RING}]
    # row 0's bottom pads: their strap's metal1 GAP above the ring
    set yb0 [expr {$RING + $GAP + $OUTER_M1}]
    for {set r 0} {$r < $ROWS} {incr r} {
        place row$r $g $xr [expr {$yb0 + $r * $pitch - [dict get $L bot]}]
    }
    set top [lindex $G(row[expr {$ROWS - 1}],top) 0 1]
    set Y1 [expr {$top + $OUTER_M1 + $GAP + $RING}]
    tap_ring 0 0 $X1 $Y1 $RING
    # the gates' outer edges (every row alike)
    lassign [bbox_of [dict get $G(row0,raw) nmos]] gx0 - gx1 -
    # the straps, bottom to top, then the verticals that join their ends
    set straps {}
    for {set s 0} {$s <= $ROWS} {incr s} {
        set pads {}
        if {$s > 0} {lappend pads [lindex $G(row[expr {$s - 1}],top) 0 1] 1}
        if {$s < $ROWS} {lappend pads [lindex $G(row$s,bot) 0 1] -1}
        lappend straps [gate_strap $pads $gx0 $gx1 $xv0 [expr {$xv1 + $VERT_W}] [expr {$s == 0 || $s == $ROWS}]]
    }
    set vy0 [lindex $straps 0 0]; set vy1 [lindex $straps end 1]
    m1 $xv0 $vy0 [expr {$xv0 + $VERT_W}] $vy1
    m1 $xv1 $vy0 [expr {$xv1 + $VERT_W}] $vy1
    # vss: via1 on every diffusion strip, a metal2 bus along each row's middle onto the ring's sides
    for {set r 0} {$r < $ROWS} {incr r} {
        set yc $G(row$r,yc)
        foreach st $G(row$r,strips) {
            set x [lindex $st 0]
            via v1 [expr {$x - 0.13}] [expr {$yc - 0.5}] [expr {$x + 0.13}] [expr {$yc + 0.5}] 0 0.06
        }
        m2 0.05 [expr {$yc - $VSS_W / 2}] [expr {$X1 - 0.05}] [expr {$yc + $VSS_W / 2}]
        foreach xs [list 0.17 [expr {$X1 - 0.43}]] {
            via v1 $xs [expr {$yc - $VSS_W / 2 + 0.06}] [expr {$xs + 0.26}] [expr {$yc + $VSS_W / 2 - 0.06}] 0 0.06
        }
    }
    set CM(box) [list 0 0 $X1 $Y1]
    set CM(straps) $straps
    set CM(vert) [list $xv0 [expr {$xv0 + $VERT_W}] $xv1 [expr {$xv1 + $VERT_W}] $vy0 $vy1]
    set CM(gates) [list $gx0 $gx1]
    set CM(row) [list $rw $rh $pitch]
}

# ----------------------------------------------------------------------------------------------
# Rpo: the gate's resistance from the drawn geometry (the kit's model has none, rgatemod = 0, and
# the extraction is capacitance only), with the kit's Magic extraction values that scripts/rg1.py
# uses: per finger, the poly fed at both ends (R/12, distributed), at each end the stem (poly from
# the diffusion's edge to the pad's cuts), the pad's licons beside the bar's (0.37 um of poly
# further out) and their mcons; then the straps and the left vertical, from the port at its middle (an upper bound: a nodal solve of
# the same network reads 0.233 ohm for the drawn straps and verticals). Logged with its parts.
# ----------------------------------------------------------------------------------------------
proc cuts {len {size 0.17} {pitch 0.34}} {expr {int(($len - $size) / $pitch + 1e-6) + 1}}
proc rpo_log {} {
    global S G CM ROWS CONTACT_ROWS VERT_W
    set RPOLY 48.2; set RLICON 152.0; set RMCON 9.3; set RM1 0.125
    set nf [dict get $S(Cmos) nf]; set w [dict get $S(Cmos) wf]; set l [dict get $S(Cmos) l]
    lassign $CM(gates) gx0 gx1
    lassign $CM(row) rw rh pitch
    set per_row [expr {$nf / $ROWS}]
    # the pad's cuts (the generator's contact, the gate's length less 0.08 a side)
    set npad [cuts [expr {$l - 0.16}]]
    set nbar [expr {double([cuts [expr {$gx1 - $gx0 - 0.16}]]) / $per_row}]
    set ypad [lindex $G(row0,top) 0 1]
    set ydiff [lindex [bbox_of [dict get $G(row0,raw) nmos]] 3]
    set r_poly [expr {$RPOLY * $w / $l / 12.0}]
    set r_stem [expr {$RPOLY * ($ypad - 0.085 - $ydiff) / $l}]
    set r_pad [expr {($RLICON + $RMCON) / $npad}]
    if {$CONTACT_ROWS > 1} {
        set r_bar [expr {($RLICON + $RMCON) / $nbar + $RPOLY * 0.37 / ($gx1 - $gx0) * $per_row}]
        set r_cut [expr {$r_pad * $r_bar / ($r_pad + $r_bar)}]
    } else {set r_cut $r_pad}
    set r_end [expr {$r_stem + $r_cut}]
    set r_finger [expr {$r_poly + $r_end / 2.0}]
    set r_fingers [expr {$r_finger / $nf}]
    # straps: in parallel, fed from the left vertical (the port's) alone, as an upper bound: the
    # lead from the vertical to the first gate carries the whole current, the gates' span a
    # uniform load (a third of its resistance); the left vertical carries the whole current from
    # the port at its middle (R/12 of the whole vertical)
    lassign $CM(vert) - xv - - vy0 vy1
    set g 0.0
    foreach st $CM(straps) {lassign $st a b; set g [expr {$g + ($b - $a) / $RM1}]}
    set r_straps [expr {(($gx0 - $xv) + ($gx1 - $gx0) / 3.0) / $g}]
    set r_vert [expr {$RM1 * ($vy1 - $vy0) / $VERT_W / 12.0}]
    set total [expr {$r_fingers + $r_straps + $r_vert}]
    puts [format "lna_cmos.tcl: Rpo %.3f ohm = fingers %.3f (a finger %.2f: poly %.2f, each end %.2f = stem %.2f + cuts %.2f, %d + %.2f licons) + straps %.3f + verticals %.3f" \
        $total $r_fingers $r_finger $r_poly $r_end $r_stem $r_cut $npad [expr {$CONTACT_ROWS > 1 ? $nbar : 0}] $r_straps $r_vert]
}

proc draw_ports {} {
    global CM RING
    lassign $CM(vert) xa xb - - - -
    lassign [lindex $CM(straps) [expr {[llength $CM(straps)] / 2}]] ya yb
    label_port cg metal1 $xa $ya $xb $yb [pn cg]
    label_port vss metal1 0 0 2.0 $RING [pn vss]
}

# ----------------------------------------------------------------------------------------------
# Main: check the table, draw, save lna_cmos.mag and write lna_cmos.gds (in the working folder)
# ----------------------------------------------------------------------------------------------
check_sizes
drc off
snap internal
load $TOP
draw_cmos
draw_ports
lassign $CM(box) - - X1 Y1
puts [format "lna_cmos.tcl: the cell x 0 .. %.2f  y 0 .. %.2f  (%.1f x %.1f um, %.0f um2); rows %d of %d fingers, %.2f x %.2f um, %.2f apart" \
    $X1 $Y1 $X1 $Y1 [expr {$X1 * $Y1}] $ROWS [expr {[dict get $S(Cmos) nf] / $ROWS}] {*}$CM(row)]
puts "lna_cmos.tcl: gate straps' metal1 y [join [lmap st $CM(straps) {format %.3f-%.3f {*}$st}] {, }]; verticals x [join [lmap v [lrange $CM(vert) 0 3] {format %.2f $v}] { }], gates x [join [lmap v $CM(gates) {format %.3f $v}] { - }]"
rpo_log
select top cell
save $TOP
writeall force
gds write $TOP.gds
puts "lna_cmos.tcl: wrote $TOP.mag and $TOP.gds"
quit -noprompt
