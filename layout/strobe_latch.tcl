# strobe_latch layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strobe_latch.tcl

# sizes, as in the schematic
set load_w 4
set load_l 9.24
set track_w 5
set track_l 0.15
set cross_w 9
set cross_l 0.25
set clock_w 10
set clock_l 0.15
set tail_w 4
set tail_l 2
# the tail's 20 fingers, by row
set tail_rows {7 7 6}

# unit pitch in the track and clock rows, and in the cross-coupled row
set unit_pitch 1.2
set cross_pitch 1.5
set group_gap 1.0
# substrate rings: their sides from the widest row, the lines between bands from each band
set ring_side_gap 0.7
set ring_gap 0.75
set load_ring_gap 0.6
# room for a shield on the ring lines either side of the track row
set shield_gap 0.85
set cross_shield_gap 1.0
set rail_height 0.8
set line_height 0.3
set strap_width 0.5

set ports {inp inn clk clkb outp outn vbn vdd vss}
set output build/gds/strobe_latch.gds

# --------------------------------------------------------------------------
# helpers

source [file join [file dirname [info script]] placement.tcl]

# contact of the given type centred on x y, with both metals around it
array set via_size {mcon 0.17 via1 0.26 via2 0.28}
array set via_metals {mcon {li m1} via1 {m1 m2} via2 {m2 m3}}
array set via_margin {mcon {0.06 0.06} via1 {0.06 0.06} via2 {0.05 0.05}}
proc via {type x y {width 0} {height 0} {margin {}}} {
    global via_size via_metals via_margin
    set hw [expr {max($width, $via_size($type)) / 2.0}]
    set hh [expr {max($height, $via_size($type)) / 2.0}]
    if {$margin eq {}} {set margin $via_margin($type)}
    lassign $margin mx my
    foreach layer $via_metals($type) {
        rect $layer [expr {$x - $hw - $mx}] [expr {$y - $hh - $my}] [expr {$x + $hw + $mx}] [expr {$y + $hh + $my}]
    }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# x of every source/drain column, west to east
proc columns {dev} {
    lsort -real -unique [lmap c [contacts_of $dev {pdc ndc mvpdc mvndc}] {lindex $c 1}]
}

proc half_width {dev} { lassign [dict get $dev bbox] x0 y0 x1 y1; return [expr {($x1 - $x0) / 2.0}] }
proc half_height {dev} { lassign [dict get $dev bbox] x0 y0 x1 y1; return [expr {($y1 - $y0) / 2.0}] }

# wires over a set of points, with a margin at each end
proc hwire {layer y height xs {margin 0.25}} {
    set xs [lsort -real $xs]
    rect $layer [expr {[lindex $xs 0] - $margin}] [expr {$y - $height / 2.0}] [expr {[lindex $xs end] + $margin}] [expr {$y + $height / 2.0}]
}
proc vwire {layer x width ys {margin 0.25}} {
    set ys [lsort -real $ys]
    rect $layer [expr {$x - $width / 2.0}] [expr {[lindex $ys 0] - $margin}] [expr {$x + $width / 2.0}] [expr {[lindex $ys end] + $margin}]
}

# via1 from a source or drain strip to its rail, narrow across the strip
proc strip_via {x y} {
    via via1 $x $y 0 [expr {$::rail_height - 0.12}] {0.03 0.06}
}

# Single-finger units in a row centred on y. Each unit is {name dev x west east gate}: its west
# and east strips go to the rails of those nets, and its poly contact on the side of the gate's
# line goes to that line. Returns the x of every via, by net.
proc unit_row {units y rails lines} {
    set spans {}
    foreach unit $units {
        lassign $unit name dev x west east gate
        set placed [place $dev $name $x $y]
        foreach cx [columns $placed] net [list $west $east] {
            strip_via $cx [dict get $rails $net]
            dict lappend spans $net $cx
        }
        # a unit with both strips on one net has them joined at the rail
        if {$west eq $east} {
            lassign [columns $placed] cw ce
            set ry [dict get $rails $west]
            rect m1 [expr {$cw - 0.16}] [expr {$ry - $::rail_height / 2.0}] [expr {$ce + 0.16}] [expr {$ry + $::rail_height / 2.0}]
        }
        set ly [dict get $lines $gate]
        lassign [lsort -real -index 2 [contacts_of $placed pc]] south north
        if {$ly < $y} {lassign [list $north $south] south north}
        lassign $north - px py
        rect m1 [expr {$px - 0.115}] $py [expr {$px + 0.115}] $ly
        via via1 $px $ly
        dict lappend spans $gate $px
        # the pad at the other end is lengthened outwards to the minimum area
        lassign $south - px py
        rect m1 [expr {$px - 0.115}] $py [expr {$px + 0.115}] [expr {$py + ($ly > $y ? -0.3 : 0.3)}]
    }
    return $spans
}

# the units of the west half, mirrored about x = 0 with their strips swapped
proc mirrored {units} {
    lmap unit [lreverse $units] {
        lassign $unit name dev x west east gate
        list ${name}m $dev [expr {-$x}] $east $west $gate
    }
}

# rails and gate lines of a row on m2, over the given x too; gate lines run on to x_out if given
proc row_wires {spans rails lines extra {x_out {}}} {
    dict for {net ry} $rails {hwire m2 $ry $::rail_height [concat [dict get $spans $net] $extra]}
    dict for {net ly} $lines {hwire m2 $ly $::line_height [concat [dict get $spans $net] $extra $x_out]}
}

# substrate ring tied to the vss strap on the west side
proc vss_tie {y} {
    foreach type {mcon via1 via2} {via $type $::ring_west $y}
    lappend ::vss_taps $y
}

proc port_label {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}

# --------------------------------------------------------------------------
# drawing

set top strobe_latch
cellname create $top
load $top

proc nfet {w l {nf 1}} { device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 }
set loads [device sky130_fd_pr__res_high_po_2p85 w $load_w l $load_l nx 2 guard 0]
set track [nfet $track_w $track_l]
set cross [nfet $cross_w $cross_l]
set clock [nfet $clock_w $clock_l]
foreach nf [lsort -unique $tail_rows] {set tail($nf) [nfet $tail_w $tail_l $nf]}

# the widest row sets the rings' sides
set cross_x [expr {0.5 * $cross_pitch}]
set clock_x [expr {$cross_x + $cross_pitch + [half_width $cross] + $group_gap + [half_width $clock]}]
set widest [expr {$clock_x + 3 * $unit_pitch + [half_width $clock]}]
foreach nf $tail_rows {set widest [expr {max($widest, [half_width $tail($nf)])}]}
set ring_east [expr {$widest + $ring_side_gap}]
set ring_west [expr {-$ring_east}]
set edge_east [expr {$ring_east + 0.3}]
set edge_west [expr {$ring_west - 0.3}]
set ring_lines {}
set vss_taps {}
# track and tail straps, one over the middle of each half of the clock pair
set clock_strap [expr {$clock_x + 1.5 * $unit_pitch}]

# loads side by side, vdd along the north edge; the west strip is outp
set y 0.0
lappend ring_lines $y
set vdd_y [expr {$y + 0.6}]
lassign [dict get $loads bbox] - load_y0 - load_y1
set load_y [expr {$y - $load_ring_gap - $load_y1}]
set loads [place $loads XR 0 $load_y]
set ends [contacts_of $loads xpc]
set strap_x(outp) [lindex [lsort -real [lmap c $ends {lindex $c 1}]] 0]
set strap_x(outn) [lindex [lsort -real [lmap c $ends {lindex $c 1}]] end]
foreach end $ends {
    lassign $end - cx cy
    via via1 $cx $cy 1.0
    if {$cy > $load_y} {
        vwire m2 $cx 1.12 [list $cy $vdd_y] 0.3
    } else {
        via via2 $cx $cy
        set strap_top $cy
    }
}
hwire m2 $vdd_y 0.6 [list $edge_west $edge_east] 0
vss_tie $load_y
set y [expr {$load_y + $load_y0 - $load_ring_gap}]
lappend ring_lines $y

# Track pair and neutralization, Dp Dn ABBA | ABBA Dn Dp, the input lines north and south with
# vss shields on m2 over the ring lines beyond them. The clock lines run along the south side of
# the next band, so that none runs beside an input or an output line.
set half [half_height $track]
set row_y [expr {$y - $shield_gap - $half}]
set rails [dict create outp [expr {$row_y + 1.6}] track $row_y outn [expr {$row_y - 1.6}]]
set lines [dict create inp [expr {$row_y + $half + 0.3}] inn [expr {$row_y - $half - 0.3}]]
set units {}
foreach name {xdp xdn xtp xtn xtn xtp} west {outp outn track track track track} east {outp outn outn outp outp outn} \
        gate {inp inn inp inn inn inp} k {0 1 2 3 4 5} {
    lappend units [list $name$k $track [expr {-(5.5 - $k) * $unit_pitch}] $west $east $gate]
}
set spans [unit_row [concat $units [mirrored $units]] $row_y $rails $lines]
set row_edge [expr {5.5 * $unit_pitch + [half_width $track]}]
row_wires $spans $rails $lines [list -$row_edge $row_edge] $edge_west
foreach net {outp outn} {via via2 $strap_x($net) [dict get $rails $net]}
set track_top [dict get $rails track]
# the track straps reach up to the outp rail too, as they cross the outn rail
set track_strap_top [dict get $rails outp]
array set line_y $lines
set y [expr {$row_y - $half - $shield_gap}]
lappend ring_lines $y
foreach shield_y [lrange $ring_lines end-1 end] {
    hwire m2 $shield_y $line_height [list $ring_west $ring_east] 0
    vss_tie $shield_y
}

# Clock pair ABBA either side of the cross-coupled pair ABBA, all on one hold rail. The track and
# tail rails stop short of the cross-coupled pair, and each half of the clock pair has its own
# straps, so outp and outn see the same nets beside them.
set half [half_height $clock]
set row_y [expr {$y - $cross_shield_gap - $half}]
set rails [dict create track [expr {$row_y + 3.6}] outp [expr {$row_y + 1.8}] hold $row_y \
    outn [expr {$row_y - 1.8}] tail [expr {$row_y - 3.6}]]
set clock_lines [dict create clk [expr {$row_y - $half - 0.3}] clkb [expr {$row_y - $half - 0.9}]]
set cross_half [half_height $cross]
set cross_lines [dict create outp [expr {$row_y + $cross_half + 0.3}] outn [expr {$row_y + $cross_half + 0.9}]]
set units {}
foreach name {xct xch xch xct} east {track hold hold track} gate {clkb clk clk clkb} k {0 1 2 3} {
    lappend units [list $name$k $clock [expr {-$clock_x - (3 - $k) * $unit_pitch}] tail $east $gate]
}
set clock_spans [unit_row [concat $units [mirrored $units]] $row_y $rails $clock_lines]
set units [list [list xlp $cross [expr {-$cross_x - $cross_pitch}] hold outn outp] \
    [list xln $cross [expr {-$cross_x}] outp hold outn]]
set cross_spans [unit_row [concat $units [mirrored $units]] $row_y $rails $cross_lines]
foreach sign {-1 1} {
    foreach net {track tail} {
        hwire m2 [dict get $rails $net] $rail_height [lmap x [dict get $clock_spans $net] {expr {$sign * $x > 0 ? $x : [continue]}}]
        via via2 [expr {$sign * $clock_strap}] [dict get $rails $net]
    }
}
hwire m2 [dict get $rails hold] $rail_height [concat [dict get $clock_spans hold] [dict get $cross_spans hold]]
row_wires $clock_spans {} $clock_lines {} $edge_east
row_wires $cross_spans [dict filter $rails key outp outn] $cross_lines [list $strap_x(outp) $strap_x(outn)]
set strap_bottom [dict get $rails outn]
foreach net {outp outn} {
    via via2 $strap_x($net) [dict get $rails $net]
    via via2 $strap_x($net) [dict get $cross_lines $net]
}
set track_bottom [dict get $rails track]
set tail_top [dict get $rails tail]
array set line_y $clock_lines
vss_tie $row_y
set y [expr {$row_y - $half - $ring_gap}]
lappend ring_lines $y

# tail rows: strips alternate vss and tail; gate bars on both poly rows, joined on the east
set vbn_x [expr {$widest + 0.35}]
set vbn_ys {}
set index 0
foreach nf $tail_rows {
    set half [half_height $tail($nf)]
    set row_y [expr {$y - $ring_gap - $half}]
    set placed [place $tail($nf) xtail[incr index] 0 $row_y]
    set rails [dict create vss [expr {$row_y + 1.0}] tail [expr {$row_y - 1.0}]]
    set spans [dict create vss $ring_west tail [list -$clock_strap $clock_strap]]
    foreach cx [columns $placed] net [lrepeat [expr {$nf + 1}] vss tail] {
        if {$cx eq {}} break
        strip_via $cx [dict get $rails $net]
        dict lappend spans $net $cx
    }
    dict for {net ry} $rails {hwire m2 $ry $rail_height [dict get $spans $net] [expr {$net eq "vss" ? 0 : 0.25}]}
    foreach sign {-1 1} {via via2 [expr {$sign * $clock_strap}] [dict get $rails tail]}
    set tail_bottom [dict get $rails tail]
    vss_tie [dict get $rails vss]
    set pads [contacts_of $placed pc]
    foreach gy [lsort -real -unique [lmap c $pads {lindex $c 2}]] {
        set x0 [tcl::mathfunc::min {*}[lmap c $pads {lindex $c 3}]]
        # only as tall as the generator's pad metal, to keep clear of the strips
        rect m1 $x0 [expr {$gy - 0.115}] $vbn_x [expr {$gy + 0.115}]
        lappend vbn_ys $gy
    }
    set y [expr {$row_y - $half - $ring_gap}]
    lappend ring_lines $y
}
vwire m1 $vbn_x 0.3 $vbn_ys 0.115
set vbn_y [tcl::mathfunc::max {*}$vbn_ys]
via via1 $vbn_x $vbn_y
hwire m2 $vbn_y $line_height [list $vbn_x $edge_east] 0

# substrate rings, one a band, each sharing its lines with the next
foreach upper [lrange $ring_lines 0 end-1] lower [lrange $ring_lines 1 end] {
    box values [grid $ring_west] [grid $lower] [grid $ring_east] [grid $upper]
    sky130::subconn_guard_draw
}

# straps on m3
vwire m3 $strap_x(outp) $strap_width [list $strap_top $strap_bottom]
vwire m3 $strap_x(outn) $strap_width [list $strap_top $strap_bottom]
foreach sign {-1 1} {
    set x [expr {$sign * $clock_strap}]
    via via2 $x $track_top
    vwire m3 $x $strap_width [list $track_strap_top $track_bottom]
    vwire m3 $x $strap_width [list $tail_top $tail_bottom]
}
vwire m3 $ring_west $strap_width $vss_taps

# ports
foreach net {inp inn} {port_label $net m2 [expr {$edge_west + 0.2}] $line_y($net)}
foreach net {clk clkb} {port_label $net m2 [expr {$edge_east - 0.2}] $line_y($net)}
port_label vdd m2 [expr {$edge_west + 0.2}] $vdd_y
port_label vss m3 $ring_west [lindex $vss_taps end]
port_label outp m3 $strap_x(outp) $strap_top
port_label outn m3 $strap_x(outn) $strap_top
port_label vbn m2 [expr {$edge_east - 0.2}] $vbn_y

select top cell
puts "$top bbox [lmap v [box values] {um $v}]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
