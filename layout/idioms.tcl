# idioms.tcl: the painting idioms that every layout script of piano-tank sources (architecture:
# Beyond the specification, the rest of the amplifier drawn). It draws nothing by itself: it
# defines procedures, which a block's script calls to draw its floorplan and wiring.
#
#   the size table against the netlists   spice_devices, check_sizes (a block's SIZES table)
#   painting in um on the 5 nm grid        snap5, u, box_um, rect, m1-m4, grow, via, stack, label_port
#   kit devices                            make (the kit's generator, its geometry read back), place,
#                                          size_of, bbox, strip, nstrips, mos_local, nmos, pmos
#   wiring                                 strip_m2, strap, tap_ring (p-tap), ntap_ring (n-tap in nwell)
#   MIM columns and resistors              mim_col, top_stub, bot_stub, res, res_end, res_params, hp_gen
#   matching                               interleave (names spread evenly along a row)
#
# A script sets ROOT (the project's root) and TOP (its cell) before it sources this file, and
# keeps its geometry in the arrays G (placed instances) and GEO (generated cells).
# ----------------------------------------------------------------------------------------------
# The table against the netlists
# ----------------------------------------------------------------------------------------------
proc spice_devices {file} {
    # instance -> {model W L nf m} from an xschem netlist (continuation lines joined)
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s} $line -> inst]} continue
        regexp {sky130_fd_pr__(\S+)} $line -> model
        set p [dict create W 0 L 0 nf 1 m 1]
        foreach {- k v} [regexp -all -inline {\m(W|L|nf|m|MF)=([0-9.e+-]+)} $line] {
            if {$k eq "MF"} continue
            dict set p $k $v
        }
        dict set out $inst [list $model [dict get $p W] [dict get $p L] [dict get $p nf] [dict get $p m]]
    }
    return $out
}
proc check_sizes {} {
    global SIZES S ROOT
    set bad {}
    foreach {block inst model W L nf m} $SIZES {
        if {![info exists nl($block)]} {set nl($block) [spice_devices $ROOT/design/$block.spice]}
        if {![dict exists $nl($block) $inst]} {lappend bad "$block $inst: not in the netlist"; continue}
        lassign [dict get $nl($block) $inst] nmodel nW nL nnf nm
        if {$nmodel ne $model || abs($nW - $W) > 1e-6 || abs($nL - $L) > 1e-6 || $nnf != $nf || $nm != $m} {
            lappend bad "$block $inst: netlist $nmodel W=$nW L=$nL nf=$nnf m=$nm, table $model W=$W L=$L nf=$nf m=$m"
        }
        set S([string range $inst 1 end]) [dict create model $model w $W l $L nf $nf m $m wf [expr {double($W) / $nf}]]
    }
    foreach block [array names nl] {
        foreach inst [dict keys $nl($block)] {
            if {[lsearch -exact $SIZES $inst] < 0} {lappend bad "$block $inst: in the netlist, not in the table"}
        }
    }
    if {[llength $bad]} {error "$::TOP: sizes differ from the netlists:\n  [join $bad "\n  "]"}
}
# ----------------------------------------------------------------------------------------------
# Painting in um (snapped to the 5 nm grid)
# ----------------------------------------------------------------------------------------------
proc snap5 {v} {expr {round($v * 200.0) / 200.0}}
proc u {v} {return "[format %.3f [snap5 $v]]um"}
proc box_um {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [u $x0] [u $y0] [u $x1] [u $y1]
}
proc rect {layer x0 y0 x1 y1} {box_um $x0 $y0 $x1 $y1; paint $layer}
proc m1 {args} {rect metal1 {*}$args}
proc m2 {args} {rect metal2 {*}$args}
proc m3 {args} {rect metal3 {*}$args}
proc m4 {args} {rect metal4 {*}$args}
proc grow {x0 y0 x1 y1 dx dy} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}
# A via over a region; the metals below and above are grown so every surround rule holds.
# dx, dy: the growth of the metals in x and y (one pair of sides is enough for the directional
# rules), given so that dense rows of vias keep their spacing.
proc via {kind x0 y0 x1 y1 {dx 0.06} {dy 0.06}} {
    switch $kind {
        mcon {set lo locali;  set hi metal1; set c mcon; set min 0.17}
        v1   {set lo metal1;  set hi metal2; set c via1; set min 0.26}
        v2   {set lo metal2;  set hi metal3; set c via2; set min 0.28}
        v3   {set lo metal3;  set hi metal4; set c via3; set min 0.32}
    }
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    if {$x1 - $x0 < $min} {set c2 [expr {($x0 + $x1) / 2.0}]; set x0 [expr {$c2 - $min / 2}]; set x1 [expr {$c2 + $min / 2}]}
    if {$y1 - $y0 < $min} {set c2 [expr {($y0 + $y1) / 2.0}]; set y0 [expr {$c2 - $min / 2}]; set y1 [expr {$c2 + $min / 2}]}
    rect $lo {*}[grow $x0 $y0 $x1 $y1 $dx $dy]
    rect $hi {*}[grow $x0 $y0 $x1 $y1 $dx $dy]
    rect $c $x0 $y0 $x1 $y1
}
# A via stack centred on (x, y) from one metal to another, each landing large enough for the
# minimum-area rules; w, h: the size of the via regions.
proc stack {x y from to {w 0.4} {h 0.4}} {
    set order {m1 m2 m3 m4}
    set kinds {v1 v2 v3}
    set i [lsearch $order $from]; set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        set kind [lindex $kinds $k]
        set pw [expr {max($w, $kind eq "v3" ? 0.32 : ($kind eq "v2" ? 0.28 : 0.26))}]
        set ph [expr {max($h, $kind eq "v3" ? 0.32 : ($kind eq "v2" ? 0.28 : 0.26))}]
        via $kind [expr {$x - $pw/2}] [expr {$y - $ph/2}] [expr {$x + $pw/2}] [expr {$y + $ph/2}] 0.1 0.1
    }
    # minimum area on the middle metals (metal3 and metal4: 0.24 um2)
    foreach k [lrange $order [expr {$i + 1}] [expr {$j - 1}]] {
        if {$k in {m3 m4}} {rect [string map {m metal} $k] [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]}
    }
}
proc label_port {name layer x0 y0 x1 y1 n} {
    # a port: the label on its metal, in the top cell, numbered in the schematic's order
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $n
}

# ----------------------------------------------------------------------------------------------
# Kit devices: made by the kit's generator, placed with their origin at (x, y), their geometry
# read back from the generated cell (contacts of strips, gate pads, resistor ends, MIM units).
# ----------------------------------------------------------------------------------------------
proc parse_mag {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set scale 0.01
    set layer ""
    set r [dict create]
    foreach line $lines {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $layer [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return $r
}
proc bbox_of {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach q $rects {lassign $q a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]}
    list $x0 $y0 $x1 $y1
}
# make (or reuse) the generated cell of a kit device; its paint is read back from its .mag
proc make {gen params} {
    global MADE GEO
    set key [list $gen $params]
    if {[info exists MADE($key)]} {return $MADE($key)}
    set g [magic::gencell_makecell sky130::$gen {*}$params]
    load $g
    save $g
    load $::TOP
    set MADE($key) $g
    set GEO($g) [parse_mag $g.mag]
    set all {}
    foreach layer [dict keys $GEO($g)] {
        if {$layer ni {checkpaint properties}} {lappend all {*}[dict get $GEO($g) $layer]}
    }
    set GEO($g,bbox) [bbox_of $all]
    return $g
}
proc size_of {g} {lassign $::GEO($g,bbox) a b c d; list [expr {$c - $a}] [expr {$d - $b}]}
# place cell g as instance name with its bounding box's lower left at (x, y); orient "" or "h"
# (mirrored left to right); its geometry is kept in G(name,...) in the top cell's um
proc place {name g x y {orient ""}} {
    global G GEO
    lassign $GEO($g,bbox) a b c d
    set sx [expr {$orient eq "h" ? -1 : 1}]
    set ox [expr {$orient eq "h" ? $x + $c : $x - $a}]
    set oy [expr {$y - $b}]
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $g child 0 0 parent [u $ox] [u $oy]
    } else {
        getcell $g $orient child 0 0 parent [u $ox] [u $oy]
    }
    identify $name
    select clear
    set geo {}
    foreach layer [dict keys $GEO($g)] {
        set out {}
        foreach q [dict get $GEO($g) $layer] {lassign $q p0 q0 p1 q1
            set xa [expr {$sx * $p0 + $ox}]; set xb [expr {$sx * $p1 + $ox}]
            lappend out [list [expr {min($xa,$xb)}] [expr {$q0 + $oy}] [expr {max($xa,$xb)}] [expr {$q1 + $oy}]]}
        dict set geo $layer $out
    }
    set G($name,bbox) [list $x $y [expr {$x + $c - $a}] [expr {$y + $d - $b}]]
    set G($name,raw) $geo
    # MOS: strips (x centre, y0, y1 of the diffusion contact, in x order, and the kit's side:
    # 0 for the drain side of finger 0, alternating), gate pads above and below the strips.
    # An nfet's contacts are ndiffc, a pfet's pdiffc.
    set dc ""
    foreach layer {ndiffc pdiffc} {if {[dict exists $geo $layer]} {set dc $layer; break}}
    if {$dc ne ""} {
        set strips [lsort -real -index 0 [lmap q [dict get $geo $dc] {lassign $q p0 q0 p1 q1; list [expr {($p0 + $p1) / 2.0}] $q0 $q1}]]
        set par [expr {$sx < 0 ? ([llength $strips] - 1) % 2 : 0}]
        set i 0
        set G($name,strips) [lmap st $strips {set k [expr {($i + $par) % 2}]; incr i; list {*}$st $k}]
        set yc [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2.0}]
        set top {}; set bot {}
        if {[dict exists $geo polycont]} {
            foreach q [dict get $geo polycont] {lassign $q p0 q0 p1 q1
                set pad [list [expr {($p0 + $p1) / 2.0}] [expr {($q0 + $q1) / 2.0}] $p0 $p1]
                if {($q0 + $q1) / 2.0 > $yc} {lappend top $pad} else {lappend bot $pad}}
        }
        set G($name,top) [lsort -real -index 0 $top]
        set G($name,bot) [lsort -real -index 0 $bot]
        set G($name,yc) $yc
    }
    if {[dict exists $geo psubdiffcont]} {set G($name,ring) [bbox_of [dict get $geo psubdiffcont]]}
    if {[dict exists $geo nsubdiffcont]} {set G($name,ring) [bbox_of [dict get $geo nsubdiffcont]]}
    return $name
}
proc bbox {name} {return $::G($name,bbox)}
# strip x, bottom, top and kind (0: the kit's drain side, 1: source side) of strip i of device
proc strip {name i} {lindex $::G($name,strips) $i}
proc nstrips {name} {llength $::G($name,strips)}

# ----------------------------------------------------------------------------------------------
# Wiring idioms
# ----------------------------------------------------------------------------------------------
# metal2 over a strip (via1 along its contact), extended to y = to, w wide beyond the strip
# (the supply-current strips are widened for 3 times their typical current at 2.8 mA/um)
proc strip_m2 {name i to {w 0.26}} {
    lassign [strip $name $i] x y0 y1
    via v1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 0 0.06
    set h [expr {$w / 2.0}]
    if {$to < $y0} {
        m2 [expr {$x - 0.13}] [expr {$y0 - 0.06}] [expr {$x + 0.13}] $y1
        m2 [expr {$x - $h}] $to [expr {$x + $h}] [expr {$y0 - 0.06}]
    } else {
        m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y1 + 0.06}]
        m2 [expr {$x - $h}] [expr {$y1 + 0.06}] [expr {$x + $h}] $to
    }
}
# a metal1 strap over a row of gate pads (side top or bot), h: its height away from the device
proc strap {name side {h 0.5} {from ""} {to ""}} {
    set pads $::G($name,$side)
    if {![llength $pads]} return
    set yp [lindex $pads 0 1]
    set xa [lindex $pads 0 2]; set xb [lindex $pads end 3]
    if {$from ne ""} {set xa $from}
    if {$to ne ""} {set xb $to}
    if {$side eq "top"} {m1 $xa [expr {$yp - 0.115}] $xb [expr {$yp - 0.115 + $h}]} \
    else {m1 $xa [expr {$yp + 0.115 - $h}] $xb [expr {$yp + 0.115}]}
    return $yp
}
# p-tap ring (tap diffusion, licon, li, mcon, metal1) with outer box x0 y0 x1 y1, width w
proc tap_ring {x0 y0 x1 y1 {w 0.6} {m1w ""}} {
    if {$m1w eq ""} {set m1w $w}
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    # contacts: 0.17 cuts in the middle of each side, kept 0.3 from the corners' crossings
    set e [expr {($w - 0.17) / 2.0}]
    rect psubdiffcont [expr {$x0 + $w + 0.1}] [expr {$y0 + $e}] [expr {$x1 - $w - 0.1}] [expr {$y0 + $e + 0.17}]
    rect psubdiffcont [expr {$x0 + $w + 0.1}] [expr {$y1 - $e - 0.17}] [expr {$x1 - $w - 0.1}] [expr {$y1 - $e}]
    rect psubdiffcont [expr {$x0 + $e}] [expr {$y0 + $w + 0.1}] [expr {$x0 + $e + 0.17}] [expr {$y1 - $w - 0.1}]
    rect psubdiffcont [expr {$x1 - $e - 0.17}] [expr {$y0 + $w + 0.1}] [expr {$x1 - $e}] [expr {$y1 - $w - 0.1}]
    # mcon over li along each side, and metal1
    rect mcon [expr {$x0 + $w + 0.1}] [expr {$y0 + $e}] [expr {$x1 - $w - 0.1}] [expr {$y0 + $e + 0.17}]
    rect mcon [expr {$x0 + $w + 0.1}] [expr {$y1 - $e - 0.17}] [expr {$x1 - $w - 0.1}] [expr {$y1 - $e}]
    rect mcon [expr {$x0 + $e}] [expr {$y0 + $w + 0.1}] [expr {$x0 + $e + 0.17}] [expr {$y1 - $w - 0.1}]
    rect mcon [expr {$x1 - $e - 0.17}] [expr {$y0 + $w + 0.1}] [expr {$x1 - $e}] [expr {$y1 - $w - 0.1}]
    set m [expr {($m1w - $w) / 2.0}]
    m1 [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y0 + $w + $m}]
    m1 [expr {$x0 - $m}] [expr {$y1 - $w - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]
    m1 [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x0 + $w + $m}] [expr {$y1 + $m}]
    m1 [expr {$x1 - $w - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]
}
# n-tap ring (nwell, tap diffusion, licon, li, mcon, metal1) with outer box x0 y0 x1 y1, width w:
# tap_ring's shapes on n-type layers, and the nwell over the whole box grown by 0.18 (the tap's
# enclosure), which the pfets inside it share
proc ntap_ring {x0 y0 x1 y1 {w 0.6} {m1w ""}} {
    if {$m1w eq ""} {set m1w $w}
    rect nwell {*}[grow $x0 $y0 $x1 $y1 0.18 0.18]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect nsubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    set e [expr {($w - 0.17) / 2.0}]
    foreach layer {nsubdiffcont mcon} {
        rect $layer [expr {$x0 + $w + 0.1}] [expr {$y0 + $e}] [expr {$x1 - $w - 0.1}] [expr {$y0 + $e + 0.17}]
        rect $layer [expr {$x0 + $w + 0.1}] [expr {$y1 - $e - 0.17}] [expr {$x1 - $w - 0.1}] [expr {$y1 - $e}]
        rect $layer [expr {$x0 + $e}] [expr {$y0 + $w + 0.1}] [expr {$x0 + $e + 0.17}] [expr {$y1 - $w - 0.1}]
        rect $layer [expr {$x1 - $e - 0.17}] [expr {$y0 + $w + 0.1}] [expr {$x1 - $e}] [expr {$y1 - $w - 0.1}]
    }
    set m [expr {($m1w - $w) / 2.0}]
    m1 [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y0 + $w + $m}]
    m1 [expr {$x0 - $m}] [expr {$y1 - $w - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]
    m1 [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x0 + $w + $m}] [expr {$y1 + $m}]
    m1 [expr {$x1 - $w - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]
}

# local figures of a generated MOS cell, relative to its bounding box's lower left: the y of its
# bottom and top gate-pad centres and of its strips' contacts (y0, y1)
proc mos_local {g} {
    global GEO
    lassign $GEO($g,bbox) a b c d
    set dc [dict get $GEO($g) [expr {[dict exists $GEO($g) ndiffc] ? "ndiffc" : "pdiffc"}]]
    set y0 [expr {[lindex $dc 0 1] - $b}]; set y1 [expr {[lindex $dc 0 3] - $b}]
    set ym [expr {($y0 + $y1) / 2.0}]
    set top ""; set bot ""
    if {[dict exists $GEO($g) polycont]} {
        foreach q [dict get $GEO($g) polycont] {
            set yp [expr {([lindex $q 1] + [lindex $q 3]) / 2.0 - $b}]
            if {$yp > $ym} {set top $yp} else {set bot $yp}
        }
    }
    dict create y0 $y0 y1 $y1 top $top bot $bot
}
proc nmos {w l nf args} {
    # the kit's nfet_01v8 generator: w is the finger width. Short gates get every finger's poly
    # contacted at both ends (min_allc 0, with the pitch stretched to 0.55 um by min_effl 0.26).
    list w $w l $l nf $nf guard 0 min_allc 0 min_effl 0.26 {*}$args
}
proc pmos {w l nf args} {
    # the kit's pfet_01v8 generator's parameters, as nmos: the generator draws the nwell round
    # the device; the script ties it with an ntap_ring or a tap strip of its own
    list w $w l $l nf $nf guard 0 min_allc 0 min_effl 0.26 {*}$args
}
# ----------------------------------------------------------------------------------------------
# MIM capacitors: a column of equal units (the kit's array with top and bottom plates joined down
# the column). G(name,units): unit centres; G(name,plates): the top plates' metal4 (capm + 0.005);
# G(name,bx): x range of the bottom-plate contact strip (metal4 on via3, right of the units, left
# when mirrored); G(name,y): y range of the column's stubs (0.6 beyond the end units).
# ----------------------------------------------------------------------------------------------
proc mim_col {name w l ny x y {orient ""}} {
    global G
    set g [make sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny $ny]]
    place $name $g $x $y $orient
    set geo $G($name,raw)
    set G($name,units) [lsort -real -index 1 [lmap q [dict get $geo mimcapcontact] {lassign $q a b c d; list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]}]]
    set G($name,plates) [lmap q [dict get $geo mimcapcontact] {grow {*}$q 0.005 0.005}]
    set G($name,caps) [lmap q [dict get $geo mimcapcontact] {grow {*}$q 0.2 0.2}]
    lassign [bbox_of [dict get $geo via3]] a b c d
    set G($name,bx) [list [expr {$a - 0.02}] [expr {$c + 0.02}]]
    lassign [bbox $name] a b c d
    set G($name,y) [list $b $d]
    # the metal3 under the column (bottom plates, 0.2 round capm) and its outline
    lassign [bbox_of $G($name,caps)] a b c d
    set G($name,m3) [list [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]]
    return $name
}
# extend a column's top-plate stub (metal4 down its centre line) to y = to
proc top_stub {name to} {
    set xc [lindex $::G($name,units) 0 0]
    lassign $::G($name,y) y0 y1
    if {$to > $y1} {m4 [expr {$xc - 0.26}] [expr {$y1 - 0.3}] [expr {$xc + 0.26}] $to} \
    else {m4 [expr {$xc - 0.26}] $to [expr {$xc + 0.26}] [expr {$y0 + 0.3}]}
    return $xc
}
# extend a column's bottom-plate strip to y = to
proc bot_stub {name to} {
    lassign $::G($name,bx) xa xb
    lassign $::G($name,y) y0 y1
    if {$to > $y1} {m4 $xa [expr {$y1 - 0.3}] $xb $to} else {m4 $xa $to $xb [expr {$y0 + 0.3}]}
    return [expr {($xa + $xb) / 2.0}]
}
proc res_local {g} {
    # a res_high_po's ends (xpolycontact) or a generic poly resistor's (polycont), low end first
    global GEO
    lassign $GEO($g,bbox) a b c d
    if {[dict exists $GEO($g) xpolycontact]} {set q [dict get $GEO($g) xpolycontact]} \
    else {set q [dict get $GEO($g) polycont]}
    lsort -real -index 1 [lmap r $q {lassign $r p0 q0 p1 q1; list [expr {$p0 - $a}] [expr {$q0 - $b}] [expr {$p1 - $a}] [expr {$q1 - $b}]}]
}
# a resistor placed with its lower left at (x, y); G(name,ends): its two contact rects, low first
proc res {name gen params x y} {
    global G
    set g [make $gen $params]
    place $name $g $x $y
    set G($name,ends) [lmap r [res_local $g] {lassign $r a b c d; list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]}]
    return $name
}
# metal1 over a resistor end: the generator's own (li, mcon, metal1) where it drew them, else
# drawn here; returns the end's centre and the rect of its metal1
proc overlaps {q r} {
    lassign $q a b c d; lassign $r e f g h
    expr {$a < $g && $e < $c && $b < $h && $f < $d}
}
proc res_end {name i} {
    set end [lindex $::G($name,ends) $i]
    lassign $end a b c d
    set raw $::G($name,raw)
    set mine {}
    if {[dict exists $raw viali]} {
        foreach q [dict get $raw viali] {if {[overlaps $q $end]} {lappend mine $q}}
    }
    if {[llength $mine]} {
        # the generator's pad: its mcon and metal1 pieces that touch the end, grown to closure
        set pieces [concat [dict get $raw viali] [dict get $raw metal1]]
        set reach [grow {*}$end 0.01 0.01]
        for {set k 0} {$k < 8} {incr k} {
            set hit {}
            foreach q $pieces {if {[overlaps $q $reach]} {lappend hit $q}}
            set reach [grow {*}[bbox_of $hit] 0.01 0.01]
        }
        lassign [bbox_of $hit] a b c d
    } else {
        rect locali $a $b $c $d
        via mcon [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}] 0.06 0.06
        lassign [grow $a $b $c $d 0.01 0.01] a b c d
    }
    list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] $a $b $c $d
}
proc interleave {counts} {
    # a sequence of names with counts spread evenly (largest share still owed goes next)
    set total 0; foreach {nm c} $counts {incr total $c}
    set seq {}
    foreach {nm c} $counts {set done($nm) 0}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""; set bestv -1e9
        foreach {nm c} $counts {
            set v [expr {double($c) * $i / $total - $done($nm)}]
            if {$v > $bestv + 1e-9} {set best $nm; set bestv $v}
        }
        lappend seq $best; incr done($best)
    }
    return $seq
}
proc res_params {key args} {
    global S
    set w [dict get $S($key) w]
    return [list w $w l [dict get $S($key) l] guard 0 {*}$args]
}
proc hp_gen {w} {
    # the kit's res_high_po generator for a width
    return "sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]"
}
