# -----------------------------------------------------------------------------
# toktally_pixel.tcl : Magic layout of the pixel tile
# -----------------------------------------------------------------------------

set output build/layout/toktally_pixel.gds

source [file join [file dirname [info script]] rows.tcl]

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
# Each block's script prints its size, its rails and its ports; the tile
# reads those lines from the block's log beside its GDS.

set blocks {comparator reset_chain mode_decode}

proc read_block {name} {
    set file [open build/layout/$name.log]
    set rails {}
    while {[gets $file line] >= 0} {
        switch -- [lindex $line 0] {
            block {set ::size($name) [lrange $line 2 3]}
            port  {set ::port($name,[lindex $line 1]) [lrange $line 2 3]}
            rail  {lappend rails [lrange $line 1 2]}
        }
    }
    close $file
    if {![info exists ::size($name)]} {error "$name: no size in its log"}
    set ::rails($name) $rails
}

gds readonly true
foreach name [concat rcm $blocks] {
    gds read build/layout/$name.gds
}
foreach name $blocks {read_block $name}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The front end stands in a column on the left, the counter memory on the
# right, and the row lines run in a channel along the bottom. A substrate
# ring of p+ taps closes round the comparator, and its right side runs on
# between the front end and the counter memory.

# The margins come from the neighbours' edges: the ring's left side must
# stand 0.24 um from this column's N-well and from the N-well of the counter
# memory of the tile to the left (0.1 um from its edge), and the counter
# memory's top rail must stay 0.18 um from the vss rail of the tile above.
# The gap's Metal4 lines keep 0.21 um from the front end's slot 44 and from
# the counter memory's first riser, and their Metal3 stubs 0.26 um from the
# front end's edge. rcm_y puts the counter memory's lowest Metal3 0.21 um
# above the vref line.
set rcm_size    {37.09 37.24}
set fe_x        0.8
set fe_width    18.45
set gap_tracks  {19.66 20.07 20.48 20.89 21.30}
set ring_left   0.35
set ring_gap    20.43
set rcm_x       21.61
set rcm_y       5.03
set width       [expr {$rcm_x + [lindex $rcm_size 0] + 0.1}]
set height      [expr {$rcm_y + [lindex $rcm_size 1] + 0.1}]

# channel
# Lines 0.2 um wide on a 0.41 um pitch; the two jogs carry spike and hold
# from the front end's slots over to the gap.
set rail_y(vss) 0.2
set rail_y(vdd) 3.58
array set line_y {
    gr          0.66
    power_down  1.07
    read        1.48
    write       1.89
    saturate    2.30
    spike       2.71
    hold        3.12
    vc          4.04
    vbn         4.45
    vref        4.86
}

# front-end slots
array set net_slot {
    sense 4  vref 6  vbn 8  vc 10  gr 12  power_down 14  fire_raw 16  run 18
    run_b 20  fire 22  idle 24  spike 26  hold 28
}
set vss_slots {1 43}
set vdd_slots {2 42}
proc fe_slot {k} {expr {$::fe_x + [slot $k]}}

# counter memory pins, in its own coordinates
array set rcm_pin {
    write     1.02
    saturate  5.30
    sleep     26.19
    spike     31.94
    read      36.22
}
set rcm_vss_rails {5.93 18.62 31.31}
set rcm_vdd_strap 36.79
set rcm_columns {7.585 14.965 22.345 29.725 35.875 28.495 21.115 13.735}

# block rows from the bottom: the mode decode beside the channel, so that
# gr and power_down reach it without crossing the comparator; the reset
# chain turned over, its vdd rail 0.75 um above the mode decode's; and the
# comparator on the reset chain's vss rail, inside the ring. Rails that
# shared a line put one block's N-well too near the other's vss taps.
# dec_y keeps the mode decoder's 0.5 um supply pads 0.24 um above the vref line.
set dec_y  5.5
set rst_y  [expr {$dec_y + [lindex $size(mode_decode) 1] + 0.75 + [lindex $size(reset_chain) 1]}]
set cmp_y  $rst_y
set ring_top [expr {$cmp_y + [lindex $size(comparator) 1] + 0.8}]
if {$ring_top + 0.45 > $height} {
    set height [expr {$ring_top + 0.45}]
    puts "note: the front end sets the tile's height"
}

# block y of a point, and of an instance turned over about its own x axis
proc block_y {name y} {
    switch -- $name {
        mode_decode {return [expr {$::dec_y + $y}]}
        reset_chain {return [expr {$::rst_y - $y}]}
        comparator  {return [expr {$::cmp_y + $y}]}
    }
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

load toktally_pixel -force
set ::shapes {}

foreach {name instance x y turn} [list \
    rcm         xrcm  $rcm_x $rcm_y  0 \
    mode_decode xdec  $fe_x  $dec_y  0 \
    reset_chain xrst  $fe_x  $rst_y  1 \
    comparator  xcmp  $fe_x  $cmp_y  0] {
    select clear
    box values 0 0 0 0
    if {$turn} {
        getcell $name v child 0 0 parent [fmt $x] [fmt $y]
    } else {
        getcell $name child 0 0 parent [fmt $x] [fmt $y]
    }
    identify $instance
}
select clear

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

rect metal1 0 0 $width 0.35 vss
rect metal3 0 [expr {$rail_y(vss) - 0.15}] $width [expr {$rail_y(vss) + 0.15}] vss
rect metal3 0 [expr {$rail_y(vdd) - 0.15}] $width [expr {$rail_y(vdd) + 0.15}] vdd
foreach net {gr power_down read write saturate vc vbn vref} {
    rect metal3 0 [expr {$line_y($net) - 0.1}] $width [expr {$line_y($net) + 0.1}] $net
}

# vss rail's Metal1 to its Metal3 at both ends and under the ring
foreach x [list 0.5 $ring_gap [expr {$width - 0.5}]] {
    square via1 $x $rail_y(vss) 0.1
    square via2 $x $rail_y(vss) 0.1
    rect metal2 [expr {$x - 0.3}] [expr {$rail_y(vss) - 0.15}] [expr {$x + 0.3}] [expr {$rail_y(vss) + 0.15}] vss
}

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------
# Taps 0.3 um wide, 0.25 um or more from any N-well. The bottom side lies
# on the vss rail that the comparator shares with the reset chain.

proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$y2 - $y1 > $x2 - $x1} {
        set x [expr {($x1 + $x2) / 2}]
        for {set y [expr {$y1 + 0.25}]} {$y < $y2 - 0.2} {set y [expr {$y + 0.36}]} {square psc $x $y 0.08}
    } else {
        set y [expr {($y1 + $y2) / 2}]
        for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.36}]} {square psc $x $y 0.08}
    }
}

foreach x [list $ring_left $ring_gap] {
    tap_strip [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] [expr {$height - 0.4}]
    rect metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height vss
}

tap_strip [expr {$ring_left + 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_gap - 0.15}] [expr {$ring_top + 0.15}]
rect metal1 [expr {$ring_left + 0.15}] [expr {$ring_top - 0.2}] [expr {$ring_gap - 0.15}] [expr {$ring_top + 0.2}] vss

# The blocks' own rail taps stop 0.24 um short of their ends, and these
# pieces join them to the sides.
foreach y [list $cmp_y] {
    foreach {x1 x2} [list [expr {$ring_left + 0.15}] [expr {$fe_x + 0.24}] \
                          [expr {$fe_x + $fe_width - 0.24}] [expr {$ring_gap - 0.15}]] {
        rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] vss
    }
}

# counter memory's vss rails to the ring
foreach y $rcm_vss_rails {
    set y [expr {$rcm_y + $y}]
    rect metal1 [expr {$ring_gap + 0.15}] [expr {$y - 0.25}] $rcm_x [expr {$y + 0.25}] vss
}

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
# Straps run the tile's full height so that they abut in a column of tiles.

foreach net {vss vdd} {
    set slots [set ${net}_slots]
    foreach k $slots {
        set x [fe_slot $k]
        rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height $net
        via3_at $x $rail_y($net) $net
        foreach name $blocks {
            foreach rail $rails($name) {
                lassign $rail rail_net y
                if {$rail_net eq $net} {square via3 $x [block_y $name $y] 0.1}
            }
        }
    }
}

# counter memory's vdd strap down to the channel and through the tile
set x [expr {$rcm_x + $rcm_vdd_strap}]
rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height vdd
via3_at $x $rail_y(vdd) vdd

# -----------------------------------------------------------------------------
# Front-end nets
# -----------------------------------------------------------------------------
# One Metal4 line on the net's slot joins every block's port and, for a row
# line or a jog, the channel.

foreach net [array names net_slot] {
    set x [fe_slot $net_slot($net)]
    set ys {}
    foreach name $blocks {
        foreach {key where} [array get ::port $name,*] {
            set pin [lindex [split $key ,] 1]
            if {$pin eq "quench"} {set pin spike}
            if {$pin ne $net} continue
            lassign $where px py
            if {abs($px - [slot $net_slot($net)]) > 0.01} {error "$name: port $net off its slot"}
            lappend ys [block_y $name $py]
        }
    }
    if {[info exists line_y($net)]} {
        lappend ys $line_y($net)
        if {$net in {spike hold}} {via3_at $x $line_y($net) $net}
    }
    if {[llength $ys] < 2} {error "$net: fewer than two ends"}
    foreach y $ys {square via3 $x $y 0.1}
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}] $net
    set ::riser($net) [list $x $low $high]
}

# -----------------------------------------------------------------------------
# Gap
# -----------------------------------------------------------------------------
# Five lines in the gap carry the counter memory's inputs from the channel
# to its left-hand pins.

foreach {net pin track} {
    read      read     0
    spike     spike    1
    hold      sleep    2
    saturate  saturate 3
    write     write    4
} {
    set x [lindex $gap_tracks $track]
    set y [expr {$rcm_y + $rcm_pin($pin)}]
    square via3 $x $line_y($net) 0.1
    via3_at $x $y $net
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] $rcm_x [expr {$y + 0.1}] $net
    rect metal4 [expr {$x - 0.1}] [expr {$line_y($net) - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] $net
}

# jogs from the front end's slots
foreach net {spike hold} track {1 2} {
    set x1 [fe_slot $net_slot($net)]
    set x2 [lindex $gap_tracks $track]
    rect metal3 [expr {$x1 - 0.15}] [expr {$line_y($net) - 0.1}] [expr {$x2 + 0.15}] [expr {$line_y($net) + 0.1}] $net
}

# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------

set column_x {}
foreach x $rcm_columns k {0 1 2 3 4 5 6 7} {
    set x [expr {$rcm_x + $x}]
    rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $rcm_y bit$k
    rect metal4 [expr {$x - 0.1}] [expr {$rcm_y + [lindex $rcm_size 1]}] [expr {$x + 0.1}] $height bit$k
    lappend column_x $x
}

# -----------------------------------------------------------------------------
# Shield over the sense node
# -----------------------------------------------------------------------------
# Metal5 on vss over the sense line, from slot 1 to slot 7, tied to the vss
# strap on slot 1, runs on into the comparator's own shield. The sense pin
# is a Metal5 pad in a window at the line's lower end, where the array's
# photodiode joins.

lassign $riser(sense) sense_x sense_low sense_high
set pad_half 0.45
set window   [expr {$pad_half + 0.4}]
rect metal5 [expr {[fe_slot 1] - 0.2}] [expr {$sense_low + $window}] [expr {[fe_slot 7] + 0.2}] [expr {$sense_high + 0.5}] vss
for {set y [expr {$sense_low + $window + 0.3}]} {$y < $sense_high} {set y [expr {$y + 2.0}]} {
    square via4 [fe_slot 1] $y 0.1
}
square via4 $sense_x $sense_low 0.1
rect metal5 [expr {$sense_x - $pad_half}] [expr {$sense_low - $pad_half}] [expr {$sense_x + $pad_half}] [expr {$sense_low + $pad_half}] sense
set sense_pin $sense_low

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# In the schematic's order. Row lines and rails are labelled at the left
# edge, columns at the top.

pin_label vdd metal3 0.2 $rail_y(vdd) 1
pin_label vss metal3 0.2 $rail_y(vss) 1
foreach net {vc vref vbn} {pin_label $net metal3 0.2 $line_y($net) 1}
pin_label sense metal5 $sense_x $sense_pin 1
foreach net {gr power_down read write saturate} {pin_label $net metal3 0.2 $line_y($net) 1}
foreach x $column_x k {0 1 2 3 4 5 6 7} {pin_label bit$k metal4 $x [expr {$height - 0.1}] 1}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
# The tile, its abstract, and a two by two array of it for the abutment
# check.

check_spacing toktally_pixel $::shapes

file mkdir [file dirname $output]
select top cell
puts [format "tile %.1f um2, %.2f by %.2f um, aspect %.2f" \
    [expr {$width * $height}] $width $height [expr {max($width, $height) / min($width, $height)}]]
gds write $output
lef write [file rootname $output].lef -hide

load toktally_array -force
foreach {instance column row} {x00 0 0  x01 1 0  x10 0 1  x11 1 1} {
    select clear
    box values 0 0 0 0
    getcell toktally_pixel child 0 0 parent [fmt [expr {$column * $width}]] [fmt [expr {$row * $height}]]
    identify $instance
}
select clear

# The array's ports, in its schematic's order. Each label needs a shape of
# the array's own under it.
proc array_pin {text layer x y} {
    if {$layer eq "metal4"} {
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    } else {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    }
    pin_label $text $layer $x $y 1
}
array_pin vdd metal3 0.3 $rail_y(vdd)
array_pin vss metal3 0.3 $rail_y(vss)
foreach row {0 1} {
    foreach net {vc vref vbn gr power_down read write saturate} {
        array_pin ${net}_$row metal3 0.3 [expr {$row * $height + $line_y($net)}]
    }
}
foreach column {0 1} {
    foreach x $column_x k {0 1 2 3 4 5 6 7} {
        array_pin bit${k}_$column metal4 [expr {$column * $width + $x}] [expr {2 * $height - 0.3}]
    }
}
foreach {row column} {0 0  0 1  1 0  1 1} {
    array_pin sense_$row$column metal5 [expr {$column * $width + $sense_x}] [expr {$row * $height + $sense_pin}]
}

select top cell
gds write [file join [file dirname $output] toktally_array.gds]
quit -noprompt
