# SIZES
# kind, finger width, length and fingers of one instance
set size(sx)      {nfet 2 0.15 1}
set size(say)     {nfet 2 0.15 1}
set size(sby)     {nfet 4 0.15 1}
set size(sfx)     {nfet 6 0.15 1}
set size(sav)     {nfet 1 0.15 1}
set size(sbv)     {nfet 2 0.15 1}
set size(rf)      {nfet 2 0.15 1}
set size(rx)      {nfet 0.42 0.15 1}
set size(ry)      {nfet 0.42 0.15 1}
set size(tail)    {pfet 4 1 24}           ;# the 24 bias units
set size(pair)    {pfet 30 1 2}           ;# a quarter of a 120/1 side
set size(neut)    {pfet 30 1 2}           ;# fingers of the pair's width, so the overlaps match
set size(load)    {nfet 25 4 10}          ;# a quarter of a 500/4 side, fingers short for the 15 um tap rule
set size(repsrc)  {pfet 4 1 1}            ;# one bias unit, in one finger as in the schematic
set size(repin)   {pfet 5 1 1}            ;# a 24th of a pair device
set size(repdio)  {nfet 20.835 4 2}       ;# a twelfth of a load
set size(rout)    {nfet 0.5 0.15 1}
set size(rinn)    {nfet 0.5 0.15 1}
set size(rinp)    {pfet 1 0.15 1}
set size(rsto)    {nfet 2 0.15 1}
set size(rstgn)   {nfet 1 0.15 1}
set size(rstgp)   {pfet 2 0.15 1}
set size(unit)    {mim 11 11}             ;# 0.25 pF
set size(sense)   {mim 22 22}
set size(vbncap)  {mim 11 11}
set size(refresh) {mim 11 11}

# ROWS OF DEVICES
# name, size, nets (drain gate source bulk, or top bottom), finger multiplier
# The switches and the small capacitors sit above channel A, the amplifier's large devices below
# it, with their own channel B underneath. The C_F switches start the row, and the X and VY
# switches stand between them and the switches on Y.
set row_a {
    sfxp    sfx     {FP PH2 XP VSSA}            1
    sfxn    sfx     {FN PH2 XN VSSA}            1
    rfp     rf      {FP RST OUTP VSSA}          1
    rfn     rf      {FN RST OUTN VSSA}          1
    rxp     rx      {XP RST VOCM1 VSSA}         1
    rxn     rx      {XN RST VOCM1 VSSA}         1
    sxp     sx      {XP PH1E VOCM1 VSSA}        1
    sxn     sx      {XN PH1E VOCM1 VSSA}        1
    savp    sav     {AP PH2E VY VSSA}           1
    savn    sav     {AN PH2E VY VSSA}           1
    sbvp    sbv     {BP PH2E VY VSSA}           1
    sbvn    sbv     {BN PH2E VY VSSA}           1
    sayp    say     {AP PH1E YP VSSA}           1
    sayn    say     {AN PH1E YN VSSA}           1
    sbyp    sby     {BP PH1E YP VSSA}           1
    sbyn    sby     {BN PH1E YN VSSA}           1
    ryp     ry      {YP RST VY VSSA}            1
    ryn     ry      {YN RST VY VSSA}            1
    rpo1    rout    {RPO PH1 VOCM1 VSSA}        1
    rpo2    rout    {RPO PH2 OUTP VSSA}         1
    rpi1n   rinn    {RPI PH1 VBN VSSA}          1
    rpi2n   rinn    {RPI PH2 CMFB VSSA}         1
    rpi1p   rinp    {RPI PH1B VBN VDDA}         1
    rpi2p   rinp    {RPI PH2B CMFB VDDA}        1
    rstop   rsto    {OUTP RST VOCM1 VSSA}       1
    crp     refresh {RPO RPI}                   1
    csp     sense   {OUTP CMFB}                 1
    csn     sense   {OUTN CMFB}                 1
    crn     refresh {RNO RNI}                   1
    rston   rsto    {OUTN RST VOCM1 VSSA}       1
    rni2p   rinp    {RNI PH2B CMFB VDDA}        1
    rni1p   rinp    {RNI PH1B VBN VDDA}         1
    rni2n   rinn    {RNI PH2 CMFB VSSA}         1
    rni1n   rinn    {RNI PH1 VBN VSSA}          1
    rno2    rout    {RNO PH2 OUTN VSSA}         1
    rno1    rout    {RNO PH1 VOCM1 VSSA}        1
    cvbn    vbncap  {VBN VSSA}                  1
    rstgn   rstgn   {CMFB RST VBN VSSA}         1
    rstgp   rstgp   {CMFB RSTB VBN VDDA}        1
}
set row_b {
    loadp0  load    {OUTP CMFB VSSA VSSA}       1
    loadn0  load    {OUTN CMFB VSSA VSSA}       2
    loadp1  load    {OUTP CMFB VSSA VSSA}       1
    repdio  repdio  {VBN VBN VSSA VSSA}         1
    repsrc  repsrc  {RTAIL VBP1 VDDA VDDA}      1
    repinp  repin   {VBN YN RTAIL RTAIL}        1
    repinn  repin   {VBN YP RTAIL RTAIL}        1
    tail    tail    {TAIL VBP1 VDDA VDDA}       1
    inp0    pair    {OUTN YN TAIL TAIL}         1
    inn0    pair    {OUTP YP TAIL TAIL}         2
    inp1    pair    {OUTN YN TAIL TAIL}         1
    neup0   neut    {OUTP YN OUTP TAIL}         1
    neun0   neut    {OUTN YP OUTN TAIL}         2
    neup1   neut    {OUTP YN OUTP TAIL}         1
}

# CAPACITOR ARRAY
# Upper case is the P side, lower case the N side, D a dummy tied to VSSA.
# I is C_in, F is C_F, H is C_H, A is C_A and B is C_B.
# Two dummy columns part the C_F blocks from the C_H units. F floats through PH1 and follows the
# output, and any coupling from it to the floating Y returns in PH2 as charge on C_H.
set array_map {
    DDDDDDDDDDDDDDDDDDDDD
    DFFffFDDhbABHDDfFFffD
    DFFffFDDhiBIHDDfFFffD
    DFFffFDDbiFIBDDfFFffD
    DFFffFDDbiFIBDDfFFffD
    DffFFfDDBIfibDDFffFFD
    DffFFfDDBIfibDDFffFFD
    DffFFfDDHIbihDDFffFFD
    DffFFfDDHBabhDDFffFFD
    DDDDDDDDDDDDDDDDDDDDD
}
array set unit_nets {
    I {TINP XP}   i {TINN XN}
    F {FP OUTP}   f {FN OUTN}
    H {YP XP}     h {YN XN}
    A {TAP AP}    a {TAN AN}
    B {BP OUTP}   b {BN OUTN}
    D {{} VSSA}
}

# CHANNEL TRACKS
# A VSSA entry after the first is a shield line between nets that must not couple.
set tracks(a) {
    VDDA VSSA TAIL VBP1 VBN CMFB RPO RPI RNO RNI
    PH1 PH1B PH2 PH2B RST RSTB PH1E PH1EB PH2E PH2EB VOCM1 VY
    VSSA OUTP VSSA OUTN VSSA YP VSSA YN VSSA XP VSSA XN VSSA FP VSSA FN
    VSSA AP VSSA AN VSSA BP VSSA BN VSSA TINP TINN TAP TAN
}
set tracks(b) {
    VDDA VSSA TAIL RTAIL VBP1 VBN CMFB VSSA OUTP VSSA OUTN VSSA YP VSSA YN
}
# m3 links from channel B up to channel A, beyond the ends of the rows
set links {VDDA VBP1 VBN CMFB OUTP VSSA OUTN VSSA YP VSSA YN}
set ports {
    TINP TINN TAP TAN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
    RST RSTB VOCM1 VY VBP1 VDDA VSSA
}

set track_top(a) -3.0
set track_pitch 1.0
set device_gap 2.5
set unit_pitch_x 14.0
set unit_pitch_y 17.5
set bus_pitch 2.2
set drop_pitch 3.2

# DRAWING HELPERS
proc um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Vias go in last, because paint laid over a contact replaces it.
set vias {}
proc via {kind x y} {
    global vias
    switch $kind {
        mcon {pad li $x $y 0.085 0.085; pad m1 $x $y 0.145 0.115}
        via1 {pad m1 $x $y 0.16 0.19; pad m2 $x $y 0.145 0.19}
        via2 {pad m2 $x $y 0.145 0.185; pad m3 $x $y 0.17 0.17}
        via3 {pad m3 $x $y 0.16 0.19; pad m4 $x $y 0.19 0.19}
        via4 {pad m4 $x $y 0.7 0.7; pad m5 $x $y 0.8 0.8}
    }
    lappend vias $kind $x $y
}

proc paint_vias {} {
    global vias
    array set half {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59}
    foreach {kind x y} $vias {
        pad $kind $x $y $half($kind) $half($kind)
    }
}

# on the channel that is being wired, unless another is named
proc track_y {net {ch ""}} {
    global tracks track_top track_pitch channel
    if {$ch eq ""} {set ch $channel}
    set k [lsearch -exact $tracks($ch) $net]
    if {$k < 0} {error "no track for $net in channel $ch"}
    return [expr {$track_top($ch) - $k * $track_pitch}]
}

proc reach {net x} {
    global reach channel
    lappend reach($channel,$net) $x
}

# m3 from a via2 at (x, y) down to the net's track
proc stub {net x y} {
    reach $net $x
    set yt [track_y $net]
    rect m3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    via via2 $x $y
    via via2 $x $yt
}

# via1 at y and via2 0.45 below, with the m2 between
proc drop {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.45}] [expr {$x + 0.145}] $y
    via via1 $x $y
    return [expr {$y - 0.45}]
}

# a generated cell with its origin at (x, y)
proc place {name celldef x y {orient 0}} {
    getcell $celldef $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Generate a device and return its cell with its box in um about the origin.
proc make_device {name kind w l nf} {
    box values 0 0 0 0
    if {$kind eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf botc 1 topc 0
    }
    set celldef [instance list celldef $name]
    select cell $name
    delete
    place $name $celldef 0 0
    select cell $name
    set um_box {}
    foreach v [box values] {lappend um_box [expr {$v / 200.0}]}
    delete
    return [list $celldef $um_box]
}

# TRANSISTOR TERMINALS
# Contact columns sit l + 0.29 apart with the drain on the left. The gate is contacted below the
# diffusion, and the guard ring lies 0.125 (n) or 0.18 (p) inside the cell's box.
proc wire_mos {kind w l nf ox oy bbox nets} {
    lassign $nets nd ng ns nb
    set dx [expr {$l + 0.29}]
    if {$kind eq "nfet"} {
        set yoff 0.155; set gate_gap 0.275; set ring_in 0.125
    } else {
        set yoff 0.18; set gate_gap 0.32; set ring_in 0.18
    }
    set diff_bot [expr {$oy + $yoff - $w / 2.0}]
    set yg [expr {$diff_bot - $gate_gap}]
    set rb [expr {$oy + [lindex $bbox 1] + $ring_in}]

    if {$nf == 1} {
        # Jog out on m1 past the guard ring, where the gate and bulk stubs leave room.
        set jy [expr {$diff_bot + 0.15}]
        set ring_half [expr {-[lindex $bbox 0] - $ring_in}]
        foreach side {-1 1} net [list $nd $ns] {
            set xc [expr {$ox + $side * $dx / 2.0}]
            set xj [expr {$ox + $side * ($ring_half + 0.55)}]
            rect m1 $xc $diff_bot $xj [expr {$diff_bot + 0.3}]
            stub $net $xj [drop $xj $jy]
        }
        set xg $ox
        set xb [expr {$ox - 0.7}]
    } else {
        for {set j 0} {$j <= $nf} {incr j} {
            set xc [expr {$ox + ($j - $nf / 2.0) * $dx}]
            set net [expr {$j % 2 ? $ns : $nd}]
            set yv [expr {$diff_bot + 0.35}]
            stub $net $xc [drop $xc $yv]
        }
        set x0 [expr {$ox + (0.5 - $nf / 2.0) * $dx}]
        set x1 [expr {$ox + ($nf - 0.5 - $nf / 2.0) * $dx}]
        rect m1 [expr {$x0 - $l / 2.0 + 0.02}] [expr {$yg - 0.115}] [expr {$x1 + $l / 2.0 - 0.02}] [expr {$yg + 0.115}]
        set xg $x0
        set xb [expr {$x0 + $dx}]
    }

    # gate
    rect m1 [expr {$xg - 0.16}] [expr {$yg - 0.265}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    stub $ng $xg [drop $xg [expr {$yg - 0.075}]]

    # bulk through the guard ring
    via mcon $xb [expr {$rb + 0.085}]
    rect m1 [expr {$xb - 0.16}] [expr {$rb - 0.54}] [expr {$xb + 0.16}] [expr {$rb + 0.2}]
    stub $nb $xb [drop $xb [expr {$rb - 0.35}]]
}

# MIM TERMINALS
# m3 may come no nearer than 1.34 to a MIM top plate, so the bottom plate is tapped at its far
# right edge, and the top plate leaves on an m4 tab that drops to m3 1.6 below the cell.
proc wire_mim {w l ox oy nets} {
    lassign $nets top bottom
    set xc [expr {$ox - 0.73}]
    set plate_bot [expr {$oy - $l / 2.0 - 0.2}]
    rect m4 [expr {$xc - 0.3}] [expr {$plate_bot + 0.7}] [expr {$xc + 0.3}] [expr {$plate_bot - 1.8}]
    via via3 $xc [expr {$plate_bot - 1.6}]
    rect m3 [expr {$xc - 0.16}] [expr {$plate_bot - 2.05}] [expr {$xc + 0.16}] [expr {$plate_bot - 1.6}]
    stub $top $xc [expr {$plate_bot - 2.05}]
    set xb [expr {$ox + $w / 2.0 + 0.93 - 0.16}]
    rect m3 [expr {$xb - 0.15}] [expr {$plate_bot - 1.0}] [expr {$xb + 0.15}] [expr {$plate_bot + 0.1}]
    stub $bottom $xb [expr {$plate_bot - 1.0}]
}

# BUILD
file mkdir build/layout
load sunwake_int1
box values 0 0 0 0

# Place a row with the bottoms of its devices at base, wired to the current channel; returns
# the end and the top of the row.
proc place_row {row base} {
    global size made device_gap
    set cursor 0.0
    set top $base
    foreach {name kind nets mult} $row {
        lassign [concat $size($kind) 1] type w l nf
        set nf [expr {$nf * $mult}]
        set key "$type/$w/$l/$nf"
        if {![info exists made($key)]} {
            set made($key) [make_device tmp_$name $type $w $l $nf]
        }
        lassign $made($key) celldef bbox
        lassign $bbox bx0 by0 bx1 by1
        set ox [expr {$cursor - $bx0}]
        set oy [expr {$base - $by0}]
        if {$type eq "mim"} {
            set oy [expr {$oy + 2.0}]
        }
        place $name $celldef $ox $oy
        if {$type eq "mim"} {
            wire_mim $w $l $ox $oy $nets
        } else {
            wire_mos $type $w $l $nf $ox $oy $bbox $nets
        }
        set cursor [expr {$ox + $bx1 + $device_gap}]
        set top [expr {max($top, $oy + $by1)}]
    }
    return [list $cursor $top]
}

# Row B hangs below channel A by its tallest device, found from the generated cells.
array set made {}
set channel a
lassign [place_row $row_a 0.0] row_a_end row_top
set row_b_height 0.0
foreach {name kind nets mult} $row_b {
    lassign [concat $size($kind) 1] type w l nf
    set nf [expr {$nf * $mult}]
    set key "$type/$w/$l/$nf"
    if {![info exists made($key)]} {
        set made($key) [make_device tmp_$name $type $w $l $nf]
    }
    lassign [lindex $made($key) 1] bx0 by0 bx1 by1
    set row_b_height [expr {max($row_b_height, $by1 - $by0)}]
}
set channel_a_bottom [expr {$track_top(a) - [llength $tracks(a)] * $track_pitch}]
set row_b_base [expr {$channel_a_bottom - 3.0 - $row_b_height}]
set track_top(b) [expr {$row_b_base - 3.0}]
set channel b
lassign [place_row $row_b $row_b_base] row_b_end row_b_top
set channel a
set row_end [expr {max($row_a_end, $row_b_end)}]

# CAPACITOR ARRAY PLACEMENT
set unit_def [lindex [make_device tmp_unit mim {*}[lrange $size(unit) 1 2] 1] 0]
set rows [llength $array_map]
set cols [string length [lindex $array_map 0]]
set bottom_nets {OUTP AP XP VSSA XN AN OUTN}

# Slots of the gap stripes from the plate down, and of the m4 buses in the zones above and below
# the array. VSSA lines keep X and Y away from the nets that swing. F floats through PH1, so its
# buses sit at the ends of the zones with an empty slot (-) beside them.
set stripe_slots {VSSA OUTP {AP AN} VSSA XP VSSA XN VSSA OUTN VSSA}
set zone_slots {FP - VSSA YP VSSA BP VSSA TINP TINN TAP TAN VSSA BN VSSA YN VSSA - FN}
# The drops run side by side the height of the core, so a VSSA line (S) parts each pair. Both F
# drops sit at the array end, where no Y bus or drop runs beside them.
set drop_slots {FN S FP S VSSA S TINP S TINN S TAP S TAN S BP S BN S YP S YN}
set drop_nets [lsearch -all -inline -not -regexp $drop_slots {^[-S]$}]
set zone_height [expr {[llength $zone_slots] * $bus_pitch}]
set zone_bottom [expr {$row_top + 4.0}]
set array_y0 [expr {$zone_bottom + $zone_height + 12.0}]
set array_x0 8.0

proc unit_xy {c r} {
    global array_x0 array_y0 unit_pitch_x unit_pitch_y rows
    return [list [expr {$array_x0 + $c * $unit_pitch_x}] [expr {$array_y0 + ($rows - 1 - $r) * $unit_pitch_y}]]
}

# A unit's bottom-plate contact is on its right, or on its left when mirrored. Where a P column
# meets an N column the two bottom plates face each other, because a top plate beside the other
# side's plate or top plate would couple across into the floating C_F.
proc unit_side {c} {
    global cols
    return [expr {(($c % 2) ^ ($c > $cols / 2)) ? -1 : 1}]
}

# lanes: m5 over each half column, at most three top nets each
set half_rows [expr {($rows - 2) / 2}]
array set lane {}
set r 0
foreach line $array_map {
    set c 0
    foreach code [split $line ""] {
        lassign $unit_nets($code) t b
        lassign [unit_xy $c $r] ux uy
        set e [unit_side $c]
        place u_${r}_${c} $unit_def $ux $uy [expr {$e > 0 ? 0 : "h"}]
        if {$t eq ""} {
            rect m4 [expr {$ux + $e * 4.4}] [expr {$uy - 2.0}] [expr {$ux + $e * 6.1}] [expr {$uy + 2.0}]
        } else {
            set half [expr {$r <= $half_rows ? "upper" : "lower"}]
            if {![info exists lane($c,$half)]} {set lane($c,$half) {}}
            set k [lsearch -exact $lane($c,$half) $t]
            if {$k < 0} {
                lappend lane($c,$half) $t
                set k [expr {[llength $lane($c,$half)] - 1}]
            }
            if {$k > 2} {error "column $c $half has more than three top nets"}
            set lx [expr {$ux - $e * 0.73 + ($k - 1) * 3.2}]
            via via4 $lx $uy
            lappend lane_units($c,$half,$k) $uy
        }
        incr c
    }
    incr r
}

# gap stripes: m2 below each row, for the bottom nets of the row and the shields
set left_edge [expr {$array_x0 - 8.0}]
set array_x1 [expr {[lindex [unit_xy [expr {$cols - 1}] 0] 0] + 6.6}]
set r 0
foreach line $array_map {
    set row_nets {}
    foreach code [split $line ""] {
        lappend row_nets [lindex $unit_nets($code) 1]
    }
    lassign [unit_xy 0 $r] ux uy
    set s 0
    foreach slot $stripe_slots {
        set ys [expr {$uy - 6.3 - $s * 0.52}]
        incr s
        set b ""
        foreach n $slot {
            if {$n eq "VSSA" || [lsearch -exact $row_nets $n] >= 0} {set b $n}
        }
        if {$b eq ""} continue
        set bx [expr {$left_edge - 2.0 - [lsearch -exact $bottom_nets $b] * 1.5}]
        set x_end $array_x1
        if {$b ne "VSSA"} {
            set last [lsearch -all -exact $row_nets $b]
            set c [lindex $last end]
            set x_end [expr {[lindex [unit_xy $c $r] 0] + [unit_side $c] * 6.25 + 0.3}]
        }
        rect m2 $bx [expr {$ys - 0.18}] $x_end [expr {$ys + 0.18}]
        via via2 $bx $ys
        lappend bus_top($b) $ys
        if {![info exists stripe($r,$b)]} {set stripe($r,$b) $ys}
    }
    set c 0
    foreach code [split $line ""] {
        set b [lindex $unit_nets($code) 1]
        lassign [unit_xy $c $r] ux uy
        set e [unit_side $c]
        set ys $stripe($r,$b)
        rect m3 [expr {$ux + $e * 6.12}] $ys [expr {$ux + $e * 6.42}] [expr {$uy - 5.0}]
        via via2 [expr {$ux + $e * 6.25}] $ys
        incr c
    }
    incr r
}

# VSSA shields between facing bottom-plate tabs
# In the middle columns an output unit faces an X unit of its own side, which adds to C_F.
set shield_bottom [expr {[lindex [unit_xy 0 [expr {$rows - 1}]] 1] - 6.3 - [llength $stripe_slots] * 0.52}]
set shield_top [expr {[lindex [unit_xy 0 0] 1] + 5.5}]
for {set c 0} {$c < $cols - 1} {incr c} {
    if {[unit_side $c] < 0 || [unit_side [expr {$c + 1}]] > 0} continue
    set x [expr {[lindex [unit_xy $c 0] 0] + $unit_pitch_x / 2.0}]
    rect m3 [expr {$x - 0.15}] $shield_bottom [expr {$x + 0.15}] $shield_top
    for {set r 0} {$r < $rows} {incr r} {
        via via2 $x $stripe($r,VSSA)
    }
}

# bottom-plate buses: m3 down the left margin to the tracks
foreach b $bottom_nets {
    set bx [expr {$left_edge - 2.0 - [lsearch -exact $bottom_nets $b] * 1.5}]
    reach $b $bx
    set ytop [tcl::mathfunc::max {*}$bus_top($b)]
    rect m3 [expr {$bx - 0.15}] [track_y $b] [expr {$bx + 0.15}] $ytop
    via via2 $bx [track_y $b]
}

# m5 from ytop down to the net's track in channel A
proc land {net x ytop} {
    set yt [track_y $net]
    rect m5 [expr {$x - 0.8}] [expr {$yt + 0.7}] [expr {$x + 0.8}] [expr {$ytop + 0.8}]
    via via4 $x [expr {$yt + 1.5}]
    rect m4 [expr {$x - 0.2}] [expr {$yt + 0.3}] [expr {$x + 0.2}] [expr {$yt + 1.5}]
    via via3 $x [expr {$yt + 0.55}]
    rect m3 [expr {$x - 0.16}] $yt [expr {$x + 0.16}] [expr {$yt + 0.55}]
    via via2 $x $yt
    reach $net $x
}

# top-plate zones: m4 buses above and below the array, m5 drops down the left margin
set zone_top [expr {[lindex [unit_xy 0 0] 1] + 8.0}]
set drop_x0 [expr {$left_edge - 12.0}]
foreach t $drop_nets {
    set dxp [expr {$drop_x0 - [lsearch -exact $drop_slots $t] * $drop_pitch}]
    set yt [track_y $t]
    set ytop $yt
    set i 0
    foreach slot $zone_slots {
        set yup [expr {$zone_top + $i * $bus_pitch}]
        set ylo [expr {$zone_bottom + $i * $bus_pitch}]
        incr i
        if {$slot ne $t} continue
        foreach half {upper lower} y [list $yup $ylo] {
            set bus_end [expr {$t eq "VSSA" ? $array_x1 : $dxp}]
            for {set c 0} {$c < $cols} {incr c} {
                if {![info exists lane($c,$half)]} continue
                set k [lsearch -exact $lane($c,$half) $t]
                if {$k < 0} continue
                lassign [unit_xy $c 0] ux uy
                set lx [expr {$ux - [unit_side $c] * 0.73 + ($k - 1) * 3.2}]
                set ys $lane_units($c,$half,$k)
                if {$half eq "upper"} {
                    rect m5 [expr {$lx - 0.8}] [expr {[tcl::mathfunc::min {*}$ys] - 0.8}] [expr {$lx + 0.8}] [expr {$y + 0.8}]
                } else {
                    rect m5 [expr {$lx - 0.8}] [expr {$y - 0.8}] [expr {$lx + 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
                }
                via via4 $lx $y
                set bus_end [expr {max($bus_end, $lx)}]
            }
            if {$bus_end > $dxp} {
                rect m4 [expr {$dxp - 0.7}] [expr {$y - 0.7}] [expr {$bus_end + 0.7}] [expr {$y + 0.7}]
                via via4 $dxp $y
                set ytop [expr {max($ytop, $y)}]
            }
        }
    }
    land $t $dxp $ytop
}
set zone_end [expr {$zone_top + [llength $zone_slots] * $bus_pitch}]
foreach i [lsearch -all -exact $drop_slots S] {
    land VSSA [expr {$drop_x0 - $i * $drop_pitch}] $zone_end
}

# TRACKS AND PORTS
# A track runs from its leftmost to its rightmost tap, and a port's from the left edge.
set track_x0 [expr {$drop_x0 - [llength $drop_slots] * $drop_pitch - 1.0}]
set link_x0 [expr {$row_end + 1.0}]
set k 0
foreach net $links {
    set lx [expr {$link_x0 + $k * 1.0}]
    foreach ch {a b} {
        set channel $ch
        reach $net $lx
        via via2 $lx [track_y $net]
    }
    rect m3 [expr {$lx - 0.15}] [track_y $net b] [expr {$lx + 0.15}] [track_y $net a]
    incr k
}
set track_x1 [expr {$link_x0 + $k * 1.0}]
foreach ch {a b} {
    set x_left($ch) [expr {$ch eq "a" ? $track_x0 : -2.0}]
    set spine_x [expr {$x_left($ch) + 0.4}]
    set k 0
    foreach net $tracks($ch) {
        set yt [expr {$track_top($ch) - $k * $track_pitch}]
        if {$net eq "VSSA"} {
            lassign [list $x_left($ch) $track_x1] x0 x1
            via via2 $spine_x $yt
            set spine_bottom $yt
        } elseif {![info exists reach($ch,$net)]} {
            lassign [list $x_left($ch) [expr {$x_left($ch) + 2.0}]] x0 x1
        } else {
            set x0 [expr {[tcl::mathfunc::min {*}$reach($ch,$net)] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$reach($ch,$net)] + 0.3}]
            if {$ch eq "a" && [lsearch -exact $ports $net] >= 0} {set x0 $track_x0}
        }
        rect m2 $x0 [expr {$yt - 0.25}] $x1 [expr {$yt + 0.25}]
        incr k
    }
    rect m3 [expr {$spine_x - 0.15}] $spine_bottom [expr {$spine_x + 0.15}] [track_y VSSA $ch]
}
set channel a
paint_vias
foreach net $ports {
    set yt [track_y $net]
    box values [um $track_x0] [um [expr {$yt - 0.25}]] [um [expr {$track_x0 + 1.0}]] [um [expr {$yt + 0.25}]]
    label $net c m2
    port make
}

select top cell
puts "BOUNDS [box values]"
gds write build/layout/sunwake_int1.gds
quit -noprompt
