# Row placement and strap-and-track routing of kit devices, for Magic on IHP SG13G2.

namespace eval pr {
    variable cell ""
    variable outdir "."
    variable devices
    variable rows {}
    variable row_gaps {}
    variable first_columns {}
    variable last_columns {}
    variable array_units {}
    variable label_places
    variable widths
    variable labels {}
    variable kinds {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rppd cap_cmim ptap ntap}

    variable device_gap 2.0
    variable row_gap 1.2
    variable track_width 0.4
    variable track_space 0.5
    variable wide_space 0.8
    variable column_width 0.6
    variable column_space 0.8
    variable strap_width 0.3
    variable stack_size 0.6
    variable quiet_space 1.2
    variable quiet_nets {}
    variable library_dir [file dirname [file normalize [info script]]]
}

proc pr::begin {name {dir .}} {
    variable cell $name
    variable outdir [file normalize $dir]
    variable rows {}
    variable row_gaps {}
    variable labels {}
    variable first_columns {}
    variable last_columns {}
    variable quiet_nets {}
    variable array_units {}
    variable label_places
    array unset label_places
    variable devices
    variable widths
    array unset devices
    array unset widths
    file mkdir $outdir
    cd $outdir
    # A cell left on disk by an earlier run would be loaded and drawn over.
    file delete -force $name.mag
    load $name -silent
    units microns
    snap internal
}

# Parameters are the schematic's: w is the total width and ng the finger count.
proc pr::device {name kind params nets} {
    variable devices
    variable kinds
    if {[lsearch -exact $kinds $kind] < 0} {
        error "unknown device kind $kind"
    }
    if {[info exists devices($name)]} {
        error "device $name given twice"
    }
    set devices($name) [dict create kind $kind params $params nets $nets]
}

# A row's -gap sets the space between its devices.
proc pr::row {names args} {
    variable rows
    variable row_gaps
    variable devices
    variable device_gap
    foreach name $names {
        if {![info exists devices($name)]} {
            error "row names unknown device $name"
        }
    }
    set gap $device_gap
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -gap { set args [lassign $args gap] }
            default { error "unknown row option $option" }
        }
    }
    lappend row_gaps $gap
    lappend rows $names
}

# Nets listed here get the columns nearest the rows, in this order, and
# nets in the -last list the columns farthest from them.
proc pr::column_order {first {last {}}} {
    variable first_columns $first
    variable last_columns $last
}

# Quiet nets keep a wider space to their neighbouring tracks and columns,
# since coupling along a channel is most of a short net's wiring capacitance.
proc pr::quiet {nets} {
    variable quiet_nets $nets
}

proc pr::gap_between {a b normal} {
    variable quiet_nets
    variable quiet_space
    if {$a in $quiet_nets || $b in $quiet_nets} {
        return [expr {max($normal, $quiet_space)}]
    }
    return $normal
}

# A dummy's drain, gate and source are strapped to its own guard ring over the
# device, so the dummy takes no track of its own in the channels.
proc pr::tie {names} {
    variable devices
    foreach name $names {
        if {![info exists devices($name)]} {
            error "tie names unknown device $name"
        }
        set nets [dict get $devices($name) nets]
        if {[llength [lsort -unique [dict values $nets]]] != 1} {
            error "$name is not a dummy: its terminals are on [dict values $nets]"
        }
        dict set devices($name) tied 1
    }
}

proc pr::width {net width} {
    variable widths
    set widths($net) $width
}

proc pr::label {net {text ""}} {
    variable labels
    lappend labels [list $net [expr {$text eq "" ? $net : $text}]]
}

proc pr::net_width {net} {
    variable widths
    variable track_width
    if {[info exists widths($net)]} {
        return $widths($net)
    }
    return $track_width
}

proc pr::net_column_width {net} {
    variable widths
    variable column_width
    if {[info exists widths($net)]} {
        return [expr {max($widths($net), $column_width)}]
    }
    return $column_width
}

proc pr::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pr::label_point {cellname text} {
    load $cellname -silent
    units microns
    # findlabel leaves the box alone when the label is missing.
    box values -9999 -9999 -9999 -9999
    if {[catch {findlabel $text}] || [lindex [box values] 0] == -9999} {
        return {}
    }
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc pr::cell_bbox {cellname} {
    load $cellname -silent
    units microns
    select top cell
    return [box values]
}

proc pr::fixed_bbox {cellname} {
    load $cellname -silent
    units microns
    if {[catch {property FIXED_BBOX} b]} {
        return {}
    }
    return $b
}

# Tie cells are drawn here, since the kit has no generator for a lone tap.
proc pr::make_tie {kind w h} {
    set name [string map {. p} "${kind}_${w}x${h}"]
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    load $name -silent
    units microns
    set x [expr {$w / 2.0}]
    set y [expr {$h / 2.0}]
    if {$kind eq "ptap"} {
        pr::paint_box psd [expr {-$x - 0.07}] [expr {-$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
        pr::paint_box psc [expr {-$x}] [expr {-$y}] $x $y
    } else {
        pr::paint_box nwell [expr {-$x - 0.5}] [expr {-$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        pr::paint_box nsd [expr {-$x - 0.07}] [expr {-$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
        pr::paint_box nsc [expr {-$x}] [expr {-$y}] $x $y
    }
    pr::paint_box metal1 [expr {-$x}] [expr {-$y}] $x $y
    return $name
}

# Generate one device's cell and list its terminals as {terminal x y side how}
# in the cell's own coordinates. how is m2 (a Metal2 point), ring (a Metal1
# guard ring corner that needs a Via1) or a top layer for a via stack.
proc pr::prepare {name} {
    variable devices
    set d $devices($name)
    set kind [dict get $d kind]
    set p [dict get $d params]
    set terms {}
    switch -glob -- $kind {
        sg13_*mos {
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            set finger [expr {double([dict get $p w]) / $ng}]
            set c [magic::gencell_makecell sg13g2::$kind w $finger l [dict get $p l] nf $ng \
                       guard 1 topc 1 botc 1 conn_gates 1 viagate 0 full_metal 1]
            # A single finger is labelled D and S, more fingers D0, S1, D2 and so on.
            set d0 [pr::label_point $c D0]
            set s1 [pr::label_point $c S1]
            if {$d0 eq ""} {
                set d0 [pr::label_point $c D]
                set s1 [pr::label_point $c S]
            }
            if {$d0 eq "" || $s1 eq ""} {
                error "$name: no source or drain label in $c"
            }
            set pitch [expr {[lindex $s1 0] - [lindex $d0 0]}]
            for {set k 0} {$k <= $ng} {incr k} {
                set t [expr {$k % 2 ? "s" : "d"}]
                lappend terms [list $t [expr {[lindex $d0 0] + $k * $pitch}] [lindex $d0 1] down m2]
            }
            # The gate contacts are mirrored about the diffusion, and either may be found.
            set g [pr::label_point $c G]
            if {$g eq ""} {
                error "$name: no gate label in $c"
            }
            set gy [expr {[lindex $d0 1] + abs([lindex $g 1] - [lindex $d0 1])}]
            lappend terms [list g [lindex $g 0] $gy up gate]
            set f [pr::fixed_bbox $c]
            lappend terms [list b [lindex $f 0] [lindex $f 1] down ring]
        }
        rppd {
            set c [magic::gencell_makecell sg13g2::rppd w [dict get $p w] l [dict get $p l] \
                       bar 0 guard 1 full_metal 1]
            lappend terms [list p {*}[pr::label_point $c R1] up m2]
            lappend terms [list m {*}[pr::label_point $c R2] down m2]
            set f [pr::fixed_bbox $c]
            lappend terms [list b [lindex $f 0] [lindex $f 1] down ring]
        }
        cap_cmim {
            set c [magic::gencell_makecell sg13g2::cap_cmim w [dict get $p w] l [dict get $p l]]
            lappend terms [list t {*}[pr::label_point $c C1] down metal6]
            lappend terms [list b {*}[pr::label_point $c C2] down metal5]
        }
        ptap -
        ntap {
            set w [expr {[dict exists $p w] ? [dict get $p w] : 1.0}]
            set h [expr {[dict exists $p l] ? [dict get $p l] : 1.0}]
            set c [pr::make_tie $kind $w $h]
            lappend terms [list b 0 0 down m1]
        }
    }
    dict set devices($name) cellname $c
    dict set devices($name) bbox [pr::cell_bbox $c]
    set ab [pr::fixed_bbox $c]
    if {$ab eq ""} {
        set ab [dict get $devices($name) bbox]
    }
    dict set devices($name) abutment $ab
    if {[dict exists $devices($name) tied]} {
        dict set devices($name) bridge $terms
        set terms [lsearch -all -inline -index 0 $terms b]
    }
    dict set devices($name) terms $terms
}

# Cap straps run on their own plate's metal past the cap's edge to a via
# stack down to Metal2, so the device's lower edge is pushed down to hold them.
proc pr::stack_drop {name} {
    variable devices
    if {[dict get $devices($name) kind] eq "cap_cmim"} {
        return 4.0
    }
    return 0.0
}

# A rppd whose top end joins the bottom end of the rppd before it in its row is
# drawn upside down, so a chain of units snakes and each joint stays in one channel.
proc pr::orient_row {row} {
    variable devices
    set previous ""
    foreach name $row {
        set flip 0
        if {$previous ne "" && [dict get $devices($name) kind] eq "rppd"
            && [dict get $devices($previous) kind] eq "rppd"} {
            # The joint with the previous unit goes on the side where that unit has it.
            set before [dict get $devices($previous) nets]
            set here [dict get $devices($name) nets]
            set was_flipped [dict get $devices($previous) flip]
            foreach {term side} {p up m down} {
                if {[dict get $before $term] in [list [dict get $here p] [dict get $here m]]} {
                    set joint_side [expr {$was_flipped ? ($side eq "up" ? "down" : "up") : $side}]
                    set mine [expr {[dict get $here p] eq [dict get $before $term] ? "up" : "down"}]
                    set flip [expr {$mine ne $joint_side}]
                }
            }
        }
        dict set devices($name) flip $flip
        if {$flip} {
            set b [dict get $devices($name) bbox]
            set f [dict get $devices($name) abutment]
            set mirrored {}
            foreach t [dict get $devices($name) terms] {
                lassign $t term x y side how
                if {$how eq "ring"} {
                    set y [expr {[lindex $b 1] + [lindex $b 3] - [lindex $f 3]}]
                } else {
                    set y [expr {[lindex $b 1] + [lindex $b 3] - $y}]
                    set side [expr {$side eq "up" ? "down" : "up"}]
                }
                lappend mirrored [list $term $x $y $side $how]
            }
            dict set devices($name) terms $mirrored
        }
        set previous $name
    }
}

# A net whose straps all land in one channel and that carries no label is local:
# its track runs between its own straps only and it gets no column.
proc pr::find_local_nets {} {
    variable rows
    variable devices
    variable labels
    variable widths
    variable local_spans
    array unset local_spans
    set keys [dict create]
    variable row_gaps
    set r 0
    foreach row $rows {
        set x 0.0
        set gap [lindex $row_gaps $r]
        foreach name $row {
            set b [dict get $devices($name) bbox]
            set dx [expr {$x - [lindex $b 0]}]
            foreach t [dict get $devices($name) terms] {
                lassign $t term tx ty side
                set net [dict get $devices($name) nets $term]
                set key [expr {$side eq "down" ? $r : $r + 1}]
                set sx [expr {$dx + $tx}]
                if {![dict exists $keys $net $key]} {
                    dict set keys $net $key [list $sx $sx]
                }
                lassign [dict get $keys $net $key] lo hi
                dict set keys $net $key [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
            }
            set x [expr {$x + [lindex $b 2] - [lindex $b 0] + $gap}]
        }
        incr r
    }
    set labelled {}
    foreach pair $labels {
        lappend labelled [lindex $pair 0]
    }
    dict for {net channels} $keys {
        if {[dict size $channels] == 1 && [lsearch -exact $labelled $net] < 0 && ![info exists widths($net)]} {
            dict for {key span} $channels {
                set local_spans($net) [list $key {*}$span]
            }
        }
    }
}

proc pr::place_all {} {
    variable rows
    variable row_gaps
    variable devices
    variable row_gap
    variable cell
    variable channels
    variable local_spans

    foreach row $rows {
        foreach name $row {
            pr::prepare $name
        }
        pr::orient_row $row
    }
    pr::find_local_nets
    load $cell -silent
    units microns

    # Rows share the channel between them. Row r's lower terminals go to channel r
    # and its upper ones to channel r + 1, so a net that both rows use gets one track.
    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} {
        set from_below($c) {}
        set from_above($c) {}
    }
    set r 0
    foreach row $rows {
        foreach name $row {
            foreach t [dict get $devices($name) terms] {
                set net [dict get [dict get $devices($name) nets] [lindex $t 0]]
                if {[lindex $t 3] eq "down"} {
                    if {$net ni $from_above($r)} { lappend from_above($r) $net }
                } else {
                    set c [expr {$r + 1}]
                    if {$net ni $from_below($c)} { lappend from_below($c) $net }
                }
            }
        }
        incr r
    }

    set y 0.0
    set channels {}
    for {set c 0} {$c <= $count} {incr c} {
        set tracks [pr::stack_tracks $from_below($c) $from_above($c) $y]
        lappend channels [lindex $tracks 1]
        if {$c == $count} {
            break
        }
        set row [lindex $rows $c]
        set height 0.0
        set drop 0.0
        foreach name $row {
            set b [dict get $devices($name) bbox]
            set height [expr {max($height, [lindex $b 3] - [lindex $b 1])}]
            set drop [expr {max($drop, [pr::stack_drop $name])}]
        }
        set y [expr {[lindex $tracks 0] + $row_gap + $drop}]

        set x 0.0
        set gap [lindex $row_gaps $c]
        foreach name $row {
            set b [dict get $devices($name) bbox]
            set dx [expr {$x - [lindex $b 0]}]
            set dy [expr {$y - [lindex $b 1]}]
            dict set devices($name) origin [list $dx $dy]
            set ab [dict get $devices($name) abutment]
            set px [expr {$dx + [lindex $ab 0]}]
            set py [expr {$dy + [lindex $ab 1]}]
            # getcell puts the abutment box, where there is one, at the box corner.
            box values $px $py $px $py
            getcell [dict get $devices($name) cellname]
            identify $name
            if {[dict get $devices($name) flip]} {
                upsidedown
            }
            set placed [box values]
            # getcell ignores the abutment box of some cells, so move those into place.
            if {abs([lindex $placed 0] - $x) > 0.006 || abs([lindex $placed 1] - $y) > 0.006} {
                move to $x $y
                set placed [box values]
            }
            if {abs([lindex $placed 0] - $x) > 0.006 || abs([lindex $placed 1] - $y) > 0.006} {
                error "$name placed at [lrange $placed 0 1], not at $x $y"
            }
            select clear
            set x [expr {$x + [lindex $b 2] - [lindex $b 0] + $gap}]
        }
        set y [expr {$y + $height + $row_gap}]
    }
}

# Returns the top of the channel and a dict of net to {ylow yhigh}. Nets that
# only the row below uses lie lowest and nets that only the row above uses
# highest, so a strap never crosses a track of the other row's straps. Local
# nets whose spans do not meet share a track, packed from the left.
proc pr::stack_tracks {below above y} {
    variable track_width
    variable local_spans
    # Quiet nets lie next to their own row, where their straps are shortest.
    variable quiet_nets
    set groups [list [list] [list] [list] [list] [list] [list] [list]]
    foreach net $below {
        set shared [expr {$net in $above}]
        set local [info exists local_spans($net)]
        set g [expr {$shared ? 3 : ($local ? 1 : ($net in $quiet_nets ? 0 : 2))}]
        lset groups $g [concat [lindex $groups $g] [list $net]]
    }
    foreach net $above {
        if {$net in $below} { continue }
        set g [expr {[info exists local_spans($net)] ? 5 : ($net in $quiet_nets ? 6 : 4)}]
        lset groups $g [concat [lindex $groups $g] [list $net]]
    }
    set out [dict create]
    set state [list $y $track_width "" 1]
    foreach group $groups {
        set globals {}
        set locals {}
        foreach net $group {
            if {[info exists local_spans($net)]} {
                lappend locals [list $net {*}[lrange $local_spans($net) 1 2]]
            } else {
                lappend globals $net
            }
        }
        foreach net $globals {
            set state [pr::add_track $state $net [pr::net_width $net] out]
        }
        foreach level [pr::pack_locals $locals] {
            set state [pr::add_track $state $level $track_width out]
        }
    }
    return [list [lindex $state 0] $out]
}

# Adds one track of width W for NETS to the dict OUT, after the state {y previous_width previous_nets first}.
proc pr::add_track {state nets w outvar} {
    upvar $outvar out
    variable track_space
    variable wide_space
    lassign $state y previous previous_nets first
    if {!$first} {
        set space [expr {max($w, $previous) > 1.0 ? $wide_space : $track_space}]
        foreach a $nets {
            foreach b [concat $previous_nets [list ""]] {
                set space [pr::gap_between $a $b $space]
            }
        }
        set y [expr {$y + $space}]
    }
    foreach net $nets {
        dict set out $net [list $y [expr {$y + $w}]]
    }
    return [list [expr {$y + $w}] $w $nets 0]
}

# Packs local nets {net lo hi} into levels of nets whose spans do not meet.
proc pr::pack_locals {locals} {
    variable track_space
    # Straps are at most 2 um wide and a track ends 0.3 um past its last strap.
    set reach 1.3
    set levels {}
    set ends {}
    foreach item [lsort -real -index 1 $locals] {
        lassign $item net lo hi
        set level -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $track_space < $lo - $reach} {
                set level $k
                break
            }
        }
        if {$level < 0} {
            lappend ends 0
            lappend levels {}
            set level [expr {[llength $ends] - 1}]
        }
        lset ends $level [expr {$hi + $reach}]
        lset levels $level [concat [lindex $levels $level] [list $net]]
    }
    return $levels
}

proc pr::route_all {} {
    variable rows
    variable devices
    variable channels
    variable cell
    variable strap_width
    variable stack_size
    variable column_space
    variable spans

    load $cell -silent
    units microns
    array unset spans

    # Straps
    set r 0
    foreach row $rows {
        set below [lindex $channels $r]
        set above [lindex $channels [expr {$r + 1}]]
        foreach name $row {
            set o [dict get $devices($name) origin]
            set nets [dict get $devices($name) nets]
            set bb [dict get $devices($name) bbox]
            foreach t [dict get $devices($name) terms] {
                lassign $t term tx ty side how
                set net [dict get $nets $term]
                set x [expr {$tx + [lindex $o 0]}]
                set y [expr {$ty + [lindex $o 1]}]
                set half [expr {$strap_width / 2.0}]
                if {$how eq "m2" && [string match "sg13_*mos" [dict get $devices($name) kind]] && $side eq "down"} {
                    set half 0.1
                }
                switch -- $how {
                    ring {
                        pr::paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                        set half 0.15
                    }
                    gate {
                        pr::paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
                        set half 0.15
                    }
                    m1 {
                        pr::paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                        set half 0.15
                    }
                    metal5 -
                    metal6 {
                        # TopMetal1 is at least 1.64 um wide, and TopVia1 needs room for its cuts.
                        set s [expr {$how eq "metal6" ? 1.0 : $stack_size / 2.0}]
                        set yb [expr {[lindex $bb 1] + [lindex $o 1] - 1.5 - $s}]
                        set plate [expr {$how eq "metal6" ? 2.0 : 0.6}]
                        pr::paint_box $how [expr {$x - $plate / 2}] $y [expr {$x + $plate / 2}] [expr {$yb - $s}]
                        set vias {via2 via3 via4}
                        if {$how eq "metal6"} { lappend vias via5 }
                        foreach v $vias {
                            # TopMetal1 must enclose TopVia1 by 0.42 um.
                            set c [expr {$v eq "via5" ? $s - 0.5 : $s}]
                            pr::paint_box $v [expr {$x - $c}] [expr {$yb - $c}] [expr {$x + $c}] [expr {$yb + $c}]
                        }
                        set y $yb
                        set half $s
                    }
                }
                if {$side eq "down"} {
                    set track [dict get $below $net]
                    set ty2 [lindex $track 0]
                } else {
                    set track [dict get $above $net]
                    set ty2 [lindex $track 1]
                }
                pr::paint_box metal2 [expr {$x - $half}] $y [expr {$x + $half}] $ty2
                pr::paint_box via2 [expr {$x - $half}] [lindex $track 0] [expr {$x + $half}] [lindex $track 1]
                set key "[expr {$side eq "down" ? $r : $r + 1}],$net"
                if {![info exists spans($key)]} {
                    set spans($key) [list $x $x]
                }
                set spans($key) [list [expr {min([lindex $spans($key) 0], $x - $half)}] \
                                      [expr {max([lindex $spans($key) 1], $x + $half)}]]
            }
        }
        incr r
    }

    # Dummies strapped to their rings
    foreach row $rows {
        foreach name $row {
            if {[dict exists $devices($name) bridge]} {
                pr::draw_bridge $name
            }
        }
    }

    # Columns, one per net, left of the cell
    variable local_spans
    set nets {}
    foreach key [lsort [array names spans]] {
        set net [lindex [split $key ,] 1]
        if {[info exists local_spans($net)]} { continue }
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    variable columns [dict create]
    variable first_columns
    variable last_columns
    set ordered {}
    foreach net $first_columns {
        if {$net in $nets} { lappend ordered $net }
    }
    foreach net [lsort -dictionary $nets] {
        if {$net ni $ordered && $net ni $last_columns} { lappend ordered $net }
    }
    foreach net $last_columns {
        if {$net in $nets} { lappend ordered $net }
    }
    set x -2.0
    set previous ""
    foreach net $ordered {
        if {$previous ne ""} {
            set x [expr {$x - [pr::gap_between $net $previous $column_space]}]
        }
        set cw [pr::net_column_width $net]
        dict set columns $net [list [expr {$x - $cw}] $x]
        set x [expr {$x - $cw}]
        set previous $net
    }

    # Tracks, each from its net's column to its last strap
    variable track_boxes [dict create]
    for {set c 0} {$c < [llength $channels]} {incr c} {
        dict for {net yy} [lindex $channels $c] {
            set key "$c,$net"
            if {[info exists local_spans($net)]} {
                pr::paint_box metal3 [expr {[lindex $spans($key) 0] - 0.3}] [lindex $yy 0] \
                    [expr {[lindex $spans($key) 1] + 0.3}] [lindex $yy 1]
                continue
            }
            set col [dict get $columns $net]
            set x2 [expr {[lindex $spans($key) 1] + 0.3}]
            pr::paint_box metal3 [lindex $col 0] [lindex $yy 0] $x2 [lindex $yy 1]
            pr::paint_box via3 [lindex $col 0] [lindex $yy 0] [lindex $col 1] [lindex $yy 1]
            dict lappend track_boxes $net [list [lindex $col 0] [lindex $yy 0] $x2 [lindex $yy 1]]
        }
    }
    dict for {net boxes} $track_boxes {
        set col [dict get $columns $net]
        set lo 1e9
        set hi -1e9
        foreach b $boxes {
            set lo [expr {min($lo, [lindex $b 1])}]
            set hi [expr {max($hi, [lindex $b 3])}]
        }
        pr::paint_box metal4 [lindex $col 0] $lo [lindex $col 1] $hi
    }
}

# Labels go on the net's first Metal3 track, just right of its column.
proc pr::label_all {} {
    variable labels
    variable track_boxes
    variable columns
    variable cell
    load $cell -silent
    units microns
    variable label_places
    set index 1
    foreach pair $labels {
        lassign $pair net text
        if {[info exists label_places($net)]} {
            lassign $label_places($net) layer x y
            box values $x $y $x $y
            magic::label $text c $layer
            port make $index
            incr index
            continue
        }
        if {![dict exists $track_boxes $net]} {
            error "label $net names no routed net"
        }
        set b [lindex [dict get $track_boxes $net] 0]
        set y [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
        set x [expr {[lindex [dict get $columns $net] 1] + 0.3}]
        box values $x $y $x $y
        magic::label $text c metal3
        port make $index
        incr index
    }
}

# Magic writes no EXTBlock on rppd, which the kit's LVS needs to see a resistor.
proc pr::add_extblock {gds} {
    set script [file join $::pr::library_dir extblock.py]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python $script $gds
}

proc pr::finish {} {
    variable cell
    variable outdir
    variable array_units
    pr::place_all
    pr::route_all
    if {[llength $array_units]} {
        pr::draw_array
    }
    pr::label_all
    load $cell -silent
    select top cell
    # Writing GDS into another folder failed once after save, so cd first.
    cd $outdir
    writeall force
    gds write $cell.gds
    pr::add_extblock [file join $outdir $cell.gds]
}

# The pass device as a grid of equal units left of the columns. Each unit's
# sources and drains join Metal3 combs over its fingers, and a Metal4
# (VIN side) or Metal5 (VOUT side) serpentine over the unit then leads to the
# TopMetal1 straps, so each side's series resistance is drawn to a set value
# and shared evenly by the units. VIN leaves on the top edge and VOUT on the
# bottom edge, and the gate runs in a Metal3 track above each row of units.
proc pr::pass_array {names columns vin_ohm vout_ohm} {
    variable devices
    variable array_units $names
    variable array_columns $columns
    variable array_ohms [list $vin_ohm $vout_ohm]
    foreach name $names {
        if {![info exists devices($name)]} {
            error "array names unknown device $name"
        }
        if {[dict get $devices($name) kind] ne "sg13_hv_pmos"} {
            error "array unit $name is not an sg13_hv_pmos"
        }
    }
    if {$columns < 2 || [llength $names] % $columns != 0 || [llength $names] / $columns < 2} {
        error "[llength $names] units do not fill a grid of $columns columns and at least two rows"
    }
}

namespace eval pr {
    # Sheet resistance of Metal2 to Metal5 in Ohm per square, as the kit's extraction has it.
    variable metal_sheet 0.088
    # Resistance of each unit's spines, bars, vias and straps outside its serpentine, in Ohm per
    # side, read back from an extraction of the 1,000 um unit with 100 um fingers. The via stacks at
    # the spines' feet take most of it.
    variable unit_fixed_ohm {6.0 6.8}
}

# Draws a serpentine of RUNS horizontal runs of width W and space S from
# (x0, y0) upward, the first run going from x0 towards x1, and returns the
# bottom edge of its last run, which ends at x0 again when RUNS is even.
proc pr::serpentine {layer x0 x1 y0 w s runs} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set y $y0
    for {set k 0} {$k < $runs} {incr k} {
        pr::paint_box $layer $left $y $right [expr {$y + $w}]
        if {$k < $runs - 1} {
            set far [expr {$k % 2 == 0 ? $x1 : $x0}]
            set edge [expr {$far == $right ? $right - $w : $left}]
            pr::paint_box $layer $edge $y [expr {$edge + $w}] [expr {$y + 2 * $w + $s}]
        }
        set y [expr {$y + $w + $s}]
    }
    return [expr {$y - $w - $s}]
}

# Even run count and width for SQUARES squares of a serpentine WIDTH across
# that fits in HEIGHT, with the widest runs that fit.
proc pr::serpentine_size {squares width height space} {
    set best {}
    for {set runs 2} {$runs <= 60} {incr runs 2} {
        # squares = runs (width - w) / w + (runs - 1) space / w
        set w [expr {($runs * $width + ($runs - 1) * $space) / ($squares + $runs)}]
        if {$w < 0.5} { continue }
        set h [expr {$runs * $w + ($runs - 1) * $space}]
        if {$h <= $height && $w <= 3.0} {
            if {$best eq "" || $w > [lindex $best 1]} {
                set best [list $runs $w]
            }
        }
    }
    if {$best eq ""} {
        error "no serpentine of $squares squares fits in $width by $height um"
    }
    return $best
}

proc pr::draw_array {} {
    variable devices
    variable array_units
    variable array_columns
    variable array_ohms
    variable columns
    variable track_boxes
    variable label_places
    variable metal_sheet
    variable unit_fixed_ohm
    variable cell

    foreach name $array_units {
        pr::prepare $name
    }
    load $cell -silent
    units microns
    set first [lindex $array_units 0]
    set b [dict get $devices($first) bbox]
    set f [dict get $devices($first) abutment]
    set p [dict get $devices($first) params]
    set finger [expr {double([dict get $p w]) / [dict get $p ng]}]
    set xs {}
    foreach t [dict get $devices($first) terms] {
        lassign $t term tx ty side how
        switch -- $term {
            d - s { lappend xs [list $term $tx] }
            g { set gate_x $tx; set gate_y $ty }
        }
    }
    set first_x [lindex $xs 0 1]
    set last_x [lindex $xs end 1]
    set last_source -1e9
    foreach pair $xs {
        if {[lindex $pair 0] eq "s"} { set last_source [lindex $pair 1] }
    }

    # Unit geometry in the cell's own coordinates
    set spine 1.5
    set s1 [expr {$first_x - 0.55}]
    set s0 [expr {$s1 - $spine}]
    set t0 [expr {$last_x + 0.55}]
    set t1 [expr {$t0 + $spine}]
    set ring_x [lindex $f 0]
    set ring_y [lindex $f 1]
    set bottom [expr {$ring_y - 0.15}]
    set top [expr {$finger / 2.0 - 0.3}]
    set across [expr {$t1 - $s0}]
    set strap [expr {($across - 2.0) / 2.0}]
    set pitch_x [expr {max($across + 1.9, [lindex $b 2] - [lindex $b 0] + 2.0)}]

    # Serpentines: VIN in Metal4 above the VOUT pad, VOUT in Metal5 below the VIN pad.
    # A short unit gets a taller tile, and its serpentines reach over its gate track.
    set units [llength $array_units]
    set space 0.8
    set pad 2.5
    lassign $array_ohms vin_ohm vout_ohm
    set vin_squares [expr {($units * $vin_ohm - [lindex $unit_fixed_ohm 0]) / $metal_sheet}]
    set vout_squares [expr {($units * $vout_ohm - [lindex $unit_fixed_ohm 1]) / $metal_sheet}]
    if {$vin_squares < 4 || $vout_squares < 4} {
        error "the array cannot be drawn with as little as $vin_ohm or $vout_ohm Ohm a side"
    }
    set vin_y0 [expr {$bottom + 1.5 + $space}]
    set sized 0
    for {set extra 0.0} {$extra <= 200.0} {set extra [expr {$extra + 2.0}]} {
        set tile_top [expr {[lindex $b 3] + $extra}]
        set vin_room [expr {$tile_top - $vin_y0}]
        if {[catch {pr::serpentine_size $vin_squares $across [expr {$vin_room - $pad}] $space} vin]} {
            continue
        }
        lassign $vin vin_runs vin_w
        set vin_last [expr {$vin_y0 + ($vin_runs - 1) * ($vin_w + $space)}]
        set vout_room [expr {$vin_last - $space - $bottom - $pad}]
        if {[catch {pr::serpentine_size $vout_squares $across $vout_room $space} vout]} {
            continue
        }
        lassign $vout vout_runs vout_w
        set sized 1
        break
    }
    if {!$sized} {
        error "no tile up to 200 um taller than the unit holds its serpentines"
    }
    set track_y0 [expr {[lindex $b 3] + 0.4}]
    set track_y1 [expr {$track_y0 + 0.6}]
    set pitch_y [expr {max($track_y1, $tile_top) + 1.0 - [lindex $b 1]}]

    # Grid to the left of the leftmost column
    set left 1e9
    dict for {net col} $columns {
        set left [expr {min($left, [lindex $col 0])}]
    }
    set rows [expr {$units / $array_columns}]
    set grid_x0 [expr {$left - 3.0 - $array_columns * $pitch_x}]
    set group_box [pr::group_box]
    set grid_y0 [expr {[lindex $group_box 1]}]
    set grid_top [expr {$grid_y0 + $rows * $pitch_y}]

    set k 0
    foreach name $array_units {
        set c [expr {$k % $array_columns}]
        set r [expr {$k / $array_columns}]
        set dx [expr {$grid_x0 + ($c + 0.5) * $pitch_x}]
        set dy [expr {$grid_y0 + $r * $pitch_y - [lindex $b 1]}]
        set px [expr {$dx + [lindex $f 0]}]
        set py [expr {$dy + [lindex $f 1]}]
        box values $px $py $px $py
        getcell [dict get $devices($name) cellname]
        identify $name
        set placed [box values]
        set x [expr {$dx + [lindex $b 0]}]
        set y [expr {$dy + [lindex $b 1]}]
        if {abs([lindex $placed 0] - $x) > 0.006 || abs([lindex $placed 1] - $y) > 0.006} {
            move to $x $y
        }
        select clear
        pr::draw_unit $dx $dy $xs $s0 $s1 $t0 $t1 $bottom $top $last_source $finger $ring_x $ring_y \
            $vin_y0 $vin_runs $vin_w $vout_runs $vout_w $space $pad $strap
        # Gate strap up to the row's track
        set gx [expr {$dx + $gate_x}]
        set gy [expr {$dy + $gate_y}]
        pr::paint_box via1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
        pr::paint_box metal2 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$dy + $track_y1}]
        pr::paint_box via2 [expr {$gx - 0.15}] [expr {$dy + $track_y0}] [expr {$gx + 0.15}] [expr {$dy + $track_y1}]
        incr k
    }

    # Gate tracks to the gate column
    if {![dict exists $columns gate]} {
        error "the array's gate has no column"
    }
    lassign [dict get $columns gate] gc0 gc1
    set lo 1e9
    set hi -1e9
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$grid_y0 + $r * $pitch_y - [lindex $b 1] + $track_y0}]
        set y1 [expr {$y0 + 0.6}]
        pr::paint_box metal3 $grid_x0 $y0 $gc1 $y1
        pr::paint_box via3 $gc0 $y0 $gc1 $y1
        set lo [expr {min($lo, $y0)}]
        set hi [expr {max($hi, $y1)}]
    }
    foreach box [dict get $track_boxes gate] {
        set lo [expr {min($lo, [lindex $box 1])}]
        set hi [expr {max($hi, [lindex $box 3])}]
    }
    pr::paint_box metal4 $gc0 $lo $gc1 $hi

    # TopMetal1 straps and the two bars on the block's edges
    set units_top [expr {$grid_y0 + ($rows - 1) * $pitch_y + max($track_y1, $tile_top) - [lindex $b 1]}]
    set block_top [expr {max($units_top, [lindex $group_box 3])}]
    set vin_bar0 [expr {$block_top + 2.0}]
    set vin_bar1 [expr {$vin_bar0 + 8.0}]
    set block_bottom [expr {min($grid_y0, [lindex $group_box 1])}]
    set vout_bar1 [expr {$block_bottom - 2.0}]
    set vout_bar0 [expr {$vout_bar1 - 8.0}]
    set grid_x1 [expr {$grid_x0 + $array_columns * $pitch_x}]
    for {set c 0} {$c < $array_columns} {incr c} {
        set cx [expr {$grid_x0 + ($c + 0.5) * $pitch_x}]
        pr::paint_box metal6 [expr {$cx + $s0}] $grid_y0 [expr {$cx + $s0 + $strap}] $vin_bar1
        pr::paint_box metal6 [expr {$cx + $t1 - $strap}] $vout_bar0 [expr {$cx + $t1}] $units_top
    }
    pr::paint_box metal6 $grid_x0 $vout_bar0 $grid_x1 $vout_bar1

    # The VIN bar reaches over the columns to the VIN column, which climbs to it.
    if {![dict exists $columns VIN]} {
        error "VIN has no column"
    }
    lassign [dict get $columns VIN] vc0 vc1
    pr::paint_box metal6 $grid_x0 $vin_bar0 [expr {$vc1 + 1.5}] $vin_bar1
    set vin_top -1e9
    foreach box [dict get $track_boxes VIN] {
        set vin_top [expr {max($vin_top, [lindex $box 3])}]
    }
    pr::paint_box metal4 $vc0 $vin_top $vc1 [expr {$vin_bar0 + 3.0}]
    pr::paint_box metal4 [expr {$vc0 - 0.7}] [expr {$vin_bar0 + 1.0}] [expr {$vc1 + 0.7}] [expr {$vin_bar0 + 3.0}]
    pr::paint_box via4 [expr {$vc0 - 0.5}] [expr {$vin_bar0 + 1.2}] [expr {$vc1 + 0.5}] [expr {$vin_bar0 + 2.8}]
    pr::paint_box metal5 [expr {$vc0 - 0.7}] [expr {$vin_bar0 + 1.0}] [expr {$vc1 + 0.7}] [expr {$vin_bar0 + 3.0}]
    pr::paint_box via5 [expr {$vc0 - 0.5}] [expr {$vin_bar0 + 1.2}] [expr {$vc1 + 0.5}] [expr {$vin_bar0 + 2.8}]

    # Where the amplifier group senses VOUT, the VOUT bar reaches to its column, which drops to it.
    if {[dict exists $columns VOUT]} {
        lassign [dict get $columns VOUT] oc0 oc1
        pr::paint_box metal6 $grid_x0 $vout_bar0 [expr {$oc1 + 1.5}] $vout_bar1
        set vout_low 1e9
        foreach box [dict get $track_boxes VOUT] {
            set vout_low [expr {min($vout_low, [lindex $box 1])}]
        }
        pr::paint_box metal4 $oc0 [expr {$vout_bar1 - 3.0}] $oc1 $vout_low
        pr::paint_box metal4 [expr {$oc0 - 0.7}] [expr {$vout_bar1 - 3.0}] [expr {$oc1 + 0.7}] [expr {$vout_bar1 - 1.0}]
        pr::paint_box via4 [expr {$oc0 - 0.5}] [expr {$vout_bar1 - 2.8}] [expr {$oc1 + 0.5}] [expr {$vout_bar1 - 1.2}]
        pr::paint_box metal5 [expr {$oc0 - 0.7}] [expr {$vout_bar1 - 3.0}] [expr {$oc1 + 0.7}] [expr {$vout_bar1 - 1.0}]
        pr::paint_box via5 [expr {$oc0 - 0.5}] [expr {$vout_bar1 - 2.8}] [expr {$oc1 + 0.5}] [expr {$vout_bar1 - 1.2}]
    }

    set label_places(VIN) [list metal6 [expr {$grid_x0 + 4.0}] [expr {($vin_bar0 + $vin_bar1) / 2.0}]]
    set label_places(VOUT) [list metal6 [expr {$grid_x0 + 4.0}] [expr {($vout_bar0 + $vout_bar1) / 2.0}]]
}

proc pr::draw_unit {dx dy xs s0 s1 t0 t1 bottom top last_source finger ring_x ring_y
                    vin_y0 vin_runs vin_w vout_runs vout_w space pad strap} {
    set X0 [expr {$dx + $s0}]
    set X1 [expr {$dx + $t1}]

    # Body tie to the VIN spine
    set rx [expr {$dx + $ring_x}]
    set ry [expr {$dy + $ring_y}]
    foreach layer {via1 via2} {
        pr::paint_box $layer [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    }
    # A lone via pad is under the least Metal2 area.
    pr::paint_box metal2 [expr {$rx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
    pr::paint_box metal3 $X0 [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]

    # Spines and bars
    pr::paint_box metal3 $X0 [expr {$dy + $bottom}] [expr {$dx + $s1}] [expr {$dy + $top}]
    pr::paint_box metal3 [expr {$dx + $t0}] [expr {$dy + $bottom}] $X1 [expr {$dy + $top}]
    set pairs [expr {max(1, int(round($finger / 12.0)))}]
    set bars [expr {2 * $pairs}]
    set gap 0.5
    set height [expr {(2 * $top - ($bars - 1) * $gap) / $bars}]
    set first_x [lindex $xs 0 1]
    for {set k 0} {$k < $bars} {incr k} {
        set y0 [expr {$dy - $top + $k * ($height + $gap)}]
        set y1 [expr {$y0 + $height}]
        set net [expr {$k % 2 ? "d" : "s"}]
        if {$net eq "s"} {
            pr::paint_box metal3 $X0 $y0 [expr {$dx + $last_source + 0.3}] $y1
        } else {
            pr::paint_box metal3 [expr {$dx + $first_x - 0.15}] $y0 $X1 $y1
        }
        foreach pair $xs {
            lassign $pair term x
            if {$term eq $net} {
                set x [expr {$dx + $x}]
                pr::paint_box via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
            }
        }
    }

    # VIN serpentine, from the spine's foot up to a stack under the VIN strap
    set yb [expr {$dy + $bottom}]
    pr::paint_box via3 $X0 $yb [expr {$dx + $s1}] [expr {$yb + 1.5}]
    set y0 [expr {$dy + $vin_y0}]
    pr::paint_box metal4 $X0 $yb [expr {$dx + $s1}] [expr {$y0 + $vin_w}]
    set last [pr::serpentine metal4 $X0 $X1 $y0 $vin_w $space $vin_runs]
    set pad_top [expr {$last + $pad}]
    pr::paint_box metal4 $X0 $last [expr {$X0 + $pad}] $pad_top
    pr::paint_box via4 [expr {$X0 + 0.3}] [expr {$last + 0.3}] [expr {$X0 + $pad - 0.3}] [expr {$pad_top - 0.3}]
    pr::paint_box metal5 $X0 $last [expr {$X0 + $pad}] $pad_top
    pr::paint_box via5 [expr {$X0 + 0.45}] [expr {$last + 0.45}] [expr {$X0 + $pad - 0.45}] [expr {$pad_top - 0.45}]
    set vin_pad $last

    # VOUT serpentine, from a stack on the spine's foot up to one under the VOUT strap
    pr::paint_box via3 [expr {$dx + $t0}] $yb $X1 [expr {$yb + 1.5}]
    pr::paint_box metal4 [expr {$dx + $t0}] $yb $X1 [expr {$yb + 1.5}]
    pr::paint_box via4 [expr {$dx + $t0}] $yb $X1 [expr {$yb + 1.5}]
    set limit [expr {$vin_pad - $space}]
    set height [expr {$vout_runs * $vout_w + ($vout_runs - 1) * $space}]
    if {$yb + $height + $pad > $limit} {
        error "the VOUT serpentine does not fit under the VIN stack"
    }
    set last [pr::serpentine metal5 $X1 $X0 $yb $vout_w $space $vout_runs]
    pr::paint_box metal5 [expr {$X1 - $pad}] $last $X1 [expr {$last + $pad}]
    pr::paint_box via5 [expr {$X1 - $pad + 0.45}] [expr {$last + 0.45}] [expr {$X1 - 0.45}] [expr {$last + $pad - 0.45}]
}

# Bounding box of the placed rows and their columns
proc pr::group_box {} {
    variable cell
    load $cell -silent
    units microns
    select top cell
    return [box values]
}

# Metal2 across a dummy's drains and sources at their middle, up to a Via1 on
# its gate contact and down its first drain to the Via1 on its ring corner.
proc pr::draw_bridge {name} {
    variable devices
    set o [dict get $devices($name) origin]
    set ox [lindex $o 0]
    set oy [lindex $o 1]
    set xs {}
    foreach t [dict get $devices($name) bridge] {
        lassign $t term tx ty side how
        switch -- $term {
            d - s { lappend xs [expr {$ox + $tx}]; set mid [expr {$oy + $ty}] }
            g { set gx [expr {$ox + $tx}]; set gy [expr {$oy + $ty}] }
            b { set rx [expr {$ox + $tx}]; set ry [expr {$oy + $ty}] }
        }
    }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    pr::paint_box metal2 [expr {$lo - 0.1}] [expr {$mid - 0.15}] [expr {$hi + 0.1}] [expr {$mid + 0.15}]
    pr::paint_box via1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    pr::paint_box metal2 [expr {$gx - 0.15}] $mid [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    pr::paint_box metal2 [expr {$lo - 0.1}] [expr {$ry - 0.15}] [expr {$lo + 0.1}] $mid
    pr::paint_box metal2 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$lo + 0.1}] [expr {$ry + 0.15}]
}
