# CML prescaler layout
#
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> prescaler.tcl
# Writes prescaler.mag, its generated passives and prescaler.gds there.

drc off
random seed 7
cellname rename (UNNAMED) prescaler
load prescaler

# Geometry helpers, all in um on the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with landings large enough for the end enclosures and minimum areas
proc via12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.22
}

# via23 keeps to the 0.3 um width of rails and trunks, so that vias 0.6 um apart leave no notch
proc via23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via2 $x $y 0.22
}

proc via34 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.22
}

proc via45 {x y} {
    square metal4 $x $y 0.4
    square metal5 $x $y 0.4
    square via4 $x $y 0.22
}

# TopVia1 needs a 0.62 um cut region and a wide TopMetal1 landing
proc via56 {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    square via5 $x $y 0.62
}

# Rails and trunks: a rail is a horizontal strip of one net, a trunk a metal3
# column that drops a via onto every rail of its net that it crosses
set rails {}
set reach {}

# Extent of a rail: the devices, widened to the trunks of its net in the column
proc span {net x1 x2 left right} {
    global reach
    if {$net in {vss vdd}} { return [list $left $right] }
    if {[dict exists $reach $net]} {
        foreach x [dict get $reach $net] {
            if {$x < $left || $x > $right} { continue }
            set x1 [expr {min($x1, $x - 0.3)}]
            set x2 [expr {max($x2, $x + 0.3)}]
        }
    }
    return [list $x1 $x2]
}

proc rail {net layer x0 x1 y} {
    global rails
    if {$layer eq "metal2"} {
        rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }
    lappend rails [list $net $layer $x0 $x1 $y]
}

proc trunk {net x {low {}} {high {}}} {
    global rails reach
    if {$net ni {vss vdd} && $x ni [dict get $reach $net]} { error "trunk $net at $x is not declared" }
    set ys {}
    foreach item $rails {
        lassign $item name layer x0 x1 y
        if {$name ne $net || $x < $x0 + 0.2 || $x > $x1 - 0.2} { continue }
        if {$layer eq "metal1"} {
            via12 $x $y
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via23 $x $y
        lappend ys $y
    }
    if {$low ne ""} { lappend ys $low }
    if {$high ne ""} { lappend ys $high }
    if {[llength $ys] < 2} { error "trunk $net at $x reaches [llength $ys] rails" }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    name $net metal3 $x [lindex $ys 0]
}

# Label an inner net once, so that the extraction keeps the schematic's names
set named {vdd vss ibias clkp clkn outp outn}

proc name {net layer x y} {
    global named
    if {$net in $named} { return }
    lappend named $net
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $net FreeSans 0.2 0 0 0 c $layer
}

# Metal4 link between two trunks of one net
proc link {x0 x1 y} {
    via34 $x0 $y
    via34 $x1 $y
    rect metal4 [expr {min($x0, $x1) - 0.18}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.18}] [expr {$y + 0.15}]
}

# A row of two-finger units on one diffusion strip, with the drain between the
# fingers of a unit and the sources shared between units. pattern gives the
# device of each unit, devices maps it to {gate drain}. Gates drop to metal2
# rails below the strip, drains and a source that is not the body net rise to
# rails above it. Sources on the body net go straight down to the tap. order
# may set the gate and drain rails' order from the strip outward.
proc row {kind x0 y0 l w pattern devices source left right {order {}}} {
    global railpitch
    if {$kind eq "n"} {
        set diff ndiff; set contact ndc; set tap psd; set tapcontact psc; set body vss
    } else {
        set diff pdiff; set contact pdc; set tap nsd; set tapcontact nsc; set body vdd
    }
    set pitch [expr {$l + 0.38}]
    set units [string length $pattern]
    set xr [expr {$x0 + 2 * $units * $pitch + 0.30}]

    # Rail heights
    set gates {}
    set drains {}
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] gate drain
        lappend gates $gate
        lappend drains $drain
    }
    set gates [lsort -unique $gates]
    set tops [lsort -unique $drains]
    if {[dict exists $order gates]} { set gates [dict get $order gates] }
    if {[dict exists $order tops]} { set tops [dict get $order tops] }
    if {$source ne $body} { set tops [linsert $tops 0 $source] }
    set gatey {}
    set index 0
    foreach net $gates {
        dict set gatey $net [expr {$y0 - 0.85 - $railpitch * $index}]
        incr index
    }
    set tapy [expr {$y0 - 0.85 - $railpitch * ($index - 1) - 0.7}]
    set topy {}
    set index 0
    foreach net $tops {
        dict set topy $net [expr {$y0 + $w + 0.45 + $railpitch * $index}]
        incr index
    }

    # Diffusion, contacts and end dummies of poly
    rect $diff $x0 $y0 $xr [expr {$y0 + $w}]
    for {set column 0} {$column <= 2 * $units} {incr column} {
        set x [expr {$x0 + 0.15 + $column * $pitch}]
        rect $contact [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $w - 0.07}]
    }
    rect poly [expr {$x0 - 0.25 - $l}] [expr {$y0 - 0.07}] [expr {$x0 - 0.25}] [expr {$y0 + $w + 0.18}]
    rect poly [expr {$xr + 0.25}] [expr {$y0 - 0.07}] [expr {$xr + 0.25 + $l}] [expr {$y0 + $w + 0.18}]

    # Units: fingers, gate bar and contact, gate stub and drain stripe
    set unit 0
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] gate drain
        set xs [expr {$x0 + 0.15 + 2 * $unit * $pitch}]
        set xd [expr {$xs + $pitch}]
        set xe [expr {$xd + $pitch}]
        rect poly [expr {$xs + 0.19}] [expr {$y0 - 0.07}] [expr {$xs + 0.19 + $l}] [expr {$y0 + $w + 0.18}]
        rect poly [expr {$xe - 0.19 - $l}] [expr {$y0 - 0.07}] [expr {$xe - 0.19}] [expr {$y0 + $w + 0.18}]
        rect poly [expr {$xs + 0.19}] [expr {$y0 - 0.37}] [expr {$xe - 0.19}] [expr {$y0 - 0.07}]
        rect pc [expr {$xd - 0.08}] [expr {$y0 - 0.30}] [expr {$xd + 0.08}] [expr {$y0 - 0.14}]
        set yg [dict get $gatey $gate]
        rect metal1 [expr {$xd - 0.13}] [expr {$yg - 0.18}] [expr {$xd + 0.13}] [expr {$y0 - 0.14}]
        via12 $xd $yg
        set yt [dict get $topy $drain]
        rect metal1 [expr {$xd - 0.13}] [expr {$y0 + 0.07}] [expr {$xd + 0.13}] [expr {$yt + 0.18}]
        via12 $xd $yt
        incr unit
    }

    # Source stripes
    for {set column 0} {$column <= 2 * $units} {incr column 2} {
        set x [expr {$x0 + 0.15 + $column * $pitch}]
        if {$source eq $body} {
            rect metal1 [expr {$x - 0.13}] $tapy [expr {$x + 0.13}] [expr {$y0 + $w - 0.07}]
        } else {
            set yt [dict get $topy $source]
            rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.07}] [expr {$x + 0.13}] [expr {$yt + 0.18}]
            via12 $x $yt
        }
    }

    # Body tap along the row, and the well of a PMOS row
    rect $tap [expr {$x0 - 0.1}] [expr {$tapy - 0.18}] [expr {$xr + 0.1}] [expr {$tapy + 0.18}]
    rect $tapcontact [expr {$x0}] [expr {$tapy - 0.08}] [expr {$xr}] [expr {$tapy + 0.08}]
    rect metal1 $left [expr {$tapy - 0.18}] $right [expr {$tapy + 0.18}]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.5}] [expr {$tapy - 0.5}] [expr {$xr + 0.5}] [expr {$y0 + $w + 0.5}]
    }

    # Rails: supplies across the whole column, signals over the devices and out to their trunks
    rail $body metal1 $left $right $tapy
    foreach {net y} [concat $gatey $topy] {
        lassign [span $net [expr {$x0 - 0.3}] [expr {$xr + 0.3}] $left $right] x1 x2
        rail $net metal2 $x1 $x2 $y
    }
    return [list $tapy $gatey $topy]
}

# Kit passive from the kit's generator, moved so that its cell is centred on x y
proc passive {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    move e [q [expr {$x - ($x0 + $x1) / 2.0}]]um
    move n [q [expr {$y - ($y0 + $y1) / 2.0}]]um
    select clear
}

# Signal rails of a row lie 0.9 um apart. At the minimum spacing the coupling
# between the latch outputs and the steered sources held the extracted
# prescaler below 6 GHz at slow.
set railpitch 1.2

# Floorplan: tails at the bottom, then clock, hold and sample pairs, loads on
# top; the master latch on the left, the slave on the right. The bias devices
# stand in a column left of the latches, the resistors and capacitors left of
# that, joined to the column's trunks on metal4.
set gap 0.4
proc below {gates} { global railpitch; return [expr {1.73 + $railpitch * ($gates - 1)}] }
proc above {w tops} { global railpitch; return [expr {$w + 0.63 + $railpitch * ($tops - 1)}] }

set master 0.0
set slave 14.6

# Bias column, and the trunk of each of its nets
set biasleft -12.4
set biasright -2.8
set biasx -11.9
set column {
    vss -12.2 vdd -11.55 ibias -10.9 level -10.25 level_mirror -9.6 level_foot -8.95
    replica_tail -8.3 load_gate -7.65 error -7.0 replica_sense -6.35 sense_gate -5.7
    sense_top -5.05 replica_drain -4.4 reference_drain -3.75
}

# Trunk columns of each inner net, which the rails reach out to
set reach {
    ibias {3.0 23.0}
    replica_tail {1.0}
    load_gate {-0.6}
    master_tail {4.2 10.0}
    slave_tail {16.1 21.8}
    master_sample {1.2}
    master_hold {2.0}
    slave_sample {26.0}
    slave_hold {25.2}
    master_q {5.6 14.9}
    master_qb {6.8 15.5}
    outp {11.0 19.6}
    outn {11.8 20.8}
}
foreach {net x} $column {
    if {$net in {vss vdd}} { continue }
    dict lappend reach $net $x
}
set mleft [expr {$master - 0.3}]
set mright [expr {$master + 12.84}]
set sleft [expr {$slave - 0.3}]
set sright [expr {$slave + 12.84}]

# Tails and M_mirror, l = 0.5 um, 1 um fingers. The two tails are split into
# four rows of twelve units, in an ABBA order that alternates from row to row,
# so both share one centroid; M_mirror is the middle unit of the second row.
set tails {A {ibias master_tail} B {ibias slave_tail} D {ibias replica_tail}}
set tailx 2.86
set tailleft [expr {$tailx - 0.3}]
set tailright [expr {$tailx + 21.72}]
set taily {}
set y0 [below 1]
foreach pattern {ABBAABBAABBA BAABBADABBAAB ABBAABBAABBA BAABBAABBAAB} {
    lappend taily $y0
    set tops 2
    if {[string length $pattern] == 13} {
        row n [expr {$tailx - 0.88}] $y0 0.5 1.0 $pattern $tails vss 0.7 [expr {$tailright + 0.88}]
        set tops 3
    } else {
        row n $tailx $y0 0.5 1.0 $pattern $tails vss $tailleft $tailright
    }
    set y0 [expr {$y0 + [above 1.0 $tops] + $gap + [below 1]}]
}
set tailtop [expr {[lindex $taily end] + [above 1.0 2]}]

# Clock pairs: 24 um each, twelve 2 um fingers
set clocky [expr {$tailtop + $gap + [below 2]}]
row n $master $clocky 0.13 2.0 ABBAABBAABBA {A {gate_p master_sample} B {gate_n master_hold}} master_tail $mleft $mright
row n $slave $clocky 0.13 2.0 ABBAABBAABBA {A {gate_n slave_sample} B {gate_p slave_hold}} slave_tail $sleft $sright

# Hold pairs: half the sample pairs, 12 um each
set holdy [expr {$clocky + [above 2.0 3] + $gap + [below 2]}]
row n [expr {$master + 3.06}] $holdy 0.13 2.0 ABABAB {A {master_q master_qb} B {master_qb master_q}} master_hold $mleft $mright
row n [expr {$slave + 3.06}] $holdy 0.13 2.0 ABABAB {A {outp outn} B {outn outp}} slave_hold $sleft $sright

# Sample pairs: 24 um each, driven by the other latch. Their rails run in the
# hold rows' order reversed, so each net of a pair lies next to the tap once.
set sampley [expr {$holdy + [above 2.0 3] + $gap + [below 2]}]
row n $master $sampley 0.13 2.0 ABBAABBAABBA {A {outn master_qb} B {outp master_q}} master_sample $mleft $mright \
    {gates {outp outn} tops {master_qb master_q}}
row n $slave $sampley 0.13 2.0 ABBAABBAABBA {A {master_q outn} B {master_qb outp}} slave_sample $sleft $sright \
    {gates {master_qb master_q} tops {outp outn}}

# PMOS loads in one well, in ABBA order, gates on load_gate. The master row's
# tap runs out left to the vdd trunk of the bias column's link.
set loady [expr {$sampley + [above 2.0 3] + $gap + 0.3 + [below 1]}]
row p [expr {$master + 4.2}] $loady 0.13 3.35 ABBA {A {load_gate master_q} B {load_gate master_qb}} vdd -1.5 $mright
row p [expr {$slave + 4.2}] $loady 0.13 3.35 ABBA {A {load_gate outp} B {load_gate outn}} vdd $sleft $sright
set loadtap [expr {$loady - 1.55}]
rect metal1 $mright [expr {$loadtap - 0.18}] $sleft [expr {$loadtap + 0.18}]
rect nwell [expr {$master + 3.7}] [expr {$loadtap - 0.5}] [expr {$slave + 9.08}] [expr {$loady + 3.85}]
rect metal2 [expr {$master + 8.5}] [expr {$loadtap + 0.55}] [expr {$slave + 4.2}] [expr {$loadtap + 0.85}]

# Clock gate rails run across both latches and out left to their metal4 lines
set gaten [expr {$clocky - 0.85}]
set gatep [expr {$clocky - 0.85 - $railpitch}]
rect metal2 $mright [expr {$gaten - 0.15}] $sleft [expr {$gaten + 0.15}]
rect metal2 $mright [expr {$gatep - 0.15}] $sleft [expr {$gatep + 0.15}]
rect metal2 -1.5 [expr {$gaten - 0.15}] $mleft [expr {$gaten + 0.15}]
rect metal2 -2.1 [expr {$gatep - 0.15}] $mleft [expr {$gatep + 0.15}]
via23 -1.3 $gaten
via34 -1.3 $gaten
via23 -1.9 $gatep
via34 -1.9 $gatep
name gate_n metal2 -1.0 $gaten
name gate_p metal2 -1.0 $gatep

# Ground bus along the first tail row's tap, out under the passives
set bus [expr {[lindex $taily 0] - 1.55}]
set busleft -52.0
rect metal1 $busleft [expr {$bus - 0.18}] $sright [expr {$bus + 0.18}]
rail vss metal1 $busleft $sright $bus

# Bias column, NMOS rows from the ground bus up, then the PMOS rows in one well
proc stack {kind l w pattern devices source gates tops} {
    global biasy biasx biasleft biasright gap
    set y0 [expr {$biasy + [below $gates]}]
    row $kind $biasx $y0 $l $w $pattern $devices $source $biasleft $biasright
    set biasy [expr {$y0 + [above $w $tops] + $gap}]
    return $y0
}
set biasy 0.0
stack n 0.13 1.0 C {C {level ibias}} replica_tail 1 2
stack n 0.5 0.5 SF {S {ibias level_mirror} F {level_foot level_foot}} vss 2 2
stack n 0.5 1.0 P {P {error load_gate}} vss 1 1
stack n 1.0 2.0 SDC {S {ibias sense_gate} D {replica_sense replica_sense} C {replica_sense error}} vss 2 3
set biasy [expr {$biasy + 0.3}]
set wellbottom [expr {$biasy + 0.18 - 0.5}]
stack p 0.5 2.0 DS {D {level_mirror level_mirror} S {level_mirror level}} vdd 1 2
stack p 0.13 3.35 R {R {load_gate replica_drain}} vdd 1 1
stack p 1.0 4.0 SS {S {sense_gate sense_gate}} sense_top 1 2
stack p 1.0 4.0 RR {R {sense_gate replica_sense}} replica_drain 1 2
set last [stack p 1.0 4.0 FF {F {sense_gate error}} reference_drain 1 2]
rect nwell [expr {$biasx - 0.5}] $wellbottom [expr {$biasx + 6.32}] [expr {$last + 4.5}]

# Resistor heads and capacitor plates rise to metal4 lines
proc head {x y} {
    via23 $x $y
    via34 $x $y
}
proc line {x0 x1 y} {
    rect metal4 [expr {min($x0, $x1) - 0.18}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.18}] [expr {$y + 0.15}]
}
proc plate {xcap ycap size xvia} {
    rect metal6 [expr {$xcap + $size / 2.0 - 1.0}] [expr {$ycap - 0.82}] $xvia [expr {$ycap + 0.82}]
    via56 $xvia $ycap
    via45 $xvia $ycap
}

# Lines of each net: {x_from y}, to the net's trunk in the bias column
set lines {}
proc reachline {net x y} {
    global lines column
    set trunkx [dict get $column $net]
    line $x $trunkx $y
    via34 $trunkx $y
    dict lappend lines $net $y
}

# Gate resistors, mirrored about the clock rails: R_gate_p hangs down from
# gate_p, R_gate_n stands up from gate_n
set rgate 9.78
set xgatep -15.0
set xgaten -17.6
passive rppd R_gate_p $xgatep [expr {$gatep - $rgate}] w 0.5 l 19 bar 0
passive rppd R_gate_n $xgaten [expr {$gaten + $rgate}] w 0.5 l 19 bar 0
head $xgatep $gatep
head $xgaten $gaten
head $xgatep [expr {$gatep - 2 * $rgate}]
head $xgaten [expr {$gaten + 2 * $rgate}]
reachline level $xgatep [expr {$gatep - 2 * $rgate}]
reachline level $xgaten [expr {$gaten + 2 * $rgate}]

# R_level, 24 um, level_foot at the bottom
set rlevel 12.28
set xlevel -20.2
set footy 5.0
passive rppd R_level $xlevel [expr {$footy + $rlevel}] w 0.5 l 24 bar 0
head $xlevel $footy
head $xlevel [expr {$footy + 2 * $rlevel}]
reachline level_foot $xlevel $footy
reachline level $xlevel [expr {$footy + 2 * $rlevel}]

# R_pull, 38.4 um, load_gate at the bottom
set rpull 19.48
set xpull -22.8
set pully 6.0
passive rppd R_pull $xpull [expr {$pully + $rpull}] w 0.5 l 38.4 bar 0
head $xpull $pully
head $xpull [expr {$pully + 2 * $rpull}]
reachline load_gate $xpull $pully
reachline vdd $xpull [expr {$pully + 2 * $rpull}]

# R_sense and R_reference, stacked in one column
set rshort 2.14
set xshort -26.0
foreach {name net y} {R_sense sense_top 7.0 R_reference reference_drain 14.0} {
    passive rppd $name $xshort [expr {$y + $rshort}] w 2 l 3.72 bar 0
    head $xshort $y
    head $xshort [expr {$y + 2 * $rshort}]
    reachline $net $xshort $y
    reachline vdd $xshort [expr {$y + 2 * $rshort}]
}

# Coupling capacitors, mirrored about the clock rails, plates down straps to their lines
set capx -36.0
set strapx -29.6
set middle [expr {0.5 * ($gatep + $gaten)}]
set couplepy [expr {$middle - 6.5}]
set coupleny [expr {$middle + 6.5}]
passive cap_cmim C_couple_p $capx $couplepy w 10 l 10
passive cap_cmim C_couple_n $capx $coupleny w 10 l 10
plate $capx $couplepy 10.0 $strapx
plate $capx $coupleny 10.0 $strapx
rect metal4 [expr {$strapx - 0.2}] [expr {$couplepy}] [expr {$strapx + 0.2}] [expr {$gatep + 0.15}]
rect metal4 [expr {$strapx - 0.2}] [expr {$gaten - 0.15}] [expr {$strapx + 0.2}] [expr {$coupleny}]
line $strapx -1.9 $gatep
line $strapx -1.3 $gaten

# C_level and C_error below the ground bus, bottom plates up to it
set levelx -21.0
set levely -6.5
set errorx -41.0
set errory -11.0
passive cap_cmim C_level $levelx $levely w 10 l 10
passive cap_cmim C_error $errorx $errory w 20 l 20
plate $levelx $levely 10.0 [expr {$levelx + 6.4}]
plate $errorx $errory 20.0 [expr {$errorx + 11.4}]
reachline level [expr {$levelx + 6.4}] $levely
reachline error [expr {$errorx + 11.4}] $errory
foreach {x top} [list $levelx [expr {$levely + 5.6}] $errorx [expr {$errory + 10.6}]] {
    rect metal5 [expr {$x - 0.2}] [expr {$top - 0.1}] [expr {$x + 0.2}] $bus
    via45 $x $bus
    via34 $x $bus
    via23 $x $bus
    via12 $x $bus
    square metal2 $x $bus 0.4
}

# Links from the bias column to the latches' trunks
set ibiasy 3.3
set replicay 4.1
set vddy 32.5
set loadgatey 33.3
link [dict get $column ibias] 3.0 $ibiasy
link [dict get $column replica_tail] 1.0 $replicay
link [dict get $column vdd] -1.2 $vddy
link [dict get $column load_gate] -0.6 $loadgatey
foreach {net y} [list ibias $ibiasy replica_tail $replicay vdd $vddy load_gate $loadgatey] {
    dict lappend lines $net $y
}

# Trunks of the bias column, out to their lines
foreach {net x} $column {
    set ys {}
    if {[dict exists $lines $net]} { set ys [dict get $lines $net] }
    if {$ys eq ""} {
        trunk $net $x
    } else {
        trunk $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# Tails' gates and drains, the replica tail out to the cascode
trunk ibias 3.0 $ibiasy
trunk ibias 23.0
trunk vss 3.6
trunk vss 22.4
trunk replica_tail 1.0 $replicay
trunk master_tail 4.2
trunk master_tail 10.0
trunk slave_tail 16.1
trunk slave_tail 21.8

# Latch nodes inside each column, loads' gate and supply out to the bias column
trunk vss 0.4
trunk vss 26.8
trunk master_sample 1.2
trunk master_hold 2.0
trunk slave_sample 26.0
trunk slave_hold 25.2
trunk load_gate -0.6 $loadgatey
trunk vdd -1.2 $vddy

# Cross-coupling between the latches on metal4, the two latches' pairs in the
# middle tracks, so that each net has one neighbour of the other latch
set link [expr {$sampley - 0.85}]
set links [list $link [expr {$link - 0.6}] [expr {$link - 1.2}] [expr {$link - 1.8}]]
trunk outp 11.0 [lindex $links 0]
trunk master_q 5.6 [lindex $links 1]
trunk master_qb 6.8 [lindex $links 2]
trunk outn 11.8 [lindex $links 3]
trunk outp 19.6 [lindex $links 0]
trunk master_q 14.9 [lindex $links 1]
trunk master_qb 15.5 [lindex $links 2]
trunk outn 20.8 [lindex $links 3]
link 19.6 11.0 [lindex $links 0]
link 5.6 14.9 [lindex $links 1]
link 6.8 15.5 [lindex $links 2]
link 20.8 11.8 [lindex $links 3]

# Ports on metal in the top cell, in the schematic's order
proc pin {name index layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}
set pinx [expr {$capx - 5.4}]
rect metal5 [expr {$pinx - 0.4}] [expr {$couplepy - 0.5}] [expr {$pinx + 0.4}] [expr {$couplepy + 0.5}]
rect metal5 [expr {$pinx - 0.4}] [expr {$coupleny - 0.5}] [expr {$pinx + 0.4}] [expr {$coupleny + 0.5}]
pin vdd 1 metal1 13.6 $loadtap
pin vss 2 metal1 -18.0 $bus
pin ibias 3 metal4 -4.0 $ibiasy
pin clkp 4 metal5 $pinx $couplepy
pin clkn 5 metal5 $pinx $coupleny
pin outp 6 metal3 19.6 [lindex $links 0]
pin outn 7 metal3 20.8 [lindex $links 3]
puts "prescaler layout: gate_p $gatep, gate_n $gaten, load rail [expr {$loady - 0.85}], bias column top $biasy"

# Write the cell and its GDS
select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total] error tiles"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 3]" }
writeall force
gds write prescaler.gds
quit -noprompt
