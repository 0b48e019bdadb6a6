# kalvo_core: the drawn Kuijk core, on the kit's own device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc kalvo_core.tcl
# run in build/layout (make layout); writes kalvo_core.gds there.
#
# Resistors: every Ru is one res_high_po_1p41 unit (W 1.41 um, L 17 um) from the kit's generator,
# all in one row at the generator's own pitch. R1 and R2 (R2a's poly units, trim segment, ladder,
# R3) hold mirrored slots about the row's middle slot, so they share one centroid; R3's units sit
# at the centre, two each side of the one-unit shunt string in the middle slot (R1's innermost
# units between them). RB (Q1's base to VSS: whole units, then a half unit as two in parallel)
# needs no matching: its units follow R1 and R2's slots at the right end of the row, so the
# centroid stays where it was. A dummy at each end of the row, shorted to VSS, gives the outer
# units the same etch neighbours as the inner ones. The row has a substrate tap ring (VSS). Each
# unit end has a metal2 stub to a metal3 track, one track a net on each side of the row; a net
# with ends on both sides crosses the row in metal2 between two units; an end on VSS (RB's last
# units) is strapped in metal1 to the ring, as the dummies are.
# RN, the top of R2a in n+ diffusion, is one res_generic_nd from the kit's generator in snake
# geometry, left of the row in its own bay of the tap ring (its body is the p-substrate), both
# ends on top: one to VREF's track, one to r2a_0's, whose other end is R2a's first poly unit.
# pnp: the kit's fixed W0p68L0p68 cell, 3x3 at abutting pitch below the row, Q1 in the middle and
# Q2 the eight around it (common centroid); their collector rings, 0.26 um apart when the cells
# abut (less than the 0.27 um tap spacing), are merged into one substrate ring; each Q2 base ring
# is joined to its collector ring (bases at VSS). Q1's base ring is not: it goes in metal1 under
# the emitter loop to a gap right of the array and up to QB1's track, RB's first end. The cells
# abut pwell to pwell: Q1's n-well (its base) is 1.53 um from each neighbour's and stays its own.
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
# R2a: r2a_nd_ru of it in n+ diffusion (RN), the rest whole res_high_po units
set nd_ru [key r2a_nd_ru]
set n2a [expr {[key r2a_units] - $nd_ru}]
if {$nd_ru <= 0 || abs($n2a - round($n2a)) > 1e-9} {error "r2a_units - r2a_nd_ru = $n2a: the drawing needs an RN and whole poly units"}
set n2a [expr {int(round($n2a))}]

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
set qp 3.98           ;# pnp cell's own size: neighbours abut, pwell to pwell
set qc 1.99           ;# emitter centre in the cell
# RN: its length from the same numbers as the schematic (ru_ohm, one Ru at 27 C, tt), drawn as a
# snake of nx fingers, nx even so that both ends are at one side. Magic extracts a snake's length
# as its fingers' sum, plus the 0.22 um of body that the generator adds at each end, less
# (w - 0.30 um) at each bend (0.30 um between fingers);
# the fingers are at most ru_l + 2 um long, so that RN and its end pads fit inside the ring.
set ru_ohm [key ru_ohm]
set nd_w [key nd_w_um]
set nd_l [expr {round($nd_ru * $ru_ohm / [key nd_sheet_ohm] * $nd_w * 100) / 100.0}]
set nd_s 0.30; set nd_end 0.22
for {set nd_nx 2} {1} {incr nd_nx 2} {
    set nd_lf [expr {round(($nd_l - 2 * $nd_end + ($nd_nx - 1) * ($nd_w - $nd_s)) / $nd_nx * 100) / 100.0}]
    if {$nd_lf <= $ru_l + 2.0} break
}
set nd_lx [expr {$nd_nx * $nd_lf + 2 * $nd_end - ($nd_nx - 1) * ($nd_w - $nd_s)}]
if {abs($nd_lx - $nd_l) > 0.001 * $nd_l} {error "RN: $nd_nx fingers of $nd_lf um extract as $nd_lx um against $nd_l um"}
set rn_sp 0.44        ;# n+ diffusion to the tap ring, as the generator's own guard ring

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
set n3 [key r3_units]; set nl [key ladder_units]
set ns2 [lindex $shunts 1]
# The shunt's third string may end in a half unit too: two units in parallel from rs3_p to T15
set rs3 [lindex $shunts 2]; set ns3s [expr {int($rs3)}]
if {$ns3s < 1 || ($rs3 != $ns3s && $rs3 != $ns3s + 0.5)} {error "seg_shunt_strings: the third string $rs3 is whole units or whole units and one half unit"}
if {$ns2 != int($ns2)} {error "seg_shunt_strings: the second string $ns2 must be whole units"}
set ns3par [expr {$rs3 != $ns3s ? 2 : 0}]; set ns3 [expr {$ns3s + $ns3par}]
set half [expr {($n1 + $n2a + 1 + $ns2 + $ns3 + $nl + $n3 - 1) / 2}]
# RB may end in a half unit too: two units in parallel from rb_p to VSS
set rb [key rb_units]; set nbs [expr {int($rb)}]
if {$nbs < 1 || ($rb != $nbs && $rb != $nbs + 0.5)} {error "rb_units = $rb: whole units, or whole units and one half unit"}
set nbpar [expr {$rb != $nbs ? 2 : 0}]; set nb [expr {$nbs + $nbpar}]
set left [concat [lrepeat [expr {$n3 / 2}] R3] \
              [spread [list RS3 [expr {$ns3 / 2}] RL [expr {$nl / 2}] RS2 [expr {$ns2 - $ns2 / 2}]]] \
              [lrepeat [expr {$n2a / 2}] R2A]]
set right [concat [lrepeat [expr {$n3 - $n3 / 2}] R3] \
              [spread [list RS3 [expr {$ns3 - $ns3 / 2}] RL [expr {$nl - $nl / 2}] RS2 [expr {$ns2 / 2}]]] \
              [lrepeat [expr {$n2a - $n2a / 2}] R2A]]
set nslot [expr {2 * $half + 3 + $nb}]
set slot [lrepeat $nslot {}]
lset slot 0 RD; lset slot end RD; lset slot [expr {$half + 1}] RS1
for {set k 0} {$k < $nb} {incr k} { lset slot [expr {2 * $half + 2 + $k}] RB }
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
# R1 and R2a run inwards on the left and inwards on the right, so that VREF (and r2a_0, where RN
# meets R2a's poly units) is at the left end and A and T0 near the centre; the segment's strings,
# R3 and RB run left to right.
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
    R2A [inwards R2A]  [nets R2A r2a_0 T0 $n2a] \
    RS1 [slots_of RS1] {T0 T15} \
    RS2 [slots_of RS2] [nets RS2 T0 T15 $ns2] \
    RS3 [slots_of RS3] [nets RS3 T0 [expr {$ns3par ? "rs3_p" : "T15"}] $ns3s] \
    RL  [slots_of RL]  [taps $nl] \
    R3  [slots_of R3]  [nets R3 T15 E2 $n3] \
    RB  [slots_of RB]  [nets RB QB1 [expr {$nbpar ? "rb_p" : "VSS"}] $nbs] \
]
# A string's half unit: {units, the net above it, the net below it, the units' name}
set halves [dict create R1 [list $n1par r1_p A R1H] RS3 [list $ns3par rs3_p T15 RS3H] RB [list $nbpar rb_p VSS RBH]]
# 1 top, 0 bottom: where a string's first end goes (QB1 below, towards the pnp array)
set sideof [dict create VREF 1 r2a_0 1 QB1 0]
set ends {}                       ;# {net slot side}
set unitname [lrepeat $nslot {}]
foreach {g sl nl_} $strings {
    set npar 0
    if {[dict exists $halves $g]} { lassign [dict get $halves $g] npar ptop pbot pname }
    if {[llength $sl] != [llength $nl_] - 1 + $npar} {error "$g: [llength $sl] slots for [expr {[llength $nl_] - 1 + $npar}] units"}
    set s [dict get $sideof [lindex $nl_ 0]]
    set k 0
    foreach i $sl {
        if {$k == [llength $nl_] - 1} {
            # the half unit: each of the last two units from ptop (side s) to pbot
            lappend ends [list $ptop $i $s] [list $pbot $i [expr {1 - $s}]]
            lset unitname $i ${pname}_$npar; incr npar -1
            if {![dict exists $sideof $pbot]} { dict set sideof $pbot [expr {1 - $s}] }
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
# Ends on VSS are strapped to the ring, not taken to a track
set vss_ends [concat {*}[lmap e $ends {expr {[lindex $e 0] eq "VSS" ? [lrange $e 1 2] : [continue]}}]]
set ends [lmap e $ends {expr {[lindex $e 0] ne "VSS" ? $e : [continue]}}]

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

# RN left of the row: the generator's snake has both ends at its bottom; flipped, they are on top.
# It sits rn_sp above the ring's bottom side and rn_sp left of the row's left ring side.
set rx0 [expr {-0.705 - $ring_in - $ring_w}]; set rx1 [expr {[xs [expr {$nslot - 1}]] + 0.705 + $ring_in + $ring_w}]
set ry1 [expr {$yhead + $ring_in + $ring_w}]; set ry0 [expr {-$ry1}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_nd RN w $nd_w l $nd_lf nx $nd_nx snake 1 guard 0
select cell RN
upsidedown
lassign [lmap v [box values] {expr {$v * 0.005}}] bx0 by0 bx1 by1
set bx0 [expr {$rx0 - $rn_sp - ($bx1 - $bx0)}]; set by0 [expr {$ry0 + $ring_w + $rn_sp}]
move to ${bx0}um ${by0}um
lassign [lmap v [box values] {expr {$v * 0.005}}] bx0 by0 bx1 by1
select clear
# its end contacts: the first and last fingers' centres, a li strip just below the top edge
set rn_in [expr {($bx1 - $bx0 - $nd_nx * $nd_w - ($nd_nx - 1) * $nd_s) / 2 + $nd_w / 2}]
set rn_xv [expr {$bx0 + $rn_in}]; set rn_xr [expr {$bx1 - $rn_in}]
if {$by1 + 1.1 + 0.3 > $ry1 - $ring_w} {error "RN: its end pads reach the ring"}
set rxn [expr {$bx0 - $rn_sp - $ring_w}]

# Tap ring around the row and RN (VSS), with a side between them
foreach {x1 y1 x2 y2} [list $rxn $ry0 $rx1 [expr {$ry0 + $ring_w}]  $rxn [expr {$ry1 - $ring_w}] $rx1 $ry1 \
                          $rxn $ry0 [expr {$rxn + $ring_w}] $ry1  $rx0 $ry0 [expr {$rx0 + $ring_w}] $ry1 \
                          [expr {$rx1 - $ring_w}] $ry0 $rx1 $ry1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set c 0.20
    rect psc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    rect mcon [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
}
port_label VSS metal1 $rxn [expr {$ry1 - $ring_w}] [expr {$rxn + $ring_w}] $ry1
# Dummies: each end (slot, side) strapped in metal1 to the ring, so both are shorted to VSS; so
# are the unit ends on VSS
set dummy_ends [list 0 1  0 0  [expr {$nslot - 1}] 1  [expr {$nslot - 1}] 0]
foreach {i s} [concat $dummy_ends $vss_ends] {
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
# RN's ends on top
dict lappend pts {VREF 1} $rn_xv
dict lappend pts {r2a_0 1} $rn_xr
# The two emitter nets go down to the pnp array through gaps near the centre; QB1 through the
# first gap right of the array (Q1's column is one pitch left of E2's gap).
set mid [expr {$half + 1}]
set gA [freegap [expr {$mid - 2}]]; set gE [freegap [expr {$mid}]]
set xq [expr {[gapx $gE] - $pitch}]
set gQ [freegap [expr {int(ceil(($xq + $qp + $qc + 0.5) / $pitch - 0.5))}]]
set drops [list A $gA E2 $gE QB1 $gQ]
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
# RN's ends: a li pad over the contact strip, mcon, metal1, via1, and metal2 up to the track
foreach {n x} [list VREF $rn_xv r2a_0 $rn_xr] {
    set y [dict get $tracky [list $n 1]]
    rect locali [expr {$x - 0.9}] [expr {$by1 - 0.25}] [expr {$x + 0.9}] [expr {$by1 + 0.55}]
    rect mcon [expr {$x - 0.4}] [expr {$by1 + 0.05}] [expr {$x + 0.4}] [expr {$by1 + 0.45}]
    rect metal1 [expr {$x - 0.4}] [expr {$by1 + 0.05}] [expr {$x + 0.4}] [expr {$by1 + 1.1}]
    rect via1 [expr {$x - $vw / 2}] [expr {$by1 + 0.65}] [expr {$x + $vw / 2}] [expr {$by1 + 1.05}]
    rect metal2 [expr {$x - $vw / 2}] [expr {$by1 + 0.65}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
    rect via2 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}]
}
# Crossings: metal2 between two units, from the bottom track to the top track
foreach {n g} $cross {
    set x [gapx $g]; set y0 [dict get $tracky [list $n 0]]; set y1 [dict get $tracky [list $n 1]]
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    foreach y [list $y0 $y1] { rect via2 [expr {$x - $vw / 2}] [expr {$y - $vw / 2}] [expr {$x + $vw / 2}] [expr {$y + $vw / 2}] }
}

# --- pnp array, below the bottom tracks ---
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
        # Q2: base ring to collector ring in local interconnect, bases at VSS; Q1's base is QB1
        if {$k != 4} { rect locali [expr {$x + 0.50}] [expr {$y + 1.85}] [expr {$x + 1.10}] [expr {$y + 2.15}] }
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
# QB1: an mcon on the lower right corner of Q1's base ring (0.685 to 1.045 um from its centre),
# metal1 to the right under the emitter loop, past Q2's emitter pad, to QB1's gap; via1 and
# metal2 up to its track
set ql [expr {$qy - 0.865}]
set x [gapx $gQ]
rect mcon [expr {$qx + 0.685}] [expr {$ql - 0.18}] [expr {$qx + 1.045}] [expr {$ql + 0.18}]
rect metal1 [expr {$qx + 0.685}] [expr {$ql - 0.18}] [expr {$x + $vw / 2}] [expr {$ql + 0.18}]
rect via1 [expr {$x - $vw / 2}] [expr {$ql - $vw / 2}] [expr {$x + $vw / 2}] [expr {$ql + $vw / 2}]
drop QB1 $x [expr {$ql - $vw / 2}]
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
puts "kalvo_core: RN $nd_nx fingers of $nd_lf um, W $nd_w um, extracted L $nd_lx um (schematic $nd_l um)"
puts "kalvo_core: bbox um [lmap v [box values] {expr {$v * 0.005}}]"
gds write kalvo_core.gds
quit -noprompt
