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

# FLOORPLAN
set cell_width 102.0
set cell_height 104.7

# PMOS sources at the bottom, one row of W=20 L=6 units with the cascodes above
set source_pitch 7.0
set source_x0 5.0
set source_y 13.2
set cascode_y 35.6
set cascode_shift 3.79   ;# cascode source strip above the unit's drain strip

# isolated p-well, inner edges of its n-well ring
set iso_left 29.6
set iso_bottom 48.4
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

# tail and small devices, right of the isolated well
set tail_x0 61.0
set tail_y 58.8
set small_y 73.3

# MIM column, left of the isolated well
set mim_x 13.13
set cxn_y 60.5
set cxp_y 84.5

# OUTER SUBSTRATE RING
tapring p 0.2 0.2 [expr {$cell_width - 0.2}] [expr {$cell_height - 0.2}] 0.6

# PMOS WELL AND TAPS
# Taps below, between and above the two rows keep every p-diffusion within 15 um of one.
# The upper strip is also the bottom side of the isolated well's ring.
set upper_tap_y [expr {$iso_bottom - $ring_band + 0.5}]
rect nwell 1.3 1.2 [expr {$cell_width - 1.1}] [expr {$upper_tap_y + 0.8}]
foreach y [list 1.5 [expr {$source_y + 10.9}] $upper_tap_y] {
    tap n 1.8 $y [expr {$cell_width - 1.6}] [expr {$y + 0.6}]
}
rect via1 2.0 1.67 [expr {$cell_width - 1.8}] 1.93
rect m2 1.8 1.4 [expr {$cell_width - 1.6}] 2.2
pin VDD 1 m2 49.5 0.0 50.5 2.2

# PMOS SOURCES
set source_units {dummy pa px pb TB px pa pa px TB pb px pa dummy}
set cascode_of {pa GA px GB pb GC}
set source_track [dict create pa [expr {$source_y - 6}] px [expr {$source_y - 3}] \
                      pb $source_y TB [expr {$source_y + 3}]]
set cascode_track [dict create GA [expr {$cascode_y - 3}] GB $cascode_y GC [expr {$cascode_y + 3}]]

set index 0
foreach net $source_units {
    set x [expr {$source_x0 + $index * $source_pitch}]
    set unit source$index
    mos $unit pfet_01v8_lvt 20 6 $x $source_y
    set drain [strip $unit right]

    # source to the VDD rail
    foreach side [expr {$net eq "dummy" ? {left right} : {left}}] {
        sd $unit $side [expr {$source_y - 9.6}]
        vwire m2 [strip $unit $side] 2.0 [expr {$source_y - 9.6}] 0.32
    }
    if {$net eq "dummy"} {
        dummy $unit
    } else {
        sd $unit right [dict get $source_track $net]
    }

    # cascode above, fed straight up from the drain strip
    if {$net ne "TB"} {
        set cascode cascode$index
        mos $cascode pfet_01v8_lvt 20 1 [expr {$x + $cascode_shift}] $cascode_y
        sd $unit right [expr {$source_y + 9.6}]
        sd $cascode left [expr {$cascode_y - 9.6}]
        vwire m2 $drain [expr {$source_y + 9.6}] [expr {$cascode_y - 9.6}] 0.32
        if {$net eq "dummy"} {
            dummy $cascode
        } else {
            sd $cascode right [dict get $cascode_track [dict get $cascode_of $net]]
        }
    }
    incr index
}

set first_x [expr {$source_x0 + $source_pitch}]
set last_x [expr {$source_x0 + 12 * $source_pitch}]
foreach {net y} [dict get $source_track] {
    hwire m2 $y [expr {$first_x + 2.6}] [expr {$last_x + 3.7}] 0.5
}
foreach {net y} [dict get $cascode_track] {
    hwire m2 $y [expr {$first_x + $cascode_shift - 1.0}] [expr {$last_x + $cascode_shift + 1.0}] \
        [expr {$net eq "GC" ? 0.5 : 0.3}]
}

# gate bars and their ports
set vbp_y [expr {$source_y + 10.205 + 0.2}]
rect m1 [expr {$first_x - 2.98}] [expr {$source_y + 10.205}] [expr {$last_x + 2.98}] [expr {$source_y + 10.6}]
via12 $first_x $vbp_y
hwire m3 $vbp_y 0.0 [expr {$first_x + 0.19}] 0.4
pin VBP 10 m3 0.0 [expr {$vbp_y - 0.2}] 1.0 [expr {$vbp_y + 0.2}]

set vbpc_y [expr {$cascode_y + 10.205 + 0.2}]
rect m1 [expr {$first_x + $cascode_shift - 0.48}] [expr {$cascode_y + 10.205}] \
    [expr {$last_x + $cascode_shift + 0.48}] [expr {$cascode_y + 10.6}]
via12 [expr {$first_x + $cascode_shift}] $vbpc_y
hwire m3 $vbpc_y 0.0 [expr {$first_x + $cascode_shift + 0.19}] 0.4
pin VBPC 11 m3 0.0 [expr {$vbpc_y - 0.2}] 1.0 [expr {$vbpc_y + 0.2}]

# ISOLATED P-WELL
set dnwell_left [expr {$iso_left - $ring_inside}]
set dnwell_right [expr {$iso_right + $ring_inside}]
set dnwell_bottom [expr {$iso_bottom - $ring_inside}]
set dnwell_top [expr {$iso_top + $ring_inside}]
rect dnwell $dnwell_left $dnwell_bottom $dnwell_right $dnwell_top
set outer_left [expr {$iso_left - $ring_band}]
set outer_right [expr {$iso_right + $ring_band}]
set outer_bottom [expr {$iso_bottom - $ring_band}]
set outer_top [expr {$iso_top + $ring_band}]
rect nwell $outer_left $outer_bottom $iso_left $outer_top
rect nwell $iso_right $outer_bottom $outer_right $outer_top
rect nwell $outer_left $outer_bottom $outer_right $iso_bottom
rect nwell $outer_left $iso_top $outer_right $outer_top
tapring n [expr {$outer_left + 0.5}] [expr {$outer_bottom + 0.5}] \
    [expr {$outer_right - 0.5}] [expr {$outer_top - 0.5}] 0.6

# M2 TO M4: two rows of W=15 L=2 fingers, the upper row turned by 180 degrees
set m2_lower {dummy 2B 3B 4B 4A 3A 2A dummy}
set m2_upper {dummy 2A 3A 4A 4B 3B 2B dummy}
set m2_nets [dict create 2A {DA IOUTP GA} 3A {DA GB GA} 4A {DC GA GA} \
                 4B {DC GB GB} 3B {DB GA GB} 2B {DB IOUTN GB}]
set m2_order {S GA DA DB DC IOUTP IOUTN GB}   ;# GA and GB kept apart
set m2_left [expr {$m2_x0 - 1.3}]
set m2_right [expr {$m2_x0 + 21 + 1.3}]

foreach {row y edge source_side drain_side} [list lower $m2_lower_y bottom left right \
                                                  upper $m2_upper_y top right left] {
    set tracks [dict create]
    set k 0
    foreach net $m2_order {
        dict set tracks $net [expr {$y - 6.475 + 1.85 * $k}]
        incr k
    }
    set sign [expr {$edge eq "top" ? 1 : -1}]
    set gate_tracks [dict create GA [expr {$y + $sign * 8.45}] GB [expr {$y + $sign * 9.15}]]
    set m2_tracks($row) $tracks
    set m2_gate_tracks($row) $gate_tracks

    set k 0
    foreach part [set m2_$row] {
        set name m2_${row}_$k
        mos $name nfet_01v8 15 2 [expr {$m2_x0 + 3 * $k}] $y
        if {$part eq "dummy"} {
            dummy $name
            sd $name left [dict get $tracks S]
            sd $name right [dict get $tracks S]
        } else {
            lassign [dict get $m2_nets $part] source drain g
            sd $name $source_side [dict get $tracks $source]
            sd $name $drain_side [dict get $tracks $drain]
            gate $name $edge [dict get $gate_tracks $g]
        }
        incr k
    }
    foreach {net ty} $tracks {
        if {$net eq "S"} { continue }
        hwire m2 $ty $m2_left $m2_right [expr {$net in {GA GB} ? 0.3 : 0.5}]
    }
    foreach {net ty} $gate_tracks {
        hwire m2 $ty [expr {$m2_x0 + 3 - 1.0}] [expr {$m2_x0 + 18 + 1.0}] 0.3
    }
}

# p-well ties of the M2 to M4 rows
# Magic rebuilds the p-well from GDS only around diffusion, so each block of rows gets
# tap strips of its own within 1 um of its end fingers.
set tap_bottom [expr {$m2_lower_y - 7.5}]
set tap_top [expr {$m2_upper_y + 7.5}]
set m2_tap_left [expr {$m2_x0 - 2.39}]
set m2_tap_right [expr {$m2_x0 + 21 + 1.79}]
tap p $m2_tap_left $tap_bottom [expr {$m2_tap_left + 0.6}] $tap_top
tap p $m2_tap_right $tap_bottom [expr {$m2_tap_right + 0.6}] $tap_top
foreach row {lower upper} {
    set y [dict get $m2_tracks($row) S]
    via1 [expr {$m2_tap_left + 0.3}] $y
    via1 [expr {$m2_tap_right + 0.3}] $y
}
hwire m2 [dict get $m2_tracks(lower) S] $m2_tap_left [expr {$m2_tap_right + 0.6}] 0.5

# M1A, M1B, M1C: two rows of W=6 L=3 fingers, A B C over C B A
set m1_x0 [expr {$m2_x0 + 2.5}]
set m1_lower {dummy C B A dummy}
set m1_upper {dummy A B C dummy}
set m1_nets [dict create A {DA VINP} B {DB VINN} C {DC GC}]
set m1_order {S DA DB DC}
set m1_left [expr {$m1_x0 - 1.8}]
set m1_right [expr {$m1_x0 + 16 + 1.8}]

foreach {row y edge source_side drain_side} [list lower $m1_lower_y bottom left right \
                                                  upper $m1_upper_y top right left] {
    set tracks [dict create]
    set k 0
    foreach net $m1_order {
        dict set tracks $net [expr {$y - 2.25 + 1.5 * $k}]
        incr k
    }
    set sign [expr {$edge eq "top" ? 1 : -1}]
    set gate_tracks [dict create VINP [expr {$y + $sign * 3.95}] VINN [expr {$y + $sign * 4.65}] \
                         GC [expr {$y + $sign * 5.35}]]
    set m1_tracks($row) $tracks
    set m1_gate_tracks($row) $gate_tracks

    set k 0
    foreach part [set m1_$row] {
        set name m1_${row}_$k
        mos $name nfet_01v8_lvt 6 3 [expr {$m1_x0 + 4 * $k}] $y
        if {$part eq "dummy"} {
            dummy $name
            sd $name left [dict get $tracks S]
            sd $name right [dict get $tracks S]
        } else {
            lassign [dict get $m1_nets $part] drain g
            sd $name $source_side [dict get $tracks S]
            sd $name $drain_side [dict get $tracks $drain]
            gate $name $edge [dict get $gate_tracks $g]
        }
        incr k
    }
    foreach {net ty} $tracks {
        if {$net eq "S"} { continue }
        hwire m2 $ty $m1_left $m1_right 0.5
    }
}

# p-well ties of the M1 rows
set m1_tap_left [expr {$m1_x0 - 1.79 - 1.1}]
set m1_tap_right [expr {$m1_x0 + 16 + 1.79 + 0.5}]
tap p $m1_tap_left [expr {$m1_lower_y - 3}] [expr {$m1_tap_left + 0.6}] [expr {$m1_upper_y + 3}]
tap p $m1_tap_right [expr {$m1_lower_y - 3}] [expr {$m1_tap_right + 0.6}] [expr {$m1_upper_y + 3}]
foreach row {lower upper} {
    set y [dict get $m1_tracks($row) S]
    hwire m2 $y $m1_tap_left [expr {$m1_tap_right + 0.6}] 0.5
    via1 [expr {$m1_tap_left + 0.3}] $y
    via1 [expr {$m1_tap_right + 0.3}] $y
}

# VERTICAL NETS IN THE ISOLATED WELL (metal3)
set column [dict create]
set x [expr {$iso_left + 7.4}]
foreach net {GA DA DB DC GC S IOUTP IOUTN GB} {
    dict set column $net $x
    set x [expr {$x + 0.8}]
}

proc column {net y1 y2 landings} {
    global column
    set x [dict get $column $net]
    vwire m3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    foreach y $landings {
        via2 $x $y
    }
}

foreach net {GA GB} {
    set landings [list [dict get $cascode_track $net]]
    foreach row {lower upper} {
        lappend landings [dict get $m2_gate_tracks($row) $net] [dict get $m2_tracks($row) $net]
    }
    column $net [lindex $landings 0] [dict get $m2_gate_tracks(upper) $net] $landings
}
column GC [dict get $cascode_track GC] [dict get $m1_gate_tracks(upper) GC] \
    [list [dict get $cascode_track GC] [dict get $m1_gate_tracks(lower) GC] [dict get $m1_gate_tracks(upper) GC]]
foreach net {DA DB DC} {
    set landings {}
    foreach row {lower upper} {
        lappend landings [dict get $m2_tracks($row) $net]
    }
    foreach row {lower upper} {
        lappend landings [dict get $m1_tracks($row) $net]
    }
    column $net [lindex $landings 0] [lindex $landings end] $landings
}
column S [dict get $m2_tracks(lower) S] [dict get $m1_tracks(upper) S] \
    [list [dict get $m2_tracks(lower) S] [dict get $m2_tracks(upper) S] \
         [dict get $m1_tracks(lower) S] [dict get $m1_tracks(upper) S]]
foreach net {IOUTP IOUTN} index {5 6} {
    set y [dict get $m2_tracks(lower) $net]
    column $net $y $cell_height [list $y [dict get $m2_tracks(upper) $net]]
    set x [dict get $column $net]
    pin $net $index m3 [expr {$x - 0.2}] [expr {$cell_height - 1.0}] [expr {$x + 0.2}] $cell_height
}

# INPUTS AND MIM CAPACITORS
mim CXN $mim_x $cxn_y
mim CXP $mim_x $cxp_y
set plate_right [expr {$mim_x + 11.93}]
set vinp_x [expr {$plate_right + 1.5}]
set vinn_x [expr {$vinp_x + 0.8}]

set vinp_low [dict get $m1_gate_tracks(lower) VINP]
set vinp_high [dict get $m1_gate_tracks(upper) VINP]
vwire m3 $vinp_x [expr {$vinp_low - 0.2}] [expr {$vinp_high + 0.2}] 0.4
rect m3 [expr {$plate_right - 0.1}] [expr {$cxp_y + 2.0}] [expr {$vinp_x + 0.2}] [expr {$cxp_y + 4.0}]
foreach y [list $vinp_low $vinp_high] {
    via2 $vinp_x $y
    hwire m2 $y $vinp_x $m1_right 0.4
}
via2 $vinp_x [expr {$cxp_y + 6.3}]
hwire m2 [expr {$cxp_y + 6.3}] 0.0 $vinp_x 0.4
pin VINP 3 m2 0.0 [expr {$cxp_y + 6.1}] 1.0 [expr {$cxp_y + 6.5}]

set vinn_low [expr {$cxn_y + 1.3}]
set vinn_high [dict get $m1_gate_tracks(upper) VINN]
vwire m3 $vinn_x [expr {$vinn_low - 1.0}] [expr {$vinn_high + 0.2}] 0.4
rect m3 [expr {$plate_right - 0.1}] [expr {$vinn_low - 1.0}] [expr {$vinn_x + 0.2}] [expr {$vinn_low + 1.0}]
foreach y [list [dict get $m1_gate_tracks(lower) VINN] $vinn_high] {
    via2 $vinn_x $y
    hwire m2 $y $vinn_x $m1_right 0.4
}
via2 $vinn_x $vinn_low
hwire m2 $vinn_low 0.0 $vinn_x 0.4
pin VINN 4 m2 0.0 [expr {$vinn_low - 0.2}] 1.0 [expr {$vinn_low + 0.2}]

hwire m2 [dict get $m1_gate_tracks(upper) GC] $m1_left $m1_right 0.4

# top plates to S, on metal4
set s_x [dict get $column S]
foreach y [list $cxn_y $cxp_y] {
    via3 $s_x $y
    hwire m4 $y [expr {$mim_x + 8.0}] [expr {$s_x + 0.18}] 0.6
}

# TAIL: MTR and MTF1..MTF6, W=20 L=2, one row with the gates on one bar
set tail_units {S S S R S S S}
set tail_names {MTF1 MTF2 MTF3 MTR MTF4 MTF5 MTF6}
set tail_track [dict create VSS [expr {$tail_y - 6}] R [expr {$tail_y - 2}] S [dict get $m2_tracks(upper) S]]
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
hwire m2 [dict get $tail_track S] $m2_tap_left $tail_right 0.5

# SMALL DEVICES: MCL, MTV, M5 and MK, W=5 except MCL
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
    set x [dict get $tail_column $net]
    vwire m3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    foreach y $landings {
        via2 $x $y
    }
}
tail_column R [dict get $tail_track R] [dict get $small_track R] \
    [list [dict get $tail_track R] [dict get $small_track R]]
hwire m2 [dict get $tail_track R] $tail_left [expr {[dict get $tail_column R] + 0.2}] 0.5
tail_column S [dict get $tail_track S] $small_y [list [dict get $tail_track S] $small_y]
set gc_low [dict get $m1_gate_tracks(lower) GC]
tail_column GC [dict get $small_track GC] $gc_low [list [dict get $small_track GC] $gc_low]
hwire m2 $gc_low $m1_left [expr {[dict get $tail_column GC] + 0.2}] 0.4
set tb_low [dict get $source_track TB]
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

# REMAINING PORTS
# VBN and VBNC reach no device in this cell, but keep their pins for the level above.
pin VSS 2 m1 94.0 0.2 96.0 0.8
pin VBN 8 m2 [expr {$cell_width - 1.0}] 92.0 $cell_width 92.4
pin VBNC 9 m2 [expr {$cell_width - 1.0}] 94.0 $cell_width 94.4

# OUTPUT
writeall force
gds write vfc_gm.gds
quit -noprompt
