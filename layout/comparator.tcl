# -----------------------------------------------------------------------------
# comparator.tcl : Magic layout of the pixel comparator
# -----------------------------------------------------------------------------

set output build/layout/comparator.gds

source [file join [file dirname [info script]] rows.tcl]

set width [snap [expr {45 * 0.41}]]

# -----------------------------------------------------------------------------
# Lower row
# -----------------------------------------------------------------------------
# NMOS only, on the bottom vss rail: MN21 beside the sense port, the input
# pair, the tail gate switch and the tail. The pair is one strip D A B B A D
# (A is MN1 on sense, B is MN2 on vref), each finger 1.15 by 1.0, with the
# tail in the shared sources. The dummies are tied to diode, gate included,
# because that is the drain they share a diffusion with, and LVS drops a
# device whose three nodes are one net. The tail units MN20 and MN3 are two
# instances that share the tail contact. The wider steps before vbn and foot
# keep the tail's tracks 0.21 um apart in three tracks.

set lower {
    {.  {c run:m}}
    {.  {g sense 0.4 0.6}}
    {.  {c run:m}}
    {.  .}
    {.  {c diode}}
    {.  {g diode 1.0 1.15}}
    {.  {c diode}}
    {.  {g sense 1.0 1.15}}
    {.  {c tail}}
    {.  {g vref 1.0 1.15}}
    {.  {c out}}
    {.  {g vref 1.0 1.15}}
    {.  {c tail:r}}
    {.  {g sense 1.0 1.15}}
    {.  {c diode:r}}
    {.  {g diode:r 1.0 1.15}}
    {.  {c diode:r}}
    {.  .}
    {.  {c vbn}                     0.72}
    {.  {g run 0.13 0.15}}
    {.  {c tail_gate}}
    {.  {g run_b 0.13 0.15}}
    {.  {c vss}}
    {.  {g run 0.13 1.0}}
    {.  {c foot}                    0.45}
    {.  {g tail_gate 1.0 1.0}}
    {.  {c tail:s}}
    {.  {g tail_gate 1.0 1.0}}
    {.  {c foot}}
}

# Tracks, top first. Pieces named net:tag are joined through risers and
# lanes, which leaves the pair three tracks, sense lowest beside vref.
set tracks_lower {
    {diode tail out tail:r diode:r run tail:s}
    {run:m vref vbn run_b foot}
    {sense tail_gate}
}

# -----------------------------------------------------------------------------
# Upper row
# -----------------------------------------------------------------------------
# The mirror MP1 and MP2, two 1.5 by 1.0 fingers each, interdigitated as
# D 1 2 2 1 D with dummies on diode, then MP3 of the tail gate switch and
# the logic: second stage, output clamp and quench, output inverters. The
# mirror's dummies are 0.5 um long, which keeps the fingers' poly spacing and
# leaves the row's PMOS 0.31 um inside the N-well's edges.

set upper {
    {{c diode}                .}
    {{g diode 0.5 1.5}        .}
    {{c diode}                .}
    {{g diode 1.0 1.5}        .}
    {{c vdd}                  .}
    {{g diode 1.0 1.5}        .}
    {{c out}                  .}
    {{g diode 1.0 1.5}        .}
    {{c vdd}                  .}
    {{g diode 1.0 1.5}        .}
    {{c diode}                .}
    {{g diode 0.5 1.5}        .}
    {{c diode}                .}
    {.                        .}
    {{c vbn}                  .}
    {{g run_b 0.13 0.15}      .}
    {{c tail_gate}            .}
    {.                        .}
    {{c vdd}                  {c vss}}
    {{g run_b 0.13 0.5}       {g run_b 0.13 0.15}}
    {{c stage2_source}        {c decide}}
    {{g diode:l 0.3 0.3}      {g nref 0.5 0.3}}
    {{c nref}                 {c vss}}
    {.                        {g nref 0.5 0.3}}
    {{c stage2_source}        {c nref}}
    {{g out:l 0.3 0.3}        .}
    {{c decide}               .}
    {.                        .}
    {{c vdd}                  {c decide}}
    {{g run 0.13 0.3}         {g quench 0.13 0.3}}
    {{c out:l}                {c vss}}
    {{g quench_b 0.13 0.3}    {g quench 0.13 0.15}}
    {{c vdd}                  -}
    {{g quench 0.13 0.3}      {g quench 0.13 0.15}}
    {{c quench_b}             {c quench_b}}
    {.                        .}
    {{c fire_raw}             {c fire_raw}}
    {{g fire_b 0.5 0.3}       {g fire_b 0.13 0.3}}
    {-                        {c vss}}
    {-                        {g decide 0.13 0.15}}
    {{c vdd}                  -}
    {{g decide 0.13 0.6}      {g decide 0.13 0.15}}
    {{c fire_b}               {c fire_b}}
}

# Tracks, PMOS side first. A PMOS item over an NMOS item of another net keeps
# two tracks above it, which sets this order.
set tracks_upper {
    {diode:l run}
    {vbn stage2_source quench_b}
    {run_b out:l fire_raw}
    {out tail_gate nref quench fire_b}
    {diode decide}
}

# -----------------------------------------------------------------------------
# Lanes and risers
# -----------------------------------------------------------------------------
# Long connections run on Metal3 lanes clear of the tracks: one over the
# lower row's diffusion, three between the rows and two over the upper row's
# PMOS. A lane's height is given from the bottom edge, the upper row's base
# or the top edge. Risers are Metal4 on free slots, and each lands on the
# tracks (row and key) and lanes listed. The pair's drains rise at slots 7,
# 13 and 19, about its middle, and its tail halves at slots 9 and 17.

array set lanes {
    tail     {bottom  1.57}
    run      {base   -0.245}
    out      {base    0.165}
    diode    {base    0.575}
    quench   {top    -1.92}
    fire_raw {top    -1.51}
}

set risers {
    {run       3  {L run:m}     {lane run}}
    {diode     7  {L diode}     {U diode}}
    {tail      9  {L tail}      {lane tail}}
    {out       13 {L out}       {lane out}      {U out}}
    {tail      17 {L tail:r}    {lane tail}}
    {diode     19 {L diode:r}   {lane diode}    {U diode}}
    {vbn       21 {L vbn}       {U vbn}}
    {tail_gate 23 {L tail_gate} {U tail_gate}}
    {diode     25 {lane diode}  {U diode:l}}
    {run_b     27 {L run_b}     {U run_b}}
    {run       29 {L run}       {lane run}      {U run}}
    {out       30 {lane out}    {U out:l}}
    {quench    33 {lane quench} {U quench}}
    {tail      34 {L tail:s}    {lane tail}}
    {fire_raw  38 {lane fire_raw} {U fire_raw}}
}

# ports: the tile's slot, and the track or lane that carries the port
set ports {
    sense    {4  {L sense}}
    vref     {6  {L vref}}
    vbn      {8  {U vbn}}
    run      {18 {lane run}}
    run_b    {20 {U run_b}}
    quench   {26 {lane quench}}
    fire_raw {16 {lane fire_raw}}
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc place_y {where} {
    lassign $where kind key
    if {$kind ne "lane"} {return [track_y $kind $key]}
    lassign $::lanes($key) reference offset
    set y [dict get [list bottom 0.0 base $::row_U(base) top $::height] $reference]
    return [expr {$y + $offset}]
}

# via1 and via2 under the tile's via3 on a supply strap
proc supply_pad {x y net} {
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    rect metal2 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
    rect metal3 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
}

proc draw_comparator {} {
    global lower upper tracks_lower tracks_upper risers ports width
    set ::shapes {}
    load comparator -force

    # track points of risers and ports
    array set reach {L {} U {} lane {}}
    foreach riser $risers {
        set x [slot [lindex $riser 1]]
        foreach landing [lrange $riser 2 end] {
            lassign $landing kind key
            lappend reach($kind) $key $x
        }
    }
    dict for {net port} $ports {
        lassign $port k landing
        lassign $landing kind key
        lappend reach($kind) $key [slot $k]
    }

    # rows
    place_columns L $lower 0.12
    place_columns U $upper 0.205
    draw_row L 0.0 $width 0.0 0 1.15 0.0 $tracks_lower $reach(L)
    set base [snap [expr {[track_y L [lindex $tracks_lower 0 0]] + 0.655}]]
    draw_row U 0.0 $width $base 0 0.3 1.5 $tracks_upper $reach(U)
    draw_supplies U 0.0 $width
    set ::height [expr {$base + $::row_U(h)}]
    set ::rails [list vss 0.0 vss $base vdd $::height]

    # bottom rail and its taps, tied to the inner rail past the tail
    rect metal1 0.0 -0.25 $width 0.25 vss
    rect psd 0.24 -0.15 [expr {$width - 0.24}] 0.15
    rect psc 0.31 -0.08 [expr {$width - 0.31}] 0.08
    set x [expr {$::row_L(end) + 0.6}]
    rect metal1 $x 0.0 [expr {$x + 0.4}] $base vss

    # lanes
    foreach {key x} $reach(lane) {lappend lane_x($key) $x}
    foreach key [array names lane_x] {
        set xs [lsort -real $lane_x($key)]
        set y [place_y [list lane $key]]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}] $key
    }

    # risers
    foreach riser $risers {
        set net [lindex $riser 0]
        set x [slot [lindex $riser 1]]
        set ys {}
        foreach landing [lrange $riser 2 end] {
            set y [place_y $landing]
            via3_at $x $y $net
            lappend ys $y
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}] $net
    }

    # pads for the tile's supply straps
    foreach {net y} $::rails {
        foreach k [expr {$net eq "vss" ? {1 43} : {2 42}}] {supply_pad [slot $k] $y $net}
    }

    # Metal5 shield on vss over MN21, the pair and the sense track, with its
    # own stack to the bottom rail on slot 0 so that it never floats.
    set x [slot 0]
    foreach via {via1 via2 via3 via4} {square $via $x 0.0 0.1}
    rect metal2 0.0 -0.15 0.72 0.15 vss
    rect metal3 0.0 -0.15 0.72 0.15 vss
    rect metal4 [expr {$x - 0.1}] -0.25 [expr {$x + 0.1}] 0.49 vss
    rect metal5 0.0 -0.25 [expr {$::row_L(x,16) + 0.4}] $base vss

    # ports, in the schematic's order
    set ::port_list [list vdd 0.1 $::height vss 0.1 0.0]
    pin_label vdd metal1 0.1 $::height 1
    pin_label vss metal1 0.1 0.0 1
    dict for {net port} $ports {
        lassign $port k landing
        set x [slot $k]
        set y [place_y $landing]
        pin_label $net metal3 $x $y 1
        lappend ::port_list $net $x $y
    }

    set ::shapes [lmap shape $::shapes {lreplace $shape 1 1 [lindex [split [lindex $shape 1] :] 0]}]
    check_spacing comparator $::shapes
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

draw_comparator

file mkdir [file dirname $output]
select top cell
puts [format "block comparator %.3f %.3f" $width $height]
foreach {net y} $rails {puts [format "rail %s %.3f" $net $y]}
foreach {net x y} $port_list {puts [format "port %s %.3f %.3f" $net $x $y]}
gds write $output
quit -noprompt
