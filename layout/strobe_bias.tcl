# strobe_bias layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strobe_bias.tcl

set output build/gds/strobe_bias.gds
set ports {ibias pd vbpf vbpt vbps vbn vddh vdd vss}

# MOS rows, north to south: name, generator, finger width, length, fingers, drain, gate, source, body.
# The master units A to D sit symmetric about XMN0K, and the two legs and their cascodes mirror
# each other about it.
set rows {
    {
        {XMPVC pfet_g5v0d10v5 5 1 2 vbn vdd xv xv}
        {XMPV pfet_g5v0d10v5 2.5 1 1 xv vbpt vddh vddh}
        {XMDT pfet_g5v0d10v5 2.5 1 1 vbpt vbpt vddh vddh}
        {XMRP pfet_g5v0d10v5 2.5 1.8 1 xr vbpt vddh vddh}
        {XMRPC pfet_g5v0d10v5 5 1 1 vpa vdd xr xr}
        {XMDF pfet_g5v0d10v5 1.3 1 1 vbpf vbpf vddh vddh}
    }
    {
        {XMLFC nfet_g5v0d10v5 2.5 1 1 vbpf ibias lf vss}
        {XMN0A nfet_g5v0d10v5 2.5 1 1 mb mb vss vss}
        {XMLF nfet_g5v0d10v5 2.5 1 1 lf mb vss vss}
        {XMN0B nfet_g5v0d10v5 2.5 1 1 mb mb vss vss}
        {XMN0K nfet_g5v0d10v5 5 1 2 ibias ibias mb vss}
        {XMN0C nfet_g5v0d10v5 2.5 1 1 mb mb vss vss}
        {XMLT nfet_g5v0d10v5 2.5 1 1 lt mb vss vss}
        {XMN0D nfet_g5v0d10v5 2.5 1 1 mb mb vss vss}
        {XMLTC nfet_g5v0d10v5 2.5 1 1 vbpt ibias lt vss}
        {XMPD nfet_g5v0d10v5 5 0.5 1 ibias pd vss vss}
    }
    {
        {XMDNC nfet_01v8 1 1 1 vbn vdd yn vss}
        {XMDN nfet_01v8 4 2 1 yn vbn vss vss}
        {XMLS nfet_01v8 4 2 1 vbps vbn vss vss}
        {XMNPD nfet_01v8 2 0.15 1 vbn pd vss vss}
        {XMDS pfet_01v8 6 0.5 2 xs vbps vdd vdd}
        {XMRS pfet_01v8 12 0.15 1 vbps vpa xs xs}
    }
}

# replica string, two rows of strips
set strips_per_row 9
set strip_w 2.85
set strip_l 18.0

# MIM rows, south to north, each unit {top bottom}
set mim_rows {
    {{vbn vss} {vbps vdd} {vbpt vddh} {vbpt vddh}}
    {{vbpt vddh} {vbpf vddh} {vbpf vddh} {vbpf vddh}}
    {{vbpf vddh} {vbpf vddh} {vbpf vddh} {vbpf vddh}}
    {{vbpf vddh} {vbpf vddh} {vbpf vddh} {vbpf vddh}}
}
set mim_pitch_x 34.0
set mim_pitch_y 31.8
set mim_line_pitch 3.6

# spacing
set device_gap 1.5
# 5 V n-wells at different potentials need 2 um (nwell.8)
set well_gap 2.1
set row_gap 1.5
set rail_pitch 0.9
set rail_height 0.4
set rail_clearance 0.75
set stub_width 0.23
set trunk_pitch 1.6
set trunk_width 0.8
set channel_gap 2.0

# --------------------------------------------------------------------------
# helpers

source [file join [file dirname [info script]] placement.tcl]

# contact of the given type centred on x y, with both metals around it
array set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set via_metals {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set via_margin {mcon {0.06 0.06} via1 {0.03 0.03} via2 {0.31 0.03} via3 {0.24 0.01} via4 {0.32 0.32}}
proc via {type x y} {
    global via_size via_metals via_margin
    set half [expr {$via_size($type) / 2.0}]
    lassign $via_margin($type) mx my
    foreach layer $via_metals($type) {
        rect $layer [expr {$x - $half - $mx}] [expr {$y - $half - $my}] [expr {$x + $half + $mx}] [expr {$y + $half + $my}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set metal_order {m1 m2 m3 m4 m5}
array set via_above {m1 via1 m2 via2 m3 via3 m4 via4}
proc stack {from to x y} {
    global metal_order via_above
    set a [lsearch $metal_order $from]
    set b [lsearch $metal_order $to]
    if {$a > $b} {lassign [list $b $a] a b}
    for {set k $a} {$k < $b} {incr k} {via $via_above([lindex $metal_order $k]) $x $y}
}

# rails: taps(net y) holds the x of each via onto an m2 rail
array set taps {}
proc tap {net y x} {
    lappend ::taps([list $net [format %.3f $y]]) $x
}

# m1 stub from a contact to its rail
proc stub {net x y rail_y} {
    global stub_width
    rect m1 [expr {$x - $stub_width / 2.0}] $y [expr {$x + $stub_width / 2.0}] $rail_y
    via via1 $x $rail_y
    tap $net $rail_y $x
}

proc on_grid {value} { return [expr {round($value * 100.0) / 100.0}] }

proc unique {items} {
    set seen {}
    foreach item $items {if {[lsearch -exact $seen $item] < 0} {lappend seen $item}}
    return $seen
}

# --------------------------------------------------------------------------
# MOS rows

# each device's cell and origin x from the row's west edge, and the row's width
proc row_plan {devices} {
    global device_gap well_gap
    set x 0.0
    set lefts {}
    set previous {}
    foreach d $devices {
        lassign $d name type w l nf
        if {$type eq "pfet_g5v0d10v5" && $previous eq $type} {
            set x [expr {$x - $device_gap + $well_gap}]
        }
        set previous $type
        set dev [device sky130_fd_pr__$type w $w l $l nf $nf guard 1 topc 0 botc 1]
        lassign [dict get $dev bbox] x0 y0 x1 y1
        lappend lefts [list $dev [expr {$x - $x0}]]
        set x [expr {$x + $x1 - $x0 + $device_gap}]
    }
    return [list $lefts [expr {$x - $device_gap}]]
}

# Devices side by side, each in its own guard ring with its gate contacts to the south. Source and
# drain stubs rise to one m2 rail a net above the row, gate and body stubs drop to rails below it.
# A ring whose body is also a source or drain is tied where that stub crosses the ring.
proc mos_row {devices x_right y_top} {
    global rail_pitch rail_clearance
    set above {}
    set below {}
    foreach d $devices {
        lassign $d name type w l nf drain gate source body
        lappend above $drain $source
        lappend below $gate
    }
    foreach d $devices {
        lassign $d name type w l nf drain gate source body
        if {$body ne $drain && $body ne $source} {lappend below $body}
    }
    set above [unique $above]
    set below [unique $below]

    set device_top [expr {$y_top - 2 * $rail_clearance - [llength $above] * $rail_pitch}]
    lassign [row_plan $devices] lefts width
    set shift [expr {$x_right - $width}]
    set placed {}
    foreach d $devices left $lefts {
        lassign $left dev x
        lassign [dict get $dev bbox] x0 y0 x1 y1
        lappend placed [list $d [place $dev [lindex $d 0] [expr {$x + $shift}] [expr {$device_top - $y1}]]]
    }

    set ring_north -1e9
    set ring_south 1e9
    foreach entry $placed {
        set ring [contacts_of [lindex $entry 1] {psc nsc mvpsc mvnsc}]
        set ring_north [expr {max($ring_north, [lindex [lsort -real -index 2 $ring] end 2])}]
        set ring_south [expr {min($ring_south, [lindex [lsort -real -index 2 $ring] 0 2])}]
    }
    foreach net $above k [lsearch -all $above *] {
        set rail_y($net,n) [expr {$ring_north + $rail_clearance + $k * $rail_pitch}]
    }
    foreach net $below k [lsearch -all $below *] {
        set rail_y($net,s) [expr {$ring_south - $rail_clearance - $k * $rail_pitch}]
    }

    foreach entry $placed {
        lassign $entry d placement
        lassign $d name type w l nf drain gate source body
        set ring [lsort -real -index 2 [contacts_of $placement {psc nsc mvpsc mvnsc}]]
        set north_y [lindex $ring end 2]
        set south_y [lindex $ring 0 2]
        set west_x [lindex [lsort -real -index 1 $ring] 0 1]

        set diff [contacts_of $placement {pdc ndc mvpdc mvndc}]
        set columns [lsort -real -unique [lmap c $diff {lindex $c 1}]]
        set tied 0
        foreach cx $columns k [lsearch -all $columns *] {
            set net [expr {$k % 2 ? $source : $drain}]
            set cy [lindex [lsearch -inline -real -index 1 $diff $cx] 2]
            stub $net $cx $cy $rail_y($net,n)
            if {$net eq $body && !$tied} {
                via mcon $cx $north_y
                set tied 1
            }
        }
        foreach g [contacts_of $placement {pc}] {
            stub $gate [lindex $g 1] [lindex $g 2] $rail_y($gate,s)
        }
        if {!$tied} {
            set bx [expr {$west_x + 0.45}]
            via mcon $bx $south_y
            stub $body $bx $south_y $rail_y($body,s)
        }
    }
    return [expr {$ring_south - $rail_clearance - [llength $below] * $rail_pitch - $rail_clearance}]
}

# --------------------------------------------------------------------------
# resistor rows

# Strips joined end to end on m1, with a dummy on the ring at each end. The north row starts at vpa
# on strip 1 and its last strip drops onto the last strip of the south row. The south row is the
# north one mirrored, so it ends on its ring at strip 1.
proc resistor_row {x_right y_top mirrored} {
    global strips_per_row strip_w strip_l rail_pitch rail_clearance
    set dev [device sky130_fd_pr__res_high_po_2p85 w $strip_w l $strip_l nx [expr {$strips_per_row + 2}] guard 1 vias 1]
    lassign [dict get $dev bbox] x0 y0 x1 y1
    set rails [expr {$mirrored ? {vss} : {vss vpa}}]
    set y [expr {$y_top - 2 * $rail_clearance - [llength $rails] * $rail_pitch - $y1}]
    set placement [place $dev replica_[expr {$mirrored ? "south" : "north"}] [expr {$x_right - $x1}] $y]
    set ring [lsort -real -index 2 [contacts_of $placement {psc}]]
    set ring_y(north) [lindex $ring end 2]
    set ring_y(south) [lindex $ring 0 2]
    foreach net $rails k [lsearch -all $rails *] {
        set rail_y($net) [expr {$ring_y(north) + $rail_clearance + $k * $rail_pitch}]
    }

    set ends [lsort -real -index 2 [contacts_of $placement {xpc}]]
    set xs [lsort -real -unique [lmap c $ends {lindex $c 1}]]
    set end_y(north) [lindex $ends end 2]
    set end_y(south) [lindex $ends 0 2]
    set edge_y(north) [lindex $ends end 6]
    set edge_y(south) [lindex $ends 0 4]
    set first [expr {$mirrored ? "south" : "north"}]
    set second [expr {$mirrored ? "north" : "south"}]
    for {set k 1} {$k < $strips_per_row} {incr k} {
        set side [expr {$k % 2 ? $second : $first}]
        rect m1 [lindex $xs $k] [expr {$end_y($side) - 0.5}] [lindex $xs [expr {$k + 1}]] [expr {$end_y($side) + 0.5}]
    }
    set last [expr {$strips_per_row + 1}]
    set to_ring [list 0 north 0 south $last north $last south]
    if {$mirrored} {lappend to_ring 1 south}
    foreach {k side} $to_ring {
        set x [lindex $xs $k]
        rect li [expr {$x - 0.5}] $edge_y($side) [expr {$x + 0.5}] $ring_y($side)
    }
    if {!$mirrored} {stub vpa [lindex $xs 1] $end_y(north) $rail_y(vpa)}
    via mcon [lindex $xs 0] $ring_y(north)
    stub vss [lindex $xs 0] $ring_y(north) $rail_y(vss)
    set link_side [expr {$strips_per_row % 2 ? $second : $first}]
    return [list [expr {$y + $y0}] [lindex $xs $strips_per_row] $end_y($link_side)]
}

# --------------------------------------------------------------------------
# drawing

set top strobe_bias
cellname create $top
load $top

# rows flush east
set x_right 0.0
foreach row $rows {
    set x_right [expr {max($x_right, [lindex [row_plan $row] 1])}]
}
set y_top 0.0
foreach row $rows {
    set y_top [expr {[mos_row $row $x_right $y_top] - $row_gap}]
}
lassign [resistor_row $x_right $y_top 0] y_top link_x link_north
lassign [resistor_row $x_right [expr {$y_top - $row_gap}] 1] block_bottom link_x link_south
rect m1 [expr {$link_x - 0.5}] $link_south [expr {$link_x + 0.5}] $link_north

# channel: an m3 trunk for each port and each net on more than one rail
select top cell
lassign [box values] bx0 by0 bx1 by1
set channel_x [expr {[um $bx1] + $channel_gap}]
array set rails_of {}
foreach key [array names taps] {
    lappend rails_of([lindex $key 0]) [lindex $key 1]
}
set trunk_nets $ports
foreach net [lsort [array names rails_of]] {
    if {[llength $rails_of($net)] > 1 && [lsearch $trunk_nets $net] < 0} {lappend trunk_nets $net}
}
foreach net $trunk_nets k [lsearch -all $trunk_nets *] {
    set trunk_x($net) [expr {$channel_x + $trunk_width / 2.0 + $k * $trunk_pitch}]
    set trunk_ys($net) {}
}

foreach key [array names taps] {
    lassign $key net y
    set xs [lsort -real $taps($key)]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    if {[info exists trunk_x($net)]} {
        set x1 [expr {$trunk_x($net) + 0.45}]
        via via2 $trunk_x($net) $y
        lappend trunk_ys($net) $y
    } else {
        set x1 [expr {[lindex $xs end] + 0.3}]
    }
    rect m2 $x0 [expr {$y - $rail_height / 2.0}] $x1 [expr {$y + $rail_height / 2.0}]
}

# MIM array east of the channel, centred on the block, with an m5 line for each net of a row.
# Magic refuses a via4 over the generator's capacitor contact, so each unit reaches its lines from
# m4 pads beside it: west of the top plate (edge at -15.535) and east of the bottom plate's contact
# strip (edge at 15.91).
set mim [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set top_pad_x -16.345
set bottom_pad_x 16.72
set array_x [expr {$channel_x + [llength $trunk_nets] * $trunk_pitch + $channel_gap - $top_pad_x + 1.0}]
set array_y [expr {($block_bottom - ([llength $mim_rows] - 1) * $mim_pitch_y) / 2.0}]
foreach units $mim_rows r [lsearch -all $mim_rows *] {
    set cy [on_grid [expr {$array_y + $r * $mim_pitch_y}]]
    set nets [unique [concat [lmap u $units {lindex $u 0}] [lmap u $units {lindex $u 1}]]]
    array unset line_end
    foreach net $nets k [lsearch -all $nets *] {
        set line_y($net) [on_grid [expr {$cy + ($k - ([llength $nets] - 1) / 2.0) * $mim_line_pitch}]]
    }
    foreach unit $units c [lsearch -all $units *] {
        lassign $unit top bottom
        set cx [on_grid [expr {$array_x + $c * $mim_pitch_x}]]
        place $mim mim_$r$c $cx $cy
        via via4 [expr {$cx + $top_pad_x}] $line_y($top)
        via via4 [expr {$cx + $bottom_pad_x}] $line_y($bottom)
        set line_end($top) [expr {$cx + $top_pad_x}]
        set line_end($bottom) [expr {$cx + $bottom_pad_x}]
    }
    foreach net $nets {
        set y $line_y($net)
        rect m5 [expr {$trunk_x($net) - 0.91}] [expr {$y - 0.85}] [expr {$line_end($net) + 0.91}] [expr {$y + 0.85}]
        stack m5 m3 $trunk_x($net) $y
        lappend trunk_ys($net) $y
    }
}

# trunks, ports labelled at the north end
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    set x $trunk_x($net)
    set low [expr {[lindex $ys 0] - 0.5}]
    set high [expr {[lindex $ys end] + 0.5}]
    rect m3 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box values [grid [expr {$x - 0.2}]] [grid [expr {$high - 0.45}]] [grid [expr {$x + 0.2}]] [grid [expr {$high - 0.05}]]
        label $net n m3
        port make [expr {$index + 1}]
    }
}

select top cell
puts "strobe_bias bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
