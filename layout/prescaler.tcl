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
# rails above it. Sources on the body net go straight down to the tap.
proc row {kind x0 y0 l w pattern devices source left right} {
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
# top; the master latch on the left, the slave on the right, the clock and
# bias network left of both
set gap 0.4
proc below {gates} { global railpitch; return [expr {1.73 + $railpitch * ($gates - 1)}] }
proc above {w tops} { global railpitch; return [expr {$w + 0.63 + $railpitch * ($tops - 1)}] }

set master 0.0
set slave 14.6

# Trunk columns of each inner net, which the rails reach out to
set reach {
    mirror {-0.4 3.0 23.0}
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
set mleft [expr {$master - 0.3}]
set mright [expr {$master + 12.84}]
set sleft [expr {$slave - 0.3}]
set sright [expr {$slave + 12.84}]

# Tails and mirror diode, l = 0.5 um, 1 um fingers as in the schematic. The
# two tails are split into four rows of twelve units, in an ABBA order that
# alternates from row to row, so both share one centroid.
set tails {A {mirror master_tail} B {mirror slave_tail}}
set tailx 2.86
set tailleft [expr {$tailx - 0.3}]
set tailright [expr {$tailx + 21.72}]
set taily {}
set y0 [below 1]
foreach pattern {ABBAABBAABBA BAABBAABBAAB ABBAABBAABBA BAABBAABBAAB} {
    lappend taily $y0
    row n $tailx $y0 0.5 1.0 $pattern $tails vss $tailleft $tailright
    set y0 [expr {$y0 + [above 1.0 2] + $gap + [below 1]}]
}
set diodex -1.4
row n $diodex [lindex $taily 0] 0.5 0.75 D {D {mirror mirror}} vss [expr {$diodex - 0.3}] [expr {$diodex + 2.36}]
set tailtop [expr {[lindex $taily end] + [above 1.0 2]}]

# Clock pairs: 24 um each, twelve 2 um fingers
set clocky [expr {$tailtop + $gap + [below 2]}]
row n $master $clocky 0.13 2.0 ABBAABBAABBA {A {gate_p master_sample} B {gate_n master_hold}} master_tail $mleft $mright
row n $slave $clocky 0.13 2.0 ABBAABBAABBA {A {gate_n slave_sample} B {gate_p slave_hold}} slave_tail $sleft $sright

# Hold pairs: half the sample pairs, 12 um each
set holdy [expr {$clocky + [above 2.0 3] + $gap + [below 2]}]
row n [expr {$master + 3.06}] $holdy 0.13 2.0 ABABAB {A {master_q master_qb} B {master_qb master_q}} master_hold $mleft $mright
row n [expr {$slave + 3.06}] $holdy 0.13 2.0 ABABAB {A {outp outn} B {outn outp}} slave_hold $sleft $sright

# Sample pairs: 24 um each, driven by the other latch
set sampley [expr {$holdy + [above 2.0 3] + $gap + [below 2]}]
row n $master $sampley 0.13 2.0 ABBAABBAABBA {A {outn master_qb} B {outp master_q}} master_sample $mleft $mright
row n $slave $sampley 0.13 2.0 ABBAABBAABBA {A {master_q outn} B {master_qb outp}} slave_sample $sleft $sright

# PMOS loads in one well, gates at vss
set loady [expr {$sampley + [above 2.0 3] + $gap + 0.3 + [below 1]}]
row p [expr {$master + 5.1}] $loady 0.13 3.35 AB {A {vss master_q} B {vss master_qb}} vdd $mleft $mright
row p [expr {$slave + 5.1}] $loady 0.13 3.35 AB {A {vss outp} B {vss outn}} vdd $sleft $sright
set loadtap [expr {$loady - 1.55}]
rect metal1 $mright [expr {$loadtap - 0.18}] $sleft [expr {$loadtap + 0.18}]
rect nwell [expr {$master + 4.6}] [expr {$loadtap - 0.5}] [expr {$slave + 7.94}] [expr {$loady + 3.85}]
rect metal2 $mright [expr {$loadtap + 0.55}] $sleft [expr {$loadtap + 0.85}]

# Clock gate rails run across both latches and out to the coupling network
set gaten [expr {$clocky - 0.85}]
set gatep [expr {$clocky - 0.85 - $railpitch}]
rect metal2 $mright [expr {$gaten - 0.15}] $sleft [expr {$gaten + 0.15}]
rect metal2 $mright [expr {$gatep - 0.15}] $sleft [expr {$gatep + 0.15}]
rect metal2 -8.15 [expr {$gaten - 0.15}] $mleft [expr {$gaten + 0.15}]
rect metal2 -9.15 [expr {$gatep - 0.15}] $mleft [expr {$gatep + 0.15}]
name gate_n metal2 -1.0 $gaten
name gate_p metal2 -1.0 $gatep

# Ground bus along the first tail row's tap, out under the passives
set bus [expr {[lindex $taily 0] - 1.55}]
rect metal1 -21.5 [expr {$bus - 0.18}] $sright [expr {$bus + 0.18}]
rail vss metal1 -21.5 $sright $bus

# Mirror: diode rails joined to the first tail row and out to R_level
set mirror [expr {[lindex $taily 0] - 0.85}]
rect metal2 [expr {$diodex + 2.36}] [expr {$mirror - 0.15}] $tailleft [expr {$mirror + 0.15}]
rect metal2 -4.25 [expr {$mirror - 0.15}] [expr {$diodex - 0.3}] [expr {$mirror + 0.15}]
trunk mirror -0.4
trunk mirror 3.0
trunk mirror 23.0
trunk vss 3.6
trunk vss 22.4

# Tail drains up to the clock pairs
trunk master_tail 4.2
trunk master_tail 10.0
trunk slave_tail 16.1
trunk slave_tail 21.8

# Latch nodes inside each column
trunk vss 0.4
trunk vss 26.8
trunk master_sample 1.2
trunk master_hold 2.0
trunk slave_sample 26.0
trunk slave_hold 25.2

# Cross-coupling between the latches on metal4
set link [expr {$sampley - 0.85}]
set links [list $link [expr {$link - 0.6}] [expr {$link - 1.2}] [expr {$link - 1.8}]]
trunk master_q 5.6 [lindex $links 0]
trunk outp 11.0 [lindex $links 1]
trunk master_qb 6.8 [lindex $links 2]
trunk outn 11.8 [lindex $links 3]
trunk master_q 14.9 [lindex $links 0]
trunk outp 19.6 [lindex $links 1]
trunk master_qb 15.5 [lindex $links 2]
trunk outn 20.8 [lindex $links 3]
link 5.6 14.9 [lindex $links 0]
link 19.6 11.0 [lindex $links 1]
link 6.8 15.5 [lindex $links 2]
link 20.8 11.8 [lindex $links 3]

# Bias resistors: each gate resistor ends on its clock rail, R_level on the
# mirror rail; the far ends gather on the ibias line
set rgate 9.78
set rlevel 6.53
passive rppd R_gate_p -3.0 [expr {$gatep + $rgate}] w 0.5 l 19 bar 0
passive rppd R_gate_n -5.5 [expr {$gaten + $rgate}] w 0.5 l 19 bar 0
passive rppd R_level -4.25 [expr {$mirror + $rlevel}] w 0.5 l 12.5 bar 0

set ibias -1.5
set topp [expr {$gatep + 2 * $rgate}]
set topn [expr {$gaten + 2 * $rgate}]
set toplevel [expr {$mirror + 2 * $rlevel}]
rect metal2 -5.5 [expr {$topn - 0.15}] [expr {$ibias + 0.15}] [expr {$topn + 0.15}]
rect metal2 -3.0 [expr {$topp - 0.15}] [expr {$ibias + 0.15}] [expr {$topp + 0.15}]
rect metal2 [expr {$ibias - 0.15}] [expr {$topp - 0.15}] [expr {$ibias + 0.15}] [expr {$topn + 0.15}]
rect metal2 -4.25 [expr {$toplevel - 0.15}] [expr {$ibias + 0.15}] [expr {$toplevel + 0.15}]
foreach y [list $topp $toplevel] {
    via23 $ibias $y
    via34 $ibias $y
}

# Coupling and level capacitors, bottom plates on metal5 to the left
set capx -15.4
set couplepy $gatep
set levely [expr {$couplepy - 12.0}]
set coupleny [expr {$couplepy + 12.0}]
passive cap_cmim C_level $capx $levely w 10 l 10
passive cap_cmim C_couple_p $capx $couplepy w 10 l 10
passive cap_cmim C_couple_n $capx $coupleny w 10 l 10

# C_level: bottom plate to the ground bus, top plate to the ibias line
rect metal5 [expr {$capx - 0.2}] -0.7 [expr {$capx + 0.2}] [expr {$levely - 5.0}]
via45 $capx -0.5
via34 $capx -0.5
via23 $capx -0.5
via12 $capx -0.5
square metal2 $capx -0.5 0.4
rect metal1 [expr {$capx - 0.13}] -0.5 [expr {$capx + 0.13}] $bus
rect metal6 -11.0 [expr {$levely - 0.82}] -9.0 [expr {$levely + 0.82}]
via56 -9.0 $levely
via45 -9.0 $levely
rect metal4 -9.18 [expr {$levely - 0.15}] [expr {$ibias + 0.18}] [expr {$levely + 0.15}]
rect metal4 [expr {$ibias - 0.18}] [expr {$levely - 0.15}] [expr {$ibias + 0.18}] [expr {$topp + 0.18}]

# C_couple_p: top plate straight down onto the gate_p rail
rect metal6 -11.0 [expr {$gatep - 0.82}] -9.0 [expr {$couplepy + 0.82}]
via56 -9.0 $gatep
via45 -9.0 $gatep
via34 -9.0 $gatep
via23 -9.0 $gatep

# C_couple_n: top plate down a metal3 strap to the gate_n rail
rect metal6 -11.0 [expr {$coupleny - 0.82}] -8.0 [expr {$coupleny + 0.82}]
via56 -8.0 $coupleny
via45 -8.0 $coupleny
via34 -8.0 $coupleny
rect metal3 -8.15 $gaten -7.85 $coupleny
via23 -8.0 $gaten

# Ports on metal in the top cell, in the schematic's order
proc pin {name index layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}
rect metal5 -21.4 [expr {$couplepy - 0.5}] -20.6 [expr {$couplepy + 0.5}]
rect metal5 -21.4 [expr {$coupleny - 0.5}] -20.6 [expr {$coupleny + 0.5}]
pin vdd 1 metal1 13.6 $loadtap
pin vss 2 metal1 -18.0 $bus
pin ibias 3 metal4 $ibias 10.0
pin clkp 4 metal5 -21.0 $couplepy
pin clkn 5 metal5 -21.0 $coupleny
pin outp 6 metal3 19.6 [lindex $links 1]
pin outn 7 metal3 20.8 [lindex $links 3]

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
