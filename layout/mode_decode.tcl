# -----------------------------------------------------------------------------
# mode_decode.tcl : Magic layout of the mode decode
# -----------------------------------------------------------------------------

set output build/layout/mode_decode.gds

source [file join [file dirname [info script]] rows.tcl]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Three rows, from the bottom: the run latch with the change gates, the hold
# timer (turned, so it shares both rails), and the request gates with the
# mutex. The two capacitors of the settling delay straddle the hold row's
# rails at its right end, where the other rows leave their bands clear.

set width 18.45

# The NMOS are 0.15 um wide, but a 0.15 um band puts their contacts' Metal1
# 0.175 um from the rail.
array set bands {
    latch {0.16 0.3}
    hold  {0.16 0.3}
    mutex {0.16 0.3}
}

# set_b, run, run_b, reset_b, clear_hold, request_b, set_hold and change.
# The two run gates stand 0.32 um from their vdd contacts, so that their
# pads on the first track keep 0.18 um from the contacts' Metal1.
set latch_row {
    {{c vdd}                  {c vss}}
    {{g request 0.13 0.3}     {g request 0.13 0.15}}
    {{c set_b}                -}
    {{g grant 0.13 0.3}       {g grant 0.13 0.15}}
    {{c vdd}                  {c set_b}}
    {-                        .}
    {-                        {c run}}
    {{g set_b 0.5 0.15}       {g set_b 0.13 0.15}}
    {{c run}                  -}
    {{g run_b 0.5 0.15}       {g run_b 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g run 0.13 0.3}         {g run 0.13 0.15}        0.32}
    {{c run_b}                -}
    {{g reset_b 0.13 0.3}     {g reset_b 0.13 0.15}}
    {{c vdd}                  {c run_b}}
    {-                        .}
    {-                        {c reset_b}}
    {{g grant 0.13 0.3}       {g grant 0.13 0.15}}
    {{c reset_b}              -}
    {{g request_b 0.13 0.3}   {g request_b 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g run 0.13 0.3}         {g run 0.13 0.15}        0.32}
    {{c clear_hold}           -}
    {{g request_b 0.13 0.3}   {g request_b 0.13 0.15}}
    {{c vdd}                  {c clear_hold}}
    {.                        .}
    {{c request_b}            {c request_b}}
    {{g request 0.13 0.3}     {g request 0.13 0.15}}
    {-                        {g request 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g run_b 0.13 0.3}       {g run_b 0.13 0.15}}
    {{c set_hold}             -}
    {{g request 0.13 0.3}     {g request 0.13 0.15}}
    {{c vdd}                  {c set_hold}}
    {-                        .}
    {-                        {c change}}
    {{g set_hold 0.5 0.15}    {g set_hold 0.13 0.15}}
    {{c change}               -}
    {{g clear_hold 0.5 0.15}  {g clear_hold 0.13 0.15}}
    {{c vdd}                  {c vss}}
}

# hold_now, busy, the settling delay and hold. The hold NAND's settled gate
# stands 0.375 um from its vss contact for the same reason on the last track.
set hold_row {
    {{c hold_now}             {c vss}}
    {{g run 0.13 0.3}         {g run 0.13 0.15}}
    {-                        {g run 0.13 0.15}}
    {-                        {c hold_now}}
    {-                        {g gr 0.13 0.15}}
    {{g gr 0.13 0.3}          {g gr 0.13 0.15}}
    {{c vdd}                  {c vss}}
    {{g hold_now 0.13 0.15}   {g hold_now 0.13 0.15}}
    {{g hold_now 0.13 0.15}   -}
    {{c busy}                 {c busy}}
    {.                        .}
    {{c settle1}              {c settle1}}
    {{g busy 0.13 0.15}       {g busy 0.13 0.15}}
    {{c vdd}                  -}
    {{g settle1 4.0 0.15}     {g busy 4.0 0.15}}
    {-                        {c vss}}
    {{g settle1 0.13 0.15}    {g settle1 0.13 0.15}}
    {{c settled}              {c settled}}
    {.                        .}
    {{c vdd}                  {c vss}}
    {{g settled 0.13 0.3}     {g settled 0.13 0.3}     0.375}
    {{c hold}                 -}
    {{g busy 0.13 0.3}        {g busy 0.13 0.3}}
    {{c vdd}                  {c hold}}
}

# gr_b, request, and the mutex: grant, side1, side2 and fire. The mutex
# starts at 5.285 um, which puts fire_raw's gate beside its slot and keeps
# change clear of fire's line from slot 22; the vdd contact after idle
# stands 0.32 um from idle's pad on the first track.
set mutex_row {
    {{c gr_b}                 {c gr_b}}
    {{g gr 0.13 0.3}          {g gr 0.13 0.15}}
    {{c vdd}                  -}
    {-                        {g gr 0.13 0.15}}
    {-                        {c vss}}
    {{g gr_b 0.3 0.3}         {g gr_b 0.13 0.15}}
    {-                        {c request}}
    {{g power_down 0.3 0.3}   {g power_down 0.13 0.15}}
    {{c request}              {c vss}}
    {.                        .}
    {{c grant}                {c grant}                2.485}
    {{g side2 0.3 0.3}        {g side2 0.13 0.15}}
    {{c side1}                {c vss}}
    {{g side2 0.13 0.3}       {g side2 0.13 0.15}}
    {{c vdd}                  -}
    {{g fire_raw 0.13 0.3}    {g fire_raw 0.13 0.15}}
    {{c side1}                {c side1}}
    {.                        .}
    {{c vdd}                  {c side2}}
    {{g change 0.13 0.3}      {g change 0.13 0.15}}
    {{c side2}                -}
    {{g idle 0.13 0.3}        {g idle 0.13 0.15}}
    {{c vdd}                  -                        0.32}
    {{g side1 0.13 0.3}       {g side1 0.13 0.15}}
    {{c side2}                {c vss}}
    {{g side1 0.3 0.3}        {g side1 0.13 0.15}}
    {{c fire}                 {c fire}}
}

# Tracks, PMOS side first. side1 and side2 take the middle two tracks of the
# mutex row over the same length. side2, which has one contact more, runs
# beside the top track's shorter lines, so that both sides carry about the
# same wiring capacitance.
set tracks_latch {{run set_hold} request {grant clear_hold} run_b request_b {set_b reset_b change}}
set tracks_hold  {{run settle1} {hold_now hold} busy {gr settled}}
set tracks_mutex {{grant idle} {gr_b side2} {gr request side1} {power_down fire_raw change fire}}

# Metal4 risers. The supplies' straps (slots 1, 2, 42, 43) and the pixel's
# lines (even slots 4 to 28) belong to the tile.
set risers [list \
    [list gr      [slot 0]  hold mutex] \
    [list request [slot 3]  latch mutex] \
    [list run     [slot 5]  latch hold] \
    [list grant   [slot 9]  latch mutex] \
    [list change  [slot 19] latch mutex]]

# capacitor column, clear of the latch row's last device
set capacitor_x 15.6

# signal ports in the schematic's order: slot and row
set port_table {
    gr          12  hold
    power_down  14  mutex
    fire_raw    16  mutex
    idle        24  mutex
    fire        22  mutex
    run         18  latch
    run_b       20  latch
    hold        28  hold
}

set extra [list settle1 $capacitor_x hold settled $capacitor_x hold]
foreach {net i name} $port_table {lappend extra $net [slot $i] $name}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# MP31 and MN36 are 1.25 um wide, more than a band, so each is drawn across a
# shared rail with the tap strip cut away under it. The gate runs into the
# hold row to its track; both sides of the channel go to the rail.

# Tap strip cut. Erasing the tap's contact takes its diffusion and the
# rail's Metal1 with it, so the tap ends are drawn again 0.15 um past their
# contacts, and the rail across.
proc cut_tap {type x1 x2 rail_y supply} {
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    box values [fmt $x1] [fmt [expr {$rail_y - 0.3}]] [fmt $x2] [fmt [expr {$rail_y + 0.3}]]
    erase [expr {$type eq "p" ? "nsc" : "psc"}]
    erase $tap
    rect $tap $x1 [expr {$rail_y - 0.15}] [expr {$x1 + 0.15}] [expr {$rail_y + 0.15}]
    rect $tap [expr {$x2 - 0.15}] [expr {$rail_y - 0.15}] $x2 [expr {$rail_y + 0.15}]
    rect metal1 $x1 [expr {$rail_y - 0.25}] $x2 [expr {$rail_y + 0.25}] $supply
}

proc draw_capacitor {type x rail_y track_y net supply} {
    set diffusion [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set cut [expr {$type eq "p" ? "pdc" : "ndc"}]
    set dir [expr {$track_y > $rail_y ? 1 : -1}]
    cut_tap $type [expr {$x - 1.35}] [expr {$x + 1.35}] $rail_y $supply
    rect $diffusion [expr {$x - 0.84}] [expr {$rail_y - 0.625}] [expr {$x + 0.84}] [expr {$rail_y + 0.625}]
    foreach side {-1 1} {
        set cx [expr {$x + $side * 0.69}]
        rect $cut [expr {$cx - 0.08}] [expr {$rail_y - 0.555}] [expr {$cx + 0.08}] [expr {$rail_y + 0.555}]
        rect metal1 [expr {$cx - 0.105}] [expr {$rail_y - 0.605}] [expr {$cx + 0.105}] [expr {$rail_y + 0.605}] $supply
    }
    rect poly [expr {$x - 0.5}] [expr {$rail_y - $dir * 0.805}] [expr {$x + 0.5}] [expr {$track_y + $dir * 0.15}] $net
    square pc $x $track_y 0.08
    stack $x $track_y $net
}

# Via1 and Via2 on a rail for the tile's strap, whose via3 lands on the pad
proc supply_pad {x y net} {
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $net
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $net
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

# The first contacts stand in from the left edge so that the N-well, which
# stops at the edge, encloses their P diffusion by 0.31 um.
set edge 0.21

set shapes {}
load mode_decode -force
set height [draw_cell $edge $width [list \
    [list latch $latch_row $tracks_latch $bands(latch) 0] \
    [list hold  $hold_row  $tracks_hold  $bands(hold)  1] \
    [list mutex $mutex_row $tracks_mutex $bands(mutex) 0]] $risers $extra]
set vdd_y $row_latch(h)
set vss_y [expr {$row_latch(h) + $row_hold(h)}]

draw_capacitor p $capacitor_x $vdd_y [track_y hold settle1] settle1 vdd
draw_capacitor n $capacitor_x $vss_y [track_y hold settled] settled vss

# The hold NAND's 0.3 um NMOS reach 0.26 um from the tap strip in the hold
# row's narrow band, under the 0.3 um that p+ must keep from an NMOS gate.
cut_tap n [expr {$row_hold(x,19) - 0.15}] [expr {$row_hold(x,23) + 0.15}] $vss_y vss

# supplies
foreach y [list 0 $vss_y] {
    foreach i {1 43} {supply_pad [slot $i] $y vss}
}
foreach y [list $vdd_y $height] {
    foreach i {2 42} {supply_pad [slot $i] $y vdd}
}

# The inner rails join the edge rails here as well, so that the block
# checks alone; the tile's straps join them again.
foreach {net i low high} [list vss 39 0 $vss_y vdd 40 $vdd_y $height] {
    set x [slot $i]
    foreach y [list $low $high] {
        supply_pad $x $y $net
        square via3 $x $y 0.1
    }
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}] $net
}

# labels
label_tracks {latch hold mutex}
pin_label vdd metal1 0.1 $height 1
pin_label vss metal1 0.1 0 1
set ports {}
foreach {net i name} $port_table {
    set x [slot $i]
    set y [track_y $name $net]
    pin_label $net metal3 $x $y 1
    lappend ports $net $x $y
}

check_spacing mode_decode $shapes

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

file mkdir [file dirname $output]
select top cell
puts [format "block mode_decode %.3f %.3f" $width $height]
foreach {net y} [list vss 0 vdd $vdd_y vss $vss_y vdd $height] {puts [format "rail %s %.3f" $net $y]}
puts [format "port vdd %.3f %.3f" 0.1 $height]
puts [format "port vss %.3f %.3f" 0.1 0]
foreach {net x y} $ports {puts [format "port %s %.3f %.3f" $net $x $y]}
gds write $output
quit -noprompt
