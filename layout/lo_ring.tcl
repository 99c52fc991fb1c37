# lo_ring drawn from the kit's device generators: writes build/layout/lo_ring.gds
# (or $LAYOUT_GDS). all sizes in um, origin at the centre of the cluster.
# the four stage cores sit in a 2 x 2 cluster, stages 1 2 over 4 3; the bottom row
# is the top row's image through the x axis. every core has its nfets toward the
# middle, where the p tap row lies on the axis and the links run on m2 (vertical)
# and m3 (horizontal); the starving pfets sit in a row over each row of cores, the
# starving nfets beside the cores, the bias pfets at the ends of the pfet rows and
# mnd and mnu beyond the west p tap strip; mki, the start kick, in the west corners.

source [file join [file dirname [info script]] lib.tcl]

# device sizes (w, l), as in xschem/gen/lo_chain.py; the mirrors' w is one finger's
set S(inv_p) {3 0.35}
set S(inv_n) {1.5 0.15}
set S(lat_p) {0.84 0.35}
set S(lat_n) {0.42 0.15}
set S(park) {0.42 0.25}
set S(park1) {1.5 0.25}
set S(mt) {5.6 0.35}
set S(mb) {2.8 0.35}
set S(mpd) {5.6 0.35}
set S(mpb) {5.6 0.35}
set S(mnd) {2.8 0.35}
set S(mnu) {0.42 0.15}
set S(mpu) {0.42 0.25}
# mps: mpb's drain switch (gate enb), two 5/0.5 fingers; 5 um, not 5.6, so that its gate
# contacts on top clear the row's idac bar
set S(mps) {5 0.5}
# mki: one 12/4 finger a corner, 2 x 48 um2
set S(mki) {12 4}
# fingers of the mirrors: 5.6 um for every pfet, 2.8 um for every nfet, so that each
# ratio holds where the corner models shift a device by its finger size; mb as mt.
# half the fingers of the fourth drawing: each one is a device in the extracted netlist
set F(mt) 10; set F(mb) $F(mt); set F(mpd) 2; set F(mpb) 2; set F(mnd) 2; set F(mps) 2

# hand estimate of wiring before the first drawing, at ~0.1 fF/um on li, m1 and m2 and
# ~0.07 fF/um on m3:
#   each stage output: drain columns and bridges (~4 um of li/m1) 0.4 fF, the
#     strip across the channel and the latch jumper (~3 um) 0.3 fF, gate
#     poly columns and contacts of the next stage and own latch 0.4 fF, the
#     link (3.4 to 7.9 um of m2/m3, vias) 0.3 to 0.6 fF, p/n jumper coupling
#     0.1 fF: about 1.5 to 1.8 fF
#   top1..top4: m2 bar and risers (~12 um) 1.2 fF, mt's drain columns 1 fF: ~2.5 fF
#   bot1..bot4: m1 bar 5 um, m2 to mb 8 um, mb's drains: ~2 fF
#   idac: 25 um of m1 bars, 20 um of m3 trunk, mt gate bars: ~6 fF; ng: ~4 fF
# the second drawing extracted 3.84 to 4.73 fF a stage output; estimate of this one from
# its list: output columns, bridges and strips on li -0.3 to -0.5 fF, eni's m3 off the
# cores -0.3, latch jumpers apart -0.2, p3 and n3 apart -0.3 on those two: 3 to 3.5 fF
# extracted (build/extracted/lo_ring.spice, couplings summed): p1..p3, outp 3.76, 3.37,
# 3.65, 3.75 fF; n1..n3, outn 3.66, 3.33, 3.51, 3.69 fF. li saved 0.4 fF a node, as
# estimated, but eni's m3 only 0.05: its coupling moved to vss, and what is left of it
# (0.15 to 0.27 fF) is the park gates. of each output 0.64 to 0.7 fF goes to vss and
# 0.43 to 0.61 to vdd (fringe of li, poly and m1 over the substrate and the well; p1's
# 1.5 um park the most), 0.3 to 0.43 to bot, 0.25 to 0.29 to top, 0.42 to 0.66 to the
# partner; the core's own wiring is 1.9 fF, the next stage's gate 0.76, the 2 -> 3 link
# 0.65 and each other link about 1.1. top 13.4 to 13.8 fF (9.1 to vdd: the m2 bar over
# the n tap, now 12 um), bot 9.0 to 9.1, idac 46.2, ng 33.4
# the fourth drawing, by its list: latch pfets 0.84 um, their drain columns twice as long
# beside their top columns, and the park devices 0.15 um up, +0.05 to +0.1 fF an output;
# idac's and ng's wiring, mostly gate poly and its fringe to the columns, with the
# mirrors' total width (idac's pfets 284 to 224 um, ng's nfets 132 to 106 um)
# extracted: p1..p3, outp 3.85, 3.46, 3.74, 3.83 fF; n1..n3, outn 3.74, 3.42, 3.59,
# 3.78 fF, 0.08 to 0.09 more a node, 0.06 of it to top (0.31 to 0.35 fF); top 12.5 to
# 12.9 fF (8.9 to vdd, 1.9 to 2.0 to idac, from 2.9), bot 8.4 to 8.5, idac 35.1 (-24%),
# ng 29.6 (-11%: its m1 and m2 runs stay)
# the fifth drawing, by its list: the mirrors in half as many fingers, twice as wide, the
# cores and links as drawn, so the outputs hold; top's m2 bar 5.3 um (from 11), the rows'
# idac bars 20.3 um (from 31.8), mb's gate bars 6 um (from 11.8) and half the gate heads:
# top, idac and ng down, bot much as it was (its m2 bar across mb)
# extracted: p1..p3, outp 3.88, 3.47, 3.77, 3.87 fF; n1..n3, outn 3.76, 3.43, 3.60,
# 3.81 fF, +0.01 to +0.04 a node, some of the fringe to vdd now to vss (no nwell beside
# the cores); top 11.5 to 11.9 fF (8.1 to 8.3 to vdd), bot 7.6 to 8.1, idac 27.4 (-22%),
# ng 22.1 (-25%); 120 devices, from 198

# global transform of stage-local coordinates: x' = cx + x, y' = sy * (Yc + y)
set cx 0; set sy 1; set Yc 3.55
proc T {x y} {
    global cx sy Yc
    return [list [expr {$cx + $x}] [expr {$sy * ($Yc + $y)}]]
}
proc S {layer x1 y1 x2 y2} {
    lassign [T $x1 $y1] a c
    lassign [T $x2 $y2] b d
    R $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}
# square pads and vias, stage-local
proc SQ {layer x y h} { S $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc SV1 {x y} { SQ m1 $x $y 0.16; SQ m2 $x $y 0.16; SQ via1 $x $y 0.13 }
proc SV2 {x y} { SQ m2 $x $y 0.2; SQ m3 $x $y 0.2; SQ via2 $x $y 0.14 }
proc SV3 {x y} { SQ m3 $x $y 0.2; SQ m4 $x $y 0.2; SQ via3 $x $y 0.16 }
proc MC {x y} { SQ mcon $x $y 0.085 }
# poly contact with its li and m1 pads
proc PC {x y} {
    S poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    SQ pc $x $y 0.085
    S li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# device cells and the box of their diffusion in the cell
proc dev {type w l nf args} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf {*}$args guard 0]
    load $c
    box values -100000 -100000 100000 100000
    select area pdiff,ndiff
    set bb [select bbox]
    select clear
    return [list $c {*}[lmap v $bb {expr {$v / 200.0}}]]
}
proc ws {k} { global S; return [lindex $S($k) 0] }
proc ls {k} { global S; return [lindex $S($k) 1] }
# inverters: the output column on li alone (no mcon, no m1), the rail column's m1 only
# at its via; a has its output on the right, b on the left
set D(PAa) [dev pfet_01v8_lvt [ws inv_p] [ls inv_p] 1 topc 0 botc 0 viasrc 0 viadrn -20]
set D(PAb) [dev pfet_01v8_lvt [ws inv_p] [ls inv_p] 1 topc 0 botc 0 viadrn 0 viasrc -20]
set D(PL) [dev pfet_01v8_lvt [ws lat_p] [ls lat_p] 1 topc 0 botc 0]
set D(NAa) [dev nfet_01v8_lvt [ws inv_n] [ls inv_n] 1 topc 0 botc 1 viasrc 0 viadrn -30]
set D(NAb) [dev nfet_01v8_lvt [ws inv_n] [ls inv_n] 1 topc 0 botc 1 viadrn 0 viasrc -30]
# latch nfets: the source column on li alone (l's on the right, m's on the left)
set D(NLl) [dev nfet_01v8_lvt [ws lat_n] [ls lat_n] 1 topc 0 botc 0 viasrc 0]
set D(NLm) [dev nfet_01v8_lvt [ws lat_n] [ls lat_n] 1 topc 0 botc 0 viadrn 0]
set D(PK) [dev pfet_01v8 [ws park] [ls park] 1 topc 0 botc 1]
set D(PK1) [dev pfet_01v8 [ws park1] [ls park1] 1 topc 0 botc 1]
set D(MT) [dev pfet_01v8_lvt [ws mt] [ls mt] $F(mt) topc 1 botc 0]
set D(MB) [dev nfet_01v8 [ws mb] [ls mb] $F(mb) topc 0 botc 1]
set D(MPD) [dev pfet_01v8_lvt [ws mpd] [ls mpd] $F(mpd) topc 1 botc 0]
set D(MPB) [dev pfet_01v8_lvt [ws mpb] [ls mpb] $F(mpb) topc 1 botc 0]
set D(MPS) [dev pfet_01v8_lvt [ws mps] [ls mps] $F(mps) topc 1 botc 0]
set D(MND) [dev nfet_01v8 [ws mnd] [ls mnd] $F(mnd) topc 1 botc 0]
set D(MNU) [dev nfet_01v8 [ws mnu] [ls mnu] 1 topc 1 botc 0]
set D(MPU) [dev pfet_01v8 [ws mpu] [ls mpu] 1 topc 1 botc 0]
set D(MKI) [dev nfet_01v8 [ws mki] [ls mki] 1 topc 1 botc 0]

load lo_ring
select clear

# place device d, stage-local, with its diffusion centred on xc and its
# bottom (top if top = 1) edge on y
proc SP {d name xc y {top 0}} {
    global D sy
    lassign $D($d) c x1 y1 x2 y2
    set ox [expr {$xc - ($x1 + $x2) / 2.0}]
    set oy [expr {$top ? $y - $y2 : $y - $y1}]
    lassign [T $ox $oy] gx gy
    place $c $name $gx $gy [expr {$sy > 0 ? 0 : "v"}]
}

# core columns: inverter a, latch l, latch m, inverter b; their drains face
# the p and n strips at -xs and xs
set xA -1.8; set xL -0.6; set xM 0.6; set xB 1.8; set xs 1.2
# rows: small pfets from yp up, small nfets from yn down; park devices above the latch
# pfets, their gate contacts' poly 0.245 um off the latch gates' ends
set yp 0.55; set yn -0.55; set yk 2.25
# channel tracks: n jumper (to l's gate) on y1, p jumper (to m's gate) on y2
set y1 0.2; set y2 -0.25
# link pins: outputs on yo (latch nfet drains, extended), inputs on yi (a and b gate pads)
set yo -1.4; set yi -2.7
# bot bar under the nfets, top bar over the pfets
set ybot -3.1; set ytop 4.75
# n tap row over the pfets, mt above it
set ytap 4.15; set ymt 5.35

proc core {k} {
    global xA xL xM xB xs yp yn yk y1 y2 yo yi ybot ytop ytap ymt D S
    set hp [expr {[ws inv_p]}]
    set hn [expr {[ws inv_n]}]
    set wl [ws lat_p]; set wn [ws lat_n]
    # pfets (columns at +-0.32), nfets (+-0.22)
    SP PAa MPA$k $xA $yp
    SP PL MPL$k $xL $yp
    SP PL MPM$k $xM $yp
    SP PAb MPB$k $xB $yp
    SP NAa MNA$k $xA $yn 1
    SP NLl MNL$k $xL $yn 1
    SP NLm MNM$k $xM $yn 1
    SP NAb MNB$k $xB $yn 1
    set kd [expr {$k == 1 ? "PK1" : "PK"}]
    set wk [expr {$k == 1 ? [ws park1] : [ws park]}]
    SP $kd MPK$k $xL $yk
    SP PK MPJ$k $xM $yk
    # gates: pfet to nfet in poly across the channel
    foreach x [list $xA $xL $xM $xB] {
        S poly [expr {$x - 0.075}] [expr {$yn + 0.05}] [expr {$x + 0.075}] [expr {$yp - 0.05}]
    }
    # latch gate contacts
    PC $xL $y1
    S poly [expr {$xL - 0.175}] $y1 [expr {$xL + 0.175}] [expr {$yp - 0.05}]
    PC $xM $y2
    # p: a's and l's drains bridged over each row on li, joined by the li strip at -xs
    foreach s {-1 1} {
        S li [expr {$s * ($xs + 0.365)}] [expr {$yp - 0.09}] [expr {$s * ($xs - 0.365)}] [expr {$yp + 0.2}]
        S li [expr {$s * ($xs + 0.465)}] [expr {$yn - 0.2}] [expr {$s * ($xs - 0.465)}] [expr {$yn + 0.04}]
        S li [expr {$s * $xs - 0.085}] [expr {$yn - 0.2}] [expr {$s * $xs + 0.085}] [expr {$yp + 0.2}]
    }
    # latch jumpers on li: p to m's gate on y2, n to l's gate on y1
    S li [expr {-$xs - 0.085}] [expr {$y2 - 0.085}] [expr {$xM + 0.165}] [expr {$y2 + 0.085}]
    S li [expr {$xL - 0.165}] [expr {$y1 - 0.085}] [expr {$xs + 0.085}] [expr {$y1 + 0.085}]
    # park drains: l's (m's) drain column up to the park device's
    S m1 -1.035 [expr {$yp + 0.3}] -0.89 [expr {$yk + 0.2}]
    S m1 0.89 [expr {$yp + 0.3}] 1.035 [expr {$yk + 0.2}]
    # outputs: the latch nfets' drain columns down to the link vias
    foreach s {-1 1} {
        set x [expr {$s * 0.82}]
        S m1 [expr {$x - 0.115}] [expr {$yn - $wn}] [expr {$x + 0.115}] $yo
        SV1 $x $yo
    }
    # inputs: a and b gate pads, down to the link vias
    foreach x [list $xA $xB] {
        S m1 [expr {$x - 0.16}] $yi [expr {$x + 0.16}] [expr {$yn - [ws inv_n] - 0.3}]
        SV1 $x $yi
    }
    # bot: latch sources joined on li and down at x 0 on m1, inverter sources round the outside
    S li -0.465 [expr {$yn - $wn - 0.23}] 0.465 [expr {$yn - $wn + 0.01}]
    MC 0 [expr {$yn - $wn - 0.13}]
    SQ m1 0 [expr {$yn - $wn - 0.13}] 0.145
    S m1 -0.1 [expr {$ybot}] 0.1 [expr {$yn - $wn - 0.13}]
    foreach s {-1 1} {
        S m1 [expr {$s * 2.02}] [expr {$yn - 0.3}] [expr {$s * 2.5}] $yn
        S m1 [expr {$s * 2.3}] [expr {$ybot}] [expr {$s * 2.5}] $yn
    }
    S m1 -2.5 [expr {$ybot - 0.085}] 2.5 [expr {$ybot + 0.085}]
    # top: latch sources joined, up at x 0 on m2; inverter sources up on m2
    S m1 -0.3 [expr {$yp + 0.02}] 0.3 [expr {$yp + $wl - 0.02}]
    SV1 0 [expr {$yp + 0.21}]
    S m2 -0.1 [expr {$yp + 0.21}] 0.1 [expr {$ytop + 0.15}]
    foreach s {-1 1} {
        set x [expr {$s * 2.12}]
        SV1 $x [expr {$yp + $hp - 0.2}]
        S m2 [expr {$x - 0.1}] [expr {$yp + $hp - 0.2}] [expr {$x + 0.1}] [expr {$ytop + 0.15}]
    }
    # eni: vias on the park gate pads, joined on m3
    set ye [expr {$yk - 0.32}]
    foreach x [list [expr {$xL + 0.02}] [expr {$xM - 0.02}]] {
        SV1 $x $ye
        SV2 $x $ye
    }
    S m3 [expr {$xL - 0.18}] [expr {$ye - 0.2}] [expr {$xM + 0.18}] [expr {$ye + 0.2}]
    # up over top's m2 riser, which shields it from p and n, to the row's eni line
    S m3 -0.15 $ye 0.15 [expr {$ytop + 0.15}]
    # vdd: park sources up to the n tap
    S m1 -0.445 [expr {$yk + 0.2}] -0.215 $ytap
    S m1 0.215 [expr {$yk + 0.2}] 0.445 $ytap
}

# stage centres
set h 2.7
set stages [list 1 -$h 1  2 $h 1  3 $h -1  4 -$h -1]
foreach {k x s} $stages {
    set cx $x; set sy $s
    core $k
}

# fingers of mirror k: the kit's pitch l + 0.29, half the diffusion hw, column i at
# xc + (i - n/2) pitch
proc pt {k} { return [expr {[ls $k] + 0.29}] }
proc hw {k} { global F; return [expr {$F($k) * [pt $k] / 2 + 0.145}] }
proc col {k xc i} { global F; return [expr {$xc + ($i - $F($k) / 2.0) * [pt $k]}] }

# mt over the n tap row, from 0.45 um off the middle outward: sources (even columns)
# down to the tap's m1, drains up to the top bar on m2; o = -1 west, 1 east
set xmt [expr {0.45 + [hw mt] - $h}]
# mt's outer edge; eni's trunk on m4 east of the rows, 1.23 um past mpu
set xmt0 [expr {$h + $xmt + [hw mt]}]
set xen [expr {$xmt0 + 2.5}]
foreach {k x s} $stages {
    set cx $x; set sy $s
    set o [expr {$x < 0 ? -1 : 1}]
    set xc [expr {$o * $xmt}]
    SP MT MT$k $xc $ymt
    for {set i 0} {$i <= $F(mt)} {incr i} {
        set x [col mt $xc $i]
        if {$i % 2 == 0} {
            S m1 [expr {$x - 0.115}] [expr {$ytap + 0.3}] [expr {$x + 0.115}] [expr {$ymt + 0.1}]
        } else {
            SV1 $x [expr {$ymt + 0.3}]
            S m2 [expr {$x - 0.1}] [expr {$ytop - 0.15}] [expr {$x + 0.1}] [expr {$ymt + 0.3}]
        }
    }
    set xa [expr {min(-2.22, [col mt $xc 1] - 0.1)}]
    set xb [expr {max(2.22, [col mt $xc [expr {$F(mt) - 1 + $F(mt) % 2}]] + 0.1)}]
    S m2 $xa [expr {$ytop - 0.15}] $xb [expr {$ytop + 0.15}]
}

# starving nfets beside their cores, on the outer side, from 6.2 um out; their gate bars
# at the 1.4 um fingers' height, the diffusion up past the cores' nfets to ymbt
set xmb [expr {6.2 + [hw mb] - $h}]
set ymbb -1.95; set ymbt [expr {$ymbb + [ws mb]}]
# vss strap and bot bar across them on m2, bot at the end of the core's bot column
set yvs [expr {$ymbb + 0.6}]; set ybt -0.3
# p tap strips at both outer edges
set xtap [expr {$h + $xmb + [hw mb] + 0.49 + 0.205}]
foreach {k x s} $stages {
    set cx $x; set sy $s
    set o [expr {$x < 0 ? -1 : 1}]
    set xc [expr {$o * $xmb}]
    SP MB MB$k $xc $ymbt 1
    set yb $ymbb
    set hw [expr {[hw mb] - 0.145}]
    # ng: gate pads joined, down to the axis
    S m1 [expr {$xc - $hw - 0.145}] [expr {$yb - 0.39}] [expr {$xc + $hw + 0.145}] [expr {$yb - 0.16}]
    S m1 [expr {$o * 2.64}] [expr {$Yc * -1}] [expr {$o * 2.94}] [expr {$yb - 0.16}]
    S m1 [expr {$o * 2.64}] [expr {$yb - 0.39}] $xc [expr {$yb - 0.16}]
    # bot: drains (odd columns) on the m2 bar, down on the core's bot column; vss: sources
    # (even columns) on the m2 strap
    set xo [expr {$o * 2.24}]
    for {set i 0} {$i <= $F(mb)} {incr i} {
        set x [col mb $xc $i]
        if {$i % 2 == 1} {
            SV1 $x $ybt
            set xo [expr {$o > 0 ? max($xo, $x + 0.16) : min($xo, $x - 0.16)}]
        } else {
            SV1 $x $yvs
        }
    }
    S m1 [expr {$o * 2.24}] $yn [expr {$o * 2.56}] [expr {$ybt + 0.16}]
    SV1 [expr {$o * 2.4}] $ybt
    S m2 [expr {$o * 2.24}] [expr {$ybt - 0.16}] $xo [expr {$ybt + 0.16}]
    S m2 [expr {$o * 3.4}] [expr {$yvs - 0.16}] [expr {$o * $xtap - $cx}] [expr {$yvs + 0.16}]
}
set cx 0; set sy 1

# the rows of mirrors and bias pfets span xw to xe
set xw [expr {-$xtap + 1.2}]; set xe [expr {$h + $xmt + [hw mt] + 2.055}]
# nwell over each row's pfets and mts
# nwell over each row's cores, and over its mirror row from the n tap up: none over mb
foreach s {1 -1} {
    set sy $s
    S nwell -5.4 [expr {$yp - 0.31}] 5.4 $ytap
    S nwell [expr {$xw - 0.3}] [expr {$ytap - 0.2}] [expr {$xe + 0.3}] [expr {$ymt + [ws mt] + 0.9}]
}
set sy 1

# ng across the middle on m1, over the tap row
R m1 -5.64 -0.1 5.64 0.1
# p tap row on the axis, li only, out to the p tap strips at both outer edges
set xr [expr {$xtap - 0.1}]
R psd -$xr -0.205 $xr 0.205
R li -$xr -0.205 $xr 0.205
for {set x [expr {-$xr + 0.4}]} {$x < $xr - 0.3} {set x [expr {$x + 0.6}]} {
    R psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
}
foreach s {-1 1} {
    set x1 [expr {$s * ($xtap - 0.205)}]; set x2 [expr {$s * ($xtap + 0.205)}]
    set yt [expr {$Yc + $ymbt}]
    R psd [expr {min($x1, $x2)}] -$yt [expr {max($x1, $x2)}] $yt
    R li [expr {min($x1, $x2)}] -$yt [expr {max($x1, $x2)}] $yt
    R m1 [expr {min($x1, $x2)}] -$yt [expr {max($x1, $x2)}] $yt
    set xc [expr {$s * $xtap}]
    for {set y [expr {-$yt + 0.2}]} {$y < $yt - 0.1} {set y [expr {$y + 0.4}]} {
        R psc [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        R mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    }
    foreach y [list 0 [expr {$Yc + $yvs}] [expr {-$Yc - $yvs}]] {
        V1 [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
    }
}

# mt gate bars (idac) and the n tap rows, both rows
set ybar [expr {$ymt + [ws mt] + 0.16}]
foreach s {1 -1} {
    set sy $s
    S m1 $xw $ybar $xe [expr {$ybar + 0.39}]
    S nsd $xw $ytap $xe [expr {$ytap + 0.41}]
    S li $xw $ytap $xe [expr {$ytap + 0.41}]
    S m1 $xw $ytap $xe [expr {$ytap + 0.41}]
    for {set x [expr {$xw + 0.3}]} {$x < $xe - 0.2} {set x [expr {$x + 0.6}]} {
        SQ nsc $x [expr {$ytap + 0.205}] 0.085
        MC $x [expr {$ytap + 0.205}]
    }
    # eni along the row on m3 over the top bars, off the cores, out to the east trunk
    S m3 -$h [expr {$ytop - 0.15}] [expr {$xen + 0.2}] [expr {$ytop + 0.15}]
    SV3 $xen $ytop
}
set sy 1
R m4 [expr {$xen - 0.2}] [expr {-$Yc - $ytop - 0.2}] [expr {$xen + 0.2}] [expr {$Yc + $ytop + 0.2}]

# bias pfets at the rows' ends, on the same tap and idac bar as the mts
# mpd west of mt1: sources down to the tap, drains up to the idac bar
set xd [expr {-$xmt0 - 0.73 - [hw mpd]}]
SP MPD MPD $xd $ymt
for {set i 0} {$i <= $F(mpd)} {incr i} {
    set x [col mpd $xd $i]
    if {$i % 2 == 0} {
        S m1 [expr {$x - 0.115}] [expr {$ytap + 0.3}] [expr {$x + 0.115}] [expr {$ymt + 0.1}]
    } else {
        set yt [expr {$ymt + [ws mpd] - 0.5}]
        SV1 $x $yt
        S m2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] [expr {$ybar + 0.24}]
        SV1 $x [expr {$ybar + 0.24}]
    }
}
# mpu (idac park) east of mt2: source to the tap, drain up to the idac bar, gate to eni
set xu [expr {$xmt0 + 1.27}]
SP MPU MPU $xu [expr {$ymt + 1.0}]
S m1 [expr {$xu - 0.385}] [expr {$ytap + 0.3}] [expr {$xu - 0.155}] [expr {$ymt + 1.2}]
SV1 [expr {$xu + 0.27}] [expr {$ymt + 1.21}]
S m2 [expr {$xu + 0.17}] [expr {$ymt + 1.21}] [expr {$xu + 0.37}] [expr {$ybar + 0.24}]
SV1 [expr {$xu + 0.27}] [expr {$ybar + 0.24}]
S m1 [expr {$xu - 0.36}] [expr {$ymt + 1.58}] [expr {$xu + 0.145}] [expr {$ymt + 2.2}]
SV1 [expr {$xu - 0.2}] [expr {$ymt + 2.0}]
SV2 [expr {$xu - 0.2}] [expr {$ymt + 2.0}]
S m3 [expr {$xen - 0.2}] [expr {$ymt + 1.85}] $xu [expr {$ymt + 2.15}]
SV3 $xen [expr {$ymt + 2.0}]
R m4 [expr {$xen - 0.2}] [expr {$Yc + $yk - 0.95}] [expr {$xen + 0.2}] [expr {$Yc + $ymt + 2.2}]
# mpb (ng branch) west of mt4: sources to the tap, gate on the idac bar, drain (nx) on
# m2 west to mps's outer columns (nx); mps's middle column (ng) down on m3 to mb4's gate
# bar. mps west of mpb in the same row, 0.4 um off it, on the same n tap; its gate
# contacts under the idac bar, up to enb's m3 from the west corner
set sy -1
set xn [expr {-$xmt0 - 0.8 - [hw mpb]}]
SP MPB MPB $xn $ymt
for {set i 0} {$i <= $F(mpb)} {incr i} {
    set x [col mpb $xn $i]
    if {$i % 2 == 0} {
        S m1 [expr {$x - 0.115}] [expr {$ytap + 0.3}] [expr {$x + 0.115}] [expr {$ymt + 0.1}]
    } else {
        SV1 $x [expr {$ymt + 0.3}]
    }
}
set xs [expr {$xn - [hw mpb] - 0.4 - [hw mps]}]
SP MPS MPS $xs $ymt
for {set i 0} {$i <= $F(mps)} {incr i} {
    set x [col mps $xs $i]
    if {$i % 2 == 0} {
        SV1 $x [expr {$ymt + 0.3}]
    }
}
S m2 [expr {[col mps $xs 0] - 0.16}] [expr {$ymt + 0.14}] [col mpb $xn [expr {$F(mpb) - 1}]] [expr {$ymt + 0.46}]
set x [col mps $xs 1]
set yd [expr {$ymt + [ws mps] - 0.6}]
SV1 $x $yd
SV2 $x $yd
# landing in the gap of mb4's columns under that drain, on a via pad no taller than it
# must be, clear of the columns' m1
set yg [expr {$ymbb - 0.275}]
set x0 [col mb [expr {-$h - $xmb}] 0]
set j [expr {max(0, min($F(mb) - 1, int(floor(($x - $x0) / [pt mb]))))}]
set xg [expr {$x0 + ($j + 0.5) * [pt mb]}]
S m3 [expr {$x - 0.2}] [expr {$yg - 0.2}] [expr {$x + 0.2}] $yd
S m3 [expr {min($x, $xg) - 0.2}] [expr {$yg - 0.2}] [expr {max($x, $xg) + 0.2}] [expr {$yg + 0.2}]
SV2 $xg $yg
S m1 [expr {$xg - 0.16}] [expr {$yg - 0.13}] [expr {$xg + 0.16}] [expr {$yg + 0.13}]
SQ via1 $xg $yg 0.13
set sy 1
# mnd (ng diode) and mnu (ng park) west of the p tap strip: mnd's even columns ng, joined
# to its gates on top, its odd ones vss on a bar under it; ng on m2 to a stub of mb1's
# gate bar. mnd's top at y 1
set xd [expr {-$xtap - 0.575 - [hw mnd]}]
set xl [col mnd $xd 0]; set xr [col mnd $xd $F(mnd)]
set ybd [expr {1.0 - [ws mnd]}]
SP MND MND $xd [expr {$ybd - $Yc}]
R m1 [expr {$xl - 0.115}] 1.16 [expr {$xr + 0.115}] 1.39
for {set i 0} {$i <= $F(mnd)} {incr i} {
    set x [col mnd $xd $i]
    if {$i % 2 == 0} {
        R m1 [expr {$x - 0.115}] 0.9 [expr {$x + 0.115}] 1.39
    } else {
        R m1 [expr {$x - 0.115}] [expr {$ybd - 0.45}] [expr {$x + 0.115}] [expr {$ybd + 0.1}]
    }
}
R m1 [expr {[col mnd $xd 1] - 0.115}] [expr {$ybd - 0.45}] [expr {-$xtap + 0.1}] [expr {$ybd - 0.22}]
V1 [expr {$xr - 0.13}] 0.595 [expr {$xr + 0.13}] 0.855
set xg [expr {-$xtap + 0.5}]
R m2 [expr {$xr - 0.13}] 0.55 [expr {$xg + 0.13}] 0.9
R m1 [expr {$xg - 0.15}] 0.3 [expr {$xg + 0.15}] [expr {$Yc + $ymbb - 0.16}]
R m1 [expr {$xg - 0.15}] [expr {$Yc + $ymbb - 0.39}] [expr {$xg + 0.6}] [expr {$Yc + $ymbb - 0.16}]
V1 [expr {$xg - 0.13}] 0.595 [expr {$xg + 0.13}] 0.855
set xu [expr {$xl - 0.145 - 0.6 - 0.365}]
SP MNU MNU $xu [expr {-0.21 - $Yc}]
R m1 [expr {$xu + 0.105}] -0.7 [expr {$xl + 0.115}] -0.3
R m1 [expr {$xu + 0.105}] -0.7 [expr {$xu + 0.335}] 0.0
V1 [expr {$xu - 0.35}] -0.13 [expr {$xu - 0.09}] 0.13
R m2 [expr {$xu - 0.4}] -0.16 [expr {-$xtap + 0.1}] 0.16
R m1 [expr {$xu - 0.145}] 0.4 [expr {$xu + 0.145}] 1.6
# mki in the empty corners west of the p tap strip, over mnd (north) and under it (south):
# its diffusion 0.27 um off the strip, its gate head on the row's idac bar, both columns
# on an enb bar toward the axis; the north bar on the enb pin, the south one up to it on
# m3 between mnu and mnd, clear of mnd's vss bar. the p tap strip runs on beside it
set xki [expr {-$xtap - 0.205 - 0.27 - ([ls mki] + 0.58) / 2}]
set hki [expr {([ls mki] + 0.58) / 2}]
set yki [expr {$ybar - 0.08 - [ws mki]}]
set xkv [expr {($xu + 0.365 + $xl) / 2}]
foreach s {1 -1} {
    set sy $s
    SP MKI MKI$s $xki [expr {$ybar - 0.08}] 1
    S m1 [expr {$xki - [ls mki] / 2}] [expr {$ybar + 0.08}] [expr {$xw + 0.5}] [expr {$ybar + 0.31}]
    S m1 [expr {$xki - $hki + 0.03}] [expr {$yki - 0.18}] [expr {$xki + $hki - 0.03}] $yki
    SV1 $xkv [expr {$yki - 0.09}]
    SV2 $xkv [expr {$yki - 0.09}]
    set x1 [expr {-$xtap - 0.205}]; set x2 [expr {-$xtap + 0.205}]
    set ya [expr {$ymbt - 0.2}]; set yb [expr {$ybar - 0.45}]
    foreach l {psd li m1} { S $l $x1 $ya $x2 $yb }
    for {set y [expr {$ymbt + 0.25}]} {$y < $yb - 0.1} {set y [expr {$y + 0.4}]} {
        SQ psc -$xtap $y 0.085
        MC -$xtap $y
    }
}
set sy 1
R m1 [expr {$xu - 0.145}] 1.6 [expr {$xu + 0.145}] [expr {$Yc + $yki - 0.1}]
R m3 [expr {$xkv - 0.2}] [expr {-$Yc - $yki - 0.09}] [expr {$xkv + 0.2}] [expr {$Yc + $yki + 0.09}]
# enb to mps's gate: its two gate pads joined on m1 under the idac bar, up to m3 over the
# first, and on m3 west to the south end of enb's line at xkv, drawn on down to meet it
set sy -1
set yc [expr {$ymt + [ws mps] + 0.32}]
set g0 [expr {[col mps $xs 0] + [pt mps] / 2}]
set g1 [expr {[col mps $xs 1] + [pt mps] / 2}]
S m1 [expr {$g0 - 0.355}] [expr {$yc - 0.115}] [expr {$g1 + 0.355}] [expr {$yc + 0.115}]
SV1 $g0 $yc
SV2 $g0 $yc
S m3 [expr {$xkv - 0.2}] [expr {$yc - 0.15}] $g0 [expr {$yc + 0.15}]
S m3 [expr {$xkv - 0.2}] $yki [expr {$xkv + 0.2}] [expr {$yc + 0.15}]
set sy 1
# ring links: m2 down from each pin to its track, m3 along the track.
# track heights chosen so that no two m2 risers at one x overlap; 3 -> 4 is
# 1 -> 2 turned through 180 degrees, and tracks side by side are at least 0.7 um
# apart (centre to centre)
proc link {xo yo xi yi t} {
    foreach {x y} [list $xo $yo $xi $yi] {
        # a short riser is drawn as wide as the via pads it joins
        set w [expr {abs($y - $t) < 0.6 ? 0.2 : 0.1}]
        R m2 [expr {$x - $w}] [expr {min($y, $t)}] [expr {$x + $w}] [expr {max($y, $t)}]
        R m2 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
        R m3 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
        R via2 [expr {$x - 0.14}] [expr {$t - 0.14}] [expr {$x + 0.14}] [expr {$t + 0.14}]
    }
    R m3 [expr {min($xo, $xi) - 0.2}] [expr {$t - 0.15}] [expr {max($xo, $xi) + 0.2}] [expr {$t + 0.15}]
}
set yO [expr {$Yc + $yo}]; set yI [expr {$Yc + $yi}]
set pO [expr {$h - 0.82}]; set nO [expr {$h + 0.82}]
set aI [expr {$h - $xB}]; set bI [expr {$h + $xB}]
# 1 -> 2, 2 -> 3, 3 -> 4, 4 -> 1 (p4 to b1, n4 to a1)
link -$nO $yO $aI $yI 1.15
link -$pO $yO $bI $yI 2.3
link $pO $yO $aI -$yI 0
link $nO $yO $bI -$yI 0
link $pO -$yO -$bI -$yI -2.3
link $nO -$yO -$aI -$yI -1.15
link -$nO -$yO -$aI $yI -0.35
link -$pO -$yO -$bI $yI 0.45

# vdd (between mt1 and mpd) and idac (between mt2 and mpu, off mpu's drain via) from the
# top row to the bottom one on m4, with stacked vias
foreach {x yl} [list [expr {-$xmt0 - 0.365}] [expr {$Yc + $ytap + 0.205}] [expr {$xmt0 + 0.4}] [expr {$Yc + $ybar + 0.2}]] {
    foreach s {1 -1} {
        set y [expr {$s * $yl}]
        V1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        R m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        R m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    R m4 [expr {$x - 0.2}] [expr {-$yl - 0.2}] [expr {$x + 0.2}] [expr {$yl + 0.2}]
}

# pins
set yv [expr {$Yc + $ytap}]
pin VDD m1 1 [expr {$xmt0 + 0.9}] $yv [expr {$xmt0 + 1.7}] [expr {$yv + 0.41}]
pin VSS m1 2 [expr {$xtap - 0.205}] -0.4 [expr {$xtap + 0.205}] 0.4
pin ENI m4 3 [expr {$xen - 0.2}] -0.4 [expr {$xen + 0.2}] 0.4
pin ENB m1 4 [expr {$xu - 0.145}] 1.2 [expr {$xu + 0.145}] 1.6
pin IDAC m1 5 $xw [expr {$Yc + $ybar}] [expr {$xw + 0.5}] [expr {$Yc + $ybar + 0.39}]
pin OUTP m3 6 -2.4 -0.5 -2.0 -0.2
pin OUTN m3 7 -3.8 0.3 -3.4 0.6

finish lo_ring
