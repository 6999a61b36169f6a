# -----------------------------------------------------------------------------
# rows.tcl : drawing primitives and device rows shared by the block scripts
# -----------------------------------------------------------------------------
# Sourced by each block's Magic script (counter memory, comparator, reset
# chain, mode decode) and by the tile's. It draws only what a script asks
# for: a rectangle, a via stack, a row of devices from a column list.
# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc snap {x} {expr {round($x / 0.005) * 0.005}}

proc fmt {x} {format %.3f [snap $x]}

# Shapes given a net are kept for the spacing check.
proc rect {layer x1 y1 x2 y2 {net ""}} {
    set left   [fmt [expr {min($x1, $x2)}]]
    set bottom [fmt [expr {min($y1, $y2)}]]
    set right  [fmt [expr {max($x1, $x2)}]]
    set top    [fmt [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
    if {$net ne ""} {lappend ::shapes [list $layer $net $left $bottom $right $top]}
}

proc square {layer x y half {net ""}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

# Via1 and Via2 on a Metal1 point. The Metal2 bar is long enough for its
# minimum area, and flat, so that stacks on neighbouring tracks keep their
# spacing at any offset.
proc stack {x y net {pad 1}} {
    if {$pad} {rect metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}] $net}
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}] $net
    square via2 $x $y 0.1
}

proc via3_at {x y net} {
    square via3 $x $y 0.1
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}] $net
}

proc pin_label {text layer x y {port 0}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $text c $layer
    if {$port} {port make}
}

# -----------------------------------------------------------------------------
# Spacing check
# -----------------------------------------------------------------------------
# Shapes of two nets on one layer must keep the layer's spacing, and shapes
# that touch are a short. Rows and tracks are placed by hand, so the check
# names both nets before DRC or LVS would, and stops the script.

array set spacing {
    poly   0.18
    metal1 0.18
    metal2 0.21
    metal3 0.21
    metal4 0.21
    metal5 0.21
}

proc check_spacing {cell shapes} {
    global spacing
    set errors 0
    foreach layer [array names spacing] {
        set rule $spacing($layer)
        set list {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {lappend list [lrange $shape 1 end]}
        }
        set list [lsort -real -index 1 $list]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] net_a ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] net_b bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $rule} break
                if {$net_a eq $net_b} continue
                set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
                set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
                if {hypot($dx, $dy) < $rule - 1e-6} {
                    puts "spacing: $cell $layer $net_a ($ax1 $ay1 $ax2 $ay2) $net_b ($bx1 $by1 $bx2 $by2)"
                    incr errors
                }
            }
        }
    }
    if {$errors} {error "$cell: $errors spacing errors"}
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
# A row is PMOS over NMOS between a vdd and a vss rail, drawn with the PMOS
# on top and mirrored when flipped. Its columns serve both types in step: an
# item is {c net} for a contact, {g net l w} for a gate, - where diffusion
# runs on, and . where there is none; a third entry is the column's least
# distance from the one before. Stacks share one diffusion strip. Gates of
# one net that share a column or a diffusion node form one poly ring with a
# single contact. Every gate contact and every contact of a signal net
# reaches its net's Metal3 track in the gap between the types by a stacked
# via, so the gap holds no Metal2 wiring. A track named net:tag is a second
# track of a net, reached only by risers.

array set rule {
    tap_half     0.15
    tap_gap      0.33
    rail_half    0.25
    track_pitch  0.41
    track_margin 0.35
    cut_half     0.08
    gate_cut     0.11
    gate_neck    0.14
    neck         0.07
    enclose      0.07
    space_same   0.18
    space_other  0.35
    strap_clear  0.39
    end_space    0.51
    first_cut    0.255
    well_over    0.31
    well_tap     0.24
}

# heights in a row from its band widths and track count
proc row_geometry {n_band p_band tracks} {
    global rule
    set n_center [expr {$rule(tap_half) + $rule(tap_gap) + $n_band / 2}]
    set bottom   [expr {$n_center + $n_band / 2 + $rule(track_margin)}]
    set top      [expr {$bottom + $rule(track_pitch) * ($tracks - 1)}]
    set p_center [expr {$top + $rule(track_margin) + $p_band / 2}]
    set height   [expr {$p_center + $p_band / 2 + $rule(tap_gap) + $rule(tap_half)}]
    return [list $n_center $bottom $top $p_center $height]
}

proc item_kind {item} {
    if {$item eq "-" || $item eq "."} {return $item}
    return [lindex $item 0]
}

proc group_root {key} {
    upvar parent parent
    while {$parent($key) ne $key} {set key $parent($key)}
    return $key
}

proc place_columns {name spec x0} {
    global rule
    upvar #0 row_$name row
    set n [llength $spec]
    set row(n) $n
    foreach side {P N} k {0 1} {
        for {set j 0} {$j < $n} {incr j} {
            set row($side,$j) [lindex $spec $j $k]
        }
    }

    # contact widths
    foreach side {P N} {
        for {set j 0} {$j < $n} {incr j} {
            if {[item_kind $row($side,$j)] ne "c"} continue
            set wide 0.30
            foreach dir {-1 1} {
                for {set k [expr {$j + $dir}]} {$k >= 0 && $k < $n} {incr k $dir} {
                    set kind [item_kind $row($side,$k)]
                    if {$kind eq "g"} {set wide [expr {max($wide, [lindex $row($side,$k) 3])}]}
                    if {$kind ne "-"} break
                }
            }
            set row($side,$j,wide) $wide
        }
    }

    # gate groups
    foreach side {P N} {
        for {set j 0} {$j < $n} {incr j} {
            if {[item_kind $row($side,$j)] eq "g"} {set parent($side,$j) $side,$j}
        }
    }
    for {set j 0} {$j < $n} {incr j} {
        if {[info exists parent(P,$j)] && [info exists parent(N,$j)]
            && [lindex $row(P,$j) 1] eq [lindex $row(N,$j) 1]} {
            set parent([group_root P,$j]) [group_root N,$j]
        }
    }
    foreach side {P N} {
        set gate ""
        for {set j 0} {$j < $n} {incr j} {
            set kind [item_kind $row($side,$j)]
            if {$kind eq "g"} {
                if {$gate ne "" && [lindex $row($side,$gate) 1] eq [lindex $row($side,$j) 1]} {
                    set parent([group_root $side,$gate]) [group_root $side,$j]
                }
                set gate $j
            } elseif {$kind ne "-"} {
                set gate ""
            }
        }
    }
    set row(groups) {}
    foreach key [lsort [array names parent]] {
        lappend members([group_root $key]) $key
    }
    foreach root [lsort [array names members]] {
        lappend row(groups) $members($root)
    }
    foreach group $row(groups) {
        set columns [lsort -unique [lmap key $group {lindex [split $key ,] 1}]]
        foreach key $group {set row($key,single) [expr {[llength $columns] == 1}]}
    }

    # x positions
    set x $x0
    foreach side {P N} {set last($side) ""; set broken($side) 0}
    for {set j 0} {$j < $n} {incr j} {
        set advance [lindex $spec $j 2]
        if {$advance ne "" && $j > 0} {set x [expr {max($x, $row(x,[expr {$j - 1}]) + $advance)}]}
        foreach side {P N} {
            set item $row($side,$j)
            set kind [item_kind $item]
            if {$kind eq "."} {set broken($side) 1; continue}
            if {$kind eq "-"} continue
            if {$last($side) eq ""} {
                if {$kind ne "c"} {error "$name: $side strip starts with a gate at $j"}
                set x [expr {max($x, $x0 + $rule(first_cut))}]
                continue
            }
            set p $last($side)
            set previous $row($side,$p)
            set previous_kind [item_kind $previous]
            if {$broken($side)} {
                if {$previous_kind ne "c" || $kind ne "c"} {error "$name: $side strip ends on a gate at $j"}
                set distance $rule(end_space)
            } elseif {$previous_kind eq "c" && $kind eq "c"} {
                error "$name: $side contacts $p and $j touch"
            } elseif {$previous_kind eq "g" && $kind eq "g"} {
                set space [expr {[lindex $previous 1] eq [lindex $item 1] ? $rule(space_same) : $rule(space_other)}]
                set distance [expr {[lindex $previous 2] / 2 + $space + [lindex $item 2] / 2}]
            } else {
                if {$previous_kind eq "c"} {
                    set c $p; set g $j; set gate $item; set net [lindex $previous 1]
                } else {
                    set c $j; set g $p; set gate $previous; set net [lindex $item 1]
                }
                set edge [expr {[lindex $gate 3] >= $row($side,$c,wide) ? $rule(gate_cut) : $rule(gate_neck)}]
                set distance [expr {$rule(cut_half) + $edge + [lindex $gate 2] / 2}]
                # A lone gate has its contact level with it, so a strap
                # beside it needs 0.39 um.
                if {$net ni {vdd vss} && $row($side,$g,single)} {
                    set distance [expr {max($distance, $rule(strap_clear))}]
                }
            }
            set x [expr {max($x, $row(x,$p) + $distance)}]
        }
        set row(x,$j) [snap $x]
        foreach side {P N} {
            if {[item_kind $row($side,$j)] in {c g}} {set last($side) $j; set broken($side) 0}
        }
    }
    set row(end) [expr {$row(x,[expr {$n - 1}]) + $rule(first_cut)}]
    return $row(end)
}

# base is the y of the row's lower rail
proc draw_row {name x0 x1 base flip n_band p_band tracks reach} {
    global rule
    upvar #0 row_$name row
    set n $row(n)
    lassign [row_geometry $n_band $p_band [llength $tracks]] n_center bottom top p_center height
    array set row [list h $height base $base flip $flip n_band $n_band p_band $p_band \
        n_center $n_center p_center $p_center]
    proc ::row_y {u} [list expr "$flip ? $base + $height - \$u : $base + \$u"]

    # track heights
    set k 0
    foreach keys $tracks {
        foreach key $keys {
            if {[info exists track($key)]} {error "$name: $key has two tracks"}
            set track($key) [expr {$top - $k * $rule(track_pitch)}]
            set stacks($key) {}
            set points($key) {}
        }
        incr k
    }
    set row(tracks) [array get track]

    # diffusion, contacts and straps
    foreach side {P N} {
        set center [expr {$side eq "P" ? $p_center : $n_center}]
        set diffusion [expr {$side eq "P" ? "pdiff" : "ndiff"}]
        set cut [expr {$side eq "P" ? "pdc" : "ndc"}]
        set items {}
        for {set j 0} {$j < $n} {incr j} {
            if {[item_kind $row($side,$j)] in {c g .}} {lappend items $j}
        }
        set previous ""
        foreach j $items {
            set item $row($side,$j)
            set kind [item_kind $item]
            set x $row(x,$j)
            if {$kind eq "g"} {
                lassign $item - net l w
                rect $diffusion [expr {$x - $l / 2}] [row_y [expr {$center - $w / 2}]] \
                    [expr {$x + $l / 2}] [row_y [expr {$center + $w / 2}]]
            }
            if {$previous ne "" && $kind ne "." && [item_kind $row($side,$previous)] ne "."} {
                draw_joint $side $center $diffusion $previous $j
            }
            if {$kind eq "c"} {
                set wide $row($side,$j,wide)
                set cut_height [expr {max(0.16, $wide - 2 * $rule(enclose))}]
                set next [lindex $items [expr {[lsearch $items $j] + 1}]]
                if {$previous eq "" || [item_kind $row($side,$previous)] eq "."} {
                    rect $diffusion [expr {$x - 0.15}] [row_y [expr {$center - $wide / 2}]] $x [row_y [expr {$center + $wide / 2}]]
                }
                if {$next eq "" || [item_kind $row($side,$next)] eq "."} {
                    rect $diffusion $x [row_y [expr {$center - $wide / 2}]] [expr {$x + 0.15}] [row_y [expr {$center + $wide / 2}]]
                }
                rect $cut [expr {$x - 0.08}] [row_y [expr {$center - $cut_height / 2}]] \
                    [expr {$x + 0.08}] [row_y [expr {$center + $cut_height / 2}]]
                set net [lindex $item 1]
                rect metal1 [expr {$x - 0.105}] [row_y [expr {$center - $cut_height / 2 - 0.05}]] \
                    [expr {$x + 0.105}] [row_y [expr {$center + $cut_height / 2 + 0.05}]] $net
                draw_strap $name $side $j $net $center track stacks
            }
            set previous $j
        }
    }

    # gate rings and contacts
    foreach group $row(groups) {
        set net [lindex $row([lindex $group 0]) 1]
        if {![info exists track($net)]} {error "$name: no track for gate net $net"}
        set u $track($net)
        set left 1e9
        set right -1e9
        foreach key $group {
            lassign [split $key ,] side j
            lassign $row($key) - - l w
            set x $row(x,$j)
            set left [expr {min($left, $x - $l / 2)}]
            set right [expr {max($right, $x + $l / 2)}]
            if {$side eq "P"} {
                set end [expr {$p_center + $w / 2 + 0.18}]
            } else {
                set end [expr {$n_center - $w / 2 - 0.18}]
            }
            rect poly [expr {$x - $l / 2}] [row_y $end] [expr {$x + $l / 2}] [row_y $u] $net
        }
        set pad_x [snap [expr {($left + $right) / 2}]]
        set left [expr {min($left, $pad_x - 0.15)}]
        set right [expr {max($right, $pad_x + 0.15)}]
        rect poly $left [row_y [expr {$u - 0.15}]] $right [row_y [expr {$u + 0.15}]] $net
        square pc $pad_x [row_y $u] 0.08
        stack $pad_x [row_y $u] $net
        lappend stacks($net) $pad_x
    }

    # tracks
    foreach {key point} $reach {
        if {[info exists track($key)]} {lappend points($key) $point}
    }
    foreach key [array names track] {
        set net [lindex [split $key :] 0]
        set low 1e9
        set high -1e9
        foreach point [concat $stacks($key) $points($key)] {
            if {$point eq "left"} {set low $x0; continue}
            if {$point eq "right"} {set high $x1; continue}
            set low [expr {min($low, $point - 0.15)}]
            set high [expr {max($high, $point + 0.15)}]
        }
        if {$high < $low} continue
        set y [row_y $track($key)]
        set xs [lsort -real $stacks($key)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.01 && $b - $a < 0.96} {rect metal2 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}] $net}
        }
        if {$high - $low < 0.74} {
            set middle [expr {($high + $low) / 2}]
            set low [expr {$middle - 0.37}]
            set high [expr {$middle + 0.37}]
        }
        rect metal3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}] $net
        set row(span,$key) [list $low $high]
    }
}

# Diffusion between two items of one side: an inner node between gates, or
# a contact's area, which narrows 0.07 um before a thinner gate.
proc draw_joint {side center diffusion a b} {
    global rule
    upvar row row
    set item_a $row($side,$a)
    set item_b $row($side,$b)
    set xa $row(x,$a)
    set xb $row(x,$b)
    if {[item_kind $item_a] eq "g" && [item_kind $item_b] eq "g"} {
        set w [lindex $item_a 3]
        if {$w != [lindex $item_b 3]} {error "inner node between widths $w and [lindex $item_b 3]"}
        rect $diffusion [expr {$xa + [lindex $item_a 2] / 2}] [row_y [expr {$center - $w / 2}]] \
            [expr {$xb - [lindex $item_b 2] / 2}] [row_y [expr {$center + $w / 2}]]
        return
    }
    if {[item_kind $item_a] eq "c"} {
        set wide $row($side,$a,wide)
        lassign $item_b - - l w
        set edge [expr {$xb - $l / 2}]
        set neck [expr {$w < $wide ? $edge - $rule(neck) : $edge}]
        rect $diffusion $xa [row_y [expr {$center - $wide / 2}]] $neck [row_y [expr {$center + $wide / 2}]]
        rect $diffusion $neck [row_y [expr {$center - $w / 2}]] $edge [row_y [expr {$center + $w / 2}]]
    } else {
        set wide $row($side,$b,wide)
        lassign $item_a - - l w
        set edge [expr {$xa + $l / 2}]
        set neck [expr {$w < $wide ? $edge + $rule(neck) : $edge}]
        rect $diffusion $edge [row_y [expr {$center - $w / 2}]] $neck [row_y [expr {$center + $w / 2}]]
        rect $diffusion $neck [row_y [expr {$center - $wide / 2}]] $xb [row_y [expr {$center + $wide / 2}]]
    }
}

# A supply contact runs to its rail; a signal contact runs to its track, or
# across the gap when the other type has the same net in that column.
proc draw_strap {name side j net center track_name stack_name} {
    upvar row row
    upvar $track_name track
    upvar $stack_name stacks
    set x $row(x,$j)
    if {$net eq "vdd" || $net eq "vss"} {
        if {($net eq "vdd") != ($side eq "P")} {error "$name: $net contact on $side at $j"}
        set rail [expr {$side eq "P" ? $row(h) : 0.0}]
        rect metal1 [expr {$x - 0.105}] [row_y $center] [expr {$x + 0.105}] [row_y $rail] $net
        return
    }
    set other [expr {$side eq "P" ? "N" : "P"}]
    if {[item_kind $row($other,$j)] eq "c" && [lindex $row($other,$j) 1] eq $net} {
        if {$side eq "N"} return
        rect metal1 [expr {$x - 0.105}] [row_y $row(n_center)] [expr {$x + 0.105}] [row_y $row(p_center)] $net
        if {[info exists track($net)]} {
            stack $x [row_y $track($net)] $net 0
            lappend stacks($net) $x
        }
        return
    }
    if {![info exists track($net)]} {error "$name: no track for $net at column $j"}
    set end [expr {$side eq "P" ? $track($net) - 0.15 : $track($net) + 0.15}]
    rect metal1 [expr {$x - 0.105}] [row_y $center] [expr {$x + 0.105}] [row_y $end] $net
    stack $x [row_y $track($net)] $net 0
    lappend stacks($net) $x
}

# Rails, tap strips and N-well of a row over x0 to x1. Taps stop 0.24 um
# short of the cell's ends for the well's overlap.
proc draw_supplies {name x0 x1 {taps 1}} {
    global rule
    upvar #0 row_$name row
    set height $row(h)
    proc ::row_y {u} [list expr "$row(flip) ? $row(base) + $height - \$u : $row(base) + \$u"]
    rect metal1 $x0 [row_y -$rule(rail_half)] $x1 [row_y $rule(rail_half)] vss
    rect metal1 $x0 [row_y [expr {$height - $rule(rail_half)}]] $x1 [row_y [expr {$height + $rule(rail_half)}]] vdd
    set well_edge [expr {$row(p_center) - $row(p_band) / 2 - $rule(well_over)}]
    rect nwell $x0 [row_y $well_edge] $x1 [row_y [expr {$height + $rule(tap_half) + $rule(well_tap)}]]
    if {!$taps} return
    set t0 [expr {$x0 + $rule(well_tap)}]
    set t1 [expr {$x1 - $rule(well_tap)}]
    rect psd $t0 [row_y -$rule(tap_half)] $t1 [row_y $rule(tap_half)]
    rect psc [expr {$t0 + 0.07}] [row_y -0.08] [expr {$t1 - 0.07}] [row_y 0.08]
    rect nsd $t0 [row_y [expr {$height - $rule(tap_half)}]] $t1 [row_y [expr {$height + $rule(tap_half)}]]
    rect nsc [expr {$t0 + 0.07}] [row_y [expr {$height - 0.08}]] [expr {$t1 - 0.07}] [row_y [expr {$height + 0.08}]]
}

# -----------------------------------------------------------------------------
# Cells from rows
# -----------------------------------------------------------------------------

# Metal4 slots are 0.41 um apart and the first is 0.205 um in from a cell's
# edge, so slots stay on pitch across cells and mirror onto each other in a
# cell turned by 180 degrees.
proc slot {i} {expr {0.205 + 0.41 * $i}}

proc track_y {name key} {
    upvar #0 row_$name row
    array set track $row(tracks)
    if {![info exists track($key)]} {error "$name: no track for $key"}
    if {$row(flip)} {return [expr {$row(base) + $row(h) - $track($key)}]}
    return [expr {$row(base) + $track($key)}]
}

proc band_y {name side} {
    upvar #0 row_$name row
    set u [expr {$side eq "P" ? $row(p_center) : $row(n_center)}]
    if {$row(flip)} {return [expr {$row(base) + $row(h) - $u}]}
    return [expr {$row(base) + $u}]
}

# Rows go bottom first as {name spec tracks bands flip}. A riser
# {net x row ...} is a Metal4 line joining the net's tracks in those rows;
# row=key lands on another track of the net, band:row:P or band:row:N on a
# line over that row's diffusion. Extra track points are {key x row}.
proc draw_cell {x0 width rows risers extra} {
    set base 0.0
    foreach entry $rows {
        lassign $entry name spec
        place_columns $name $spec $x0
        set reach($name) {}
    }
    foreach {key point name} $extra {lappend reach($name) $key $point}
    foreach riser $risers {
        lassign $riser net x
        foreach landing [lrange $riser 2 end] {
            lassign [split $landing =] name key
            if {$key eq ""} {set key $net}
            if {[info exists reach($name)]} {lappend reach($name) $key $x}
        }
    }
    foreach entry $rows {
        lassign $entry name spec tracks bands flip
        draw_row $name 0.0 $width $base $flip {*}$bands $tracks $reach($name)
        draw_supplies $name 0.0 $width
        set base [expr {$base + [set ::row_${name}(h)]}]
    }
    foreach riser $risers {
        lassign $riser net x
        set ys {}
        foreach landing [lrange $riser 2 end] {
            lassign [split $landing =] name key
            if {$key eq ""} {set key $net}
            if {[string match band:* $name]} {
                lassign [split $name :] - row side
                lappend ys [band_y $row $side]
            } else {
                lappend ys [track_y $name $key]
            }
        }
        foreach y $ys {via3_at $x $y $net}
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}] $net
    }
    return $base
}

# two vias of each level from a rail up to a strap on two slots
proc rail_stack {x y net} {
    foreach dx {-0.205 0.205} {
        foreach via {via1 via2 via3} {square $via [expr {$x + $dx}] $y 0.1}
    }
    rect metal2 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
    rect metal3 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
}

proc label_tracks {names} {
    foreach name $names {
        upvar #0 row_$name row
        foreach {key u} $row(tracks) {
            if {![info exists row(span,$key)]} continue
            pin_label [lindex [split $key :] 0] metal3 [expr {[lindex $row(span,$key) 0] + 0.03}] [track_y $name $key]
        }
    }
}
