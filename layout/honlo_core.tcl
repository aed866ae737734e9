# Honlo core layout

set out build/layout
file mkdir $out
load honlo_core
snap internal

# Tank device sizes, in microns
set couple_side 25.95
set couple_columns 3
set couple_rows 2
set varactor_finger 25.0
set varactor_length 0.5
set varactor_fingers 41
set varactor_devices 2
set bank_width 8.22
set bank_length 7.63
set switch_finger 12.88
set tail_unit_fingers {9 8 8 8 8 9}

# Drawing primitives, in microns
proc q {v} { expr {round($v * 200.0) / 200.0} }
proc R {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc sq {layer x y h} { set x [q $x]; set y [q $y]; R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc hwire {layer x1 x2 y h} { R $layer [expr {min($x1,$x2)}] [expr {$y-$h}] [expr {max($x1,$x2)}] [expr {$y+$h}] }
proc vwire {layer x y1 y2 h} { R $layer [expr {$x-$h}] [expr {min($y1,$y2)}] [expr {$x+$h}] [expr {max($y1,$y2)}] }

# Place vias from metal $from up to metal $to
proc stack {x y from to} {
    set x [q $x]; set y [q $y]
    for {set k $from} {$k < $to} {incr k} {
        switch $k {
            1 { R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
                sq via1 $x $y 0.13; sq m2 $x $y 0.16 }
            2 { sq m2 $x $y 0.25; sq via2 $x $y 0.2; sq m3 $x $y 0.25 }
            3 { sq m3 $x $y 0.3; sq via3 $x $y 0.2; sq m4 $x $y 0.3 }
            4 { sq m4 $x $y 1.0; sq via4 $x $y 0.6; sq m5 $x $y 1.0 }
        }
    }
}

# Stop on a request past the generator's limits, which it would clamp with only a warning
proc check_limits {gen name pars} {
    set limits [sky130::${gen}_defaults]
    foreach {key bound test} {w wmax <= l lmax <= w wmin >= l lmin >=} {
        if {![dict exists $pars $key] || ![dict exists $limits $bound]} { continue }
        set value [dict get $pars $key]
        set limit [dict get $limits $bound]
        if {!([expr "$value $test $limit"])} {
            puts stderr "honlo_core: $name asks $key = $value, past the generator's $bound of $limit"
            exit 1
        }
    }
}

# Generate a kit device centred at (cx, cy); returns its bounding box
proc place {gen name pars cx cy} {
    check_limits $gen $name $pars
    box values 0 0 0 0
    eval [list magic::gencell sky130::$gen $name] $pars
    select cell $name
    set b [box values]
    set f [expr {1.0 / 200.0}]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) * $f / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) * $f / 2.0}]
    move to [q [expr {$cx - $hw}]]um [q [expr {$cy - $hh}]]um
    select clear
    return [list [expr {$cx-$hw}] [expr {$cy-$hh}] [expr {$cx+$hw}] [expr {$cy+$hh}]]
}

# Outline of a generated MIM unit, which carries its plate contact on the right
proc mim_size {w l} { list [expr {$w + 1.86}] [expr {$l + 0.4}] }

# MIM unit with its top plate brought up to metal5 beside the plate contact
proc mim {name w l cx cy} {
    set bb [place sky130_fd_pr__cap_mim_m3_1 $name [list w $w l $l ccov 20] $cx $cy]
    return $bb
}
proc mim_top {cx w cy} {
    set xm [expr {$cx - 0.73 - 0.1 * ($w - 0.4)}]
    set xv [q [expr {($cx - 0.73 - $w / 2.0 + $xm) / 2.0}]]
    R m4 [expr {$xv - 0.65}] [expr {$cy - 0.65}] [expr {$xm + 0.4}] [expr {$cy + 0.65}]
    sq via4 $xv $cy 0.6
    sq m5 $xv $cy 1.0
}
proc mim_dummy {cx w cy} {
    set xm [expr {$cx - 0.73 + 0.1 * ($w - 0.4)}]
    R m4 [expr {$xm - 0.4}] [expr {$cy - 0.5}] [expr {$cx + $w / 2.0 - 0.73 + 1.6}] [expr {$cy + 0.5}]
}

# MOS devices: record geometry for strapping
proc mos {name type w l nf cx cy} {
    global D
    set pars [list w $w l $l nf $nf]
    lappend pars viagt 100
    set bb [place sky130_fd_pr__${type}_01v8 $name $pars $cx $cy]
    set p [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    set D($name) [dict create cx $cx cy $cy w $w l $l nf $nf p $p type $type bb $bb]
    gate_bars $name
    return $bb
}
proc dv {name key} { global D; dict get $D($name) $key }
proc strips {name parity} {
    set nf [dv $name nf]; set p [dv $name p]; set cx [dv $name cx]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$parity eq "all" || ($parity eq "even" && $i % 2 == 0) || ($parity eq "odd" && $i % 2 == 1)} {
            lappend xs [expr {$cx + ($i - $nf / 2.0) * $p}]
        }
    }
    return $xs
}
proc gate_x {name j} {
    expr {[dv $name cx] + ($j + 0.5 - [dv $name nf] / 2.0) * [dv $name p]}
}
proc top_bar {name} { expr {[dv $name cy] + [dv $name w] / 2.0 + 0.30} }
proc bottom_bar {name} { expr {[dv $name cy] - [dv $name w] / 2.0 - 0.30} }
proc ring_top {name} { expr {[lindex [dv $name bb] 3] - ([dv $name type] eq "pfet" ? 0.265 : 0.21)} }

# Join every gate contact by a metal1 bar above and below the fingers
proc gate_bars {name} {
    set x1 [expr {[gate_x $name 0] - 0.23}]
    set x2 [expr {[gate_x $name [expr {[dv $name nf] - 1}]] + 0.23}]
    foreach y [list [top_bar $name] [bottom_bar $name]] {
        hwire m1 $x1 $x2 $y 0.14
    }
}

# Drop source or drain strips onto a metal2 track at y
proc sd_track {name parity y x1 x2} {
    foreach x [strips $name $parity] {
        R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        sq via1 $x $y 0.13
    }
    set xs [strips $name $parity]
    set lo [expr {min($x1, $x2, [lindex $xs 0] - 0.2)}]
    set hi [expr {max($x1, $x2, [lindex $xs end] + 0.2)}]
    hwire m2 $lo $hi $y 0.16
}

# Tie both gate bars to a metal2 track through a metal3 riser at x
proc gate_tie {name x ytrack} {
    set yt [top_bar $name]; set yb [bottom_bar $name]
    stack $x $yt 1 3
    stack $x $yb 1 3
    vwire m3 $x $yb $yt 0.2
    stack $x $ytrack 2 3
}

# Tie an n-well guard ring to a metal2 track through a metal3 riser at x
proc ring_tie {name x ytrack} {
    set yr [ring_top $name]
    stack $x $yr 1 3
    vwire m3 $x $yr $ytrack 0.2
    stack $x $ytrack 2 3
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2 index} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make $index
}

# Place devices left to right from x, with a gap between bounding boxes
proc row {specs x gap} {
    set placed {}
    foreach spec $specs {
        lassign $spec name type w l nf cy
        set width [mos_width $type $w $l $nf]
        mos $name $type $w $l $nf [q [expr {$x + $width / 2.0}]] $cy
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# Bounding-box width of a generated MOS device
proc mos_width {type w l nf} {
    set p [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    if {$type eq "nfet"} {
        set base [expr {$l < 0.2 ? 2.52 : 2.14 + 2 * $l}]
    } else {
        set base [expr {$l < 0.2 ? 3.11 : 2.25 + 2 * $l}]
        if {$l < 0.2} { return [expr {$base + ($nf - 3) * $p}] }
    }
    if {$nf == 1} { return [expr {$base - $p}] }
    return [expr {$base + ($nf - 2) * $p}]
}

# Floorplan
# Hold the vdd riser, wide metal3, 0.4 um clear of the vtune riser
set W 198.5
set Ytop 298.0
set yvtune 228.5
set yvdd 293.5
set pfet_rows {168.5 195.5}
set pfet_track 6.0

# Cross-coupled pairs: four devices a side in ABBA rows, dummies at the row ends
proc pair_rows {type w nf dummy_nf ys gap rail ts td} {
    set k 0
    foreach cy $ys order {{A B B A} {B A A B}} {
        set specs [list [list ${type}_d${k}l $type $w 0.15 $dummy_nf $cy]]
        set i 0
        foreach u $order {
            lappend specs [list ${type}_${u}${k}$i $type $w 0.15 $nf $cy]
            incr i
        }
        lappend specs [list ${type}_d${k}r $type $w 0.15 $dummy_nf $cy]
        set width [expr {2 * [mos_width $type $w 0.15 $dummy_nf] + 4 * [mos_width $type $w 0.15 $nf] + 5 * $gap}]
        set x0 [expr {-$width / 2.0}]
        row $specs $x0 $gap
        set x1 [expr {-$x0}]

        # Tracks: rail above and below, outp and outn between
        set yp [expr {$cy + $td}]; set yn [expr {$cy - $td}]
        set names [lmap s $specs {lindex $s 0}]
        foreach name $names {
            set unit [string index $name [expr {[string length $type] + 1}]]
            if {$unit eq "d"} {
                sd_track $name all [expr {$cy + $ts}] $x0 $x1
                sd_track $name all [expr {$cy - $ts}] $x0 $x1
                gate_tie $name [dv $name cx] [expr {$cy + $ts}]
                ring_tie $name [expr {[dv $name cx] + 0.8}] [expr {$cy + $ts}]
                continue
            }
            sd_track $name even [expr {$cy + $ts}] $x0 $x1
            sd_track $name even [expr {$cy - $ts}] $x0 $x1
            if {$unit eq "A"} {
                sd_track $name odd $yp -55 $x1
                gate_tie $name [dv $name cx] $yn
            } else {
                sd_track $name odd $yn $x0 55
                gate_tie $name [dv $name cx] $yp
            }
            ring_tie $name [expr {[dv $name cx] + ($type eq "pfet" ? 2.0 : 1.0)}] [expr {$cy + $ts}]
        }
        stack -55 $yp 2 5
        stack 55 $yn 2 5

        # Rail tracks reach the side rails (vss) or stay local (tail)
        if {$rail eq "vss"} {
            global W
            foreach y [list [expr {$cy + $ts}] [expr {$cy - $ts}]] {
                hwire m2 [expr {-$W + 2}] [expr {$W - 2}] $y 0.16
                stack [expr {-$W + 2}] $y 2 3
                stack [expr {$W - 2}] $y 2 3
            }
        }
        incr k
    }
}

proc pairs {} {
    global pfet_rows pfet_track
    pair_rows nfet 6.5 5 2 {138.0 150.0} 1.2 vss 2.3 0.8
    pair_rows pfet 23.125 10 2 $pfet_rows 1.4 tail $pfet_track 2.0
}

# Tail mirror: reference diode among the tail units, dummies at both ends
proc tail {} {
    global yvdd pfet_rows pfet_track tail_unit_fingers
    set cy 216.0
    # Keep the row inside the settle gate's riser at x = 36.5
    set gap 1.3
    set specs [list [list tail_dl pfet 10 0.5 2 $cy]]
    foreach i {0 1 2} { lappend specs [list tail_t$i pfet 10 0.5 [lindex $tail_unit_fingers $i] $cy] }
    lappend specs [list tail_ref pfet 10 0.5 2 $cy]
    foreach i {3 4 5} { lappend specs [list tail_t$i pfet 10 0.5 [lindex $tail_unit_fingers $i] $cy] }
    lappend specs [list tail_dr pfet 10 0.5 2 $cy]
    set width [expr {-$gap}]
    foreach spec $specs { set width [expr {$width + [mos_width pfet 10 0.5 [lindex $spec 4]] + $gap}] }
    set x0 [expr {-$width / 2.0}]
    set x1 [expr {-$x0}]
    row $specs $x0 $gap

    # Tracks: vdd on sources, tail and iref on drains, nbias above the row
    set yv [expr {$cy + 3.0}]; set yt $cy; set yi [expr {$cy - 3.0}]
    set ynb [expr {$cy + 6.6}]
    foreach spec $specs {
        set name [lindex $spec 0]
        set cx [dv $name cx]
        switch -glob $name {
            tail_d* {
                sd_track $name all $yv $x0 $x1
                gate_tie $name $cx $yv
            }
            tail_ref {
                sd_track $name even $yv $x0 $x1
                sd_track $name odd $yi $cx 36.7
                gate_tie $name $cx $yi
            }
            default {
                sd_track $name even $yv $x0 $x1
                sd_track $name odd $yt [expr {$x0 + 4}] [expr {$x1 - 4}]
                stack $cx [top_bar $name] 1 2
                vwire m2 $cx [top_bar $name] $ynb 0.16
            }
        }
        ring_tie $name [expr {$cx + 1.2}] $yv
    }
    hwire m2 [expr {$x0 + 4}] 64 $ynb 0.16

    # Sources up to the vdd bar
    foreach x [list [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] [expr {[dv tail_ref cx] - 1.2}]] {
        stack $x $yv 2 3
        vwire m3 $x $yv 231.0 0.3
    }

    # Tail node down to the PMOS pair's source tracks
    foreach name {pfet_d0l pfet_A00 pfet_B02 pfet_A03} {
        set x [expr {[lindex [dv $name bb] 2] + 0.7}]
        stack $x $yt 2 3
        vwire m3 $x $yt [expr {[lindex $pfet_rows 0] - $pfet_track}] 0.2
        foreach y $pfet_rows {
            stack $x [expr {$y + $pfet_track}] 2 3
            stack $x [expr {$y - $pfet_track}] 2 3
        }
    }

    # Enable switches beside the mirror
    tail_switches $cy $yi $ynb
}

# Enable switches and the tail-gate filter: the diode feeds the filter resistor and the
# settle transmission gate, pass joins the filtered node to the tail gate, off pulls it to vdd
proc tail_switches {cy yi ynb} {
    global yvdd Ytop settle_x settleb_x
    set yen [expr {$Ytop - 1.5}]
    set yv [expr {$cy + 3.0}]

    # Pass device: sources to nbias, drain down to the filter node
    mos pass nfet 10 0.15 2 40.0 $cy
    foreach x [strips pass even] {
        stack $x [expr {$cy + 1.2}] 1 3
        vwire m3 $x [expr {$cy + 1.2}] $ynb 0.2
        stack $x $ynb 2 3
    }
    set ynf 200.0
    set xd [strips pass odd]
    stack $xd [expr {$cy - 1.5}] 1 3
    vwire m3 $xd [expr {$cy - 1.5}] $ynf 0.2
    stack $xd $ynf 2 3
    gate_side pass 48.5
    gate_tie pass 48.5 $yen
    vwire m3 48.5 [bottom_bar pass] $Ytop 0.2

    # Off device
    set yoff [expr {$ynb + 3.0}]
    mos off pfet 2 0.15 1 54.0 $yoff
    lassign [strips off all] xs xo
    set ys [expr {$yoff + 0.6}]; set yd [expr {$yoff - 0.6}]
    stack $xs $ys 1 3
    stack $xs [ring_top off] 1 3
    vwire m3 $xs $ys $yvdd 0.2
    stack $xs $yvdd 3 4
    stack $xo $yd 1 2
    hwire m2 $xo 55.8 $yd 0.16
    stack 55.8 $yd 2 3
    vwire m3 55.8 $yd $ynb 0.2
    stack 55.8 $ynb 2 3
    gate_side off 52.3
    gate_tie off 52.3 $yen
    vwire m3 52.3 [bottom_bar off] $yen 0.2
    hwire m2 48.5 52.3 $yen 0.16

    # Settle transmission gate across the filter resistor
    set cyg 201.0
    mos settle_n nfet 4 0.15 1 27.0 $cyg
    mos settle_p pfet 4 0.15 1 34.5 $cyg
    foreach name {settle_n settle_p} {
        sd_track $name even [expr {$cyg + 1.0}] 26.5 36.7
        sd_track $name odd [expr {$cyg - 1.0}] 26.9 47.6
    }
    stack 36.5 [expr {$cyg + 1.0}] 2 3
    vwire m3 36.5 [expr {$cyg + 1.0}] $yi 0.2
    stack 36.5 $yi 2 3

    # Tie the n-well right of its ring, clear of the tail row's metal3
    hwire m1 35.1 35.5 [ring_top settle_p] 0.115
    ring_tie settle_p 35.5 $yv
    hwire m2 32.0 35.5 $yv 0.16
    foreach {name x y} {settle_n 25.3 196.0 settle_p 32.8 196.7} {
        gate_side $name $x
        stack $x [bottom_bar $name] 1 3
        vwire m3 $x $y [bottom_bar $name] 0.2
        stack $x $y 2 3
    }
    hwire m2 25.3 $settle_x 196.0 0.16
    hwire m2 32.8 $settleb_x 196.7 0.16
    foreach {x y} [list $settle_x 196.0 $settleb_x 196.7] { stack $x $y 2 3 }

    # Filter node up past the filter MIM to the resistor's far end
    stack 47.4 $ynf 2 3
    vwire m3 47.4 $ynf 251.26 0.2

    # Pins of the mirror
    hwire m2 36.5 62.7 $yi 0.16
    stack 62.5 $yi 2 3
    vwire m3 62.5 208.74 $Ytop 0.2
    pin iref m3 62.3 [expr {$Ytop - 1}] 62.7 $Ytop 3
    pin en m3 48.3 [expr {$Ytop - 1}] 48.7 $Ytop 4
}

# Filter resistor as series segments beside the mirror, filter MIM above it
proc tail_filter {} {
    global yvdd Ytop
    set n 27
    set l 40.52
    set cy 230.0
    set x0 67.0
    set yt [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + 2.4 * $i}]
        place sky130_fd_pr__res_high_po_0p35 filter_r$i [list l $l] $x $cy
        if {$i > 0} {
            set yj [expr {$i % 2 == 1 ? $yt : $yb}]
            hwire m1 [expr {$x - 2.4}] $x $yj 0.13
        }
    }
    stack $x0 $yb 1 2
    hwire m2 62.5 $x0 $yb 0.16
    stack 62.5 $yb 2 3
    set xe [expr {$x0 + 2.4 * ($n - 1)}]
    stack $xe $yt 1 2
    hwire m2 47.4 $xe $yt 0.16
    stack 47.4 $yt 2 3

    # Six MIM units, top plates on the filter node, bottom plates on vdd
    foreach cx {-34.07 -2.01 30.05} {
        foreach cy {245.0 275.6} {
            mim filter_c[expr {int($cx)}]_[expr {int($cy)}] 29.0 29.0 $cx $cy
            foreach dy {-8 0 8} { mim_top $cx 29.0 [expr {$cy + $dy}] }
        }
    }
    R m3 -49.5 230.3 45.48 290.3
    R m5 -48.0 231.0 44.0 289.6
    R m5 44.0 239.0 48.4 241.0
    stack 47.4 240.0 3 5
    foreach x {-30.0 0.0 30.0} {
        R m3 [expr {$x - 1.0}] 290.0 [expr {$x + 1.0}] [expr {$yvdd + 0.3}]
        stack $x $yvdd 3 4
    }
}

# Settle inverter among the bit drivers
proc settle_inverter {} {
    global settle_x settleb_x
    column settle_inv 72.0 0.5 pfet 1 vdd 12.5 1
    vwire m3 70.5 0 18.5 0.2
    pin settle m3 70.3 0 70.7 1.0 5
    stack 70.5 18.5 2 3
    hwire m2 70.5 $settle_x 18.5 0.16
    stack $settle_x 18.5 2 3
    vwire m3 $settle_x 18.5 196.0 0.2
    vwire m3 72.24 12.5 19.2 0.2
    stack 72.24 19.2 2 3
    hwire m2 72.24 $settleb_x 19.2 0.16
    stack $settleb_x 19.2 2 3
    vwire m3 $settleb_x 19.2 196.7 0.2
}

# Extend both gate bars sideways to x
proc gate_side {name x} {
    foreach y [list [top_bar $name] [bottom_bar $name]] {
        set xe [expr {[dv $name cx] + ($x > [dv $name cx] ? -0.3 : 0.3)}]
        hwire m1 $xe $x $y 0.14
        R m1 [expr {$x-0.2}] [expr {$y-0.14}] [expr {$x+0.2}] [expr {$y+0.14}]
    }
}

# Bank: unit MIMs in two mirrored halves with a dummy ring, bit centroids on the centre row
set bank_pattern {
    {d 4 4 4 4 3 d}
    {4 3 2 1 4 3 4}
    {4 3 2 0 2 3 4}
    {4 3 2 1 4 3 4}
    {d 4 4 4 4 3 d}
}
set bank_y0 73.0
set bank_x0 28.875
# Space the units for Magic's 1.34 um from a top plate to the next unit's bottom plate (capm.11).
# The top plate sits 0.2 um inside the unit's left and lower edges.
lassign [mim_size $bank_width $bank_length] bank_w bank_h
set bank_pitch [list [expr {$bank_w + 1.14}] [expr {$bank_h + 1.14}]]
proc bank_unit {x y} { expr {0} }
proc a_x {k side} { expr {$side * (23.0 - $k)} }

# Plate via inset from the unit's right edge, clear of the top plate
proc bank_via_x {} {
    global bank_width
    expr {$bank_width / 2.0 - 0.345}
}

proc bank {} {
    global bank_pattern bank_y0 bank_x0 bank_pitch bank_width bank_length
    lassign $bank_pitch px py
    set dx [bank_via_x]
    foreach side {-1 1} {
        set half [expr {$side < 0 ? "p" : "n"}]
        set track_span [dict create]
        for {set r 0} {$r < 7} {incr r} {
            set uy [expr {$bank_y0 + 3.545 + $r * $py}]
            for {set c 0} {$c < 9} {incr c} {
                set ux [expr {$side * ($bank_x0 + (8 - $c) * $px)}]
                set bit d
                if {$r >= 1 && $r <= 5 && $c >= 1 && $c <= 7} {
                    set bit [lindex $bank_pattern [expr {$r - 1}] [expr {$c - 1}]]
                }
                if {$side > 0} { set ux [expr {$ux + 1.46}] }
                set name bank_${half}_${r}_$c
                mim $name $bank_width $bank_length $ux $uy
                if {$bit eq "d"} {
                    # Dummy: both plates on vss, since a floating plate leaves ngspice a singular matrix
                    mim_dummy $ux $bank_width $uy
                    stack [expr {$ux + $dx}] [expr {$uy - 3.2}] 2 3
                    continue
                }
                mim_top $ux $bank_width $uy
                set ty [expr {$uy - 2.6 + 1.2 * $bit}]
                set vx [expr {$ux + $dx}]
                stack $vx $ty 2 3
                set ax [a_x $bit $side]
                hwire m2 $vx $ax $ty 0.16
            }
        }

        # Dummy lines out to the vss rail
        global W
        for {set r 0} {$r < 7} {incr r} {
            set y [expr {$bank_y0 + 3.545 + $r * $py - 3.2}]
            set xin [expr {$side * $bank_x0 + ($side > 0 ? 1.46 : 0) + $dx}]
            hwire m2 $xin [expr {$side * ($W - 2)}] $y 0.16
            stack [expr {$side * ($W - 2)}] $y 2 3
        }

        # Bit lines from the array down to the switches and resistors
        foreach k {0 1 2 3 4} {
            set ax [a_x $k $side]
            set ytop [expr {$bank_y0 + 3.545 + 5 * $py + 2.2}]
            vwire m3 $ax [bank_res_top $k] $ytop 0.2
            for {set r 1} {$r <= 5} {incr r} {
                set row [lindex $bank_pattern [expr {$r - 1}]]
                if {[lsearch $row $k] >= 0} {
                    stack $ax [expr {$bank_y0 + 3.545 + $r * $py - 2.6 + 1.2 * $k}] 2 3
                }
            }
        }

        # Tank sheet over the active units
        set x1 [expr {$side * ($bank_x0 + 7 * $px + 4.5)}]
        set x2 [expr {$side * ($bank_x0 + 1 * $px - 4.5)}]
        R m5 [expr {min($x1,$x2)}] [expr {$bank_y0 + $py - 1.0}] [expr {max($x1,$x2)}] [expr {$bank_y0 + 6 * $py + 0.2}]
    }
}

# Bias resistors: series segments of one length per bit, a side left of the axis
set res_len {0 21.855 7 1 25.335 3 2 12.535 3 3 18.4 1 4 8.8 1}
set res_cy 41.0
proc bank_res_top {k} {
    global res_len res_cy
    set l [dict get [res_info $k] l]
    expr {$res_cy + $l / 2.0 + 1.0}
}
proc bank_res_bottom {k} {
    global res_cy
    set l [dict get [res_info $k] l]
    expr {$res_cy - $l / 2.0 - 1.0}
}
proc res_info {k} {
    global res_len
    foreach {bit l n} $res_len { if {$bit == $k} { return [dict create l $l n $n] } }
}

proc bank_resistors {} {
    global res_cy
    set slot 0
    set first [dict create]
    foreach k {4 3 2 1 0} {
        set l [dict get [res_info $k] l]
        set n [dict get [res_info $k] n]
        set yt [bank_res_top $k]; set yb [bank_res_bottom $k]
        foreach side {-1 1} {
            set half [expr {$side < 0 ? "a" : "b"}]
            for {set i 0} {$i < $n} {incr i} {
                set x [expr {$side * (3.0 + 2.4 * ($slot + $i))}]
                place sky130_fd_pr__res_high_po_0p35 res_${half}${k}_$i [list l $l] $x $res_cy
                if {$i > 0} {
                    set yj [expr {$i % 2 == 1 ? $yt : $yb}]
                    hwire m1 [expr {$x - $side * 2.4}] $x $yj 0.13
                }
                if {$i == 0} { dict set first $k$half $x }
                if {$i == $n - 1} {
                    stack $x $yt 1 2
                    hwire m2 $x [a_x $k $side] $yt 0.16
                    stack [a_x $k $side] $yt 2 3
                }
            }
            stack [dict get $first $k$half] $yb 1 2
        }
        hwire m2 [dict get $first ${k}a] [dict get $first ${k}b] $yb 0.16
        incr slot $n
    }
}

# Bank switches side by side below the array
set switch_cy 64.5
proc bank_switches {} {
    global switch_cy switch_finger
    set specs {}
    foreach k {4 3 2 1 0} {
        lappend specs [list switch$k nfet $switch_finger 0.15 [expr {1 << $k}] $switch_cy]
    }
    set width 0
    foreach s $specs { set width [expr {$width + [mos_width nfet $switch_finger 0.15 [lindex $s 4]] + 1.2}] }
    row $specs [expr {-($width - 1.2) / 2.0}] 1.2
    foreach k {0 1 2 3 4} {
        set name switch$k
        set ya [expr {$switch_cy + 0.4 + 0.9 * $k}]
        set yb [expr {$switch_cy - 0.4 - 0.9 * $k}]
        set xs [strips $name all]
        sd_track $name even $ya [a_x $k -1] [lindex $xs end]
        sd_track $name odd $yb [lindex $xs 0] [a_x $k 1]
        stack [a_x $k -1] $ya 2 3
        stack [a_x $k 1] $yb 2 3
    }
}
proc switch_gate_x {k} { gate_x switch$k 0 }

# Bit drivers along the bottom edge
set driver_x {4 -84.0 3 -64.0 2 -44.0 1 30.0 0 50.0}
set ydrv {vss 11.0 vdd 14.0 high 14.7 bias 15.4}

# Two devices facing each other across the rails: an nfet below with its source on vss,
# above it a pfet or nfet with its source on the named rail, drains joined
proc column {name x wn top wt rail yout joined} {
    global ydrv
    set cyn [expr {9.0 - $wn / 2.0}]
    set cyt [expr {16.0 + $wt / 2.0}]

    # A missing gate contact shifts the device inside its guard ring
    place sky130_fd_pr__nfet_01v8 ${name}_n [list w $wn l 0.15 nf 1 topc 0] $x [expr {$cyn - 0.155}]
    if {$top eq "pfet"} {
        place sky130_fd_pr__pfet_01v8 ${name}_p [list w $wt l 0.15 nf 1 botc 0 viagt 100] $x [expr {$cyt + 0.18}]
    } else {
        place sky130_fd_pr__nfet_01v8 ${name}_t [list w $wt l 0.15 nf 1 botc 0] $x [expr {$cyt + 0.155}]
    }
    set xs [expr {$x - 0.24}]; set xd [expr {$x + 0.24}]
    set ys [dict get $ydrv $rail]

    # Sources to the rails, drains joined
    vwire m1 $xs 9.0 11.13 0.115
    stack $xs 11.0 1 2
    vwire m1 $xs [expr {$ys - 0.13}] 16.0 0.115
    stack $xs $ys 1 2
    vwire m1 $xd 9.0 16.0 0.115
    stack $xd $yout 1 3

    # Gate bars brought out left of the devices
    set yb [expr {$cyn - $wn / 2.0 - 0.3}]
    set yt [expr {$cyt + $wt / 2.0 + 0.3}]
    hwire m1 [expr {$x + 0.23}] [expr {$x - 1.7}] $yb 0.14
    hwire m1 [expr {$x + 0.23}] [expr {$x - 1.7}] $yt 0.14
    stack [expr {$x - 1.5}] $yb 1 3
    stack [expr {$x - 1.5}] $yt 1 3
    if {$joined} { vwire m3 [expr {$x - 1.5}] $yb $yt 0.2 }

    # N-well to vdd
    if {$top eq "pfet"} {
        set yr [expr {$cyt + $wt / 2.0 + 0.715 + 0.115}]
        stack [expr {$x - 0.6}] $yr 1 3
        vwire m3 [expr {$x - 0.6}] 14.0 $yr 0.2
        stack [expr {$x - 0.6}] 14.0 2 3
    }
    return [list $yb $yt]
}

proc drivers {} {
    global driver_x ydrv W
    foreach {k x} $driver_x {
        set x2 [expr {$x + 6.0}]
        set x3 [expr {$x + 12.0}]

        # Inverse of the bit, switch gate between vss and high, resistor end between vss and bias
        lassign [column drv${k}_inv $x 1 pfet 2 vdd 12.5 1] yb1
        column drv${k}_on $x2 2 pfet 4 high 13.2 1
        lassign [column drv${k}_off $x3 2 nfet 2 bias 12.5 0] yb3 yt3

        # Bit from the code pin to both inverting gates
        vwire m3 [expr {$x - 1.5}] 0 $yb1 0.2
        pin code$k m3 [expr {$x - 1.7}] 0 [expr {$x - 1.3}] 1.0 [expr {13 - $k}]
        stack [expr {$x - 1.5}] 5.0 2 3
        hwire m2 [expr {$x - 1.5}] [expr {$x3 - 1.5}] 5.0 0.16
        stack [expr {$x3 - 1.5}] 5.0 2 3
        vwire m3 [expr {$x3 - 1.5}] 5.0 $yb3 0.2

        # Inverse bit to the switch driver and the bias pass device
        hwire m2 [expr {$x + 0.24}] [expr {$x3 - 1.5}] 12.5 0.16
        stack [expr {$x2 - 1.5}] 12.5 2 3
        stack [expr {$x3 - 1.5}] 12.5 2 3
        vwire m3 [expr {$x3 - 1.5}] 12.5 $yt3 0.2

        # Resistor end up to the bias resistors
        set yoff [bank_res_bottom $k]
        set xo3 [expr {$x3 + 0.24}]
        vwire m3 $xo3 12.5 $yoff 0.2
        stack $xo3 $yoff 2 3
        hwire m2 $xo3 0 $yoff 0.16

        # Switch gate up to the switch
        set yon [expr {22.0 + 0.6 * $k}]
        set xo [expr {$x2 + 0.24}]
        set xg [switch_gate_x $k]
        vwire m3 $xo 13.2 $yon 0.2
        stack $xo $yon 2 3
        hwire m2 $xo $xg $yon 0.16
        stack $xg $yon 2 3
        vwire m3 $xg $yon [top_bar switch$k] 0.2
        stack $xg [bottom_bar switch$k] 1 3
        stack $xg [top_bar switch$k] 1 3
    }

    # Rails along the drivers
    foreach {rail y} $ydrv {
        set edge [expr {$rail eq "vss" ? $W - 2 : $W - 7}]
        if {$rail in {vss vdd}} {
            hwire m2 -$edge $edge $y 0.16
            foreach x [list -$edge $edge] { stack $x $y 2 3 }
        } else {
            hwire m2 -96.0 141.0 $y 0.16
        }
    }
}

# Divider for the bank's off-state bias and switch-gate rails, with a MIM on each rail
proc bank_bias {} {
    global ydrv
    set cy 25.0
    set l 1.24
    set x0 80.0
    set pitch 3.6
    set n 19
    set bb [place sky130_fd_pr__res_high_po_1p41 divider_1 [list l $l] $x0 $cy]
    set yt [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    for {set i 2} {$i <= $n} {incr i} {
        set x [expr {$x0 + ($i - 1) * $pitch}]
        place sky130_fd_pr__res_high_po_1p41 divider_$i [list l $l] $x $cy
        set yj [expr {$i % 2 == 0 ? $yt : $yb}]
        hwire m1 [expr {$x - $pitch}] $x $yj 0.2
    }

    # Ends and taps down to the rails
    foreach {i y rail} [list 1 $yb vss 19 $yt vdd 8 $yb bias 17 $yt high] {
        set x [expr {$x0 + ($i - 1) * $pitch}]
        if {$i == 8 || $i == 17} { set x [expr {$x + $pitch / 2.0}] }
        stack $x $y 1 3
        vwire m3 $x $y [dict get $ydrv $rail] 0.2
        stack $x [dict get $ydrv $rail] 2 3
    }

    # Rail capacitors, bottom plates on vss
    foreach {rail cx} {bias 112.0 high 152.0} {
        set cy 47.0
        set bb [mim rail_$rail 30.0 30.0 $cx $cy]
        mim_top $cx 30.0 $cy
        set xv [expr {[lindex $bb 0] - 2.0}]
        R m5 $xv [expr {$cy - 1.0}] [expr {$cx - 10.0}] [expr {$cy + 1.0}]
        stack $xv $cy 3 5
        vwire m3 $xv $cy [dict get $ydrv $rail] 0.2
        stack $xv [dict get $ydrv $rail] 2 3
        set xp [expr {$cx + 8.0}]
        vwire m3 $xp [dict get $ydrv vss] [lindex $bb 1] 0.4
        stack $xp [dict get $ydrv vss] 2 3
    }
}

# Varactors, coupling MIMs and gate resistors, mirrored about the axis
set couple_inner 61.0
set couple_top 207.3
set couple_gap 1.2
lassign [mim_size $couple_side $couple_side] couple_w couple_h
set couple_outer [expr {$couple_inner + $couple_columns * $couple_w + ($couple_columns - 1) * $couple_gap}]
set varactor_gate_x [expr {$couple_outer + 2.5}]
set varactor_width [mos_width pfet $varactor_finger $varactor_length $varactor_fingers]
set vtune_x [expr {$varactor_gate_x + 3.0 + $varactor_width + 2.4}]

# Run the settle risers up beside the vtune riser, where the column has no metal3
set settle_x [q [expr {$vtune_x - 1.0}]]
set settleb_x [q [expr {$vtune_x - 1.8}]]

proc varactors {} {
    global yvtune couple_side couple_columns couple_rows couple_inner couple_top couple_gap couple_w couple_h couple_outer
    global varactor_finger varactor_length varactor_fingers varactor_devices varactor_gate_x varactor_width vtune_x

    # Coupling block and varactor column, from the axis out
    set uw $couple_w; set uh $couple_h; set gap $couple_gap; set outer $couple_outer
    set bottom [expr {$couple_top - $couple_rows * $uh - ($couple_rows - 1) * $gap}]
    set ymid [expr {($couple_top + $bottom) / 2.0}]
    set xg $varactor_gate_x
    set vx [expr {$xg + 3.0 + $varactor_width / 2.0}]
    set xt $vtune_x
    set pitch [expr {$varactor_finger + 2.19 + 1.4}]
    # Centre the column on the block. Its metal2 tracks must clear the pair rows' vss tracks and the
    # settle lines, which cross the column, so recheck them whenever the sizes change.
    set y0 [expr {$ymid - ($varactor_devices - 1) * $pitch / 2.0}]
    set spread [expr {0.27 * $couple_side}]

    foreach side {-1 1} {
        set half [expr {$side < 0 ? "p" : "n"}]
        set xgs [expr {$side * $xg}]
        set xts [expr {$side * $xt}]
        set xa [expr {$side * $couple_inner}]; set xb [expr {$side * $outer}]

        # Coupling MIM of equal units
        set i 0
        for {set column 0} {$column < $couple_columns} {incr column} {
            for {set row 0} {$row < $couple_rows} {incr row} {
                set x [expr {$side * ($couple_inner + $uw / 2.0 + $column * ($uw + $gap))}]
                set y [expr {$couple_top - $uh / 2.0 - $row * ($uh + $gap)}]
                mim couple_${half}$i $couple_side $couple_side $x $y
                foreach dy [list -$spread 0 $spread] { mim_top $x $couple_side [expr {$y + $dy}] }
                incr i
            }
        }
        R m3 [expr {min($xa,$xb)}] $bottom [expr {max($xa,$xb)}] $couple_top
        R m5 [expr {min($xa,$xb)}] $bottom [expr {max($xa,$xb)}] $couple_top
        R m5 [expr {min($side * 50.0, $xa)}] $bottom [expr {max($side * 50.0, $xa)}] $couple_top

        # Varactors stacked in a column, wide fingers to keep the extracted device count low
        set cx [expr {$side * $vx}]
        for {set k 0} {$k < $varactor_devices} {incr k} {
            set cy [expr {$y0 + $k * $pitch}]
            set name var_${half}$k
            mos $name pfet $varactor_finger $varactor_length $varactor_fingers $cx $cy
            foreach dy {-8.0 0.0 8.0} {
                sd_track $name all [expr {$cy + $dy}] $xts $cx
                stack $xts [expr {$cy + $dy}] 2 3
            }
            ring_tie $name [expr {$cx + 1.0}] [expr {$cy + 8.0}]
            set yb [top_bar $name]
            hwire m1 $cx $xgs $yb 0.14
            stack $xgs $yb 1 3
            if {$k == 0} { hwire m3 $xgs $xb $yb 1.0 }
        }
        vwire m3 $xts [expr {$y0 - 8.0}] $yvtune 0.2
        stack $xts $yvtune 3 4
        vwire m3 $xgs 148.4 $yb 0.2

        # Gate bias resistor
        place sky130_fd_pr__res_high_po_0p35 rgate_$half {l 1.2} $xgs 150.0
        stack $xgs 152.3 1 2
        stack $xgs 148.4 1 3
    }
    set xe [expr {$xt + 0.5}]
    hwire m4 -$xe $xe $yvtune 0.5
    pin vtune m4 -$xe [expr {$yvtune - 0.5}] [expr {1.0 - $xe}] [expr {$yvtune + 0.5}] 6
}

# Tank buses, supply rails and the remaining pins
proc buses {} {
    global W Ytop yvdd bank_y0
    foreach side {-1 1} {
        set x1 [expr {$side * 50.0}]; set x2 [expr {$side * 60.0}]
        R m5 [expr {min($x1,$x2)}] [expr {$bank_y0 + 7.0}] [expr {max($x1,$x2)}] $Ytop
        set xs [expr {$side * ($W - 2)}]; set xv [expr {$side * ($W - 7)}]
        vwire m3 $xs 0 153.0 2.0
        vwire m3 $xv 11.0 [expr {$yvdd + 1.5}] 2.0
        stack $xs 1.5 3 4
        stack $xv $yvdd 3 4
    }
    R m4 -$W 0 $W 3.0
    R m4 -$W [expr {$yvdd - 1.5}] $W [expr {$yvdd + 1.5}]
    pin vdd m4 -$W [expr {$yvdd - 1.5}] [expr {-$W + 4}] [expr {$yvdd + 1.5}] 1
    pin vss m4 -$W 0 [expr {-$W + 4}] 3.0 2
    pin outp m5 -60.0 [expr {$Ytop - 2}] -50.0 $Ytop 7
    pin outn m5 50.0 [expr {$Ytop - 2}] 60.0 $Ytop 8
}

pairs
tail
bank_switches
bank_resistors
bank
drivers
bank_bias
settle_inverter
tail_filter
varactors
buses

select top cell
drc catchup
drc check
drc catchup
puts "honlo_core: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "honlo_core: [llength $boxes] x $why at [lrange $boxes 0 5]"
}
set here [pwd]
cd $out
writeall force honlo_core
gds write honlo_core.gds
cd $here
puts "honlo_core: wrote $out/honlo_core.gds"
quit -noprompt
