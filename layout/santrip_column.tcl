# Santrip column layout

set top santrip_column
set outdir build/layout
units microns

# Round to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Draw a via with pads on both metals
set below {via1 m1 via2 m2 via3 m3 via4 m4}
set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {type x y {padx 0.3} {pady 0.3}} {
    rect [dict get $::below $type] [expr {$x - $padx / 2}] [expr {$y - $pady / 2}] \
        [expr {$x + $padx / 2}] [expr {$y + $pady / 2}]
    rect [dict get $::above $type] [expr {$x - $padx / 2}] [expr {$y - $pady / 2}] \
        [expr {$x + $padx / 2}] [expr {$y + $pady / 2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal 1 to metal 4, with pads long enough for the minimum area
proc stack {x y} {
    via via1 $x $y 0.3 0.48
    via via2 $x $y 0.3 0.48
    via via3 $x $y 0.3 0.48
}

# Draw a vertical line of minimum width
proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Label a port in the schematic's order
proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    select area label
    port make [expr {[lsearch $::port_order $name] + 1}]
    select clear
}

# Take the port order of the schematic
set port_order {}
for {set i 0} {$i < 16} {incr i} {lappend port_order wwl$i}
for {set i 0} {$i < 16} {incr i} {lappend port_order rwl$i}
lappend port_order wbl wblb pre_n az az_n stepf stepr stepz reg open open_n park park_n \
    vbn vbp dout vdd vddsa vss

# Draw one device in its own cell and measure its contacts, as the kit's
# generators always draw at the origin
set devices [dict create]
proc device_cell {kind w l side} {
    global devices top
    set name [string map {. p} "${kind}_w${w}_l${l}_$side"]
    if {[dict exists $devices $name]} {return $name}
    if {$side eq "up"} {
        set gates {topc 1 botc 0}
    } else {
        set gates {topc 0 botc 1}
    }
    set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0] $gates]
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw $params
    if {$kind eq "nmos"} {set contact ndc} else {set contact pdc}
    select top cell
    set bbox [box values]
    box values -20um -20um 20um 20um
    select clear
    select area pc
    set gate [select bbox]
    set gx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set gy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    box values -20um -20um ${gx}um 20um
    select clear
    select area $contact
    set left [select bbox]
    box values ${gx}um -20um 20um 20um
    select clear
    select area $contact
    set right [select bbox]
    select clear
    dict set devices $name [dict create bbox $bbox gx $gx gy $gy left $left right $right]
    load $top
    return $name
}

# Record the track height of each net in a channel and the span of its pins
set tracks [dict create]
set spans [dict create]

proc span {net x} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Join a pin to its track, its metal 1 link or its rail
proc join_pin {net x y layer} {
    global tracks links rails
    if {[dict exists $links $net]} {
        dict lappend links $net [list $x $y]
        return
    }
    if {[dict exists $rails $net]} {
        stack $x $y
        dict lappend rails $net $x
        return
    }
    set ty [dict get $tracks $net]
    if {$layer eq "m2"} {
        vline m2 $x $y $ty
        via via2 $x $ty 0.2 0.3
    } else {
        vline m4 $x $y $ty
        via via3 $x $ty 0.2 0.3
    }
    span $net $x
}

# Place a device with its bottom (up) or top (down) edge on the row line,
# and wire its left, gate and right terminals to the nets given
proc place {kind w l side x row nets {gate_layer ""}} {
    global devices
    set name [device_cell $kind $w $l $side]
    set info [dict get $devices $name]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set gx [dict get $info gx]
    set gy [dict get $info gy]
    set ox [expr {$x - $gx}]
    if {$side eq "up"} {
        set oy [expr {$row - $by1}]
        set pin [expr {$row - 0.2}]
        set gpin [expr {$oy + $gy + 0.2}]
        set layer m2
    } else {
        set oy [expr {$row - $by2}]
        set pin [expr {$row + 0.2}]
        set gpin [expr {$oy + $gy - 0.2}]
        set layer m4
    }
    box values [snap $ox]um [snap $oy]um [snap $ox]um [snap $oy]um
    getcell $name child 0 0

    # Strap each contact to its pin beside the device

    if {$l > 0.45} {set reach 0.6} else {set reach 0.5}
    lassign $nets left gate right
    foreach contact [list [dict get $info left] [dict get $info right]] net [list $left $right] \
        sign {-1 1} {
        lassign $contact cx1 cy1 cx2 cy2
        set cx [expr {$ox + ($cx1 + $cx2) / 2.0}]
        set px [expr {$x + $sign * $reach}]
        if {$side eq "up"} {
            set cy [expr {$oy + $cy2}]
        } else {
            set cy [expr {$oy + $cy1}]
        }
        rect m1 [expr {$cx - 0.13}] $pin [expr {$cx + 0.13}] $cy
        rect m1 [expr {min($cx - 0.13, $px - 0.15)}] [expr {$pin - 0.15}] \
            [expr {max($cx + 0.13, $px + 0.15)}] [expr {$pin + 0.15}]
        pin_via $net $px $pin $layer
    }

    # Take the gate pin off the far side of the device
    rect m1 [expr {$x - 0.15}] [expr {$gpin - 0.15}] [expr {$x + 0.15}] [expr {$gpin + 0.15}]
    if {$gate_layer eq ""} {set gate_layer $layer}
    pin_via $gate $x $gpin $gate_layer

    # Lengthen the gate pad, whose line can be too short for the metal 2 area
    if {$gate_layer eq "m2"} {
        rect m2 [expr {$x - 0.15}] [expr {$gpin - 0.15}] [expr {$x + 0.15}] [expr {$gpin + 0.33}]
    }
    join_pin $gate $x $gpin $gate_layer
    foreach net [list $left $right] sign {-1 1} {
        join_pin $net [expr {$x + $sign * $reach}] $pin $layer
    }
}

# Put a via on a pin, unless it is linked in metal 1 or stacked to a rail
proc pin_via {net x y layer} {
    global links rails
    if {[dict exists $links $net] || [dict exists $rails $net]} {return}
    if {$layer eq "m2"} {
        via via1 $x $y
    } else {
        stack $x $y
    }
}

# Draw a substrate or well tap with its pin on the tap
proc tap {type x y net layer} {
    if {$type eq "ptap"} {
        rect psd [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
        rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    } else {
        rect nsd [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
        rect nsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$layer eq "m2"} {
        via via1 $x $y
    } else {
        stack $x $y
    }
    join_pin $net $x $y $layer
}

# Link neighbouring pins in metal 1
proc draw_links {} {
    global links
    dict for {net pins} $links {
        if {[llength $pins] < 2} continue
        set xs {}
        foreach p $pins {lappend xs [lindex $p 0]}
        set y [lindex [lindex $pins 0] 1]
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
}

# Draw the tracks of a channel over their spans and any given extent
proc draw_tracks {extent} {
    global tracks spans
    dict for {net y} $tracks {
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] x1 x2
        } else {
            lassign [dict get $spans $net] x1 x2
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] s1 s2
            set x1 [expr {min($x1, $s1)}]
            set x2 [expr {max($x2, $s2)}]
        }

        # Lengthen a track that only turns a via to the metal 3 area
        if {$x2 - $x1 < 0.2} {
            set middle [expr {($x1 + $x2) / 2}]
            set x1 [expr {$middle - 0.1}]
            set x2 [expr {$middle + 0.1}]
        }
        rect m3 [expr {$x1 - 0.15}] [expr {$y - $::track / 2}] [expr {$x2 + 0.15}] [expr {$y + $::track / 2}]
    }
}

# Start a channel with its tracks from the bottom up. Nets grouped in one
# slot share a track height over separate spans, and "-" leaves a slot empty.
proc channel {names y0 pitch} {
    global tracks spans links
    set tracks [dict create]
    set spans [dict create]
    set links [dict create]
    set y $y0
    foreach slot $names {
        foreach net $slot {
            if {$net ne "-"} {dict set tracks $net $y}
        }
        set y [expr {$y + $pitch}]
    }
}

# Mark nets that join neighbouring pins only
proc linked {args} {
    global links
    foreach net $args {dict set links $net {}}
}

# Start the column
load $top
set pitch 0.6
set track 0.3
set width 25.0
set rails [dict create]
set links [dict create]

# Place the rails of the array in metal 4. The shields stand well off rbl,
# because the bitline's wiring load slows its fall and the ss fast trip
# must still come inside the window.
set rbl_x 9.0
set vdd_x 6.4
set vss_x 10.9

# Draw the lower sense amplifier row, gates below and pins up in metal 4.
# The channel keeps a at the top, beside the upper row, with b and an empty
# slot between it and x. y shares the slot of x beyond the end of x, clear
# of b.
puts "santrip_column: sense amplifier"
set row0 1.4
channel {open_n park park_n reg stepz vbn vbp az az_n open o ob dout vddsa r5 vss - {x y} - b a} \
    [expr {$row0 + 0.95}] $pitch
linked om kn kp on
tap ptap 0.8 [expr {$row0 - 0.5}] vss m4
foreach {kind w l nets x} {
    nmos 0.15 0.13 {o open_n kn} 1.85
    nmos 0.15 0.13 {kn ob vss} 3.4
    nmos 0.15 0.13 {ob o vss} 4.95
    nmos 0.6 0.13 {dout o vss} 6.5
    pmos 1.2 0.13 {dout o vddsa} 8.05
    pmos 0.3 0.13 {ob o vddsa} 9.6
    pmos 0.15 0.13 {vddsa ob kp} 11.7
    pmos 0.15 0.13 {kp open o} 13.25
    pmos 0.6 0.13 {o open_n on} 14.8
    pmos 0.6 0.13 {on y vddsa} 16.35
    pmos 0.3 0.13 {b park_n vddsa} 17.9
    nmos 0.3 0.13 {vss y om} 19.55
    nmos 0.3 0.13 {om open o} 21.1
    nmos 1 0.13 {y reg r5} 22.65
} {
    place $kind $w $l down $x $row0 $nets
}
tap ntap 10.65 [expr {$row0 - 0.5}] vddsa m4
tap ptap 23.7 [expr {$row0 - 0.5}] vss m4
rect nwell [expr {8.05 - 0.775}] [expr {$row0 - 2.2}] [expr {17.9 + 0.775}] [expr {$row0 + 0.35}]
draw_links

# Draw the upper row, gates above and pins down in metal 2. The devices on
# a sit together under the exit of a from the array, and the second stage
# with both its switches beside them. The input devices of both
# stages take their gates down in metal 4, off the device.
set row1 [expr {[dict get $tracks a] + 0.95}]
linked t1 t2

# Stack the middle nodes of the step pairs straight up from their pins, so
# that they drop from the array without a track
dict set rails mf {}
dict set rails mr {}
tap ptap 0.8 [expr {$row1 + 0.5}] vss m2
foreach {kind w l nets gate_layer x} {
    nmos 0.15 0.5 {vss stepz mf} m2 2.0
    nmos 0.5 0.13 {r5 x a} m2 3.75
    nmos 0.5 0.13 {a park vss} m2 5.3
    nmos 0.45 0.13 {a az x} m2 6.85
    nmos 0.66 0.4 {vss vbn t1} m2 8.45
    nmos 2 0.13 {t1 a x} m4 10.05
    pmos 4 0.13 {x a vddsa} m4 11.65
    pmos 1.5 0.13 {a az_n x} m2 13.2
    pmos 1.32 0.4 {vddsa vbp t2} m2 15.3
    pmos 2 0.13 {t2 b y} m4 16.9
    pmos 0.15 0.13 {y az_n b} m2 18.45
    nmos 1 0.13 {y b vss} m4 20.1
    nmos 0.5 0.13 {y az b} m2 21.65
    nmos 0.15 0.5 {mr stepz vss} m2 23.3
} {
    place $kind $w $l up $x $row1 $nets $gate_layer
}
tap ntap 14.25 [expr {$row1 + 0.5}] vddsa m2
tap ptap 24.65 [expr {$row1 + 0.5}] vss m2
rect nwell [expr {11.65 - 0.775}] [expr {$row1 - 0.35}] [expr {18.45 + 0.775}] [expr {$row1 + 5.0}]
draw_links

# Place the capacitor array of 2 um MIM units, the coupling units in the
# upper row and SF1, SF2, C2, SR2 and SR1 in the lower row
puts "santrip_column: capacitor array"
set cap_x0 3.2
# Keep the units 4.5 um apart, as a TopVia1 of a in a gap must clear the
# contacts on both sides by 1.17 um
set cap_pitch 4.5
set row_a [expr {$row1 + 6.4}]
set row_b [expr {$row_a + 4.0}]
load mim_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2 l 2 nx 1 ny 1 doports 0}]
load $top
for {set k 0} {$k < 5} {incr k} {
    foreach y [list $row_a $row_b] {
        box values [snap [expr {$cap_x0 + $k * $cap_pitch}]]um [snap $y]um \
            [snap [expr {$cap_x0 + $k * $cap_pitch}]]um [snap $y]um
        getcell mim_unit child 0 0
    }
}
proc cap_x {k} {
    return [expr {$::cap_x0 + $k * $::cap_pitch}]
}

# Draw a TopVia1 with its pads
proc top_via {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Join the top plates of a in TopMetal1 along the upper row, and drop it
# through TopVia1 in the gaps beside C2 onto the bottom plates of SF2 and
# SR2. Take a out below SF2. TopMetal1 keeps 0.6 um off every other plate,
# so it can't run down the 1.3 um gaps, and the vias sit as low in the strip
# as its enclosure allows, to keep the metal 5 beside the rbl plates short.
set exit_a [expr {$row_a - 2.6}]
set a_x [cap_x 1]
rect m6 [expr {[cap_x 0] - 0.82}] [expr {$row_b - 0.82}] [expr {[cap_x 4] + 0.82}] [expr {$row_b + 0.82}]
set a_via [expr {$row_b - 0.19}]
foreach gap {1 2} plate {1 3} {
    set gx [expr {[cap_x $gap] + $cap_pitch / 2}]
    rect m5 [expr {$gx - 0.31}] [expr {$a_via - 0.31}] [expr {$gx + 0.31}] [expr {$a_via + 0.31}]
    rect via5 [expr {$gx - 0.31}] [expr {$a_via - 0.31}] [expr {$gx + 0.31}] [expr {$a_via + 0.31}]
    rect m5 [expr {$gx - 0.1}] [expr {$row_a + 1.4}] [expr {$gx + 0.1}] $a_via
    if {$plate > $gap} {set edge [expr {[cap_x $plate] - 1.6}]} else {set edge [expr {[cap_x $plate] + 1.6}]}
    rect m5 [expr {min($gx, $edge)}] [expr {$row_a + 1.4}] [expr {max($gx, $edge)}] [expr {$row_a + 1.7}]
}
rect m5 [expr {$a_x - 0.31}] [expr {$exit_a - 0.31}] [expr {$a_x + 0.31}] [expr {$row_a - 1.6}]
via via4 $a_x $exit_a

# Bridge the bottom plates of rbl along their top edge and take rbl up
for {set k 0} {$k < 4} {incr k} {
    rect m5 [expr {[cap_x $k] + 1.6}] [expr {$row_b + 1.3}] [expr {[cap_x [expr {$k + 1}]] - 1.6}] [expr {$row_b + 1.6}]
}
set exit_b [expr {$row_b + 2.6}]
rect m5 [expr {$rbl_x - 0.31}] [expr {$row_b + 1.3}] [expr {$rbl_x + 0.31}] [expr {$exit_b + 0.31}]
via via4 $rbl_x $exit_b

# Join the top plates of each step pair in TopMetal1 and drop the middle
# node from the outer unit straight onto the pin of its discharge device
set drop_y [expr {$row1 + 2.0}]
foreach net {mf mr} outer {0 4} inner {1 3} pin {2.6 22.7} {
    set ox [cap_x $outer]
    set ix [cap_x $inner]
    rect m6 [expr {min($ox, $ix) - 0.82}] [expr {$row_a - 0.82}] [expr {max($ox, $ix) + 0.82}] [expr {$row_a + 0.82}]
    rect m6 [expr {$ox - 0.82}] $drop_y [expr {$ox + 0.82}] $row_a
    rect m6 [expr {min($ox, $pin) - 0.82}] [expr {$drop_y - 0.82}] [expr {max($ox, $pin) + 0.82}] [expr {$drop_y + 0.82}]
    top_via $pin $drop_y
    via via4 $pin $drop_y
    vline m4 $pin $drop_y [expr {$row1 - 0.2}]
}

# Take the step lines off the outer bottom plates
foreach net {stepf stepr} k {0 4} sign {-1 -1} {
    set tab [expr {[cap_x $k] + $sign * 1.3}]
    rect m5 [expr {$tab - 0.3}] [expr {$exit_a - 0.31}] [expr {$tab + 0.3}] [expr {$row_a - 1.6}]
    via via4 $tab $exit_a 0.3 0.5
    label_port $net m4 $tab [expr {$exit_a - 0.2}]
}

# Take x off the bottom plate of C2, and b off its top plate, under the x
# exit and onto the gate line of M3
set x_tab [expr {[cap_x 2] + 1.3}]
set x_x 15.0
rect m5 [expr {$x_tab - 0.3}] [expr {$exit_a - 0.31}] [expr {$x_tab + 0.3}] [expr {$row_a - 1.6}]
rect m5 [expr {$x_tab - 0.3}] [expr {$exit_a - 0.31}] [expr {$x_x + 0.31}] [expr {$exit_a + 0.31}]
via via4 $x_x $exit_a
set b_y [expr {$exit_a - 1.0}]
set b_x 16.4
rect m6 [expr {[cap_x 2] - 0.82}] $b_y [expr {[cap_x 2] + 0.82}] $row_a
top_via [cap_x 2] $b_y
rect m5 [expr {[cap_x 2] - 0.31}] [expr {$b_y - 0.31}] [expr {$b_x + 0.31}] [expr {$b_y + 0.31}]
via via4 $b_x $b_y
rect m4 [expr {$b_x - 0.15}] [expr {$b_y - 0.15}] 17.0 [expr {$b_y + 0.15}]
set exits(a) [list $a_x $exit_a]
set exits(x) [list $x_x $exit_a]
set exits(b) [list 16.9 $b_y]

# Run the exits down to the sense amplifier's tracks in metal 4
foreach net {a x b} {
    lassign $exits($net) px py
    set ty [dict get $tracks $net]
    vline m4 $px $py $ty
    via via3 $px $ty
    span $net $px
}

# Draw and label the sense amplifier's tracks
set sa_ports {open_n park park_n reg stepz vbn vbp az az_n open dout vddsa}
set extent [dict create]
foreach net $sa_ports {dict set extent $net [list 0.3 [expr {$width - 0.3}]]}
dict set extent vss [list 0.3 [expr {$width - 0.3}]]
draw_tracks $extent
foreach net $sa_ports {
    label_port $net m3 0.4 [dict get $tracks $net]
}
set sa_vss [dict get $tracks vss]

# Draw the precharge device over its own tracks, with its drain on the rbl rail
puts "santrip_column: precharge"
set pre_channel [expr {$row_b + 4.0}]
channel {vss vdd pre_n} $pre_channel $pitch
dict set rails rbl {}
set row2 [expr {$pre_channel + 3 * $pitch + 0.6}]
place pmos 1 0.13 up [expr {$rbl_x + 0.5}] $row2 {rbl pre_n vdd}
tap ntap [expr {$rbl_x + 1.55}] [expr {$row2 + 0.5}] vdd m2
rect nwell [expr {$rbl_x - 0.3}] [expr {$row2 - 0.35}] [expr {$rbl_x + 2.1}] [expr {$row2 + 1.7}]
draw_tracks [dict create vss [list $vss_x $vss_x] vdd [list $vdd_x $vdd_x] \
    pre_n [list 0.3 [expr {$width - 0.3}]]]
label_port pre_n m3 0.4 [dict get $tracks pre_n]
set pre_vss [dict get $tracks vss]
set pre_vdd [dict get $tracks vdd]

# Draw a bit cell as one row of devices under its tracks, with supplies and
# bitlines stacked straight up to the rails
set cell_height 3.1
proc bitcell {index y0} {
    global rbl_x width tracks
    set row [expr {$y0 + 0.45}]
    channel {qb q wwl rwl} [expr {$row + 0.75}] 0.5
    linked rmid
    set x [expr {$rbl_x + 0.5}]
    foreach {kind w l nets} {
        nmos 0.5 0.13 {rbl rwl rmid}
        nmos 0.5 0.13 {rmid qb vss}
        nmos 0.45 0.13 {vss qb q}
        nmos 0.3 0.13 {q wwl wbl}
    } {
        place $kind $w $l up $x $row $nets
        set x [expr {$x + 1.55}]
    }
    set x [expr {$x - 0.5}]
    tap ptap $x [expr {$row + 0.2}] vss m2
    set x [expr {$x + 1.05}]
    foreach {kind w l nets} {
        nmos 0.3 0.13 {wblb wwl qb}
        nmos 0.45 0.13 {qb q vss}
    } {
        place $kind $w $l up $x $row $nets
        set x [expr {$x + 1.55}]
    }
    set nwell_x $x
    place pmos 0.15 0.13 up $x $row {qb q vdd}
    set x [expr {$x + 1.05}]
    tap ntap $x [expr {$row + 0.2}] vdd m2
    set x [expr {$x + 1.05}]
    place pmos 0.15 0.13 up $x $row {vdd qb q}
    rect nwell [expr {$nwell_x - 0.775}] [expr {$row - 0.35}] [expr {$x + 0.75}] [expr {$row + 1.2}]
    draw_links
    draw_tracks [dict create wwl [list 0.3 [expr {$width - 0.3}]] rwl [list 0.3 [expr {$width - 0.3}]]]
    label_port wwl$index m3 0.4 [dict get $tracks wwl]
    label_port rwl$index m3 0.4 [dict get $tracks rwl]
}

# Stack the bit cells
puts "santrip_column: bit cells"
set array_y0 [expr {$row2 + 2.4}]
set track 0.2
foreach net {wbl wblb vss vdd} {dict set rails $net {}}
for {set i 0} {$i < 16} {incr i} {
    bitcell $i [expr {$array_y0 + $i * $cell_height}]
}
set array_top [expr {$array_y0 + 16 * $cell_height}]
set first_pin [expr {$array_y0 + 0.25}]

# Run rbl between the vdd and vss shields, from its exit off the array
vline m4 $rbl_x $exit_b $array_top
vline m4 $vdd_x $exit_b $array_top
vline m4 $vss_x $exit_b $array_top
via via3 $vdd_x $pre_vdd
via via3 $vss_x $pre_vss

# Join the sense amplifier's vss to the precharge track along the right
# edge, to keep supply metal out from under the capacitor array
set edge_x [expr {$width - 0.45}]
vline m4 $edge_x $sa_vss $pre_vss
via via3 $edge_x $sa_vss
via via3 $edge_x $pre_vss

# Run the write bitlines
foreach net {wbl wblb} {
    set x [lindex [lsort -unique -real [dict get $rails $net]] 0]
    vline m4 $x $first_pin $array_top
    label_port $net m4 $x [expr {$array_top - 0.3}]
}

# Join the cells' supply rails on the precharge tracks
foreach net {vss vdd} y [list $pre_vss $pre_vdd] shield [list [list $vss_x $edge_x] $vdd_x] {
    set xs [lsort -unique -real [dict get $rails $net]]
    foreach x $xs {
        vline m4 $x $y $array_top
        via via3 $x $y
    }
    set all [lsort -real [concat $xs $shield]]
    rect m3 [expr {[lindex $all 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $all end] + 0.15}] [expr {$y + 0.15}]
}
label_port vdd m4 $vdd_x [expr {$array_top - 0.3}]
label_port vss m4 $vss_x [expr {$array_top - 0.3}]

# Check the layout and write the GDS
select top cell
drc check
drc catchup
set count [drc list count total]
puts "santrip_column: Magic DRC errors $count"
file mkdir $outdir
gds write $outdir/$top.gds
puts "santrip_column: wrote $outdir/$top.gds"
quit -noprompt
