# placement helpers shared by the layout scripts: painting in um, and the kit's generators wrapped so
# that each generated cell comes back with its bounding box and contacts

proc grid {value} { return [expr {int(round($value * 200.0))}] }
proc um {value} { return [expr {$value / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# the generator's contacts are recorded as it draws them
rename sky130::draw_contact sky130::draw_contact_kit
proc sky130::draw_contact {w h s o x atype ctype mtype {orient vert}} {
    set extent [sky130::draw_contact_kit $w $h $s $o $x $atype $ctype $mtype $orient]
    # the generators size a device first with every layer locked; skip that pass
    if {[llength [tech lock]] < 60} {
        lassign [box values] x0 y0 x1 y1
        lappend ::drawn_contacts [list $ctype [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]] {*}$extent]
    }
    return $extent
}

# One generated cell: its name, bounding box and contacts (um, cell coordinates), and the share of
# each source and drain strip under first metal. The same parameters give the same cell.
array set made {}
proc device {type args} {
    global made
    set key [list $type {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    set ::drawn_contacts {}
    set parameters [dict merge [sky130::${type}_defaults] $args]
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    set contacts [lsort -unique $::drawn_contacts]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load $::top
    set metal 1.0
    if {[dict exists $args viasrc]} {set metal [expr {[dict get $args viasrc] / 100.0}]}
    set made($key) [dict create cell $cell bbox [list [um $x0] [um $y0] [um $x1] [um $y1]] contacts $contacts metal $metal]
    return $made($key)
}

# place a generated cell with its origin at x y, mirrored left to right if flip (top to bottom if v)
proc place {dev name x y {flip 0}} {
    set cell [dict get $dev cell]
    box values 0 0 0 0
    if {$flip eq "v"} {
        getcell $cell v child 0 0 parent [grid $x] [grid $y]
    } elseif {$flip} {
        getcell $cell h child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
    set sx [expr {$flip eq "v" || !$flip ? 1 : -1}]
    set sy [expr {$flip eq "v" ? -1 : 1}]
    lassign [dict get $dev bbox] x0 y0 x1 y1
    set bx [lsort -real [list [expr {$x + $sx * $x0}] [expr {$x + $sx * $x1}]]]
    set by [lsort -real [list [expr {$y + $sy * $y0}] [expr {$y + $sy * $y1}]]]
    set placed [dict create name $name bbox [list [lindex $bx 0] [lindex $by 0] [lindex $bx 1] [lindex $by 1]]]
    set contacts {}
    foreach c [dict get $dev contacts] {
        lassign $c type cx cy ex0 ey0 ex1 ey1
        set ex [lsort -real [list [expr {$x + $sx * $ex0}] [expr {$x + $sx * $ex1}]]]
        set ey [lsort -real [list [expr {$y + $sy * $ey0}] [expr {$y + $sy * $ey1}]]]
        lappend contacts [list $type [expr {$x + $sx * $cx}] [expr {$y + $sy * $cy}] \
            [lindex $ex 0] [lindex $ey 0] [lindex $ex 1] [lindex $ey 1]]
    }
    dict set placed contacts $contacts
    return $placed
}

# the contacts of a placed or generated cell that are of the given types
proc contacts_of {placed types} {
    set found {}
    foreach c [dict get $placed contacts] {
        if {[lsearch $types [lindex $c 0]] >= 0} {lappend found $c}
    }
    return $found
}
