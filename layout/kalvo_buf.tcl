# kalvo_buf layout: RC filter, native-pair OTA and output stage, on the kit's device generators.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   ../../layout/kalvo_buf.tcl   (make layout); writes kalvo_buf.gds there.
# Plan, left to right:
#   metal3 lines beside the OTA (VBPF, VBNF, EN, VBPCF, VF, DA);
#   the OTA centred on x = 0 (the axis of symmetry), bottom to top: the tail MTN, MTS; the native
#   input pair ABBA over BAAB (A = MI1x on VF, B = MI2x on VREF_BUF); the native cascodes
#   MNCA|MNCB; the PMOS cascodes MPCA|MPCB; the mirror MPA/MPB and MNU; CF and CC above it, and
#   over them the resistor row (RF's four units as a serpentine between dummies, then RBP, RBC and
#   RBN, all 0.35/332 units at the generator's pitch, one tap ring);
#   a field of metal3 lines, one a net, between the OTA and the output column;
#   the output column (MPD, MSKS, MSK, MN, MCSN, then MCS, MPV, MPVS, MSH, MH) beside the
#   VREF_BUF pin, and RC, RX right of it.
# Below everything: a channel of metal4 lines (VBNF, VBPF, VBPCF, EN, VDDA, VSS) that joins the
# lines beside the OTA, the tail and the output column, and under it the small MIMs (CDA, CBN,
# CBC, CBP, CDB), each joined to its nets in metal3 and metal4.
# The mirror MPA/MPB is one nf 4 cell, fingers A B B A (columns PA VDDA PB VDDA PA): the pair
# shares its source columns. The cascodes MPCA|MPCB and MNCA|MNCB are matched pairs side by side,
# mirrored about the axis, so that only their sources meet there; interleaved fingers would put an
# NA column beside an OUT column, the two high-impedance nodes (as in kalvo_amp's drawing).
# Each device's fingers run vertically; drains and sources reach metal2 tracks across the device
# (via1 on each column of the track's net); metal3 lines join the tracks. Gates: a metal1 strap
# over the top gate contacts (the pair also uses its bottom ones). Body-tied sources drop in
# metal1 to the guard ring's bottom side.

snap internal
cellname create kalvo_buf
load kalvo_buf
edit
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} { box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]; paint $layer }
proc via {layer x y {w 0.32} {h 0.32}} { rect $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc m2 {x1 y h x2} { rect metal2 $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}] }
proc m3 {x y1 y2 {w 1.0}} { rect metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m4 {x1 y h x2} { rect metal4 $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}] }
proc m4v {x y1 y2 {w 0.9}} { rect metal4 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# via2 with a metal2 pad, via3 with metal3 and metal4 pads
proc v2 {x y} { rect metal2 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]; via via2 $x $y 0.5 0.5 }
proc v3 {x y} { foreach l {metal3 metal4} { rect $l [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y+0.45}] }; via via3 $x $y 0.5 0.5 }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
# A label of an inner net that the benches probe (not a port)
proc lab {name layer x y} { box [u $x] [u $y] [u $x] [u $y]; label $name c $layer }

# A device from the kit's generator, with its finger pitch (l + 0.29 um) and half sizes recorded
# (as in kalvo_amp's script). (cx, cy) is the centre of the diffusion. Without bottom gate contacts
# the generator's cell is shorter and its diffusion sits 0.18 um (PMOS) or 0.155 um (NMOS) below
# the cell's centre. D: cx cy wf l nf p hx hy(centre to the bottom ring) gate-contact offset top
# bot: 0 gate contacts on top only, 1 top and bottom, -1 bottom only (the mirror image of 0).
proc dev {name kind w l nf cx cy {bot 0} {opts {}}} {
    global D
    set wf [expr {$w / double($nf)}]
    set p [expr {$l + 0.29}]
    set hx [expr {$nf * $p / 2 + 0.67}]
    set isp [string match pfet* $kind]
    if {$bot == 1} {
        set hy [expr {$wf / 2 + ($isp ? 1.01 : 0.965)}]
        set fy $cy
    } elseif {$bot == -1} {
        set hy [expr {$wf / 2 + ($isp ? 0.835 : 0.81)}]
        set fy [expr {$cy - ($isp ? 0.18 : 0.155)}]
    } else {
        set hy [expr {$wf / 2 + ($isp ? 0.835 : 0.81)}]
        set fy [expr {$cy + ($isp ? 0.18 : 0.155)}]
    }
    set D($name) [list $cx $cy $wf $l $nf $p $hx [expr {$cy - $fy + $hy}] [expr {$isp ? 0.205 : 0.16}] [expr {$fy + $hy - $cy}]]
    box [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]] [u [expr {$cx - $hx}]] [u [expr {$fy - $hy}]]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $wf l $l nf $nf topc [expr {$bot >= 0}] botc [expr {$bot != 0}] viagb 100 {*}$opts
}
# The centre height that puts a device's cell bottom at yb
proc cyat {kind wf yb {bot 0}} {
    set isp [string match pfet* $kind]
    if {$bot} { return [expr {$yb + $wf / 2 + ($isp ? 1.01 : 0.965)}] }
    return [expr {$yb + $wf / 2 + 0.655}]
}
proc top {name} { lassign $::D($name) cx cy wf l nf p hx hy off ht; return [expr {$cy + $ht}] }
proc colx {name k} { lassign $::D($name) cx cy wf l nf p; return [expr {$cx + ($k - $nf / 2.0) * $p}] }
# via1 on columns ks at height y (absolute), on a metal2 track of height h across the device.
proc track {name ks y {h 1.2} {x1 {}} {x2 {}}} {
    lassign $::D($name) cx cy wf l nf p hx
    foreach k $ks { via via1 [colx $name $k] $y 0.32 [expr {max(0.32, $h - 0.2)}] }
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
# A gate strap's via1, metal2 jog and via2 onto a metal3 line at x (the strap reaches x - 1.2).
proc gate2m3 {x y} { via via1 [expr {$x-1.2}] $y; rect metal2 [expr {$x-1.45}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]; via via2 $x $y 0.5 0.5 }

set P pfet_g5v0d10v5
set N nfet_g5v0d10v5
set NV nfet_05v0_nvt

# The MIM arrays' bottom edge (CF and CC over the OTA; the resistor row over them)
set yA 80.0

# ============================ Resistor row (top) ============================
# Sixteen 0.35/332 units from the kit's generator, each turned to lie along x, stacked at the
# generator's own pitch for nx > 1 (0.83 um: 0.48 um between bodies), over the MIMs: a dummy,
# RF1-RF4, a dummy, RBP1-RBP3, RBC1-RBC3, RBN3-RBN1, a dummy; one tap ring (VSS) round them.
# Each unit end is a metal1 pad; neighbours in a string are joined by a metal1 bridge over their
# pads, so each string is a serpentine. The filtered ends leave on the left, down metal3 lines
# beside the OTA: RF runs VREF (slot 1) to VF (slot 4, the line at x = -172); RBP from VBP (slot 6,
# right) to VBPF (slot 8, the line at -180.5); RBC from VBPC (slot 9, right) to VBPCF (slot 11,
# the line at -174); RBN from VBN (slot 14, right) to VBNF (slot 12, the line at -178.5).
set rp 0.83
set rl 332.0
set rx0 -168.08
set ry0 [expr {$yA + 118.1}]
proc rys {i} { return [expr {$::ry0 + $i * $::rp + 0.175}] }
set rnames {RD1 RF1 RF2 RF3 RF4 RD2 RBP1 RBP2 RBP3 RBC1 RBC2 RBC3 RBN3 RBN2 RBN1 RD3}
set i 0
foreach n $rnames {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $n w 0.35 l $rl guard 0
    select cell $n
    rotate 90
    move to [u $rx0] [u [expr {[rys $i] - 0.175}]]
    select clear
    incr i
}
# pads: metal1 0.03 to 2.135 um in from each end of the poly (336.16 um); pad centres
set rx1 [expr {$rx0 + $rl + 4.16}]
set xpl [expr {$rx0 + 1.08}]
set xpr [expr {$rx1 - 1.08}]
proc bridge {i j x} { rect metal1 [expr {$x - 0.5}] [expr {[rys $i] - 0.125}] [expr {$x + 0.5}] [expr {[rys $j] + 0.125}] }
foreach {i j} {1 2  3 4  7 8  10 11  12 13} { bridge $i $j $xpr }
foreach {i j} {2 3  6 7  9 10  13 14} { bridge $i $j $xpl }
# Tap ring (VSS), 0.5 um from the poly, 0.6 um wide
set rgx0 [expr {$rx0 - 1.1}]; set rgx1 [expr {$rx1 + 1.1}]
set rgy0 [expr {$ry0 - 1.1}]; set rgy1 [expr {[rys 15] + 0.175 + 1.1}]
foreach {x1 y1 x2 y2} [list $rgx0 $rgy0 $rgx1 [expr {$rgy0 + 0.6}]  $rgx0 [expr {$rgy1 - 0.6}] $rgx1 $rgy1 \
                          $rgx0 $rgy0 [expr {$rgx0 + 0.6}] $rgy1  [expr {$rgx1 - 0.6}] $rgy0 $rgx1 $rgy1] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
# Dummies: both ends strapped in metal1 to the ring
foreach i {0 5 15} {
    set y [rys $i]
    rect metal1 $rgx0 [expr {$y - 0.125}] [expr {$xpl + 0.5}] [expr {$y + 0.125}]
    rect metal1 [expr {$xpr - 0.5}] [expr {$y - 0.125}] $rgx1 [expr {$y + 0.125}]
}
# Channel lines (metal4) under the OTA, top to bottom
set yVBNF -6.0; set yVBPF -8.0; set yVBPCF -10.0; set yEN -12.0; set yVDDA -14.0; set yVSS -16.0
foreach y [list $yVBNF $yVBPF $yVBPCF $yEN $yVDDA $yVSS] { m4 -181.0 $y 1.0 191.0 }
# the small MIMs' row below the channel, and the height of its metal4 feeds
set yM -46.0
set ytp [expr {$yM + 24.4 + 1.85}]
# An end that leaves: via1 on its pad, metal2 along the slot out over the ring to x
proc rright {i x} { set y [rys $i]; via via1 $::xpr $y; rect metal2 $::xpr [expr {$y-0.16}] $x [expr {$y+0.16}] }
proc rleft {i x} { set y [rys $i]; via via1 $::xpl $y; rect metal2 $x [expr {$y-0.16}] $::xpl [expr {$y+0.16}] }
# VREF: slot 1's left end, a metal2 pin left of the ring
rleft 1 -182.0
pin VREF metal2 -182.0 [expr {[rys 1]-0.16}] -180.5 [expr {[rys 1]+0.16}]
# The filtered ends onto their lines: VF, VBPF, VBPCF, VBNF
set xVF -172.0; set xVBPF -180.5; set xVBPCF -174.0; set xVBNF -178.5
foreach {i x} [list 4 $xVF 8 $xVBPF 11 $xVBPCF 12 $xVBNF] {
    rleft $i [expr {$x - 0.4}]
    v2 $x [rys $i]
}
# VBPF's line down to the channel
m3 $xVBPF [expr {$yVBPF - 0.45}] [expr {[rys 8] + 0.45}]
v3 $xVBPF $yVBPF
lab VBPF metal3 $xVBPF 100.0
# VBNF's line down past the channel to CBN
m3 $xVBNF [expr {$ytp + 0.75}] [expr {[rys 12] + 0.45}]
lab VBNF metal3 $xVBNF 100.0
# the filtered line onto the channel's VBNF line, which takes it to the gates of MTN and MSK
v3 $xVBNF $yVBNF
# VBP, VBPC and VBN: metal2 pins right of the ring
foreach {i n} {6 VBP 9 VBPC 14 VBN} {
    rright $i 172.0
    pin $n metal2 170.5 [expr {[rys $i]-0.16}] 172.0 [expr {[rys $i]+0.16}]
}
# VBNC: the schematic's port has no device in kalvo_buf; its pin stands alone above the ring
pin VBNC metal2 170.5 [expr {$rgy1 + 1.0}] 172.0 [expr {$rgy1 + 1.4}]
# VSS: the ring's bottom side down in metal3 to CF's plate (VSS)
via via1 -101.0 [expr {$rgy0 + 0.3}]
rect metal2 -101.3 [expr {$rgy0 + 0.05}] -98.7 [expr {$rgy0 + 0.55}]
via via2 -99.0 [expr {$rgy0 + 0.3}] 0.5 0.5
m3 -99.0 177.0 [expr {$rgy0 + 0.75}]

# ============================ OTA (centred on x = 0) ============================
# Row heights: NMOS cells 1 um apart (their HV n+ implants need 0.7 um, hvntm.2), PMOS cells of
# one well 0.8 um apart (the wells merge, the rings' contacts keep their spacing), NMOS to PMOS 4 um.
set yT [cyat $N 2 2.0]
# The pair's rows keep 4 um to their neighbours and to each other, for the gate lines off the cells.
set yR2 [cyat $NV 8 [expr {$yT + 1.965 + 4.0}] 1]
set yR1 [cyat $NV 8 [expr {$yR2 + 4.965 + 4.0}] 1]
set yNC [cyat $NV 8 [expr {$yR1 + 4.965 + 4.0}]]
set yPC [cyat $P 10 [expr {$yNC + 4.965 + 4.0}]]
set yMP [cyat $P 12 [expr {$yPC + 6.015 + 0.8}]]

# --- Input pair: native 96/6.5 nf 12 units, ABBA over BAAB ---
set ux {-125.73 -41.91 41.91 125.73}
set rows [list $yR1 {MI1a MI2a MI2b MI1b} $yR2 {MI2c MI1c MI1d MI2d}]
# VF is the filter's node (1.2 MOhm, 20 pF): a switching net's wire next to it kicks it on EN_BUF's
# edges, VREF_BUF's most of all (notes: buf-layout-vf-coupling). So each unit has gate contacts on
# its own line's side only; the gate lines run off the cells, 2 um from the rings, VF above and
# below the pair, VREF_BUF between the rows; each unit's strap reaches its line through a metal2
# strip over its own contacts and a stub over the ring at the unit's left end; source and drain
# contacts and column metal cover 40 % of each finger, and the tracks over the gates are 0.5 um.
set yVFt [expr {$yR1 + 4.965 + 2.0}]
set yVFb [expr {$yR2 - 4.965 - 2.0}]
set yVB [expr {($yR1 + $yR2) / 2}]
foreach {yr names} $rows {
    foreach name $names x $ux {
        # each unit has gate contacts on its line's side only: no contact of one input faces the
        # other input's line
        set a [expr {[string index $name 2] == 1}]
        set side [expr {($yr == $yR1) == $a ? 1 : -1}]
        dev $name $NV 96 6.5 12 $x $yr [expr {$side > 0 ? 0 : -1}] {diffcov 40 viasrc 40 viadrn 40}
    }
    foreach name $names {
        set a [expr {[string index $name 2] == 1}]
        # sources (TAILN) on the middle track; A drains (DA) above, B drains (DB) below. DA's
        # track runs the row's length; DB's only over the B units, to lines in the gaps at
        # x = -83.82 and +83.82, so that it crosses no A gate (VF).
        track $name [evens 12] $yr 0.5 -167.0 167.0
        if {$a} {
            track $name [odds 12] [expr {$yr + 1.0}] 0.5 -170.5 170.5
        } else {
            lassign $D($name) cx
            if {$yr == $yR1} { set x1 -83.02; set x2 84.22 } elseif {$cx < 0} { set x1 -167.02; set x2 -83.42 } else { set x1 83.42; set x2 167.02 }
            track $name [odds 12] [expr {$yr - 1.0}] 0.5 $x1 $x2
        }
        # A gates reach VF at the outer rows' edges, B gates VREF_BUF between the rows
        set side [expr {($yr == $yR1) == $a ? 1 : -1}]
        set yg [gate $name $side]
        lassign $D($name) cx - - - - - hx
        for {set j 0} {$j < 12} {incr j} { via via1 [expr {$cx + ($j - 5.5) * 6.79}] $yg }
        set xs [expr {$cx - $hx}]
        m2 [expr {$xs - 0.16}] $yg 0.5 [expr {$cx + 5.5 * 6.79 + 0.3}]
        set yl [expr {$a ? ($side > 0 ? $yVFt : $yVFb) : $yVB}]
        rect metal2 [expr {$xs - 0.16}] [expr {min($yg, $yl)}] [expr {$xs + 0.16}] [expr {max($yg, $yl)}]
    }
}
m2 -172.5 $yVFt 0.5 [expr {[lindex $ux 3] - 41.41 + 0.16}]
m2 -172.5 $yVFb 0.5 [expr {[lindex $ux 3] - 41.41 + 0.16}]
m2 [expr {[lindex $ux 0] - 41.41 - 0.16}] $yVB 0.5 174.5
# VF line at x = -172: the pair's A gates, CF above, RF's end in the row on top
m3 $xVF [expr {$yVFb - 0.45}] [expr {[rys 4] + 0.45}]
foreach y [list $yVFt $yVFb] { v2 $xVF $y }
lab VF metal3 $xVF 70.0
# DA line at x = -170 and DB at +170: the pair's drains, the native cascodes' sources, CDA, CDB
foreach x {-170.0 170.0} {
    m3 $x -20.2 [expr {$yNC + 2.6}]
    via via2 $x [expr {$yNC + 2.0}] 0.5 0.8
}
foreach y [list [expr {$yR1 + 1.0}] [expr {$yR2 + 1.0}]] { v2 -170.0 $y }
# DB: the B units' tracks to the lines at x = -83.82 (row 2's left unit) and +83.82 (the others
# and MNCB's sources), joined in metal4 under the pair
set yDB4 4.8
v2 83.82 [expr {$yR1 - 1.0}]; v2 83.82 [expr {$yR2 - 1.0}]; v2 -83.82 [expr {$yR2 - 1.0}]
via via2 83.82 [expr {$yNC + 2.0}] 0.5 0.8
m3 83.82 [expr {$yDB4 - 0.45}] [expr {$yNC + 2.6}]
m3 -83.82 [expr {$yDB4 - 0.45}] [expr {$yR2 - 0.55}]
v3 83.82 $yDB4; v3 -83.82 $yDB4
m4 -84.27 $yDB4 0.9 84.27

# --- Tail: MTN 2/4 (drain TAILN on the axis) and its switch MTS 2/0.5 ---
dev MTN $N 2 4 1 -2.145 $yT
dev MTS $N 2 0.5 1 2.735 $yT
track MTN {1} [expr {$yT + 0.55}] 0.5
track MTN {0} [expr {$yT - 0.55}] 0.5 -4.5 3.45
track MTS {1} [expr {$yT - 0.55}] 0.5 -4.5 3.45
bodytie MTS {0}
# TAILN on the axis, from the tail's drain up through both pair rows
m3 0 [expr {$yT + 0.1}] [expr {$yR1 + 0.6}]
v2 0 [expr {$yT + 0.55}]
foreach y [list $yR1 $yR2] { v2 0 $y }
# MTN's gate to the channel's VBNF line, MTS's gate to EN
set yg [gate MTN 1 -10.45]
gate2m3 -9.0 $yg
m3 -9.0 [expr {$yVBNF - 0.45}] [expr {$yg + 0.3}]
v3 -9.0 $yVBNF
set yg [gate MTS 1 {} 8.2]
via via1 7.8 $yg; rect metal2 7.55 [expr {$yg-0.3}] 9.3 [expr {$yg+0.3}]; via via2 9.0 $yg 0.5 0.5
m3 9.0 [expr {$yEN - 0.45}] [expr {$yg + 0.3}]
v3 9.0 $yEN
# MTS's ring (its source) to the channel's VSS line
set yr [expr {$yT - 1.655}]
via via1 2.47 $yr; m2 2.3 $yr 0.5 6.9; v2 6.5 $yr
m3 6.5 [expr {$yVSS - 0.45}] [expr {$yr + 0.4}]
v3 6.5 $yVSS

# --- Native cascodes MNCA|MNCB 32/5 nf 4, mirrored about x = 0, 1 um between their rings ---
# MNCA columns DA NA DA NA DA, MNCB DB OUT DB OUT DB: DA meets DB at the axis.
dev MNCA $NV 32 5 4 -11.75 $yNC
dev MNCB $NV 32 5 4 11.75 $yNC
track MNCA {0 2 4} [expr {$yNC + 2.0}] 1.2 -170.5 -0.8
track MNCB {0 2 4} [expr {$yNC + 2.0}] 1.2 0.8 170.5
track MNCA {1 3} [expr {$yNC - 2.0}]
track MNCB {1 3} [expr {$yNC - 2.0}]
# VCN: one strap over both gates, out in metal2 to the VCN line of the field
set ygn [gate MNCA 1 -22.2 26.0]
via via1 25.8 $ygn
m2 25.6 $ygn 0.5 178.5

# --- PMOS cascodes MPCA|MPCB 40/4 nf 4, mirrored about x = 0, rings abutted on the axis ---
# MPCA columns PA NA PA NA PA, MPCB PB OUT PB OUT PB: PA meets PB at the axis.
dev MPCA $P 40 4 4 -9.25 $yPC
dev MPCB $P 40 4 4 9.25 $yPC
rect metal1 -1.0 [expr {$yPC-5.77}] 1.0 [expr {$yPC-5.54}]
track MPCA [evens 4] [expr {$yPC + 2.5}] 1.2 -18.2 -0.2
track MPCB [evens 4] [expr {$yPC + 2.5}] 1.2 0.2 18.2
track MPCA [odds 4] [expr {$yPC - 2.5}] 1.2 -18.2 -0.2
track MPCB [odds 4] [expr {$yPC - 2.5}] 1.2 0.2 18.2
# VBPCF: the strap out to the line at x = -174, which comes up from the channel
set ygc [gate MPCA 1 -175.45 17.0]
gate2m3 -174.0 $ygc
m3 -174.0 [expr {$yVBPCF - 0.45}] [expr {[rys 11] + 0.45}]
v3 -174.0 $yVBPCF

# --- Mirror MPA/MPB: one 48/20 nf 4 cell on the axis, fingers A B B A ---
dev MP $P 48 20 4 0 $yMP
bodytie MP {1 3}
set yVDDAo [expr {$yMP + 3.5}]
track MP {1 3} $yVDDAo 1.4 -41.0 180.5
track MP {0 4} [expr {$yMP - 3.5}] 1.4 -41.0 41.0
track MP {2} [expr {$yMP - 1.2}] 1.4 -41.0 41.0
set ygp [gate MP 1 -47.5]
# PA (x = -12) and PB (x = +12): mirror drains down to the cascodes' sources
foreach x {-12.0 12.0} yt [list [expr {$yMP - 3.5}] [expr {$yMP - 1.2}]] {
    m3 $x [expr {$yPC + 2.5 - 0.6}] [expr {$yt + 0.7}]
    via via2 $x [expr {$yPC + 2.5}] 0.5 0.8
    via via2 $x $yt 0.5 0.8
}
# NA (x = -6): MNCA's and MPCA's drains, the mirror's gate; OUT (x = +6): MNCB's and MPCB's drains
m3 -6.0 [expr {$yNC - 2.6}] [expr {$ygp + 0.3}]
m3 6.0 [expr {$yNC - 2.6}] [expr {$yPC - 1.9}]
foreach x {-6.0 6.0} {
    via via2 $x [expr {$yPC - 2.5}] 0.5 0.8
    via via2 $x [expr {$yNC - 2.0}] 0.5 0.8
}
gate2m3 -6.0 $ygp
lab NA metal3 -6.0 [expr {$yPC}]
set yOUTo [expr {$yNC + 4.965 + 2.0}]
m2 5.5 $yOUTo 1.0 176.5
via via2 6.0 $yOUTo 0.5 0.8

# --- MNU 1/0.5: pulls NA to VDDA while EN is low ---
set yNU [cyat $P 1.0 [expr {$yMP - 6.655}]]
dev MNU $P 1 0.5 1 -50.0 $yNU
bodytie MNU {0}
# its ring to the mirror's ring (bottom sides at one height); the mirror's sources tie that to VDDA
rect metal1 -50.0 [expr {$yMP - 6.655 - 0.085}] -40.0 [expr {$yMP - 6.655 + 0.085}]
track MNU {1} $yNU 0.5 -49.8 -45.6
v2 -46.0 $yNU
m3 -46.0 [expr {$yNU - 0.4}] [expr {$ygp + 0.3}]
gate2m3 -46.0 $ygp
set yg [gate MNU 1 -177.45]
gate2m3 -176.0 $yg
m3 -176.0 [expr {$yEN - 0.45}] [expr {$yg + 0.3}]
v3 -176.0 $yEN

# ============================ The field of lines and the output column ============================
# One metal3 line a net, 2 um apart; tracks of the OTA reach them from the left, tracks of the
# output column from the right. The OTA's lines take the first four.
set F [dict create VREF_BUF 174 OUT 176 VCN 178 VDDA 180 VBNF 182 VBPF 184 EN 186 ENB 188 VSS 190 \
           CCT 192 SKS 194 PVS 196 GATE 202 VDDS 204]
# every via2 onto a line widens its extent
set ext [dict create]
proc onf {net y} {
    global F ext
    set x [dict get $F $net]
    v2 $x $y
    dict lappend ext $net $y
}
onf VREF_BUF $yVB
onf OUT $yOUTo
onf VCN $ygn
onf VDDA $yVDDAo
# the channel's lines
foreach {n y} [list VBNF $yVBNF VBPF $yVBPF EN $yEN VDDA $yVDDA VSS $yVSS] {
    v3 [dict get $F $n] $y
    dict lappend ext $n $y
}

# Output column at x = 218: NMOS first (1 um apart), then PMOS (0.8 um apart), 4 um between.
# name kind W L nf evens-net odds-net gate-net body-tied-evens
set col {
    MPD  nfet_g5v0d10v5 2 1 1    VSS VREF_BUF ENB 1
    MSKS nfet_g5v0d10v5 20 0.5 4 VSS SKS   EN 1
    MSK  nfet_g5v0d10v5 10 4 1   SKS VREF_BUF VBNF 0
    MN   nfet_05v0_nvt 40 2 8    VREF_BUF X GATE 0
    MCSN nfet_g5v0d10v5 20 0.5 2 CCT OUT   EN 0
    MCS  pfet_g5v0d10v5 20 0.5 2 CCT OUT   ENB 0
    MPV  pfet_g5v0d10v5 4 4 1    PVS VCN   VBPF 0
    MPVS pfet_g5v0d10v5 2 0.5 1  VDDA PVS  ENB 1
    MSH  pfet_g5v0d10v5 36 0.5 6 VDDS VREF_BUF XG 0
    MH   pfet_g5v0d10v5 40 1 4   VDDA VDDS ENB 1
}
set cx 218.0
set yb 5.0
set last n
foreach {name kind w l nf ne no ng body} $col {
    set isp [string match pfet* $kind]
    if {$isp && $last eq "n"} { set yb [expr {$yb + 3.0}] }
    set wf [expr {$w / double($nf)}]
    set cy [cyat $kind $wf $yb]
    # MN and MSH hold the local loop's node (X at MN's drains, XG at MSH's gate): their contacts and
    # column metal cover 40 % of each finger, so that less of each column faces the gates beside it
    set loop [expr {$name in {MN MSH}}]
    dev $name $kind $w $l $nf $cx $cy 0 [expr {$loop ? {diffcov 40 viasrc 40 viadrn 40} : {}}]
    lassign $D($name) - - - - - - hx hy
    if {$loop} { set te 0.5; set th 0.4 } elseif {$wf >= 8} { set te 2.5; set th 1.0 } elseif {$wf >= 5} { set te 1.3; set th 0.8 } elseif {$wf >= 4} { set te 1.05; set th 0.6 } else { set te 0.55; set th 0.5 }
    set xr [expr {$cx + $hx - 0.3}]
    if {$body} {
        bodytie $name [evens $nf]
        track $name [odds $nf] $cy $th [expr {[dict get $F $no] - 0.4}] $xr
        onf $no $cy
    } else {
        track $name [evens $nf] [expr {$cy + $te}] $th [expr {[dict get $F $ne] - 0.4}] $xr
        onf $ne [expr {$cy + $te}]
        if {$no eq "X"} {
            # X, the local loop's node, takes no line: MN's drains straight out right to RX
            set yX [expr {$cy - $te}]
            track $name [odds $nf] $yX $th [expr {$cx - $hx + 0.3}] [expr {$cx + $hx + 7.3}]
        } else {
            track $name [odds $nf] [expr {$cy - $te}] $th [expr {[dict get $F $no] - 0.4}] $xr
            onf $no [expr {$cy - $te}]
        }
    }
    # gate: the strap out to the left, via1, metal2 to its line (XG, MSH's gate: a short stub only)
    set yg [gate $name 1 [expr {$cx - $hx - 1.45}]]
    via via1 [expr {$cx - $hx - 1.2}] $yg
    if {$ng eq "XG"} {
        m2 [expr {$cx - $hx - 3.0}] $yg 0.5 [expr {$cx - $hx - 1.0}]
        pin XG metal2 [expr {$cx - $hx - 3.0}] [expr {$yg - 0.25}] [expr {$cx - $hx - 2.0}] [expr {$yg + 0.25}]
    } else {
        m2 [expr {[dict get $F $ng] - 0.4}] $yg 0.5 [expr {$cx - $hx - 1.0}]
        onf $ng $yg
    }
    # the ring's bottom side to the body's line
    set yr [expr {$cy - $hy}]
    via via1 [expr {$cx - $hx + 0.8}] $yr
    m2 [expr {[dict get $F [expr {$isp ? "VDDA" : "VSS"}]] - 0.4}] $yr 0.5 [expr {$cx - $hx + 1.0}]
    onf [expr {$isp ? "VDDA" : "VSS"}] $yr
    set yb [expr {[top $name] + ($isp ? 0.8 : 1.0)}]
    set last [expr {$isp ? "p" : "n"}]
}

# RX (X to VDDS) and RC (VREF_BUF to VCN): single 0.35 um units with the generator's own ring,
# right of the column. RX's X end sits level with MN's drain track, which runs straight onto it;
# the other ends reach their lines in metal4 over the column.
proc resunit {name l x yb} {
    box [u $x] [u $yb] [u $x] [u $yb]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l
    # poly centre from the generator's placement
    return [list [expr {$x + 0.74}] [expr {$yb + $l/2 + 2.645}]]
}
# an end: via1 on the pad, metal2 up or down to y, via2, via3 beside it, metal4 to the net's line
proc resend {x ypad y net} {
    global F ext
    via via1 $x $ypad
    rect metal2 [expr {$x-0.16}] [expr {min($ypad,$y)}] [expr {$x+0.16}] [expr {max($ypad,$y)}]
    v2 $x $y
    rect metal3 [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+1.45}] [expr {$y+0.45}]
    v3 [expr {$x+1.0}] $y
    set xl [dict get $F $net]
    m4 $xl $y 0.9 [expr {$x+1.0}]
    v3 $xl $y
    dict lappend ext $net $y
}
lassign [resunit RX 160.0 234.0 [expr {$yX - 1.645}]] xc yc
via via1 $xc $yX
pin X metal2 [expr {$xc - 0.5}] [expr {$yX - 0.25}] $xc [expr {$yX + 0.25}]
resend $xc [expr {$yc + 80.0 + 1.0}] [expr {$yc + 80.0 + 3.5}] VDDS
lassign [resunit RC 240.0 240.0 -37.0] xc yc
resend $xc [expr {$yc - 120.0 - 1.0}] [expr {$yc - 120.0 - 3.5}] VREF_BUF
resend $xc [expr {$yc + 120.0 + 1.0}] [expr {$yc + 120.0 + 3.5}] VCN

# ============================ MIMs ============================
# A MIM unit's cell (lower left at the box) is w + 1.86 by w + 0.4 um; its top plate (metal4) spans
# 0.395 to w + 0.005 um of it, and a metal4 strip on the bottom plate runs at w + 1.36 to w + 1.84.
proc mim {name w x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax 60 lmax 60
}
# --- CF (VF) and CC (CCT): 2 x 2 arrays above the OTA on one VSS metal3 plate each ---
# Each column's top plates joined by a metal4 strap, the columns by a metal4 line above the array.
proc mimarray {pre w x0 y0 net xfeed} {
    set px [expr {$w + 3.0}]; set py [expr {$w + 1.5}]
    set k 1
    foreach c {0 1} { foreach r {0 1} { mim ${pre}_$k $w [expr {$x0 + $c*$px}] [expr {$y0 + $r*$py}]; incr k } }
    set x1 [expr {$x0 + $px + $w + 1.86}]; set y1 [expr {$y0 + $py + $w + 0.4}]
    rect metal3 $x0 [expr {$y0 - 2.5}] $x1 $y1
    for {set x [expr {$x0 + 5.0}]} {$x < $x1 - 3.0} {set x [expr {$x + 10.0}]} { via via3 $x [expr {$::yA - 1.5}] 0.5 0.5 }
    set yl [expr {$y1 + 1.5}]
    foreach c {0 1} {
        set xc [expr {$x0 + $c*$px + $w/2}]
        rect metal4 [expr {$xc - 2.0}] [expr {$y0 + 0.395}] [expr {$xc + 2.0}] [expr {$yl + 1.0}]
    }
    m4 [expr {min($xfeed, $x0 + $w/2 - 2.0)}] $yl 2.0 [expr {max($xfeed, $x0 + $px + $w/2 + 2.0)}]
    return $yl
}
set yl [mimarray CF 50 -165.0 $yA VF $xVF]
v3 $xVF $yl
set yl [mimarray CC 56 40.0 $yA CCT [dict get $F CCT]]
v3 [dict get $F CCT] $yl
dict lappend ext CCT $yl
# VSS to the plates: a metal4 line 1.5 um below them from the field's VSS line
m4 -165.5 [expr {$yA - 1.5}] 1.0 190.45
v3 [dict get $F VSS] [expr {$yA - 1.5}]
dict lappend ext VSS [expr {$yA - 1.5}]

# --- Small MIMs below the channel, each 24 x 24 um: top plate from a metal3 stub and metal4,
# bottom plate by metal3 straight up to its channel line. Other metal3 keeps 1.4 um from a
# bottom plate (capm.2b, capm.11) ---
proc small {name x topnet botnet} {
    global yM
    mim $name 24 $x $yM
    set yt [expr {$yM + 24.4}]
    # bottom plate: metal3 up from the cell's top edge to the line
    set xb [expr {$x + 18.0}]
    set yl [set ::y$botnet]
    m3 $xb [expr {$yt - 0.5}] [expr {$yl + 0.45}]
    v3 $xb $yl
    # top plate: a stub down from the line, via3, metal4 onto the plate
    if {$topnet ne ""} {
        set xt [expr {$x + 6.0}]
        set yl [set ::y$topnet]
        m3 $xt [expr {$yt + 1.4}] [expr {$yl + 0.45}]
        v3 $xt $yl
        v3 $xt [expr {$yt + 1.85}]
        m4v $xt [expr {$yM + 23.5}] [expr {$yt + 2.3}]
    }
}
# CDA under the DA line; CBN (VBNF, VSS) fed from the VBNF line at x = -178.5 in metal4; CBC,
# CBP; CDB, fed from the DB line at x = +170 in metal4
small CDA -176.0 "" VSS
small CBN_1 -149.0 "" VSS
small CBN_2 -122.0 "" VSS
small CBC_1 -95.0 VDDA VBPCF
small CBC_2 -68.0 VDDA VBPCF
small CBP_1 -41.0 VDDA VBPF
small CBP_2 -14.0 VDDA VBPF
small CDB 13.0 "" VSS
v3 -170.0 $ytp
m4v -170.0 [expr {$yM + 23.5}] $ytp
v3 $xVBNF [expr {$ytp + 1.2}]
m4 [expr {$xVBNF - 0.45}] [expr {$ytp + 1.2}] 0.9 -115.55
foreach x {-143.0 -116.0} { m4v $x [expr {$yM + 23.5}] [expr {$ytp + 1.2}] }
v3 170.0 $ytp
m4 18.55 $ytp 0.9 170.45
m4v 19.0 [expr {$yM + 23.5}] $ytp

# ============================ Lines of the field, ports ============================
dict for {n ys} $ext {
    set x [dict get $F $n]
    m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.45}] [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
}
lab VCN metal3 [dict get $F VCN] 100.0
lab VBPCF metal4 -100.0 $yVBPCF
foreach n {VREF_BUF OUT GATE EN ENB VDDA VSS} {
    set x [dict get $F $n]
    set y [tcl::mathfunc::max {*}[dict get $ext $n]]
    pin $n metal3 [expr {$x - 0.5}] [expr {$y - 0.45}] [expr {$x + 0.5}] [expr {$y + 0.45}]
}

puts "kalvo_buf: rows T $yT R2 $yR2 R1 $yR1 NC $yNC PC $yPC MP $yMP NU $yNU"
select top cell
puts "kalvo_buf: bbox um [lmap v [box values] {expr {$v * 0.005}}]"
gds write kalvo_buf.gds
quit -noprompt
