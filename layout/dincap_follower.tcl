# Follower layout: Cc2, its rhigh bias resistor and CHG switches, the PMOS follower and its current source

# Device sizes (um), as in the schematic
set cc_w 25.8
set cc_l 25.8
set rg_w 0.5
set rg_l 300
set rg_segments 12
set mf_w 120
set mf_l 0.13
set mf_nf 24
set ms_w 360
set ms_l 0.5
set ms_nf 72
set sw_w 1
set sw_l 0.13

# Floorplan (um)
set rg_clearance 2.74
set rg_base 0.65
set column_gap 1.84
set mf_base 1.65
set well_gap 1.9
set sw_y 5.5
set sw_pitch 3.0
set bus 2.0
set rail 1.6
set strap 2.0

set gds build/layout/dincap_follower.gds

# Helpers
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Cuts from metal low up to metal high over the area, with pads on every metal
proc vias {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc stack {x y low high} {
    vias [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $low $high
}

# Generated cells are centred on their origin
proc place {cell inst x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    select cell $inst
    set extent [box values]
    select clear
    return $extent
}

proc half {cell axis} {
    getcell $cell child 0 0 parent 0 0
    set extent [box values]
    delete
    return [expr {([lindex $extent [expr {$axis + 2}]] - [lindex $extent $axis]) / 2.0}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

if {[catch {

file delete -force $gds
drc off
units microns
load dincap_follower -silent

# Devices. MF keeps only its lower gate strip and MS only its upper one, which keeps g and VPF away from OUT.
# With one gate contact the generator puts the ring too close for pSD.i, so set_y_to_guard pushes it out.
# MF runs its drain Metal2 in the lower half and its source Metal2 in the upper half only, which halves the
# coupling from OUT to VSS. MS draws its drain and source Metal2 at 90% because at 0.5 um length the full
# strips come within 0.11 um of the gate strip.
set cc [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l doports 0]
set rg [magic::gencell_makecell sg13g2::rhigh w $rg_w l [expr {$rg_l / $rg_segments}] nx $rg_segments \
    bar 0 guard 0 vias 0 doports 0]
set mf [magic::gencell_makecell sg13g2::sg13_lv_pmos w [expr {$mf_w / $mf_nf}] l $mf_l nf $mf_nf \
    guard 1 conn_gates 1 topc 0 set_y_to_guard 0.3 viagr 100 viadrn +45 viasrc -45 doports 0]
set ms [magic::gencell_makecell sg13g2::sg13_lv_pmos w [expr {$ms_w / $ms_nf}] l $ms_l nf $ms_nf \
    guard 1 conn_gates 1 botc 0 set_y_to_guard 0.3 viagl 100 viasrc 90 viadrn 90 doports 0]
set msn [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sw_w l $sw_l nf 1 guard 1 doports 0]
set msp [magic::gencell_makecell sg13g2::sg13_lv_pmos w $sw_w l $sw_l nf 1 guard 1 doports 0]

# Generator geometry: ring contact centre inside the cell edge, rhigh segment spacing and poly end to head contact
set rules $sg13g2::ruleset
set gate_to_contact [dict get $rules gate_to_diffcont]
set gate_to_poly [dict get $rules gate_to_polycont]
set ring_inset 0.46
set rg_spacing 0.48
set rg_head 0.15
set rg_psd 0.18

# A gate contacted on one side only moves the channel off the cell centre, towards the far end
set shift [expr {($gate_to_poly + [dict get $rules poly_surround] \
    + [dict get $rules contact_size] / 2.0 - [dict get $rules gate_extension]) / 2.0}]

# Coupling capacitor at the origin, then the resistor and the transistor column to its right
set cc_half [half $cc 0]
set cc_right [expr {2 * $cc_half}]
set cc_box [place $cc XCC2 $cc_half $cc_half]
set rg_x [expr {$cc_right + $rg_clearance + [half $rg 0]}]
set rg_box [place $rg XRG $rg_x [expr {$rg_base + [half $rg 1]}]]
set column [expr {[lindex $rg_box 2] + $rg_psd + $column_gap}]
set right [expr {$column + 2 * [half $ms 0]}]
set mf_x [expr {$right - [half $mf 0]}]
set mf_y [expr {$mf_base + [half $mf 1] + $shift}]
set mf_box [place $mf XMF $mf_x [expr {$mf_y - $shift}]]
set ms_x [expr {$column + [half $ms 0]}]
set ms_y [expr {[lindex $mf_box 3] + $well_gap + [half $ms 1] - $shift}]
set ms_box [place $ms XMS $ms_x [expr {$ms_y + $shift}]]
set msp_x [expr {$column + $ring_inset + 0.4}]
set msn_x [expr {$msp_x + $sw_pitch}]
set msp_box [place $msp XMSP $msp_x $sw_y]
set msn_box [place $msn XMSN $msn_x $sw_y]
set edge [expr {$right + 0.3 + $strap}]

# Transistor geometry from the generator rules
set mf_pitch [expr {$mf_l + 2 * $gate_to_contact}]
set ms_pitch [expr {$ms_l + 2 * $gate_to_contact}]
set mf_gate [expr {$mf_w / $mf_nf / 2.0 + $gate_to_poly}]
set ms_gate [expr {$ms_w / $ms_nf / 2.0 + $gate_to_poly}]
set mf_span [expr {$mf_nf / 2.0 * $mf_pitch}]
set ms_span [expr {$ms_nf / 2.0 * $ms_pitch}]
set mf_reach [expr {$mf_w / $mf_nf / 2.0 - 0.4}]
set ms_reach [expr {$ms_w / $ms_nf / 2.0 - 0.4}]
set sw_gate [expr {$sw_w / 2.0 + $gate_to_poly}]
set sw_inner [expr {$sw_l / 2.0 + $gate_to_contact - 0.1}]
set sw_outer [expr {$sw_inner + 0.2}]

# Resistor segments in series, joined by Metal1 at alternate ends
set rg_pitch [expr {$rg_w + $rg_spacing}]
set rg_first [expr {[lindex $rg_box 0] + $rg_w / 2.0}]
set rg_bottom [expr {[lindex $rg_box 1] + $rg_head}]
set rg_top [expr {[lindex $rg_box 3] - $rg_head}]
for {set segment 0} {$segment < $rg_segments - 1} {incr segment} {
    set x1 [expr {$rg_first + $segment * $rg_pitch - 0.23}]
    set x2 [expr {$x1 + $rg_pitch + 0.46}]
    if {$segment % 2 == 0} {
        rect m1 $x1 [expr {$rg_top - 0.08}] $x2 [expr {$rg_top + 0.22}]
    } else {
        rect m1 $x1 [expr {$rg_bottom - 0.22}] $x2 [expr {$rg_bottom + 0.08}]
    }
}
set rg_g $rg_first
set rg_vbf [expr {$rg_first + ($rg_segments - 1) * $rg_pitch}]

# Gate net g along the bottom, from the top plate down to the follower gate
set g_y [expr {$mf_y - $mf_gate}]
set via_x [expr {$cc_right + 1.01}]
rect m6 [expr {$cc_right - 1.0}] [expr {$g_y - 0.92}] [expr {$via_x + 0.63}] [expr {$g_y + 0.92}]
stack $via_x $g_y 2 5
rect via5 [expr {$via_x - 0.31}] [expr {$g_y - 0.31}] [expr {$via_x + 0.31}] [expr {$g_y + 0.31}]
rect m2 $via_x [expr {$g_y - 0.145}] [expr {$mf_x - $mf_span + $mf_pitch / 2.0 + 0.1}] [expr {$g_y + 0.145}]
rect m1 [expr {$rg_g - 0.15}] [expr {$rg_bottom - 0.08}] [expr {$rg_g + 0.15}] [expr {$g_y + 0.2}]
stack $rg_g $g_y 1 2

# CHG switches: drains to g, sources to VBF
set msp_g [expr {[lindex $msp_box 0] - 0.5}]
set msn_g [expr {[lindex $msn_box 2] + 0.2}]
set vbf_x [expr {($msp_x + $msn_x) / 2.0}]
rect m2 $msp_g [expr {$sw_y - 0.15}] [expr {$msp_x - $sw_inner}] [expr {$sw_y + 0.15}]
rect m2 $msp_g [expr {$g_y - 0.145}] [expr {$msp_g + 0.3}] [expr {$sw_y + 0.15}]
rect m2 [expr {$msn_x + $sw_inner}] [expr {$sw_y - 0.15}] [expr {$msn_g + 0.3}] [expr {$sw_y + 0.15}]
rect m2 $msn_g [expr {$g_y - 0.145}] [expr {$msn_g + 0.3}] [expr {$sw_y + 0.15}]
rect m2 [expr {$msp_x + $sw_inner}] [expr {$sw_y - 0.15}] [expr {$msn_x - $sw_inner}] [expr {$sw_y + 0.15}]

# VBF from the far resistor end to the switch sources
set vbf_y 3.5
rect m1 [expr {$rg_vbf - 0.2}] 0.25 [expr {$rg_vbf + 0.2}] [expr {$rg_bottom + 0.08}]
stack $rg_vbf 0.45 1 3
rect m3 [expr {$rg_vbf - 0.2}] 0 [expr {$rg_vbf + 0.2}] [expr {$vbf_y + 0.2}]
rect m3 [expr {$rg_vbf - 0.2}] [expr {$vbf_y - 0.2}] [expr {$vbf_x + 0.2}] [expr {$vbf_y + 0.2}]
stack $vbf_x $vbf_y 2 3
rect m2 [expr {$vbf_x - 0.15}] [expr {$vbf_y - 0.2}] [expr {$vbf_x + 0.15}] [expr {$sw_y + 0.15}]

# CHG gates down to the bottom edge on Metal4. The generator's gate pads are below the Metal2 minimum area, so they are widened.
set pad_y [expr {$sw_y - $sw_gate}]
foreach x [list $msp_x $msn_x] {
    foreach y [list $pad_y [expr {$sw_y + $sw_gate}]] {
        rect m2 [expr {$x - 0.26}] [expr {$y - 0.145}] [expr {$x + 0.26}] [expr {$y + 0.145}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$pad_y - 0.1}] [expr {$x + 0.1}] [expr {$pad_y + 0.1}]
    stack $x $pad_y 3 4
    rect m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$pad_y + 0.2}]
}

# MSP well to VDD through the ring of MS, MSN ring to the substrate ties
set ms_ring [expr {[lindex $ms_box 0] + $ring_inset}]
rect m1 [expr {$ms_ring - 0.15}] [expr {[lindex $msp_box 3] - $ring_inset}] [expr {$ms_ring + 0.15}] [expr {[lindex $ms_box 1] + $ring_inset + 0.08}]
set tie_x [expr {$msn_x - 0.6}]
rect m1 [expr {$tie_x - 0.15}] 0.5 [expr {$tie_x + 0.15}] [expr {[lindex $msn_box 1] + $ring_inset}]

# Substrate ties under the VSS rail
area [expr {$column - 0.6}] 0.45 [expr {$edge - 0.3}] 0.75
sg13g2::subconn_draw
rect m3 [expr {$column - 0.6}] 0 $edge $rail
for {set x [expr {$tie_x - 2.5}]} {$x < $edge - 0.6} {set x [expr {$x + 2.5}]} {
    stack $x 0.6 1 3
}

# Follower: drains to VSS below its middle, sources to OUT above it, well tied to OUT on its right ring
rect m3 [expr {$mf_x - $mf_span - 0.3}] 0 $right [expr {$mf_y - 0.2}]
rect m3 [expr {$mf_x - $mf_span - 0.3}] [expr {$mf_y + 0.2}] $edge [expr {$mf_y + 0.2 + $bus}]
for {set finger 0} {$finger <= $mf_nf} {incr finger} {
    set x [expr {$mf_x - $mf_span + $finger * $mf_pitch}]
    if {$finger % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$mf_y - $mf_reach}] [expr {$x + 0.1}] [expr {$mf_y - 0.4}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$mf_y + 0.4}] [expr {$x + 0.1}] [expr {$mf_y + $mf_reach}]
    }
}
set mf_ring [expr {[lindex $mf_box 2] - $ring_inset}]
rect via2 [expr {$mf_ring - 0.1}] [expr {$mf_y + 0.4}] [expr {$mf_ring + 0.1}] [expr {$mf_y + $mf_reach}]

# Current source: drains to OUT below its middle, sources to VDD above it, well tied to VDD on its left ring
set vdd_top [expr {[lindex $ms_box 3] + 0.45 + $bus}]
rect m3 [expr {$ms_x - $ms_span - 0.3}] [expr {$ms_y - 0.2 - $bus}] $edge [expr {$ms_y - 0.2}]
rect m3 [expr {$column - 0.45}] [expr {$ms_y + 0.2}] $edge $vdd_top
for {set finger 0} {$finger <= $ms_nf} {incr finger} {
    set x [expr {$ms_x - $ms_span + $finger * $ms_pitch}]
    if {$finger % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$ms_y - $ms_reach}] [expr {$x + 0.1}] [expr {$ms_y - 0.4}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$ms_y + 0.4}] [expr {$x + 0.1}] [expr {$ms_y + $ms_reach}]
    }
}
rect via2 [expr {$ms_ring - 0.1}] [expr {$ms_y + 0.4}] [expr {$ms_ring + 0.1}] [expr {$ms_y + $ms_reach}]

# OUT joins the two buses on the right edge
rect m3 [expr {$right + 0.3}] [expr {$mf_y + 0.2}] $edge [expr {$ms_y - 0.2}]

# VPF leaves the upper gate strip of the current source to the right
set vpf_y [expr {$ms_y + $ms_gate}]
rect m2 [expr {$ms_x + $ms_span}] [expr {$vpf_y - 0.145}] $edge [expr {$vpf_y + 0.145}]

# Ports
pin VDD m3 [expr {$edge - 1.0}] [expr {$vdd_top - 1.0}] $edge $vdd_top
pin VSS m3 [expr {$edge - 1.0}] 0 $edge $rail
pin OUT m3 [expr {$edge - 1.0}] [expr {$mf_y + 0.2}] $edge [expr {$mf_y + 1.2}]
pin VPF m2 [expr {$edge - 0.5}] [expr {$vpf_y - 0.145}] $edge [expr {$vpf_y + 0.145}]
pin O1 m5 0.5 0.5 1.5 1.5
pin VBF m3 [expr {$rg_vbf - 0.2}] 0 [expr {$rg_vbf + 0.2}] 0.4
pin CHGB m4 [expr {$msp_x - 0.2}] 0 [expr {$msp_x + 0.2}] 0.4
pin CHGI m4 [expr {$msn_x - 0.2}] 0 [expr {$msn_x + 0.2}] 0.4

select top cell
puts "EXTENT [box values]"
gds write $gds

} problem]} {
    puts stderr "dincap_follower.tcl: $problem"
    exit 1
}
quit -noprompt
