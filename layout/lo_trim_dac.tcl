# lo_trim_dac drawn from the kit's device generators: writes build/layout/lo_trim_dac.gds
# (or $LAYOUT_GDS). all sizes in um, origin at the centre of the array's bottom-left unit

source [file join [file dirname [info script]] lib.tcl]

# hand estimate of the wiring, before drawing (~0.1 fF/um on poly and m2 with
# their neighbours, ~0.05 fF/um on m3):
# nbias: three 29 um poly bars (9 fF), m3 trunk 17 um (1 fF), stacks: ~11 fF
# sb5: three 27 um m2 tracks beside other tracks (8 fF), trunk 14 um, columns: ~10 fF
# sb4: two 27 um tracks and a trunk: ~7 fF; sb3, sb2, sb1, sb0: a short track and a trunk, 2 to 4 fF
# idac: 19 um m2 rail, drain columns: ~3 fF. vss: taps and rings, not a signal
# extracted (build/extracted/lo_trim_dac.spice, couplings summed): nbias 33.0 fF, 25.2 of it to
# vss: the bars' fringe and the units' own 3 um endcaps over the field, which the estimate left out;
# sb5 19.4 and sb4 13.1 fF, 5.8 fF between them: their tracks run side by side 0.15 um apart in
# rows 0 and 2; idac 7.2 fF, sb3 6.2, s0b 4.8, sb2..sb0 2.2 to 3.3 fF. all are dc nodes but idac;
# nbias carries some 0.75 pF of gate, so its wiring is under 5% of it

# unit current source nfet_01v8 1.36/3, bit 0's stack 1.57/3, bit 1's 1.47/3; no gate
# contacts, the gates are joined by a poly bar below each row
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.36 l 3 nf 1 guard 0 topc 0 botc 0]
set ub0 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.57 l 3 nf 1 guard 0 topc 0 botc 0]
set ub1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.47 l 3 nf 1 guard 0 topc 0 botc 0]
# dummy: the unit with gate contacts, every terminal on vss so that LVS drops it
set dum [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.36 l 3 nf 1 guard 0 topc 1 botc 1]
# switches 1 um fingers: S0's 4/0.15 nf 2 drawn as 4 fingers of 1 um
foreach n {1 2 4} {
    set sw($n) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf $n guard 0 topc 1 botc 1]
}
set nb 2; set lb 1.25
set base [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.95 l $lb nf $nb guard 0 topc 1 botc 0]
set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]

load lo_trim_dac
select clear

# array: 3 x 7 units, point-symmetric about the centre unit (bit 2), inside a ring of
# dummies (columns -1 and 7, rows -1 and 3). pitch p x pr
set p 4.2; set pr 3.4
set cs 1.645
# device: width, left net (source), right net (drain)
array set dev {
    M3 {1.36 VSS SB2}  M4 {1.36 VSS SB3}  M5 {1.36 VSS SB4}  M6 {1.36 VSS SB5}
    M1A {1.57 VSS S0A}  M1B {1.57 S0A S0B}  M1C {1.57 S0B S0C}  M1D {1.57 S0C SB0}
    M2A {1.47 VSS S1A}  M2B {1.47 S1A SB1}
}
set rows {
    {M5 M6 M1A M6 M1B M6 M5}
    {M6 M4 M2A M3 M2B M4 M6}
    {M5 M6 M1C M6 M1D M6 M5}
}
# m2 track slots of a row band, from its poly bar up over its tap
set slots {-0.75 -0.3 0.15 0.6 1.05 1.5}
# m3 trunks: the bits' under their switches' sources, s0b joins rows 0 and 2
set ys [expr {3 * $pr + 2.9}]
array set swx {S6 1.2 S5 4.6 S4 7.4 S3 9.9 S2 12.4 S1 14.9 S0 17.9}
array set trunk [list SB5 [expr {$swx(S6) - 0.96}] SB4 [expr {$swx(S5) - 0.48}] \
    SB3 [expr {$swx(S4) - 0.22}] SB2 [expr {$swx(S3) - 0.22}] SB1 [expr {$swx(S2) - 0.22}] \
    SB0 [expr {$swx(S1) - 0.22}] S0B 16.8]
set xnb [expr {6.5 * $p}]

proc col {x ya yb} { R m1 [expr {$x - 0.145}] $ya [expr {$x + 0.145}] $yb }
# magic draws a via as its cut with the lower metal's enclosure: 0.26 for via1, 0.28 for via2
proc via1 {x y} { R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc mcon {x y} { R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

# dummies
set n 0
for {set r -1} {$r <= 3} {incr r} {
    for {set c -1} {$c <= 7} {incr c} {
        if {$r >= 0 && $r <= 2 && $c >= 0 && $c <= 6} continue
        set x [expr {$c * $p}]; set y [expr {$r * $pr}]
        place $dum D[incr n] $x $y
        # short drain, source and gate, and take them to the tap above
        R m1 [expr {$x - 1.79}] [expr {$y + 0.84}] [expr {$x + 1.79}] [expr {$y + 1.07}]
        R m1 [expr {$x - 1.79}] [expr {$y - 1.07}] [expr {$x + 1.79}] [expr {$y - 0.84}]
        foreach s {-1 1} {
            col [expr {$x + $s * $cs}] [expr {$y - 1.07}] [expr {$y + 1.71}]
            mcon [expr {$x + $s * $cs}] [expr {$y + 1.505}]
        }
    }
}

# active units, their columns and the row tracks
foreach row $rows r {0 1 2} {
    set y [expr {$r * $pr}]
    set nets {}
    foreach name $row c {0 1 2 3 4 5 6} {
        set x [expr {$c * $p}]
        lassign $dev($name) w ln rn
        set cell [expr {$w == 1.57 ? $ub0 : ($w == 1.47 ? $ub1 : $unit)}]
        place $cell ${name}_$r$c $x $y
        # gate down to the row's poly bar
        R poly [expr {$x - 1.5}] [expr {$y - 0.95}] [expr {$x + 1.5}] [expr {$y - $w / 2 - 0.05}]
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
        set xs $tx($r,$net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via2 $trunk($net) $yt
            lappend ty($net) $yt
        }
        R m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
    }
    # nbias: poly bar under the row, contacted in the gap east of column 6 up to the m3 trunk
    set yb [expr {$y - 1.05}]
    R poly -1.5 [expr {$yb - 0.15}] [expr {$xnb + 0.165}] [expr {$yb + 0.15}]
    R pc [expr {$xnb - 0.085}] [expr {$yb - 0.085}] [expr {$xnb + 0.085}] [expr {$yb + 0.085}]
    R li [expr {$xnb - 0.165}] [expr {$yb - 0.11}] [expr {$xnb + 0.165}] [expr {$yb + 0.11}]
    mcon $xnb $yb
    # its vias below the bar, clear of the row's lowest track
    R m1 [expr {$xnb - 0.145}] [expr {$yb - 0.4}] [expr {$xnb + 0.145}] [expr {$yb + 0.2}]
    R m2 [expr {$xnb - 0.145}] [expr {$yb - 0.4}] [expr {$xnb + 0.145}] [expr {$yb}]
    via1 $xnb [expr {$yb - 0.2}]
    via2 $xnb [expr {$yb - 0.2}]
}

# switch row: drains on the idac rail, sources on a bar each with its trunk, gates up to pins
set yi [expr {$ys + 0.2}]; set yo [expr {$ys - 0.3}]
proc swdev {name nf x gate} {
    global sw ys yi yo
    place $sw($nf) $name $x $ys
    if {$nf == 1} { set cols {-0.22 0.22} } else {
        set cols {}
        for {set j 0} {$j <= $nf} {incr j} { lappend cols [expr {($j - $nf / 2.0) * 0.48}] }
    }
    set srcs {}; set drns {}
    foreach c $cols j [lsearch -all $cols *] {
        set xc [expr {$x + $c}]
        col $xc [expr {$ys - 0.5}] [expr {$ys + 0.5}]
        if {$j % 2 == 0} { via1 $xc $yo; lappend srcs $xc } else { via1 $xc $yi; lappend drns $xc }
    }
    # poly bar over the top joins the fingers; the gate leaves from the last top contact
    if {$nf > 1} {
        set g0 [expr {$x - ($nf - 1) * 0.24}]
        R poly [expr {$g0 - 0.165}] [expr {$ys + 0.61}] [expr {$x + ($nf - 1) * 0.24 + 0.165}] [expr {$ys + 0.94}]
        set xg [expr {$x + ($nf - 1) * 0.24}]
    } else { set xg $x }
    # contact pads joined, or widened to the metal's minimum area
    set ga [expr {$x - ($nf - 1) * 0.24 - 0.25}]; set gb [expr {$x + ($nf - 1) * 0.24 + 0.25}]
    R m1 $ga [expr {$ys + 0.66}] $gb [expr {$ys + 0.89}]
    R m1 $ga [expr {$ys - 0.89}] $gb [expr {$ys - 0.66}]
    R m1 [expr {$xg - 0.145}] [expr {$ys + 0.66}] [expr {$xg + 0.145}] [expr {$ys + 1.45}]
    via1 $xg [expr {$ys + 1.25}]
    lappend ::gates $gate $xg
    R m2 [expr {[lindex $srcs 0] - 0.2}] [expr {$yo - 0.15}] [expr {[lindex $srcs end] + 0.2}] [expr {$yo + 0.15}]
    return [list $srcs $drns]
}
set gates {}
set idacx {}
foreach {name nf gate bit} {S6 4 T5 SB5  S5 2 T4 SB4  S4 1 T3 SB3  S3 1 T2 SB2  S2 1 T1 SB1  S1 1 T0 SB0  S0 4 ENI SBASE} {
    lassign [swdev $name $nf $swx($name) $gate] srcs drns
    lappend idacx {*}$drns
    if {$bit ne "SBASE"} {
        via2 $trunk($bit) $yo
        lappend ty($bit) $yo
    } else { set s0src $srcs }
}
R m2 -6.81 [expr {$yi - 0.15}] [expr {[tcl::mathfunc::max {*}$idacx] + 0.2}] [expr {$yi + 0.15}]

# base source: nb fingers of 0.95/lb, diffusion centred 0.155 below the generator's origin;
# sources down to row 3's tap in local interconnect, drains to s0 on the source bar's level
set xb 23.4
place $base M0 $xb [expr {$ys + 0.155}]
set bx {}
for {set j 0} {$j <= $nb} {incr j} {
    set xc [expr {$xb + ($j - $nb / 2.0) * ($lb + 0.29)}]
    col $xc [expr {$ys - 0.475}] [expr {$ys + 0.475}]
    if {$j % 2 == 0} {
        R li [expr {$xc - 0.085}] [expr {3 * $pr + 1.5}] [expr {$xc + 0.085}] [expr {$ys - 0.3}]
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
set xm 28.8
place $clamp MC $xm [expr {$ys + 0.155}]
col [expr {$xm - 0.22}] [expr {$ys - 0.21}] [expr {$ys + 0.21}]
via1 [expr {$xm - 0.22}] $ys
R m2 [expr {$xnb - 0.145}] [expr {$ys - 0.15}] [expr {$xm - 0.05}] [expr {$ys + 0.15}]
R m2 [expr {$xnb - 0.145}] [expr {$ys - 0.2}] [expr {$xnb + 0.145}] [expr {$ys + 0.2}]
via2 $xnb $ys
col [expr {$xm + 0.22}] [expr {3 * $pr + 1.3}] [expr {$ys + 0.21}]
mcon [expr {$xm + 0.22}] [expr {3 * $pr + 1.505}]
R m1 [expr {$xm - 0.145}] [expr {$ys + 0.37}] [expr {$xm + 0.145}] [expr {$ys + 1.45}]
via1 $xm [expr {$ys + 1.25}]
lappend gates ENB $xm

# m3 trunks
foreach net [array names trunk] {
    set x $trunk($net)
    R m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ty($net)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ty($net)] + 0.2}]
}

# guard ring: p tap with li and m1; one tap row with li over every row band
set gx0 -6.4; set gx1 31.6; set gy0 -4.8; set gy1 [expr {$ys + 2.0}]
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
for {set r -1} {$r <= 3} {incr r} {
    set y [expr {$r * $pr}]
    R psd $gx0 [expr {$y + 1.3}] $gx1 [expr {$y + 1.71}]
    R li $gx0 [expr {$y + 1.3}] $gx1 [expr {$y + 1.71}]
    R psc [expr {$gx0 + 0.2}] [expr {$y + 1.42}] [expr {$gx1 - 0.2}] [expr {$y + 1.59}]
}

# pins: gates on m2 up over the north ring, idac west on m2, nbias north on m3
set ytop [expr {$gy1 + $gw}]
set k 6
foreach {g x} $gates {
    R m2 [expr {$x - 0.15}] [expr {$ys + 1.08}] [expr {$x + 0.15}] $ytop
    switch $g { ENI {set i 3} ENB {set i 4} default {set i [expr {6 + [string index $g 1]}]} }
    pin $g m2 $i [expr {$x - 0.15}] $gy1 [expr {$x + 0.15}] $ytop
}
R m3 [expr {$xnb - 0.2}] -1.5 [expr {$xnb + 0.2}] $ytop
pin NBIAS m3 5 [expr {$xnb - 0.2}] $gy1 [expr {$xnb + 0.2}] $ytop
pin VDD m3 1 -5.0 $gy1 -4.0 $ytop
pin VSS m1 2 -3.0 $gy1 -2.0 $ytop
pin IDAC m2 12 [expr {$gx0 - $gw}] [expr {$yi - 0.15}] $gx0 [expr {$yi + 0.15}]

finish lo_trim_dac
