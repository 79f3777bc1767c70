# strobe_follower layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strobe_follower.tcl

# sizes, as in the schematic (generator w is one finger's width)
set follower_w 15
set follower_nf 3
set source_w 11.25
set source_nf 2
set follower_l 0.5
set source_l 1

# the two n-wells are on out and vddh; HV wells on different nets need 2 um
set well_gap 2.0
# substrate ring centre line from the n-well edge
set ring_gap 0.6
# rail heights
set rail_height 1.0
set gate_height 0.3

set ports {in out vbp vddh vss}
set output build/gds/strobe_follower.gds

# --------------------------------------------------------------------------
# helpers

source [file join [file dirname [info script]] placement.tcl]

# contact of the given type centred on x y, with both metals around it
array set via_size {mcon 0.17 via1 0.26}
array set via_metals {mcon {li m1} via1 {m1 m2}}
array set via_margin {mcon {0.06 0.06} via1 {0.06 0.06}}
proc via {type x y {width 0} {height 0}} {
    global via_size via_metals via_margin
    set hw [expr {max($width, $via_size($type)) / 2.0}]
    set hh [expr {max($height, $via_size($type)) / 2.0}]
    lassign $via_margin($type) mx my
    foreach layer $via_metals($type) {
        rect $layer [expr {$x - $hw - $mx}] [expr {$y - $hh - $my}] [expr {$x + $hw + $mx}] [expr {$y + $hh + $my}]
    }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# x of every source/drain column, west to east
proc columns {dev} {
    lsort -real -unique [lmap c [contacts_of $dev {pdc ndc mvpdc mvndc}] {lindex $c 1}]
}

# x of the ring's west and east sides
proc ring_sides {dev} {
    set xs [lsort -real [lmap c [contacts_of $dev {nsc psc mvnsc mvpsc}] {lindex $c 1}]]
    list [lindex $xs 0] [lindex $xs end]
}

proc gate_rows {dev} {
    lsort -real -unique [lmap c [contacts_of $dev pc] {lindex $c 2}]
}

# m1 bars over each row of poly contacts, joined by an m1 strap over the ring's side at x
proc gate_bars {dev x} {
    set rows [gate_rows $dev]
    foreach gy $rows {
        set pads [lmap c [contacts_of $dev pc] {expr {[lindex $c 2] == $gy ? $c : [continue]}}]
        set gx0 [tcl::mathfunc::min $x {*}[lmap c $pads {lindex $c 3}]]
        set gx1 [tcl::mathfunc::max $x {*}[lmap c $pads {lindex $c 5}]]
        # only as tall as the generator's pad metal, to keep clear of the diffusion strips
        rect m1 $gx0 [expr {$gy - 0.115}] $gx1 [expr {$gy + 0.115}]
    }
    rect m1 [expr {$x - 0.15}] [expr {[lindex $rows 0] - 0.115}] [expr {$x + 0.15}] [expr {[lindex $rows end] + 0.115}]
}

# m2 rail across the cell, with via1 on the given columns
proc rail {y height xs} {
    rect m2 $::cell_x0 [expr {$y - $height / 2.0}] $::cell_x1 [expr {$y + $height / 2.0}]
    foreach x $xs {via via1 $x $y 0 [expr {$height - 0.12}]}
}

# li ring tied to m2 at x y
proc ring_tie {x y height} {
    via mcon $x $y 0 [expr {$height - 0.12}]
    via via1 $x $y 0 [expr {$height - 0.12}]
}

# --------------------------------------------------------------------------
# drawing

set top strobe_follower
cellname create $top
load $top

set follower [device sky130_fd_pr__pfet_g5v0d10v5 w $follower_w l $follower_l nf $follower_nf]
set source [device sky130_fd_pr__pfet_g5v0d10v5 w $source_w l $source_l nf $source_nf]

# follower west, current source east, the source dropped so that its south gate row lies
# under the follower's and vbp runs along the south side, away from in
set follower [place $follower XMF 0 0]
lassign [dict get $follower bbox] fx0 fy0 fx1 fy1
set x [expr {$fx1 + $well_gap - [lindex [dict get $source bbox] 0]}]
set y [expr {[lindex [gate_rows $follower] 0] - 0.8 - [lindex [gate_rows $source] 0]}]
set source [place $source XMC $x $y]
lassign [dict get $source bbox] sx0 sy0 sx1 sy1

# substrate rings round each well, sharing the side between them; each follows its own
# well, as an empty corner inside a ring leaves the thick-oxide marker too narrow
set ring_x [list [expr {$fx0 - $ring_gap}] [expr {$fx1 + $well_gap / 2.0}] [expr {$sx1 + $ring_gap}]]
foreach x0 [lrange $ring_x 0 1] x1 [lrange $ring_x 1 2] y0 [list $fy0 $sy0] y1 [list $fy1 $sy1] {
    box values [grid $x0] [grid [expr {$y0 - $ring_gap}]] [grid $x1] [grid [expr {$y1 + $ring_gap}]]
    sky130::mvsubconn_guard_draw
}
set cell_x0 [expr {[lindex $ring_x 0] - 0.3}]
set cell_x1 [expr {[lindex $ring_x end] + 0.3}]

# gates: in along the north side, vbp along the south
lassign [ring_sides $follower] follower_west follower_east
lassign [ring_sides $source] source_west source_east
gate_bars $follower $follower_west
gate_bars $source $source_east
set in_y [lindex [gate_rows $follower] end]
set vbp_y [lindex [gate_rows $source] 0]
rail $in_y $gate_height $follower_west
rail $vbp_y $gate_height $source_east

# source and drain rails where both devices' strips overlap
lassign [columns $follower] f0 f1 f2 f3
lassign [columns $source] s0 s1 s2
set strip_top [expr {min([lindex [contacts_of $follower mvpdc] 0 6], [lindex [contacts_of $source mvpdc] 0 6])}]
set rail_y(out) [expr {$strip_top - 0.4 - $rail_height / 2.0}]
set rail_y(vddh) [expr {$rail_y(out) - 2.0}]
set rail_y(vss) [expr {$rail_y(vddh) - 2.0}]
rail $rail_y(out) $rail_height [list $f0 $f2 $s1]
rail $rail_y(vddh) $rail_height [list $s0 $s2]
rail $rail_y(vss) $rail_height [list $f1 $f3]

# wells and substrate: the follower's well on out, the source's on vddh
ring_tie $follower_east $rail_y(out) $rail_height
ring_tie $source_west $rail_y(vddh) $rail_height
foreach x $ring_x {ring_tie $x $rail_y(vss) $rail_height}

# ports on the rails' west ends
foreach net $ports y [list $in_y $rail_y(out) $vbp_y $rail_y(vddh) $rail_y(vss)] {
    box values [grid $cell_x0] [grid [expr {$y - 0.1}]] [grid [expr {$cell_x0 + 0.4}]] [grid [expr {$y + 0.1}]]
    label $net e m2
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
puts "$top bbox [lmap v [box values] {um $v}]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
