# mixer_core drawn from the kit's device generators: writes build/layout/mixer_core.gds
# (or $LAYOUT_GDS). `make layout` runs it from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl
# DRC, LVS and extraction are signoff's (signoff run signoff/mixer_core.toml).
# all sizes in um, origin at the centre of the switch array

source [file join [file dirname [info script]] lib.tcl]

# switch unit: nfet_01v8_lvt 4 x 4.5 um / 0.15, two units a switch (36 um, nf 8 in all).
# 4.5 um fingers keep the gate poly at 30 squares, about 1.4 kohm; with poly bars at
# both ends each finger is fed from both ends: r/12 = 120 ohm x 9 fF, about 1 ps
# hu: half the finger, the unit's diffusion spans y0 +- hu
set hu 2.25
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w [expr {2 * $hu}] l 0.15 nf 4 guard 0 topc 1 botc 1]
# final inverters: n 21 um and hvt p 27 um as in the schematic, 4 fingers each,
# each in the generator's own tap ring (n ring to vss on the left, p ring to vdd on the right)
# hn, hp: half their fingers (5.25 and 6.75 um)
set hn 2.625; set hp 3.375
set ninv [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w [expr {2 * $hn}] l 0.15 nf 4 guard 1 viagl 100]
set pinv [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w [expr {2 * $hp}] l 0.15 nf 4 guard 1 viagr 100]

load mixer_core
select clear

# cross-quad: each switch has its two units on a diagonal, so all four
# centroids fall on the origin; rows at +-yr, columns at pitch 2.51 (0.3 um diffusion gap).
# yr = hu + 1.1 keeps the middle channel (trunks and tap row) as drawn for 6 um fingers
set yr [expr {$hu + 1.1}]
set xu {-3.765 -1.255 1.255 3.765}
# device: rf net, if net, gate net
array set dev {
    M1 {RFP IFP GA}  M2 {RFN IFN GA}  M3 {RFP IFN GB}  M4 {RFN IFP GB}
}
set rows [list [list $yr {M1 M3 M2 M4}] [list -$yr {M4 M2 M3 M1}]]

# rf/if rails on met2 over each row, (2 hu - 0.9) / 4 = 0.9 um wide, 0.3 um apart;
# the top row from the top rfp ifp ifn rfn, the bottom row its image through the origin
proc rail_y {net y0} {
    global hu
    set s [expr {$y0 > 0 ? 1 : -1}]
    set w [expr {($hu * 2 - 0.9) / 4.0}]
    switch $net {
        RFP {set r [list [expr {0.45 + $w}] $hu]}
        IFP {set r [list 0.15 [expr {0.15 + $w}]]}
        IFN {set r [list [expr {-0.15 - $w}] -0.15]}
        RFN {set r [list [expr {-$hu}] [expr {-0.45 - $w}]]}
    }
    set a [expr {$y0 + $s * [lindex $r 0]}]
    set b [expr {$y0 + $s * [lindex $r 1]}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# gate trunks on met2 in the three channels: ga above gb in each; the outer
# channels start 0.11 um beyond the unit's poly bars (yr + hu + 0.44)
set yo [expr {$yr + $hu + 0.45}]
set trunk(GA) [list [list [expr {$yo + 0.8}] [expr {$yo + 1.3}]] {0.15 0.65} \
    [list [expr {-$yo - 0.5}] [expr {-$yo}]]]
set trunk(GB) [list [list $yo [expr {$yo + 0.5}]] {-0.65 -0.15} \
    [list [expr {-$yo - 1.3}] [expr {-$yo - 0.8}]]]

set n 0
foreach row $rows {
    lassign $row y0 names
    foreach x $xu name $names {
        lassign $dev($name) rf if g
        place $unit ${name}_[incr n] $x $y0
        # poly bars join every finger at both ends (the generator contacts alternate ends)
        R poly [expr {$x - 0.795}] [expr {$y0 + $hu + 0.13}] [expr {$x + 0.885}] [expr {$y0 + $hu + 0.44}]
        R poly [expr {$x - 0.885}] [expr {$y0 - $hu - 0.44}] [expr {$x + 0.795}] [expr {$y0 - $hu - 0.13}]
        R m1 [expr {$x - 0.385}] [expr {$y0 + $hu + 0.16}] [expr {$x + 0.865}] [expr {$y0 + $hu + 0.39}]
        R m1 [expr {$x - 0.865}] [expr {$y0 - $hu - 0.39}] [expr {$x + 0.385}] [expr {$y0 - $hu - 0.16}]
        # drains (2 inner columns) to rf, sources (3) to if
        foreach c {-0.96 -0.48 0 0.48 0.96} {
            set net [expr {abs($c) == 0.48 ? $rf : $if}]
            lassign [rail_y $net $y0] ya yb
            V1 [expr {$x + $c - 0.13}] [expr {$ya + 0.1}] [expr {$x + $c + 0.13}] [expr {$yb - 0.1}]
        }
        # gate stubs on met1 from both bars into the channel trunks of the unit's phase
        if {$y0 > 0} {
            set stubs [list [list 0.55 0.865 [expr {$y0 + $hu + 0.16}] 0] \
                           [list -0.865 -0.55 [expr {$y0 - $hu - 0.39}] 1]]
        } else {
            set stubs [list [list 0.55 0.865 [expr {$y0 + $hu + 0.16}] 1] \
                           [list -0.865 -0.55 [expr {$y0 - $hu - 0.39}] 2]]
        }
        foreach st $stubs {
            lassign $st xa xb ybar ch
            lassign [lindex $trunk($g) $ch] ta tb
            set y1 [expr {min($ybar, $ta)}]
            set y2 [expr {max($ybar + 0.23, $tb)}]
            R m1 [expr {$x + $xa}] $y1 [expr {$x + $xb}] $y2
            V1 [expr {$x + $xa}] [expr {$ta + 0.05}] [expr {$x + $xb}] [expr {$tb - 0.05}]
            lappend stubx($g,$ch) [expr {$x + $xa}] [expr {$x + $xb}]
        }
    }
}

# rails: rf ones run west to their met3 trunks, if ones east
foreach y0 [list $yr -$yr] {
    foreach {net xa xb} {RFP -7.1 4.87  RFN -8.5 4.87  IFP -4.87 7.1  IFN -4.87 8.5} {
        lassign [rail_y $net $y0] ya yb
        R m2 $xa $ya $xb $yb
    }
}
# met3 trunks: rfp inner, rfn outer on the west edge; ifp inner, ifn outer on the east
foreach {net xa xb} {RFP -7.1 -6.1  RFN -8.5 -7.5  IFP 6.1 7.1  IFN 7.5 8.5} {
    set ys {}
    foreach y0 [list $yr -$yr] { lappend ys {*}[rail_y $net $y0] }
    R m3 $xa [tcl::mathfunc::min {*}$ys] $xb [tcl::mathfunc::max {*}$ys]
    foreach y0 [list $yr -$yr] {
        lassign [rail_y $net $y0] ya yb
        R via2 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
    }
}

# gate trunks: ga from its strap on the west, gb from its strap on the east.
# each trunk runs to its farthest stub; then one phase's three lengths are
# padded to the other's, shortest to shortest, so both phases carry the same
# trunk metal (26.8 um each) and the ga and gb trunks of a channel overlap
# over 20 um in all instead of 29 um (their coupling switches both ways).
# hand estimate of one phase's wiring at ~0.1 fF/um: trunks 27 um m2 (3 fF),
# strap 18 um m1 (2 fF), 16 stubs ~1 um m1 (2 fF), 16 poly bars (3 fF), driver
# output bar (1 fF), the ga-gb trunk coupling (2 fF): ~13 fF on a ~110 fF gate net
# extracted: 26.4 fF (ga) and 26.2 fF (gb) with couplings (30.9 and 30.6 fF with 6 um fingers); the poly bars' edges and
# the drivers' drain columns beside their source columns carry most of the rest
foreach ch {0 1 2} {
    set len(GA,$ch) [expr {[tcl::mathfunc::max {*}$stubx(GA,$ch)] + 5.6}]
    set len(GB,$ch) [expr {5.6 - [tcl::mathfunc::min {*}$stubx(GB,$ch)]}]
}
foreach g {GA GB} {
    set order($g) [lsort -real -indices [list $len($g,0) $len($g,1) $len($g,2)]]
}
foreach ca $order(GA) cb $order(GB) {
    set l [expr {max($len(GA,$ca), $len(GB,$cb))}]
    set len(GA,$ca) $l
    set len(GB,$cb) $l
}
foreach ch {0 1 2} {
    lassign [lindex $trunk(GA) $ch] ya yb
    R m2 -5.6 $ya [expr {$len(GA,$ch) - 5.6}] $yb
    V1 -5.6 [expr {$ya + 0.05}] -5.2 [expr {$yb - 0.05}]
    lassign [lindex $trunk(GB) $ch] ya yb
    R m2 [expr {5.6 - $len(GB,$ch)}] $ya 5.6 $yb
    V1 5.2 [expr {$ya + 0.05}] 5.6 [expr {$yb - 0.05}]
    puts "mixer_core: gate trunk $ch: ga [format %.3f $len(GA,$ch)] um, gb [format %.3f $len(GB,$ch)] um"
}

# final inverters, a at the north and b at the south, the one the other's image
# through the origin, so that the two gate nets are drawn alike; the p diffusion
# starts 0.85 um beyond the outer trunks (yo + 1.3), the rest follows hn and hp
set yn [expr {$yo + 1.3 + 0.85 + $hp}]
proc inverter {s nname pname} {
    global yn ninv pinv hn hp
    set xn -2.3; set xp 2.3
    place $ninv $nname [expr {$s * $xn}] [expr {$s * $yn}] [expr {$s > 0 ? 0 : 180}]
    place $pinv $pname [expr {$s * $xp}] [expr {$s * $yn}] [expr {$s > 0 ? 0 : 180}]
    # n: diffusion +-hn, p: +-hp; poly bars at both ends
    foreach {x h} [list $xn $hn $xp $hp] {
        R poly [expr {$x - 0.795}] [expr {$yn + $h + 0.13}] [expr {$x + 0.885}] [expr {$yn + $h + 0.44}] $s
        R poly [expr {$x - 0.885}] [expr {$yn - $h - 0.44}] [expr {$x + 0.795}] [expr {$yn - $h - 0.13}] $s
    }
    # gate loops on met1: both pad rows and a side strip, away from the ring's metal side
    set h $hn
    R m1 [expr {$xn - 0.385}] [expr {$yn + $h + 0.16}] [expr {$xn + 1.42}] [expr {$yn + $h + 0.39}] $s
    R m1 [expr {$xn - 0.865}] [expr {$yn - $h - 0.39}] [expr {$xn + 1.42}] [expr {$yn - $h - 0.16}] $s
    R m1 [expr {$xn + 1.24}] [expr {$yn - $h - 0.39}] [expr {$xn + 1.42}] [expr {$yn + $h + 0.39}] $s
    set h $hp
    R m1 [expr {$xp - 1.42}] [expr {$yn + $h + 0.16}] [expr {$xp + 0.865}] [expr {$yn + $h + 0.39}] $s
    R m1 [expr {$xp - 1.42}] [expr {$yn - $h - 0.39}] [expr {$xp + 0.385}] [expr {$yn - $h - 0.16}] $s
    R m1 [expr {$xp - 1.42}] [expr {$yn - $h - 0.39}] [expr {$xp - 1.24}] [expr {$yn + $h + 0.39}] $s
    # risers over the rings to the lo bus
    # the lo bus runs hp + 1.25 to hp + 1.65 above yn
    set yb [expr {$yn + $hp + 1.25}]
    R m1 [expr {$xn + 0.2}] [expr {$yn + $hn + 0.16}] [expr {$xn + 0.6}] [expr {$yb + 0.4}] $s
    R m1 [expr {$xp + 0.2}] [expr {$yn + $hp + 0.205}] [expr {$xp + 0.6}] [expr {$yb + 0.4}] $s
    R m1 [expr {$xn + 0.2}] $yb [expr {$xp + 0.6}] [expr {$yb + 0.4}] $s
    V1 -0.2 [expr {$yb + 0.05}] 0.2 [expr {$yb + 0.35}] $s
    # sources on the upper met2 bar, drains (the output) on the lower; the output
    # bar is gate-net load, so it is kept 1 um tall (2.9 um cost 0.9 fF a phase)
    set sa [expr {$yn + 0.3}]; set sb [expr {$yn + $hn - 0.3}]
    set da [expr {$yn - 1.3}]; set db [expr {$yn - 0.3}]
    R m2 -9.4 $sa [expr {$xn + 1.09}] $sb $s
    R m2 [expr {$xp - 1.09}] $sa [expr {$xp + 1.76}] $sb $s
    R m2 -5.6 $da [expr {$xp + 0.61}] $db $s
    foreach x [list $xn $xp] {
        foreach c {-0.96 0 0.96} {
            V1 [expr {$x + $c - 0.13}] [expr {$sa + 0.1}] [expr {$x + $c + 0.13}] [expr {$sb - 0.1}] $s
        }
        foreach c {-0.48 0.48} {
            V1 [expr {$x + $c - 0.13}] [expr {$da + 0.1}] [expr {$x + $c + 0.13}] [expr {$db - 0.1}] $s
        }
    }
    # n ring and outer ring to vss, p ring to vdd
    V1 [expr {$xn - 1.66}] [expr {$sa + 0.1}] [expr {$xn - 1.4}] [expr {$sb - 0.1}] $s
    V1 -9.37 [expr {$sa + 0.1}] -9.04 [expr {$sb - 0.1}] $s
    V1 [expr {$xp + 1.4}] [expr {$sa + 0.1}] [expr {$xp + 1.66}] [expr {$sb - 0.1}] $s
    # output to the gate strap
    V1 -5.55 [expr {$da + 0.1}] -5.25 [expr {$db - 0.1}] $s
    # vdd up to the met3 rail, hp + 2.0 to hp + 2.8 above yn
    set yv [expr {$yn + $hp + 2.0}]
    R m2 [expr {$xp + 1.3}] $sa [expr {$xp + 1.76}] [expr {$yv + 0.8}] $s
    R m3 -8.9 $yv 8.9 [expr {$yv + 0.8}] $s
    R via2 [expr {$xp + 1.33}] [expr {$yv + 0.1}] [expr {$xp + 1.73}] [expr {$yv + 0.7}] $s
    R via3 -0.4 [expr {$yv + 0.1}] 0.4 [expr {$yv + 0.7}] $s
}
inverter 1 M6 M5
inverter -1 M8 M7

# gate straps on met1: ga down the west side, gb up the east side
R m1 -5.6 [expr {-$yo - 0.5}] -5.2 [expr {$yn - 0.3}]
R m1 5.2 [expr {-$yn + 0.3}] 5.6 [expr {$yo + 0.5}]
# vdd: met4 down the middle joins the north and south rails
set ytop [expr {$yn + $hp + 2.8}]
R m4 -0.5 -$ytop 0.5 $ytop

# guard ring: p tap 0.41 um wide with li and met1, and a tap row through the middle channel
set gx 9.0; set gy [expr {$yn + $hp + 3.2}]
set gw 0.41
foreach {x1 y1 x2 y2} [list \
    -[expr {$gx + $gw}] -[expr {$gy + $gw}] [expr {$gx + $gw}] -$gy \
    -[expr {$gx + $gw}] $gy [expr {$gx + $gw}] [expr {$gy + $gw}] \
    -[expr {$gx + $gw}] -$gy -$gx $gy \
    $gx -$gy [expr {$gx + $gw}] $gy] {
    R psd $x1 $y1 $x2 $y2
    R li $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
}
set c [expr {$gw / 2.0}]
foreach {x1 y1 x2 y2} [list \
    -[expr {$gx + $c + 0.085}] -[expr {$gy + $c + 0.085}] [expr {$gx + $c + 0.085}] -[expr {$gy + $c - 0.085}] \
    -[expr {$gx + $c + 0.085}] [expr {$gy + $c - 0.085}] [expr {$gx + $c + 0.085}] [expr {$gy + $c + 0.085}] \
    -[expr {$gx + $c + 0.085}] -[expr {$gy + $c + 0.085}] -[expr {$gx + $c - 0.085}] [expr {$gy + $c + 0.085}] \
    [expr {$gx + $c - 0.085}] -[expr {$gy + $c + 0.085}] [expr {$gx + $c + 0.085}] [expr {$gy + $c + 0.085}]] {
    R psc $x1 $y1 $x2 $y2
    R mcon $x1 $y1 $x2 $y2
}
R psc -[expr {$gx + $c + 0.085}] -0.085 [expr {$gx + $c + 0.085}] 0.085
R li -$gx -0.085 $gx 0.085

# pins: rf on the west edge, if on the east, lo and supplies north and south
pin VDD m3 1 -8.9 [expr {$ytop - 0.8}] -7.9 $ytop
pin VSS m1 2 -8.0 $gy -7.0 [expr {$gy + $gw}]
R m2 -0.2 [expr {$yn + $hp + 1.25}] 0.2 [expr {$gy + $gw}]
pin LOA m2 3 -0.2 $gy 0.2 [expr {$gy + $gw}]
R m2 -0.2 -[expr {$gy + $gw}] 0.2 -[expr {$yn + $hp + 1.25}]
pin LOB m2 4 -0.2 -[expr {$gy + $gw}] 0.2 -$gy
pin RFP m3 5 -7.1 -0.5 -6.1 0.5
pin RFN m3 6 -8.5 -0.5 -7.5 0.5
pin IFP m3 7 6.1 -0.5 7.1 0.5
pin IFN m3 8 7.5 -0.5 8.5 0.5

finish mixer_core
