drc off
snap internal
units internal
crashbackups stop

set out [file normalize build/layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag] vfc_gm.gds
load vfc_gm -silent

# DRAWING HELPERS
# um to Magic's internal unit of 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.38
    square m4 $x $y 0.36
    square via3 $x $y 0.32
}

# Stacked via1 and via2, from metal1 up to metal3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Stacked via2 and via3, from metal2 up to metal4, with the metal3 pad at its minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    square m3 $x $y 0.5
}

# Tap strip with contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Tap ring. The side strips keep their contacts clear of the corners, where two contact
# arrays would otherwise meet.
proc tapring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    foreach x [list $x1 [expr {$x2 - $width}]] {
        rect $diffusion $x $y1 [expr {$x + $width}] $y2
        rect li [expr {$x + 0.04}] [expr {$y1 + 0.04}] [expr {$x + $width - 0.04}] [expr {$y2 - 0.04}]
        rect m1 [expr {$x + 0.06}] [expr {$y1 + 0.06}] [expr {$x + $width - 0.06}] [expr {$y2 - 0.06}]
        tap $kind $x [expr {$y1 + $width + 0.3}] [expr {$x + $width}] [expr {$y2 - $width - 0.3}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    label $name center $layer
    port make $index
}

# DEVICES
# Every transistor is one finger of the kit's generator with gate contacts at both ends,
# so the diffusion is centred on the instance.
proc mos {name model w l cx cy} {
    global device
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $cx] - ($x2 - $x1) / 2}] [expr {[grid $cy] - ($y2 - $y1) / 2}]
    select clear
    set offset [expr {[string match pfet* $model] ? 0.205 : 0.16}]
    dict set device $name [dict create cx $cx cy $cy w $w l $l gate $offset]
}

proc mim {name cx cy} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22
    select cell $name
    # Mirrored, so the bottom plate's metal4 contact lies on the far side from the core
    sideways
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $cx] - ($x2 - $x1) / 2}] [expr {[grid $cy] - ($y2 - $y1) / 2}]
    select clear
}

proc field {name key} {
    global device
    return [dict get $device $name $key]
}

# x of the source/drain metal1 strip on the left or right of the gate
proc strip {name side} {
    set offset [expr {[field $name l] / 2.0 + 0.145}]
    return [expr {[field $name cx] + ($side eq "left" ? -$offset : $offset)}]
}

# y of the centre of the gate contact strip at the top or bottom
proc gatey {name edge} {
    set offset [expr {[field $name w] / 2.0 + [field $name gate] + 0.115}]
    return [expr {[field $name cy] + ($edge eq "top" ? $offset : -$offset)}]
}

# Source/drain strip to a metal2 track
proc sd {name side y} {
    via1 [strip $name $side] $y
}

# Gate contact strip to a metal2 track, by a metal1 stub
proc gate {name edge y} {
    set x [field $name cx]
    vwire m1 $x [gatey $name $edge] $y 0.32
    via1 $x $y
}

# Metal1 patch from a gate contact strip onto a source/drain strip
proc tie {name edge side} {
    set cx [field $name cx]
    set half [expr {[field $name l] / 2.0}]
    set top [expr {[field $name cy] + [field $name w] / 2.0}]
    set bottom [expr {[field $name cy] - [field $name w] / 2.0}]
    set g [gatey $name $edge]
    if {$side eq "left"} {
        set x1 [expr {$cx - $half - 0.26}]
        set x2 [expr {$cx - $half + 0.3}]
    } else {
        set x1 [expr {$cx + $half - 0.3}]
        set x2 [expr {$cx + $half + 0.26}]
    }
    if {$edge eq "top"} {
        rect m1 $x1 [expr {$top - 0.3}] $x2 [expr {$g + 0.115}]
    } else {
        rect m1 $x1 [expr {$g - 0.115}] $x2 [expr {$bottom + 0.3}]
    }
}

# Dummy: gate, source and drain joined through both gate contacts
proc dummy {name} {
    tie $name top left
    tie $name bottom right
}

# MATCHED ARRAYS
# M2 to M4 of one set: two rows of fingers, the upper row turned by 180 degrees. The
# tracks and extents are kept per set and row for the columns that join the rows.
proc m2_rows {set x0 lower_y upper_y w l pitch spread} {
    global m2_tracks m2_gate_tracks m2_extent output_x
    set parts(lower) {dummy 2B 3B 4B 4A 3A 2A dummy}
    set parts(upper) {dummy 2A 3A 4A 4B 3B 2B dummy}
    set nets [dict create 2A {DA IOUTP GA} 3A {DA GB GA} 4A {DC GA GA} \
                  4B {DC GB GB} 3B {DB GA GB} 2B {DB IOUTN GB}]
    set order {S GA DA DB DC IOUTP IOUTN GB}   ;# GA and GB kept apart
    set last [expr {$x0 + 7 * $pitch}]
    set left [expr {$x0 - $l / 2.0 - 0.3}]
    set right [expr {$last + $l / 2.0 + 0.3}]
    set tap_left [expr {$x0 - $l / 2.0 - 1.39}]
    set tap_right [expr {$last + $l / 2.0 + 0.79}]
    set m2_extent($set) [dict create left $left right $right tap_left $tap_left tap_right $tap_right]

    foreach {row y edge source_side drain_side} [list lower $lower_y bottom left right \
                                                      upper $upper_y top right left] {
        set tracks [dict create]
        set k 0
        foreach net $order {
            dict set tracks $net [expr {$y + ($k - 3.5) * $spread}]
            incr k
        }
        set sign [expr {$edge eq "top" ? 1 : -1}]
        set gate_tracks [dict create GA [expr {$y + $sign * ($w / 2.0 + 0.95)}] \
                             GB [expr {$y + $sign * ($w / 2.0 + 1.65)}]]
        set m2_tracks($set,$row) $tracks
        set m2_gate_tracks($set,$row) $gate_tracks

        set k 0
        foreach part $parts($row) {
            set name m2_${set}_${row}_$k
            mos $name nfet_01v8 $w $l [expr {$x0 + $pitch * $k}] $y
            if {$part eq "dummy"} {
                dummy $name
                sd $name left [dict get $tracks S]
                sd $name right [dict get $tracks S]
            } else {
                lassign [dict get $nets $part] source drain g
                sd $name $source_side [dict get $tracks $source]
                sd $name $drain_side [dict get $tracks $drain]
                gate $name $edge [dict get $gate_tracks $g]
                if {$drain in {IOUTP IOUTN}} {
                    set output_end($drain) [strip $name $drain_side]
                }
            }
            incr k
        }

        # Each output track runs only from its finger to the output column.
        foreach {net ty} $tracks {
            if {$net eq "S"} {
                hwire m2 $ty $tap_left [expr {$tap_right + 0.6}] 0.5
            } elseif {$net in {IOUTP IOUTN}} {
                set end $output_end($net)
                set x [dict get $output_x $net]
                hwire m2 $ty [expr {min($end, $x) - 0.25}] [expr {max($end, $x) + 0.25}] 0.3
            } else {
                hwire m2 $ty $left $right [expr {$net in {GA GB} ? 0.3 : 0.5}]
            }
        }
        foreach {net ty} $gate_tracks {
            hwire m2 $ty [expr {$x0 + $pitch - 1.0}] [expr {$x0 + 6 * $pitch + 1.0}] 0.3
        }
    }

    # p-well ties
    # Magic rebuilds the p-well from GDS only around diffusion, so each block of rows gets
    # tap strips of its own within 1 um of its end fingers.
    set bottom [expr {$lower_y - $w / 2.0}]
    set top [expr {$upper_y + $w / 2.0}]
    tap p $tap_left $bottom [expr {$tap_left + 0.6}] $top
    tap p $tap_right $bottom [expr {$tap_right + 0.6}] $top
    foreach row {lower upper} {
        set y [dict get $m2_tracks($set,$row) S]
        via1 [expr {$tap_left + 0.3}] $y
        via1 [expr {$tap_right + 0.3}] $y
    }
}

# M1 of one set: two rows of fingers, A B C over C B A
proc m1_rows {set x0 lower_y upper_y w l pitch spread} {
    global m1_tracks m1_gate_tracks m1_extent input_x
    set parts(lower) {dummy C B A dummy}
    set parts(upper) {dummy A B C dummy}
    set nets [dict create A {DA VINP} B {DB VINN} C {DC GC}]
    set order {S DA DB DC}
    set last [expr {$x0 + 4 * $pitch}]
    set left [expr {$x0 - $l / 2.0 - 0.3}]
    set right [expr {$last + $l / 2.0 + 0.3}]
    set tap_left [expr {$x0 - $l / 2.0 - 1.39}]
    set tap_right [expr {$last + $l / 2.0 + 0.79}]
    set m1_extent($set) [dict create left $left right $right tap_left $tap_left tap_right $tap_right]

    foreach {row y edge source_side drain_side} [list lower $lower_y bottom left right \
                                                      upper $upper_y top right left] {
        set tracks [dict create]
        set k 0
        foreach net $order {
            dict set tracks $net [expr {$y + ($k - 1.5) * $spread}]
            incr k
        }
        set sign [expr {$edge eq "top" ? 1 : -1}]
        set gate_tracks [dict create VINP [expr {$y + $sign * ($w / 2.0 + 0.95)}] \
                             VINN [expr {$y + $sign * ($w / 2.0 + 1.65)}] \
                             GC [expr {$y + $sign * ($w / 2.0 + 2.35)}]]
        set m1_tracks($set,$row) $tracks
        set m1_gate_tracks($set,$row) $gate_tracks

        set k 0
        foreach part $parts($row) {
            set name m1_${set}_${row}_$k
            mos $name nfet_01v8_lvt $w $l [expr {$x0 + $pitch * $k}] $y
            if {$part eq "dummy"} {
                dummy $name
                sd $name left [dict get $tracks S]
                sd $name right [dict get $tracks S]
            } else {
                lassign [dict get $nets $part] drain g
                sd $name $source_side [dict get $tracks S]
                sd $name $drain_side [dict get $tracks $drain]
                gate $name $edge [dict get $gate_tracks $g]
                set gate_x($g) [field $name cx]
            }
            incr k
        }
        foreach {net ty} $tracks {
            if {$net eq "S"} {
                hwire m2 $ty $tap_left [expr {$tap_right + 0.6}] 0.5
            } else {
                hwire m2 $ty $left $right 0.5
            }
        }

        # input tracks only from their column to their finger
        foreach {net ty} $gate_tracks {
            if {$net eq "GC"} {
                hwire m2 $ty $left $right 0.4
            } else {
                hwire m2 $ty [dict get $input_x $net] [expr {$gate_x($net) + 0.25}] 0.4
            }
        }
    }

    # p-well ties
    set bottom [expr {$lower_y - $w / 2.0}]
    set top [expr {$upper_y + $w / 2.0}]
    tap p $tap_left $bottom [expr {$tap_left + 0.6}] $top
    tap p $tap_right $bottom [expr {$tap_right + 0.6}] $top
    foreach row {lower upper} {
        set y [dict get $m1_tracks($set,$row) S]
        via1 [expr {$tap_left + 0.3}] $y
        via1 [expr {$tap_right + 0.3}] $y
    }
}

# N-well ring of an isolated p-well, around its inner edges, with its tap ring
proc isolation_ring {left bottom right top} {
    global ring_band
    set outer_left [expr {$left - $ring_band}]
    set outer_right [expr {$right + $ring_band}]
    set outer_bottom [expr {$bottom - $ring_band}]
    set outer_top [expr {$top + $ring_band}]
    rect nwell $outer_left $outer_bottom $left $outer_top
    rect nwell $right $outer_bottom $outer_right $outer_top
    rect nwell $outer_left $outer_bottom $outer_right $bottom
    rect nwell $outer_left $top $outer_right $outer_top
    tapring n [expr {$outer_left + 0.5}] [expr {$outer_bottom + 0.5}] \
        [expr {$outer_right - 0.5}] [expr {$outer_top - 0.5}] 0.6
}

# Metal3 column with via2 landings on metal2 tracks
proc riser {x y1 y2 landings} {
    vwire m3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    foreach y $landings {
        via2 $x $y
    }
}

# FLOORPLAN
set cell_width 102.0

# PMOS sources in the middle row, the slow set's cascodes below and the fast set's above
set source_pitch 7.0
set source_x0 5.0
set slow_cascode_y 13.2
set source_y 35.6
set cascode_y 58.0
set cascode_shift 3.79   ;# cascode source strip above the unit's drain strip
set vdd_rail_y [expr {$slow_cascode_y + 11.2}]

# fast set's isolated p-well, inner edges of its n-well ring
set iso_left 29.6
set iso_bottom 70.8
set iso_width 26.38
set ring_band 1.6
set ring_inside 1.2   ;# n-well over the deep n-well edge, inside
set m2_x0 [expr {$iso_left + 2.69}]
set m2_lower_y [expr {$iso_bottom + 9.45}]
set m2_upper_y [expr {$m2_lower_y + 16.2}]
set m1_lower_y [expr {$m2_upper_y + 15.2}]
set m1_upper_y [expr {$m1_lower_y + 7.2}]
set iso_top [expr {$m1_upper_y + 5.65}]
set iso_right [expr {$iso_left + $iso_width}]

# slow set's isolated p-well above it, with M1 below M2 to M4
# The well sits right of CXPS and CXNS, and high enough for the upper M1 row's SS track to
# pass above CXPS to the switches. The gap between the two wells is therefore wider than
# the deep n-well spacing of 6.3 um.
set slow_iso_left 27.2
set slow_iso_bottom [expr {$iso_top + 2 * $ring_inside + 8.2}]
set slow_iso_width 42.38
set slow_m2_x0 [expr {$slow_iso_left + 3.69}]
set slow_m1_x0 [expr {$slow_m2_x0 + 3.5}]
set slow_m1_lower_y [expr {$slow_iso_bottom + 4.25}]
set slow_m1_upper_y [expr {$slow_m1_lower_y + 4.8}]
set slow_m2_lower_y [expr {$slow_m1_upper_y + 9.95}]
set slow_m2_upper_y [expr {$slow_m2_lower_y + 9.3}]
set slow_iso_top [expr {$slow_m2_upper_y + 5.7}]
set slow_iso_right [expr {$slow_iso_left + $slow_iso_width}]

set cell_height [expr {$slow_iso_top + $ring_band + 1.0}]

# tails and small devices, right of the fast well, the slow set's above the fast set's
set tail_x0 61.0
set tail_y 81.2
set small_y 95.7
set slow_tail_x0 62.0
set slow_tail_y 112.5
set slow_small_x0 64.0
set slow_small_y 121.0
set slow_ring [list 58.4 101.0 96.0 125.3]

# slow set's risers on metal3, right of the tails
set riser_x [dict create GAS 88.0 GBS 88.8 GCS 89.6 TBS 90.4 SS 91.2]

# output columns, straight up through both wells
set output_x [dict create IOUTN 43.0 IOUTP 53.5]

# input columns, between the MIMs and the fast well
set input_x [dict create VINP 26.5 VINN 28.2]

# MIM column, left of both wells, with the slow set's pair above the fast set's
set mim_x 13.13
set cxn_y 82.9
set cxp_y 106.9
set cxps_y 130.9
set cxns_y 156.2   ;# capm.11 clearance to the switches' metal3 pads

# OUTER SUBSTRATE RING
tapring p 0.2 0.2 [expr {$cell_width - 0.2}] [expr {$cell_height - 0.2}] 0.6

# PMOS WELL AND TAPS
# Taps below, between and above the three rows keep every p-diffusion within 15 um of one.
# The upper strip is also the bottom side of the fast well's ring.
set upper_tap_y [expr {$iso_bottom - $ring_band + 0.5}]
rect nwell 1.3 1.2 [expr {$cell_width - 1.1}] [expr {$upper_tap_y + 0.8}]
foreach y [list 1.5 [expr {$slow_cascode_y + 10.9}] [expr {$source_y + 10.9}] $upper_tap_y] {
    tap n 1.8 $y [expr {$cell_width - 1.6}] [expr {$y + 0.6}]
}

# VDD rails on the two lower taps, joined at the left end
foreach y [list 1.8 $vdd_rail_y] {
    rect via1 2.0 [expr {$y - 0.13}] [expr {$cell_width - 1.8}] [expr {$y + 0.13}]
    rect m2 1.8 [expr {$y - 0.4}] [expr {$cell_width - 1.6}] [expr {$y + 0.4}]
}
vwire m2 3.0 1.8 $vdd_rail_y 0.8
pin VDD 1 m2 49.5 0.0 50.5 2.2

# PMOS SOURCES AND STEERING CASCODES
# Each source unit feeds a fast cascode straight up and a slow cascode straight down.
set source_units {dummy pa px pb pt px pa pa px pt pb px pa dummy}
set fast_cascode_of {pa GA px GB pb GC pt TB}
set slow_cascode_of {pa GAS px GBS pb GCS pt TBS}
set source_track [dict create pa [expr {$source_y - 6}] px [expr {$source_y - 3}] \
                      pb $source_y pt [expr {$source_y + 3}]]
set cascode_track [dict create GA [expr {$cascode_y - 3}] GB $cascode_y GC [expr {$cascode_y + 3}] \
                       TB [expr {$cascode_y + 7.5}]]
set slow_track [dict create GAS [expr {$slow_cascode_y + 3}] GBS $slow_cascode_y \
                    GCS [expr {$slow_cascode_y - 3}] TBS [expr {$slow_cascode_y - 6}]]

set index 0
foreach net $source_units {
    set x [expr {$source_x0 + $index * $source_pitch}]
    set unit source$index
    mos $unit pfet_01v8_lvt 20 6 $x $source_y
    set drain [strip $unit right]

    # source to the VDD rail below
    foreach side [expr {$net eq "dummy" ? {left right} : {left}}] {
        sd $unit $side [expr {$source_y - 9.6}]
        vwire m2 [strip $unit $side] $vdd_rail_y [expr {$source_y - 9.6}] 0.32
    }
    if {$net eq "dummy"} {
        dummy $unit
    } else {
        sd $unit right [dict get $source_track $net]
    }

    # fast cascode
    set cascode cascode$index
    mos $cascode pfet_01v8_lvt 20 1 [expr {$x + $cascode_shift}] $cascode_y
    sd $unit right [expr {$source_y + 9.6}]
    sd $cascode left [expr {$cascode_y - 9.6}]
    vwire m2 $drain [expr {$source_y + 9.6}] [expr {$cascode_y - 9.6}] 0.32
    if {$net eq "dummy"} {
        dummy $cascode
    } else {
        sd $cascode right [dict get $cascode_track [dict get $fast_cascode_of $net]]
    }

    # slow cascode, fed on metal3 across the VDD rail
    set cascode slow_cascode$index
    mos $cascode pfet_01v8_lvt 20 1 [expr {$x + $cascode_shift}] $slow_cascode_y
    via12 $drain [expr {$source_y - 9.6}]
    vwire m3 $drain [expr {$slow_cascode_y + 9.4}] [expr {$source_y - 9.4}] 0.4
    via12 [strip $cascode left] [expr {$slow_cascode_y + 9.6}]
    if {$net eq "dummy"} {
        dummy $cascode
    } else {
        sd $cascode right [dict get $slow_track [dict get $slow_cascode_of $net]]
    }
    incr index
}

set first_x [expr {$source_x0 + $source_pitch}]
set last_x [expr {$source_x0 + 12 * $source_pitch}]
foreach {net y} [dict get $source_track] {
    hwire m2 $y [expr {$first_x + 2.6}] [expr {$last_x + 3.7}] 0.5
}
foreach {net y} [concat $cascode_track $slow_track] {
    if {$net eq "TB"} { continue }
    hwire m2 $y [expr {$first_x + $cascode_shift - 1.0}] [expr {$last_x + $cascode_shift + 1.0}] \
        [expr {$net in {GA GB GAS GBS} ? 0.3 : 0.5}]
}

# gate bars and their ports
set vbp_y [expr {$source_y + 10.205 + 0.2}]
rect m1 [expr {$first_x - 2.98}] [expr {$source_y + 10.205}] [expr {$last_x + 2.98}] [expr {$source_y + 10.6}]
via12 $first_x $vbp_y
hwire m3 $vbp_y 0.0 [expr {$first_x + 0.19}] 0.4
pin VBP 10 m3 0.0 [expr {$vbp_y - 0.2}] 1.0 [expr {$vbp_y + 0.2}]

set cascode_left [expr {$first_x + $cascode_shift}]
set cascode_right [expr {$last_x + $cascode_shift}]
set vbpcf_y [expr {$cascode_y + 10.205 + 0.2}]
rect m1 [expr {$cascode_left - 0.48}] [expr {$cascode_y + 10.205}] \
    [expr {$cascode_right + 0.48}] [expr {$cascode_y + 10.6}]
via12 $cascode_left $vbpcf_y
hwire m3 $vbpcf_y 0.0 [expr {$cascode_left + 0.19}] 0.4
pin VBPCF 11 m3 0.0 [expr {$vbpcf_y - 0.2}] 1.0 [expr {$vbpcf_y + 0.2}]

set vbpcs_y [expr {$slow_cascode_y - 10.205 - 0.2}]
rect m1 [expr {$cascode_left - 0.48}] [expr {$slow_cascode_y - 10.6}] \
    [expr {$cascode_right + 0.48}] [expr {$slow_cascode_y - 10.205}]
via12 $cascode_left $vbpcs_y
hwire m3 $vbpcs_y 0.0 [expr {$cascode_left + 0.19}] 0.4
pin VBPCS 12 m3 0.0 [expr {$vbpcs_y - 0.2}] 1.0 [expr {$vbpcs_y + 0.2}]

# FAST SET: ISOLATED P-WELL
set dnwell_left [expr {$iso_left - $ring_inside}]
set dnwell_right [expr {$iso_right + $ring_inside}]
set dnwell_bottom [expr {$iso_bottom - $ring_inside}]
set dnwell_top [expr {$iso_top + $ring_inside}]
rect dnwell $dnwell_left $dnwell_bottom $dnwell_right $dnwell_top
isolation_ring $iso_left $iso_bottom $iso_right $iso_top

# FAST SET: M2 TO M4 (W=15 L=2) AND M1 (W=6 L=3)
m2_rows fast $m2_x0 $m2_lower_y $m2_upper_y 15 2 3 1.85
m1_rows fast [expr {$m2_x0 + 2.5}] $m1_lower_y $m1_upper_y 6 3 4 1.5

# FAST SET: VERTICAL NETS IN THE WELL (metal3)
# The slow set's nets take the same columns in its own well.
set column [dict create]
set x [expr {$iso_left + 7.4}]
foreach net {GA DA DB DC GC S GB} {
    dict set column $net $x
    dict set column ${net}S $x
    set x [expr {$x + 0.8}]
}

proc column {net y1 y2 landings} {
    global column
    riser [dict get $column $net] $y1 $y2 $landings
}

foreach net {GA GB} {
    set landings [list [dict get $cascode_track $net]]
    foreach row {lower upper} {
        lappend landings [dict get $m2_gate_tracks(fast,$row) $net] [dict get $m2_tracks(fast,$row) $net]
    }
    column $net [lindex $landings 0] [dict get $m2_gate_tracks(fast,upper) $net] $landings
}
column GC [dict get $cascode_track GC] [dict get $m1_gate_tracks(fast,upper) GC] \
    [list [dict get $cascode_track GC] [dict get $m1_gate_tracks(fast,lower) GC] \
         [dict get $m1_gate_tracks(fast,upper) GC]]
foreach net {DA DB DC} {
    set landings {}
    foreach block {m2 m1} {
        foreach row {lower upper} {
            lappend landings [dict get [set ${block}_tracks(fast,$row)] $net]
        }
    }
    column $net [lindex $landings 0] [lindex $landings end] $landings
}
set landings {}
foreach block {m2 m1} {
    foreach row {lower upper} {
        lappend landings [dict get [set ${block}_tracks(fast,$row)] S]
    }
}
column S [lindex $landings 0] [lindex $landings end] $landings

# SLOW SET: ISOLATED P-WELL
set slow_dnwell_left [expr {$slow_iso_left - $ring_inside}]
set slow_dnwell_right [expr {$slow_iso_right + $ring_inside}]
set slow_dnwell_bottom [expr {$slow_iso_bottom - $ring_inside}]
set slow_dnwell_top [expr {$slow_iso_top + $ring_inside}]
rect dnwell $slow_dnwell_left $slow_dnwell_bottom $slow_dnwell_right $slow_dnwell_top
isolation_ring $slow_iso_left $slow_iso_bottom $slow_iso_right $slow_iso_top

# The ring reaches VDD through the fast well's ring, which sits on the PMOS well.
set strap_x 56.0
set strap_low [expr {$iso_top + $ring_band - 0.8}]
set strap_high [expr {$slow_iso_bottom - $ring_band + 0.8}]
via12 $strap_x $strap_low
via12 $strap_x $strap_high
vwire m3 $strap_x [expr {$strap_low - 0.19}] [expr {$strap_high + 0.19}] 0.4

# SLOW SET: M1 (W=3 L=6) AND M2 TO M4 (W=7.5 L=4)
m1_rows slow $slow_m1_x0 $slow_m1_lower_y $slow_m1_upper_y 3 6 7 0.75
m2_rows slow $slow_m2_x0 $slow_m2_lower_y $slow_m2_upper_y 7.5 4 5 0.9

# The end taps are too far from the middle fingers of these rows (LU.2.1), so one more
# strip runs between each pair of rows, tied to the end taps on metal1.
foreach extent [list $m1_extent(slow) $m2_extent(slow)] \
        lower [list $slow_m1_lower_y $slow_m2_lower_y] upper [list $slow_m1_upper_y $slow_m2_upper_y] {
    set tap_left [dict get $extent tap_left]
    set tap_right [dict get $extent tap_right]
    set y [expr {($lower + $upper) / 2.0}]
    tap p [expr {$tap_left + 0.9}] [expr {$y - 0.3}] [expr {$tap_right - 0.3}] [expr {$y + 0.3}]
    hwire m1 $y $tap_left [expr {$tap_right + 0.6}] 0.48
}

# INPUTS AND MIM CAPACITORS
mim CXN $mim_x $cxn_y
mim CXP $mim_x $cxp_y
set plate_right [expr {$mim_x + 11.93}]
set vinp_x [dict get $input_x VINP]
set vinn_x [dict get $input_x VINN]

# Both sets' inputs hang on the same two columns, which run up past the fast well.
set vinp_low [dict get $m1_gate_tracks(fast,lower) VINP]
set vinp_high [dict get $m1_gate_tracks(slow,upper) VINP]
vwire m3 $vinp_x [expr {$vinp_low - 0.2}] [expr {$vinp_high + 0.2}] 0.4
rect m3 [expr {$plate_right - 0.1}] [expr {$cxp_y + 2.0}] [expr {$vinp_x + 0.2}] [expr {$cxp_y + 4.0}]
via2 $vinp_x [expr {$cxp_y + 6.3}]
hwire m2 [expr {$cxp_y + 6.3}] 0.0 $vinp_x 0.4
pin VINP 3 m2 0.0 [expr {$cxp_y + 6.1}] 1.0 [expr {$cxp_y + 6.5}]

set vinn_low [expr {$cxn_y + 1.3}]
set vinn_high [dict get $m1_gate_tracks(slow,upper) VINN]
vwire m3 $vinn_x [expr {$vinn_low - 1.0}] [expr {$vinn_high + 0.2}] 0.4
rect m3 [expr {$plate_right - 0.1}] [expr {$vinn_low - 1.0}] [expr {$vinn_x + 0.2}] [expr {$vinn_low + 1.0}]
via2 $vinn_x $vinn_low
hwire m2 $vinn_low 0.0 $vinn_x 0.4
pin VINN 4 m2 0.0 [expr {$vinn_low - 0.2}] 1.0 [expr {$vinn_low + 0.2}]

foreach set {fast slow} {
    foreach row {lower upper} {
        foreach net {VINP VINN} x [list $vinp_x $vinn_x] {
            via2 $x [dict get $m1_gate_tracks($set,$row) $net]
        }
    }
}

# top plates to S, on metal4
set s_x [dict get $column S]
foreach y [list $cxn_y $cxp_y] {
    via3 $s_x $y
    hwire m4 $y [expr {$mim_x + 8.0}] [expr {$s_x + 0.18}] 0.6
}

# SLOW SET: CXPS AND CXNS
mim CXPS $mim_x $cxps_y
mim CXNS $mim_x $cxns_y

# CXNS reaches the VINN column just above the top of the VINP column.
rect m3 [expr {$plate_right - 0.1}] [expr {$cxps_y + 1.0}] [expr {$vinp_x + 0.2}] [expr {$cxps_y + 3.0}]
set vinn_stub_y [expr {$vinp_high + 1.2}]
hwire m3 $vinn_stub_y [expr {$plate_right - 0.1}] [expr {$vinn_x + 0.2}] 1.0

# SLOW SET: MCXP AND MCXN, W=1 L=0.15, IN THE SUBSTRATE BETWEEN CXPS AND CXNS
# The pair sits on the line of the slow M1 block's upper SS track, which runs straight out
# to the drains. The strips of an L=0.15 device are too close for two pads side by side, so
# the drain vias sit below the middle of the strips and the source vias above it.
set ss_y [dict get $m1_tracks(slow,upper) S]
set switch_y [expr {$ss_y + 0.25}]
set plate_y [expr {$switch_y + 0.25}]
mos MCXP nfet_01v8_lvt 1 0.15 12.0 $switch_y
mos MCXN nfet_01v8_lvt 1 0.15 14.0 $switch_y

# drains to SS
sd MCXP right $ss_y
sd MCXN left $ss_y
hwire m2 $ss_y [expr {[strip MCXP right] - 0.16}] [expr {[dict get $m1_extent(slow) tap_left] + 0.3}] 0.3

# sources to the top plates, on metal4
foreach {name side plate_end} [list MCXP left [expr {$cxps_y + 5.0}] MCXN right [expr {$cxns_y - 5.0}]] {
    set x [strip $name $side]
    via1 $x $plate_y
    via23 $x $plate_y
    vwire m4 $x $plate_y $plate_end 0.6
}

# SLOW from the left edge to both gates
set slow_y [expr {$switch_y - 1.3}]
gate MCXP bottom $slow_y
gate MCXN bottom $slow_y
hwire m2 $slow_y 0.0 [expr {[field MCXN cx] + 0.16}] 0.4
pin SLOW 13 m2 0.0 [expr {$slow_y - 0.2}] 1.0 [expr {$slow_y + 0.2}]

# The unused upper gate contacts are widened to the minimum metal1 area.
foreach name {MCXP MCXN} {
    hwire m1 [gatey $name top] [expr {[field $name cx] - 0.2}] [expr {[field $name cx] + 0.2}] 0.23
}

# substrate tie left of MCXP, on the outer ring
set switch_tie_x [expr {[field MCXP cx] - 1.6}]
tap p $switch_tie_x [expr {$switch_y - 1.0}] [expr {$switch_tie_x + 0.6}] [expr {$switch_y + 1.0}]
hwire m1 $switch_y 0.5 [expr {$switch_tie_x + 0.3}] 0.4

# FAST SET: TAIL, MTR and MTF1..MTF6, W=20 L=2, one row with the gates on one bar
set tail_units {S S S R S S S}
set tail_names {MTF1 MTF2 MTF3 MTR MTF4 MTF5 MTF6}
set tail_track [dict create VSS [expr {$tail_y - 6}] R [expr {$tail_y - 2}] \
                    S [dict get $m2_tracks(fast,upper) S]]
set k 0
foreach net $tail_units name $tail_names {
    mos $name nfet_01v8 20 2 [expr {$tail_x0 + 3 * $k}] $tail_y
    sd $name left [dict get $tail_track VSS]
    sd $name right [dict get $tail_track $net]
    incr k
}
set tail_left [expr {$tail_x0 - 1.3}]
set tail_right [expr {$tail_x0 + 18 + 1.3}]
rect m1 [expr {$tail_x0 - 0.98}] [expr {$tail_y + 10.16}] [expr {$tail_x0 + 18.98}] [expr {$tail_y + 10.6}]
hwire m2 [dict get $tail_track VSS] $tail_left [expr {$cell_width - 0.2}] 0.5
# The upper M2 row's S track runs on over the tail drains.
hwire m2 [dict get $tail_track S] [dict get $m2_extent(fast) tap_right] $tail_right 0.5

# FAST SET: SMALL DEVICES, MCL, MTV, M5 and MK, W=5 except MCL
set small_track [dict create VSS [expr {$small_y - 2}] R [expr {$small_y - 1}] S $small_y \
                     GC [expr {$small_y + 1}] TB [expr {$small_y + 2}]]
mos MCL nfet_01v8 0.5 2 $tail_x0 $small_y
mos MTV nfet_01v8 5 4 [expr {$tail_x0 + 4.2}] $small_y
mos M5 nfet_01v8 5 2 [expr {$tail_x0 + 8.4}] $small_y
mos MK nfet_01v8 5 2 [expr {$tail_x0 + 11.4}] $small_y

# MCL is a diode on TB
tie MCL top left
sd MCL right $small_y
gate MCL top [dict get $small_track TB]

sd MTV left [dict get $small_track VSS]
sd MTV right [dict get $small_track S]
set vcm_y [expr {$small_y + 4.0}]
gate MTV top $vcm_y
hwire m2 $vcm_y [field MTV cx] $cell_width 0.4
pin VCM 7 m2 [expr {$cell_width - 1.0}] [expr {$vcm_y - 0.2}] $cell_width [expr {$vcm_y + 0.2}]

# M5 is a diode on GC and shares its gate bar with MK
sd M5 left [dict get $small_track S]
sd M5 right [dict get $small_track GC]
tie M5 top right
sd MK left [dict get $small_track R]
sd MK right [dict get $small_track TB]
rect m1 [expr {[field M5 cx] - 0.98}] [expr {[gatey M5 top] - 0.115}] \
    [expr {[field MK cx] + 0.98}] [expr {[gatey MK top] + 0.115}]

# tail region columns (metal3)
set tail_column [dict create R [expr {$tail_x0 + 13.0}] S [expr {$tail_x0 + 14.0}] \
                     GC [expr {$tail_x0 + 15.0}] TB [expr {$tail_x0 + 16.0}]]
foreach net {VSS R S GC TB} {
    set y [dict get $small_track $net]
    set end [expr {$net eq "VSS" ? $cell_width - 0.2 : [dict get $tail_column $net] + 0.2}]
    hwire m2 $y [expr {$tail_x0 - 1.3}] $end 0.4
}
proc tail_column {net y1 y2 landings} {
    global tail_column
    riser [dict get $tail_column $net] $y1 $y2 $landings
}
tail_column R [dict get $tail_track R] [dict get $small_track R] \
    [list [dict get $tail_track R] [dict get $small_track R]]
hwire m2 [dict get $tail_track R] $tail_left [expr {[dict get $tail_column R] + 0.2}] 0.5
tail_column S [dict get $tail_track S] $small_y [list [dict get $tail_track S] $small_y]
set gc_low [dict get $m1_gate_tracks(fast,lower) GC]
tail_column GC [dict get $small_track GC] $gc_low [list [dict get $small_track GC] $gc_low]
hwire m2 $gc_low [dict get $m1_extent(fast) left] [expr {[dict get $tail_column GC] + 0.2}] 0.4
# TB runs only from the first MPTC unit to its column, away from GC.
set tb_low [dict get $cascode_track TB]
hwire m2 $tb_low [expr {[strip cascode4 right] - 0.3}] [expr {[dict get $tail_column TB] + 0.2}] 0.5
tail_column TB $tb_low [dict get $small_track TB] [list $tb_low [dict get $small_track TB]]
via12 [dict get $tail_column TB] [expr {$tail_y + 10.38}]

# substrate ties on both sides of the tail, within 15 um of every n-diffusion there
foreach tie_x [list [expr {$tail_x0 - 2.6}] [expr {$tail_x0 + 19.8}]] {
    tap p $tie_x [expr {$tail_y - 10}] [expr {$tie_x + 0.6}] [expr {$small_y + 2.5}]
    foreach y [list [dict get $tail_track VSS] [dict get $small_track VSS]] {
        via1 [expr {$tie_x + 0.3}] $y
    }
}
foreach y [list [dict get $tail_track VSS] [dict get $small_track VSS]] {
    hwire m2 $y [expr {$tail_x0 - 2.6}] [expr {$cell_width - 0.2}] 0.4
    via1 [expr {$cell_width - 0.5}] $y
}

# SLOW SET: TAIL, MTRS and MTFS1..MTFS6, W=10 L=4
set slow_tail_units {S S S R S S S}
set slow_tail_names {MTFS1 MTFS2 MTFS3 MTRS MTFS4 MTFS5 MTFS6}
set slow_tail_track [dict create VSS [expr {$slow_tail_y - 3}] R [expr {$slow_tail_y - 1}] \
                         S [expr {$slow_tail_y + 1}]]
set k 0
foreach net $slow_tail_units name $slow_tail_names {
    mos $name nfet_01v8 10 4 [expr {$slow_tail_x0 + 5 * $k}] $slow_tail_y
    sd $name left [dict get $slow_tail_track VSS]
    sd $name right [dict get $slow_tail_track $net]
    incr k
}
set slow_tail_left [expr {$slow_tail_x0 - 2.3}]
set slow_tail_right [expr {$slow_tail_x0 + 30 + 2.3}]
rect m1 [expr {$slow_tail_x0 - 1.98}] [expr {$slow_tail_y + 5.16}] \
    [expr {$slow_tail_x0 + 31.98}] [expr {$slow_tail_y + 5.6}]
foreach net {R S} {
    hwire m2 [dict get $slow_tail_track $net] $slow_tail_left $slow_tail_right 0.5
}

# SLOW SET: SMALL DEVICES, MCLS, MTVS, MKS and M5S, W=2.5 except MCLS
# Three tracks pass through the row. The lower one carries VSS, RS and GCS in separate
# pieces, the middle one SS, the upper one TBS.
set small_low [expr {$slow_small_y - 0.8}]
set small_high [expr {$slow_small_y + 0.8}]
mos MCLS nfet_01v8 0.5 8 $slow_small_x0 $slow_small_y
mos MTVS nfet_01v8 2.5 8 [expr {$slow_small_x0 + 9.2}] $slow_small_y
mos MKS nfet_01v8 2.5 4 [expr {$slow_small_x0 + 16.4}] $slow_small_y
mos M5S nfet_01v8 2.5 4 [expr {$slow_small_x0 + 21.4}] $slow_small_y

# MCLS is a diode on TBS
tie MCLS top left
sd MCLS right $slow_small_y
gate MCLS top $small_high

sd MTVS left $small_low
sd MTVS right $slow_small_y
set slow_vcm_y [expr {$slow_small_y + 2.6}]
gate MTVS top $slow_vcm_y

# M5S is a diode on GCS and shares its gate bar with MKS
sd M5S left $slow_small_y
sd M5S right $small_low
tie M5S top right
sd MKS right $small_high
rect m1 [expr {[field MKS cx] - 1.98}] [expr {[gatey MKS top] - 0.115}] \
    [expr {[field M5S cx] + 1.98}] [expr {[gatey M5S top] + 0.115}]

hwire m2 $small_low [strip M5S right] [expr {[dict get $riser_x GCS] + 0.2}] 0.3
hwire m2 $slow_small_y [strip MCLS right] [expr {[dict get $riser_x SS] + 0.2}] 0.3
hwire m2 $small_high [field MCLS cx] [expr {[dict get $riser_x TBS] + 0.2}] 0.3

# RS straight down from MKS to the tail row
set rs_x [strip MKS left]
via12 $rs_x $small_low
riser $rs_x [dict get $slow_tail_track R] $small_low [list [dict get $slow_tail_track R]]

# substrate tie ring around the slow tail, on VSS
lassign $slow_ring ring_x1 ring_y1 ring_x2 ring_y2
tapring p $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.6
set vss_y [dict get $slow_tail_track VSS]
hwire m2 $vss_y $ring_x1 [expr {$cell_width - 0.2}] 0.5
foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}] [expr {$cell_width - 0.5}]] {
    via1 $x $vss_y
}
via1 [expr {$ring_x1 + 0.3}] $small_low
hwire m2 $small_low [expr {$ring_x1 + 0.3}] [strip MTVS left] 0.3

# VCM from the fast set's line
set vcm_x 97.5
hwire m2 $slow_vcm_y [field MTVS cx] [expr {$vcm_x + 0.2}] 0.4
riser $vcm_x $vcm_y $slow_vcm_y [list $vcm_y $slow_vcm_y]

# SLOW SET: RISERS RIGHT OF THE TAILS (metal3)
# GAS, GBS, GCS and TBS rise from the slow cascode row, and turn left to the slow well on
# metal2 in the gap between the two wells, together with SS.
set gap_track [dict create]
set y [expr {$iso_top + $ring_band + 0.9}]
foreach net {GAS GBS GCS SS} {
    dict set gap_track $net $y
    set y [expr {$y + 0.8}]
}

set slow_bar_y [expr {$slow_tail_y + 5.38}]
via12 [dict get $riser_x TBS] $slow_bar_y

foreach {net landings} [list \
        GAS [list [dict get $slow_track GAS] [dict get $gap_track GAS]] \
        GBS [list [dict get $slow_track GBS] [dict get $gap_track GBS]] \
        GCS [list [dict get $slow_track GCS] $small_low [dict get $gap_track GCS]] \
        TBS [list [dict get $slow_track TBS] $slow_bar_y $small_high] \
        SS [list [dict get $slow_tail_track S] $slow_small_y [dict get $gap_track SS]]] {
    riser [dict get $riser_x $net] [lindex $landings 0] [lindex $landings end] $landings
}
foreach {net y} $gap_track {
    hwire m2 $y [dict get $column $net] [expr {[dict get $riser_x $net] + 0.2}] 0.4
}

# SLOW SET: VERTICAL NETS IN THE WELL (metal3)
foreach net {GA GB} {
    set landings [list [dict get $gap_track ${net}S]]
    foreach row {lower upper} {
        lappend landings [dict get $m2_gate_tracks(slow,$row) $net] [dict get $m2_tracks(slow,$row) $net]
    }
    column ${net}S [lindex $landings 0] [dict get $m2_gate_tracks(slow,upper) $net] $landings
}
column GCS [dict get $gap_track GCS] [dict get $m1_gate_tracks(slow,upper) GC] \
    [list [dict get $gap_track GCS] [dict get $m1_gate_tracks(slow,lower) GC] \
         [dict get $m1_gate_tracks(slow,upper) GC]]
foreach net {DA DB DC} {
    set landings {}
    foreach block {m1 m2} {
        foreach row {lower upper} {
            lappend landings [dict get [set ${block}_tracks(slow,$row)] $net]
        }
    }
    column ${net}S [lindex $landings 0] [lindex $landings end] $landings
}
set landings [list [dict get $gap_track SS]]
foreach block {m1 m2} {
    foreach row {lower upper} {
        lappend landings [dict get [set ${block}_tracks(slow,$row)] S]
    }
}
column SS [lindex $landings 0] [lindex $landings end] $landings

# Plain labels on both sets' inner nets, so that benches can still probe them in a layout
# whose wiring a planted fault has changed.
proc probe_label {net x y} {
    box [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
    label $net center m3
}
foreach net {GAS GBS} {
    probe_label $net [dict get $column $net] [dict get $m2_gate_tracks(slow,lower) [string range $net 0 1]]
}
foreach net {DA DB DC} {
    probe_label ${net}S [dict get $column ${net}S] [dict get $m1_tracks(slow,lower) $net]
}
probe_label SS [dict get $column SS] [dict get $gap_track SS]
probe_label TBS [dict get $riser_x TBS] $slow_bar_y
probe_label cps [strip MCXP left] $plate_y
probe_label cns [strip MCXN right] $plate_y
foreach net {GA GB} {
    probe_label $net [dict get $column $net] [dict get $m2_gate_tracks(fast,lower) $net]
}
foreach net {DA DB DC} {
    probe_label $net [dict get $column $net] [dict get $m1_tracks(fast,lower) $net]
}
probe_label S [dict get $column S] [dict get $m2_tracks(fast,upper) S]
probe_label TB [dict get $tail_column TB] [expr {$tail_y + 10.38}]

# OUTPUTS THROUGH BOTH WELLS
# The outputs rise on metal4, clear of the metal3 columns and further from both wells, to
# keep their load and their coupling to the inner nets low.
foreach net {IOUTP IOUTN} index {5 6} {
    set landings {}
    foreach set {fast slow} {
        foreach row {lower upper} {
            lappend landings [dict get $m2_tracks($set,$row) $net]
        }
    }
    set x [dict get $output_x $net]
    vwire m4 $x [expr {[lindex $landings 0] - 0.2}] [expr {$cell_height - 0.2}] 0.4
    foreach y $landings {
        via23 $x $y
    }
    pin $net $index m4 [expr {$x - 0.2}] [expr {$cell_height - 1.0}] [expr {$x + 0.2}] $cell_height
}

# REMAINING PORTS
# VBN and VBNC reach no device in this cell, but keep their pins for the level above.
pin VSS 2 m1 94.0 0.2 96.0 0.8
pin VBN 8 m2 [expr {$cell_width - 1.0}] 150.0 $cell_width 150.4
pin VBNC 9 m2 [expr {$cell_width - 1.0}] 152.0 $cell_width 152.4

# OUTPUT
writeall force
gds write vfc_gm.gds
quit -noprompt
