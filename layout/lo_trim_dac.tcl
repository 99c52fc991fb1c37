# lo_trim_dac drawn from the kit's device generators: writes build/layout/lo_trim_dac.gds
# (or $LAYOUT_GDS). all sizes in um, origin at the centre of the array's bottom-left slot

source [file join [file dirname [info script]] lib.tcl]

# hand estimate of the wiring, before drawing, scaled from the five-row array's extraction
# (a 34 um poly bar with its fringe and the units' gate endcaps about 8 fF; an m2 track
# beside its neighbours at 0.15 um about 0.25 fF/um):
# nbias: six bars (48 fF) and its m3 trunk: ~50 fF
# m5 and b4: four rows each, their tracks side by side (~7 fF a row), two b4 trunks: ~28 fF
# each; a4, b3: two rows and a trunk: ~12 fF; a3, b2: rows 1 and 4 and a trunk: ~8 fF;
# the one-row nets 3 to 5 fF; idac: 30 um m2 rail and 19 drains: ~8 fF
# extracted (build/extracted/lo_trim_dac.spice, couplings summed): nbias 59.5 fF, 48.9 of it
# to vss; m5 32.5 fF, 14.3 of it to b4; b4 29.9; b3 14.0; a4 12.2; idac 9.9; a3 8.7; t5 8.0
# (its bus); the rest 3.7 to 6.1 fF; 160.8 fF in all (135.2 for the 5 x 7 array). nbias
# carries some 0.8 pf of gate (95.7 um2), so its wiring is about 7% of it. nbias over the
# estimate: 8 fF a bar was only the bars' part to vss in the 5 x 7 extraction; their
# couplings to the bit tracks above them add 10.6 fF

# unit nfet_01v8 0.86/3.28 (4u); copy a's bit 1 and copy b's bit 0 0.42/3.54 (2u); the
# stacks (copy a's bit 0, m's fraction) two 0.44/3.28 in series (u); no gate contacts, the
# gates are joined by a poly bar below each row
set l 3.28; set wu 0.86
foreach {w ld} [list $wu $l 0.42 3.54 0.44 $l] {
    set cell($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $ld nf 1 guard 0 topc 0 botc 0]
    set len($w) $ld
}
# dummy: the unit with gate contacts, every terminal on vss so that LVS drops it
set dum [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wu l $l nf 1 guard 0 topc 1 botc 1]
# switches 1 um fingers: S0's 4/0.15 nf 2 drawn as 4 fingers of 1 um, SM as 2
foreach n {1 2 4} {
    set sw($n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf $n guard 0 topc 1 botc 1]
}
set nb 2; set lb 1.25
set base [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.95 l $lb nf $nb guard 0 topc 1 botc 0]
set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]

load lo_trim_dac
select clear

# array: 6 x 7 slots, mirror-symmetric about column 3; every bit of whole units has its
# centroid on the array's centre (between rows 2 and 3 on column 3) but the single units a2
# and b1, on column 3 half a row either side of it; the narrow 2u devices a1 and b0 sit on
# column 3 in rows 4 and 1, so that copy a's linear gradient in y cancels as m's does (a2
# -0.5 x 4u, a1 +1.5 x 2u, a0 -0.5 x u; m's stack +0.5 x u); each stack has its two halves in
# one row, mirrored. the four corner slots, column 3's ends and a ring (columns -1 and 7,
# rows -1 and 6) are dummies. pitch p x pr
set p 4.6; set pr 3.4
set cs [expr {$l / 2 + 0.145}]
# device: width, left net (source), right net (drain)
array set dev [list \
    MM "$wu VSS M5"  A4 "$wu VSS A4"  B4 "$wu VSS B4"  A3 "$wu VSS A3"  B3 "$wu VSS B3" \
    A2 "$wu VSS A2"  B2 "$wu VSS B2"  B1 "$wu VSS B1"  A1 {0.42 VSS A1}  B0 {0.42 VSS B0} \
    A0a {0.44 VSS A0_1}  A0b {0.44 A0_1 A0}  MFa {0.44 VSS M5_1}  MFb {0.44 M5_1 M5}]
# row 0 at the bottom; copy b's bit 4 and m take the outer rows, copy a's bit 4 and copy b's
# bit 3 the middle two, a3 and b2 point-symmetric pairs in rows 1 and 4
set rows {
    {-   B4  MM  -   MM  B4  -}
    {B4  MM  A3  B0  B2  MM  B4}
    {A0a B3  A4  A2  A4  B3  A0b}
    {MFa B3  A4  B1  A4  B3  MFb}
    {B4  MM  B2  A1  A3  MM  B4}
    {-   B4  MM  -   MM  B4  -}
}
set nr [llength $rows]
# m2 track slots of a row band, from its poly bar up to its tap
set slots {-0.75 -0.3 0.15 0.6 1.05}
set xnb [expr {6.5 * $p}]

proc col {x ya yb} { R m1 [expr {$x - 0.145}] $ya [expr {$x + 0.145}] $yb }
# magic draws a via as its cut with the lower metal's enclosure: 0.26 for via1, 0.28 for via2
proc via1 {x y} { R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc mcon {x y} { R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

# switch row: per bit k, SA_k (t_k, copy a), then SB_k (t_k) over SC_k (t5) for copy b; SM
# (t5, m) west of them, S0 and M0 east. m3 trunks take each bit's node from the array up
# to its switch's source. bit 4 of copy b (8 units) has two such pairs, one either side of
# SA4: SC4B SB4B SA4 SB4A SC4A, so that SA4's and both SB4's gates join on one m2 bar; SA4's
# and the SC4s' sources go straight down their own m3 trunks (b4 has two, joined in the array)
set ys [expr {$nr * $pr + 2.9}]
set xm -3.1
set xg(4) 0.4
for {set k 3} {$k >= 0} {incr k -1} {
    set xg($k) [expr {$xg(4) + 4.0 + (3 - $k) * 4.5}]
    set trunk(A$k) [expr {$xg($k) - 0.9}]
    set trunk(B$k) [expr {$xg($k) + 2.9}]
}
set trunk(A4) [expr {$xg(4) - 0.22}]
set trunk(B4) [list [expr {$xg(4) - 2.22}] [expr {$xg(4) + 2.22}]]
set trunk(M5) [expr {$xm - 1.18}]
set xs 22.8; set xb 26.2

# dummies: the ring, the four corner slots and column 3's ends
set n 0
for {set r -1} {$r <= $nr} {incr r} {
    for {set c -1} {$c <= 7} {incr c} {
        if {$r >= 0 && $r < $nr && $c >= 0 && $c <= 6 && [lindex $rows $r $c] ne "-"} continue
        set x [expr {$c * $p}]; set y [expr {$r * $pr}]
        place $dum D[incr n] $x $y
        # short drain, source and gate, and take them to the tap above
        set g0 [expr {$wu / 2 + 0.16}]; set g1 [expr {$wu / 2 + 0.39}]
        R m1 [expr {$x - $cs - 0.145}] [expr {$y + $g0}] [expr {$x + $cs + 0.145}] [expr {$y + $g1}]
        R m1 [expr {$x - $cs - 0.145}] [expr {$y - $g1}] [expr {$x + $cs + 0.145}] [expr {$y - $g0}]
        foreach s {-1 1} {
            col [expr {$x + $s * $cs}] [expr {$y - $g1}] [expr {$y + 1.71}]
            mcon [expr {$x + $s * $cs}] [expr {$y + 1.505}]
        }
    }
}

# active devices, their columns and the row tracks
for {set r 0} {$r < $nr} {incr r} {
    set row [lindex $rows $r]
    set y [expr {$r * $pr}]
    # the poly bar 1.05 below the row, or 1.25 in the outer rows, where it runs under
    # column 3's dummy and its gate contact
    set yb [expr {$y - (($r == 0 || $r == $nr - 1) ? 1.25 : 1.05)}]
    set nets {}
    set xa {}
    foreach name $row c {0 1 2 3 4 5 6} {
        if {$name eq "-"} continue
        set x [expr {$c * $p}]
        lappend xa $x
        lassign $dev($name) w ln rn
        set ld $len($w)
        place $cell($w) ${name}_$r$c $x $y
        # gate down to the row's poly bar
        R poly [expr {$x - $ld / 2}] [expr {$yb + 0.1}] [expr {$x + $ld / 2}] [expr {$y - $w / 2 - 0.05}]
        foreach net [list $ln $rn] s {-1 1} {
            set xc [expr {$x + $s * ($ld / 2 + 0.145)}]
            if {$net eq "VSS"} {
                col $xc [expr {$y - $w / 2}] [expr {$y + 1.71}]
                mcon $xc [expr {$y + 1.505}]
                continue
            }
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            set yt [expr {$y + [lindex $slots [lsearch $nets $net]]}]
            col $xc [expr {min($y - $w / 2, $yt - 0.16)}] [expr {max($y + $w / 2, $yt + 0.16)}]
            via1 $xc $yt
            lappend tx($r,$net) $xc
        }
    }
    foreach net $nets {
        set yt [expr {$y + [lindex $slots [lsearch $nets $net]]}]
        set xt $tx($r,$net)
        if {[info exists trunk($net)]} {
            foreach xtr $trunk($net) {
                lappend xt $xtr
                via2 $xtr $yt
            }
            lappend ty($net) $yt
        }
        R m2 [expr {[tcl::mathfunc::min {*}$xt] - 0.2}] [expr {$yt - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xt] + 0.2}] [expr {$yt + 0.15}]
    }
    # nbias: poly bar under the row, contacted in the gap east of its last device, up to
    # the m3 trunk; rows 0 and 5 end at column 5 and reach the trunk on m2
    set xe [expr {[tcl::mathfunc::max {*}$xa] + $p / 2}]
    R poly [expr {[tcl::mathfunc::min {*}$xa] - $l / 2}] [expr {$yb - 0.15}] [expr {$xe + 0.165}] [expr {$yb + 0.15}]
    R pc [expr {$xe - 0.085}] [expr {$yb - 0.085}] [expr {$xe + 0.085}] [expr {$yb + 0.085}]
    R li [expr {$xe - 0.165}] [expr {$yb - 0.11}] [expr {$xe + 0.165}] [expr {$yb + 0.11}]
    mcon $xe $yb
    # its vias below the bar, clear of the row's lowest track
    R m1 [expr {$xe - 0.145}] [expr {$yb - 0.4}] [expr {$xe + 0.145}] [expr {$yb + 0.2}]
    R m2 [expr {$xe - 0.145}] [expr {$yb - 0.4}] [expr {$xnb + 0.145}] [expr {$yb}]
    via1 $xe [expr {$yb - 0.2}]
    via2 $xnb [expr {$yb - 0.2}]
}

# switch row: drains on the idac rail, sources on a bar each with its trunk, gates up
set yi [expr {$ys + 0.2}]; set yo [expr {$ys - 0.3}]; set y5 [expr {$ys + 1.75}]
# a switch: its columns west to east, each "S" (source bar at yo, to x), "D" (idac rail)
# or "-" (left for a strap); returns the gate's x
proc swdev {name nf x cols} {
    global sw ys yi yo idacx
    place $sw($nf) $name $x $ys
    set srcs {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x + ($j - $nf / 2.0) * ($nf == 1 ? 0.44 : 0.48)}]
        col $xc [expr {$ys - 0.5}] [expr {$ys + 0.5}]
        switch [lindex $cols $j] {
            S { via1 $xc $yo; lappend srcs $xc }
            D { via1 $xc $yi; lappend idacx $xc }
        }
    }
    # poly bar over the top joins the fingers; the gate leaves from the last top contact
    if {$nf > 1} {
        R poly [expr {$x - ($nf - 1) * 0.24 - 0.165}] [expr {$ys + 0.61}] [expr {$x + ($nf - 1) * 0.24 + 0.165}] [expr {$ys + 0.94}]
        set xgate [expr {$x + ($nf - 1) * 0.24}]
    } else { set xgate $x }
    # contact pads joined, or widened to the metal's minimum area
    set ga [expr {$x - ($nf - 1) * 0.24 - 0.25}]; set gb [expr {$x + ($nf - 1) * 0.24 + 0.25}]
    R m1 $ga [expr {$ys + 0.66}] $gb [expr {$ys + 0.89}]
    R m1 $ga [expr {$ys - 0.89}] $gb [expr {$ys - 0.66}]
    R m1 [expr {$xgate - 0.145}] [expr {$ys + 0.66}] [expr {$xgate + 0.145}] [expr {$ys + 1.45}]
    via1 $xgate [expr {$ys + 1.25}]
    return [list $xgate $srcs]
}
# a source bar on m2 from the switch's sources to x
proc bar {xs x} {
    global yo
    R m2 [expr {min([lindex $xs 0], $x) - 0.2}] [expr {$yo - 0.15}] [expr {max([lindex $xs end], $x) + 0.2}] [expr {$yo + 0.15}]
}
set idacx {}
set pins {}
lassign [swdev SM 2 $xm {S D S}] xgm srcs
bar $srcs $trunk(M5); via2 $trunk(M5) $yo; lappend ty(M5) $yo
R m2 [expr {$xgm - 0.15}] [expr {$ys + 1.08}] [expr {$xgm + 0.15}] [expr {$y5 + 0.2}]
via2 $xgm $y5
lappend pins T5 $xgm
# bit 4: SC4B SB4B SA4 SB4A SC4A, 1 um apart; SA4's source and the SC4s' on pads straight
# onto their trunks
set x $xg(4)
lassign [swdev SC4B 1 [expr {$x - 2.0}] {S -}] xgc4b srcs
bar $srcs [lindex $trunk(B4) 0]; via2 [lindex $trunk(B4) 0] $yo; lappend ty(B4) $yo
lassign [swdev SB4B 1 [expr {$x - 1.0}] {- D}] xgb4b srcs
lassign [swdev SA4 1 $x {S D}] xga srcs
bar $srcs $trunk(A4); via2 $trunk(A4) $yo; lappend ty(A4) $yo
lassign [swdev SB4A 1 [expr {$x + 1.0}] {D -}] xgb srcs
lassign [swdev SC4A 1 [expr {$x + 2.0}] {- S}] xgc srcs
bar $srcs [lindex $trunk(B4) 1]; via2 [lindex $trunk(B4) 1] $yo
# bx4b and bx4a on m1
R m1 [expr {$x - 1.78}] [expr {$ys - 0.115}] [expr {$x - 1.22}] [expr {$ys + 0.115}]
R m1 [expr {$x + 1.22}] [expr {$ys - 0.115}] [expr {$x + 1.78}] [expr {$ys + 0.115}]
R m2 [expr {$xgb4b - 0.15}] [expr {$ys + 1.08}] [expr {$xgb + 0.15}] [expr {$ys + 1.42}]
lappend pins T4 $xga
foreach xq [list $xgc4b $xgc] {
    R m2 [expr {$xq - 0.15}] [expr {$ys + 1.08}] [expr {$xq + 0.15}] [expr {$y5 + 0.2}]
    via2 $xq $y5
}
for {set k 3} {$k >= 0} {incr k -1} {
    set x $xg($k)
    lassign [swdev SA$k 1 $x {S D}] xga srcs
    bar $srcs $trunk(A$k); via2 $trunk(A$k) $yo; lappend ty(A$k) $yo
    lassign [swdev SB$k 1 [expr {$x + 1.0}] {D -}] xgb srcs
    lassign [swdev SC$k 1 [expr {$x + 2.0}] {- S}] xgc srcs
    bar $srcs $trunk(B$k); via2 $trunk(B$k) $yo; lappend ty(B$k) $yo
    # bx: sb's source to sc's drain on m1
    R m1 [expr {$x + 1.22}] [expr {$ys - 0.115}] [expr {$x + 1.78}] [expr {$ys + 0.115}]
    # t_k: sa's and sb's gates joined on m2, up to the pin; sc's gate up to the t5 bus
    R m2 [expr {$xga - 0.15}] [expr {$ys + 1.08}] [expr {$xgb + 0.15}] [expr {$ys + 1.42}]
    lappend pins T$k $xga
    R m2 [expr {$xgc - 0.15}] [expr {$ys + 1.08}] [expr {$xgc + 0.15}] [expr {$y5 + 0.2}]
    via2 $xgc $y5
}
R m3 [expr {$xgm - 0.2}] [expr {$y5 - 0.2}] [expr {$xgc + 0.2}] [expr {$y5 + 0.2}]
lassign [swdev S0 4 $xs {S D S D S}] xg0 s0src
lappend pins ENI $xg0
R m2 -7.41 [expr {$yi - 0.15}] [expr {[tcl::mathfunc::max {*}$idacx] + 0.2}] [expr {$yi + 0.15}]

# base source: nb fingers of 0.95/lb, diffusion centred 0.155 below the generator's origin;
# sources down to the top dummy row's tap in local interconnect, drains to s0 on the source bar's level
place $base M0 $xb [expr {$ys + 0.155}]
set bx {}
for {set j 0} {$j <= $nb} {incr j} {
    set xc [expr {$xb + ($j - $nb / 2.0) * ($lb + 0.29)}]
    col $xc [expr {$ys - 0.475}] [expr {$ys + 0.475}]
    if {$j % 2 == 0} {
        R li [expr {$xc - 0.085}] [expr {$nr * $pr + 1.5}] [expr {$xc + 0.085}] [expr {$ys - 0.3}]
    } else { via1 $xc $yo; lappend bx $xc }
}
R m2 [expr {[lindex $s0src 0] - 0.2}] [expr {$yo - 0.15}] [expr {[lindex $bx end] + 0.2}] [expr {$yo + 0.15}]
# its gate contacts joined on m1, east to the nbias trunk
R m1 [expr {$xb - $nb * ($lb + 0.29) / 2.0 + 0.165}] [expr {$ys + 0.635}] [expr {$xnb + 0.145}] [expr {$ys + 0.865}]
R m1 [expr {$xnb - 0.145}] [expr {$ys + 0.55}] [expr {$xnb + 0.145}] [expr {$ys + 0.95}]
R m2 [expr {$xnb - 0.145}] [expr {$ys + 0.55}] [expr {$xnb + 0.145}] [expr {$ys + 0.95}]
via1 $xnb [expr {$ys + 0.75}]
via2 $xnb [expr {$ys + 0.75}]

# nbias clamp: drain (west) to the trunk, source down to the tap, gate up to enb
set xc [expr {$xnb + 1.5}]
place $clamp MC $xc [expr {$ys + 0.155}]
col [expr {$xc - 0.22}] [expr {$ys - 0.21}] [expr {$ys + 0.21}]
via1 [expr {$xc - 0.22}] $ys
R m2 [expr {$xnb - 0.145}] [expr {$ys - 0.15}] [expr {$xc - 0.05}] [expr {$ys + 0.15}]
R m2 [expr {$xnb - 0.145}] [expr {$ys - 0.2}] [expr {$xnb + 0.145}] [expr {$ys + 0.2}]
via2 $xnb $ys
col [expr {$xc + 0.22}] [expr {$nr * $pr + 1.3}] [expr {$ys + 0.21}]
mcon [expr {$xc + 0.22}] [expr {$nr * $pr + 1.505}]
R m1 [expr {$xc - 0.145}] [expr {$ys + 0.37}] [expr {$xc + 0.145}] [expr {$ys + 1.45}]
via1 $xc [expr {$ys + 1.25}]
lappend pins ENB $xc

# m3 trunks
foreach net [array names trunk] {
    foreach x $trunk($net) {
        R m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ty($net)] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ty($net)] + 0.2}]
    }
}

# guard ring: p tap with li and m1; one tap row with li over every row band
set gx0 -7.0; set gx1 34.6; set gy0 -4.8; set gy1 [expr {$ys + 2.2}]
set gw 0.41
foreach {x1 y1 x2 y2} [list \
    [expr {$gx0 - $gw}] [expr {$gy0 - $gw}] [expr {$gx1 + $gw}] $gy0 \
    [expr {$gx0 - $gw}] $gy1 [expr {$gx1 + $gw}] [expr {$gy1 + $gw}] \
    [expr {$gx0 - $gw}] $gy0 $gx0 $gy1 \
    $gx1 $gy0 [expr {$gx1 + $gw}] $gy1] {
    R psd $x1 $y1 $x2 $y2
    R li $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
}
set c [expr {$gw / 2.0}]
foreach {x1 y1 x2 y2} [list \
    [expr {$gx0 - $c - 0.085}] [expr {$gy0 - $c - 0.085}] [expr {$gx1 + $c + 0.085}] [expr {$gy0 - $c + 0.085}] \
    [expr {$gx0 - $c - 0.085}] [expr {$gy1 + $c - 0.085}] [expr {$gx1 + $c + 0.085}] [expr {$gy1 + $c + 0.085}] \
    [expr {$gx0 - $c - 0.085}] [expr {$gy0 - $c - 0.085}] [expr {$gx0 - $c + 0.085}] [expr {$gy1 + $c + 0.085}] \
    [expr {$gx1 + $c - 0.085}] [expr {$gy0 - $c - 0.085}] [expr {$gx1 + $c + 0.085}] [expr {$gy1 + $c + 0.085}]] {
    R psc $x1 $y1 $x2 $y2
    R mcon $x1 $y1 $x2 $y2
}
for {set r -1} {$r <= $nr} {incr r} {
    set y [expr {$r * $pr}]
    R psd $gx0 [expr {$y + 1.3}] $gx1 [expr {$y + 1.71}]
    R li $gx0 [expr {$y + 1.3}] $gx1 [expr {$y + 1.71}]
    R psc [expr {$gx0 + 0.2}] [expr {$y + 1.42}] [expr {$gx1 - 0.2}] [expr {$y + 1.59}]
}

# pins: gates on m2 up over the north ring, idac west on m2, nbias north on m3
set ytop [expr {$gy1 + $gw}]
foreach {g x} $pins {
    R m2 [expr {$x - 0.15}] [expr {$ys + 1.08}] [expr {$x + 0.15}] $ytop
    switch $g { ENI {set i 3} ENB {set i 4} default {set i [expr {6 + [string index $g 1]}]} }
    pin $g m2 $i [expr {$x - 0.15}] $gy1 [expr {$x + 0.15}] $ytop
}
R m3 [expr {$xnb - 0.2}] -1.8 [expr {$xnb + 0.2}] $ytop
pin NBIAS m3 5 [expr {$xnb - 0.2}] $gy1 [expr {$xnb + 0.2}] $ytop
pin VDD m3 1 -6.4 $gy1 -5.4 $ytop
pin VSS m1 2 33.2 $gy1 34.2 $ytop
pin IDAC m2 12 [expr {$gx0 - $gw}] [expr {$yi - 0.15}] $gx0 [expr {$yi + 0.15}]

finish lo_trim_dac
