# lo_buffer drawn from the kit's device generators: writes build/layout/lo_buffer.gds
# (or $LAYOUT_GDS). all sizes in um, origin on the mirror axis at the bottom of the vss rail.
# the p phase (inp, p1, p2, outn) is drawn west of the axis, the n phase its mirror image east;
# the cross-coupled pair sits next to the axis and mpxh on it.

source [file join [file dirname [info script]] lib.tcl]

# device kinds: type, half width, finger centres, s/d columns, tap ring half width
# (read from the generator's cells with guard 1)
array set K {
    A {n 0.42 {0} {-0.22 0.22} 0.875}
    B {p 0.42 {0} {-0.235 0.235} 0.89}
    C {p 0.84 {0} {-0.22 0.22} 0.875}
    D {n 0.375 {-0.24 0.24} {-0.48 0 0.48} 1.135}
    E {p 0.9 {-0.24 0.24} {-0.48 0 0.48} 1.135}
    F {n 0.625 {-0.72 -0.24 0.24 0.72} {-0.96 -0.48 0 0.48 0.96} 1.615}
    G {p 1.625 {-0.72 -0.24 0.24 0.72} {-0.96 -0.48 0 0.48 0.96} 1.615}
    H {p 0.42 {-0.27 0.27} {-0.54 0 0.54} 1.195}
}
proc mk {dev w l nf via} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$dev w $w l $l nf $nf guard 1 $via 100]
}
# cross pair and stage 0 nfets 0.84/0.15; cross pfets 0.84/0.18; stage 0 pfet 1.68/0.15
set C(A) [mk nfet_01v8 0.84 0.15 1 viagb]
set C(B) [mk pfet_01v8 0.84 0.18 1 viagt]
set C(C) [mk pfet_01v8 1.68 0.15 1 viagt]
# stage 1: 1.5/0.15 and 3.6/0.18 as 2 fingers; stage 2: 5/0.15 and 13/0.18 as 4 fingers
set C(D) [mk nfet_01v8 0.75 0.15 2 viagb]
set C(E) [mk pfet_01v8 1.8 0.18 2 viagt]
set C(F) [mk nfet_01v8 1.25 0.15 4 viagb]
set C(G) [mk pfet_01v8 3.25 0.18 4 viagt]
# mpxh 1.68/0.25 as 2 fingers of 0.84, so that its drain (vx) column is on the axis
set C(H) [mk pfet_01v8 0.84 0.25 2 viagt]

load lo_buffer
select clear

# rows: n rings' tops on ynt, p rings' bottoms on ypb, 0.6 um apart for the nwell's
# spacing; stage 2's rings (2.99 and 5.08 um tall) set the rails. met2 tracks run
# where the rows hold no met2 (ynt - 0.77 to ypb + 0.8). the two first-stage crossings,
# tp and tn, lie at equal distances from the n and p rings; spread further apart, tn
# comes nearer vx than tp does (1.0 ps of skew at tt with tn under the p gate bars)
set ynt 2.99
set ypb [expr {$ynt + 0.6}]
set yt [expr {$ypb + 5.08}]
set tp [expr {$ynt + 0.025}]
set tn [expr {$ynt + 0.575}]
# column centres from the axis: cross pair, stage 0, stage 1, stage 2; east edge
set dx 2.485
set d0 [expr {$dx + 0.89 + 0.6 + 0.875}]
set d1 [expr {$d0 + 0.875 + 0.4 + 1.135}]
set d2 [expr {$d1 + 1.135 + 0.4 + 1.615}]
set de [expr {$d2 + 2.0}]

# hand estimate of the wiring, at ~0.1 fF/um on narrow met1/met2 and 0.2 fF/um on poly bars:
# p1 (n1 alike): its crossing track 9.8 um (1.0 fF), the drains' riser 3.2 um and stubs
# 4.4 um (0.8 fF), stage 1's and the far cross pair's gate risers 2 x 2 um (0.4 fF),
# stage 1's poly bars (0.2 fF), coupling to the other crossing track (0.3 fF): ~2.7 fF.
# p2: drain bars and riser 7.4 um (0.7 fF), track 2.3 um (0.2 fF), stage 2's riser and
# poly bars (0.6 fF): ~1.5 fF. outn: drain bars 2 x 2.2 um and riser 4.4 um (0.9 fF),
# the drain bars beside the source bars (0.6 fF), the pin stub (0.1 fF): ~1.6 fF.
# inp: met3 3.7 um and stage 0's gate riser (0.6 fF). vx: 5 um met2 (0.5 fF).
# extracted: p1 5.4, n1 5.5, p2 and n2 5.6, outn and outp 5.2, inp 1.7, vx 1.3 fF; the
# generator's own drain columns beside the source columns, the tap rings that every wire
# crosses and the rails' straps carry the rest (p1 has 2.0 fF to vss and 1.6 fF to vdd)

# paint with x mirrored by s (-1 west, 1 east)
proc M {layer x1 y1 x2 y2 s} {
    set xa [expr {$s * $x1}]; set xb [expr {$s * $x2}]
    box values [iu [expr {min($xa, $xb)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($xa, $xb)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}
proc MV {x1 y1 x2 y2 s} {
    M m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}] $s
    M m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}] $s
    M via1 $x1 $y1 $x2 $y2 $s
}

proc yof {k} {
    global K ynt ypb
    lassign $K($k) t h
    if {$t eq "n"} { return [expr {$ynt - $h - 0.87}] }
    return [expr {$ypb + $h + 0.915}]
}

# one device at x, its gate bars and its rail strap
proc dev {k name x s} {
    global K C yt
    lassign $K($k) t h xf cols rx
    set y [yof $k]
    place $C($k) $name [expr {$s * $x}] $y [expr {$s > 0 ? "0" : "h"}]
    # a poly bar joins every finger at the channel end (the generator's contacts
    # alternate); met1 bars over both ends' contacts, which alone are under met1.6's
    # minimum area. a poly bar at the far end too added gate capacitance beside the strap
    set sc [expr {$t eq "n" ? 1 : -1}]
    set pe [expr {$t eq "n" ? 0.44 : 0.485}]
    set me [expr {$t eq "n" ? 0.16 : 0.205}]
    set g [expr {[lindex $xf end] + 0.2}]
    if {[llength $xf] > 1} {
        set f [expr {[lindex $xf end] + 0.165}]
        M poly [expr {$x - $f}] [expr {$y + $sc * ($h + 0.13)}] [expr {$x + $f}] [expr {$y + $sc * ($h + $pe)}] $s
        set g [expr {[lindex $xf end] + 0.145}]
    }
    foreach sg {1 -1} {
        M m1 [expr {$x - $g}] [expr {$y + $sg * ($h + $me)}] [expr {$x + $g}] [expr {$y + $sg * ($h + $me + 0.23)}] $s
    }
    # ring strap to the rail: vss below, vdd above
    set w [expr {$rx - 0.11}]
    if {$t eq "n"} {
        M m1 [expr {$x - $w}] 0 [expr {$x + $w}] [expr {$y - $h - 0.67}] $s
    } else {
        M m1 [expr {$x - $w}] [expr {$y + $h + 0.715}] [expr {$x + $w}] $yt $s
    }
}

# source column c tied to the ring on its own side in li
proc tie {k x c s} {
    global K
    lassign $K($k) t h xf cols rx
    set y [yof $k]
    set sg [expr {$c > 0 ? 1 : -1}]
    M li [expr {$x + $c + $sg * 0.085}] [expr {$y - $h - 0.02}] [expr {$x + $sg * ($rx - 0.1)}] [expr {$y + $h + 0.02}] $s
}

# via1 on column c over local y from a to b
proc cv {k x c a b s} {
    set y [yof $k]
    MV [expr {$x + $c - 0.13}] [expr {$y + $a}] [expr {$x + $c + 0.13}] [expr {$y + $b}] $s
}

# gate riser in met1 at the column centre, n's top bar to p's bottom bar
proc riser {kn kp x s} {
    global K
    set hn [lindex $K($kn) 1]; set hp [lindex $K($kp) 1]
    M m1 [expr {$x - 0.15}] [expr {[yof $kn] + $hn + 0.16}] [expr {$x + 0.15}] [expr {[yof $kp] - $hp - 0.205}] $s
}

# gate via from a track at y onto a riser
proc gv {x y s} {
    MV [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $s
}

proc phase {s} {
    global dx d0 d1 d2 de tp tn yt K
    set t [expr {$s < 0 ? "P" : "N"}]
    set o [expr {$s < 0 ? "N" : "P"}]
    # cross pair: inner source, outer drain
    dev A MNX$o $dx $s
    dev B MPX$o $dx $s
    tie A $dx -0.22 $s
    cv A $dx 0.22 -0.15 0.15 $s
    cv B $dx 0.235 -0.15 0.15 $s
    cv B $dx -0.235 -0.15 0.15 $s
    riser A B $dx $s
    # stage 0: inner drain, outer source
    dev A MN${t}0 $d0 $s
    dev C MP${t}0 $d0 $s
    tie A $d0 0.22 $s
    tie C $d0 0.22 $s
    cv A $d0 -0.22 -0.15 0.15 $s
    cv C $d0 -0.22 -0.35 0.35 $s
    riser A C $d0 $s
    # first stage output: one riser between the cross pair and stage 0 takes all four drains
    set v1 [expr {$dx + 0.89 + 0.15}]; set v2 [expr {$v1 + 0.3}]
    set yn [yof A]; set ypx [yof B]; set yp0 [yof C]
    M m2 $v1 [expr {$yn - 0.18}] $v2 [expr {max($ypx, $yp0) + 0.18}] $s
    M m2 [expr {$dx + 0.09}] [expr {$yn - 0.18}] [expr {$d0 - 0.09}] [expr {$yn + 0.18}] $s
    M m2 [expr {$dx + 0.105}] [expr {$ypx - 0.18}] $v2 [expr {$ypx + 0.18}] $s
    M m2 $v1 [expr {$yp0 - 0.18}] [expr {$d0 - 0.09}] [expr {$yp0 + 0.18}] $s
    # its track runs out to stage 1 and across the axis to the other side's cross pair;
    # the two tracks cannot be mirror images where they cross, so p1 takes tp and n1 tn
    set y1 [expr {$s < 0 ? $tp : $tn}]
    M m2 [expr {$d1 + 0.13}] [expr {$y1 - 0.15}] [expr {-$dx - 0.13}] [expr {$y1 + 0.15}] $s
    gv $d1 $y1 $s
    gv [expr {-$dx}] $y1 $s
    # stage 1: sources on both outer columns, drain in the middle
    dev D MN${t}1 $d1 $s
    dev E MP${t}1 $d1 $s
    foreach k {D E} { tie $k $d1 -0.48 $s; tie $k $d1 0.48 $s }
    cv D $d1 0 -0.3 0.3 $s
    cv E $d1 0 -0.8 0.8 $s
    riser D E $d1 $s
    set v1 [expr {$d1 + 0.85}]; set v2 [expr {$d1 + 1.15}]
    M m2 [expr {$d1 - 0.13}] [expr {[yof D] - 0.33}] $v2 [expr {[yof D] + 0.33}] $s
    M m2 [expr {$d1 - 0.13}] [expr {[yof E] - 0.83}] $v2 [expr {[yof E] + 0.83}] $s
    M m2 $v1 [expr {[yof D] - 0.33}] $v2 [expr {[yof E] + 0.83}] $s
    M m2 $v1 [expr {$tp - 0.15}] [expr {$d2 + 0.13}] [expr {$tp + 0.15}] $s
    gv $d2 $tp $s
    # stage 2: sources on three columns (outer two tied), drains on two; drains toward the channel
    dev F MN${t}2 $d2 $s
    dev G MP${t}2 $d2 $s
    foreach k {F G} { tie $k $d2 -0.96 $s; tie $k $d2 0.96 $s }
    riser F G $d2 $s
    foreach c {-0.96 0 0.96} { cv F $d2 $c -0.55 -0.12 $s; cv G $d2 $c 0.15 1.5 $s }
    foreach c {-0.48 0.48} { cv F $d2 $c 0.12 0.55 $s; cv G $d2 $c -1.5 -0.15 $s }
    set yn [yof F]; set yp [yof G]
    M m2 [expr {$d2 - 1.09}] [expr {$yn - 0.58}] [expr {$d2 + 1.09}] [expr {$yn - 0.09}] $s
    M m2 [expr {$d2 - 1.09}] [expr {$yp + 0.12}] [expr {$d2 + 1.09}] [expr {$yp + 1.53}] $s
    set v1 [expr {$d2 + 1.3}]; set v2 [expr {$d2 + 1.6}]
    M m2 [expr {$d2 - 0.61}] [expr {$yn + 0.09}] $v2 [expr {$yn + 0.58}] $s
    M m2 [expr {$d2 - 0.61}] [expr {$yp - 1.53}] $v2 [expr {$yp - 0.12}] $s
    M m2 $v1 [expr {$yn + 0.09}] $v2 [expr {$yp - 0.12}] $s
    # output along tp to the side edge
    M m2 $v1 [expr {$tp - 0.15}] $de [expr {$tp + 0.15}] $s
    # input: met3 from the north edge, stacked vias onto stage 0's top gate contact
    set yi [expr {[yof C] + [lindex $K(C) 1] + 0.33}]
    MV [expr {$d0 - 0.13}] [expr {$yi - 0.13}] [expr {$d0 + 0.13}] [expr {$yi + 0.13}] $s
    M m2 [expr {$d0 - 0.2}] [expr {$yi - 0.2}] [expr {$d0 + 0.2}] [expr {$yi + 0.2}] $s
    M via2 [expr {$d0 - 0.14}] [expr {$yi - 0.14}] [expr {$d0 + 0.14}] [expr {$yi + 0.14}] $s
    M m3 [expr {$d0 - 0.2}] [expr {$yi - 0.2}] [expr {$d0 + 0.2}] [expr {$yt + 0.7}] $s
}
phase -1
phase 1

# mpxh on the axis: vx in the middle column, sources tied to its ring
dev H MPXH 0 1
tie H 0 -0.54 1
tie H 0 0.54 1
set yh [yof H]
cv H 0 0 -0.15 0.15 1
# vx: mpxh's drain to both cross pfets' inner columns
M m2 [expr {-$dx + 0.105}] [expr {$yh - 0.18}] [expr {$dx - 0.105}] [expr {$yh + 0.18}] 1
# enb from the gate bar north over the vdd rail
set hh [lindex $K(H) 1]
MV -0.13 [expr {$yh + $hh + 0.19}] 0.13 [expr {$yh + $hh + 0.45}] 1
M m2 -0.15 [expr {$yh + $hh + 0.16}] 0.15 [expr {$yt + 0.7}] 1

# one nwell over the p row
M nwell [expr {-$d2 - 1.795}] [expr {$ypb - 0.18}] [expr {$d2 + 1.795}] [expr {$yt + 0.18}] 1

# rails and pins
pin VDD m1 1 [expr {-$de}] [expr {$yt - 0.17}] $de [expr {$yt + 0.4}]
pin VSS m1 2 [expr {-$de}] -0.4 $de 0.17
pin ENB m2 3 -0.15 [expr {$yt + 0.4}] 0.15 [expr {$yt + 0.7}]
pin INP m3 4 [expr {-$d0 - 0.2}] [expr {$yt + 0.4}] [expr {-$d0 + 0.2}] [expr {$yt + 0.7}]
pin INN m3 5 [expr {$d0 - 0.2}] [expr {$yt + 0.4}] [expr {$d0 + 0.2}] [expr {$yt + 0.7}]
pin OUTP m2 6 [expr {$de - 0.3}] [expr {$tp - 0.15}] $de [expr {$tp + 0.15}]
pin OUTN m2 7 [expr {-$de}] [expr {$tp - 0.15}] [expr {-$de + 0.3}] [expr {$tp + 0.15}]

finish lo_buffer
