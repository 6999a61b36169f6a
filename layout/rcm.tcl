# -----------------------------------------------------------------------------
# rcm.tcl : Magic layout of the counter memory
# -----------------------------------------------------------------------------

set output build/layout/rcm.gds

source [file join [file dirname [info script]] rows.tcl]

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
