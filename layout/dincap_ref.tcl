# dincap_ref: beta-multiplier reference, trim mirror, filters and bias replicas, placed with the kit's device generators

# Magic exits 0 when a script stops on an error. The old GDS is deleted
# first to let make see the failure.
set gds build/layout/dincap_ref.gds
file delete -force $gds

# MOS sizes (um): total w, l, fingers
array set size {
    MPA   {24 1 6}
    MPB   {96 1 24}
    MNAC  {8 0.5 2}
    MNA   {4 2 4}
    MNB   {4 2 4}
    MPX   {4 1 1}
    MNCD  {1 3 1}
    MSIP  {0.5 8 1}
    MSIN  {1 4 1}
    MSU1  {1 0.13 1}
    MSU2  {1 0.13 1}
    MOFP  {1 0.13 1}
    MOFN  {1 0.13 1}
    MPTD  {120 2 12}
    MPTDC {48 0.13 8}
    MNTC  {20 0.5 2}
    MTB   {3 2 3}
    MT0   {1 2 1}
    MT0S  {2 0.13 1}
    MT1   {2 2 2}
    MT1S  {4 0.13 1}
    MT2   {4 2 4}
    MT2S  {8 0.13 1}
    MCT   {20 5 4}
    MCHT  {16 0.13 2}
    MOFT  {1 0.13 1}
    MOFTR {1 0.13 1}
    MENB  {4 0.13 1}
    MPSD  {18 0.5 3}
    MPSN  {4 2 4}
    MCF   {80 5 16}
    MCHF  {2 0.13 1}
    MOFF  {1 0.13 1}
    MOFFR {1 0.13 1}
    MPS   {24 1 6}
    MOFB  {1 0.13 1}
    MOFC  {1 0.13 1}
    MPF   {8 0.13 1}
    MNF   {4 2 4}
    MOFBF {1 0.13 1}
    MOFG  {1 0.13 1}
}

# Resistor sizes (um): w, l
array set size {
    RS  {1 6.82}
    RST {2 1.1}
    RX  {1 30}
    RTF {0.5 40}
    RFF {0.5 10}
    R0  {1 54.8}
    RB  {1 4.15}
    RC  {1 9}
    RFB {1 72}
}

# Devices: generator and nets (MOS: drain gate source; resistors: west east)
array set device {
    MPA   {pmos {vp vp VDD}}
    MPB   {pmos {vn vp sb}}
    MNAC  {nmos {vp vcg vpa}}
    MNA   {nmos {vpa vn VSS}}
    MNB   {nmos {vn vn VSS}}
    MPX   {pmos {vcg vp VDD}}
    MNCD  {nmos {vcg vcg vcx}}
    MSIP  {pmos {su vnc VDD}}
    MSIN  {nmos {su vnc VSS}}
    MSU1  {nmos {vp su sux}}
    MSU2  {nmos {sux ENI VSS}}
    MOFP  {pmos {vp ENI VDD}}
    MOFN  {nmos {vn ENB VSS}}
    MPTD  {pmos {tcr vptr VDD}}
    MPTDC {pmos {vptr VB tcr}}
    MNTC  {nmos {vptr vcg xs}}
    MTB   {nmos {xs vn VSS}}
    MT0   {nmos {xs vn t0}}
    MT0S  {nmos {t0 TRIM0 VSS}}
    MT1   {nmos {xs vn t1}}
    MT1S  {nmos {t1 TRIM1 VSS}}
    MT2   {nmos {xs vn t2}}
    MT2S  {nmos {t2 TRIM2 VSS}}
    MCT   {pmos {VDD VPT VDD}}
    MCHT  {pmos {vptr CHGB VPT}}
    MOFT  {pmos {VPT ENI VDD}}
    MOFTR {pmos {vptr ENI VDD}}
    MENB  {pmos {vdds ENB VDD}}
    MPSD  {pmos {vpfr vpfr VDD}}
    MPSN  {nmos {vpfr vn VSS}}
    MCF   {pmos {VDD VPF VDD}}
    MCHF  {pmos {vpfr CHGB VPF}}
    MOFF  {pmos {VPF ENI VDD}}
    MOFFR {pmos {vpfr ENI VDD}}
    MPS   {pmos {vnc vp VDD}}
    MOFB  {nmos {VB ENB VSS}}
    MOFC  {nmos {VCAS ENB VSS}}
    MPF   {pmos {VBF VBF sf}}
    MNF   {nmos {VBF vn VSS}}
    MOFBF {nmos {VBF ENB VSS}}
    MOFG  {nmos {vcg ENB VSS}}
    RS    {rppd {sx VDD}}
    RST   {rhigh {sb sx}}
    RX    {rhigh {vcx VSS}}
    RTF   {rhigh {vptr VPT}}
    RFF   {rhigh {vpfr VPF}}
    R0    {rppd {vnc VB}}
    RB    {rhigh {VB VCAS}}
    RC    {rppd {VCAS VSS}}
    RFB   {rppd {vdds sf}}
}

# Rows, bottom up: name, channel side (1 above, -1 below), rail net, items.
# An item {NAME N} places N fingers of NAME, so MPB is drawn in two halves
# on either side of MPA and MNA on either side of MNB. MNB sits near the
# middle of the mirror devices to halve the gradient seen by the farthest
# sink. The two longest resistors fill the mirror row, which is otherwise
# the shortest.
# A tie is a substrate column from the channel edge to the rail, which keeps
# the short NMOS of the sinks row within 10 um of a tie.
set rows {
    {mirror 1 VSS {MTB MT0 MT1 {MNA 2} MNB {MNA 2} MT2 MPSN MNF RX RFB}}
    {sinks -1 VSS {tie MSIN MSU1 MSU2 MOFN MNTC MNAC MNCD tie MT0S MT1S MT2S MOFB MOFC MOFBF MOFG tie
        R0 RB RC MPF RTF MPTDC RFF}}
    {pmos 1 VDD {RST RS {MPB 12} MPA {MPB 12} MPS MPX MSIP MOFP MPTD MENB
        MPSD MCT MCHT MOFT MOFTR MCF MCHF MOFF MOFFR}}
}

# MPF and MPTDC sit in their own wells, each tied to its source
set own_well {MPF MPTDC}

set ports {VDD VSS ENI ENB CHGI CHGB TRIM0 TRIM1 TRIM2 VPT VPF VB VCAS VBF}

# Generated device geometry
set diff_pitch 0.38
set diff_edge 0.15
set res_head 0.43
set res_contact 0.24

# Spacing
set x_start 1.0
set gap_mos 0.7
set gap_other 2.0
set gap_well 3.0
set rail_width 1.0
set rail_gap 0.6
set rail_space 2.0
set well_margin 0.4
set gate_offset 0.6
set track_first 1.1
set track_pitch 0.6
set trunk_pitch 0.6
set cell_margin 0.6

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vertical m1 of stripe width centred on x
proc line {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Rail to trunk: the m2 pad is sized for the Metal2 minimum area
proc rail_stack {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via2 $x $y
}

proc gate_pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc pin {index name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
}

proc kind_of {item} {
    global device
    if {$item eq "tie"} {
        return tie
    }
    return [lindex $device([lindex $item 0]) 0]
}

proc is_mos {item} {
    return [expr {[kind_of $item] in {nmos pmos}}]
}

# Width across the row's height, per finger for MOS
proc item_height {item} {
    global size
    set name [lindex $item 0]
    if {[is_mos $item]} {
        lassign $size($name) w l nf
        return [expr {double($w) / $nf}]
    }
    if {$item eq "tie"} {
        return 0
    }
    return [lindex $size($name) 0]
}

proc item_fingers {item} {
    global size
    if {[llength $item] > 1} {
        return [lindex $item 1]
    }
    return [lindex $size([lindex $item 0]) 2]
}

# Track and trunk records
proc reach {row net x} {
    global reaches
    lappend reaches($row,$net) $x
}

units microns
drc off
load dincap_ref
box values 0 0 0 0
set instance 0

# Placement along each row
set width 0
foreach row $rows {
    lassign $row row_name dir rail items
    set cursor $x_start
    set previous ""
    set placed {}
    foreach item $items {
        set name [lindex $item 0]
        set kind [kind_of $item]
        if {$previous eq ""} {
            set gap 0
        } elseif {$name in $own_well || $previous in $own_well} {
            set gap $gap_well
        } elseif {$kind eq [kind_of $previous] && [is_mos $item]} {
            set gap $gap_mos
        } else {
            set gap $gap_other
        }
        if {[is_mos $item]} {
            set pitch [expr {[lindex $size($name) 1] + $diff_pitch}]
            set x_west [expr {$cursor + $gap + $gate_offset + 0.15}]
            set cursor [expr {$x_west + [item_fingers $item] * $pitch + $diff_edge}]
            lappend placed [list $item $x_west]
        } elseif {$kind eq "tie"} {
            set x_centre [expr {$cursor + $gap + 0.15}]
            set cursor [expr {$x_centre + 0.15}]
            lappend placed [list $item $x_centre]
        } else {
            set length [lindex $size($name) 1]
            set x_centre [expr {$cursor + $gap + $length / 2.0 + $res_head}]
            set cursor [expr {$x_centre + $length / 2.0 + $res_head}]
            lappend placed [list $item $x_centre]
        }
        set previous $name
    }
    set placement($row_name) $placed
    set width [expr {max($width, $cursor + $x_start)}]
}

# Row heights and the nets each row needs on its tracks
foreach row $rows {
    lassign $row row_name dir rail items
    set tallest 0
    set row_nets($row_name) {}
    foreach item $items {
        set tallest [expr {max($tallest, [item_height $item])}]
        if {$item eq "tie"} {
            continue
        }
        foreach net [lindex $device([lindex $item 0]) 1] {
            if {$net ne $rail && $net ni $row_nets($row_name)} {
                lappend row_nets($row_name) $net
            }
        }
    }
    if {[lindex $items end] in $own_well} {
        error "an own-well device must not end a row"
    }
    set row_tallest($row_name) $tallest
}

# Vertical stack. Rows facing each other each keep their own tracks, so a
# stripe never meets one coming from the other side.
set rail_bottom(mirror) 0
set rail_top(mirror) $rail_width
set channel(mirror) [expr {$rail_width + $rail_gap + $row_tallest(mirror)}]
set last_track [expr {$channel(mirror) + $track_first + ([llength $row_nets(mirror)] - 1) * $track_pitch}]

set channel(sinks) [expr {$last_track + $track_pitch + $track_first + ([llength $row_nets(sinks)] - 1) * $track_pitch}]
set rail_bottom(sinks) [expr {$channel(sinks) + $row_tallest(sinks) + $rail_gap}]
set rail_top(sinks) [expr {$rail_bottom(sinks) + $rail_width}]

set rail_bottom(pmos) [expr {$rail_top(sinks) + $rail_space}]
set rail_top(pmos) [expr {$rail_bottom(pmos) + $rail_width}]
set channel(pmos) [expr {$rail_top(pmos) + $rail_gap + $row_tallest(pmos)}]
set height [expr {$channel(pmos) + $track_first + ([llength $row_nets(pmos)] - 1) * $track_pitch + $cell_margin}]

foreach row $rows {
    lassign $row row_name dir rail
    set index 0
    foreach net $row_nets($row_name) {
        set track_y($row_name,$net) [expr {$channel($row_name) + $dir * ($track_first + $index * $track_pitch)}]
        incr index
    }
    set track_y($row_name,$rail) [expr {($rail_bottom($row_name) + $rail_top($row_name)) / 2.0}]
}

# Devices and their stripes
foreach row $rows {
    lassign $row row_name dir rail
    set y_channel $channel($row_name)
    set y_far_rail [expr {$dir > 0 ? $rail_top($row_name) : $rail_bottom($row_name)}]
    foreach entry $placement($row_name) {
        lassign $entry item x
        set name [lindex $item 0]
        if {$item eq "tie"} {
            set y1 [expr {$y_channel - $dir * 0.2}]
            box values [expr {$x - 0.08}]um [expr {min($y1, $y_far_rail)}]um [expr {$x + 0.08}]um [expr {max($y1, $y_far_rail)}]um
            sg13g2::subconn_draw
            continue
        }
        lassign $device($name) kind nets
        if {[is_mos $item]} {
            lassign $size($name) w l nf
            set fingers [item_fingers $item]
            set finger_w [expr {double($w) / $nf}]
            set pitch [expr {$l + $diff_pitch}]
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $finger_w l $l nf $fingers \
                topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
            set x_centre [expr {$x + $fingers * $pitch / 2.0}]
            set y_centre [expr {$y_channel - $dir * $finger_w / 2.0}]
            select cell [getcell $cell child 0 0 parent $x_centre $y_centre]
            identify ${name}_[incr instance]

            lassign $nets drain gate source
            # An own-well device keeps its source on the east stripe, next to the tie
            if {$name in $own_well && $fingers % 2 == 0} {
                lassign [list $source $drain] drain source
            }
            for {set j 0} {$j <= $fingers} {incr j} {
                set xs [expr {$x + $j * $pitch}]
                set net [expr {$j % 2 == 0 ? $drain : $source}]
                if {$net eq $rail} {
                    line $xs [expr {$y_channel - $dir * ($finger_w - 0.1)}] $y_far_rail
                } else {
                    set y $track_y($row_name,$net)
                    line $xs [expr {$y_channel - $dir * 0.1}] [expr {$y + $dir * 0.15}]
                    via1 $xs $y
                    reach $row_name $net $xs
                }
            }

            # Gate bar outside the active, contacted west of the device
            set x_gate [expr {$x - $gate_offset}]
            set x_last [expr {$x + ($fingers - 0.5) * $pitch + $l / 2.0}]
            rect poly [expr {$x_gate - 0.15}] [expr {$y_channel + $dir * 0.1}] $x_last [expr {$y_channel + $dir * 0.5}]
            set y_pad [expr {$y_channel + $dir * 0.3}]
            gate_pad $x_gate $y_pad
            set y $track_y($row_name,$gate)
            line $x_gate $y_pad [expr {$y + $dir * 0.15}]
            via1 $x_gate $y
            reach $row_name $gate $x_gate

            if {$name in $own_well} {
                set own_well_box($name) [list $x $y_channel $finger_w [expr {$x + $fingers * $pitch}] $dir]
            }
        } else {
            lassign $size($name) w l
            set cell [magic::gencell_makecell sg13g2::$kind w $w l $l guard 0 bar 0 doports 0]
            set y_centre [expr {$y_channel - $dir * $w / 2.0}]
            select cell [getcell $cell 90 child 0 0 parent $x $y_centre]
            identify ${name}_[incr instance]
            foreach net $nets side {-1 1} {
                set xh [expr {$x + $side * ($l / 2.0 + $res_contact)}]
                # The rhigh head's own m2 is under the Metal2 minimum area
                rect m2 [expr {$xh - 0.15}] [expr {$y_centre - 0.3}] [expr {$xh + 0.15}] [expr {$y_centre + 0.3}]
                if {$net eq $rail} {
                    line $xh $y_centre $y_far_rail
                } else {
                    set y $track_y($row_name,$net)
                    line $xh $y_centre [expr {$y + $dir * 0.15}]
                    via1 $xh $y
                    reach $row_name $net $xh
                }
            }
        }
    }
}

# Own well and its tie, east of the source
foreach name [array names own_well_box] {
    lassign $own_well_box($name) x_west y_channel finger_w x_source dir
    set x_tie [expr {$x_source + 1.2}]
    set y_near [expr {$y_channel - $dir * 0.5}]
    set y_far [expr {$y_channel - $dir * ($finger_w - 0.5)}]
    rect nsd [expr {$x_tie - 0.15}] $y_near [expr {$x_tie + 0.15}] $y_far
    rect nsc [expr {$x_tie - 0.08}] [expr {$y_near - $dir * 0.07}] [expr {$x_tie + 0.08}] [expr {$y_far + $dir * 0.07}]
    line $x_tie $y_near $y_far
    set y_mid [expr {$y_channel - $dir * $finger_w / 2.0}]
    rect m1 [expr {$x_source - 0.13}] [expr {$y_mid - 0.15}] [expr {$x_tie + 0.13}] [expr {$y_mid + 0.15}]
    rect nwell [expr {$x_west - 0.46}] [expr {$y_channel + $dir * 0.31}] [expr {$x_tie + 0.5}] [expr {$y_channel - $dir * ($finger_w + 0.31)}]
}

# Trunks for nets that span rows, near the middle of their reaches
set trunk_nets {}
foreach row $rows {
    lassign $row row_name dir rail
    foreach net [concat $row_nets($row_name) [list $rail]] {
        lappend net_rows($net) $row_name
        if {[llength $net_rows($net)] == 2} {
            lappend trunk_nets $net
        }
    }
}
set x_stub [expr {$width - $cell_margin}]
set taken [list $x_stub]
set wanted {}
foreach net $trunk_nets {
    set xs {}
    foreach row_name $net_rows($net) {
        if {[info exists reaches($row_name,$net)]} {
            set xs [concat $xs $reaches($row_name,$net)]
        }
    }
    if {$xs eq {}} {
        set xs [list [expr {$width / 2.0}]]
    }
    set mean [expr {[::tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    lappend wanted [list $net $mean]
}
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net x
    set x [expr {round($x / $trunk_pitch) * $trunk_pitch}]
    set x [expr {min(max($x, $cell_margin), $width - $cell_margin)}]
    set step 0
    while {1} {
        set candidate [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        if {$candidate >= $cell_margin && $candidate <= $width - $cell_margin} {
            set clash 0
            foreach other $taken {
                if {abs($other - $candidate) < $trunk_pitch - 0.01} {
                    set clash 1
                    break
                }
            }
            if {!$clash} {
                break
            }
        }
        incr step
    }
    lappend taken $candidate
    set trunk_x($net) $candidate
}

# Trunks in m3
foreach net $trunk_nets {
    set x $trunk_x($net)
    set ys {}
    foreach row_name $net_rows($net) {
        set y $track_y($row_name,$net)
        lappend ys $y
        lassign [lindex [lsearch -inline -index 0 $rows $row_name]] rn dir rail
        if {$net eq $rail} {
            rail_stack $x $y
        } else {
            via2 $x $y
            reach $row_name $net $x
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.3}]
}

# Tracks in m2
foreach row $rows {
    lassign $row row_name dir rail
    foreach net $row_nets($row_name) {
        set xs [lsort -real $reaches($row_name,$net)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
        set y $track_y($row_name,$net)
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Rails and their ties
foreach row $rows {
    lassign $row row_name dir rail
    rect m1 0 $rail_bottom($row_name) $width $rail_top($row_name)
}
foreach row_name {mirror sinks} {
    set y [expr {($rail_bottom($row_name) + $rail_top($row_name)) / 2.0}]
    box values 0.4um [expr {$y - 0.08}]um [expr {$width - 0.4}]um [expr {$y + 0.08}]um
    sg13g2::subconn_draw
}

# PMOS well, kept clear of RS at the west end
set rs_east [expr {[lindex [lsearch -inline -index 0 $placement(pmos) RS] 1] + [lindex $size(RS) 1] / 2.0 + $res_head}]
set well_west [expr {$rs_east + 1.5}]
rect nwell $well_west [expr {$rail_bottom(pmos) - $well_margin}] $width [expr {$channel(pmos) + 0.6}]
set y [expr {($rail_bottom(pmos) + $rail_top(pmos)) / 2.0}]
rect nsd [expr {$well_west + 0.4}] [expr {$y - 0.15}] [expr {$width - 0.4}] [expr {$y + 0.15}]
rect nsc [expr {$well_west + 0.47}] [expr {$y - 0.08}] [expr {$width - 0.47}] [expr {$y + 0.08}]

# Ports, in the schematic's order: trunk nets on m3, single-row nets on
# their track, supplies on a rail
set index 1
foreach net $ports {
    if {$net eq "VDD"} {
        pin $index $net m1 0.2 $rail_bottom(pmos) 1.2 $rail_top(pmos)
    } elseif {$net eq "VSS"} {
        pin $index $net m1 0.2 $rail_bottom(mirror) 1.2 $rail_top(mirror)
    } elseif {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y $track_y([lindex $net_rows($net) 0],$net)
        pin $index $net m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } elseif {[info exists net_rows($net)]} {
        set row_name [lindex $net_rows($net) 0]
        set x [lindex [lsort -real $reaches($row_name,$net)] 0]
        set y $track_y($row_name,$net)
        pin $index $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        # A port with no device in the cell gets a stub of its own at the top edge
        set x $x_stub
        rect m3 [expr {$x - 0.15}] [expr {$height - 1.0}] [expr {$x + 0.15}] [expr {$height - 0.2}]
        pin $index $net m3 [expr {$x - 0.15}] [expr {$height - 1.0}] [expr {$x + 0.15}] [expr {$height - 0.2}]
    }
    incr index
}

puts [format "dincap_ref size: %.2f x %.2f um" $width $height]

# Magic's own DRC, for the log
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
