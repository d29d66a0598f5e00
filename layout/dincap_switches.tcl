# dincap_switches: decode, test mux and ATEST T-gate, placed with the kit's device generators

# Magic exits 0 when a script stops on an error. The old GDS is deleted
# first to let make see the failure.
set gds build/layout/dincap_switches.gds
file delete -force $gds

# Device sizes (um), w per finger
set l 0.13
set logic {
    {MP1  2 MN1  1 EN    ENB}
    {MP2  2 MN2  1 ENB   ENI}
    {MP3A 2 MN3A 2 TEST  testb}
    {MP3B 2 MN3B 2 EN    testb}
    {MP4  4 MN4  2 testb testi}
    {MP5A 2 MN5A 2 CHG   CHGB}
    {MP5B 2 MN5B 2 EN    CHGB}
    {MP6  2 MN6  1 CHGB  CHGI}
}
set w_top 2.0
set nf_top 8
set w_ptin 4.0
set w_ntin 2.0
set w_patest 6.0
set w_natest 1.0

# Generated device geometry
set finger 0.51
set stripe 0.255
set half_m1 0.13
set half_poly 0.065

# Rows, bottom up
set vss_top 1.0
set ntop 3.4
set tracks {testi testb EN ENB ENI TEST CHG CHGB CHGI}
set track_base [expr {$ntop + 1.0}]
set track_pitch 0.7
set pbot [expr {$track_base + ([llength $tracks] - 1) * $track_pitch + 0.9}]
set strap_bot [expr {$pbot + 0.3}]
set strap_top [expr {$pbot + 2.5}]
set vdd_strap [expr {$pbot + 3.0}]
set vdd_bot [expr {$pbot + 6.6}]
set vdd_top [expr {$vdd_bot + 1.0}]

# Columns, west to east
set x_logic 1.2
set logic_pitch 1.6
set logic_pad 0.33
set tgate_pad 0.8
set x_top 16.0
set x_tin 19.6
set x_atest 21.8
set width 23.6

proc track_y {net} {
    global tracks track_base track_pitch
    return [expr {$track_base + [lsearch $tracks $net] * $track_pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vertical m1 of stripe width centred on x
proc line {x y1 y2} {
    global half_m1
    rect m1 [expr {$x - $half_m1}] $y1 [expr {$x + $half_m1}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Column of via1 along a stripe, inside a strap
proc via_column {x y1 y2} {
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

proc gate_pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    via1 $x $y
}

# Poly stub from a gate at x east to a pad on its track
proc gate_tap {x y x_pad} {
    global half_poly
    rect poly [expr {$x - $half_poly}] [expr {$y - 0.15}] [expr {$x_pad + 0.15}] [expr {$y + 0.15}]
    gate_pad $x_pad $y
}

# The generator's gate contacts sit between the stripes and would block
# them, so devices are drawn without and every gate is contacted in the
# channel. gencell_makecell skips the SPICE conversion, which is why w is
# per finger.
proc device {name type x y w {nf 1}} {
    global l
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    select cell [getcell $cell child 0 0 parent $x $y]
    identify $name
}

proc reach {net x} {
    global reaches
    lappend reaches($net) $x
}

proc pin {index name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
}

units microns
drc off
load dincap_switches
box values 0 0 0 0

# Logic columns
set index 0
foreach column $logic {
    lassign $column pmos wp nmos wn input output
    set x [expr {$x_logic + $index * $logic_pitch}]
    dict set column_x $pmos $x
    device $pmos sg13_lv_pmos $x [expr {$pbot + $wp / 2.0}] $wp
    device $nmos sg13_lv_nmos $x [expr {$ntop - $wn / 2.0}] $wn

    rect poly [expr {$x - $half_poly}] [expr {$ntop + 0.1}] [expr {$x + $half_poly}] [expr {$pbot - 0.1}]
    gate_tap $x [track_y $input] [expr {$x + $logic_pad}]
    reach $input [expr {$x + $logic_pad}]

    line [expr {$x + $stripe}] [expr {$pbot + $wp - 0.1}] [expr {$vdd_bot + 0.1}]
    via1 [expr {$x - $stripe}] [track_y $output]
    reach $output [expr {$x - $stripe}]
    incr index
}

# Drains across the channel, and sources to VSS
foreach pmos {MP1 MP2 MP3A MP4 MP5A MP6} {
    line [expr {[dict get $column_x $pmos] - $stripe}] [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]
}
foreach {pmos wn} {MP1 1 MP2 1 MP3B 2 MP4 2 MP5B 2 MP6 1} {
    line [expr {[dict get $column_x $pmos] + $stripe}] [expr {$vss_top - 0.1}] [expr {$ntop - $wn + 0.1}]
}

# NAND stacks, and the second pull-up down to its track
set y [expr {$ntop + 0.2}]
foreach {upper lower output} {MP3A MP3B testb MP5A MP5B CHGB} {
    set xs [expr {[dict get $column_x $upper] + $stripe}]
    set xd [expr {[dict get $column_x $lower] - $stripe}]
    line $xs [expr {$ntop - 0.1}] [expr {$y + 0.26}]
    line $xd [expr {$ntop - 0.1}] [expr {$y + 0.26}]
    rect m1 [expr {$xs - $half_m1}] $y [expr {$xd + $half_m1}] [expr {$y + 0.26}]
    line $xd [expr {[track_y $output] - 0.2}] [expr {$pbot + 0.1}]
}

# MNTOP
device MNTOP sg13_lv_nmos $x_top [expr {$ntop - $w_top / 2}] $w_top $nf_top
set x_west [expr {$x_top - $nf_top / 2 * $finger}]
set x_east [expr {$x_top + $nf_top / 2 * $finger}]
set top_bot [expr {$ntop - $w_top + 0.2}]
set top_strap [expr {$ntop - 0.2}]

# Drains on a TOP strap over the device, sources down to VSS
for {set j 0} {$j <= $nf_top} {incr j} {
    set x [expr {$x_west + $j * $finger}]
    if {$j % 2 == 0} {
        via_column $x $top_bot $top_strap
    } else {
        line $x [expr {$vss_top - 0.1}] [expr {$ntop - $w_top + 0.1}]
    }
}

# TOP strap out to the TIN T-gate
rect m2 [expr {$x_west - 0.15}] $top_bot [expr {$x_tin - $stripe + 0.15}] $top_strap

# Gate bar
set x_gate [expr {($nf_top - 1) / 2.0 * $finger + $half_poly}]
rect poly [expr {$x_top - $x_gate}] [expr {$ntop + 0.15}] [expr {$x_top + $x_gate}] [expr {$ntop + 0.6}]
rect pc [expr {$x_top - 0.08}] [expr {$ntop + 0.34}] [expr {$x_top + 0.08}] [expr {$ntop + 0.5}]
line $x_top [expr {$ntop + 0.29}] [expr {[track_y testb] + 0.15}]
via1 $x_top [track_y testb]
reach testb $x_top

# TIN T-gate
# Both stripes of a T-gate cross the channel. Its gates are contacted east
# of the source line, with the testb track above testi to keep the two poly
# lines apart.
device MPTIN sg13_lv_pmos $x_tin [expr {$pbot + $w_ptin / 2}] $w_ptin
device MNTIN sg13_lv_nmos $x_tin [expr {$ntop - $w_ntin / 2}] $w_ntin
line [expr {$x_tin - $stripe}] [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]
line [expr {$x_tin + $stripe}] [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]
via_column [expr {$x_tin - $stripe}] $top_bot $top_strap

set x_pad [expr {$x_tin + $tgate_pad}]
rect poly [expr {$x_tin - $half_poly}] [expr {[track_y testb] - 0.15}] [expr {$x_tin + $half_poly}] [expr {$pbot - 0.1}]
gate_tap $x_tin [track_y testb] $x_pad
rect poly [expr {$x_tin - $half_poly}] [expr {$ntop + 0.1}] [expr {$x_tin + $half_poly}] [expr {[track_y testi] + 0.15}]
gate_tap $x_tin [track_y testi] $x_pad
reach testb $x_pad
reach testi $x_pad

# ATEST T-gate
set x_natest [expr {$x_atest - $stripe}]
device MPATEST sg13_lv_pmos $x_atest [expr {$pbot + $w_patest / 2}] $w_patest 2
device MNATEST sg13_lv_nmos $x_natest [expr {$ntop - $w_natest / 2}] $w_natest
rect m2 [expr {$x_atest - $finger - 0.15}] $strap_bot [expr {$x_atest + $finger + 0.15}] $strap_top
via_column [expr {$x_atest - $finger}] $strap_bot $strap_top
via_column [expr {$x_atest + $finger}] $strap_bot $strap_top
line [expr {$x_atest - $finger}] [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]
line $x_atest [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]

set x_pad [expr {$x_atest + $tgate_pad}]
rect poly [expr {$x_natest - $half_poly}] [expr {$pbot - 0.6}] [expr {$x_pad + 0.15}] [expr {$pbot - 0.15}]
rect poly [expr {$x_pad - 0.15}] [track_y testb] [expr {$x_pad + 0.15}] [expr {$pbot - 0.5}]
gate_pad $x_pad [track_y testb]
rect poly [expr {$x_natest - $half_poly}] [expr {$ntop + 0.1}] [expr {$x_natest + $half_poly}] [expr {[track_y testi] + 0.15}]
gate_tap $x_natest [track_y testi] $x_pad
reach testb $x_pad
reach testi $x_pad

# Tracks, ports out to the west edge
foreach net $tracks {
    set xs [lsort -real $reaches($net)]
    set x1 [expr {$net in {testb testi} ? [lindex $xs 0] - 0.3 : 0.2}]
    set y [track_y $net]
    rect m2 $x1 [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

# Rails, substrate tie and well tie
rect m1 0 0 $width $vss_top
box values 0.4um 0.42um [expr {$width - 0.4}]um 0.58um
sg13g2::subconn_draw

rect nwell 0 [expr {$pbot - 0.6}] $width [expr {$vdd_top + 0.3}]
rect m1 0 $vdd_bot $width $vdd_top
set y [expr {($vdd_bot + $vdd_top) / 2}]
rect nsd 0.33 [expr {$y - 0.15}] [expr {$width - 0.33}] [expr {$y + 0.15}]
rect nsc 0.4 [expr {$y - 0.08}] [expr {$width - 0.4}] [expr {$y + 0.08}]

# Ports, in the schematic's order
set y_mid [expr {($ntop + $pbot) / 2}]
pin 1 VDD m1 0.2 $vdd_bot 1.2 $vdd_top
pin 2 VSS m1 0.2 0 1.2 $vss_top
set index 3
foreach net {EN TEST CHG} {
    set y [track_y $net]
    pin $index $net m2 0.2 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    incr index
}
set x [expr {$x_tin + $stripe}]
pin 6 TIN m1 [expr {$x - $half_m1}] [expr {$y_mid - 0.2}] [expr {$x + $half_m1}] [expr {$y_mid + 0.2}]
pin 7 TOP m2 [expr {$x_top - 0.5}] $top_bot [expr {$x_top + 0.5}] $top_strap
pin 8 OUT m1 [expr {$x_atest - $half_m1}] [expr {$y_mid - 0.2}] [expr {$x_atest + $half_m1}] [expr {$y_mid + 0.2}]
pin 9 ATEST m2 [expr {$x_atest - 0.3}] $strap_bot [expr {$x_atest + 0.3}] $strap_top
set index 10
foreach net {ENI ENB CHGI CHGB} {
    set y [track_y $net]
    pin $index $net m2 0.2 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    incr index
}

# Magic's own DRC, for the log
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
