# strobe_core layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strobe_core.tcl

# sizes, as in the schematic (generator w is one finger's width)
set div_w 5.73
set div_input_l 25.2
set div_ref_l 31.8
set mim_w 4.58
set mim_l 4.58
set mim_neutral_w 2.83
set mim_neutral_l 2.83
set pair_w 32.5
set pair_l 0.5
set pair_nf 2
set tail_w 20
set tail_l 1
set tail_nf 2
set bleed_w 5
set bleed_l 1
set casc_w 65
set casc_l 0.5
set casc_nf 4
set pload_w 2.85
set pload_l 18.0
set shift_w 60
set shift_l 0.15
set shift_nf 12
set source_w 120
set source_l 0.5
set source_nf 12
set stage_w 60
set stage_l 0.3
set stage_nf 12
set ntail_w 4
set ntail_l 2
set ntail_count 20
set oload_w 2.85
set oload_l 13.0

# first metal kept over each source and drain strip, centred; the rest is local interconnect
set sd_metal 3.5

# MIM units per role (top plate, bottom plate); a count of 0 leaves the role out
set mim_ain_sin 2
set mim_ain_vss 0
set mim_aref_sref 0
set mim_aref_vss 0

# channel trunks: fixed tracks first, then the rest in this order
set fixed_tracks {vss 0 sin 2 sref 4}
set trunk_nets {win wref pa pb outp outn vbpt vbps vbn vddh vdd}
# trunks that keep the tracks either side of them empty
set quiet_trunks {pa pb}
set ports {sin sref outp outn vbpt vbps vbn vddh vdd vss win wref}

# spacing
set trunk_width 0.8
set quiet_trunk_width 0.4
set trunk_pitch 1.6
set track_clearance 3.0
set block_gap 4.0
set channel_gap 3.0
set track_height 0.6
set track_pitch 1.2
# resistor tracks that leave an empty track between them and the next one in
set spaced_nets {ain aref pa pb}
# first metal from a resistor strip's end down to its track
set stub_width 1.0
# body line lifted off the pair's gate lines
set body_lift 1.0
# gap between the tail's and bleeds' devices and rows
set tail_gap 2.5
# nets joined on m3 just east of their rows, not in the channel (sa, sb and cn are set at the 1.8 V rows)
set strap_nets {cs dpa dpb}
set strap_pitch 1.2
# ain, vss shield and aref risers beside the pair
set riser_width 0.4
set riser_pitch 2.0

set output build/gds/strobe_core.gds

# --------------------------------------------------------------------------
# helpers

source [file join [file dirname [info script]] placement.tcl]

# contact of the given type centred on x y, with both metals around it
array set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set via_metals {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set via_margin {mcon {0.06 0.06} via1 {0.06 0.06} via2 {0.31 0.03} via3 {0.24 0.01} via4 {0.32 0.32}}
proc via {type x y {width 0} {height 0} {margin {}}} {
    global via_size via_metals via_margin
    set hw [expr {max($width, $via_size($type)) / 2.0}]
    set hh [expr {max($height, $via_size($type)) / 2.0}]
    if {$margin eq {}} {set margin $via_margin($type)}
    lassign $margin mx my
    if {$my eq {}} {set my $mx}
    foreach layer $via_metals($type) {
        rect $layer [expr {$x - $hw - $mx}] [expr {$y - $hh - $my}] [expr {$x + $hw + $mx}] [expr {$y + $hh + $my}]
    }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# stack of vias from one metal to another at x y
set metal_order {m1 m2 m3 m4 m5}
array set via_between {m1 via1 m2 via2 m3 via3 m4 via4}
proc stack {from to x y} {
    global metal_order via_between
    set a [lsearch $metal_order $from]
    set b [lsearch $metal_order $to]
    if {$a > $b} {lassign [list $b $a] a b}
    for {set k $a} {$k < $b} {incr k} {
        via $via_between([lindex $metal_order $k]) $x $y
    }
}

# straps to the channel: every pin ends on a trunk of its net
set pins {}
proc pin {net layer x y height} {
    global pins
    lappend pins [list $net $layer $x $y $height]
}

# a horizontal strap from x y on layer to the trunk of net, on layer 'over' if given
proc strap {net layer x y height {over {}}} {
    global channel_x
    if {$over eq {} || $over eq $layer} {
        rect $layer $x [expr {$y - $height / 2.0}] $channel_x [expr {$y + $height / 2.0}]
        pin $net $layer $channel_x $y $height
    } else {
        stack $layer $over $x $y
        rect $over $x [expr {$y - 0.15}] $channel_x [expr {$y + 0.15}]
        pin $net $over $channel_x $y 0.3
    }
}

# --------------------------------------------------------------------------
# resistor array: strips side by side in one generator call, each {north south} nets,
# m2 tracks above and below, m1 stubs from the strip ends

set local_nets {}
proc res_array {type w l strips body nguard x_right y_top over} {
    global track_height track_pitch channel_x local_nets stub_width spaced_nets
    set count [llength $strips]
    set dev [device $type w $w l $l nx $count n_guard $nguard guard 1 vias 1]
    lassign [dict get $dev bbox] bx0 by0 bx1 by1
    set x [expr {$x_right - $bx1}]

    # room for the north tracks above the ring
    set north_nets {}
    set south_nets {}
    foreach s $strips {
        if {[lsearch $north_nets [lindex $s 0]] < 0} {lappend north_nets [lindex $s 0]}
        if {[lsearch $south_nets [lindex $s 1]] < 0} {lappend south_nets [lindex $s 1]}
    }
    set north_tracks [llength $north_nets]
    set south_tracks [llength $south_nets]
    foreach net $spaced_nets {
        if {[lsearch $north_nets $net] > 0} {incr north_tracks}
        if {[lsearch $south_nets $net] > 0} {incr south_tracks}
    }
    set north_room [expr {0.6 + $north_tracks * $track_pitch}]
    set south_room [expr {0.6 + $south_tracks * $track_pitch}]
    set y [expr {$y_top - $north_room - $by1}]
    set placed [place $dev [lindex $type 0]_[incr ::instance_count] $x $y]

    set ends [lsort -real -index 1 [contacts_of $placed {xpc}]]
    set tap_type [expr {$nguard ? "nsc" : "psc"}]
    set ring [contacts_of $placed $tap_type]
    set ring_north [lindex [lsort -real -index 2 $ring] end 2]
    set ring_south [lindex [lsort -real -index 2 $ring] 0 2]

    foreach side {north south} sign {1 -1} nets [list $north_nets $south_nets] ring_y [list $ring_north $ring_south] {
        set index 0
        array unset track_y
        array unset track_x
        foreach net $nets {
            if {$index > 0 && [lsearch $spaced_nets $net] >= 0} {incr index}
            set track_y($net) [expr {$ring_y + $sign * (0.9 + $index * $track_pitch)}]
            incr index
        }
        foreach end $ends {
            lassign $end type cx cy ex0 ey0 ex1 ey1
            if {$sign * ($cy - $y) < 0} continue
            set strip_index [lsearch -exact [lsort -real [lmap e $ends {lindex $e 1}]] $cx]
            set net [lindex [lindex $strips [expr {$strip_index / 2}]] [expr {$sign > 0 ? 0 : 1}]]
            set stub [expr {min($stub_width, ($ex1 - $ex0) / 2.0)}]
            set ty $track_y($net)
            rect m1 [expr {$cx - $stub / 2.0}] $cy [expr {$cx + $stub / 2.0}] [expr {$ty + $sign * $track_height / 2.0}]
            via via1 $cx $ty [expr {$stub - 0.12}] [expr {$track_height - 0.12}]
            lappend track_x($net) [expr {$cx - $stub / 2.0}] [expr {$cx + $stub / 2.0}]
            # ties the ring to its body net where a body stub crosses it
            if {$net eq $body} {
                via mcon $cx $ring_y [expr {$stub - 0.12}] 0
            }
        }
        foreach net $nets {
            set xs [lsort -real $track_x($net)]
            set ty $track_y($net)
            set ::track_at($net) [list $ty [lindex $xs 0] [lindex $xs end]]
            if {[lsearch $local_nets $net] >= 0} {
                rect m2 [lindex $xs 0] [expr {$ty - $track_height / 2.0}] [lindex $xs end] [expr {$ty + $track_height / 2.0}]
            } else {
                rect m2 [lindex $xs 0] [expr {$ty - $track_height / 2.0}] [lindex $xs end] [expr {$ty + $track_height / 2.0}]
                strap $net m2 [lindex $xs end] $ty $track_height $over
            }
        }
    }
    # a body net that no strip end carries is tied along the ring's east side, which faces the channel
    if {[lsearch $north_nets $body] < 0 && [lsearch $south_nets $body] < 0} {
        set east_x [lindex [lsort -real -index 1 $ring] end 1]
        set east_ys {}
        foreach c $ring {
            if {abs([lindex $c 1] - $east_x) < 0.01} {lappend east_ys [lindex $c 4] [lindex $c 6]}
        }
        set low [expr {[lindex [lsort -real $east_ys] 0] + 0.3}]
        set high [expr {[lindex [lsort -real $east_ys] end] - 0.3}]
        set middle [expr {($low + $high) / 2.0}]
        via mcon $east_x $middle 0 [expr {$high - $low}]
        via via1 $east_x $middle 0 2.0
        strap $body m2 $east_x $middle $track_height $over
    }
    return [expr {$y + $by0 - $south_room}]
}

# --------------------------------------------------------------------------
# MOS row: devices side by side, one m2 rail per source/drain net across the row,
# gate lines on m2 over the poly contact rows, body line on m2 over the ring's north side.
# Each device: {name dev x flip even_net odd_net gate_net body_net}

proc mos_row {devices right_edge over {lift 0}} {
    global track_height
    set rails {}
    set placed_list {}
    set y_low 1e9
    set y_high -1e9
    foreach d $devices {
        lassign $d name dev x y flip even odd gate body gate_rows
        if {$gate_rows eq {}} {set gate_rows {1 -1}}
        set placed [place $dev $name $x $y $flip]
        lappend placed_list [list $placed $even $odd $gate $body $gate_rows]
        set diff [contacts_of $placed {pdc ndc mvpdc mvndc}]
        set lo [lindex [lsort -real -index 4 $diff] 0 4]
        set hi [lindex [lsort -real -index 6 $diff] end 6]
        set middle [expr {($lo + $hi) / 2.0}]
        set half [expr {($hi - $lo) / 2.0 * [dict get $dev metal]}]
        set lo [expr {$middle - $half}]
        set hi [expr {$middle + $half}]
        if {$y_low == 1e9 || $lo > $y_low} {set y_low $lo}
        if {$y_high == -1e9 || $hi < $y_high} {set y_high $hi}
        foreach net [list $even $odd] {
            if {[lsearch $rails $net] < 0} {lappend rails $net}
        }
    }

    # rails share the narrowest device's contact height
    set count [llength $rails]
    set span [expr {$y_high - $y_low - 0.4}]
    set pitch [expr {$span / $count}]
    set height [expr {min(1.0, max(0.4, $pitch - 0.4))}]
    array set rail_y {}
    set index 0
    foreach net $rails {
        set rail_y($net) [expr {$y_high - 0.2 - ($index + 0.5) * $pitch}]
        incr index
    }
    array set rail_x0 {}

    set gate_lines {}
    foreach entry $placed_list {
        lassign $entry placed even odd gate body gate_rows
        set diff [contacts_of $placed {pdc ndc mvpdc mvndc}]
        set columns [lsort -real -unique [lmap c $diff {lindex $c 1}]]
        set index 0
        foreach cx $columns {
            set net [expr {$index % 2 == 0 ? $even : $odd}]
            via via1 $cx $rail_y($net) 0 $height 0.03
            if {![info exists rail_x0($net)] || $cx < $rail_x0($net)} {set rail_x0($net) [expr {$cx - 0.2}]}
            incr index
        }

        # gate bars over each row of poly contacts
        set gates [contacts_of $placed {pc}]
        foreach row $gate_rows {
            set row_contacts {}
            foreach g $gates {
                if {$row * ([lindex $g 2] - [lindex [dict get $placed bbox] 1] - ([lindex [dict get $placed bbox] 3] - [lindex [dict get $placed bbox] 1]) / 2.0) > 0} {
                    lappend row_contacts $g
                }
            }
            if {$row_contacts eq {}} continue
            set gx0 [lindex [lsort -real -index 3 $row_contacts] 0 3]
            set gx1 [lindex [lsort -real -index 5 $row_contacts] end 5]
            set gy [lindex $row_contacts 0 2]
            # The bar is only as tall as the generator's pad metal, to keep clear of the
            # source and drain strips; its via sits out on the guard ring, where there is room.
            set ring_east [lindex [lsort -real -index 1 [contacts_of $placed {nsc psc mvnsc mvpsc}]] end 1]
            rect m1 $gx0 [expr {$gy - 0.115}] $ring_east [expr {$gy + 0.115}]
            via via1 $ring_east $gy 0 0 {0.03 0.06}
            lappend gate_lines [list $gate $gy $ring_east]
        }

        # body ring tied on its north side
        set ring [contacts_of $placed {nsc psc mvnsc mvpsc}]
        set north [lindex [lsort -real -index 2 $ring] end]
        set ny [lindex $north 2]
        lassign [dict get $placed bbox] px0 py0 px1 py1
        set bx [expr {($px0 + $px1) / 2.0}]
        via mcon $bx $ny 1.0 0
        if {$lift > 0} {
            rect m1 [expr {$bx - 0.3}] $ny [expr {$bx + 0.3}] [expr {$ny + $lift}]
            set ny [expr {$ny + $lift}]
        }
        via via1 $bx $ny 1.0 0 0
        lappend gate_lines [list $body $ny $bx]
    }

    # Gate and body lines run from their leftmost tie to the right end. The ain and aref gate lines
    # stay in the row instead and end on their risers, so another net may share their height further
    # east (a cascode's gate beside the pair).
    array set line_x0 {}
    array set line_x1 {}
    foreach g $gate_lines {
        lassign $g net gy gx
        set key [list $net [format %.3f $gy]]
        if {![info exists line_x0($key)] || $gx < $line_x0($key)} {set line_x0($key) [expr {$gx - 0.6}]}
        if {![info exists line_x1($key)] || $gx > $line_x1($key)} {set line_x1($key) [expr {$gx + 0.3}]}
    }
    set lines {}
    foreach key [array names line_x0] {
        lassign $key net gy
        if {[info exists ::riser_x($net)]} {
            rect m2 $::riser_x($net) [expr {$gy - 0.15}] $line_x1($key) [expr {$gy + 0.15}]
            lappend ::riser_taps($net) $gy
            continue
        }
        lappend lines [list $net $gy 0.3 $line_x0($key)]
    }
    foreach line $lines {
        lassign $line net gy
        foreach other [array names line_x0] {
            lassign $other other_net other_y
            if {$other_net ne $net && abs($other_y - $gy) < 0.01 && $line_x1($other) > $line_x0([list $net $gy])} {
                error "two nets on one gate line at $gy: $net $other_net"
            }
        }
    }
    foreach net $rails {
        lappend lines [list $net $rail_y($net) $height $rail_x0($net)]
    }

    # Lines that change layer do it one after another in x, leftwards from the right edge, so that
    # no m3 or m4 pad sits beside another at the gate-to-ring pitch.
    set step [expr {$over eq {} ? 0.0 : 1.0}]
    set index 0
    foreach line [lsort -real -index 1 $lines] {
        lassign $line net y h x0
        if {[info exists ::strap_x($net)]} {
            rect m2 $x0 [expr {$y - $h / 2.0}] [expr {$::strap_x($net) + 0.45}] [expr {$y + $h / 2.0}]
            lappend ::strap_taps($net) $y
            continue
        }
        set x1 [expr {$right_edge - $index * $step}]
        rect m2 $x0 [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
        strap $net m2 $x1 $y $h $over
        incr index
    }
}

# m3 straps joining the taps that mos_row left for each net
proc draw_straps {nets} {
    global strap_x strap_taps riser_width
    foreach net $nets {
        set x $strap_x($net)
        set taps [lsort -real $strap_taps($net)]
        foreach y $taps {via via2 $x $y}
        rect m3 [expr {$x - $riser_width / 2.0}] [expr {[lindex $taps 0] - 0.17}] [expr {$x + $riser_width / 2.0}] [expr {[lindex $taps end] + 0.17}]
    }
}

# --------------------------------------------------------------------------
# drawing

set top strobe_core
cellname create $top
load $top
set instance_count 0
set channel_x 0.0
set x_right [expr {-$channel_gap}]
set y_top 0.0

# attenuator strips B3 B2 T1 T2 B1, mirrored about the centre with dummies at the ends, so the
# tap strips sit in the middle. Each strip is {north south}; the tap end faces the pair.
# The dummies sit on the divider's well, so their poly adds no load to the follower's output.
proc divider_strips {prefix top tap tap_side well} {
    set units [list [list vss ${prefix}n3] [list ${prefix}n2 ${prefix}n3] [list ${prefix}n1 $top] \
        [list ${prefix}n1 $tap] [list ${prefix}n2 $tap]]
    if {$tap_side eq "north"} {set units [lmap unit $units {lreverse $unit}]}
    return [concat [list [list $well $well]] $units [lreverse $units] [list [list $well $well]]]
}
lappend local_nets ain aref di_n1 di_n2 di_n3 dr_n1 dr_n2 dr_n3

# MOS generator call, with first metal over sources and drains cut to sd_metal
proc mos {type w l nf} {
    global sd_metal
    set cover [expr {min(100, int(100.0 * $sd_metal / $w))}]
    return [device $type w $w l $l nf $nf guard 1 viasrc $cover viadrn $cover]
}

# 5 V devices
set pair [mos sky130_fd_pr__pfet_g5v0d10v5 [expr {double($pair_w) / $pair_nf}] $pair_l $pair_nf]
set casc [mos sky130_fd_pr__pfet_g5v0d10v5 [expr {double($casc_w) / $casc_nf}] $casc_l $casc_nf]
set tail [mos sky130_fd_pr__pfet_g5v0d10v5 [expr {double($tail_w) / $tail_nf}] $tail_l $tail_nf]
set bleed [mos sky130_fd_pr__pfet_g5v0d10v5 $bleed_w $bleed_l 1]

proc width_of {dev} { lassign [dict get $dev bbox] x0 y0 x1 y1; return [expr {$x1 - $x0}] }
proc height_of {dev} { lassign [dict get $dev bbox] x0 y0 x1 y1; return [expr {$y1 - $y0}] }

# pair and cascode columns, then the aref, vss and ain risers west of the pair, and the MIM
# array west of those
set pair_step [expr {[width_of $pair] + 2.5}]
set casc_step [expr {[width_of $casc] + 2.5}]
set pair_left [expr {$x_right - 3.0 - $casc_step - 4 * $pair_step}]
set riser_x(aref) [expr {$pair_left - 0.6}]
set shield_x [expr {$riser_x(aref) - $riser_pitch}]
set riser_x(ain) [expr {$shield_x - $riser_pitch}]
set riser_taps(ain) {}
set riser_taps(aref) {}
set index 0
foreach net $strap_nets {
    set strap_x($net) [expr {$x_right - 0.6 - $index * $strap_pitch}]
    set strap_taps($net) {}
    incr index
}
set riser_joins(ain) {}
set shield_taps {}

# MIM array, built as two rows point-symmetric about the centre, so every role with an even count
# has its centroid there. Odd units are paired across the centre with each other; a ring of vss
# dummies surrounds the array.
set roles [list [list ain sin $mim_ain_sin] [list ain vss $mim_ain_vss] \
    [list aref sref $mim_aref_sref] [list aref vss $mim_aref_vss]]
set pairs {}
set singles {}
set remaining [lmap role $roles {expr {[lindex $role 2] / 2}}]
while {[tcl::mathfunc::max {*}$remaining] > 0} {
    foreach role $roles index {0 1 2 3} {
        if {[lindex $remaining $index] > 0} {
            lappend pairs [list [lrange $role 0 1] [lrange $role 0 1]]
            lset remaining $index [expr {[lindex $remaining $index] - 1}]
        }
    }
}
foreach role $roles {
    if {[lindex $role 2] % 2} {lappend singles [lrange $role 0 1]}
}
set middle [expr {[llength $pairs] / 2}]
foreach {first second} $singles {
    if {$second eq {}} {set second {vss vss}}
    set pairs [linsert $pairs $middle [list $first $second]]
}
set mim_rows {}
set columns [llength $pairs]
if {$columns > 0} {
    set dummy_row [lrepeat [expr {$columns + 2}] {vss vss}]
    set upper [list {vss vss}]
    set lower [list {vss vss}]
    foreach couple $pairs {lappend upper [lindex $couple 0]}
    foreach couple [lreverse $pairs] {lappend lower [lindex $couple 1]}
    lappend upper {vss vss}
    lappend lower {vss vss}
    set mim_rows [list $dummy_row $lower $upper $dummy_row]
}
# Turned a quarter so the array is as tall as the pair, and the two middle rows' units share a
# row. A point-symmetric array stays point-symmetric.
set turned {}
for {set column 0} {$column < [llength [lindex $mim_rows 0]]} {incr column} {
    lappend turned [lmap units $mim_rows {lindex $units $column}]
}
set mim_rows $turned

# input attenuator, tap to the south
set strips [divider_strips di_ sin ain south win]
set y_top [res_array sky130_fd_pr__res_high_po_5p73 $div_w $div_input_l $strips win 1 $x_right $y_top {}]
set sin_track $track_at(sin)
set y_top [expr {$y_top - $block_gap}]
set band_top $y_top

# MIM array beside the pair: top-plate tracks (m3) above each row, bottom-plate tracks (m2)
# below. The ain tracks end on the ain riser, and the sin ones on a riser west of the array that
# climbs to the input attenuator's sin track. The vss tracks meet on m4 east of the array, which
# joins the shield riser once the pair's gate lines are known.
set mim [device sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l]
lassign [dict get $mim bbox] mx0 my0 mx1 my1
set bottom_contact [lindex [dict get $mim contacts] 0]
set mim_top_x [expr {($mx0 + [lindex $bottom_contact 3]) / 2.0}]
set top_nets {}
set bottom_nets {}
foreach net {ain aref vss} {
    if {[lsearch -index 0 [concat {*}$mim_rows] $net] >= 0} {lappend top_nets $net}
}
foreach net {sin sref vss} {
    if {[lsearch -index 1 [concat {*}$mim_rows] $net] >= 0} {lappend bottom_nets $net}
}
set columns [llength [lindex $mim_rows 0]]
set mim_pitch_x [expr {$mx1 - $mx0 + 1.6}]
set band [expr {2.0 + max([llength $top_nets], [llength $bottom_nets]) * $track_pitch}]
set mim_pitch_y [expr {$my1 - $my0 + 2 * $band}]
set row_count [llength $mim_rows]
set array_left [expr {$riser_x(ain) - 3.0 - $columns * $mim_pitch_x}]
set y_base [expr {$y_top - $row_count * $mim_pitch_y}]
set sin_x [expr {$array_left - 1.0}]
set sin_taps {}
set mim_vss_x [expr {$riser_x(ain) - 2.0}]
set mim_vss_taps {}
set row 0
foreach units $mim_rows {
    set cy [expr {$y_base + ($row + 0.5) * $mim_pitch_y}]
    set column 0
    array unset span
    foreach unit $units {
        lassign $unit top_net bottom_net
        set cx [expr {$array_left + ($column + 0.5) * $mim_pitch_x}]
        place $mim mim_[incr instance_count] [expr {$cx - ($mx0 + $mx1) / 2.0}] $cy
        set tx [expr {$cx - ($mx0 + $mx1) / 2.0 + $mim_top_x}]
        # top plate up to its m3 track
        set ty [expr {$cy + $my1 + 1.8 + [lsearch $top_nets $top_net] * $track_pitch}]
        rect m4 [expr {$tx - 0.5}] [expr {$cy}] [expr {$tx + 0.5}] [expr {$ty + 0.3}]
        via via3 $tx $ty 0.8 0.4
        # bottom plate down to its m2 track
        set by [expr {$cy + $my0 - 1.8 - [lsearch $bottom_nets $bottom_net] * $track_pitch}]
        rect m3 [expr {$tx - 0.5}] [expr {$by - 0.3}] [expr {$tx + 0.5}] [expr {$cy + $my0 + 0.1}]
        via via2 $tx $by 0.8 0.4
        lappend span(t$top_net) $tx
        lappend span(b$bottom_net) $tx
        incr column
    }
    foreach net $top_nets {
        if {![info exists span(t$net)]} continue
        set ty [expr {$cy + $my1 + 1.8 + [lsearch $top_nets $net] * $track_pitch}]
        set xs [lsort -real $span(t$net)]
        set x0 [expr {[lindex $xs 0] - 0.6}]
        if {$net eq "ain"} {
            rect m3 $x0 [expr {$ty - 0.3}] $riser_x(ain) [expr {$ty + 0.3}]
            lappend riser_joins(ain) $ty
        } elseif {$net eq "vss"} {
            rect m3 $x0 [expr {$ty - 0.3}] $mim_vss_x [expr {$ty + 0.3}]
            stack m3 m4 $mim_vss_x $ty
            lappend mim_vss_taps $ty
        } else {
            error "no route for MIM top plates on $net"
        }
    }
    foreach net $bottom_nets {
        if {![info exists span(b$net)]} continue
        set by [expr {$cy + $my0 - 1.8 - [lsearch $bottom_nets $net] * $track_pitch}]
        set xs [lsort -real $span(b$net)]
        if {$net eq "sin"} {
            rect m2 $sin_x [expr {$by - 0.3}] [expr {[lindex $xs end] + 0.6}] [expr {$by + 0.3}]
            via via2 $sin_x $by
            lappend sin_taps $by
        } elseif {$net eq "vss"} {
            rect m2 [expr {[lindex $xs 0] - 0.6}] [expr {$by - 0.3}] $mim_vss_x [expr {$by + 0.3}]
            stack m2 m4 $mim_vss_x $by
            lappend mim_vss_taps $by
        } else {
            error "no route for MIM bottom plates on $net"
        }
    }
    incr row
}
set mim_bottom $y_base
if {$sin_taps ne {}} {
    lassign $sin_track sy sx0 sx1
    rect m2 [expr {min($sx0, $sin_x - 0.45)}] [expr {$sy - $track_height / 2.0}] $sx0 [expr {$sy + $track_height / 2.0}]
    via via2 $sin_x $sy
    rect m3 [expr {$sin_x - $riser_width / 2.0}] [expr {[tcl::mathfunc::min {*}$sin_taps] - 0.17}] \
        [expr {$sin_x + $riser_width / 2.0}] [expr {$sy + 0.17}]
}

# pair, ABBA over BAAB, with the cascodes beside it
set pair_rows {{A B B A} {B A A B}}
set row_index 0
foreach pattern $pair_rows {
    set height [expr {max([height_of $pair], [height_of $casc])}]
    set cy [expr {$y_top - $height / 2.0}]
    set devices {}
    set x [expr {$pair_left + $pair_step / 2.0}]
    set k 0
    foreach side $pattern {
        incr k
        if {$side eq "A"} {
            lappend devices [list XMP${side}_$row_index$k $pair $x $cy 0 cs dpa ain vddh 1]
        } else {
            lappend devices [list XMP${side}_$row_index$k $pair $x $cy 0 cs dpb aref vddh -1]
        }
        set x [expr {$x + $pair_step}]
    }
    # cascode of the side whose drains this row's outer devices carry, east of the pair on the
    # same rails
    set x [expr {$pair_left + 4 * $pair_step + $casc_step / 2.0}]
    if {[lindex $pattern 0] eq "A"} {
        lappend devices [list XMCA $casc $x $cy 0 pa dpa vss vddh]
    } else {
        lappend devices [list XMCB $casc $x $cy 0 pb dpb vss vddh]
    }
    mos_row $devices $x_right {} $body_lift
    set y_top [expr {$y_top - $height - 2.5}]
    incr row_index
}

# Neutralizing MIM over the pa cascode, bottom plate on pa just under its rail, top plate on aref.
# Its m4 drops onto the aref gate line at the last B device of that row, so pa keeps a 2 um stub
# (pa is a preamp pole).
set neutral [device sky130_fd_pr__cap_mim_m3_1 w $mim_neutral_w l $mim_neutral_l]
lassign [dict get $neutral bbox] nx0 ny0 nx1 ny1
set neutral_contact [lindex [dict get $neutral contacts] 0]
set pa_row [lsearch -index 0 $pair_rows A]
set pa_y [lindex [lsearch -index 0 -inline $pins pa] 3]
set aref_y [lindex [lsort -real -decreasing $riser_taps(aref)] $pa_row]
set neutral_x [expr {$pair_left + 4 * $pair_step + $casc_step / 2.0}]
set neutral_y [expr {$pa_y - 0.8 - $ny1}]
if {$neutral_y + $ny0 < $aref_y + 1.0} {error "neutralizing MIM runs into the gate line"}
place $neutral mim_neutral $neutral_x $neutral_y
set plate_x [expr {$neutral_x + ($nx0 + [lindex $neutral_contact 3]) / 2.0}]
rect m3 [expr {$plate_x - 0.5}] [expr {$neutral_y + $ny1 - 0.1}] [expr {$plate_x + 0.5}] [expr {$pa_y + 0.17}]
via via2 $plate_x $pa_y
set join_x [expr {$pair_left + ([lindex [lsearch -all [lindex $pair_rows $pa_row] B] end] + 0.5) * $pair_step}]
rect m4 [expr {$join_x - 0.3}] [expr {$neutral_y - 0.3}] $plate_x [expr {$neutral_y + 0.3}]
rect m4 [expr {$join_x - 0.3}] [expr {$aref_y - 0.17}] [expr {$join_x + 0.3}] [expr {$neutral_y + 0.3}]
stack m4 m2 $join_x $aref_y

# tail row under the pair, then the bleeds, all against the local straps
set height [height_of $tail]
set cy [expr {$y_top - $height / 2.0}]
set step [expr {[width_of $tail] + $tail_gap}]
set x [expr {$x_right - 3.0 - 4 * $step + $step / 2.0}]
if {$x - $step / 2.0 < $riser_x(aref) + 0.6} {error "tail row runs into the risers"}
set devices {}
for {set k 1} {$k <= 4} {incr k} {
    lappend devices [list XMT$k $tail $x $cy 0 vddh cs vbpt vddh]
    set x [expr {$x + $step}]
}
mos_row $devices $x_right {}
set y_top [expr {$y_top - $height - $tail_gap}]

set height [height_of $bleed]
set cy [expr {$y_top - $height / 2.0}]
set step [expr {[width_of $bleed] + $tail_gap}]
set x [expr {$x_right - 3.0 - 2 * $step + $step / 2.0}]
mos_row [list [list XMBA $bleed $x $cy 0 vddh dpa vbpt vddh] \
              [list XMBB $bleed [expr {$x + $step}] $cy 0 vddh dpb vbpt vddh]] $x_right {}
set y_top [expr {$y_top - $height}]

draw_straps $strap_nets
set y_top [expr {min($y_top, $mim_bottom) - $block_gap}]

# reference attenuator, 1.25 times the input's length, tap to the north
set strips [divider_strips dr_ sref aref north wref]
set y_top [res_array sky130_fd_pr__res_high_po_5p73 $div_w $div_ref_l $strips wref 1 $x_right $y_top {}]
set y_top [expr {$y_top - $block_gap}]

# ain and aref risers from their tap tracks to the gate lines, a vss riser between them
foreach net {ain aref} {
    lassign $track_at($net) ty tx0 tx1
    set x $riser_x($net)
    rect m2 [expr {min($tx0, $x - 0.45)}] [expr {$ty - $track_height / 2.0}] [expr {max($tx1, $x + 0.45)}] [expr {$ty + $track_height / 2.0}]
    via via2 $x $ty
    foreach gy $riser_taps($net) {via via2 $x $gy}
    set ys [concat $ty $riser_taps($net)]
    if {[info exists riser_joins($net)]} {set ys [concat $ys $riser_joins($net)]}
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    rect m3 [expr {$x - $riser_width / 2.0}] $low [expr {$x + $riser_width / 2.0}] $high
}
# MIM vss to the shield on m4, over the ain riser at a height clear of every gate-line via
if {$mim_vss_taps ne {}} {
    set taps [lsort -real $mim_vss_taps]
    rect m4 [expr {$mim_vss_x - 0.3}] [expr {[lindex $taps 0] - 0.3}] [expr {$mim_vss_x + 0.3}] [expr {[lindex $taps end] + 0.3}]
    set busy [concat $riser_taps(ain) $riser_taps(aref) $riser_joins(ain)]
    set join_y {}
    foreach y [lreverse $taps] {
        set clear 1
        foreach b $busy {if {abs($b - $y) < 1.2} {set clear 0}}
        if {$clear} {set join_y $y; break}
    }
    if {$join_y eq {}} {error "no clear height to join the MIM dummies to the shield"}
    rect m4 $mim_vss_x [expr {$join_y - 0.3}] $shield_x [expr {$join_y + 0.3}]
    via via3 $shield_x $join_y
    lappend shield_taps $join_y
}
set ys [concat [lindex $track_at(ain) 0] [lindex $track_at(aref) 0] $shield_taps]
set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
rect m3 [expr {$shield_x - $riser_width / 2.0}] $low [expr {$shield_x + $riser_width / 2.0}] $high
set tie_y [expr {[lindex $track_at(ain) 0] - 1.5}]
via via2 $shield_x $tie_y
strap vss m2 $shield_x $tie_y 0.34

# cascode loads on the substrate, mirrored, dummies at the ends
set strips {{vss vss} {pa vss} {pb vss} {pb vss} {pa vss} {vss vss}}
set y_top [res_array sky130_fd_pr__res_high_po_2p85 $pload_w $pload_l $strips vss 0 $x_right $y_top {}]
set y_top [expr {$y_top - $block_gap}]

# 1.8 V devices, each A and B pair mirrored about one axis
set shift [mos sky130_fd_pr__pfet_01v8 [expr {double($shift_w) / $shift_nf}] $shift_l $shift_nf]
set source [mos sky130_fd_pr__pfet_01v8 [expr {double($source_w) / $source_nf}] $source_l $source_nf]
set stage [mos sky130_fd_pr__nfet_01v8 [expr {double($stage_w) / $stage_nf}] $stage_l $stage_nf]
set ntail [mos sky130_fd_pr__nfet_01v8 $ntail_w $ntail_l $ntail_count]

# Side A above the stage tail and side B below it, mirrored about the tail's axis, so sa, sb and
# cn each join neighbouring rows.
set rows [list \
    [list $source XMIA 0 {vdd sa vbps vdd}] \
    [list $shift XMSA 0 {sa vss pa sa}] \
    [list $stage XMNA 0 {cn outp sa vss}] \
    [list $ntail XMNT 0 {vss cn vbn vss}] \
    [list $stage XMNB v {cn outn sb vss}] \
    [list $shift XMSB v {sb vss pb sb}] \
    [list $source XMIB v {vdd sb vbps vdd}]]
foreach net {sa sb} {
    set strap_x($net) [expr {$x_right - 0.6 - $strap_pitch}]
    set strap_taps($net) {}
}
set strap_x(cn) [expr {$x_right - 0.6}]
set strap_taps(cn) {}
foreach row $rows {
    lassign $row dev name flip nets
    set cy [expr {$y_top - [height_of $dev] / 2.0}]
    mos_row [list [list $name $dev [expr {$x_right - 3.0 - [width_of $dev] / 2.0}] $cy $flip {*}$nets]] $x_right {}
    set y_top [expr {$y_top - [height_of $dev] - 2.5}]
}
draw_straps {sa sb cn}
set y_top [expr {$y_top + 2.5 - $block_gap}]

# stage loads
set strips {{vss vss} {vdd outp} {vdd outn} {vdd outn} {vdd outp} {vss vss}}
set y_top [res_array sky130_fd_pr__res_high_po_2p85 $oload_w $oload_l $strips vss 0 $x_right $y_top {}]

# --------------------------------------------------------------------------
# channel: one m3 trunk a net, from its lowest pin to its highest. ain and aref never come here.
# Fixed tracks go first; every other net takes the first track, counted from the block, that is
# free over its span, so a trunk never runs past the rows it serves.

set channel_nets [concat [dict keys $fixed_tracks] $trunk_nets]
array set trunk_low {}
array set trunk_high {}
foreach p $pins {
    lassign $p net layer x y
    if {[lsearch $channel_nets $net] < 0} {error "no trunk for net $net"}
    if {![info exists trunk_low($net)] || $y < $trunk_low($net)} {set trunk_low($net) $y}
    if {![info exists trunk_high($net)] || $y > $trunk_high($net)} {set trunk_high($net) $y}
}
array set track_spans {}
array set trunk_x {}
proc take_track {net track} {
    global track_spans trunk_low trunk_high trunk_x channel_x trunk_pitch
    lappend track_spans($track) [list $trunk_low($net) $trunk_high($net)]
    set trunk_x($net) [expr {$channel_x + 1.0 + $track * $trunk_pitch}]
}
foreach {net track} $fixed_tracks {
    if {[info exists trunk_low($net)]} {take_track $net $track}
}
proc track_free {net track} {
    global track_spans trunk_low trunk_high track_clearance
    if {$track < 0 || ![info exists track_spans($track)]} {return 1}
    foreach interval $track_spans($track) {
        lassign $interval low high
        if {$trunk_low($net) < $high + $track_clearance && $trunk_high($net) > $low - $track_clearance} {return 0}
    }
    return 1
}
# quiet trunks first, each with its neighbouring tracks held empty over its span
foreach net $quiet_trunks {
    if {![info exists trunk_low($net)]} continue
    for {set track 0} {1} {incr track} {
        if {[track_free $net $track] && [track_free $net [expr {$track - 1}]] && [track_free $net [expr {$track + 1}]]} break
    }
    take_track $net $track
    foreach side {-1 1} {
        if {$track + $side >= 0} {
            lappend track_spans([expr {$track + $side}]) [list $trunk_low($net) $trunk_high($net)]
        }
    }
}
foreach net $trunk_nets {
    if {![info exists trunk_low($net)] || [info exists trunk_x($net)]} continue
    for {set track 0} {![track_free $net $track]} {incr track} {}
    take_track $net $track
}
foreach p $pins {
    lassign $p net layer x y height
    set tx $trunk_x($net)
    # the strap stops at the channel edge; carry it on to its trunk
    rect $layer $x [expr {$y - $height / 2.0}] [expr {$tx + 0.4}] [expr {$y + $height / 2.0}]
    stack $layer m3 $tx $y
}
foreach net $channel_nets {
    if {![info exists trunk_low($net)]} continue
    set tx $trunk_x($net)
    set low [expr {$trunk_low($net) - 0.5}]
    set high [expr {$trunk_high($net) + 0.5}]
    set width [expr {[lsearch $quiet_trunks $net] >= 0 ? $quiet_trunk_width : $trunk_width}]
    rect m3 [expr {$tx - $width / 2.0}] $low [expr {$tx + $width / 2.0}] $high
    if {[lsearch $ports $net] >= 0} {
        box values [grid [expr {$tx - 0.2}]] [grid [expr {$high - 1.0}]] [grid [expr {$tx + 0.2}]] [grid [expr {$high - 0.6}]]
        label $net n m3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "strobe_core bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
