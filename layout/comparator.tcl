# -----------------------------------------------------------------------------
# comparator.tcl : Magic layout of the pixel comparator
# -----------------------------------------------------------------------------

set output build/layout/comparator.gds

source [file join [file dirname [info script]] rows.tcl]

# The upper logic row's lowest track, decide, must stay level with the
# foot of MP6's decide contact, which sets the height.
set width  [snap [expr {45 * 0.41}]]
set height 10.25

# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------
# The input pair, the mirror above it and the devices on out stand in one
# column at the left, all on a 1.38 um finger pitch. The pair is the strip
# D A B B A D (A is MN1 on sense, B is MN2 on vref, D are dummies), the
# mirror D 1 2 2 1 D (MP1 and MP2). Every drain of the pair rises straight
# on Metal1 into the mirror contact above it: out at the middle, diode at
# 2.76 um either side, so the drains see the same 0.62 um gap with nothing
# else in it and the column is mirrored about out. The tail contacts drop
# straight onto the tail units below. The dummies are tied to diode, gate
# included, because that is the drain they share a diffusion with, and LVS
# drops a device whose three nodes are one net. Their poly runs on into the
# mirror's gate ring. The pair's gate lines leave below it, away from out
# and diode.

set pitch 1.38
set out_x 4.6

# contact and gate x of the pair and the mirror
set cuts  {}
set gates {}
for {set k 0} {$k < 7} {incr k} {lappend cuts [expr {$out_x + ($k - 3) * $pitch}]}
foreach x [lrange $cuts 0 end-1] {lappend gates [expr {$x + $pitch / 2}]}

# bands: bottom, top
set pair_y   {3.53 4.68}
set mirror_y {5.30 6.80}
set well_y   4.99
set ring_y   7.13

# tail units and the tail switch, below the pair: vss MN4 foot MN3 tail
# MN20 foot MN22 tail, with both tail contacts under the pair's
set tail_y {1.01 2.01}
set tail_cuts {
    1.33 vss
    1.84 tail_foot
    3.22 tail
    4.60 tail_foot
    5.98 tail
}
set tail_gates {2.53 3.91 5.29}
set switch_x 1.585
set tail_bar 0.63

# MN21 beside the tail units, its gate joined to the right A finger
set return_y {1.21 1.81}
set return_cuts {6.49 7.27}
set return_x 6.88

# devices on out and the second stage's input pair, above the mirror. The
# out strip is vdd MP10 out MP4 vdd; its gates sit 0.255 um from the out
# contact, which keeps out's diffusion short, and the vdd contacts stand
# off for the gates' pads. The input pair is nref MP11 stage2_source MP6
# decide; MP11's poly drops into the ring, MP6's pad sits on out's Metal1,
# and decide leaves downward onto the upper logic row's lowest track.
set stage_y     {8.17 8.47}
set out_cuts    {3.82 vdd 4.60 out 5.38 vdd}
set out_gates   {4.345 quench_b 4.855 run}
set input_cuts  {5.89 nref 6.57 stage2_source 7.25 decide}
set input_gates {6.23 6.91}
set stage_pad   7.87

# levels of the lines below the pair, on the lower logic row's tracks
set run_y   2.36
set vref_y  2.77
set sense_y 3.18

# lines above the devices on out, to risers in the logic rows: quench_b
# on Metal3 over run on Metal2, then stage2_source, then nref
set line_y {8.82 9.23 9.64}

# -----------------------------------------------------------------------------
# Logic rows
# -----------------------------------------------------------------------------
# Two rows at the right. The upper row holds the second stage's switch and
# load with MN14 and the first inverter, so that decide runs from MP6 on
# one short track. The lower row holds the tail gate switch, the output
# inverter and the quench inverter, and its tracks run on to the ports
# below the pair. The upper row's vss and the lower row's vdd are local
# straps tied to the block's rails at the row ends.

set upper {
    {.                        {c decide}}
    {.                        {g quench 0.13 0.3}}
    {.                        {c vss}}
    {.                        {g decide 0.13 0.15}}
    {{c vdd}                  -}
    {{g decide 0.13 0.6}      {g decide 0.13 0.15}}
    {{c fire_b}               {c fire_b}}
    {.                        .}
    {{c fire_raw}             {c fire_raw}}
    {{g fire_b 0.5 0.3}       {g fire_b 0.13 0.3}}
    {{c vdd}                  {c vss}}
    {{g run_b 0.13 0.5}       {g run_b 0.13 0.15}}
    {{c stage2_source}        {c decide}}
    {.                        {g nref 0.5 0.3}}
    {.                        {c vss}}
    {.                        {g nref 0.5 0.3}}
    {.                        {c nref}}
}
# the row's NMOS stand 0.31 um off the core's N-well
set upper_x 9.41

# Tracks, PMOS side first. decide is lowest, where MP6's decide strap ends.
set tracks_upper {
    {stage2_source fire_b}
    {run_b fire_raw}
    {nref quench}
    {decide}
}

set lower {
    {.                        {c vbn}}
    {.                        {g run 0.13 0.15}}
    {{c tail_gate}            {c tail_gate}}
    {{g run_b 0.13 0.15}      {g run_b 0.13 0.15}}
    {{c vbn}                  {c vss}}
    {.                        {g quench 0.13 0.15}}
    {{c vdd}                  -}
    {{g quench 0.13 0.3}      {g quench 0.13 0.15}}
    {{c quench_b}             {c quench_b}}
}
# the row clears the upper row's vss strap, which runs down at x = 9.14
set lower_x 9.53

# Tracks, PMOS side first; the lowest four are the ports' lines.
set tracks_lower {
    {quench_b}
    {quench}
    {run}
    {run_b}
    {fire_raw}
    {vbn}
}

# risers: net, slot, row and track or line level at each end
set risers {
    {quench_b      23 {line 0}     {L quench_b}}
    {run           25 {line 0}     {L run}}
    {quench        27 {L quench}   {U quench}}
    {fire_raw      29 {U fire_raw} {L fire_raw}}
    {run_b         31 {L run_b}    {U run_b}}
    {nref          34 {line 2}     {U nref}}
    {stage2_source 36 {line 1}     {U stage2_source}}
}

# ports: the tile's slot, and the track or line that carries the port
set ports {
    sense    {4  sense}
    vref     {6  vref}
    vbn      {8  vbn}
    run      {18 run}
    run_b    {20 run_b}
    quench   {26 quench}
    fire_raw {16 fire_raw}
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# contact across a band, its Metal1 from y1 to y2
proc cut {type x band net {y1 ""} {y2 ""}} {
    lassign $band bottom top
    set layer [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $layer [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    if {$y1 eq ""} {set y1 [expr {$bottom + 0.02}]}
    if {$y2 eq ""} {set y2 [expr {$top - 0.02}]}
    rect metal1 [expr {$x - 0.105}] $y1 [expr {$x + 0.105}] $y2 $net
}

# poly contact with a Metal1 landing of the least area
proc poly_cut {x y net {y1 ""} {y2 ""}} {
    square pc $x $y 0.08
    if {$y1 eq ""} {set y1 [expr {$y - 0.13}]}
    if {$y2 eq ""} {set y2 [expr {$y1 + 0.43}]}
    rect metal1 [expr {$x - 0.105}] $y1 [expr {$x + 0.105}] $y2 $net
}

# via1 and via2 with a Metal2 bar of the least area
proc via12 {x y net} {
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}] $net
    square via2 $x $y 0.1
}

proc hline {layer x1 x2 y net} {
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] $net
}

# Metal4 on a slot between two levels, at least 0.74 um long for its area
proc slot_riser {net k y1 y2} {
    set x [slot $k]
    set low  [expr {min($y1, $y2) - 0.15}]
    set high [expr {max(max($y1, $y2) + 0.15, $low + 0.74)}]
    rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high $net
    square via3 $x $y1 0.1
    square via3 $x $y2 0.1
}

# via1 and via2 under the tile's via3 on a supply strap
proc supply_pad {x y net} {
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    rect metal2 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
    rect metal3 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] $net
}

proc draw_core {} {
    global cuts gates out_x pair_y mirror_y well_y ring_y tail_y tail_cuts \
        tail_gates switch_x tail_bar return_y return_cuts return_x stage_y \
        out_cuts out_gates input_cuts input_gates stage_pad run_y vref_y \
        sense_y line_y height

    lassign $pair_y pair_bottom pair_top
    lassign $mirror_y mirror_bottom mirror_top
    lassign $tail_y tail_bottom tail_top
    lassign $stage_y stage_bottom stage_top
    set left  [expr {[lindex $cuts 0] - 0.15}]
    set right [expr {[lindex $cuts end] + 0.15}]

    # pair and mirror
    rect ndiff $left $pair_bottom $right $pair_top
    rect pdiff $left $mirror_bottom $right $mirror_top
    rect nwell 0.0 $well_y [expr {$right + 0.31}] [expr {$height + 0.39}]
    foreach x $cuts net {diode diode tail out tail diode diode} {
        cut n $x $pair_y $net
    }
    foreach x $cuts net {diode diode vdd out vdd diode diode} {
        cut p $x $mirror_y $net
    }

    # drains straight up: diode to the ring, out to the devices above
    set ring_top [expr {$ring_y + 0.13}]
    foreach k {0 1 5 6} {
        set x [lindex $cuts $k]
        rect metal1 [expr {$x - 0.105}] [expr {$pair_bottom + 0.02}] [expr {$x + 0.105}] $ring_top diode
        poly_cut $x $ring_y diode [expr {$ring_y - 0.13}] $ring_top
    }
    rect metal1 [expr {$out_x - 0.105}] [expr {$pair_bottom + 0.02}] [expr {$out_x + 0.105}] [expr {$stage_top - 0.02}] out

    # gates: dummies through both strips into the ring, A and B down
    set ring_bottom [expr {$ring_y - 0.15}]
    rect poly $left $ring_bottom $right [expr {$ring_y + 0.15}] diode
    foreach x $gates net {diode sense vref vref sense diode} {
        set x1 [expr {$x - 0.5}]
        set x2 [expr {$x + 0.5}]
        switch $net {
            diode {rect poly $x1 [expr {$pair_bottom - 0.18}] $x2 $ring_bottom diode}
            sense {rect poly $x1 [expr {$sense_y - 0.15}] $x2 [expr {$pair_top + 0.18}] sense}
            vref  {rect poly $x1 [expr {$vref_y - 0.15}] $x2 [expr {$pair_top + 0.18}] vref}
        }
        if {$net ne "diode"} {rect poly $x1 [expr {$mirror_bottom - 0.18}] $x2 $ring_bottom diode}
    }

    # vref: the B fingers' bar, its port line to the left
    set b1 [lindex $gates 2]
    set b2 [lindex $gates 3]
    rect poly [expr {$b1 - 0.5}] [expr {$vref_y - 0.15}] [expr {$b2 + 0.5}] [expr {$vref_y + 0.15}] vref
    poly_cut $out_x $vref_y vref [expr {$vref_y - 0.15}] [expr {$vref_y + 0.28}]
    via12 $out_x $vref_y vref
    hline metal3 [expr {[slot 6] - 0.15}] [expr {$out_x + 0.15}] $vref_y vref

    # sense: the A fingers and MN21, one Metal2 line to the port
    foreach x [list [lindex $gates 1] [lindex $gates 4]] {
        poly_cut $x $sense_y sense [expr {$sense_y - 0.225}] [expr {$sense_y + 0.225}]
        square via1 $x $sense_y 0.1
    }
    set x [expr {[slot 4] + 0.2}]
    hline metal2 [expr {$x - 0.15}] [expr {[lindex $gates 4] + 0.15}] $sense_y sense
    square via2 $x $sense_y 0.1
    hline metal3 [expr {[slot 4] - 0.15}] [expr {[slot 4] + 0.59}] $sense_y sense

    # mirror's vdd: one contact rises to the rail, the other joins it on Metal2
    set c2 [lindex $cuts 2]
    set c4 [lindex $cuts 4]
    set mid [expr {($mirror_bottom + $mirror_top) / 2}]
    rect metal1 [expr {$c2 - 0.105}] [expr {$mirror_bottom + 0.02}] [expr {$c2 + 0.105}] $height vdd
    square via1 $c2 $mid 0.1
    square via1 $c4 $mid 0.1
    hline metal2 [expr {$c2 - 0.15}] [expr {$c4 + 0.15}] $mid vdd

    # tail units and the tail switch
    rect ndiff [expr {[lindex $tail_cuts 0] - 0.15}] $tail_bottom [expr {[lindex $tail_cuts end-1] + 0.15}] $tail_top
    foreach {x net} $tail_cuts {
        switch $net {
            vss       {cut n $x $tail_y vss 0.0}
            tail_foot {cut n $x $tail_y tail_foot 0.47}
            tail      {cut n $x $tail_y tail [expr {$tail_bottom + 0.02}] [expr {$pair_bottom + 0.02}]}
        }
    }
    set foot [dict keys [dict filter $tail_cuts value tail_foot]]
    set tail [dict keys [dict filter $tail_cuts value tail]]
    rect metal1 [expr {[lindex $foot 0] - 0.105}] 0.47 [expr {[lindex $foot 1] + 0.105}] 0.68 tail_foot
    rect metal1 [expr {[lindex $tail 0] - 0.105}] 2.195 [expr {[lindex $tail 1] + 0.105}] 2.405 tail
    rect poly [expr {[lindex $tail_gates 0] - 0.5}] [expr {$tail_bar - 0.15}] \
        [expr {[lindex $tail_gates end] + 0.5}] [expr {$tail_bar + 0.15}] tail_gate
    foreach x $tail_gates {
        rect poly [expr {$x - 0.5}] [expr {$tail_bar - 0.15}] [expr {$x + 0.5}] [expr {$tail_top + 0.18}] tail_gate
    }
    set x [lindex $tail_gates end]
    square pc $x $tail_bar 0.08
    rect metal1 [expr {$x - 0.23}] [expr {$tail_bar - 0.13}] [expr {$x + 0.23}] [expr {$tail_bar + 0.15}] tail_gate
    square via1 $x $tail_bar 0.1

    # MN4's gate on run
    rect poly [expr {$switch_x - 0.065}] [expr {$tail_bottom - 0.18}] [expr {$switch_x + 0.065}] [expr {$run_y + 0.15}] run
    rect poly [expr {$switch_x - 0.15}] [expr {$run_y - 0.15}] [expr {$switch_x + 0.15}] [expr {$run_y + 0.15}] run
    poly_cut $switch_x $run_y run [expr {$run_y - 0.15}] [expr {$run_y + 0.28}]
    via12 $switch_x $run_y run

    # MN21: both ends on run, gate into the right A finger
    lassign $return_y return_bottom return_top
    rect ndiff [expr {[lindex $return_cuts 0] - 0.15}] $return_bottom [expr {[lindex $return_cuts 1] + 0.15}] $return_top
    foreach x $return_cuts {
        cut n $x $return_y run [expr {$return_bottom + 0.02}] [expr {$run_y + 0.15}]
        square via1 $x $run_y 0.1
        square via2 $x $run_y 0.1
    }
    hline metal2 [expr {[lindex $return_cuts 0] - 0.15}] [expr {[lindex $return_cuts 1] + 0.15}] $run_y run
    rect poly [expr {$return_x - 0.2}] [expr {$return_bottom - 0.18}] [expr {$return_x + 0.2}] [expr {$sense_y + 0.05}] sense

    # devices on out
    lassign $line_y y1 y2 y3
    rect pdiff [expr {[lindex $out_cuts 0] - 0.15}] $stage_bottom [expr {[lindex $out_cuts end-1] + 0.15}] $stage_top
    foreach {x net} $out_cuts {
        if {$net eq "vdd"} {
            cut p $x $stage_y vdd [expr {$stage_bottom + 0.02}] $height
        } else {
            cut p $x $stage_y $net
        }
    }
    foreach {x net} $out_gates {
        rect poly [expr {$x - 0.065}] [expr {$stage_bottom - 0.18}] [expr {$x + 0.065}] $y1 $net
        rect poly [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}] $net
        poly_cut $x $y1 $net [expr {$y1 - 0.15}] [expr {$y1 + 0.28}]
        square via1 $x $y1 0.1
    }

    # second stage's input pair: MP11 on the ring, MP6 on out. MP6's pad
    # steps 0.11 um left of its finger to clear the decide strap.
    rect pdiff [expr {[lindex $input_cuts 0] - 0.15}] $stage_bottom [expr {[lindex $input_cuts end-1] + 0.15}] $stage_top
    set decide_y [track_y U decide]
    foreach {x net} $input_cuts y [list $y3 $y2 $decide_y] {
        if {$net eq "decide"} {
            cut p $x $stage_y decide [expr {$y - 0.15}] [expr {$stage_top - 0.02}]
            via12 $x $y decide
        } else {
            cut p $x $stage_y $net [expr {$stage_bottom + 0.02}] [expr {$y + 0.15}]
            square via1 $x $y 0.1
        }
    }
    lassign $input_gates mp11 mp6
    set pad_x [expr {$mp6 - 0.11}]
    rect poly [expr {$mp11 - 0.15}] $ring_y [expr {$mp11 + 0.15}] [expr {$stage_top + 0.18}] diode
    rect poly [expr {$mp6 - 0.15}] [expr {$stage_pad - 0.15}] [expr {$mp6 + 0.15}] [expr {$stage_top + 0.18}] out
    rect poly [expr {$pad_x - 0.15}] [expr {$stage_pad - 0.15}] [expr {$pad_x + 0.15}] [expr {$stage_pad + 0.15}] out
    square pc $pad_x $stage_pad 0.08
    rect metal1 [expr {$out_x - 0.105}] [expr {$stage_pad - 0.105}] [expr {$pad_x + 0.13}] [expr {$stage_pad + 0.105}] out

    # lines above, each to its riser's slot; the Metal3 ones start with a
    # via stack whose Metal2 bar reaches back, clear of its neighbour's
    set riser_slot [dict create]
    foreach riser $::risers {dict set riser_slot [lindex $riser 0] [slot [lindex $riser 1]]}
    foreach {net x y layer} [list quench_b 4.345 $y1 metal3 run 4.855 $y1 metal2 \
            stage2_source 6.57 $y2 metal2 nref 5.89 $y3 metal3] {
        set end [dict get $riser_slot $net]
        if {$layer eq "metal3"} {
            rect metal2 [expr {$x - 0.595}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}] $net
            square via2 $x $y 0.1
            hline metal3 [expr {$x - 0.15}] [expr {$end + 0.15}] $y $net
        } else {
            hline metal2 [expr {$x - 0.15}] [expr {$end + 0.15}] $y $net
            square via2 $end $y 0.1
            hline metal3 [expr {$end - 0.37}] [expr {$end + 0.37}] $y $net
        }
    }
}

proc draw_comparator {} {
    global upper upper_x tracks_upper lower lower_x tracks_lower risers ports \
        width height line_y
    set ::shapes {}
    load comparator -force

    # logic rows: the upper one on a local vss strap, the lower one under a
    # local vdd strap; their tracks run on to the core, risers and ports
    set reach_upper [list decide 7.25]
    set reach_lower [list run 1.585 run 6.49 run 7.27]
    foreach riser $risers {
        set x [slot [lindex $riser 1]]
        foreach end [lrange $riser 2 end] {
            lassign $end row key
            if {$row eq "U"} {lappend reach_upper $key $x}
            if {$row eq "L"} {lappend reach_lower $key $x}
        }
    }
    dict for {net port} $ports {
        lassign $port k key
        if {$net in {sense vref}} continue
        lappend reach_lower $key [slot $k]
    }
    place_columns U $upper $upper_x
    place_columns L $lower $lower_x
    set upper_h [lindex [row_geometry 0.3 0.6 [llength $tracks_upper]] 4]
    set base [expr {$height - $upper_h}]
    draw_row U $upper_x $width $base 0 0.3 0.6 $tracks_upper $reach_upper
    draw_row L $lower_x $width 0.0 0 0.3 0.6 $tracks_lower $reach_lower
    set upper_end [expr {$::row_U(end) + 0.3}]
    draw_supplies U $upper_x $upper_end
    draw_supplies L $lower_x $width
    set ::rails [list vss 0.0 vdd $height]

    draw_core

    # block rails, the upper row's vss strap down at its left end and the
    # lower row's vdd strap up at the right edge
    rect metal1 0.0 -0.25 $width 0.25 vss
    rect psd 0.24 -0.15 [expr {$width - 0.24}] 0.15
    rect psc 0.31 -0.08 [expr {$width - 0.31}] 0.08
    rect metal1 0.0 [expr {$height - 0.25}] $width [expr {$height + 0.25}] vdd
    rect nsd 0.24 [expr {$height - 0.15}] [expr {$width - 0.24}] [expr {$height + 0.15}]
    rect nsc 0.31 [expr {$height - 0.08}] [expr {$width - 0.31}] [expr {$height + 0.08}]
    set well [expr {$::row_U(base) + $::row_U(p_center) - 0.3 - 0.31}]
    rect nwell 0.0 $well $width [expr {$height + 0.39}]
    # N-well between the core's and the lower row's, 0.7 um tall for its width
    rect nwell 9.0 $::well_y 10.2 [expr {$::well_y + 0.7}]
    rect metal1 9.14 0.0 9.33 [expr {$base + 0.25}] vss
    rect metal1 9.14 [expr {$base - 0.25}] $upper_x [expr {$base + 0.25}] vss
    rect metal1 18.1 $::row_L(h) 18.4 $height vdd

    # tail gate from the core's tail units to the switch's contact
    set x $::row_L(x,2)
    hline metal2 [expr {5.29 - 0.15}] [expr {$x + 0.15}] $::tail_bar tail_gate
    square via1 $x $::tail_bar 0.1
    rect metal1 [expr {$x - 0.105}] 0.45 [expr {$x + 0.105}] 0.8 tail_gate

    # risers
    foreach riser $risers {
        lassign $riser net k
        set ys {}
        foreach end [lrange $riser 2 end] {
            lassign $end row key
            if {$row eq "line"} {lappend ys [lindex $line_y $key]} else {lappend ys [track_y $row $key]}
        }
        slot_riser $net $k {*}$ys
    }

    # pads for the tile's supply straps
    foreach {net y} $::rails {
        foreach k [expr {$net eq "vss" ? {1 43} : {2 42}}] {supply_pad [slot $k] $y $net}
    }

    # Metal5 shield on vss over MN21, the tail units, the pair and the sense
    # line, with its own stack to the bottom rail on slot 0 so that it never
    # floats.
    set x [slot 0]
    foreach via {via1 via2 via3 via4} {square $via $x 0.0 0.1}
    rect metal2 0.0 -0.15 0.72 0.15 vss
    rect metal3 0.0 -0.15 0.72 0.15 vss
    rect metal4 [expr {$x - 0.1}] -0.25 [expr {$x + 0.1}] 0.49 vss
    rect metal5 0.0 -0.25 9.2 [lindex $::pair_y 1] vss

    # ports, in the schematic's order
    set ::port_list [list vdd 0.1 $height vss 0.1 0.0]
    pin_label vdd metal1 0.1 $height 1
    pin_label vss metal1 0.1 0.0 1
    dict for {net port} $ports {
        lassign $port k key
        set x [slot $k]
        switch $net {
            sense   {set y $::sense_y}
            vref    {set y $::vref_y}
            default {set y [track_y L $key]}
        }
        pin_label $net metal3 $x $y 1
        lappend ::port_list $net $x $y
    }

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
