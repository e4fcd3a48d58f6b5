set out build/layout
file mkdir $out
random seed 20261
snap internal

# GEOMETRY HELPERS
proc s {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    paint $layer
}

proc vwire {layer x y1 y2 {half 0.1}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {half 0.15}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Via stack at one point. Pads on Metal2 to Metal4 are tall enough for the minimum metal area.
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        set layer [lindex $metals [expr {$level - 1}]]
        if {$level == 1} {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Cell generated once by the kit's generator, placed by its origin.
array set generated {}
proc generate {type params} {
    global generated
    set key "$type $params"
    if {[info exists generated($key)]} {return $generated($key)}
    set before [cellname list allcells]
    load scratch
    box 0 0 0 0
    eval magic::gencell sg13g2::$type scratch_instance $params
    foreach name [cellname list allcells] {
        if {[lsearch -exact $before $name] < 0} {set new $name}
    }
    select cell scratch_instance
    delete
    set generated($key) $new
    return $new
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [s $x] [s $y]
}

# ROW FRAME (um, shared by every column)
# READ is 0.3 um wide with 1 um to the shields on either side, which keeps its own wiring
# capacitance near 0.2 fF/um.
set y_plane_bottom 0.2
set y_shield_low 0.5
set y_read 1.8
set y_shield_high 3.1
set y_vss 3.95
set y_ndiff 4.85
set y_track0 8.95
set pitch_track 0.6

# MOS ROWS
# A device is {name type w l nf strip-nets gate-net}, with its strips listed left to right.
# NMOS strips rise on Metal2 and PMOS strips fall on Metal4 to the Metal3 tracks between the rows,
# so the two rows never meet on one layer. Supply strips go to their Metal1 rail instead, and the
# READ strip of S_r drops to the bus under the NMOS row.
proc place_row {target devices kind y_edge x_start keepouts} {
    global pins
    set x_gate_via [expr {$x_start + 0.5}]
    foreach device $devices {
        lassign $device name type w l nf strips gate options routing
        set finger [expr {double($w) / $nf}]
        set step [expr {$l + 0.38}]
        set span [expr {0.6 + $nf * $step}]
        foreach range $keepouts {
            lassign $range k1 k2
            if {$x_gate_via + $span + 0.1 > $k1 && $x_gate_via - 0.1 < $k2} {
                set x_gate_via [expr {$k2 + 0.1}]
            }
        }
        set x_strip0 [expr {$x_gate_via + 0.6}]
        set x_center [expr {$x_strip0 + $nf * $step / 2.0}]
        if {$kind eq "n"} {
            set y_origin [expr {$y_edge + $finger / 2.0 + 0.095}]
            set y_gate [expr {$y_edge + $finger + 0.22}]
            set y_strip [expr {$y_edge + $finger / 2.0}]
            set cell [generate $type "w $finger l $l nf $nf topc 1 botc 0 viagate 0 doports 0 $options"]
            if {$options ne ""} {split_contacts $cell n $finger $nf $step $strips}
        } else {
            set y_origin [expr {$y_edge - $finger / 2.0 - 0.095}]
            set y_gate [expr {$y_edge - $finger - 0.22}]
            set y_strip [expr {$y_edge - $finger / 2.0}]
            set cell [generate $type "w $finger l $l nf $nf topc 0 botc 1 viagate 0 doports 0 $options"]
            if {$options ne ""} {split_contacts $cell p $finger $nf $step $strips}
        }
        load $target
        place $cell $x_center $y_origin

        # VSS fence on Metal1 and Metal2 at the gate via, between this device's contacts and
        # those of the device before it
        if {[dict exists $routing fence]} {
            vwire m1 $x_gate_via $::y_vss [expr {$y_gate - 0.4}] 0.08
            vwire m2 $x_gate_via $::y_vss [expr {$y_gate - 0.6}]
        }

        # gate bar and its via
        set x_last_gate [expr {$x_strip0 + ($nf - 0.5) * $step}]
        rect m1 [expr {$x_gate_via - 0.16}] [expr {$y_gate - 0.08}] \
            [expr {$x_last_gate + max(0.13, $l / 2.0 + 0.05)}] [expr {$y_gate + 0.08}]
        stack $x_gate_via $y_gate 1 [expr {$kind eq "n" ? 2 : 4}]
        lappend pins [list $gate $x_gate_via $y_gate $kind]

        # strips
        # A device with options has one short contact on each strip, moved to the strip's end,
        # and a via on it. Strips of one net are joined on Metal2 at their end and leave from
        # one of them only, the first for the lower end and the last for the upper end unless
        # the routing names another. A linked net does not leave at all.
        set offset [expr {$options eq "" ? 0 : [contact_offset $finger]}]
        set x_read ""
        array unset joined
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set x [expr {$x_strip0 + $k * $step}]
            set lower [expr {[lsearch -exact $::lower_nets $net] >= 0}]
            set y_via [expr {$lower ? $y_strip - $offset : $y_strip + $offset}]
            if {$offset > 0} {
                rect m1 [expr {$x - 0.13}] [expr {$y_via - 0.18}] [expr {$x + 0.13}] [expr {$y_via + 0.18}]
                plain_via via1 $x $y_via
                if {$net ne "READ"} {
                    lappend joined($net) $x
                    if {[llength $joined($net)] > 1} {
                        hwire m2 $y_via [expr {[lindex $joined($net) 0] - 0.15}] [expr {$x + 0.15}] 0.1
                    }
                    set same [lsearch -exact -all $strips $net]
                    set exit [expr {$lower ? [lindex $same 0] : [lindex $same end]}]
                    if {[dict exists $routing exit $net]} {set exit [dict get $routing exit $net]}
                    if {$k != $exit} continue
                    if {[dict exists $routing link] && [dict get $routing link] eq $net} {
                        link_strip $net $x $y_via
                        continue
                    }
                }
            }
            if {$net eq "VSS" || $net eq "VDD"} {
                vwire m1 $x $y_strip [expr {$net eq "VSS" ? $::y_vss : $::y_vdd}]
                vwire m2 $x [expr {$y_strip - 0.375}] [expr {$y_strip + 0.375}]
            } elseif {$net eq "READ"} {
                vwire m2 $x [expr {$y_via + 0.15}] [expr {$::y_read - 0.15}]
                rect via2 [expr {$x - 0.1}] [expr {$::y_read - 0.1}] [expr {$x + 0.1}] [expr {$::y_read + 0.1}]
                lappend ::read_strips $x
                set x_read $x
            } elseif {$kind eq "n"} {
                lappend pins [list $net $x [expr {$y_via - min($offset, 0.15)}] n]
            } elseif {$offset > 0} {
                stack $x $y_via 2 4
                lappend pins [list $net $x $y_via p]
            } else {
                stack $x $y_strip 2 4
                lappend pins [list $net $x $y_strip p]
            }
        }
        set x_gate_via [expr {$x_strip0 + $nf * $step + 0.5}]

        # VSS strips on Metal1 and Metal2 between READ and the next gate, and below the other
        # strip of the read switch
        if {$x_read ne ""} {
            set x_other [expr {$x_read - $step}]
            vwire m1 $x_other $::y_vss [expr {$y_strip - 0.35}] 0.08
            # ends 0.5 um under the via of the other strip, whatever the finger
            vwire m2 $x_other $::y_vss [expr {$y_strip + $offset - 0.5}]
            set x_shield [expr {$x_read + 0.9}]
            set y_shield_top [expr {$::y_track0 - 0.45}]
            vwire m1 $x_shield $::y_vss $y_shield_top 0.15
            vwire m2 $x_shield $::y_vss $y_shield_top 0.15
            for {set y [expr {$y_edge + 0.3}]} {$y < $y_shield_top - 0.3} {set y [expr {$y + 1.0}]} {
                plain_via via1 $x_shield $y
            }
            set x_gate_via [expr {$x_shield + 0.9}]
        }
    }
    return $x_gate_via
}

# The kit's generator centres the contacts on the strips. For the read switch, the VB switch
# and the sample switch each contact is moved to the end of its strip, so that the contacts of
# the two nets no longer face each other across the gate. The sample switch has two cuts at each
# end to keep the contact resistance down.
set lower_nets {READ VIN VB}
array set split {}
proc contact_height {finger} {expr {$finger >= 2.0 ? 0.54 : 0.27}}
proc contact_offset {finger} {expr {$finger / 2.0 - 0.115 - [contact_height $finger] / 2.0}}
proc split_contacts {cell kind finger nf step strips} {
    global split lower_nets
    if {[info exists split($cell)]} return
    set split($cell) 1
    load $cell
    set diff ${kind}diff
    set contact ${kind}diffc
    set y_center [expr {$kind eq "n" ? -0.095 : 0.095}] ;# diffusion centre from the cell origin
    set half [expr {$finger / 2.0}]
    set reach [expr {[contact_height $finger] / 2.0}]
    set offset [contact_offset $finger]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $step}]
        set lower [expr {[lsearch -exact $lower_nets [lindex $strips $k]] >= 0}]
        set y [expr {$y_center + ($lower ? -$offset : $offset)}]
        box [s [expr {$x - 0.13}]] [s [expr {$y_center - $half}]] [s [expr {$x + 0.13}]] [s [expr {$y_center + $half}]]
        erase m1
        erase $contact
        rect $diff [expr {$x - 0.13}] [expr {$y_center - $half}] [expr {$x + 0.13}] [expr {$y_center + $half}]
        rect $contact [expr {$x - 0.08}] [expr {$y - $reach}] [expr {$x + 0.08}] [expr {$y + $reach}]
        rect m1 [expr {$x - 0.13}] [expr {$y - $reach}] [expr {$x - 0.08}] [expr {$y + $reach}]
        rect m1 [expr {$x + 0.08}] [expr {$y - $reach}] [expr {$x + 0.13}] [expr {$y + $reach}]
    }
}

# A strip that is linked on Metal3 to the riser of the same net in the previous device, so that
# it needs no riser of its own.
proc link_strip {net x y} {
    foreach pin $::pins {
        lassign $pin name x_pin y_pin kind
        if {$name eq $net && $kind eq "n"} {set x_riser $x_pin}
    }
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    plain_via via2 $x $y
    plain_via via2 $x_riser $y
    rect m3 [expr {min($x, $x_riser) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_riser) + 0.15}] [expr {$y + 0.15}]
}

# Each net gets one Metal3 track. Local nets are packed from the bottom, the shared ones sit above.
proc assign_tracks {nets shared} {
    global pins track
    set spans {}
    foreach net $nets {
        if {[lsearch -exact $shared $net] >= 0} continue
        set xs {}
        foreach pin $pins {if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.75 > $x1} {incr index}
        if {$index == [llength $ends]} {lappend ends $x2} else {lset ends $index $x2}
        set track($net) $index
    }
    return [llength $ends]
}

# VIN, VB and RTOP are drawn at the minimum width, which cuts the coupling where the risers
# of one cross the track of another.
proc track_half {net} {expr {$net in {VIN VB RTOP} ? 0.1 : 0.15}}

proc track_y {net} {
    global track y_track0 pitch_track
    return [expr {$y_track0 + $track($net) * $pitch_track}]
}

# Every pin to its track, and the track over the span of its pins.
proc route {nets} {
    global pins
    foreach net $nets {
        set y [track_y $net]
        set xs {}
        foreach pin $pins {
            lassign $pin name x y_pin kind
            if {$name ne $net} continue
            lappend xs $x
            if {$kind eq "n"} {
                vwire m2 $x $y_pin [expr {$y + 0.15}]
                plain_via via2 $x $y
            } else {
                vwire m4 $x $y_pin [expr {$y - 0.15}]
                plain_via via3 $x $y
            }
        }
        if {[llength $xs] > 0} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.15 / [track_half $net])}]
            hwire m3 $y $x1 $x2 [track_half $net]
        }
    }
}

proc pmos_pin_x {net} {
    foreach pin $::pins {
        if {[lindex $pin 0] eq $net && [lindex $pin 3] eq "p"} {return [lindex $pin 1]}
    }
}

proc plain_via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Supply rails, taps and well of one column section from x1 to x2. The well tap stops short of
# the section's ends, so the well encloses it at the ends of the row.
proc rails {x1 x2} {
    global y_vss y_vdd y_pdiff
    rect psd $x1 [expr {$y_vss - 0.25}] $x2 [expr {$y_vss + 0.25}]
    rect psc [expr {$x1 + 0.2}] [expr {$y_vss - 0.18}] [expr {$x2 - 0.2}] [expr {$y_vss + 0.18}]
    hwire m1 $y_vss $x1 $x2 0.3
    rect nwell $x1 [expr {$y_pdiff - 2.7}] $x2 [expr {$y_vdd + 0.7}]
    rect nsd [expr {$x1 + 0.3}] [expr {$y_vdd - 0.25}] [expr {$x2 - 0.3}] [expr {$y_vdd + 0.25}]
    rect nsc [expr {$x1 + 0.4}] [expr {$y_vdd - 0.18}] [expr {$x2 - 0.4}] [expr {$y_vdd + 0.18}]
    hwire m1 $y_vdd $x1 $x2 0.3
}

# VSS plane on Metal2 under the bus, tied to the rail and to both Metal3 shields.
# The plane is cut where an S_r drain comes down to READ.
proc shield_plane {x1 x2 cuts} {
    global y_plane_bottom y_vss y_shield_low y_shield_high
    set edges [list $x1]
    foreach x $cuts {lappend edges [expr {$x - 0.4}] [expr {$x + 0.4}]}
    lappend edges $x2
    foreach {a b} $edges {rect m2 $a $y_plane_bottom $b [expr {$y_vss + 0.3}]}
    foreach x $cuts {rect m2 [expr {$x - 0.4}] $y_plane_bottom [expr {$x + 0.4}] [expr {$::y_read - 0.45}]}
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 2.0}]} {
        set clear 1
        foreach cut $cuts {if {abs($x - $cut) < 1.0} {set clear 0}}
        if {!$clear} continue
        plain_via via1 $x $y_vss
        plain_via via2 $x $y_shield_low
        plain_via via2 $x $y_shield_high
    }
    hwire m3 $y_shield_low $x1 $x2
    hwire m3 $y_shield_high $x1 $x2
}

# MIM unit with the exits of both plates: the top plate through TopMetal1 to a Metal5 island,
# the bottom plate on Metal5, each ending in a Via4 for a Metal4 line downwards. In the array
# the top plate goes on down on Metal5 instead.
proc mim_unit {target w x_center x_top x_bot {top_via 1}} {
    global y_cap0 y_island y_top_via y_bot_via
    set plate [expr {$w / 2.0 + 0.6}]
    set unit [generate cap_cmim "w $w l $w"]
    load $target
    place $unit $x_center [expr {$y_cap0 + $plate}]

    rect m6 [expr {$x_top - 0.82}] [expr {$y_island - 0.82}] [expr {$x_top + 0.82}] [expr {$y_cap0 + 2.0}]
    rect m5 [expr {$x_top - 0.82}] [expr {$y_island - 0.82}] [expr {$x_top + 0.82}] [expr {$y_island + 0.82}]
    rect via5 [expr {$x_top - 0.31}] [expr {$y_island - 0.06}] [expr {$x_top + 0.31}] [expr {$y_island + 0.56}]
    if {$top_via} {
        plain_via via4 $x_top $y_top_via
        vwire m4 $x_top [expr {$y_top_via - 0.375}] [expr {$y_top_via + 0.375}]
    }

    rect m5 [expr {$x_bot - 0.3}] [expr {$y_bot_via - 0.2}] [expr {$x_bot + 0.3}] [expr {$y_cap0 + 0.3}]
    plain_via via4 $x_bot $y_bot_via
    vwire m4 $x_bot [expr {$y_bot_via - 0.375}] [expr {$y_bot_via + 0.375}]
}

# CELL DEVICES (dp_cell and dp_sample_switch)
set cell_nmos {
    {MN1  sg13_lv_nmos 8   0.5  4 {VIN BOT VIN BOT VIN} EN {diffcov 20 viasrc 0 viadrn 0}}
    {MSVB sg13_lv_nmos 6   0.3  2 {VB BOT VB} RSEL {diffcov 20 viasrc 0 viadrn 0} {exit {VB 2} link BOT fence 1}}
    {MSW  sg13_lv_nmos 4   0.3  2 {TOP VREF TOP} W_EN}
    {MSR  sg13_lv_nmos 1.25 0.13 1 {TOP READ} R_EN {diffcov 20 viasrc 0 viadrn 0}}
    {MNR  sg13_lv_nmos 1   0.13 1 {VSS R_EN} R_ENB}
    {MNR2 sg13_lv_nmos 1   0.13 1 {VSS R_N1} RSEL}
    {MNH  sg13_lv_nmos 0.5 0.13 1 {HOLD_B VSS} HOLD}
    {MNH2 sg13_lv_nmos 0.5 0.13 1 {VSS HOLD} RSEL}
    {MNH1 sg13_lv_nmos 0.5 0.13 1 {HOLD VSS} WSEL}
    {MNE  sg13_lv_nmos 1   0.13 1 {VSS EN} ENB}
    {MNE2 sg13_lv_nmos 1   0.13 1 {VSS E_N1} WSEL}
    {MNW  sg13_lv_nmos 1   0.13 1 {VSS W_EN} W_ENB}
    {MNW3 sg13_lv_nmos 1   0.13 1 {W_N2 VSS} WSEL}
    {MNR1 sg13_lv_nmos 1   0.13 1 {R_N1 R_ENB} RTOP}
    {MNE1 sg13_lv_nmos 1   0.13 1 {E_N1 ENB} SCLK_D}
    {MNW2 sg13_lv_nmos 1   0.13 1 {W_N2 W_N1} SCLK_D}
    {MNW1 sg13_lv_nmos 1   0.13 1 {W_N1 W_ENB} SCLK}
}
set cell_pmos {
    {MP1  sg13_lv_pmos 16  0.2  8 {BOT VIN BOT VIN BOT VIN BOT VIN BOT} ENB {diffcov 20 viasrc 0 viadrn 0}}
    {MSH  sg13_lv_pmos 1   0.13 1 {BOT VDD} HOLD_B}
    {MPH1 sg13_lv_pmos 1   0.13 1 {VDD H_P1} WSEL}
    {MPH2 sg13_lv_pmos 1   0.13 1 {H_P1 HOLD} RSEL}
    {MPH  sg13_lv_pmos 1   0.13 1 {HOLD_B VDD} HOLD}
    {MPW1 sg13_lv_pmos 0.5 0.13 1 {VDD W_ENB} WSEL}
    {MPR  sg13_lv_pmos 2   0.13 1 {R_EN VDD} R_ENB}
    {MPR1 sg13_lv_pmos 0.5 0.13 1 {R_ENB VDD} RSEL}
    {MPE  sg13_lv_pmos 2   0.13 1 {VDD EN} ENB}
    {MPE1 sg13_lv_pmos 1   0.13 1 {VDD ENB} WSEL}
    {MPW  sg13_lv_pmos 2   0.13 1 {W_EN VDD} W_ENB}
    {MPR2 sg13_lv_pmos 0.5 0.13 1 {VDD R_ENB} RTOP}
    {MPE2 sg13_lv_pmos 1   0.13 1 {ENB VDD} SCLK_D}
    {MPW3 sg13_lv_pmos 0.5 0.13 1 {VDD W_ENB} SCLK_D}
    {MPW2 sg13_lv_pmos 0.5 0.13 1 {W_ENB VDD} SCLK}
}
set cell_nets {EN ENB BOT TOP WSEL RSEL W_EN W_ENB W_N1 W_N2 E_N1 HOLD HOLD_B H_P1 R_ENB R_N1 R_EN
    VB VIN RTOP VREF SCLK SCLK_D}
set shared_nets {VB VIN RTOP VREF SCLK SCLK_D}

# CLOCK BUFFER DEVICES (dp_clock_buffer)
# MP4 is drawn as two fingers of 2 um so that it fits the row; w and l are those of the schematic.
set clock_nmos {
    {MN1 sg13_lv_nmos 1   0.13 1 {CLK_B VSS} CLK}
    {MN2 sg13_lv_nmos 3   0.13 2 {SCLK VSS SCLK} CLK_B}
    {MN3 sg13_lv_nmos 0.5 0.13 1 {DLY_B VSS} DLY}
    {MN4 sg13_lv_nmos 2   0.13 1 {SCLK_D VSS} DLY_B}
}
set clock_pmos {
    {MP1 sg13_lv_pmos 2   0.13 1 {CLK_B VDD} CLK}
    {MP2 sg13_lv_pmos 6   0.13 3 {SCLK VDD SCLK VDD} CLK_B}
    {MP3 sg13_lv_pmos 1   0.13 1 {DLY_B VDD} DLY}
    {MP4 sg13_lv_pmos 4   0.13 2 {SCLK_D VDD SCLK_D} DLY_B}
}
set clock_nets {CLK CLK_B DLY DLY_B SCLK SCLK_D}

# COLUMN PLAN
# The storage unit sits on the left of the column, and its plates leave downwards at x_bot and
# x_top through a gap that the PMOS row keeps clear. The gap is wide enough on the right for the
# VSS plate under the top plate's exit. The clocked gates are placed last in both rows, away
# from READ and the TOP wiring.
set x_cap 10.2
set x_bot 15.0
set x_top 17.5
set keepout [list [list [expr {$x_bot - 0.75}] [expr {$x_top + 1.5}]]]

# A first placement in a scratch cell gives the pins, so the tracks and the row heights.
set pins {}
set read_strips {}
set y_vdd 0
set y_pdiff 20
set end_n [place_row rows_trial $cell_nmos n $y_ndiff 0.0 {}]
set end_p [place_row rows_trial $cell_pmos p $y_pdiff 0.0 $keepout]
lappend pins [list TOP $x_top 0 p] [list BOT $x_bot 0 p]
set tracks_local [assign_tracks $cell_nets [concat $shared_nets TOP]]
# Above the local tracks TOP runs between two VSS lines, and the shared lines follow with an
# empty track between each two. VIN has a VSS line on either side, and one more VSS line parts
# the references from the clocks. The VSS lines run the whole row.
set index $tracks_local
set y_vss_tracks {}
foreach name {VSS TOP VSS VB {} VSS {} VIN {} VSS {} RTOP {} VREF VSS SCLK {} SCLK_D} {
    set y_track_last [expr {$y_track0 + $index * $pitch_track}]
    if {$name eq "VSS"} {
        lappend y_vss_tracks $y_track_last
    } elseif {$name ne ""} {
        set track($name) $index
    }
    incr index
}

set width [s [expr {ceil(10.0 * (max($end_n, $end_p, $x_cap + 9.7) + 0.3)) / 10.0}]]
set y_pdiff [expr {$y_track_last + 3.1}]
set y_vdd [expr {$y_pdiff + 0.8}]
set y_cap0 [expr {$y_pdiff + 4.0}]
set y_island [expr {$y_cap0 - 1.32}]
set y_top_via [expr {$y_island - 0.55}]
set y_bot_via [expr {$y_cap0 - 1.0}]
set y_vout_shield [expr {$y_cap0 + 19.4 + 0.9}]
set y_vout [expr {$y_vout_shield + 1.2}]
set height [s [expr {$y_vout + 1.0}]]
puts "column $width x $height um, $tracks_local local tracks"

# SWITCHES OF ONE CELL
set pins {}
set read_strips {}
place_row dp_array_switches $cell_nmos n $y_ndiff 0.0 {}
place_row dp_array_switches $cell_pmos p $y_pdiff 0.0 $keepout
lappend pins [list TOP $x_top [track_y TOP] p] [list BOT $x_bot $y_bot_via p]
load dp_array_switches
route $cell_nets

# VIN and VB rise on Metal2 about 6 um apart, which is inside the extraction's coupling halo.
# A VSS line continues the BOT riser up to the VSS line below VB and parts them.
foreach pin $pins {if {[lindex $pin 0] eq "BOT" && [lindex $pin 3] eq "n"} {set x_parting [lindex $pin 1]}}
set y_parting [lindex $y_vss_tracks 1]
vwire m2 $x_parting [expr {[track_y BOT] + 0.55}] [expr {$y_parting + 0.15}]
plain_via via2 $x_parting $y_parting

set x_read_strip [lindex $read_strips 0]
foreach net {WSEL RSEL RTOP} {set x_tie($net) [pmos_pin_x $net]}

# COLUMN
# Bus, shields, rails, shared tracks and the MIM unit, identical in all twenty columns.
load dp_array_column
shield_plane 0 $width [list $x_read_strip]
hwire m3 $y_read 0 $width
rails 0 $width
foreach net {VB VIN VREF SCLK SCLK_D} {hwire m3 [track_y $net] 0 $width [track_half $net]}
foreach y $y_vss_tracks {hwire m3 $y 0 $width}
mim_unit dp_array_column 18.2 $x_cap $x_top $x_bot 0
hwire m5 $y_vout 0 $width 0.3

# VOUT SHIELD
# A VSS line on Metal5 lies between the bottom plates and VOUT. It is cut where a feedback plate
# rises to VOUT, so each feedback column ties it to VSS on both sides of the cut.
proc vout_shield {x1 x2} {hwire m5 $::y_vout_shield $x1 $x2 0.3}
set x_shield_ties {5.0 25.0}

load dp_array_switches
vout_shield 0 $width

# TOP PLATE EXIT
# The top plate comes down on Metal5 over a VSS plate on Metal4, which covers the shared tracks
# and is tied to the VSS lines among them, and drops to its own track just below the plate.
proc exit_plate {y_bottom half} {
    global x_top y_island y_vss_tracks
    rect m4 [expr {$x_top - $half}] [expr {$y_bottom - 0.15}] [expr {$x_top + $half}] [expr {$y_island + 0.5}]
    foreach y $y_vss_tracks {
        if {$y < $y_bottom} continue
        plain_via via3 [expr {$x_top - 0.5}] $y
        plain_via via3 [expr {$x_top + 0.5}] $y
    }
}
set y_top [track_y TOP]
vwire m5 $x_top [expr {$y_top - 0.2}] $y_island 0.2
plain_via via4 $x_top $y_top
rect m4 [expr {$x_top - 0.13}] [expr {$y_top - 0.5}] [expr {$x_top + 0.13}] [expr {$y_top + 0.15}]
exit_plate [lindex $y_vss_tracks 1] 0.8

# FEEDBACK LINKS
# In the two feedback columns the top plate goes straight down to READ on Metal5 over the VSS
# plate, and the bottom plate up to the VOUT line.
load dp_array_feedback
vwire m5 $x_top [expr {$y_read - 0.2}] $y_island 0.2
plain_via via4 $x_top $y_read
plain_via via3 $x_top $y_read
vwire m4 $x_top [expr {$y_read - 0.375}] [expr {$y_read + 0.375}]
exit_plate $y_shield_high 2.0
# Over the tracks the plate is widened, since READ's fringe still reaches tracks several um to
# the side. It runs on into the right tie, because a gap there would fall under the wide-metal
# spacing of Metal4.
set x_plate_right [expr {[lindex $x_shield_ties 1] + 0.2}]
rect m4 [expr {$x_top - 7.0}] [expr {$y_shield_high - 0.25}] $x_plate_right [expr {$y_track_last + 0.6}]
plain_via via3 [expr {$x_top - 0.5}] $y_shield_high
plain_via via3 [expr {$x_top + 0.5}] $y_shield_high
rect m5 [expr {$x_bot - 0.3}] [expr {$y_cap0 + 19.1}] [expr {$x_bot + 0.3}] [expr {$y_vout + 0.3}]
vout_shield 0 [expr {$x_bot - 1.0}]
vout_shield [expr {$x_bot + 1.0}] $width
foreach x $x_shield_ties {
    vwire m4 $x [expr {$y_shield_high - 0.2}] [expr {$y_vout_shield + 0.2}] 0.2
    plain_via via3 $x $y_shield_high
    plain_via via4 $x $y_vout_shield
    foreach y $y_vss_tracks {plain_via via3 $x $y}
}

# CLOCK BUFFER
# The delay resistor lies across the top of the block and its capacitor under it.
set clock_width 41.0
set x_clock_cap 12.0
set x_clock_top 17.0
set x_clock_bot 14.5
set x_res 20.5
set y_res [expr {$y_cap0 + 17.0}]
set x_res_sclk [expr {$x_res - 18.28}]
set x_res_dly [expr {$x_res + 18.28}]
set clock_keepouts [list [list [expr {$x_res_sclk - 0.75}] [expr {$x_res_sclk + 0.75}]] \
    [list [expr {$x_clock_bot - 0.75}] [expr {$x_clock_top + 0.75}]]]
set pins {}
place_row dp_array_clock $clock_nmos n $y_ndiff 19.0 {}
place_row dp_array_clock $clock_pmos p $y_pdiff 19.0 $clock_keepouts
set resistor [generate rppd "w 0.5 l 36 bar 0 doports 0"]
load dp_array_clock
place $resistor $x_res $y_res 90
stack $x_res_sclk $y_res 2 4
stack $x_res_dly $y_res 2 4
lappend pins [list SCLK $x_res_sclk $y_res p] [list DLY $x_res_dly $y_res p] \
    [list DLY $x_clock_top $y_top_via p]
foreach net {CLK CLK_B DLY DLY_B} {unset -nocomplain track($net)}
assign_tracks $clock_nets {SCLK SCLK_D}
load dp_array_clock
route {CLK CLK_B DLY DLY_B}
route {SCLK SCLK_D}
foreach net {SCLK SCLK_D} {hwire m3 [track_y $net] 0 $clock_width}
set x_clock_label [pmos_pin_x CLK]
mim_unit dp_array_clock 14 $x_clock_cap $x_clock_top $x_clock_bot
vwire m4 $x_clock_bot $y_bot_via [expr {$y_shield_high - 0.15}]
plain_via via3 $x_clock_bot $y_shield_high
shield_plane 0 $clock_width {}
rails 0 $clock_width
vout_shield 0 $clock_width
vwire m5 $x_clock_cap [expr {$y_cap0 + 15.0}] $y_vout_shield 0.3

# ARRAY
# Columns left to right: dummy, feedback unit A, cells 0 to 15, feedback unit B, dummy.
load dp_array
for {set column 0} {$column < 20} {incr column} {
    set x0 [expr {$column * $width}]
    place dp_array_column $x0 0
    if {$column == 1 || $column == 18} {
        place dp_array_feedback $x0 0
    } else {
        place dp_array_switches $x0 0
    }
}
place dp_array_clock [expr {20 * $width}] 0

# RTOP reaches the sixteen cells only. The dummies have their own piece of the track, which is
# tied to VSS together with their selects.
hwire m3 [track_y RTOP] $width [expr {19 * $width}] [track_half RTOP]
foreach column {0 19} {
    set x0 [expr {$column * $width}]
    foreach net {WSEL RSEL RTOP} {
        set x [expr {$x0 + $x_tie($net)}]
        vwire m4 $x [track_y $net] [expr {$y_shield_high - 0.15}]
        plain_via via3 $x $y_shield_high
    }
}

# LABELS
proc port_label {name layer x y {port 1}} {
    box [s [expr {$x - 0.1}]] [s [expr {$y - 0.1}]] [s [expr {$x + 0.1}]] [s [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    if {$port} {port make}
}
set x_end [expr {20 * $width}]
port_label VIN m3 1.0 [track_y VIN]
port_label READ m3 1.0 $y_read
port_label VOUT m5 1.0 $y_vout
port_label VREF m3 1.0 [track_y VREF]
port_label VB m3 1.0 [track_y VB]
port_label CLK m3 [expr {$x_end + $x_clock_label}] [track_y CLK]
for {set cell 0} {$cell < 16} {incr cell} {
    set x0 [expr {($cell + 2) * $width}]
    port_label WSEL$cell m3 [expr {$x0 + $x_tie(WSEL)}] [track_y WSEL]
}
for {set cell 0} {$cell < 16} {incr cell} {
    set x0 [expr {($cell + 2) * $width}]
    port_label RSEL$cell m3 [expr {$x0 + $x_tie(RSEL)}] [track_y RSEL]
}
port_label RTOP m3 [expr {2 * $width + $x_tie(RTOP)}] [track_y RTOP]
port_label VDD m1 1.0 $y_vdd
port_label VSS m1 1.0 $y_vss
for {set cell 0} {$cell < 16} {incr cell} {
    set x0 [expr {($cell + 2) * $width}]
    port_label TOP$cell m3 [expr {$x0 + $x_top}] [track_y TOP] 0
    port_label BOT$cell m3 [expr {$x0 + $x_bot}] [track_y BOT] 0
}

# OUTPUT
foreach cell {scratch rows_trial} {catch {cellname delete $cell}}
load dp_array
select top cell
puts "dp_array [box values]"
gds write $out/dp_array.gds
quit -noprompt
