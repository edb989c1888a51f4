# Row placement and strap-and-track routing of kit devices, for Magic on IHP SG13G2.

namespace eval pr {
    variable cell ""
    variable outdir "."
    variable devices
    variable rows {}
    variable narrow_rows {}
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
    variable library_dir [file dirname [file normalize [info script]]]
}

proc pr::begin {name {dir .}} {
    variable cell $name
    variable outdir [file normalize $dir]
    variable rows {}
    variable narrow_rows {}
    variable narrow_rows {}
    variable labels {}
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

# A -narrow row draws every track at the default width, whatever pr::width set.
proc pr::row {names {option ""}} {
    variable rows
    variable narrow_rows
    variable devices
    foreach name $names {
        if {![info exists devices($name)]} {
            error "row names unknown device $name"
        }
    }
    if {$option ni {"" -narrow}} {
        error "unknown row option $option"
    }
    lappend narrow_rows [expr {$option eq "-narrow"}]
    lappend rows $names
}

proc pr::width {net width} {
    variable widths
    set widths($net) $width
}

proc pr::label {net {text ""}} {
    variable labels
    lappend labels [list $net [expr {$text eq "" ? $net : $text}]]
}

proc pr::net_width {net {narrow 0}} {
    variable widths
    variable track_width
    if {!$narrow && [info exists widths($net)]} {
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
            && [dict get $devices($previous) kind] eq "rppd"
            && [dict get $devices($previous) nets m] eq [dict get $devices($name) nets p]} {
            set flip [expr {![dict get $devices($previous) flip]}]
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
    variable device_gap
    variable labels
    variable widths
    variable local_spans
    array unset local_spans
    set keys [dict create]
    set r 0
    foreach row $rows {
        set x 0.0
        foreach name $row {
            set b [dict get $devices($name) bbox]
            set dx [expr {$x - [lindex $b 0]}]
            foreach t [dict get $devices($name) terms] {
                lassign $t term tx ty side
                set net [dict get $devices($name) nets $term]
                set key "$r,$side"
                set sx [expr {$dx + $tx}]
                if {![dict exists $keys $net $key]} {
                    dict set keys $net $key [list $sx $sx]
                }
                lassign [dict get $keys $net $key] lo hi
                dict set keys $net $key [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
            }
            set x [expr {$x + [lindex $b 2] - [lindex $b 0] + $device_gap}]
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
    variable narrow_rows
    variable devices
    variable device_gap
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

    # Channel and row heights are known only after nets are counted per channel.
    set y 0.0
    set channels {}
    set r 0
    foreach row $rows {
        set below {}
        set above {}
        set height 0.0
        set drop 0.0
        foreach name $row {
            set b [dict get $devices($name) bbox]
            set height [expr {max($height, [lindex $b 3] - [lindex $b 1])}]
            set drop [expr {max($drop, [pr::stack_drop $name])}]
            foreach t [dict get $devices($name) terms] {
                set net [dict get [dict get $devices($name) nets] [lindex $t 0]]
                if {[lindex $t 3] eq "down"} {
                    if {[lsearch -exact $below $net] < 0} { lappend below $net }
                } else {
                    if {[lsearch -exact $above $net] < 0} { lappend above $net }
                }
            }
        }
        set narrow [lindex $narrow_rows $r]
        set tracks [pr::stack_tracks $below $y $narrow]
        set y [expr {[lindex $tracks 0] + $row_gap + $drop}]
        lappend channels [lindex $tracks 1]

        set x 0.0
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
            set x [expr {$x + [lindex $b 2] - [lindex $b 0] + $device_gap}]
        }
        set y [expr {$y + $height + $row_gap}]
        set tracks [pr::stack_tracks $above $y $narrow]
        set y [expr {[lindex $tracks 0] + $row_gap}]
        lappend channels [lindex $tracks 1]
        incr r
    }
}

# Returns the top of the channel and a dict of net to {ylow yhigh}. Local nets
# whose spans do not meet share a track, packed from the left.
proc pr::stack_tracks {nets y {narrow 0}} {
    variable track_space
    variable wide_space
    variable track_width
    variable local_spans
    set out [dict create]
    set previous $track_width
    set first 1
    set locals {}
    foreach net $nets {
        if {[info exists local_spans($net)]} {
            lappend locals [list $net {*}[lrange $local_spans($net) 1 2]]
            continue
        }
        set w [pr::net_width $net $narrow]
        if {!$first} {
            set y [expr {$y + (max($w, $previous) > 1.0 ? $wide_space : $track_space)}]
        }
        dict set out $net [list $y [expr {$y + $w}]]
        set y [expr {$y + $w}]
        set previous $w
        set first 0
    }
    # Straps are at most 2 um wide and a track ends 0.3 um past its last strap.
    set reach 1.3
    set levels {}
    foreach item [lsort -real -index 1 $locals] {
        lassign $item net lo hi
        set level -1
        for {set k 0} {$k < [llength $levels]} {incr k} {
            if {[lindex $levels $k] + $track_space < $lo - $reach} {
                set level $k
                break
            }
        }
        if {$level < 0} {
            lappend levels 0
            set level [expr {[llength $levels] - 1}]
        }
        lset levels $level [expr {$hi + $reach}]
        lappend placed($level) $net
    }
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set w $track_width
        if {!$first} {
            set y [expr {$y + (max($w, $previous) > 1.0 ? $wide_space : $track_space)}]
        }
        foreach net $placed($k) {
            dict set out $net [list $y [expr {$y + $w}]]
        }
        set y [expr {$y + $w}]
        set previous $w
        set first 0
    }
    return [list $y $out]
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
        set below [lindex $channels [expr {2 * $r}]]
        set above [lindex $channels [expr {2 * $r + 1}]]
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
                set key "$r,$side,$net"
                if {![info exists spans($key)]} {
                    set spans($key) [list $x $x]
                }
                set spans($key) [list [expr {min([lindex $spans($key) 0], $x - $half)}] \
                                      [expr {max([lindex $spans($key) 1], $x + $half)}]]
            }
        }
        incr r
    }

    # Columns, one per net, left of the cell
    variable local_spans
    set nets {}
    foreach key [lsort [array names spans]] {
        set net [lindex [split $key ,] 2]
        if {[info exists local_spans($net)]} { continue }
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    variable columns [dict create]
    set x -2.0
    foreach net [lsort -dictionary $nets] {
        set cw [pr::net_column_width $net]
        dict set columns $net [list [expr {$x - $cw}] $x]
        set x [expr {$x - $cw - $column_space}]
    }

    # Tracks, each from its net's column to its last strap
    variable track_boxes [dict create]
    set r 0
    foreach row $rows {
        foreach side {down up} {
            set ch [lindex $channels [expr {2 * $r + ($side eq "up")}]]
            dict for {net yy} $ch {
                set key "$r,$side,$net"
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
        incr r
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
    set index 1
    foreach pair $labels {
        lassign $pair net text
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
    pr::place_all
    pr::route_all
    pr::label_all
    load $cell -silent
    select top cell
    # Writing GDS into another folder failed once after save, so cd first.
    cd $outdir
    writeall force
    gds write $cell.gds
    pr::add_extblock [file join $outdir $cell.gds]
}
