# kalvo_core: the drawn Kuijk core, on the kit's own device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc kalvo_core.tcl
# run in build/layout (make layout); writes kalvo_core.gds there.
#
# Resistors: every Ru is one res_high_po_1p41 unit (W 1.41 um, L 17 um) from the kit's generator,
# all in one row at the generator's own pitch. The row is symmetric about its centre: R1 and R2
# (R2a, trim segment, ladder, R3) hold mirrored slots, so they share one centroid; R3's units sit
# at the centre, two each side of the one-unit shunt string in the middle slot (R1's innermost
# units between them); a dummy at each end of the row, shorted to VSS, gives the outer units the
# same etch neighbours as the inner ones. The row has a substrate tap ring (VSS). Each unit end has
# a metal2 stub to a metal3 track, one track a net on each side of the row; a net with ends on both
# sides crosses the row in metal2 between two units.
# pnp: the kit's fixed W0p68L0p68 cell, 3x3 at abutting pitch below the row, Q1 in the middle and
# Q2 the eight around it (common centroid); their collector rings, 0.26 um apart when the cells
# abut (less than the 0.27 um tap spacing), are merged into one substrate ring; each base ring is
# joined to its collector ring (bases at VSS).
# The counts come from kalvo/core.toml, as for the schematic and the trim arithmetic.

set root [file dirname [file dirname [file normalize [info script]]]]
set fh [open $root/kalvo/core.toml]; set toml [read $fh]; close $fh
proc key {name} {
    global toml
    regexp -line "^$name\\s*=\\s*(\[^#\]+)" $toml -> v
    return [string map {\[ "" \] "" , " "} [string trim $v]]
}
set shunts [key seg_shunt_strings]
if {[key r2b_units] != 0 || [lindex $shunts 0] != 1} {error "the row is drawn for r2b = 0 and a one-unit shunt in the middle"}

# --- Geometry (um), as the generator draws a unit of length L ---
set ru_w [key ru_w_um]; set ru_l [key ru_l_um]
if {$ru_w != 1.41} {error "the row is drawn with res_high_po_1p41 units"}
set pitch 1.89        ;# the generator's own pitch for nx > 1 (0.48 um between bodies)
set lb [expr {($ru_l - 0.16) / 2}]    ;# half the drawn body (the generator's l_delta)
set yhead [expr {$lb + 2.16}]         ;# end of the poly head (xpc) from the row's centre line
set ypad0 [expr {$lb + 0.025}]        ;# metal1 end pad, from ... to
set ypad1 [expr {$lb + 2.13}]
set ring_in 0.50      ;# tap ring to poly, at least res_diff_spacing (0.48 um)
set ring_w 0.60
set tpitch 0.80       ;# metal3 tracks 0.40 wide, 0.40 apart
set vw 0.40           ;# via1 / via2 pads and metal2 stubs

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# --- Slots: which string each unit of the row belongs to ---
# A half (49 slots) holds half of each string; R1's units are spread evenly over it, R3 is
# innermost, then the trim segment's units interleaved, then R2a outermost.
proc spread {counts} {
    # interleave groups {name n ...} evenly: key (k + 0.5) / n
    set items {}
    foreach {g n} $counts { for {set k 0} {$k < $n} {incr k} { lappend items [list [expr {($k + 0.5) / $n}] $g] } }
    return [lmap it [lsort -real -index 0 $items] {lindex $it 1}]
}
# R1 may end in a half unit: two units in parallel from r1_p to A, as in the schematic.
set r1 [key r1_units]; set n1s [expr {int($r1)}]
if {$r1 != $n1s && $r1 != $n1s + 0.5} {error "r1_units = $r1: whole units or one half unit"}
set n1par [expr {$r1 != $n1s ? 2 : 0}]; set n1 [expr {$n1s + $n1par}]
set n2a [key r2a_units]; set n3 [key r3_units]; set nl [key ladder_units]
set ns2 [lindex $shunts 1]; set ns3 [lindex $shunts 2]
set half [expr {($n1 + $n2a + 1 + $ns2 + $ns3 + $nl + $n3 - 1) / 2}]
set left [concat [lrepeat [expr {$n3 / 2}] R3] \
              [spread [list RS3 [expr {$ns3 / 2}] RL [expr {$nl / 2}] RS2 [expr {$ns2 - $ns2 / 2}]]] \
              [lrepeat [expr {$n2a / 2}] R2A]]
set right [concat [lrepeat [expr {$n3 - $n3 / 2}] R3] \
              [spread [list RS3 [expr {$ns3 - $ns3 / 2}] RL [expr {$nl - $nl / 2}] RS2 [expr {$ns2 / 2}]]] \
              [lrepeat [expr {$n2a - $n2a / 2}] R2A]]
set nslot [expr {2 * $half + 3}]
set slot [lrepeat $nslot {}]
lset slot 0 RD; lset slot end RD; lset slot [expr {$half + 1}] RS1
foreach side {left right} {
    set r1at {}
    for {set j 0} {$j < $n1 / 2} {incr j} { lappend r1at [expr {int(($j + 0.5) * $half / ($n1 / 2))}] }
    set rest [set $side]
    # d counts from the centre outwards: d = 1 is next to the middle slot
    for {set d 1} {$d <= $half} {incr d} {
        set g [expr {($half - $d) in $r1at ? "R1" : [lindex $rest 0]}]
        if {$g ne "R1"} { set rest [lrange $rest 1 end] }
        lset slot [expr {$side eq "left" ? $half + 1 - $d : $half + 1 + $d}] $g
    }
}

# --- Strings: units in series order, the nets at their ends, and which side each end is on ---
proc slots_of {g} {
    global slot
    set s {}
    for {set i 0} {$i < [llength $slot]} {incr i} { if {[lindex $slot $i] eq $g} { lappend s $i } }
    return $s
}
# R1 and R2a run inwards on the left and inwards on the right, so that VREF is at the left end
# and A and T0 near the centre; the segment's strings and R3 run left to right.
proc inwards {g} {
    global half
    set s [slots_of $g]
    return [concat [lmap i $s {expr {$i <= $half ? $i : [continue]}}] [lreverse [lmap i $s {expr {$i > $half ? $i : [continue]}}]]]
}
proc taps {n} {
    for {set k 0} {$k <= $n} {incr k} { lappend l T$k }
    return $l
}
proc nets {prefix top bottom n} {
    set l [list $top]
    for {set k 1} {$k < $n} {incr k} { lappend l [string tolower $prefix]_$k }
    return [lappend l $bottom]
}
set strings [list \
    R1  [inwards R1]   [nets R1 VREF [expr {$n1par ? "r1_p" : "A"}] $n1s] \
    R2A [inwards R2A]  [nets R2A VREF T0 $n2a] \
    RS1 [slots_of RS1] {T0 T15} \
    RS2 [slots_of RS2] [nets RS2 T0 T15 $ns2] \
    RS3 [slots_of RS3] [nets RS3 T0 T15 $ns3] \
    RL  [slots_of RL]  [taps $nl] \
    R3  [slots_of R3]  [nets R3 T15 E2 $n3] \
]
set sideof [dict create VREF 1]   ;# 1 top, 0 bottom: where a string's first end goes
set ends {}                       ;# {net slot side}
set unitname [lrepeat $nslot {}]
foreach {g sl nl_} $strings {
    set npar [expr {$g eq "R1" ? $n1par : 0}]
    if {[llength $sl] != [llength $nl_] - 1 + $npar} {error "$g: [llength $sl] slots for [expr {[llength $nl_] - 1 + $npar}] units"}
    set s [dict get $sideof [lindex $nl_ 0]]
    set k 0
    foreach i $sl {
        if {$k == [llength $nl_] - 1} {
            # R1's half unit: each of the last two units from r1_p (side s) to A
            lappend ends [list r1_p $i $s] [list A $i [expr {1 - $s}]]
            lset unitname $i R1H_$npar; incr npar -1
            if {![dict exists $sideof A]} { dict set sideof A [expr {1 - $s}] }
            continue
        }
        lappend ends [list [lindex $nl_ $k] $i $s]
        incr k
        set s [expr {1 - $s}]
        lappend ends [list [lindex $nl_ $k] $i $s]
        lset unitname $i ${g}_$k
        if {![dict exists $sideof [lindex $nl_ $k]]} { dict set sideof [lindex $nl_ $k] $s }
    }
}
lset unitname 0 RD_1; lset unitname end RD_2

# --- Draw ---
cellname create kalvo_core
load kalvo_core
edit
proc xs {i} { global pitch; return [expr {$i * $pitch}] }
# The generator puts a unit's lower left corner at the box: each unit is centred on (i * pitch, 0).
for {set i 0} {$i < $nslot} {incr i} {
    box values [expr {[xs $i] - 0.705}]um -${yhead}um [expr {[xs $i] - 0.705}]um -${yhead}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 [lindex $unitname $i] w $ru_w l $ru_l guard 0
}

# Tap ring around the row (VSS)
set rx0 [expr {-0.705 - $ring_in - $ring_w}]; set rx1 [expr {[xs [expr {$nslot - 1}]] + 0.705 + $ring_in + $ring_w}]
set ry1 [expr {$yhead + $ring_in + $ring_w}]; set ry0 [expr {-$ry1}]
foreach {x1 y1 x2 y2} [list $rx0 $ry0 $rx1 [expr {$ry0 + $ring_w}]  $rx0 [expr {$ry1 - $ring_w}] $rx1 $ry1 \
                          $rx0 $ry0 [expr {$rx0 + $ring_w}] $ry1  [expr {$rx1 - $ring_w}] $ry0 $rx1 $ry1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set c 0.20
    rect psc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    rect mcon [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
}
port_label VSS metal1 $rx0 [expr {$ry1 - $ring_w}] [expr {$rx0 + $ring_w}] $ry1
# Dummies: each end (slot, side) strapped in metal1 to the ring, so both are shorted to VSS
set dummy_ends [list 0 1  0 0  [expr {$nslot - 1}] 1  [expr {$nslot - 1}] 0]
foreach {i s} $dummy_ends {
    set x [xs $i]
    if {$s} { rect metal1 [expr {$x - 0.5}] $ypad0 [expr {$x + 0.5}] $ry1 } else { rect metal1 [expr {$x - 0.5}] $ry0 [expr {$x + 0.5}] -$ypad0 }
}

# Track assignment: on each side, a net's strap spans its ends; straps that overlap take
# different tracks (left edge first).
set gapused {}
proc gapx {g} { global pitch; return [expr {($g + 0.5) * $pitch}] }
proc freegap {near} {
    global gapused nslot
    for {set d 0} {$d < $nslot} {incr d} {
        foreach g [list [expr {$near + $d}] [expr {$near - $d - 1}]] {
            if {$g >= 0 && $g < $nslot - 1 && $g ni $gapused} { lappend gapused $g; return $g }
        }
    }
}
set pts [dict create]             ;# {net side} -> x list
foreach e $ends { lassign $e n i s; dict lappend pts [list $n $s] [xs $i] }
# The two emitter nets go down to the pnp array through gaps near the centre.
set mid [expr {$half + 1}]
set gA [freegap [expr {$mid - 2}]]; set gE [freegap [expr {$mid}]]
set drops [list A $gA E2 $gE]
foreach {n g} $drops {
    set s [expr {[dict exists $pts [list $n 0]] ? 0 : 1}]
    dict lappend pts [list $n $s] [gapx $g]
}
# Crossings for nets with ends on both sides
set cross {}
foreach n [lsort -unique [lmap e $ends {lindex $e 0}]] {
    if {[dict exists $pts [list $n 0]] && [dict exists $pts [list $n 1]]} {
        set xl [dict get $pts [list $n 1]]
        set g [freegap [expr {int([lindex $xl 0] / $pitch)}]]
        dict lappend pts [list $n 0] [gapx $g]; dict lappend pts [list $n 1] [gapx $g]
        lappend cross $n $g
    }
}
set tracky [dict create]
set ntrack {0 0}
foreach s {0 1} {
    set spans {}
    dict for {ns xl} $pts {
        if {[lindex $ns 1] != $s} continue
        lappend spans [list [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl] [lindex $ns 0]]
    }
    set ends_at {}                ;# per track: right end of its last strap
    foreach sp [lsort -real -index 0 $spans] {
        lassign $sp x0 x1 n
        set t 0
        while {$t < [llength $ends_at] && [lindex $ends_at $t] + $tpitch + 0.6 > $x0} { incr t }
        if {$t == [llength $ends_at]} { lappend ends_at $x1 } else { lset ends_at $t $x1 }
        set y [expr {($s ? 1 : -1) * ($ry1 + 0.8 + $t * $tpitch)}]
        dict set tracky [list $n $s] $y
        rect metal3 [expr {$x0 - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x1 + $vw / 2}] [expr {$y + $vw / 2}]
    }
    lset ntrack $s [llength $ends_at]
}
# Stubs: via1 on the end pad, metal2 out to the net's track, via2
foreach e $ends {
    lassign $e n i s
    set x [xs $i]; set y [dict get $tracky [list $n $s]]
    set yp [expr {$s ? $ypad1 - 0.25 : -$ypad1 + 0.25}]
    rect via1 [expr {$x - $vw / 2}] [expr {$yp - $vw / 2}] [expr {$x + $vw / 2}] [expr {$yp + $vw / 2}]
    rect metal2 [expr {$x - $vw / 2}] [expr {min($yp, $y) - $vw / 2}] [expr {$x + $vw / 2}] [expr {max($yp, $y) + $vw / 2}]
    rect via2 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
}
# Crossings: metal2 between two units, from the bottom track to the top track
foreach {n g} $cross {
    set x [gapx $g]; set y0 [dict get $tracky [list $n 0]]; set y1 [dict get $tracky [list $n 1]]
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    foreach y [list $y0 $y1] { rect via2 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}] }
}

# --- pnp array, below the bottom tracks ---
set qp 3.98                       ;# the cell's own size: neighbours abut, pwell to pwell
set qc 1.99                       ;# emitter centre in the cell
set ybot [expr {-($ry1 + 0.8 + ([lindex $ntrack 0] - 1) * $tpitch) - 0.2}]
set ay [expr {$ybot - 3.0 - 3 * $qp}]
set ax [expr {[gapx $gE] - $pitch - $qc - $qp}]    ;# Q1's column one pitch left of E2's drop
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$ax + $c * $qp}]; set y [expr {$ay + $r * $qp}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68
        set k [expr {$r * 3 + $c}]
        identify [expr {$k == 4 ? "Q1" : "Q2_[expr {$k < 4 ? $k + 1 : $k}]"}]
        # base ring to collector ring in local interconnect: bases at VSS
        rect locali [expr {$x + 0.50}] [expr {$y + 1.85}] [expr {$x + 1.10}] [expr {$y + 2.15}]
    }
}
# Merge the abutting collector rings (0.26 um apart) into one substrate ring
for {set k 1} {$k < 3} {incr k} {
    set g [expr {$k * $qp}]
    foreach l {psd locali} {
        rect $l [expr {$ax + $g - 0.13}] [expr {$ay + 0.13}] [expr {$ax + $g + 0.13}] [expr {$ay + 3 * $qp - 0.13}]
        rect $l [expr {$ax + 0.13}] [expr {$ay + $g - 0.13}] [expr {$ax + 3 * $qp - 0.13}] [expr {$ay + $g + 0.13}]
    }
}
# Emitters: via1 on each emitter pad; Q2's eight joined by a metal2 loop (E2)
foreach r {0 1 2} {
    foreach c {0 1 2} {
        set x [expr {$ax + $qc + $c * $qp}]; set y [expr {$ay + $qc + $r * $qp}]
        rect via1 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
    }
}
set ex0 [expr {$ax + $qc}]; set ex1 [expr {$ax + $qc + 2 * $qp}]
set ey0 [expr {$ay + $qc}]; set ey1 [expr {$ay + $qc + 2 * $qp}]
foreach {x1 y1 x2 y2} [list $ex0 $ey0 $ex1 $ey0  $ex0 $ey1 $ex1 $ey1  $ex0 $ey0 $ex0 $ey1  $ex1 $ey0 $ex1 $ey1] {
    rect metal2 [expr {$x1 - $vw / 2}] [expr {$y1 - $vw / 2}] [expr {$x2 + $vw / 2}] [expr {$y2 + $vw / 2}]
}
# E2: metal2 from the loop up to its track
proc drop {n x y0} {
    # metal2 from y0 up (or across the row) to net n's track, via2 onto it
    global tracky vw
    set y [dict get $tracky [list $n [expr {[dict exists $tracky [list $n 0]] ? 0 : 1}]]]
    rect metal2 [expr {$x - $vw / 2}] $y0 [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
    rect via2 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
}
drop E2 [gapx $gE] $ey1
# A: Q1's emitter up in metal3 over the loop, across to A's gap, then metal2 up to its track
set qx [expr {$ax + $qc + $qp}]; set qy [expr {$ay + $qc + $qp}]
set yj [expr {$ay + 3 * $qp + 1.2}]
rect via2 [expr {$qx - $vw / 2}] [expr {$qy - $vw / 2}] [expr {$qx + $vw / 2}] [expr {$qy + $vw / 2}]
rect metal3 [expr {$qx - $vw / 2}] [expr {$qy - $vw / 2}] [expr {$qx + $vw / 2}] [expr {$yj + $vw / 2}]
set x [gapx $gA]
rect metal3 [expr {min($x, $qx) - $vw / 2}] [expr {$yj - $vw / 2}] [expr {max($x, $qx) + $vw / 2}] [expr {$yj + $vw / 2}]
rect via2 [expr {$x - $vw / 2}] [expr {$yj - $vw / 2}] [expr {$x + $vw / 2}] [expr {$yj + $vw / 2}]
drop A $x [expr {$yj - $vw / 2}]
# VSS: the array's ring to the row's ring in metal1
set x [expr {$ax + 0.38}]
rect mcon [expr {$x - 0.2}] [expr {$ay + 3 * $qp - 0.58}] [expr {$x + 0.2}] [expr {$ay + 3 * $qp - 0.18}]
rect metal1 [expr {$x - 0.25}] [expr {$ay + 3 * $qp - 0.63}] [expr {$x + 0.25}] [expr {$ry0 + $ring_w}]

# --- Ports: a label on each port's track ---
foreach n [concat VREF A E2 [taps $nl]] {
    set s [expr {[dict exists $tracky [list $n 1]] ? 1 : 0}]
    set y [dict get $tracky [list $n $s]]
    set x [tcl::mathfunc::min {*}[dict get $pts [list $n $s]]]
    port_label $n metal3 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
}

select top cell
puts "kalvo_core: [llength $ends] unit ends, tracks [lindex $ntrack 1] above and [lindex $ntrack 0] below, crossings [expr {[llength $cross] / 2}]"
puts "kalvo_core: slots [join $slot { }]"
puts "kalvo_core: bbox um [lmap v [box values] {expr {$v * 0.005}}]"
gds write kalvo_core.gds
quit -noprompt
