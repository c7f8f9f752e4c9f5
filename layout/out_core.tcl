# out_core layout

# device sizes, as in xschem/out_core.sch
set mod_type nfet_01v8_lvt
set mod_w 6.25
set mod_l 0.18
set mod_count 12
set bias_w 30
set bias_l 0.5
set bias_count 10
set casc_w 400
set casc_l 0.5
set casc_nf 10
set fol_w 100
set fol_l 0.15
set fol_count 4
set sink_w 40
set sink_l 0.5
set sink_nf 4

# floorplan
set slices {x y z}
set row_pattern {x y z z y x}
set fol_pattern {x y z rep rep z y x}
set track_gap 0.4
set gate_track_w 1.0
set cs_track_w 3.0
set vssm_track_w 4.0
set cs_strap_w 6.0
set rail_w 8.0
set bar_w 3.0
set vssm_pad_w 3.0
set dnw_margin 2.5
set hv_gap 3.0

# Typical sheet resistance in ohm per square, from 'resist (allm3)/metal3 47' and
# 'resist (allm4)/metal4 47' (milliohm) in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.
set sheet_m3 0.047
set sheet_m4 0.047

set port_order {gate_x gate_y gate_z vdrv_x vdrv_y vdrv_z vg_fol vrep vg_bias vcasc vbn out
    vdd vss vssm cs_x cs_y cs_z}

# drawing helpers
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

proc label_port {name layer x1 y1 x2 y2} {
    global port_order
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# stack metals over a rectangle
proc stack {x1 y1 x2 y2 from to} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set k $first} {$k <= $last} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $first} {$k < $last} {incr k} {
        rect [lindex $cuts $k] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Strap a source or drain stripe in metal 2, optionally running on up to a track.
# Both metals are drawn as wide as the cuts over them, which the kit's stripe is not.
proc stripe {x yc w {top {}}} {
    set y1 [expr {$yc - $w / 2.0}]
    set y2 [expr {$yc + $w / 2.0}]
    if {$top eq ""} {
        set top $y2
    }
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $top
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# drop a stripe onto a track
proc tap_track {x track} {
    lassign $track y1 y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.05}] [expr {$x + 0.14}] [expr {$y2 - 0.05}]
}

# drop a strap onto a track
proc via3_on {x1 x2 track} {
    lassign $track y1 y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# split a height into tracks
proc tracks {top widths gap} {
    set top [grid $top]
    set result {}
    foreach width $widths {
        lappend result [list [grid [expr {$top - $width}]] $top]
        set top [grid [expr {$top - $width - $gap}]]
    }
    return $result
}

proc even_tracks {yc w count gap} {
    set width [expr {floor(($w - ($count - 1) * $gap) / $count * 200) / 200.0}]
    return [tracks [expr {$yc + $w / 2.0}] [lrepeat $count $width] $gap]
}

# bridge neighbouring guard rings
proc ring_bridges {xs yc half_h inset} {
    set ring_y [expr {$half_h - $inset}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set x1 [expr {($a + $b) / 2.0 - $inset + 0.085}]
        set x2 [expr {($a + $b) / 2.0 + $inset - 0.085}]
        foreach side {1 -1} {
            set y [expr {$yc + $side * $ring_y}]
            rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        }
    }
}

# Tie a dummy to its guard ring. Its gate contacts are padded out to the minimum
# metal 1 area, which the kit's contact alone is not.
proc tie_dummy {x yc w half_w sd} {
    set ring_in [expr {$half_w - 0.35}]
    rect li [expr {$x - $ring_in}] [expr {$yc - 0.5}] [expr {$x - $sd - 0.085}] [expr {$yc + 0.5}]
    rect li [expr {$x + $sd + 0.085}] [expr {$yc - 0.5}] [expr {$x + $ring_in}] [expr {$yc + 0.5}]
    rect li [expr {$x - 0.085}] [expr {$yc + $w / 2.0 + 0.3}] [expr {$x + 0.085}] [expr {$yc + $w / 2.0 + 0.75}]
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * ($w / 2.0 + 0.16)}]
        set y2 [expr {$yc + $side * ($w / 2.0 + 0.5)}]
        rect m1 [expr {$x - 0.145}] [expr {min($y1, $y2)}] [expr {$x + 0.145}] [expr {max($y1, $y2)}]
    }
}

# contact a guard ring
proc ring_tie {ring_x side y1 y2 to} {
    if {$side < 0} {
        stack [expr {$ring_x - 0.415}] $y1 [expr {$ring_x + 0.085}] $y2 li $to
    } else {
        stack [expr {$ring_x - 0.085}] $y1 [expr {$ring_x + 0.415}] $y2 li $to
    }
}

# order a row's fingers
proc row_order {pattern names count} {
    set order {}
    set seen [dict create]
    for {set i 0} {$i < [llength $names] * $count} {incr i} {
        set name [lindex $pattern [expr {$i % [llength $pattern]}]]
        dict incr seen $name
        lappend order [list $name [expr {[dict get $seen $name] - 1}]]
    }
    return [concat {{dummy 0}} $order {{dummy 1}}]
}

proc device {type w l nf} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
}

drc off

# generate the device cells
set casc_finger_w [expr {double($casc_w) / $casc_nf}]
set sink_finger_w [expr {double($sink_w) / $sink_nf}]
set mod_cell [device $mod_type $mod_w $mod_l 1]
set bias_cell [device nfet_01v8 $bias_w $bias_l 1]
set casc_cell [device nfet_g5v0d10v5 $casc_finger_w $casc_l $casc_nf]
set fol_cell [device nfet_01v8_lvt $fol_w $fol_l 1]
set sink_cell [device nfet_01v8 $sink_finger_w $sink_l $sink_nf]

# read the cell sizes back
units microns
foreach kind {mod bias casc fol sink} {
    load [set ${kind}_cell]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ${kind}_hw [expr {($x2 - $x1) / 2.0}]
    set ${kind}_hh [expr {($y2 - $y1) / 2.0}]
}
load out_core
units microns

# Stripe offsets come from the kit's rules. The guard ring centre lines sit 0.265 um
# (1.8 V) and 0.325 um (5 V) inside the generated cell's edge.
set gate_to_diffcont [dict get $sky130::ruleset gate_to_diffcont]
set ring_lv 0.265
set ring_hv 0.325
foreach kind {mod bias fol casc sink} {
    set ${kind}_sd [expr {[set ${kind}_l] / 2.0 + $gate_to_diffcont}]
}
set casc_pitch [expr {2 * $casc_sd}]
set sink_pitch [expr {2 * $sink_sd}]

set mod_order [row_order $row_pattern $slices $mod_count]
set bias_order [row_order $row_pattern $slices $bias_count]
set fol_order [lrange [row_order $fol_pattern {x y z rep} $fol_count] 1 end-1]

# horizontal floorplan
set mod_pitch [expr {2 * $mod_hw}]
set bias_pitch [expr {2 * $bias_hw}]
set fol_pitch [expr {2 * $fol_hw}]
set casc_cell_pitch [expr {2 * $casc_hw}]
set sink_cell_pitch [expr {2 * $sink_hw}]
set mod_width [expr {[llength $mod_order] * $mod_pitch}]
set bias_width [expr {[llength $bias_order] * $bias_pitch}]
set left_zone [expr {$vssm_pad_w + 0.8 + 3 * 1.4 + 0.8}]
set centre [grid [expr {max($left_zone + $mod_width / 2.0, 2.0 + $bias_width / 2.0)}]]
set mod_left [expr {$centre - $mod_width / 2.0}]
set bias_left [expr {$centre - $bias_width / 2.0}]
set array_right [expr {max($centre + $mod_width / 2.0, $centre + $bias_width / 2.0, $centre + 3 * $casc_hw)}]
set rail_x [grid [expr {$array_right + 1.5}]]
set bar_x [dict create]
set x [expr {$rail_x + $rail_w + 1.0}]
foreach net {vdd x y z rep} {
    dict set bar_x $net $x
    set x [expr {$x + $bar_w + 1.0}]
}
set dnw_x1 [grid [expr {$x + 1.5}]]
set fol_left [expr {$dnw_x1 + $dnw_margin}]
set fol_right [expr {$fol_left + [llength $fol_order] * $fol_pitch}]
set dnw_x2 [grid [expr {$fol_right + $dnw_margin}]]
set cell_right [grid [expr {$dnw_x2 + 2.4}]]
set sink_left $fol_left

# vertical floorplan
set sink_y [expr {1.0 + $sink_hh}]
set dnw_y1 [grid [expr {$sink_y + $sink_hh + 3.4}]]
set fol_y [expr {$dnw_y1 + $dnw_margin + $fol_hh}]
set dnw_y2 [grid [expr {$fol_y + $fol_hh + $dnw_margin}]]

# main array, hung from the top edge
set gate_zone [expr {1.1 + 3 * $gate_track_w + 2 * 0.5 + 0.4}]
set mod_zone [expr {3 * ($cs_track_w + $vssm_track_w) + 5 * $track_gap}]
set main_height [expr {1.0 + 2 * $casc_hh + $hv_gap + 2 * $bias_hh + $gate_zone + $mod_zone \
    + 0.3 + 2 * $mod_hh + 5.4}]
set cell_top [grid [expr {max($dnw_y2 + 0.9, $main_height)}]]
set casc_y [grid [expr {$cell_top - 1.0 - $casc_hh}]]
set bias_top [expr {$casc_y - $casc_hh - $hv_gap}]
set bias_y [grid [expr {$bias_top - $bias_hh}]]
set zone_top [grid [expr {$bias_y - $bias_hh - $gate_zone}]]
set mod_y [grid [expr {$zone_top - $mod_zone - 0.3 - $mod_hh}]]

# place the slice rows
foreach kind {mod bias} {
    set ${kind}_x {}
    set i 0
    foreach item [set ${kind}_order] {
        lassign $item slice finger
        set x [grid [expr {[set ${kind}_left] + ($i + 0.5) * [set ${kind}_pitch]}]]
        lappend ${kind}_x $x
        if {$slice eq "dummy"} {
            place [set ${kind}_cell] Mdummy_$kind$finger $x [set ${kind}_y]
        } else {
            place [set ${kind}_cell] M${kind}_$slice$finger $x [set ${kind}_y]
        }
        incr i
    }
}

# place the cascodes
set casc_x [dict create]
set i 0
foreach slice $slices {
    set x [grid [expr {$centre + ($i - 1) * $casc_cell_pitch}]]
    dict set casc_x $slice $x
    place $casc_cell Mcasc_$slice $x $casc_y
    incr i
}

# place the followers and sinks
set fol_x {}
set i 0
foreach item $fol_order {
    lassign $item net finger
    set x [grid [expr {$fol_left + ($i + 0.5) * $fol_pitch}]]
    lappend fol_x $x
    place $fol_cell Mfol_$net$finger $x $fol_y
    incr i
}

set sink_x [dict create]
set i 0
foreach net {x y z rep} {
    set x [grid [expr {$sink_left + ($i + 0.5) * $sink_cell_pitch}]]
    dict set sink_x $net $x
    place $sink_cell Msink_$net $x $sink_y
    incr i
}

# tie rings and dummies
ring_bridges $mod_x $mod_y $mod_hh $ring_lv
ring_bridges $bias_x $bias_y $bias_hh $ring_lv
ring_bridges [dict values $casc_x] $casc_y $casc_hh $ring_hv
ring_bridges $fol_x $fol_y $fol_hh $ring_lv
ring_bridges [dict values $sink_x] $sink_y $sink_hh $ring_lv
foreach x [list [lindex $mod_x 0] [lindex $mod_x end]] {
    tie_dummy $x $mod_y $mod_w $mod_hw $mod_sd
}
foreach x [list [lindex $bias_x 0] [lindex $bias_x end]] {
    tie_dummy $x $bias_y $bias_w $bias_hw $bias_sd
}

# modulation row tracks
lassign [tracks $zone_top [concat [lrepeat 3 $cs_track_w] [lrepeat 3 $vssm_track_w]] $track_gap] \
    t_cs_x t_cs_y t_cs_z t_vssm_x t_vssm_y t_vssm_z
set mod_real_left [expr {[lindex $mod_x 1] - $mod_hw}]
set mod_real_right [expr {[lindex $mod_x end-1] + $mod_hw}]
foreach slice $slices {
    lassign [set t_cs_$slice] y1 y2
    rect m3 $mod_real_left $y1 $mod_real_right $y2
    lassign [set t_vssm_$slice] y1 y2
    rect m3 0 $y1 $mod_real_right $y2
    rect m4 0 $y1 $mod_real_right $y2
    via3_on 0 $mod_real_right [set t_vssm_$slice]
}

# vssm pad, the shared part
set pad_y1 [lindex $t_vssm_z 0]
set pad_y2 [lindex $t_vssm_x 1]
rect m3 0 $pad_y1 $vssm_pad_w $pad_y2
rect m4 0 $pad_y1 $vssm_pad_w $pad_y2
via3_on 0 $vssm_pad_w [list $pad_y1 $pad_y2]
label_port vssm m4 0 $pad_y1 0.5 $pad_y2

# modulation gate tracks
set gate_top [dict create]
set gate_bottom [dict create]
set i 0
foreach slice $slices {
    set y [expr {$zone_top + 1.1 + $i * ($gate_track_w + 0.5)}]
    dict set gate_top $slice [list [grid $y] [grid [expr {$y + $gate_track_w}]]]
    set y [expr {$mod_y - $mod_hh - 0.9 - $i * ($gate_track_w + 0.5)}]
    dict set gate_bottom $slice [list [grid [expr {$y - $gate_track_w}]] [grid $y]]
    incr i
}

# modulation gate joins
set i 0
foreach slice $slices {
    set x1 [expr {$vssm_pad_w + 0.8 + $i * 1.4}]
    set x2 [expr {$x1 + 0.8}]
    lassign [dict get $gate_top $slice] y1 y2
    rect m3 0 $y1 $mod_real_right $y2
    lassign [dict get $gate_bottom $slice] y3 y4
    rect m3 $x1 $y3 $mod_real_right $y4
    rect m2 $x1 $y3 $x2 $y2
    tap_track [expr {($x1 + $x2) / 2.0}] [list $y1 $y2]
    tap_track [expr {($x1 + $x2) / 2.0}] [list $y3 $y4]
    label_port gate_$slice m3 0 $y1 0.5 $y2
    incr i
}

# Wire the modulation fingers. The top gate contact climbs through the track zone on
# metal 1, between its own source and drain stripes.
set pad_low [expr {$mod_w / 2.0 + 0.16}]
foreach item $mod_order x $mod_x {
    lassign $item slice finger
    if {$slice eq "dummy"} continue
    set drain [expr {$x - $mod_sd}]
    set source [expr {$x + $mod_sd}]
    stripe $drain $mod_y $mod_w [lindex [set t_cs_$slice] 1]
    stripe $source $mod_y $mod_w [lindex [set t_vssm_$slice] 1]
    tap_track $drain [set t_cs_$slice]
    tap_track $source [set t_vssm_$slice]

    set lift [expr {$zone_top + 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$mod_y + $pad_low}] [expr {$x + 0.13}] $lift
    stack [expr {$x - 0.2}] $lift [expr {$x + 0.2}] [expr {$lift + 0.5}] m1 m2
    lassign [dict get $gate_top $slice] y1 y2
    rect m2 [expr {$x - 0.2}] $lift [expr {$x + 0.2}] $y2
    tap_track $x [list $y1 $y2]

    set lift [expr {$mod_y - $mod_w / 2.0 - 1.12}]
    rect m1 [expr {$x - 0.13}] $lift [expr {$x + 0.13}] [expr {$mod_y - $pad_low}]
    stack [expr {$x - 0.2}] [expr {$lift - 0.5}] [expr {$x + 0.2}] $lift m1 m2
    lassign [dict get $gate_bottom $slice] y1 y2
    rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $lift
    tap_track $x [list $y1 $y2]
}

# wire the bias row
lassign [even_tracks $bias_y $bias_w 4 $track_gap] b_cs_x b_cs_y b_cs_z b_vss
set bias_real_left [expr {[lindex $bias_x 1] - $bias_hw}]
set bias_real_right [expr {[lindex $bias_x end-1] + $bias_hw}]
foreach slice $slices {
    lassign [set b_cs_$slice] y1 y2
    rect m3 $bias_real_left $y1 $bias_real_right $y2
}
set bias_ring_left [expr {[lindex $bias_x 0] - $bias_hw + $ring_lv}]
set bias_ring_right [expr {[lindex $bias_x end] + $bias_hw - $ring_lv}]
lassign $b_vss y1 y2
rect m3 [expr {$bias_ring_left - 0.415}] $y1 [expr {$rail_x + $rail_w}] $y2
via3_on $rail_x [expr {$rail_x + $rail_w}] $b_vss
ring_tie $bias_ring_left -1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] m3
ring_tie $bias_ring_right 1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] m3

foreach item $bias_order x $bias_x {
    lassign $item slice finger
    if {$slice eq "dummy"} continue
    set drain [expr {$x - $bias_sd}]
    set source [expr {$x + $bias_sd}]
    stripe $drain $bias_y $bias_w
    stripe $source $bias_y $bias_w
    tap_track $drain [set b_cs_$slice]
    tap_track $source $b_vss
}

# vg_bias bar
set pad1 [expr {$bias_y + $bias_w / 2.0 + 0.16}]
set pad2 [expr {$bias_y + $bias_w / 2.0 + 0.39}]
set first [lindex $bias_x 1]
rect m1 [expr {$first - 0.23}] $pad1 [expr {[lindex $bias_x end-1] + 0.23}] $pad2
set line1 [expr {$bias_y + $bias_hh + 0.4}]
set line2 [expr {$line1 + 0.5}]
rect m1 [expr {$first - 0.13}] $pad1 [expr {$first + 0.13}] $line2
rect m1 0 $line1 [expr {$first + 0.13}] $line2
label_port vg_bias m1 0 $line1 0.5 $line2

# Wire the cascodes. Sources take the outer stripes, so that out has five drain
# stripes a cascode, as the schematic's ad and as values assume. Drains leave at the top and
# sources at the bottom, each strapped in metal 2 only over the half that carries most
# current, which keeps metal 2 of out and cs from running side by side.
set casc_top [expr {$casc_y + $casc_hh}]
set casc_half [expr {$casc_finger_w / 2.0}]
set out_bar [list [expr {$casc_y + $casc_half + 0.5}] $cell_top]
set cs_bar [list [expr {$casc_y - $casc_half - 2.4}] [expr {$casc_y - $casc_half - 0.5}]]
set casc_span [expr {$casc_nf / 2.0 * $casc_pitch + 0.2}]
foreach slice $slices {
    set xc [dict get $casc_x $slice]
    for {set k 0} {$k <= $casc_nf} {incr k} {
        set x [expr {$xc + ($k - $casc_nf / 2.0) * $casc_pitch}]
        if {$k % 2 == 0} {
            set side -1
            set bar $cs_bar
            set end [lindex $cs_bar 0]
        } else {
            set side 1
            set bar $out_bar
            set end $cell_top
        }
        set far [expr {$casc_y + $side * $casc_half}]
        rect m1 [expr {$x - 0.13}] [expr {$casc_y - $casc_half}] [expr {$x + 0.13}] [expr {$casc_y + $casc_half}]
        rect m2 [expr {$x - 0.14}] [expr {min($casc_y, $end)}] [expr {$x + 0.14}] [expr {max($casc_y, $end)}]
        set y1 [expr {$casc_y + $side * 0.03}]
        set y2 [expr {$far - $side * 0.03}]
        rect via1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
        set y1 [expr {$far + $side * 0.14}]
        rect m2 [expr {$x - 0.4}] [expr {min($y1, $end)}] [expr {$x + 0.4}] [expr {max($y1, $end)}]
        lassign $bar y1 y2
        rect via2 [expr {$x - 0.3}] [expr {$y1 + 0.05}] [expr {$x + 0.3}] [expr {$y2 - 0.05}]
    }
    rect m3 [expr {$xc - $casc_span}] [lindex $cs_bar 0] [expr {$xc + $casc_span}] [lindex $cs_bar 1]
}

# out strap
set out_x1 [expr {[dict get $casc_x x] - $casc_span}]
set out_x2 [expr {[dict get $casc_x z] + $casc_span}]
rect m3 $out_x1 [lindex $out_bar 0] $out_x2 $cell_top
rect m4 $out_x1 $casc_top $out_x2 $cell_top
via3_on $out_x1 $out_x2 [list $casc_top $cell_top]
label_port out m4 $out_x1 [expr {$cell_top - 0.5}] $out_x2 $cell_top

# vcasc bars
set gate_end [expr {($casc_nf - 1) / 2.0 * $casc_pitch + 0.23}]
set join_x [expr {[dict get $casc_x x] - $casc_hw - 2.5}]
foreach side {1 -1} {
    set y1 [expr {$casc_y + $side * ($casc_finger_w / 2.0 + 0.16)}]
    set y2 [expr {$casc_y + $side * ($casc_finger_w / 2.0 + 0.39)}]
    rect m1 $join_x [expr {min($y1, $y2)}] [expr {[dict get $casc_x z] + $gate_end}] [expr {max($y1, $y2)}]
}
rect m1 $join_x [expr {$casc_y - $casc_finger_w / 2.0 - 0.39}] [expr {$join_x + 0.5}] \
    [expr {$casc_y + $casc_finger_w / 2.0 + 0.39}]
rect m1 0 [expr {$casc_y - 0.4}] [expr {$join_x + 0.5}] [expr {$casc_y + 0.4}]
label_port vcasc m1 0 [expr {$casc_y - 0.4}] 0.5 [expr {$casc_y + 0.4}]

# cs straps
foreach slice $slices {
    set xc [dict get $casc_x $slice]
    set x1 [expr {$xc - $cs_strap_w / 2.0}]
    set x2 [expr {$xc + $cs_strap_w / 2.0}]
    rect m4 $x1 [lindex [set t_cs_$slice] 0] $x2 [lindex $cs_bar 1]
    via3_on $x1 $x2 $cs_bar
    via3_on $x1 $x2 [set b_cs_$slice]
    via3_on $x1 $x2 [set t_cs_$slice]
    set y [expr {$zone_top + 0.8}]
    label_port cs_$slice m4 $x1 $y $x2 [expr {$y + 0.5}]
}

# vss rail and ring ties
set rail_top [expr {$casc_y + 1.5}]
rect m4 $rail_x 0 [expr {$rail_x + $rail_w}] $rail_top
label_port vss m4 $rail_x 0 [expr {$rail_x + $rail_w}] 0.5
set ring [expr {[lindex $mod_x end] + $mod_hw - $ring_lv}]
set tie [list [expr {$mod_y - 1.0}] [expr {$mod_y + 1.0}]]
ring_tie $ring 1 {*}$tie m3
rect m3 $ring [lindex $tie 0] [expr {$rail_x + $rail_w}] [lindex $tie 1]
via3_on $rail_x [expr {$rail_x + $rail_w}] $tie
set ring [expr {[dict get $casc_x z] + $casc_hw - $ring_hv}]
set tie [list [expr {$casc_y - 1.0}] [expr {$casc_y + 1.0}]]
ring_tie $ring 1 {*}$tie m3
rect m3 $ring [lindex $tie 0] [expr {$rail_x + $rail_w}] [lindex $tie 1]
via3_on $rail_x [expr {$rail_x + $rail_w}] $tie

# Draw the follower well with the kit's deep n-well generator, which reads the box
# in internal units.
box values $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
units internal
sky130::deep_nwell_draw
units microns

# strap the n-well ring
set ring_x1 [expr {$dnw_x1 - 0.03}]
set ring_x2 [expr {$dnw_x2 + 0.03}]
set ring_y1 [expr {$dnw_y1 - 0.03}]
set ring_y2 [expr {$dnw_y2 + 0.03}]
foreach x [list $ring_x1 $ring_x2] {
    rect mcon [expr {$x - 0.085}] [expr {$ring_y1 + 0.5}] [expr {$x + 0.085}] [expr {$ring_y2 - 0.5}]
    rect m1 [expr {$x - 0.25}] [expr {$ring_y1 - 0.25}] [expr {$x + 0.25}] [expr {$ring_y2 + 0.25}]
}
foreach y [list $ring_y1 $ring_y2] {
    rect mcon [expr {$ring_x1 + 0.5}] [expr {$y - 0.085}] [expr {$ring_x2 - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$ring_x1 - 0.25}] [expr {$y - 0.25}] [expr {$ring_x2 + 0.25}] [expr {$y + 0.25}]
}

# follower bands
set band_nets {vdd x y z rep rep z y x vdd}
set bands [even_tracks $fol_y $fol_w 10 $track_gap]
set band_right [expr {$fol_right + 0.3}]
foreach net $band_nets band $bands {
    lassign $band y1 y2
    set x1 [dict get $bar_x $net]
    rect m3 $x1 $y1 $band_right $y2
    via3_on $x1 [expr {$x1 + $bar_w}] $band
    if {$net eq "vdd"} {
        stack [expr {$ring_x1 - 0.25}] [expr {$y1 + 0.1}] [expr {$ring_x1 + 0.25}] [expr {$y2 - 0.1}] m1 m3
    }
    if {$net eq "rep"} {
        ring_tie [expr {$fol_left + $ring_lv}] -1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] m3
        ring_tie [expr {$fol_right - $ring_lv}] 1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] m3
    }
}

# wire the followers
foreach item $fol_order x $fol_x {
    lassign $item net finger
    set drain [expr {$x - $fol_sd}]
    set source [expr {$x + $fol_sd}]
    stripe $drain $fol_y $fol_w
    stripe $source $fol_y $fol_w
    foreach band_net $band_nets band $bands {
        if {$band_net eq "vdd"} {
            tap_track $drain $band
        } elseif {$band_net eq $net} {
            tap_track $source $band
        }
    }
}

# vg_fol bars
set exit_x [expr {$fol_right + 0.4}]
foreach side {1 -1} {
    set y1 [expr {$fol_y + $side * ($fol_w / 2.0 + 0.16)}]
    set y2 [expr {$fol_y + $side * ($fol_w / 2.0 + 0.39)}]
    set low [expr {min($y1, $y2)}]
    rect m1 [expr {[lindex $fol_x 0] - 0.23}] $low $exit_x [expr {max($y1, $y2)}]
    stack $exit_x [expr {$low - 0.1}] [expr {$exit_x + 0.5}] [expr {$low + 0.4}] m1 m2
    rect m2 $exit_x [expr {$low - 0.1}] $cell_right [expr {$low + 0.4}]
}
set low [expr {$fol_y - $fol_w / 2.0 - 0.49}]
set high [expr {$fol_y + $fol_w / 2.0 + 0.56}]
rect m2 [expr {$cell_right - 0.8}] $low $cell_right $high
label_port vg_fol m2 [expr {$cell_right - 0.8}] $fol_y $cell_right [expr {$fol_y + 1.0}]

# wire the sinks
set sink_nets {x y z rep vss}
set sink_tracks [even_tracks $sink_y $sink_finger_w 5 $track_gap]
set sink_right [expr {$sink_left + 4 * $sink_cell_pitch}]
foreach net $sink_nets track $sink_tracks {
    lassign $track y1 y2
    if {$net eq "vss"} {
        rect m3 $rail_x $y1 $sink_right $y2
        via3_on $rail_x [expr {$rail_x + $rail_w}] $track
        ring_tie [expr {$sink_left + $ring_lv}] -1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] m3
    } else {
        set x1 [dict get $bar_x $net]
        rect m3 $x1 $y1 $sink_right $y2
        via3_on $x1 [expr {$x1 + $bar_w}] $track
    }
}
foreach net {x y z rep} {
    set xc [dict get $sink_x $net]
    for {set k 0} {$k <= $sink_nf} {incr k} {
        set x [expr {$xc + ($k - $sink_nf / 2.0) * $sink_pitch}]
        stripe $x $sink_y $sink_finger_w
        if {$k % 2 == 0} {
            tap_track $x [lindex $sink_tracks 4]
        } else {
            tap_track $x [lindex $sink_tracks [lsearch $sink_nets $net]]
        }
    }
}

# vbn bar
set y1 [expr {$sink_y + $sink_finger_w / 2.0 + 0.16}]
set y2 [expr {$sink_y + $sink_finger_w / 2.0 + 0.39}]
set gate_end [expr {($sink_nf - 1) / 2.0 * $sink_pitch + 0.23}]
set exit_x [expr {$sink_right + 0.4}]
rect m1 [expr {[dict get $sink_x x] - $gate_end}] $y1 $exit_x $y2
stack $exit_x [expr {$y1 - 0.1}] [expr {$exit_x + 0.5}] [expr {$y1 + 0.4}] m1 m2
rect m2 $exit_x 0 [expr {$exit_x + 0.5}] [expr {$y1 + 0.4}]
label_port vbn m2 $exit_x 0 [expr {$exit_x + 0.5}] 0.5

# follower bars
set bar_top [lindex [lindex $bands 0] 1]
foreach net {vdd x y z rep} port {vdd vdrv_x vdrv_y vdrv_z vrep} {
    set x1 [dict get $bar_x $net]
    rect m4 $x1 0 [expr {$x1 + $bar_w}] $bar_top
    label_port $port m4 $x1 0 [expr {$x1 + $bar_w}] 0.5
}

# Report each vssm strap from the pad to its farthest source, metal 3 and 4 in parallel.
set sheet_vssm [expr {1.0 / (1.0 / $sheet_m3 + 1.0 / $sheet_m4)}]
foreach slice $slices {
    set far 0
    foreach item $mod_order x $mod_x {
        if {[lindex $item 0] eq $slice} {
            set far [expr {max($far, $x + $mod_sd)}]
        }
    }
    set length [expr {$far - $vssm_pad_w}]
    lassign [set t_vssm_$slice] y1 y2
    set ohm [expr {$sheet_vssm * $length / ($y2 - $y1)}]
    puts [format "out_core: vssm strap %s %.3f ohm (%.1f um by %.2f um)" $slice $ohm $length [expr {$y2 - $y1}]]
}
set ohm [expr {$sheet_vssm * $vssm_pad_w / ($pad_y2 - $pad_y1)}]
puts [format "out_core: vssm shared %.3f ohm (pad %.1f um by %.2f um)" $ohm $vssm_pad_w [expr {$pad_y2 - $pad_y1}]]

# write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "out_core: cell %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write out_core
quit -noprompt
