# -----------------------------------------------------------------------------
# rcm.tcl : Magic layout of the counter memory
# -----------------------------------------------------------------------------

set output build/layout/rcm.gds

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

# -----------------------------------------------------------------------------
# Slice
# -----------------------------------------------------------------------------
# Three rows, from the top: storage, sum and count. The sum row also holds the
# gate of A and the read buffer; the count row the write-back gate, the
# inverter of A, the carry and the carry out.

array set bands {
    A {0.3 0.3}
    B {0.6 0.8}
    C {0.4 0.6}
}

set slice_a {
    {{c q}                    {c q}}
    {{g read_en_b 0.25 0.3}   {g read_en 0.13 0.3}}
    {-                        -}
    {{g read_en_b 0.25 0.3}   {g read_en 0.13 0.3}}
    {{c bit}                  {c bit}}
    {{g write_en_b 0.5 0.15}  {g write_en 0.13 0.15}}
    {-                        -}
    {{g write_en_b 0.5 0.15}  {g write_en 0.13 0.15}}
    {{c b}                    {c b}}
    {{g hold_b 0.13 0.15}     {g hold 0.13 0.15}}
    {{c fb}                   {c fb}}
    {{g bn 0.5 0.15}          {g bn 0.13 0.15}}
    {-                        -}
    {{g bn 0.5 0.15}          {g bn 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g b 0.5 0.15}           {g b 0.13 0.15}}
    {-                        -}
    {{g b 0.5 0.15}           {g b 0.13 0.15}}
    {{c bn}                   {c bn}}
}

set slice_b {
    {{c a}                    {c a}}
    {{g phase_a_b 0.13 0.15}  {g phase_a 0.13 0.15}}
    {{c q}                    {c q}}
    {{g bn 0.25 0.3}          {g bn 0.13 0.3}}
    {-                        -}
    {{g bn 0.25 0.3}          {g bn 0.13 0.3}}
    {{c vdd}                  {c vss}}
    {{g sleep 0.13 0.6}       {g sleep_b 0.13 0.6}}
    {-                        -}
    {{g sleep 0.13 0.6}       {g sleep_b 0.13 0.6}}
    {{c sum_supply}           {c sum_return}}
    {{g cin_b 0.13 0.3}       {g cin 0.13 0.3}}
    {-                        -}
    {-                        {g a 0.13 0.3}}
    {-                        -}
    {{g a 0.13 0.3}           {g a 0.13 0.3}}
    {{c s}                    {c s}}
    {{g an 0.13 0.3}          {g an 0.13 0.3}}
    {-                        -}
    {-                        {g an 0.13 0.3}}
    {-                        -}
    {{g cin 0.13 0.3}         -                        0.48}
    {{c sum_supply}           -}
    {.                        {g cin_b 0.13 0.3}       0.39}
    {.                        {c sum_return}}
}

set slice_c {
    {{c an}                   {c an}}
    {{g a 0.25 0.15}          {g a 0.13 0.15}}
    {-                        -}
    {{g a 0.25 0.15}          {g a 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g a 0.25 0.15}          {g cin 0.13 0.15}}
    {-                        -}
    {{g a 0.25 0.15}          {g a 0.13 0.15}}
    {{c cout_b}               {c cout_b}}
    {{g cin 0.25 0.15}        .}
    {-                        .}
    {{g cin 0.25 0.15}        .}
    {{c vdd}                  {c vss}}
    {{g cout_b 0.13 0.15}     {g cout_b 0.13 0.15}}
    {-                        -}
    {{g cout_b 0.13 0.15}     {g cout_b 0.13 0.15}}
    {{c cout}                 {c cout}}
    {.                        .}
    {{c b}                    {c b}}
    {{g phase_w_b 0.13 0.3}   {g phase_w 0.13 0.3}}
    {-                        -}
    {{g phase_w_b 0.13 0.3}   {g phase_w 0.13 0.3}}
    {{c s}                    {c s}}
}

# Tracks, PMOS side first. a runs between sum_supply and sum_return, b
# between bit and bn or the two phase_w lines, and phase_a beside a track of
# short pieces. An earlier order with switching lines beside them gave B an
# excursion of 12.7% against 6.4% at typ, and phase_a 39 fF against 26 fF.
set tracks_a {read_en_b write_en_b hold_b bit {q b} bn hold write_en read_en}
set tracks_b {phase_a_b sleep cin_b {q an} cin sum_supply a sum_return sleep_b {bn s} phase_a}
set tracks_c {phase_w_b b phase_w an a s {cin cout} {cin_b cout_b}}

# Metal4 slots of a slice: risers on 0, 2 to 4, 6, 7, 12 and 14, the
# column on 1 and the turned slice's column on 16, the vss strap on 8 and 9,
# the vdd strap on 10 and 11.
set slice_width  [snap [expr {2 * 0.205 + 17 * 0.41}]]
set slice_column 1
set slice_risers [list \
    [list q      [slot 0]  A B] \
    [list cin_b  [slot 2]  B C] \
    [list bn     [slot 3]  A B] \
    [list cin    [slot 4]  B C] \
    [list an     [slot 6]  B C] \
    [list a      [slot 7]  B C] \
    [list b      [slot 12] A C] \
    [list s      [slot 14] B C]]

set slice_extra [list bit [slot $slice_column] A]
foreach {row nets} {
    A {read_en_b write_en_b hold_b hold write_en read_en}
    B {phase_a_b sleep sleep_b phase_a}
    C {phase_w_b phase_w}
} {
    foreach net $nets {lappend slice_extra $net left $row $net right $row}
}
lappend slice_extra cin left C cin_b left C cout right C cout_b right C

proc draw_slice {} {
    global slice_a slice_b slice_c tracks_a tracks_b tracks_c bands
    global slice_width slice_column slice_risers slice_extra
    set ::shapes {}
    load rcm_slice -force
    set height [draw_cell 0.0 $slice_width [list \
        [list C $slice_c $tracks_c $bands(C) 0] \
        [list B $slice_b $tracks_b $bands(B) 1] \
        [list A $slice_a $tracks_a $bands(A) 0]] $slice_risers $slice_extra]
    set ::slice_height $height

    # column contact
    set x [slot $slice_column]
    set y [track_y A bit]
    via3_at $x $y bit
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}] bit

    # straps
    set vss_x [expr {([slot 8] + [slot 9]) / 2}]
    set vdd_x [expr {([slot 10] + [slot 11]) / 2}]
    set vss_y [expr {$::row_C(h) + $::row_B(h)}]
    foreach i {8 9} {
        rect metal4 [expr {[slot $i] - 0.1}] -0.15 [expr {[slot $i] + 0.1}] [expr {$vss_y + 0.15}] vss
    }
    rail_stack $vss_x 0 vss
    rail_stack $vss_x $vss_y vss
    foreach i {10 11} {
        rect metal4 [expr {[slot $i] - 0.1}] [expr {$::row_C(h) - 0.15}] [expr {[slot $i] + 0.1}] [expr {$height + 0.15}] vdd
    }
    rail_stack $vdd_x $::row_C(h) vdd
    rail_stack $vdd_x $height vdd

    label_tracks {A B C}
    pin_label vdd metal1 0.1 $height
    pin_label vss metal1 0.1 $vss_y
    set ::slice_shapes $::shapes
    check_spacing rcm_slice $::shapes
}

# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
# Six rows beside the slices, on their rails and track heights, joined by
# Metal4 risers. DA, DB and DC face the slices' rows A, B and C above the
# middle; DC2, DB2 and DA2 those of the turned slices below it.

# spike and sleep inverters, read enables
set driver_a {
    {{c spike_b}              {c spike_b}}
    {{g spike 0.13 0.3}       {g spike 0.13 0.15}}
    {{c vdd}                  -}
    {-                        {g spike 0.13 0.15}}
    {-                        {c vss}}
    {{g sleep 0.13 0.15}      -                        0.3}
    {-                        -}
    {{g sleep 0.13 0.15}      {g sleep 0.13 0.15}}
    {{c sleep_b}              {c sleep_b}}
    {.                        .}
    {{c read_en_b}            {c read_en_b}}
    {{g read 0.13 0.3}        {g read 0.13 0.15}}
    {{c vdd}                  -}
    {-                        {g read 0.13 0.15}}
    {-                        {c vss}}
    {{g read_en_b 0.5 0.3}    {g read_en_b 0.13 0.3}}
    {-                        -}
    {{g read_en_b 0.5 0.3}    {g read_en_b 0.13 0.3}}
    {{c read_en}              {c read_en}}
}

# the saturate latch's gates, write enables
set driver_a2 {
    {{c saturate_on}          {c saturate_on}}
    {{g sleep 0.13 0.15}      -}
    {{c saturate_d}           -}
    {{g sleep_b 0.13 0.15}    {g sleep_b 0.13 0.15}}
    {{c saturate}             {c saturate_d}}
    {.                        {g sleep 0.13 0.15}}
    {.                        {c saturate}}
    {.                        .}
    {{c write_en_b}           {c write_en_b}}
    {{g write 0.13 0.3}       {g write 0.13 0.15}}
    {{c vdd}                  -}
    {-                        {g write 0.13 0.15}}
    {-                        {c vss}}
    {{g write_en_b 0.5 0.3}   {g write_en_b 0.13 0.3}}
    {-                        -}
    {{g write_en_b 0.5 0.3}   {g write_en_b 0.13 0.3}}
    {{c write_en}             {c write_en}}
}

# xa, phase_a_b and phase_a, whose 1 um PMOS is two fingers
set driver_b {
    {{c vdd}                  {c vss}}
    {{g spike 0.13 0.45}      {g spike 0.13 0.3}}
    {-                        -}
    {{g phase_w 0.13 0.45}    {g spike 0.13 0.3}}
    {{c xa}                   {c xa}}
    {.                        {g phase_w 0.13 0.15}}
    {.                        -}
    {.                        {g phase_w 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g xa 0.13 0.6}          {g xa 0.13 0.5}}
    {-                        -}
    {{g xa 0.13 0.6}          {g xa 0.13 0.5}}
    {{c phase_a_b}            {c phase_a_b}}
    {.                        .}
    {{c phase_a}              {c phase_a}}
    {{g phase_a_b 0.13 0.5}   {g phase_a_b 0.13 0.6}}
    {{c vdd}                  -}
    {{g phase_a_b 0.13 0.5}   {g phase_a_b 0.13 0.6}}
    {{c phase_a}              {c vss}}
}

# the saturate latch's inverters, phase_w_b and phase_w
set driver_b2 {
    {{c saturate_off}         {c saturate_off}}
    {{g saturate_d 0.13 0.15} {g saturate_d 0.13 0.15}}
    {-                        -}
    {{g saturate_d 0.13 0.15} {g saturate_d 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g saturate_off 0.13 0.15} {g saturate_off 0.13 0.15}}
    {-                        -}
    {{g saturate_off 0.13 0.15} {g saturate_off 0.13 0.15}}
    {{c saturate_on}          {c saturate_on}}
    {.                        .}
    {{c phase_w_b}            {c phase_w_b}}
    {{g xw 0.13 0.8}          {g xw 0.13 0.5}}
    {{c vdd}                  -}
    {-                        {g xw 0.13 0.5}}
    {-                        {c vss}}
    {{g phase_w_b 0.13 0.8}   {g phase_w_b 0.13 0.6}}
    {-                        -}
    {{g phase_w_b 0.13 0.8}   {g phase_w_b 0.13 0.6}}
    {{c phase_w}              {c phase_w}}
}

# hold and hold_b
set driver_c {
    {{c vdd}                  {c hold}}
    {{g spike 0.13 0.6}       {g spike 0.13 0.3}}
    {-                        -}
    {{g phase_w 0.13 0.6}     {g spike 0.13 0.3}}
    {-                        {c vss}}
    {-                        {g phase_w 0.13 0.15}}
    {-                        -}
    {{g write_en 0.13 0.6}    {g phase_w 0.13 0.15}}
    {{c hold}                 {c hold}}
    {.                        {g write_en 0.13 0.15}}
    {.                        -}
    {.                        {g write_en 0.13 0.15}}
    {.                        {c vss}}
    {{c vdd}                  -}
    {{g hold 0.25 0.6}        {g hold 0.13 0.4}}
    {-                        -}
    {{g hold 0.25 0.6}        {g hold 0.13 0.4}}
    {{c hold_b}               {c hold_b}}
}

# xw
set driver_c2 {
    {{c vdd}                  {c vss}}
    {{g spike_b 0.13 0.45}    {g spike_b 0.13 0.3}}
    {{c xw1}                  {c xw}}
    {{g saturate_on 0.13 0.45} {g phase_a 0.13 0.3}}
    {{c xw2}                  {c vss}}
    {{g phase_a 0.13 0.45}    -}
    {{c xw}                   {g carry7 0.13 0.3}      0.48}
    {.                        -}
    {.                        {g saturate_on 0.13 0.3}}
    {{c xw1}                  {c xw}}
    {{g carry7 0.13 0.45}     .}
    {{c xw2}                  .}
}

# Tracks, PMOS side first. Lines that run on into the slices keep the
# slices' heights. vdd:tie and vss:tie carry slice 0's carry in; row 7 of
# DC2 stays clear at the slice's edge for slice 7's unused cout_b.
set tracks_da  {read_en_b {sleep_b write_en_b} hold_b spike_b {spike read} sleep hold write_en read_en}
set tracks_da2 {{sleep read_en_b} {sleep_b write_en_b} hold_b saturate {saturate_on write} saturate_d hold write_en read_en}
set tracks_db  {phase_a_b sleep phase_w {} spike xa {} {} sleep_b {} phase_a}
set tracks_db2 {phase_a_b sleep saturate_off saturate_d saturate_on phase_w_b xw phase_w sleep_b {} phase_a}
set tracks_dc  {phase_w_b write_en phase_w:line {} phase_w hold {spike vdd:tie} {hold_b vss:tie}}
set tracks_dc2 {{xw1 phase_w_b} saturate_on phase_w phase_a xw xw2 carry7 spike_b}

set driver_width [snap [expr {17 * 0.41}]]
set driver_risers [list \
    [list hold_b      [slot 0]  DA2 DC DA] \
    [list spike_b     [slot 1]  DC2 DA] \
    [list saturate    [slot 1]  band:DA2:N DA2] \
    [list spike       [slot 2]  DC DB DA band:DA:N] \
    [list saturate_on [slot 2]  DA2 DB2 DC2] \
    [list phase_w     [slot 3]  DB2 DC2 DC DC=phase_w:line DB] \
    [list sleep       [slot 4]  DA2 DB2 DB DA] \
    [list sleep_b     [slot 5]  DA2 DB2 DB DA] \
    [list saturate_d  [slot 6]  DA2 DB2] \
    [list xw          [slot 7]  DB2 DC2] \
    [list write       [slot 7]  band:DA2:P DA2] \
    [list read        [slot 8]  DA band:DA:P] \
    [list phase_a     [slot 9]  DB2 DC2 DB] \
    [list phase_a_b   [slot 10] DB2 DB] \
    [list phase_w_b   [slot 11] DB2 DC2 DC] \
    [list read_en_b   [slot 12] DA2 DA] \
    [list read_en     [slot 13] DA2 DA] \
    [list write_en_b  [slot 14] DA2 DA] \
    [list write_en    [slot 15] DA2 DC DA] \
    [list hold        [slot 16] DA2 DC DA]]

set tie_x {6.0 6.4}
set driver_extra [list vdd:tie [lindex $tie_x 0] DC vss:tie [lindex $tie_x 1] DC]
foreach row {DA DA2} {
    foreach net {read_en_b write_en_b hold_b hold write_en read_en} {lappend driver_extra $net right $row}
}
foreach row {DB DB2} {
    foreach net {phase_a_b phase_a sleep_b} {lappend driver_extra $net right $row}
    lappend driver_extra sleep left $row sleep right $row
}
lappend driver_extra phase_w_b right DC phase_w:line right DC vdd:tie right DC vss:tie right DC
lappend driver_extra phase_w_b right DC2 phase_w right DC2 carry7 right DC2

proc draw_driver {} {
    global bands driver_width driver_risers driver_extra tie_x
    foreach name {a a2 b b2 c c2} {global driver_$name tracks_d$name}
    set ::shapes {}
    load rcm_driver -force
    set ::driver_height [draw_cell 0.3 $driver_width [list \
        [list DA2 $driver_a2 $tracks_da2 $bands(A) 1] \
        [list DB2 $driver_b2 $tracks_db2 $bands(B) 0] \
        [list DC2 $driver_c2 $tracks_dc2 $bands(C) 1] \
        [list DC  $driver_c  $tracks_dc  $bands(C) 0] \
        [list DB  $driver_b  $tracks_db  $bands(B) 1] \
        [list DA  $driver_a  $tracks_da  $bands(A) 0]] $driver_risers $driver_extra]

    # first carry in: cin to vdd, cin_b to vss
    upvar #0 row_DC row
    lassign $tie_x vdd_x vss_x
    set y [track_y DC vdd:tie]
    stack $vdd_x $y vdd
    rect metal1 [expr {$vdd_x - 0.105}] $y [expr {$vdd_x + 0.105}] [expr {$row(base) + $row(h)}] vdd
    set y [track_y DC vss:tie]
    stack $vss_x $y vss
    rect metal1 [expr {$vss_x - 0.105}] $y [expr {$vss_x + 0.105}] $row(base) vss

    label_tracks {DA2 DB2 DC2 DC DB DA}
    set ::driver_shapes $::shapes
    check_spacing rcm_driver $::shapes
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
# The driver stands at the left. Slices 0 to 3 run right above the middle
# vss rail, and 4 to 7 run back below it, turned by 180 degrees, so the
# carry turns at the right end and slice 7 meets the driver.

set margin    0.39
set end_width 0.6
set shared_nets {
    vdd vss phase_w phase_w_b phase_a phase_a_b hold hold_b read_en read_en_b
    write_en write_en_b sleep sleep_b spike read write saturate
}

# an instance's shapes in the top cell's places and net names
proc instance_shapes {list x y turned instance ports} {
    array set port $ports
    set out {}
    foreach shape $list {
        lassign $shape layer net x1 y1 x2 y2
        if {[info exists port($net)]} {
            set net $port($net)
        } elseif {$net ni $::shared_nets} {
            set net ${instance}_$net
        }
        if {$turned} {
            lappend out [list $layer $net [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}]]
        } else {
            lappend out [list $layer $net [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
    }
    return $out
}

proc slice_ports {k} {
    set ports [list bit bit$k cout carry$k cout_b carry${k}_b]
    if {$k == 0} {
        lappend ports cin vdd cin_b vss
    } else {
        lappend ports cin carry[expr {$k - 1}] cin_b carry[expr {$k - 1}]_b
    }
    return $ports
}

proc draw_top {} {
    global slice_width slice_height driver_width margin end_width slice_column
    set ::shapes {}
    load rcm -force
    set x_end  [expr {$driver_width + 4 * $slice_width}]
    set width  [expr {$x_end + $end_width}]
    set height [expr {2 * $slice_height + 2 * $margin}]
    set middle [expr {$margin + $slice_height}]
    set ::block [list $width $height]

    # instances
    box values 0 0 0 0
    getcell rcm_driver child 0 0 parent 0 [fmt $margin]
    identify xdriver
    set flat [instance_shapes $::driver_shapes 0 $margin 0 xdriver {carry7 carry7}]
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$driver_width + $j * $slice_width}]
        set ::slice_x($j) $x
        select clear
        getcell rcm_slice child 0 0 parent [fmt $x] [fmt $middle]
        identify xslice$j
        lappend flat {*}[instance_shapes $::slice_shapes $x $middle 0 xslice$j [slice_ports $j]]
        set k [expr {7 - $j}]
        set x [expr {$x + $slice_width}]
        select clear
        getcell rcm_slice 180 child 0 0 parent [fmt $x] [fmt $middle]
        identify xslice$k
        lappend flat {*}[instance_shapes $::slice_shapes $x $middle 1 xslice$k [slice_ports $k]]
    }
    select clear

    # end cap
    foreach name {DA2 DB2 DC2 DC DB DA} {
        set base [set ::row_${name}(base)]
        set ::row_${name}(base) [expr {$base + $margin}]
        draw_supplies $name $x_end $width 0
        set ::row_${name}(base) $base
    }
    foreach name {DB DB2} {
        set y [expr {$margin + [track_y $name sleep]}]
        rect metal3 $x_end [expr {$y - 0.1}] $width [expr {$y + 0.1}] sleep
    }

    # The halves' vdd rails meet only here: slice straps end at the middle
    # vss rail, and the driver's Metal4 is all risers.
    set x [expr {$x_end + $end_width / 2}]
    rect metal4 [expr {$x - 0.1}] [expr {$margin - 0.15}] [expr {$x + 0.1}] [expr {$height - $margin + 0.15}] vdd
    foreach name {DA2 DB2 DC DA} {
        upvar #0 row_$name row
        set y [expr {$margin + $row(base) + ($row(flip) ? 0 : $row(h))}]
        foreach via {via1 via2 via3} {square $via $x $y 0.1}
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] vdd
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] vdd
    }

    # row lines over the storage rows' diffusion
    foreach {net name side} {read DA P spike DA N write DA2 P saturate DA2 N} {
        set y [expr {$margin + [band_y $name $side]}]
        rect metal3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}] $net
        set ::line_y($net) $y
    }

    # Carry from slice 3 down to slice 4. Slot 17 is free in slice 3 and
    # meets the turned slice's slot 0, whose riser stays in rows A and B;
    # slot 15 continues the turned slice's cin_b riser, the same net.
    foreach {net i} {cout 17 cout_b 15} {
        set x [expr {$::slice_x(3) + [slot $i]}]
        set y1 [expr {$middle + [track_y C $net]}]
        set y2 [expr {$middle - [track_y C $net]}]
        set carry [string map {cout carry3} $net]
        via3_at $x $y1 $carry
        via3_at $x $y2 $carry
        rect metal4 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}] $carry
    }

    # columns
    for {set k 0} {$k < 8} {incr k} {
        if {$k < 4} {
            set x [expr {$::slice_x($k) + [slot $slice_column]}]
        } else {
            set x [expr {$::slice_x([expr {7 - $k}]) + $slice_width - [slot $slice_column]}]
        }
        rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height bit$k
        set ::column_x($k) $x
    }

    # vss shield over the sum and count rows, which hold every A
    set top [expr {$middle + $::row_C(h) + $::row_B(h)}]
    set bottom [expr {$middle - $::row_C(h) - $::row_B(h)}]
    rect metal5 $::slice_x(0) [expr {$bottom - 0.2}] $x_end [expr {$top + 0.2}] vss
    for {set j 0} {$j < 4} {incr j} {
        foreach i {8 9} {
            foreach y [list $bottom $middle $top] {square via4 [expr {$::slice_x($j) + [slot $i]}] $y 0.1}
        }
    }

    set ::flat_shapes [concat $flat $::shapes]
}

# A patch of metal in the top cell, labelled with a net of a subcell, so that
# the extracted netlist keeps the name a bench probes.
proc inner_label {text layer x y} {
    if {$layer eq "metal1"} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.2}] [expr {$x + 0.105}] [expr {$y + 0.2}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    pin_label $text $layer $x $y
}

proc span_middle {name key} {
    upvar #0 row_$name row
    lassign $row(span,$key) low high
    return [expr {($low + $high) / 2}]
}

proc draw_labels {} {
    global margin slice_width slice_height
    lassign $::block width height
    set middle [expr {$margin + $slice_height}]

    # Ports, in the schematic's order. Signoff takes a port only from a shape
    # of the top cell, so rails and the sleep track get a patch here.
    set y [expr {$height - $margin}]
    rect metal1 0 [expr {$y - 0.25}] 0.6 [expr {$y + 0.25}]
    pin_label vdd metal1 0.1 $y 1
    set y [expr {$middle + $::row_C(h) + $::row_B(h)}]
    rect metal1 0 [expr {$y - 0.25}] 0.6 [expr {$y + 0.25}]
    pin_label vss metal1 0.1 $y 1
    pin_label spike metal3 0.1 $::line_y(spike) 1
    set y [expr {$margin + [track_y DB sleep]}]
    rect metal3 0 [expr {$y - 0.1}] 0.6 [expr {$y + 0.1}]
    pin_label sleep metal3 0.1 $y 1
    pin_label saturate metal3 0.1 $::line_y(saturate) 1
    pin_label read metal3 0.1 $::line_y(read) 1
    pin_label write metal3 0.1 $::line_y(write) 1
    for {set k 0} {$k < 8} {incr k} {
        pin_label bit$k metal4 $::column_x($k) [expr {$height - 0.1}] 1
    }

    # nets that benches probe or start
    foreach {net name} {b A bn A q A a C} {
        set point($net) [list [span_middle $name $net] [track_y $name $net]]
    }
    upvar #0 row_A row
    for {set j 0} {$j < $row(n)} {incr j} {
        if {$row(P,$j) eq "c fb"} {set point(fb) [list $row(x,$j) [track_y A bn]]}
    }
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {$k < 4 ? $k : 7 - $k}]
        foreach net {b bn q a fb} {
            lassign $point($net) x y
            if {$k < 4} {
                set x [expr {$::slice_x($j) + $x}]
                set y [expr {$middle + $y}]
            } else {
                set x [expr {$::slice_x($j) + $slice_width - $x}]
                set y [expr {$middle - $y}]
            }
            inner_label xslice${k}_$net [expr {$net eq "fb" ? "metal1" : "metal3"}] $x $y
        }
    }
    foreach {net name key} {
        phase_a    DB  phase_a
        phase_a_b  DB  phase_a_b
        phase_w    DC  phase_w:line
        xdriver_xw DC2 xw
        xdriver_xa DB  xa
    } {
        inner_label $net metal3 [span_middle $name $key] [expr {$margin + [track_y $name $key]}]
    }
    inner_label hold metal3 [expr {$::slice_x(0) + 1.0}] [expr {$middle + [track_y A hold]}]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

draw_slice
draw_driver
draw_top
draw_labels
check_spacing rcm $::flat_shapes

file mkdir [file dirname $output]
select top cell
lassign $::block width height
puts [format "area %.1f um2, %.2f by %.2f um, slice %.2f by %.2f um" \
    [expr {$width * $height}] $width $height $slice_width $slice_height]
gds write $output
quit -noprompt
