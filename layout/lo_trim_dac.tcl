# lo_trim_dac drawn from the kit's device generators: writes build/layout/lo_trim_dac.gds
# (or $LAYOUT_GDS). all sizes in um, origin at the centre of the array's bottom-left slot

source [file join [file dirname [info script]] lib.tcl]

# hand estimate of the wiring, before drawing (~0.1 fF/um on poly and m2 with
# their neighbours, ~0.05 fF/um on m3):
# nbias: five 34 um poly bars (17 fF), m3 trunk 23 um (1 fF): ~18 fF
# m5: four m2 tracks of 20 to 34 um (11 fF), trunk 22 um: ~12 fF; a4, b4: two tracks of
# 10 to 20 um and a trunk: ~4 fF; the one-row nets (a0_1, b0_1, m5_1, m5_2, a0, b0) 2 to 3 fF
# idac: 30 um m2 rail and 17 drains: ~5 fF. vss: taps and rings, not a signal
# extracted (build/extracted/lo_trim_dac.spice, couplings summed): nbias 49.8 fF, 40.4 of it
# to vss, as in the linear array the bars' fringe and the units' gate endcaps over the field;
# m5 28.4 fF, 10.7 of it to a4 and b4, whose tracks share its rows; a4 13.3, b4 13.1, idac
# 9.3, b3 8.4, a3 7.7, t5 7.3 (its bus), the rest 2 to 5 fF. nbias carries some 0.8 pF of
# gate, so its wiring is about 6% of it

# unit nfet_01v8 1.06/3.28 (4u); bit 1 0.51/3.28, bit 0's stack 0.57/3.28, m's stack
# 0.42/3.28; no gate contacts, the gates are joined by a poly bar below each row
set l 3.28; set wu 1.06
foreach w [list $wu 0.51 0.57 0.42] {
    set cell($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc 0 botc 0]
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

# array: 5 x 7 slots, mirror-symmetric about column 3; bits 2 to 5 common-centroid on the
# centre slot; the four corner slots and a ring (columns -1 and 7, rows -1 and 5) are dummies.
# pitch p x pr
set p 4.6; set pr 3.4
set cs [expr {$l / 2 + 0.145}]
# device: width, left net (source), right net (drain)
array set dev [list \
    MM "$wu VSS M5"  A4 "$wu VSS A4"  B4 "$wu VSS B4"  A3 "$wu VSS A3"  B3 "$wu VSS B3" \
    A2 "$wu VSS A2"  B2 "$wu VSS B2"  A1 {0.51 VSS A1}  B1 {0.51 VSS B1} \
    A0a {0.57 VSS A0_1}  A0b {0.57 A0_1 A0}  B0a {0.57 VSS B0_1}  B0b {0.57 B0_1 B0} \
    MFa {0.42 VSS M5_1}  MFb {0.42 M5_1 M5_2}  MFc {0.42 M5_2 M5}]
set rows {
    {-   B4  MM  A1  MM  B4  -}
    {B0a MM  A4  B2  A4  MM  B0b}
    {A0a B3  A3  A2  A3  B3  A0b}
    {MFa MM  A4  MFb A4  MM  MFc}
    {-   B4  MM  B1  MM  B4  -}
}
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
# to its switch's source
set ys [expr {5 * $pr + 2.9}]
set xm -3.1
set xg4 [expr {$xm + 2.2}]
for {set k 4} {$k >= 0} {incr k -1} {
    set xg($k) [expr {$xg4 + (4 - $k) * 4.5}]
    set trunk(A$k) [expr {$xg($k) - 0.9}]
    set trunk(B$k) [expr {$xg($k) + 2.9}]
}
set trunk(M5) [expr {$xm - 1.18}]
set xs 21.7; set xb 26.0

# dummies: the ring and the four corner slots
set n 0
for {set r -1} {$r <= 5} {incr r} {
    for {set c -1} {$c <= 7} {incr c} {
        if {$r >= 0 && $r <= 4 && $c >= 0 && $c <= 6 && [lindex $rows $r $c] ne "-"} continue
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
foreach row $rows r {0 1 2 3 4} {
    set y [expr {$r * $pr}]
    set nets {}
    set xa {}
    foreach name $row c {0 1 2 3 4 5 6} {
        if {$name eq "-"} continue
        set x [expr {$c * $p}]
        lappend xa $x
        lassign $dev($name) w ln rn
        place $cell($w) ${name}_$r$c $x $y
        # gate down to the row's poly bar
        R poly [expr {$x - $l / 2}] [expr {$y - 0.95}] [expr {$x + $l / 2}] [expr {$y - $w / 2 - 0.05}]
        foreach net [list $ln $rn] s {-1 1} {
            set xc [expr {$x + $s * $cs}]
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
            lappend xt $trunk($net)
            via2 $trunk($net) $yt
            lappend ty($net) $yt
        }
        R m2 [expr {[tcl::mathfunc::min {*}$xt] - 0.2}] [expr {$yt - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xt] + 0.2}] [expr {$yt + 0.15}]
    }
    # nbias: poly bar under the row, contacted in the gap east of its last device, up to
    # the m3 trunk; rows 0 and 4 end at column 5 and reach the trunk on m2
    set yb [expr {$y - 1.05}]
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
for {set k 4} {$k >= 0} {incr k -1} {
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
        R li [expr {$xc - 0.085}] [expr {5 * $pr + 1.5}] [expr {$xc + 0.085}] [expr {$ys - 0.3}]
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
col [expr {$xc + 0.22}] [expr {5 * $pr + 1.3}] [expr {$ys + 0.21}]
mcon [expr {$xc + 0.22}] [expr {5 * $pr + 1.505}]
R m1 [expr {$xc - 0.145}] [expr {$ys + 0.37}] [expr {$xc + 0.145}] [expr {$ys + 1.45}]
via1 $xc [expr {$ys + 1.25}]
lappend pins ENB $xc

# m3 trunks
foreach net [array names trunk] {
    set x $trunk($net)
    R m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ty($net)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ty($net)] + 0.2}]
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
for {set r -1} {$r <= 5} {incr r} {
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
R m3 [expr {$xnb - 0.2}] -1.5 [expr {$xnb + 0.2}] $ytop
pin NBIAS m3 5 [expr {$xnb - 0.2}] $gy1 [expr {$xnb + 0.2}] $ytop
pin VDD m3 1 -6.4 $gy1 -5.4 $ytop
pin VSS m1 2 33.2 $gy1 34.2 $ytop
pin IDAC m2 12 [expr {$gx0 - $gw}] [expr {$yi - 0.15}] $gx0 [expr {$yi + 0.15}]

finish lo_trim_dac
