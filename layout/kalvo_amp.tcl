# kalvo_amp layout: folded-cascode OTA, native follower and CC, on the kit's device generators.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   ../../layout/kalvo_amp.tcl   (make layout); writes kalvo_amp.gds there.
# Plan, top to bottom, centred on x = 0 (the axis of symmetry):
#   MP1/MP2 loads, MPC1|MPC2 cascodes, MT tail (one VDDA n-well, rings abutted);
#   the input pair, ABBA over BAAB (A = M1x, B = M2x) in its own TAIL n-well, a shorted dummy at
#   each row end; MC1|MC2 cascodes and MB1/MB2 sinks; MS, MF and CC on the right.
# The loads MP1/MP2 and the sinks MB1/MB2 are interdigitated by finger, A B B A (A = the F1 side's
# device, B = the F2 side's), each pair one nf 4 cell whose shared source columns lie between the
# fingers; LVS merges each device's two fingers into the schematic's nf 2 device.
# The cascodes MC1|MC2 and MPC1|MPC2 are matched pairs side by side, mirrored about the axis, each
# device its own cell: their drains (LEFT, OUT) are the amplifier's high-impedance nodes, and
# interleaved fingers would put a LEFT column next to an OUT column and couple the two. Side by
# side, the columns that meet at the axis are sources (P1 beside P2, F1 beside F2).
# Each device's fingers run vertically; drains and sources reach metal2 tracks across the device
# (via1 on each column of the track's net); metal3 lines join the tracks: F1 at the left edge and
# F2 at the right edge, LEFT and OUT at -6 and +6 um, TAIL on the axis, P1 and P2 at -12 and +12 um.
# Gates: a metal1 strap over the top gate contacts (the pair also uses its bottom ones).

snap internal
load kalvo_amp -force
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} { box [u $x1] [u $y1] [u $x2] [u $y2]; paint $layer }
proc via {layer x y {w 0.32} {h 0.32}} { rect $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc m2 {x1 y h x2} { rect metal2 $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}] }
proc m3 {x y1 y2} { rect metal3 [expr {$x-0.5}] $y1 [expr {$x+0.5}] $y2 }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# A device from the kit's generator, with its finger pitch (l + 0.29 um) and half sizes recorded.
# Fingers are w/nf wide; gate contacts on top (and bottom for the pair), guard ring metal at the
# bottom only, so that body-tied source columns can drop to it.
proc dev {name kind w l nf cx cy {bot 0}} {
    global D
    set wf [expr {$w / double($nf)}]
    set p [expr {$l + 0.29}]
    set hx [expr {$nf * $p / 2 + 0.67}]
    set isp [string match pfet* $kind]
    # (cx, cy) is the centre of the diffusion. Without bottom gate contacts the generator's cell
    # is shorter and its diffusion sits 0.18 um (PMOS) or 0.155 um (NMOS) below the cell's centre.
    if {$bot} {
        set hy [expr {$wf / 2 + ($isp ? 1.01 : 0.965)}]
        set fy $cy
    } else {
        set hy [expr {$wf / 2 + ($isp ? 0.835 : 0.81)}]
        set fy [expr {$cy + ($isp ? 0.18 : 0.155)}]
    }
    set D($name) [list $cx $cy $wf $l $nf $p $hx [expr {$cy - $fy + $hy}] [expr {$isp ? 0.205 : 0.16}]]
    box [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]] [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $wf l $l nf $nf topc 1 botc $bot viagb 100
}
proc colx {name k} { lassign $::D($name) cx cy wf l nf p; return [expr {$cx + ($k - $nf / 2.0) * $p}] }
# via1 on columns ks at height y (absolute), on a metal2 track of height h across the device.
proc track {name ks y {h 1.2} {x1 {}} {x2 {}}} {
    lassign $::D($name) cx cy wf l nf p hx
    foreach k $ks { via via1 [colx $name $k] $y 0.32 [expr {$h - 0.2}] }
    if {$x1 eq {}} { set x1 [expr {$cx - $hx + 0.3}] }
    if {$x2 eq {}} { set x2 [expr {$cx + $hx - 0.3}] }
    m2 $x1 $y $h $x2
}
# Source columns tied to the body: metal1 from the column down to the guard ring's metal.
proc bodytie {name ks} {
    lassign $::D($name) cx cy wf l nf p hx hy
    foreach k $ks { set x [colx $name $k]; rect metal1 [expr {$x-0.115}] [expr {$cy-$hy}] [expr {$x+0.115}] [expr {$cy-$wf/2+0.01}] }
}
# Gate strap over the top (side 1) or bottom (side -1) gate contacts; returns its centre height.
proc gate {name {side 1} {x1 {}} {x2 {}}} {
    lassign $::D($name) cx cy wf l nf p hx hy off
    if {$x1 eq {}} { set x1 [expr {$cx - $nf*$p/2 + 0.165}] }
    if {$x2 eq {}} { set x2 [expr {$cx + $nf*$p/2 - 0.165}] }
    set ya [expr {$cy + $side*($wf/2 + $off)}]
    set yb [expr {$cy + $side*($wf/2 + $off + 0.23)}]
    rect metal1 $x1 [expr {min($ya,$yb)}] $x2 [expr {max($ya,$yb)}]
    return [expr {($ya + $yb) / 2}]
}
proc evens {nf} { set r {}; for {set k 0} {$k <= $nf} {incr k 2} { lappend r $k }; return $r }
proc odds {nf} { set r {}; for {set k 1} {$k <= $nf} {incr k 2} { lappend r $k }; return $r }
# A gate strap's via1, metal2 jog and via2 onto a metal3 line at x.
proc gate2m3 {x y} { via via1 [expr {$x-1.2}] $y; rect metal2 [expr {$x-1.45}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]; via via2 $x $y 0.5 0.5 }

set P pfet_g5v0d10v5
set N nfet_g5v0d10v5
# Row heights (centres of diffusion, um). Rows of one body net keep their guard rings 0.8 um apart,
# so that their wells merge while the rings' contacts keep their spacing (licon.2).
set yMB 0.0
set yMC [expr {$yMB + 3.965 + 0.8 + 4.655}]
set yR2 [expr {$yMC + 4.965 + 4.0 + 6.01}]
set yR1 [expr {$yR2 + 12.02}]
set yMT [expr {$yR1 + 6.01 + 4.0 + 4.655}]
set yMPC [expr {$yMT + 5.015 + 0.8 + 5.655}]
set yMP [expr {$yMPC + 6.015 + 0.8 + 7.655}]

# --- Input pair: 80/4 nf 8 units, ABBA over BAAB; dummies (10/4 nf 2, all terminals on TAIL) ---
set ux {-53.49 -17.83 17.83 53.49}
set rows [list $yR1 {M1a M2a M2b M1b} $yR2 {M2c M1c M1d M2d}]
set yINPt [expr {$yR1 + 6.01}]
set yINN [expr {$yR1 - 6.01}]
set yINPb [expr {$yR2 - 6.01}]
foreach {yr names} $rows {
    foreach name $names x $ux { dev $name $P 80 4 8 $x $yr 1 }
    foreach dn [list D[string index [lindex $names 0] 2]l D[string index [lindex $names 0] 2]r] x {-76.28 76.28} {
        dev $dn $P 20 4 2 $x $yr 1
        # The dummy shorted whole: one metal1 plate over columns, gate contacts and ring metal.
        rect metal1 [expr {$x-4.405}] [expr {$yr-6.125}] [expr {$x+4.405}] [expr {$yr+5.435}]
        via via1 $x $yr 0.32 0.8
    }
    foreach name $names {
        set f [expr {[string index $name 1] == 1 ? "F1" : "F2"}]
        track $name [evens 8] $yr 1.2 -81.0 81.0
        track $name [odds 8] [expr {$f eq "F1" ? $yr + 3.3 : $yr - 3.3}] 1.2 \
            [expr {$f eq "F1" ? -86.0 : -81.0}] [expr {$f eq "F1" ? 81.0 : 86.0}]
        # A units' gates reach INP at the outer rows' rings, B units' INN at the shared ring.
        set side [expr {($yr == $yR1) == ($f eq "F1") ? 1 : -1}]
        set yg [gate $name $side]
        lassign $D($name) cx
        for {set j 0} {$j < 8} {incr j} { via via1 [expr {$cx + ($j - 3.5) * 4.29}] $yg }
    }
}
# The units' guard-ring metal stops short of each joint: one metal1 line over each row's bottom ring.
foreach y [list $yINN $yINPb] { rect metal1 -81.0 [expr {$y-0.115}] 81.0 [expr {$y+0.115}] }
foreach y [list $yINPt $yINPb] { m2 -90.5 $y 1.8 81.0 }
m2 -81.0 $yINN 1.8 90.5
m3 -85.5 [expr {$yMB + 1.0}] [expr {$yR1 + 3.9}]
m3 85.5 [expr {$yMB - 0.5}] [expr {$yR1 - 2.7}]
foreach y [list [expr {$yR1 + 3.3}] [expr {$yR2 + 3.3}]] { via via2 -85.5 $y 0.5 0.8 }
foreach y [list [expr {$yR1 - 3.3}] [expr {$yR2 - 3.3}]] { via via2 85.5 $y 0.5 0.8 }
m3 -90.0 [expr {$yINPb - 0.9}] [expr {$yINPt + 0.9}]
foreach y [list $yINPt $yINPb] { via via2 -90.0 $y 0.5 0.8 }

# --- Tail MT 64/4 nf 8 above the pair; sources tied to VDDA through the shared ring ---
dev MT $P 64 4 8 0 $yMT
bodytie MT [evens 8]
# Its sources also reach VDDA in metal: a track to a metal3 line at x = -53.5 up to the loads' VDDA.
track MT [evens 8] [expr {$yMT + 2.0}] 1.2 -54.0
m3 -53.5 [expr {$yMT + 1.4}] [expr {$yMP + 4.2}]
via via2 -53.5 [expr {$yMT + 2.0}] 0.5 0.8
via via2 -53.5 [expr {$yMP + 3.5}] 0.5 1.0
track MT [odds 8] [expr {$yMT - 2.0}]
set yg [gate MT 1 -46.5]
gate2m3 -45.0 $yg
m3 0 [expr {$yR2 - 0.6}] [expr {$yMT - 1.4}]
foreach y [list $yR1 $yR2 [expr {$yMT - 2.0}]] { via via2 0 $y 0.5 0.8 }

# --- PMOS cascodes MPC1|MPC2 40/4 nf 4, mirrored about x = 0, and loads MP1/MP2 28/14 ---
# MPC1 (left) columns P1 LEFT P1 LEFT P1, MPC2 (right) P2 OUT P2 OUT P2: the rings abut on the
# axis, where P1 meets P2. Sources on a track above the diffusion, drains on one below, each
# track stopping at the axis.
# The loads are one 56/14 nf 4 cell on the axis, fingers A B B A (A = MP1, B = MP2): its columns
# are P1 VDDA P2 VDDA P1, so the pair shares its sources and a gradient across the row moves both.
dev MPC1 $P 40 4 4 -9.25 $yMPC
dev MPC2 $P 40 4 4 9.25 $yMPC
dev MP $P 56 14 4 0 $yMP
set ygc [gate MPC1 1 -50.0 17.0]
# The cells' guard-ring metal stops short of the joint: a metal1 bridge over the bottom ring.
rect metal1 -1.0 [expr {$yMPC-5.77}] 1.0 [expr {$yMPC-5.54}]
track MPC1 [evens 4] [expr {$yMPC + 2.5}] 1.2 -18.2 -0.2
track MPC2 [evens 4] [expr {$yMPC + 2.5}] 1.2 0.2 18.2
track MPC1 [odds 4] [expr {$yMPC - 2.5}] 1.2 -18.2 -0.2
track MPC2 [odds 4] [expr {$yMPC - 2.5}] 1.2 0.2 18.2
bodytie MP {1 3}
track MP {1 3} [expr {$yMP + 3.5}] 1.4 -55.0 141.5
# P1 (outer columns) and P2 (the middle one) on tracks across the whole cell, mirror images of
# each other: each leaves at its own side for its line at x = -12 or +12 down to the cascodes.
track MP {0 4} [expr {$yMP - 3.5}] 1.4 -29.0 29.0
track MP {2} [expr {$yMP - 1.2}] 1.4 -29.0 29.0
set ygp [gate MP 1 -46.5 29.08]
gate2m3 -45.0 $ygp
m3 -45.0 [expr {$yg - 0.3}] [expr {$ygp + 0.3}]
set yc [expr {$yMPC + 2.5}]
foreach {x} {-12.0 12.0} yt [list [expr {$yMP - 3.5}] [expr {$yMP - 1.2}]] {
    m3 $x [expr {$yc - 0.6}] [expr {$yt + 0.7}]
    via via2 $x $yc 0.5 0.8
    via via2 $x $yt 0.5 0.8
}

# --- NMOS cascodes MC1|MC2 16/8 nf 2, mirrored about x = 0, over sinks MB1/MB2 12/20 ---
# MC1 (left) columns F1 LEFT F1, MC2 (right) F2 OUT F2: F1 meets F2 at the axis. The two NMOS
# cells keep 1 um between their rings: their HV n+ implants need 0.7 um (hvntm.2). Sources on a
# track above the diffusion, out to the F1 line at x = -85.5 and the F2 line at x = +85.5.
# The sinks are one 24/20 nf 4 cell on the axis, fingers A B B A (A = MB1, B = MB2): columns
# F1 VSS F2 VSS F1, the sources shared and tied to the ring.
dev MC1 $N 16 8 2 -9.46 $yMC
dev MC2 $N 16 8 2 9.46 $yMC
dev MB $N 24 20 4 0 $yMB
track MC1 {0 2} [expr {$yMC + 2.0}] 1.2 -86.0 -0.2
track MC2 {0 2} [expr {$yMC + 2.0}] 1.2 0.2 86.0
track MC1 {1} [expr {$yMC - 2.0}]
track MC2 {1} [expr {$yMC - 2.0}]
set ygn [gate MC1 1 -60.0 17.5]
bodytie MB {1 3}
track MB {1 3} [expr {$yMB - 1.5}] 1.0 -55.0 137.0
# F1 (outer columns) and F2 (the middle one) on tracks across the whole cell, mirror images of
# each other, out to the F1 line at x = -85.5 and the F2 line at x = +85.5.
track MB {0 4} [expr {$yMB + 1.5}] 1.0 -86.0 41.0
track MB {2} $yMB 1.0 -41.0 86.0
set ygb [gate MB]
via via2 -85.5 [expr {$yMC + 2.0}] 0.5 0.8
via via2 85.5 [expr {$yMC + 2.0}] 0.5 0.8
via via2 -85.5 [expr {$yMB + 1.5}] 0.5 0.6
via via2 85.5 $yMB 0.5 0.6

# --- LEFT (-6) and OUT (+6): MPC drains, MC drains; LEFT also the sinks' gates ---
m3 -6.0 [expr {$ygb - 0.3}] [expr {$yMPC - 1.9}]
m3 6.0 [expr {$yMC - 2.6}] [expr {$yMPC - 1.9}]
foreach x {-6.0 6.0} {
    via via2 $x [expr {$yMPC - 2.5}] 0.5 0.8
    via via2 $x [expr {$yMC - 2.0}] 0.5 0.8
}
gate2m3 -6.0 $ygb
set yOUT [expr {$yR1 + 6.01 + 2.0}]
m2 5.5 $yOUT 1.0 93.0
via via2 6.0 $yOUT 0.5 0.8

# --- CC 40 x 40 um MIM: top plate OUT on metal4, bottom plate VSS on metal3 ---
box [u 95.0] [u 20.0] [u 95.0] [u 20.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 40 l 40 wmax 40 lmax 40
rect metal3 91.6 [expr {$yOUT - 0.6}] 93.6 [expr {$yOUT + 0.6}]
via via2 92.0 $yOUT 0.5 0.6
via via3 93.1 $yOUT 0.5 0.6
rect metal4 92.7 [expr {$yOUT - 0.6}] 97.0 [expr {$yOUT + 0.6}]
rect metal3 130.0 -2.0 135.0 20.2
via via2 132.5 [expr {$yMB - 1.5}] 4.0 0.6

# --- Follower sink MS 8/4 and native follower MF 40/2 nf 8, below CC ---
dev MS $N 8 4 1 96.0 $yMC
dev MF nfet_05v0_nvt 40 2 8 112.0 $yMC
bodytie MS {0}
rect metal1 [expr {[colx MS 0]-0.25}] [expr {$yMB - 2.0}] [expr {[colx MS 0]+0.25}] [expr {$yMC - 4.655}]
via via1 [colx MS 0] [expr {$yMB - 1.5}] 0.32 0.6
track MS {1} [expr {$yMC - 1.2}] 0.8 97.8 121.0
track MF [evens 8] [expr {$yMC - 1.2}] 0.8 97.8 121.0
track MF [odds 8] [expr {$yMC + 1.2}] 0.8 103.0 141.5
m3 141.0 [expr {$yMC + 0.7}] [expr {$yMP + 4.2}]
via via2 141.0 [expr {$yMC + 1.2}] 0.5 0.6
via via2 141.0 [expr {$yMP + 3.5}] 0.5 1.0
set ygf [gate MF 1 102.5 126.0]
set ygs [gate MS 1 89.0 97.7]

# --- Ports, labelled on metal in the top cell ---
pin INP metal3 -90.5 [expr {$yINPb}] -89.5 [expr {$yINPt}]
pin INN metal2 88.5 [expr {$yINN - 0.9}] 90.5 [expr {$yINN + 0.9}]
pin OUT metal2 88.0 [expr {$yOUT - 0.5}] 91.0 [expr {$yOUT + 0.5}]
pin GATE metal1 124.0 [expr {$ygf - 0.115}] 126.0 [expr {$ygf + 0.115}]
pin VREF metal2 118.0 [expr {$yMC - 1.6}] 121.0 [expr {$yMC - 0.8}]
pin VBP metal3 -45.5 [expr {$yg + 2.0}] -44.5 [expr {$yg + 6.0}]
pin VBPC metal1 -50.0 [expr {$ygc - 0.115}] -47.0 [expr {$ygc + 0.115}]
pin VBN metal1 89.0 [expr {$ygs - 0.115}] 91.0 [expr {$ygs + 0.115}]
pin VBNC metal1 -60.0 [expr {$ygn - 0.115}] -57.0 [expr {$ygn + 0.115}]
pin VDDA metal2 -55.0 [expr {$yMP + 2.8}] -52.0 [expr {$yMP + 4.2}]
pin VSS metal2 -55.0 [expr {$yMB - 2.0}] -52.0 [expr {$yMB - 1.0}]

select top cell
gds write kalvo_amp.gds
quit -noprompt
