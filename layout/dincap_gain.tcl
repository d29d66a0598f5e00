# dincap_gain: PMOS tail, pair with cascodes, rppd loads, NMOS bleeds and rhigh sense resistors

# Magic exits 0 when a script stops on an error. The old GDS is deleted
# first to let make see the failure.
set gds build/layout/dincap_gain.gds
file delete -force $gds

# Device sizes (um), w per finger
set mt_w 10.0
set mt_l 2.0
set mt_nf 96
set mt_rows 6
set pair_w 6.0
set pair_l 0.13
set pair_nf 32
set pair_dummies 2
set mc_w 8.0
set mc_l 0.13
set mc_nf 10
set mc_contact 50
set mb_w 10.0
set mb_l 1.0
set mb_nf 36
set mb_rows 2
set mcs_w 2.0
set mcs_l 0.13
set rl_w 1.0
set rl_l 6.8
set rl_segments 2
set rs_w 0.5
set rs_l 60.0
set rs_segments 6

# Placement patterns, in units of two fingers that share a drain
set pair_pattern {A B B A}
set mb_pattern {A B}

# Generator geometry: finger pitch over the gate length, resistor pitch
# over its width, resistor head contact beyond the body
set finger_space 0.38
set res_space 0.48
set res_head 0.28

# Floorplan (um)
set edge_margin 1.3
set rail 1.2
set row_gap 0.75
set tap_offset 0.9
set well_gap 1.8
set well_margin 0.31
set strap_inset 0.2
set strap_gap 0.4
set mc_drain_strap 0.8
set mc_source_strap 1.2
set link_reach 0.9
set trunk_pitch 3.0
set trunk_width 1.5
set pair_trunk 15.0
set vss_columns {-22 -8 0 8 22}
set vss_width 2.0
set ish_column 2.5
set ish_width 0.8
set mc_gap 0.9
set mcs_column 4.2
set mcs_pad 0.6
set rs_tap_column 7.5
set port_x 0.3

# Cell width from the widest row, the bleeds or the tail with its well ties
set mb_fingers [expr {$mb_nf / $mb_rows * 2}]
set mb_half [expr {$mb_fingers / 2.0 * ($mb_l + $finger_space) + 0.15}]
set mt_half [expr {$mt_nf / $mt_rows / 2.0 * ($mt_l + $finger_space) + $tap_offset + 0.15 + $well_margin}]
set width [expr {2 * ceil(10 * (max($mb_half, $mt_half) + $edge_margin)) / 10.0}]
set xc [expr {$width / 2.0}]

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Metal2 shapes by net, for the via2 drops under the trunks
set m2_shapes {}
set trunks {}

proc m2 {net x1 y1 x2 y2} {
    global m2_shapes
    rect m2 $x1 $y1 $x2 $y2
    lappend m2_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc trunk {net x1 y1 x2 y2} {
    global trunks
    lappend trunks [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Vertical Metal3 trunk of the given width centred on x
proc column {net x half y1 y2} {
    trunk $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via stack with square pads from metal low to metal high
proc stack {net x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        if {$level == 2} {
            m2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        } else {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ptap {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sg13g2::subconn_draw
    rect m1 $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Row of fingers drawn as one generated device. The generator's gate
# contacts would block the stripes, so every row is drawn without them and
# gates are contacted by the bars below. Stripe nets are set by the straps.
proc row {name type xc ya w l nf {coverage 100}} {
    global rows finger_space
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 diffcov $coverage]
    select cell [getcell $cell child 0 0 parent [grid $xc]um [grid [expr {$ya + $w / 2.0}]]um]
    identify $name
    select clear
    dict set rows $name [dict create xc $xc ya $ya yb [expr {$ya + $w}] w $w l $l nf $nf \
        pitch [expr {$l + $finger_space}]]
}

proc row_get {name key} {
    global rows
    return [dict get $rows $name $key]
}

proc stripe_x {name k} {
    return [expr {[row_get $name xc] + ($k - [row_get $name nf] / 2.0) * [row_get $name pitch]}]
}

proc finger_x {name i} {
    return [expr {[row_get $name xc] + ($i + 0.5 - [row_get $name nf] / 2.0) * [row_get $name pitch]}]
}

# Metal2 strap across the row with via1 columns on the stripes of its net
proc strap {name net stripes y1 y2 {x1 ""} {x2 ""}} {
    set nf [row_get $name nf]
    if {$x1 eq ""} {set x1 [expr {[stripe_x $name 0] - 0.2}]}
    if {$x2 eq ""} {set x2 [expr {[stripe_x $name $nf] + 0.2}]}
    m2 $net $x1 $y1 $x2 $y2
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $stripes $k] eq $net} {
            set x [stripe_x $name $k]
            rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
        }
    }
}

# Straps stacked over the active, first net at the bottom
proc straps {name stripes nets} {
    global strap_inset strap_gap
    set count [llength $nets]
    set y1 [expr {[row_get $name ya] + $strap_inset}]
    set height [expr {([row_get $name w] - 2 * $strap_inset - ($count - 1) * $strap_gap) / $count}]
    foreach net $nets {
        strap $name $net $stripes $y1 [expr {$y1 + $height}]
        set y1 [expr {$y1 + $height + $strap_gap}]
    }
}

# Gate bar from finger i1 to i2 on one side of the row, with a contact on
# every finger. Returns the bar's centre line.
proc gate_bar {name i1 i2 side {vias 0}} {
    set l [row_get $name l]
    set edge [row_get $name [expr {$side eq "top" ? "yb" : "ya"}]]
    set s [expr {$side eq "top" ? 1 : -1}]
    set reach [expr {max($l / 2.0, 0.15)}]
    set x1 [expr {[finger_x $name $i1] - $reach}]
    set x2 [expr {[finger_x $name $i2] + $reach}]
    set y [expr {$edge + $s * 0.375}]
    rect poly $x1 [expr {$edge + $s * 0.15}] $x2 [expr {$edge + $s * 0.6}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    for {set i $i1} {$i <= $i2} {incr i} {
        set x [finger_x $name $i]
        rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        if {$vias} {via1 $x $y}
    }
    return $y
}

# Metal2 track over a gate bar's centre line, from x1 to x2
proc gate_track {net y x1 x2} {
    m2 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Dummy gates joined to the outer stripe, which carries the row's source
proc dummy_tie {name i1 i2 side k} {
    set y [gate_bar $name $i1 $i2 $side]
    set x [stripe_x $name $k]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.13}] [expr {[row_get $name yb] - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {[row_get $name ya] + 0.1}] [expr {$x + 0.13}] [expr {$y - 0.18}]
    }
}

# Well ties at both ends of a row, joined to its outer stripes
proc end_taps {name} {
    global tap_offset
    set ya [row_get $name ya]
    set yb [row_get $name yb]
    set ym [expr {($ya + $yb) / 2.0}]
    foreach k [list 0 [row_get $name nf]] s {-1 1} {
        set xs [stripe_x $name $k]
        set xt [expr {$xs + $s * $tap_offset}]
        ntap [expr {$xt - 0.15}] [expr {$ya + 0.3}] [expr {$xt + 0.15}] [expr {$yb - 0.3}]
        rect m1 $xt [expr {$ym - 0.5}] $xs [expr {$ym + 0.5}]
    }
}

# Resistor array of segments in one generated cell. Each net's segments
# are chained in series, Metal1 links beyond the heads for the first net
# and Metal2 links on the heads for the second. The chain ends on the
# terminal side. Returns the terminal head positions by net.
proc res_array {name type xc yc w l pattern side} {
    global res_space res_head link_reach
    set count [llength $pattern]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nx $count \
        bar 0 guard 0 vias 0 doports 0]
    select cell [getcell $cell child 0 0 parent [grid $xc]um [grid $yc]um]
    identify $name
    select clear
    set pitch [expr {$w + $res_space}]
    set half [expr {$w / 2.0 - 0.02}]
    set head [expr {$l / 2.0 + $res_head}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$xc + ($i - ($count - 1) / 2.0) * $pitch}]
        lappend xs $x
        foreach y [list [expr {$yc - $head}] [expr {$yc + $head}]] {
            rect m1 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$y + 0.18}]
        }
    }
    set terminals {}
    foreach net [lsort -unique $pattern] layer {m1 m2} {
        set places [lsearch -all $pattern $net]
        if {[llength $places] % 2} {
            error "$name: net $net needs an even number of segments"
        }
        for {set j 0} {$j < [llength $places] - 1} {incr j} {
            set link_side [expr {($j % 2 == 0) == ($side eq "top") ? -1 : 1}]
            set y [expr {$yc + $link_side * $head}]
            set xa [lindex $xs [lindex $places $j]]
            set xb [lindex $xs [lindex $places [expr {$j + 1}]]]
            if {$layer eq "m1"} {
                set yo [expr {$y + $link_side * $link_reach}]
                rect m1 [expr {$xa - 0.13}] $y [expr {$xa + 0.13}] $yo
                rect m1 [expr {$xb - 0.13}] $y [expr {$xb + 0.13}] $yo
                rect m1 [expr {$xa - 0.13}] [expr {$yo - 0.13}] [expr {$xb + 0.13}] [expr {$yo + 0.13}]
            } else {
                via1 $xa $y
                via1 $xb $y
                rect m2 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
            }
        }
        set y [expr {$yc + ($side eq "top" ? $head : -$head)}]
        dict set terminals $net [list [lindex $xs [lindex $places 0]] [lindex $xs [lindex $places end]] $y]
    }
    return $terminals
}

proc pin {index name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Alternating stripes, first net at both ends when the count is even
proc alternate {nf first second} {
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$k % 2 ? $second : $first}]
    }
    return $stripes
}

# Units of two fingers with a common source, d1 or d2 in the middle
proc unit_stripes {source units {dummies 0}} {
    set stripes [lrepeat [expr {$dummies + 1}] $source]
    foreach unit $units {
        lappend stripes [dict get {A d1 B d2} $unit] $source
    }
    return [concat $stripes [lrepeat $dummies $source]]
}

units microns
drc off
load dincap_gain
box values 0 0 0 0

# Rows, bottom up
set mb_a 2.1
set mb_tap [expr {$mb_a + $mb_w + 0.7}]
set mb_b [expr {$mb_tap + 1.0}]
set vss_tap [expr {$mb_b + $mb_w + 1.1}]
set rs_y [expr {$vss_tap + 7.0}]
set rl_head [expr {$vss_tap + 15.2}]
set mcs_y [expr {$vss_tap + 15.7}]
set mc_y [expr {$vss_tap + 22.4 + ($rl_l / $rl_segments - 5.5)}]
set mc_well [expr {$mc_y + $mc_w + $well_margin + 0.1}]
set pair_y [expr {$mc_well + $well_gap + $well_margin + 0.1}]
set pair_well [expr {$pair_y + $pair_w + $well_margin + 0.1}]
set vdd_well [expr {$pair_well + $well_gap + 0.05}]
set vdd_tie [expr {$vdd_well + $well_margin + 0.35}]
set mt_low [expr {$vdd_tie + 0.9}]
set mt_pair [expr {2 * $mt_w + $row_gap}]
set mt_pairs [expr {$mt_rows / 2}]
set mt_top [expr {$mt_low + $mt_pairs * ($mt_pair + 1.8) - 1.8}]
set vdd_bot [expr {$mt_top + 0.35}]
set vdd_top [expr {$vdd_bot + $rail}]
set height [expr {$vdd_top + 0.3}]

# NMOS bleeds, MB1 and MB2 interleaved by units and crossed between rows
set units_per_row [expr {2 * $mb_nf / $mb_rows / 2}]
set mb_units_a {}
for {set u 0} {$u < $units_per_row} {incr u} {
    lappend mb_units_a [lindex $mb_pattern [expr {$u % [llength $mb_pattern]}]]
}
set mb_units_b [string map {A B B A} $mb_units_a]
row MBA sg13_lv_nmos $xc $mb_a $mb_w $mb_l $mb_fingers
row MBB sg13_lv_nmos $xc $mb_b $mb_w $mb_l $mb_fingers
straps MBA [unit_stripes VSS $mb_units_a] {VSS d1 d2}
straps MBB [unit_stripes VSS $mb_units_b] {d2 d1 VSS}
set y_ish [gate_bar MBA 0 [expr {$mb_fingers - 1}] bottom 1]
gate_track ISH $y_ish $port_x [expr {[stripe_x MBA $mb_fingers] + 0.2}]
set y_ish_top [gate_bar MBB 0 [expr {$mb_fingers - 1}] top 1]
gate_track ISH $y_ish_top [expr {[stripe_x MBB 0] - 0.2}] [expr {[stripe_x MBB $mb_fingers] + 0.2}]

# Substrate ties: rail, between and above the bleeds, beside the sense resistors
rect m1 0 0 $width $rail
ptap 0.5 0.45 [expr {$width - 0.5}] 0.75
m2 VSS 0 0 $width $rail
rect via1 0.3 0.2 [expr {$width - 0.3}] [expr {$rail - 0.2}]
foreach y [list $mb_tap $vss_tap] {
    ptap [expr {$xc - $mb_half}] $y [expr {$xc + $mb_half}] [expr {$y + 0.3}]
    m2 VSS [expr {$xc - $mb_half}] [expr {$y - 0.05}] [expr {$xc + $mb_half}] [expr {$y + 0.35}]
    rect via1 [expr {$xc - $mb_half + 0.1}] [expr {$y + 0.05}] [expr {$xc + $mb_half - 0.1}] [expr {$y + 0.25}]
}
set rs_tap_low [expr {$vss_tap + 2.0}]
set rs_tap_high [expr {$rs_y + 5.0}]
foreach s {-1 1} {
    set x [expr {$xc + $s * $rs_tap_column}]
    ptap [expr {$x - 0.25}] $rs_tap_low [expr {$x + 0.25}] $rs_tap_high
    m2 VSS [expr {$x - 0.25}] $rs_tap_low [expr {$x + 0.25}] $rs_tap_high
    rect via1 [expr {$x - 0.1}] [expr {$rs_tap_low + 0.1}] [expr {$x + 0.1}] [expr {$rs_tap_high - 0.1}]
}

# Sense resistors, RS1 on A and RS2 on B, terminals up
set rs_pattern {}
for {set i 0} {$i < $rs_segments} {incr i} {lappend rs_pattern A B}
set rs [res_array RS rhigh $xc $rs_y $rs_w [expr {$rs_l / $rs_segments}] $rs_pattern top]
lassign [dict get $rs A] rs_o1 rs1_ish rs_head
lassign [dict get $rs B] rs2_ish rs_o2

# Loads, RL1 on A and RL2 on B, terminals up
set rl_pattern {}
for {set i 0} {$i < $rl_segments} {incr i} {lappend rl_pattern A B}
set rl_seg [expr {$rl_l / $rl_segments}]
set rl_y [expr {$rl_head + $rl_seg / 2.0 + $res_head}]
set rl [res_array RL rppd $xc $rl_y $rl_w $rl_seg $rl_pattern top]
lassign [dict get $rl A] rl_o1 rl1_vss rl_top
lassign [dict get $rl B] rl2_vss rl_o2

# ISH bar between the arrays
set y_ish_bar [expr {$rs_head + 1.67}]
set ish_x1 [expr {$xc - $mcs_column - 0.4}]
set ish_x2 [expr {$xc + $mcs_column + 0.4}]
m2 ISH $ish_x1 [expr {$y_ish_bar - 0.25}] $ish_x2 [expr {$y_ish_bar + 0.25}]
foreach x [list $rs1_ish $rs2_ish] {
    via1 $x $rs_head
    m2 ISH [expr {$x - 0.15}] [expr {$rs_head - 0.15}] [expr {$x + 0.15}] $y_ish_bar
}

# Load ends on VSS, joined and taken down by the centre trunk
rect m1 $rl2_vss [expr {$rl_top - 0.18}] $rl1_vss [expr {$rl_top + 0.18}]
stack VSS $xc $rl_top 1 3

# CHG shorts beside the loads, drain up to the output, source down to ISH
foreach s {-1 1} name {MCS1 MCS2} {
    set x [expr {$xc + $s * $mcs_column}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $mcs_w l $mcs_l nf 1 \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    select cell [getcell $cell child 0 0 parent [grid $x]um [grid [expr {$mcs_y + $mcs_w / 2.0}]]um]
    identify $name
    select clear
    set x_out [expr {$x - $s * 0.255}]
    set x_ish [expr {$x + $s * 0.255}]
    set x_pad [expr {$x - $s * $mcs_pad}]
    rect m1 [expr {$x_out - 0.13}] [expr {$mcs_y + $mcs_w - 0.1}] [expr {$x_out + 0.13}] [expr {$rl_top + 0.13}]
    rect m1 [expr {$x_ish - 0.13}] [expr {$y_ish_bar - 0.15}] [expr {$x_ish + 0.13}] [expr {$mcs_y + 0.1}]
    via1 $x_ish $y_ish_bar
    set y_gate [expr {$mcs_y - 0.375}]
    rect poly [expr {$x - 0.065}] [expr {$mcs_y - 0.6}] [expr {$x + 0.065}] [expr {$mcs_y - 0.1}]
    rect poly $x [expr {$y_gate - 0.15}] [expr {$x_pad + $s * -0.15}] [expr {$y_gate + 0.15}]
    rect pc [expr {$x_pad - 0.08}] [expr {$y_gate - 0.08}] [expr {$x_pad + 0.08}] [expr {$y_gate + 0.08}]
    stack CHGI $x_pad $y_gate 1 4
    lappend chgi_x $x_pad
}
rect m4 $port_x [expr {$y_gate - 0.2}] [expr {[lindex $chgi_x 1] + 0.2}] [expr {$y_gate + 0.2}]

# Signal cascodes, each in its own well on its source. Their contacts
# cover half the finger, which halves the stripe coupling from O1 to d1.
set mc_strap_inset [expr {$mc_w * (100 - $mc_contact) / 200.0 + $strap_inset}]
set mc_stripes [alternate $mc_nf d1 O1]
set mc_half [expr {$mc_nf / 2.0 * ($mc_l + $finger_space) + $tap_offset + 0.15 + 0.3}]
foreach s {-1 1} name {MC1 MC2} source {d1 d2} drain {O1 o2} {
    set x [expr {$xc + $s * ($mc_gap + $mc_half)}]
    row $name sg13_lv_pmos $x $mc_y $mc_w $mc_l $mc_nf $mc_contact
    set stripes [string map [list d1 $source O1 $drain] $mc_stripes]
    set y1 [expr {$mc_y + $mc_strap_inset}]
    strap $name $drain $stripes $y1 [expr {$y1 + $mc_drain_strap}]
    set y2 [expr {$mc_y + $mc_w - $mc_strap_inset}]
    set far [expr {$xc + $s * ($pair_trunk + $trunk_width / 2.0 + 0.2)}]
    set near [expr {[stripe_x $name [expr {$s > 0 ? 0 : $mc_nf}]] - $s * 0.2}]
    strap $name $source $stripes [expr {$y2 - $mc_source_strap}] $y2 $near $far
    set y_vcas [gate_bar $name 0 [expr {$mc_nf - 1}] top 1]
    end_taps $name
    rect nwell [expr {$x - $mc_half}] [expr {$mc_y - $well_margin - 0.2}] [expr {$x + $mc_half}] $mc_well
}
gate_track VCAS $y_vcas $port_x [expr {[stripe_x MC2 $mc_nf] + 0.2}]

# Outputs: MC drain down to the first load head and on to the first sense head
foreach rl_end [list $rl_o1 $rl_o2] rs_end [list $rs_o1 $rs_o2] net {O1 o2} {
    m2 $net [expr {$rs_end - 0.2}] [expr {$rs_head - 0.15}] [expr {$rs_end + 0.2}] [expr {$mc_y + $mc_strap_inset + $mc_drain_strap}]
    via1 $rs_end $rs_head
    via1 $rs_end $rl_top
    rect m1 [expr {min($rs_end, $rl_end) - 0.13}] [expr {$rl_top - 0.13}] \
        [expr {max($rs_end, $rl_end) + 0.13}] [expr {$rl_top + 0.13}]
    rect m1 [expr {$rs_end - 0.15}] [expr {$rl_top - 0.18}] [expr {$rs_end + 0.15}] [expr {$rl_top + 0.18}]
}

# Input pair: common-centroid units, dummies tied to ts at both ends
set pair_units {}
set count [expr {$pair_nf / [llength $pair_pattern]}]
for {set i 0} {$i < $count} {incr i} {set pair_units [concat $pair_units $pair_pattern]}
set pair_fingers [expr {2 * [llength $pair_units] + 2 * $pair_dummies}]
set pair_stripes [unit_stripes ts $pair_units $pair_dummies]
row MP sg13_lv_pmos $xc $pair_y $pair_w $pair_l $pair_fingers
straps MP $pair_stripes {d1 ts d2}
set i $pair_dummies
foreach unit $pair_units {
    if {$unit eq "A"} {
        set y_inp [gate_bar MP $i [expr {$i + 1}] top 1]
    } else {
        set y_inn [gate_bar MP $i [expr {$i + 1}] bottom 1]
    }
    incr i 2
}
dummy_tie MP 0 [expr {$pair_dummies - 1}] bottom 0
dummy_tie MP [expr {$pair_fingers - $pair_dummies}] [expr {$pair_fingers - 1}] bottom $pair_fingers
end_taps MP
set pair_east [expr {[stripe_x MP $pair_fingers] + 0.2}]
gate_track INP $y_inp $port_x $pair_east
gate_track INN $y_inn $port_x $pair_east
set pair_half [expr {$pair_east - 0.2 - $xc + $tap_offset + 0.15 + $well_margin}]
rect nwell [expr {$xc - $pair_half}] [expr {$pair_y - $well_margin - 0.1}] [expr {$xc + $pair_half}] $pair_well

# Tail in the VDD well, rows in pairs that share a gate bar
set mt_fingers [expr {$mt_nf / $mt_rows}]
set mt_stripes [alternate $mt_fingers VDD ts]
set vdd_ties [list $vdd_tie]
set vpt_ys {}
for {set k 0} {$k < $mt_pairs} {incr k} {
    set low [expr {$mt_low + $k * ($mt_pair + 1.8)}]
    row MTB$k sg13_lv_pmos $xc $low $mt_w $mt_l $mt_fingers
    row MTA$k sg13_lv_pmos $xc [expr {$low + $mt_w + $row_gap}] $mt_w $mt_l $mt_fingers
    straps MTB$k $mt_stripes {VDD ts}
    straps MTA$k $mt_stripes {ts VDD}
    set y_vpt [gate_bar MTA$k 0 [expr {$mt_fingers - 1}] bottom 1]
    gate_track VPT $y_vpt $port_x [expr {[stripe_x MTA$k $mt_fingers] + 0.2}]
    lappend vpt_ys $y_vpt
    end_taps MTA$k
    end_taps MTB$k
    if {$k > 0} {
        lappend vdd_ties [expr {$low - 0.9}]
    }
}
set y_vpt [lindex $vpt_ys 0]
m2 VPT $port_x [expr {$y_vpt - 0.2}] [expr {$port_x + 0.4}] [expr {[lindex $vpt_ys end] + 0.2}]

# Well ties below the tail and between its row pairs
set mt_edge [expr {[stripe_x MTA0 $mt_fingers] + $tap_offset + 0.15}]
foreach y $vdd_ties {
    ntap [expr {2 * $xc - $mt_edge}] [expr {$y - 0.15}] $mt_edge [expr {$y + 0.15}]
    m2 VDD [expr {2 * $xc - $mt_edge}] [expr {$y - 0.2}] $mt_edge [expr {$y + 0.2}]
    rect via1 [expr {2 * $xc - $mt_edge + 0.1}] [expr {$y - 0.1}] [expr {$mt_edge - 0.1}] [expr {$y + 0.1}]
}

# VDD rail with its well tie
rect m1 0 $vdd_bot $width $vdd_top
set y [expr {($vdd_bot + $vdd_top) / 2.0}]
ntap [expr {2 * $xc - $mt_edge}] [expr {$y - 0.15}] $mt_edge [expr {$y + 0.15}]
m2 VDD 0 $vdd_bot $width $vdd_top
rect via1 0.3 [expr {$vdd_bot + 0.2}] [expr {$width - 0.3}] [expr {$vdd_top - 0.2}]
rect nwell [expr {2 * $xc - $mt_edge - $well_margin}] $vdd_well \
    [expr {$mt_edge + $well_margin}] [expr {$vdd_top + 0.3}]

# Trunks on Metal3
for {set k -6} {$k <= 6} {incr k} {
    set x [expr {$xc + $k * $trunk_pitch}]
    set half [expr {$trunk_width / 2.0}]
    if {$k % 2 == 0} {
        column VDD $x $half [expr {$vdd_tie - 0.2}] $vdd_top
    } elseif {abs($k) <= 3} {
        column ts $x $half [expr {$pair_y + 1.0}] [expr {$mt_top - $mt_w + 3.0}]
    } elseif {abs($k) == 5} {
        column ts $x $half [expr {$vdd_well + 0.3}] [expr {$mt_top - $mt_w + 3.0}]
    }
}
foreach s {-1 1} net {d1 d2} {
    column $net [expr {$xc + $s * $pair_trunk}] [expr {$trunk_width / 2.0}] $mb_a [expr {$pair_y + $pair_w - 0.2}]
}
foreach k $vss_columns {
    set top [expr {$k == 0 ? $rl_top : (abs($k) == 8 ? $rs_tap_high : $vss_tap + 0.35)}]
    column VSS [expr {$xc + $k}] [expr {$vss_width / 2.0}] 0 $top
}
foreach s {-1 1} {
    column ISH [expr {$xc + $s * $ish_column}] [expr {$ish_width / 2.0}] [expr {$y_ish - 0.2}] [expr {$y_ish_bar + 0.25}]
}

foreach trunk $trunks {
    lassign $trunk net x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    foreach shape $m2_shapes {
        lassign $shape other u1 v1 u2 v2
        if {$other ne $net} continue
        set a1 [expr {max($x1, $u1) + 0.1}]
        set b1 [expr {max($y1, $v1) + 0.1}]
        set a2 [expr {min($x2, $u2) - 0.1}]
        set b2 [expr {min($y2, $v2) - 0.1}]
        if {$a2 - $a1 > 0.195 && $b2 - $b1 > 0.195} {
            rect via2 $a1 $b1 $a2 $b2
        }
    }
}

# Ports, in the schematic's order
pin 1 VDD m1 0.2 $vdd_bot 1.2 $vdd_top
pin 2 VSS m1 0.2 0 1.2 $rail
pin 3 INP m2 $port_x [expr {$y_inp - 0.2}] [expr {$port_x + 0.6}] [expr {$y_inp + 0.2}]
pin 4 INN m2 $port_x [expr {$y_inn - 0.2}] [expr {$port_x + 0.6}] [expr {$y_inn + 0.2}]
pin 5 O1 m2 [expr {$rs_o1 - 0.2}] [expr {$rl_top + 0.4}] [expr {$rs_o1 + 0.2}] [expr {$rl_top + 0.9}]
pin 6 VPT m2 $port_x [expr {$y_vpt - 0.2}] [expr {$port_x + 0.6}] [expr {$y_vpt + 0.2}]
pin 7 VCAS m2 $port_x [expr {$y_vcas - 0.2}] [expr {$port_x + 0.6}] [expr {$y_vcas + 0.2}]
pin 8 ISH m2 $port_x [expr {$y_ish - 0.2}] [expr {$port_x + 0.6}] [expr {$y_ish + 0.2}]
pin 9 CHGI m4 $port_x [expr {$y_gate - 0.2}] [expr {$port_x + 0.6}] [expr {$y_gate + 0.2}]

puts "dincap_gain size: $width x [grid $height] um"

# Magic's own DRC, for the log
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
