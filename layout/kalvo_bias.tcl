# kalvo_bias layout: beta-multiplier bias, its VBNC and VBPC copies, start-up and bypass MIMs, on
# the kit's device generators.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   ../../layout/kalvo_bias.tcl   (make layout); writes kalvo_bias.gds there.
# Plan, top to bottom:
#   the PMOS row on one VDDA rail (metal2 over the rings' bottom metal): a dummy, MP1/MP2 as one
#   16/4 nf 4 cell A B B A (A = MP1, B = MP2, columns VBP VDDA VBN VDDA VBP, sources shared), a
#   dummy; then MP7, MP3, MP4, MP5, MP6;
#   a channel of metal2 tracks, one a net (VBP VBN VBPW VBNC VBPC SU SUU XR RS_TOP VSS);
#   the NMOS row on one VSS rail: a dummy, MN2 as two 4/4 nf 2 cells either side of MN1 (2/4):
#   B B A B B in units of 2/4, MN1 at the centroid of MN2; a dummy; then MN8, MN7, MN3, MN4, MN6, MN5;
#   the RS string: 13 res_high_po_1p41 units (W 1.41, L 15.9) in one row, a dummy at each end, in a
#   VSS tap ring under the VSS rail, joined end to end in metal1 in a serpentine;
#   the bypass MIMs, 20 x 20 um, over the device rows: C1 (VBP) and C2 (VBPC) over the PMOS row
#   with their bottom plates on VDDA, C3 (VBN) and C4 (VBNC) over the NMOS row on VSS.
# Each terminal leaves its device on a metal2 track (or its gate's metal1 strap) to the gap right of
# its cell, and drops on a metal1 line to its net's channel track; sources on a rail are tied to
# the device's guard ring, which the rail touches. Dummies are shorted whole to their ring.

snap internal
cellname create kalvo_bias
load kalvo_bias
edit
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} { box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]; paint $layer }
proc via {layer x y {w 0.32} {h 0.32}} { rect $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc m2 {x1 y h x2} { rect metal2 $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    if {$port} { port make }
}

# A device from the kit's generator (as layout/kalvo_amp.tcl): (cx, cy) is the centre of the
# diffusion; gate contacts on top only, guard ring metal at the bottom only.
proc dev {name kind w l nf cx cy} {
    global D
    set wf [expr {$w / double($nf)}]
    set p [expr {$l + 0.29}]
    set hx [expr {$nf * $p / 2 + 0.67}]
    set isp [string match pfet* $kind]
    set hy [expr {$wf / 2 + ($isp ? 0.835 : 0.81)}]
    set fy [expr {$cy + ($isp ? 0.18 : 0.155)}]
    set D($name) [list $cx $cy $wf $l $nf $p $hx [expr {$cy - $fy + $hy}] [expr {$isp ? 0.205 : 0.16}]]
    box [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]] [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $wf l $l nf $nf topc 1 botc 0 viagb 100
}
proc colx {name k} { lassign $::D($name) cx cy wf l nf p; return [expr {$cx + ($k - $nf / 2.0) * $p}] }
proc right {name} { lassign $::D($name) cx cy wf l nf p hx; return [expr {$cx + $hx}] }
proc track {name ks y x2 {h 0.6}} {
    lassign $::D($name) cx cy wf l nf p hx
    foreach k $ks { via via1 [colx $name $k] $y 0.32 [expr {max($h - 0.1, 0.32)}] }
    m2 [expr {[colx $name [lindex $ks 0]] - 0.2}] $y $h $x2
}
proc bodytie {name ks} {
    lassign $::D($name) cx cy wf l nf p hx hy
    foreach k $ks { set x [colx $name $k]; rect metal1 [expr {$x-0.115}] [expr {$cy-$hy}] [expr {$x+0.115}] [expr {$cy-$wf/2+0.01}] }
}
proc gate {name x2} {
    lassign $::D($name) cx cy wf l nf p hx hy off
    set x1 [expr {$cx - $nf*$p/2 + 0.165}]
    set ya [expr {$cy + $wf/2 + $off}]
    set yb [expr {$cy + $wf/2 + $off + 0.23}]
    rect metal1 $x1 $ya $x2 $yb
    return [expr {($ya + $yb) / 2}]
}
# A shorted dummy: one metal1 plate over its columns, gate contacts and ring metal.
proc dummy {name} {
    lassign $::D($name) cx cy wf l nf p hx hy
    rect metal1 [expr {$cx - $hx + 0.05}] [expr {$cy - $hy - 0.3}] [expr {$cx + $hx - 0.05}] [expr {$cy + $wf/2 + 0.55}]
}

set P pfet_g5v0d10v5
set N nfet_g5v0d10v5
# Channel tracks (metal2, 0.6 um high at a 1.2 um pitch), top to bottom
set nets {VBP VBN VBPW VBNC VBPC SU SUU XR RS_TOP VSSC}
set yPb 0.0                        ;# the PMOS rings' bottom metal: the VDDA rail
set yC0 [expr {$yPb - 3.5}]
set i 0
foreach n $nets { set YT($n) [expr {$yC0 - 1.2 * $i}]; incr i }
set yNtop [expr {$YT(VSSC) - 2.0}] ;# the NMOS cells' tops stay below this

# --- The PMOS row: each cell bottom-aligned on the VDDA rail. Terminals: {track-net columns}
# pairs for the metal2 tracks, the gate's net, and the source columns tied to the ring ---
# name kind w l nf  tracks  gate  ties
set prow {
    DPL 4 4 1 {} {} dummy
    MPP 16 4 4 {VBP {0 4} VBN {2}} VBP {1 3}
    DPR 4 4 1 {} {} dummy
    MP7 32 4 4 {VBPW {1 3}} VBPW {0 2 4}
    MP3 32 4 4 {VBNC {1 3}} VBPW {0 2 4}
    MP4 2 4 1 {VBPC {1}} VBPC {0}
    MP5 0.42 20 1 {SUU {1}} VSSC {0}
    MP6 0.42 20 1 {SU {1}} VSSC {}
}
set nrow {
    DNL 2 4 1 {} {} dummy
    MN2a 4 4 2 {RS_TOP {0 2} VBP {1}} VBN {}
    MN1 2 4 1 {VBN {1}} VBN {0}
    MN2b 4 4 2 {RS_TOP {0 2} VBP {1}} VBN {}
    DNR 2 4 1 {} {} dummy
    MN8 4 16 1 {VBPW {1}} VBN {0}
    MN7 0.8 20 1 {XR {1}} VBNC {0}
    MN3 8 8 1 {XR {0} VBNC {1}} VBNC {}
    MN4 2 4 1 {VBPC {1}} VBN {0}
    MN6 2 1 1 {SU {1}} VBN {0}
    MN5 1 1 1 {VBP {1}} SU {0}
}

proc place_row {row kind yb isp} {
    global D YT
    set x 0.0
    foreach {name w l nf tracks g ties} $row {
        set wf [expr {$w / double($nf)}]
        set hx [expr {$nf * ($l + 0.29) / 2 + 0.67}]
        set hy [expr {$wf / 2 + ($isp ? 0.835 : 0.81)}]
        set off [expr {$isp ? 0.18 : 0.155}]
        set cx [expr {$x + $hx}]
        # stored hy is (cy - ring bottom): hy - off; cy so that the ring's bottom is at yb
        set cy [expr {$yb + $hy - $off}]
        dev $name $kind $w $l $nf $cx $cy
        if {$ties eq "dummy"} { dummy $name; set x [expr {$cx + $hx + 3.0}]; continue }
        if {$ties ne {}} { bodytie $name $ties }
        # terminals: the gate first (nearest the cell), then the tracks, each on its own line
        set xv [expr {$cx + $hx + 0.6}]
        set lines {}
        if {$g ne {}} {
            set yg [gate $name [expr {$xv + 0.15}]]
            lappend lines [list $xv $yg $g]
            set xv [expr {$xv + 0.7}]
        }
        set nt [expr {[llength $tracks] / 2}]
        set k 0
        foreach {net cols} $tracks {
            set y [expr {$cy + ($nt == 1 ? 0 : ($k == 0 ? -0.25 : 0.25) * $wf)}]
            if {$wf < 1.0} { set y $cy }
            # a one-column terminal of a one-finger device leaves on a stub over its own column
            track $name $cols $y [expr {$xv + 0.2}]
            via via1 $xv $y
            lappend lines [list $xv $y $net]
            set xv [expr {$xv + 0.7}]
            incr k
        }
        foreach ln $lines {
            lassign $ln xl yl net
            m1v $xl $yl $YT($net)
            via via1 $xl $YT($net)
        }
        set x [expr {max($xv + 0.8, $cx + $hx + 3.0)}]
    }
    return $x
}

set xPend [place_row $prow $P $yPb 1]
# SUU: MP6's source column joined to MP5's drain track on metal2
lassign $D(MP6) cx6 cy6
via via1 [colx MP6 0] $cy6
m2 [expr {[colx MP5 1]}] $cy6 0.6 [expr {[colx MP6 0] + 0.2}]
set yNb [expr {$yNtop - 30.0}]
# NMOS row: bottom-aligned on the VSS rail, below the channel with room for the tallest cell (MN3)
set yNb [expr {$yNtop - 8.0 - 0.81 - 0.155 - 2.0}]
set xNend [place_row $nrow $N $yNb 0]
set xend [expr {max($xPend, $xNend) + 1.0}]

# Rails: VDDA over the PMOS rings' bottom metal, VSS under the NMOS rings' bottom metal; a via1
# every 2 um along each ring.
m2 -3.0 $yPb 0.6 $xend
m2 -3.0 $yNb 0.6 $xend
foreach {row yr} [list $prow $yPb $nrow $yNb] {
    foreach {name w l nf tracks g ties} $row {
        lassign $D($name) cx cy wf ll nn p hx
        if {$ties eq "dummy" || $ties eq {}} {
            via via1 [expr {$nf % 2 ? $cx : $cx + $p / 2}] $yr
        } else {
            foreach k $ties { via via1 [colx $name $k] $yr }
        }
    }
}
# Channel tracks across the whole width
foreach n $nets { m2 -3.0 $YT($n) 0.6 $xend }
# The channel's VSS track joins the VSS rail on a metal1 line left of the rows
m1v -2.5 $YT(VSSC) $yNb
via via1 -2.5 $YT(VSSC)
via via1 -2.5 $yNb

# --- RS: 13 units and two dummies at the generator's pitch, below the VSS rail ---
set pitch 1.89
set lb [expr {(15.9 - 0.16) / 2}]
set yhead [expr {$lb + 2.16}]
set ypad0 [expr {$lb + 0.025}]
set ypad1 [expr {$lb + 2.13}]
set ring_in 0.50; set ring_w 0.60
set ry1 [expr {$yNb - 1.0}]
set yR [expr {$ry1 - $ring_w - $ring_in - $yhead}]
set xR0 2.0
for {set i 0} {$i < 15} {incr i} {
    set x [expr {$xR0 + $i * $pitch}]
    box [u [expr {$x - 0.705}]] [u [expr {$yR - $yhead}]] [u [expr {$x - 0.705}]] [u [expr {$yR - $yhead}]]
    set nm [expr {$i == 0 ? "RD_1" : ($i == 14 ? "RD_2" : "RS_$i")}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $nm w 1.41 l 15.9 guard 0
}
set rx0 [expr {$xR0 - 0.705 - $ring_in - $ring_w}]
set rx1 [expr {$xR0 + 14 * $pitch + 0.705 + $ring_in + $ring_w}]
set ry0 [expr {$yR - $yhead - $ring_in - $ring_w}]
foreach {x1 y1 x2 y2} [list $rx0 $ry0 $rx1 [expr {$ry0 + $ring_w}]  $rx0 [expr {$ry1 - $ring_w}] $rx1 $ry1 \
                          $rx0 $ry0 [expr {$rx0 + $ring_w}] $ry1  [expr {$rx1 - $ring_w}] $ry0 $rx1 $ry1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set c 0.20
    rect psc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    rect mcon [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
}
# the ring's top side under the VSS rail
for {set x [expr {$rx0 + 0.5}]} {$x < $rx1 - 0.4} {set x [expr {$x + 2.0}]} { via via1 $x [expr {$ry1 - 0.3}] }
m2 $rx0 [expr {$ry1 - 0.3}] 0.6 $rx1
rect metal2 [expr {$rx0 - 1.0}] [expr {$ry1 - 0.6}] [expr {$rx0 - 0.4}] $yNb
rect metal2 [expr {$rx0 - 1.0}] [expr {$ry1 - 0.6}] $rx0 $ry1
# ends: top (s = 1) and bottom (s = 0) pads of slot i
proc rend {i s} { global xR0 pitch yR ypad0 ypad1; set x [expr {$xR0 + $i * $pitch}]
    return [list $x [expr {$s ? $yR + ($ypad0 + $ypad1) / 2 : $yR - ($ypad0 + $ypad1) / 2}]] }
# dummies shorted to the ring at both ends
foreach i {0 14} {
    set x [expr {$xR0 + $i * $pitch}]
    rect metal1 [expr {$x - 0.5}] [expr {$yR + $ypad0}] [expr {$x + 0.5}] $ry1
    rect metal1 [expr {$x - 0.5}] $ry0 [expr {$x + 0.5}] [expr {$yR - $ypad0}]
}
# serpentine: slots 1..13; slot k and k+1 joined at the bottom for odd k, at the top for even k
for {set k 1} {$k < 13} {incr k} {
    set s [expr {$k % 2 == 0}]
    lassign [rend $k $s] xa ya
    lassign [rend [expr {$k + 1}] $s] xb yb
    rect metal1 [expr {$xa - 0.5}] [expr {$ya - 0.6}] [expr {$xb + 0.5}] [expr {$ya + 0.6}]
}
# slot 13's free end (bottom) to the ring: VSS
lassign [rend 13 0] x y
rect metal1 [expr {$x - 0.5}] $ry0 [expr {$x + 0.5}] [expr {$y + 0.6}]
# slot 1's top end is RS_TOP: metal3 up the left side to the channel's RS_TOP track
lassign [rend 1 1] x y
set y [expr {$yR + $ypad1 - 0.25}]
via via1 $x $y 0.4 0.4
rect metal2 [expr {$x + 0.3}] [expr {$y - 0.4}] -5.0 [expr {$y + 0.4}]
rect metal3 -5.5 [expr {$y - 0.4}] -4.5 [expr {$YT(RS_TOP) + 0.4}]
via via2 -5.0 $y 0.5 0.6
via via2 -5.0 $YT(RS_TOP) 0.5 0.5
rect metal2 -5.4 [expr {$YT(RS_TOP) - 0.3}] -2.9 [expr {$YT(RS_TOP) + 0.3}]

# --- Bypass MIMs 20 x 20 um over the device rows: top plate (metal4) to the net's channel track
# through a via3 and a via2 just inside the channel; bottom plate (metal3) to its rail ---
proc mim {name x y net rail {sx 10.0}} {
    global YT
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 20 l 20
    set xc [expr {$x + $sx}]
    # top plate: metal4 from the plate's centre down or up to the track
    set yt $YT($net)
    rect metal4 [expr {$xc - 0.6}] [expr {min($y + 10.0, $yt)}] [expr {$xc + 0.6}] [expr {max($y + 10.0, $yt)}]
    via via3 $xc $yt 0.6 0.6
    via via2 $xc $yt 0.5 0.5
    rect metal3 [expr {$xc - 0.5}] [expr {$yt - 0.4}] [expr {$xc + 0.5}] [expr {$yt + 0.4}]
    # bottom plate to the rail: a metal3 strip from the plate's edge over the rail, via2 there
    set yedge [expr {$rail > $y ? $y + 20.0 : $y}]
    rect metal3 [expr {$x + 1.0}] [expr {min($yedge, $rail) - 0.4}] [expr {$x + 19.0}] [expr {max($yedge, $rail) + 0.4}]
    for {set xx [expr {$x + 2.0}]} {$xx < $x + 18.5} {set xx [expr {$xx + 2.0}]} { via via2 $xx $rail 0.5 0.5 }
}
mim C1 2.0 [expr {$yPb + 1.5}] VBP $yPb
mim C2 26.0 [expr {$yPb + 1.5}] VBPC $yPb 4.0
mim C3 2.0 [expr {$yNb - 23.0}] VBN $yNb
mim C4 26.0 [expr {$yNb - 23.0}] VBNC $yNb 16.0

# --- Ports, labelled on metal; RS_TOP labelled as an internal net ---
foreach n {VBP VBN VBNC VBPC} { pin $n metal2 -3.0 [expr {$YT($n) - 0.3}] -1.0 [expr {$YT($n) + 0.3}] }
pin VDDA metal2 -3.0 [expr {$yPb - 0.3}] -1.0 [expr {$yPb + 0.3}]
pin VSS metal2 -3.0 [expr {$yNb - 0.3}] -1.0 [expr {$yNb + 0.3}]
pin RS_TOP metal2 -2.6 [expr {$YT(RS_TOP) - 0.3}] -1.0 [expr {$YT(RS_TOP) + 0.3}] 0

select top cell
gds write kalvo_bias.gds
quit -noprompt
