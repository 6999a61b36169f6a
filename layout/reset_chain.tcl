# -----------------------------------------------------------------------------
# reset_chain.tcl : Magic layout of the reset chain
# -----------------------------------------------------------------------------

set output build/layout/reset_chain.gds

source [file join [file dirname [info script]] rows.tcl]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Two rows on a shared vdd rail. The lower row holds the reset switch, the
# reset gate, the spike buffer, the idle gate and both gate capacitors; the
# turned upper row holds the fire latch, the done_b inverter and the delay
# stages. The reset switch stands first so that its sense contact falls on
# slot 4 and sense needs no more Metal3 than its port.

set width 18.45

set row_lower [list \
    {.                        .} \
    [list {c sense}           .                        [slot 4]] \
    {{g reset_b 0.13 0.3}     .} \
    {{c vc}                   .                        0.56} \
    {.                        .} \
    {{c reset_b}              {c reset_b}} \
    {{g hold 0.3 0.5}         {g hold 0.13 0.3}} \
    {-                        {c vss}} \
    {{g q 0.3 0.5}            {g q 0.13 0.3}} \
    {{c vdd}                  {c reset_b}} \
    {.                        .} \
    {{c spike_b}              {c spike_b}} \
    {{g q 0.13 0.3}           {g q 0.13 0.15}} \
    {-                        -} \
    {-                        {g q 0.13 0.15}} \
    {{c vdd}                  {c vss}} \
    {{g spike_b 0.3 0.6}      {g spike_b 0.13 0.3}} \
    {{c spike}                {c spike}} \
    {.                        .} \
    {{c idle}                 {c idle}                 0.56} \
    {{g spike 0.13 0.3}       {g spike 0.13 0.15}} \
    {-                        -} \
    {-                        {g spike 0.13 0.15}} \
    {-                        {c vss}} \
    {{g q 0.13 0.3}           {g q 0.13 0.15}} \
    {{c vdd}                  -} \
    {.                        {g q 0.13 0.15}} \
    {.                        {c idle}}]

set row_upper [list \
    {.                        .} \
    [list {c q_b}             {c q_b}                  4.5] \
    {{g q 0.13 0.3}           {g q 0.13 0.15}} \
    {-                        -} \
    {-                        {g q 0.13 0.15}} \
    {-                        {c vss}} \
    {{g fire 0.13 0.3}        {g fire 0.13 0.15}} \
    {{c vdd}                  -} \
    {.                        {g fire 0.13 0.15}} \
    {.                        {c q_b}} \
    {.                        .} \
    {{c q}                    {c vss}} \
    {{g q_b 0.3 0.3}          {g q_b 0.13 0.15}} \
    {-                        {c q}} \
    {{g clear 0.3 0.3}        {g clear 0.13 0.15}} \
    {{c vdd}                  {c vss}} \
    {{g done_b 0.3 0.3}       {g done_b 0.13 0.15}} \
    {-                        {c clear}} \
    {{g fire 0.3 0.3}         {g fire 0.13 0.15}} \
    {{c clear}                {c vss}} \
    {.                        {g delay2 0.13 0.15}     0.35} \
    {{c vdd}                  -} \
    {{g delay2 0.13 0.3}      {g delay2 0.13 0.15}} \
    {{c done_b}               {c done_b}} \
    {.                        .} \
    {{c delay2}               {c delay2}} \
    {{g delay1 0.13 0.15}     {g delay1 0.13 0.15}} \
    {-                        {c vss}} \
    {{g delay1 2.5 0.15}      {g q 2.5 0.15}} \
    {{c vdd}                  -} \
    {{g q 0.13 0.15}          {g q 0.13 0.15}} \
    {{c delay1}               {c delay1}}]

# Least distances in the columns keep stacks of two nets on one track
# 0.21 um apart in Metal2 (vc after sense, idle after spike_b, delay2 after
# fire). The upper row starts at 4.5 um so that fire's last gate reaches
# slot 22 by itself.

# Tracks, PMOS side first. The long gates of the delay stages share a
# column, so delay1 and q lie two tracks apart. sense sits on the track
# next to the PMOS, away from reset_b, which couples onto it.
set tracks_lower {{sense vc spike_b idle delay2} hold {reset_b spike delay1} q}
set tracks_upper {{q_b done_b delay1} clear q {fire delay2}}

set risers [list \
    [list q      [slot 13] L U] \
    [list delay2 [slot 29] L U] \
    [list delay1 [slot 37] L U]]

set extra [list vc [slot 10] L hold [slot 28] L spike [slot 26] L idle [slot 24] L fire [slot 22] U]

# Gate capacitors at the right end of the lower row, drawn apart from the
# columns: each is one 1.25 um wide device standing across the band and the
# tracks, so that the rows keep their narrow bands. Each sits beside its
# gate's riser.
set cap_n_x 12.5
set cap_p_x [slot 37]
lappend extra delay2 $cap_n_x L delay1 $cap_p_x L

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# Supply pads for the tile's Metal4 straps, which drop their own via3.
proc supply_pad {x y net} {
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] $net
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] $net
}

# A MOS capacitor with its width upright: diffusion from bottom to bottom +
# 1.25, source and drain strapped to the rail at rail_y, and the gate led to
# a pad at pad_y outside the diffusion.
proc draw_capacitor {type x bottom pad_y rail_y gate supply} {
    set top [expr {$bottom + 1.25}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $diffusion [expr {$x - 0.84}] $bottom [expr {$x + 0.84}] $top
    set low [expr {min($bottom - 0.18, $pad_y - 0.15)}]
    set high [expr {max($top + 0.18, $pad_y + 0.15)}]
    rect poly [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high $gate
    square pc $x $pad_y 0.08
    stack $x $pad_y $gate
    foreach dx {-0.69 0.69} {
        set xc [expr {$x + $dx}]
        rect $cut [expr {$xc - 0.08}] [expr {$bottom + 0.07}] [expr {$xc + 0.08}] [expr {$top - 0.07}]
        if {$rail_y < $bottom} {
            rect metal1 [expr {$xc - 0.105}] $rail_y [expr {$xc + 0.105}] [expr {$top - 0.02}] $supply
        } else {
            rect metal1 [expr {$xc - 0.105}] [expr {$bottom + 0.02}] [expr {$xc + 0.105}] $rail_y $supply
        }
    }
}

set ::shapes {}
load reset_chain -force
set rows_height [draw_cell 0.0 $width [list \
    [list L $row_lower $tracks_lower {0.3 0.6} 0] \
    [list U $row_upper $tracks_upper {0.16 0.3} 1]] $risers $extra]

# capacitors
# The NMOS one rests on the band's lower edge with its pad above; the PMOS
# one hangs from the band's upper edge in its own patch of N-well, with its
# pad below.
set n_bottom [expr {[band_y L N] - 0.15}]
set p_top [expr {[band_y L P] + 0.3}]
draw_capacitor n $cap_n_x $n_bottom [track_y L delay2] 0 delay2 vss
draw_capacitor p $cap_p_x [expr {$p_top - 1.25}] [track_y L delay1] $row_L(h) delay1 vdd
rect nwell [expr {$cap_p_x - 1.15}] [expr {$p_top - 1.25 - 0.31}] [expr {$cap_p_x + 1.15}] $p_top

# top vdd rail and rail straps
# Two rows that share their vdd rail end on vss at both edges, so a plain
# vdd rail runs above the upper one, 0.72 um up for the 0.22 um spacing of
# wide Metal1 (M1.e). Metal2 straps join the two vdd rails and
# the two vss rails where the rows have no stacks; the substrate must not be
# the only path between the vss rails.
set vss_top $rows_height
set height [expr {$rows_height + 0.72}]
rect metal1 0 [expr {$height - 0.25}] $width [expr {$height + 0.25}] vdd

# A vss strap runs into the Metal2 of the supply pads instead of having
# vias of its own, which would crowd the pads' via1.
proc rail_strap {x y1 y2 net {vias 1}} {
    if {$vias} {foreach y [list $y1 $y2] {square via1 $x $y 0.1}}
    rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}] $net
}
foreach x {2.1 16.6} {rail_strap $x $row_L(h) $height vdd}
foreach x {0.35 18.1} {rail_strap $x 0 $vss_top vss 0}

# supply pads
foreach y [list 0 $vss_top] {
    foreach i {1 43} {supply_pad [slot $i] $y vss}
}
foreach y [list $row_L(h) $height] {
    foreach i {2 42} {supply_pad [slot $i] $y vdd}
}

check_spacing reset_chain $::shapes

# labels
set ports {vc 10 sense 4 fire 22 hold 28 spike 26 idle 24}
foreach name {L U} {
    upvar #0 row_$name r
    foreach {key u} $r(tracks) {
        set net [lindex [split $key :] 0]
        if {![info exists r(span,$key)] || [dict exists $ports $net]} continue
        pin_label $net metal3 [expr {[lindex $r(span,$key) 0] + 0.03}] [track_y $name $key]
    }
}
set port_x(vdd) 0.1
set port_y(vdd) $height
set port_x(vss) 0.1
set port_y(vss) 0
pin_label vdd metal1 $port_x(vdd) $port_y(vdd) 1
pin_label vss metal1 $port_x(vss) $port_y(vss) 1
set port_rows {vc L sense L fire U hold L spike L idle L}
foreach {net i} $ports {
    set port_x($net) [slot $i]
    set port_y($net) [track_y [dict get $port_rows $net] $net]
    pin_label $net metal3 $port_x($net) $port_y($net) 1
}

file mkdir [file dirname $output]
select top cell
puts "block reset_chain $width [fmt $height]"
foreach {net y} [list vss 0 vdd $row_L(h) vss $vss_top vdd $height] {puts "rail $net [fmt $y]"}
foreach net {vdd vss vc sense fire hold spike idle} {
    puts "port $net [fmt $port_x($net)] [fmt $port_y($net)]"
}
gds write $output
quit -noprompt
