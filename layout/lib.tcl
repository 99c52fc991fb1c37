# drawing procedures shared by the cell scripts; sourced by each of them.
# all sizes in um

drc off
snap internal

proc iu {v} { return [expr {round($v * 200.0)}] }

# paint one rectangle; s = -1 turns it through 180 degrees about the origin
proc R {layer x1 y1 x2 y2 {s 1}} {
    set xa [iu [expr {$s * $x1}]]; set xb [iu [expr {$s * $x2}]]
    set ya [iu [expr {$s * $y1}]]; set yb [iu [expr {$s * $y2}]]
    box values [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}

# via1 with its metals 0.03 um longer in y (via.5a)
proc V1 {x1 y1 x2 y2 {s 1}} {
    R m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}] $s
    R m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}] $s
    R via1 $x1 $y1 $x2 $y2 $s
}

proc place {cell name x y {orient 0}} {
    select clear
    getcell $cell $orient child 0 0 parent [iu $x] [iu $y]
    identify $name
}

proc pin {name layer index x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# write the cell as build/layout/CELL.gds (or $LAYOUT_GDS) and leave magic
proc finish {cell} {
    global env
    if {[info exists env(LAYOUT_GDS)]} {
        set out $env(LAYOUT_GDS)
    } else {
        set out build/layout/$cell.gds
    }
    file mkdir [file dirname $out]
    gds write $out
    puts "$cell: wrote $out"
    quit -noprompt
}
