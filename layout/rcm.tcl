# -----------------------------------------------------------------------------
# rcm.tcl : Magic layout of the counter memory
# -----------------------------------------------------------------------------

set output build/layout/rcm.gds

# Every cell has the same four rows, from the top: PMOS, NMOS, vss rail,
# NMOS, PMOS. Gate contacts face the channel between a PMOS and an NMOS row,
# where each net has one Metal3 track. Pins reach their track by straight
# stubs, on Metal2 from PMOS rows and on Metal1 from NMOS rows, and nets
# cross between channels on Metal4 risers. Source and drain stubs sit
# 0.17 um outside the diffusion to keep their spacing from the gate's stub.

# -----------------------------------------------------------------------------
# Heights (um)
# -----------------------------------------------------------------------------

set rail(vdd_top)    16.75
set rail(vss)         0.0
set rail(vdd_bottom) -9.55

# gate contact height and channel side of each row
set row(p1) {15.15 down vdd_top}
set row(n1) {1.6 up vss}
set row(n2) {-1.6 down vss}
set row(p2) {-7.95 up vdd_bottom}

proc track_of {tracks net channel} {
    foreach {name c k reach} $tracks {
        if {$name eq $net && $c == $channel} {return [track_y $channel $k]}
    }
    error "no track for $net"
}

# Lines across the cells are 1.2 um apart and 1.2 um from the local tracks,
# because their coupling at the 0.45 um track pitch doubled their load.
set track(1) {2.45 3.65 4.85 6.05 7.25 7.7 8.15 8.6 9.05 9.5 10.7 11.9 13.1 14.3}
set track(2) {-2.45 -3.65 -4.1 -4.55 -5.0 -5.45 -5.9 -7.1}

proc track_y {channel k} {lindex $::track($channel) $k}

# channel 1 tracks, bottom up, and channel 2, top down
set lines1 {hold 0 read_en 1 write_en 2 phase_w 3 phase_w_b 10 hold_b 11 write_en_b 12 read_en_b 13}
set lines2 {phase_a 0 phase_a_b 7}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc snap {x} {expr {round($x / 0.005) * 0.005}}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [snap [expr {min($x1, $x2)}]]] [format %.3f [snap [expr {min($y1, $y2)}]]] \
        [format %.3f [snap [expr {max($x1, $x2)}]]] [format %.3f [snap [expr {max($y1, $y2)}]]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# lines 0.2 um wide, ending 0.15 um past the end points
proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc hline {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc pin_label {text layer x y {port 0}} {
    box values [format %.3f [snap $x]] [format %.3f [snap $y]] [format %.3f [snap $x]] [format %.3f [snap $y]]
    label $text c $layer
    if {$port} {port make}
}

proc where {label} {
    findlabel $label
    lrange [box values] 0 1
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
# A row lists {gap name type w l left gate right}: the gap from the previous
# diffusion, then the nets on the left and right diffusion and the gate.
# Gaps are 0.25 um where the facing nets are shared or both are supplies,
# 0.35 um beside one via and 0.55 um between two vias.

proc channel_of {rowname} {expr {$rowname in {p1 n1} ? 1 : 2}}

proc draw_row {name devices} {
    global row rail pins right tracked
    lassign $row($name) yg side supply
    set s [expr {$side eq "up" ? 1 : -1}]
    set x 1.0
    set previous {}
    foreach device $devices {
        lassign $device gap id type w l left gate rightnet
        set x [expr {$x + $gap}]
        set well [expr {$type eq "pmos" ? 0.31 : 0.0}]
        box values [format %.3f [expr {$x - $well}]] 0 [format %.3f [expr {$x - $well}]] 0
        magic::gencell sg13g2::sg13_lv_$type $id w $w l $l nf 1 guard 0 \
            topc [expr {$s > 0}] botc [expr {$s < 0}] viasrc 0 viadrn 0 viagate 0
        lassign [where $id/D] xd yd
        lassign [where $id/G] xg ygate
        select cell $id
        set dx [snap [expr {$x + 0.15 - $xd}]]
        set dy [snap [expr {$yg - $ygate}]]
        if {$dx > 0} {move e [format %.3f $dx]} elseif {$dx < 0} {move w [format %.3f [expr {-$dx}]]}
        if {$dy > 0} {move n [format %.3f $dy]} elseif {$dy < 0} {move s [format %.3f [expr {-$dy}]]}
        select clear
        lassign [where $id/D] xd yd
        lassign [where $id/S] xs ys
        lassign [where $id/G] xg ygate

        # gate stub into the channel, or a bar to the previous gate across
        # a stack's inner node
        set shared [expr {$previous ne "" && [lindex $previous 3] eq $gate && [lindex $previous 0] eq $left
                          && "$left,[channel_of $name]" ni $tracked && $left ni {vdd vss}}]
        if {$shared} {
            rect metal1 [expr {[lindex $previous 4] - 0.13}] [expr {$yg - 0.08}] [expr {$xg + 0.13}] [expr {$yg + 0.08}]
        } else {
            lappend pins [list $gate $xg [expr {$yg + $s * 0.45}] $name]
            rect metal1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$yg + $s * 0.6}]
        }

        # left diffusion, shared with the previous device or on its own
        if {$previous ne "" && [lindex $previous 0] eq $left && $left ni {vdd vss}} {
            lassign $previous net xp yp
            # each half at its own contact height, joined in the gap
            set xj [snap [expr {($xp + $xd) / 2}]]
            rect metal1 [expr {$xp - 0.13}] [expr {$yp - 0.08}] [expr {$xj + 0.1}] [expr {$yp + 0.08}]
            rect metal1 [expr {$xj - 0.1}] [expr {$yd - 0.08}] [expr {$xd + 0.13}] [expr {$yd + 0.08}]
            rect metal1 [expr {$xj - 0.1}] [expr {min($yp, $yd) - 0.08}] [expr {$xj + 0.1}] [expr {max($yp, $yd) + 0.08}]
            if {"$left,[channel_of $name]" in $tracked} {
                set xm [snap [expr {($xp + $xd) / 2}]]
                set ym [expr {($yp + $yd) / 2}]
                rect metal1 [expr {$xm - 0.15}] [expr {$ym - $s * 0.2}] [expr {$xm + 0.15}] [expr {$ym + $s * 0.08}]
                lappend pins [list $left $xm [expr {$ym - $s * 0.05}] $name]
            }
        } else {
            sd_pin $left $xd $yd -1 $s $name $supply
        }
        set previous [list $rightnet $xs $ys $gate $xg]
        set x [expr {$xs + 0.15}]
        set right [expr {max($right, $x)}]

        # right diffusion, unless the next device shares it
        set next [lindex $devices [expr {[lsearch -exact $devices $device] + 1}]]
        if {$next eq "" || [lindex $next 5] ne $rightnet || $rightnet in {vdd vss}} {
            sd_pin $rightnet $xs $ys 1 $s $name $supply
        }
    }
}

# A supply pin runs on Metal1 to its rail; any other takes a via just
# outside the diffusion.
proc sd_pin {net x y out s name supply} {
    global rail pins
    if {$net in {vdd vss}} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail($supply)
        return
    }
    set xv [expr {$x + $out * 0.17}]
    rect metal1 [expr {min($xv - 0.15, $x - 0.13)}] [expr {$y - $s * 0.2}] \
        [expr {max($xv + 0.15, $x + 0.13)}] [expr {$y + $s * 0.08}]
    lappend pins [list $net $xv [expr {$y - $s * 0.05}] $name]
}

# -----------------------------------------------------------------------------
# Tracks, risers, rails, wells and taps
# -----------------------------------------------------------------------------
# tracks: {net channel k reach}, reach one of - left right both
# risers: {net x ?channels?}, Metal4 joining the net's tracks in both channels,
# or a Via3 alone on the one channel listed

proc draw_wiring {cell tracks risers width} {
    global pins rail row
    foreach entry $tracks {
        lassign $entry net channel k reach
        set y [track_y $channel $k]
        set at($net,$channel) $y
        set xs($net,$channel) {}
        set ends($net,$channel) $reach
    }
    foreach pin $pins {
        lassign $pin net x y rowname
        set channel [channel_of $rowname]
        if {![info exists at($net,$channel)]} {error "$cell: no track for $net in channel $channel"}
        set yt $at($net,$channel)
        set dir [expr {$y > $yt ? 1 : -1}]
        if {[string match p* $rowname]} {
            set y1 $y
        } else {
            set y1 [expr {$yt + $dir * 0.45}]
            vline metal1 $x $y $y1
            rect metal1 [expr {$x - 0.11}] [expr {$y1 - 0.15}] [expr {$x + 0.11}] [expr {$y1 + 0.15}]
        }
        via via1 $x $y1
        # Metal2 stubs are at least 0.75 um long, for the minimum area
        vline metal2 $x [expr {$dir * max($dir * $y1, $dir * $yt + 0.45)}] $yt
        set close 0
        foreach other $xs($net,$channel) {
            if {abs($other - $x) < 0.42} {set close $other}
        }
        if {$close != 0} {
            rect metal2 $close [expr {$yt - 0.15}] $x [expr {$yt + 0.15}]
        } else {
            via via2 $x $yt
        }
        lappend xs($net,$channel) $x
        lappend stubs [list $net $x [expr {min($y1, $yt)}] [expr {max($y1, $yt)}]]
    }
    # Metal2 stubs of two nets that come too close are reported here, ahead
    # of DRC, because device moves and track orders are chosen by hand.
    foreach a $stubs {
        foreach b $stubs {
            lassign $a na xa ya1 ya2
            lassign $b nb xb yb1 yb2
            if {$na ne $nb && $xa <= $xb && $xb - $xa < 0.41 && $ya1 < $yb2 + 0.51 && $yb1 < $ya2 + 0.51} {
                puts "stub clash in $cell: $na at x = $xa, $nb at x = $xb"
            }
        }
    }
    foreach riser $risers {
        lassign $riser net x channels
        if {$channels eq ""} {set channels {1 2}}
        if {[llength $channels] == 2} {vline metal4 $x $at($net,1) $at($net,2)}
        foreach channel $channels {
            via via3 $x $at($net,$channel)
            lappend xs($net,$channel) $x
        }
    }
    foreach key [array names at] {
        set y $at($key)
        if {$xs($key) eq ""} {
            if {$ends($key) eq "-"} continue
            set xs($key) [list 0.0 $width]
        }
        set x1 [tcl::mathfunc::min {*}$xs($key)]
        set x2 [tcl::mathfunc::max {*}$xs($key)]
        set x1 [expr {$ends($key) in {left both} ? 0.0 : $x1 - 0.15}]
        set x2 [expr {$ends($key) in {right both} ? $width : max($x2 + 0.15, $x1 + 0.75)}]
        rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        set ::track_x1($cell,$key) $x1
        pin_label [lindex [split $key ,] 0] metal3 [expr {$x1 + 0.1}] $y
    }

    foreach name [array names rail] {
        rect metal1 0 [expr {$rail($name) - 0.2}] $width [expr {$rail($name) + 0.2}]
    }
    rect nwell 0 [expr {[lindex $row(p1) 0] - 0.09}] $width [expr {$rail(vdd_top) + 0.6}]
    rect nwell 0 [expr {$rail(vdd_bottom) - 0.6}] $width [expr {[lindex $row(p2) 0] + 0.09}]
    foreach {name diff cont} {vdd_top nsubdiff nsubdiffcont vss psubdiff psubdiffcont
                              vdd_bottom nsubdiff nsubdiffcont} {
        set y $rail($name)
        rect $diff 0.25 [expr {$y - 0.25}] 0.75 [expr {$y + 0.25}]
        rect $cont 0.42 [expr {$y - 0.08}] 0.58 [expr {$y + 0.08}]
    }
}

proc draw_cell {cell rows tracks risers} {
    global pins right width tracked
    load $cell -force
    set pins {}
    set tracked [lmap entry $tracks {join [lrange $entry 0 1] ,}]
    set right 0.0
    foreach {name devices} $rows {draw_row $name $devices}
    set width($cell) [snap [expr {$right + 0.5}]]
    draw_wiring $cell $tracks $risers $width($cell)
}

# -----------------------------------------------------------------------------
# Slice
# -----------------------------------------------------------------------------

set slice_tracks {
    fb 1 4 -   b 1 5 -   s 1 6 -   bit 1 7 -   q 1 8 -   bn 1 9 -
    s 2 2 -   a 2 3 -   an 2 4 -   q 2 6 -
    cin 2 1 left   cout 2 1 right   cin_b 2 5 left   cout_b 2 5 right
}
foreach {net k} $lines1 {lappend slice_tracks $net 1 $k both}
foreach {net k} $lines2 {lappend slice_tracks $net 2 $k both}

draw_cell rcm_slice {
    p1 {
        {0.15 MPws          pmos 0.3  0.3  s           phase_w_b   b}
        {0.25 MPwr          pmos 0.15 0.13 b           write_en_b  bit}
        {0.25 MPrd          pmos 0.15 0.13 bit         read_en_b   q}
        {0.25 MPrbuf        pmos 0.3  0.5  q           bn          vdd}
        {0.25 MPfwd         pmos 0.15 1.0  vdd         b           bn}
        {0.55 MPhold        pmos 0.15 0.13 b           hold_b      fb}
        {0.25 MPfbk         pmos 0.15 1.0  fb          bn          vdd}
    }
    n1 {
        {0    MNwsa         nmos 0.3  0.13 s           phase_w     ws}
        {0.25 MNwsb         nmos 0.3  0.13 ws          phase_w     b}
        {0.25 MNwrb         nmos 0.15 0.13 b           write_en    wr}
        {0.25 MNwra         nmos 0.15 0.13 wr          write_en    bit}
        {0.25 MNrdb         nmos 0.3  0.13 bit         read_en     rd}
        {0.25 MNrda         nmos 0.3  0.13 rd          read_en     q}
        {0.25 MNrbufa       nmos 0.3  0.13 q           bn          xrbuf}
        {0.25 MNrbufb       nmos 0.3  0.13 xrbuf       bn          vss}
        {0.25 MNfwdb        nmos 0.15 0.13 vss         b           xfwd}
        {0.25 MNfwda        nmos 0.15 0.13 xfwd        b           bn}
        {0.55 MNhold        nmos 0.15 0.13 b           hold        fb}
        {0.25 MNfbka        nmos 0.15 0.13 fb          bn          xfbk}
        {0.25 MNfbkb        nmos 0.15 0.13 xfbk        bn          vss}
    }
    n2 {
        {0    MNa           nmos 0.15 0.13 q           phase_a     a}
        {0.55 MNana         nmos 0.15 0.13 an          a           xan}
        {0.25 MNanb         nmos 0.15 0.13 xan         a           vss}
        {0.25 MNsum2c       nmos 0.3  0.13 vss         cin_b       zs2}
        {0.25 MNsum2e       nmos 0.3  0.13 zs2         an          ys2}
        {0.25 MNsum2d       nmos 0.3  0.13 ys2         an          s}
        {0.25 MNsum1d       nmos 0.3  0.13 s           a           ys1}
        {0.25 MNsum1e       nmos 0.3  0.13 ys1         a           zs1}
        {0.25 MNsum1c       nmos 0.3  0.13 zs1         cin         vss}
        {0.25 MNcarryb      nmos 0.15 0.13 vss         cin         xc}
        {0.25 MNcarrya      nmos 0.15 0.13 xc          a           cout_b}
        {0.35 MNcoutb       nmos 0.15 0.13 vss         cout_b      xcout}
        {0.25 MNcouta       nmos 0.15 0.13 xcout       cout_b      cout}
    }
    p2 {
        {1.1  MPa           pmos 0.15 0.13 q           phase_a_b   a}
        {0.35 MPan          pmos 0.15 0.5  vdd         a           an}
        {0.35 MPsum1c       pmos 0.3  0.13 vdd         cin_b       xs1}
        {0.45 MPsum1d       pmos 0.3  0.13 xs1         a           s}
        {0.25 MPsum2d       pmos 0.3  0.13 s           an          xs2}
        {0.25 MPsum2c       pmos 0.3  0.13 xs2         cin         vdd}
        {0.25 MPcarryb      pmos 0.15 0.5  vdd         cin         cout_b}
        {0.25 MPcarrya      pmos 0.15 0.5  cout_b      a           vdd}
        {0.25 MPcouta       pmos 0.15 0.13 vdd         cout_b      xcp}
        {0.25 MPcoutb       pmos 0.15 0.13 xcp         cout_b      cout}
    }
} [lmap {a b c d} $slice_tracks {list $a $b $c $d}] {{q 1.3} {s 7.4} {bit 3.3 1}}
set slice_bit_x 3.3

# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------

set driver_tracks {
    spike 1 4 -   xa 1 5 -   xw 1 6 -
    spike 2 1 left   read 2 2 left   write_en_b 2 2 -   read_en_b 2 3 -   spike_b 2 3 -
    write_en 2 4 -   write 2 5 left   xw 2 5 -   read_en 2 6 -   xa 2 6 -
}
foreach {net k} $lines1 {lappend driver_tracks $net 1 $k right}
foreach {net k} $lines2 {lappend driver_tracks $net 2 $k right}

draw_cell rcm_driver {
    p1 {
        {1.05 MPxab         pmos 0.45 0.13 xa          phase_w     xa1}
        {0.25 MPxaa         pmos 0.45 0.13 xa1         spike       vdd}
        {0.25 MPnorka       pmos 0.6  0.13 vdd         spike       xk1}
        {0.25 MPnorkb       pmos 0.6  0.13 xk1         phase_w     xk2}
        {0.25 MPnorkc       pmos 0.6  0.13 xk2         write_en    hold}
        {0.35 MPhold_b      pmos 0.6  0.5  vdd         hold        hold_b}
        {0.55 MPphase_w_b   pmos 0.8  0.13 phase_w_b   xw          vdd}
        {0.25 MPphase_w     pmos 0.8  0.25 vdd         phase_w_b   phase_w}
    }
    n1 {
        {0    MNxab1        nmos 0.15 0.13 xa          phase_w     yxab}
        {0.25 MNxab2        nmos 0.15 0.13 yxab        phase_w     vss}
        {0.25 MNxaa2        nmos 0.3  0.13 vss         spike       yxaa}
        {0.25 MNxaa1        nmos 0.3  0.13 yxaa        spike       xa}
        {0.6  MNka1         nmos 0.3  0.13 hold        spike       yka}
        {0.25 MNka2         nmos 0.3  0.13 yka         spike       vss}
        {0.55 MNkb2         nmos 0.15 0.13 vss         phase_w     ykb}
        {0.25 MNkb1         nmos 0.15 0.13 ykb         phase_w     hold}
        {1.0  MNkc1         nmos 0.15 0.13 hold        write_en    ykc}
        {0.25 MNkc2         nmos 0.15 0.13 ykc         write_en    vss}
        {0.25 MNhold_bb     nmos 0.4  0.13 vss         hold        xhold_b}
        {0.25 MNhold_ba     nmos 0.4  0.13 xhold_b     hold        hold_b}
        {0.55 MNphase_w_ba  nmos 0.5  0.13 phase_w_b   xw          xphase_w_b}
        {0.25 MNphase_w_bb  nmos 0.5  0.13 xphase_w_b  xw          vss}
        {0.25 MNphase_wb    nmos 0.6  0.13 vss         phase_w_b   xphase_w}
        {0.25 MNphase_wa    nmos 0.6  0.13 xphase_w    phase_w_b   phase_w}
    }
    n2 {
        {0    MNread_en_bb  nmos 0.15 0.13 vss         read        xread_en_b}
        {0.25 MNread_en_ba  nmos 0.15 0.13 xread_en_b  read        read_en_b}
        {0.35 MNread_enb    nmos 0.3  0.13 vss         read_en_b   xread_en}
        {0.25 MNread_ena    nmos 0.3  0.13 xread_en    read_en_b   read_en}
        {0.35 MNwrite_en_bb nmos 0.15 0.13 vss         write       xwrite_en_b}
        {0.25 MNwrite_en_ba nmos 0.15 0.13 xwrite_en_b write       write_en_b}
        {0.6  MNwrite_enb   nmos 0.3  0.13 vss         write_en_b  xwrite_en}
        {0.25 MNwrite_ena   nmos 0.3  0.13 xwrite_en   write_en_b  write_en}
        {0.35 MNspikeb      nmos 0.15 0.13 vss         spike       xspike}
        {0.25 MNspikea      nmos 0.15 0.13 xspike      spike       spike_b}
        {0.35 MNxwa         nmos 0.3  0.13 vss         spike_b     xw}
        {0.25 MNxwb         nmos 0.3  0.13 xw          phase_a     vss}
        {0.25 MNphase_a_bb  nmos 0.5  0.13 vss         xa          xphase_a_b}
        {0.25 MNphase_a_ba  nmos 0.5  0.13 xphase_a_b  xa          phase_a_b}
        {0.35 MNphase_ab    nmos 0.6  0.13 vss         phase_a_b   xphase_a}
        {0.25 MNphase_aa    nmos 0.6  0.13 xphase_a    phase_a_b   phase_a}
    }
    p2 {
        {0.95 MPread_en_b   pmos 0.3  0.13 vdd         read        read_en_b}
        {0.55 MPread_en     pmos 0.3  1.0  read_en     read_en_b   vdd}
        {0.6  MPwrite_en_b  pmos 0.3  0.13 vdd         write       write_en_b}
        {0.55 MPwrite_en    pmos 0.3  1.0  write_en    write_en_b  vdd}
        {0.55 MPspike       pmos 0.3  0.13 spike_b     spike       vdd}
        {0.35 MPxwa         pmos 0.45 0.13 vdd         spike_b     xw1}
        {0.25 MPxwb         pmos 0.45 0.13 xw1         phase_a     xw}
        {0.35 MPphase_a_b   pmos 0.6  0.25 vdd         xa          phase_a_b}
        {0.35 MPphase_a     pmos 1.0  0.13 vdd         phase_a_b   phase_a}
    }
} [lmap {a b c d} $driver_tracks {list $a $b $c $d}] {
    {spike 7.6} {xa 15.0} {xw 14.0} {read_en_b 2.6} {read_en 4.2} {write_en_b 6.9} {write_en 8.6}
}

# -----------------------------------------------------------------------------
# Top cell: driver, tie-off gap, eight slices at one pitch
# -----------------------------------------------------------------------------

load rcm -force
box values 0 0 0 0
getcell rcm_driver child 0 0 parent 0 0
identify xdriver
set gap_x $width(rcm_driver)
set gap 1.7
for {set i 0} {$i < 8} {incr i} {
    set x0($i) [snap [expr {$gap_x + $gap + $i * $width(rcm_slice)}]]
    select clear
    getcell rcm_slice child 0 0 parent [format %.3f $x0($i)] 0
    identify xslice$i
}
select clear
set right_edge [expr {$x0(7) + $width(rcm_slice)}]

# lines, rails and wells through the gap
set x1 $gap_x
set x2 [expr {$gap_x + $gap}]
foreach {net k} $lines1 {rect metal3 $x1 [expr {[track_y 1 $k] - 0.1}] $x2 [expr {[track_y 1 $k] + 0.1}]}
foreach {net k} $lines2 {rect metal3 $x1 [expr {[track_y 2 $k] - 0.1}] $x2 [expr {[track_y 2 $k] + 0.1}]}
foreach name [array names rail] {
    rect metal1 $x1 [expr {$rail($name) - 0.2}] $x2 [expr {$rail($name) + 0.2}]
}
rect nwell $x1 [expr {[lindex $row(p1) 0] - 0.09}] $x2 [expr {$rail(vdd_top) + 0.6}]
rect nwell $x1 [expr {$rail(vdd_bottom) - 0.6}] $x2 [expr {[lindex $row(p2) 0] + 0.09}]

# both vdd rails joined on Metal2
set xs [expr {$gap_x + 0.3}]
vline metal2 $xs $rail(vdd_top) $rail(vdd_bottom)
via via1 $xs $rail(vdd_top)
via via1 $xs $rail(vdd_bottom)

# first carry in tied off: cin to vdd, cin_b to vss
foreach {net x supply dir} [list cin [expr {$gap_x + 0.85}] vdd_bottom -1 \
                             cin_b [expr {$gap_x + 1.35}] vss 1] {
    set y [track_of $slice_tracks $net 2]
    hline metal3 $y $x [expr {$x2 + 0.1}]
    via via2 $x $y
    vline metal2 $x $y [expr {$y + $dir * 0.45}]
    via via1 $x [expr {$y + $dir * 0.45}]
    rect metal1 [expr {$x - 0.13}] [expr {$y + $dir * 0.3}] [expr {$x + 0.13}] $rail($supply)
}

# column lines on Metal4
set top_bit [track_of $slice_tracks bit 1]
set bottom [expr {$rail(vdd_bottom) - 0.2}]
for {set i 0} {$i < 8} {incr i} {
    set xc [expr {$x0($i) + $slice_bit_x}]
    vline metal4 $xc $bottom $top_bit
    pin_label bit$i metal4 $xc $bottom 1
}

# ports
pin_label vdd metal1 [expr {$gap_x + 0.8}] $rail(vdd_top) 1
pin_label vss metal1 [expr {$gap_x + 0.8}] $rail(vss) 1
foreach net {read write spike} {
    set y [track_of $driver_tracks $net 2]
    rect metal3 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
    pin_label $net metal3 0.2 $y 1
}

# inner nets that benches probe, on a Metal3 patch in the top cell
# Magic refuses a slash in a label, and x1_n is what the extracted netlist
# calls the schematic's x1/n.
proc inner_label {name x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    pin_label $name metal3 $x $y
}
foreach {net channel} {phase_w 1 hold 1 phase_a 2} {
    inner_label $net [expr {$gap_x + 0.5}] [track_of $slice_tracks $net $channel]
}
foreach {net channel} {xw 1 xa 1} {
    inner_label xdriver_$net [expr {$track_x1(rcm_driver,$net,$channel) + 0.4}] \
        [track_of $driver_tracks $net $channel]
}
for {set i 0} {$i < 8} {incr i} {
    foreach {net channel} {fb 1 b 1 bn 1 q 1 a 2} {
        inner_label xslice${i}_$net [expr {$x0($i) + $track_x1(rcm_slice,$net,$channel) + 0.4}] \
            [track_of $slice_tracks $net $channel]
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

file mkdir [file dirname $output]
select top cell
puts [format "area %.0f um2, slice %.2f um, driver %.2f um" \
    [expr {$right_edge * ($rail(vdd_top) - $rail(vdd_bottom) + 1.2)}] $width(rcm_slice) $width(rcm_driver)]
gds write $output
quit -noprompt
