# dincap_decap: one PMOS in inversion under a VDD and VSS comb on Metal1 to Metal4

# Device size (um), as in the schematic
set w 21.13
set l 1.0
set nf 16

# Comb on Metal2 to Metal4, and the Metal1 over each gate (um)
set line 0.21
set pitch 0.42
set gate_line_space 0.225

# Substrate ties above and below the well (um)
set tie_gap 0.6
set tie_height 0.6

set gds build/layout/dincap_decap.gds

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

# One cut of the named via level centred on x, y
proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
load dincap_decap -silent

# Device, centred on the origin. Gates are contacted at both ends, which cuts the poly's share of the
# series resistance to a quarter, and the generator's vias are left off so that the comb can take every track.
set device [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf $nf guard 1 topc 1 botc 1 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
getcell $device child 0 0 parent 0 0
identify XMD
select cell XMD
lassign [box values] well_x1 well_y1 well_x2 well_y2
select clear

# Generator geometry: finger pitch, diffusion stripe and gate strap ends, guard ring centre
set rules $sg13g2::ruleset
set finger [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
set span [expr {$nf / 2.0 * $finger}]
set stripe_half 0.13
set stripe_end [expr {$w / 2.0 - 0.07}]
set strap_end [expr {$w / 2.0 + 0.30}]
set ring [expr {$well_x2 - 0.46}]

# Metal1 over each gate, joined to the gate straps at both ends
set gate_half [expr {$finger / 2.0 - $stripe_half - $gate_line_space}]
for {set k 0} {$k < $nf} {incr k} {
    set x [expr {-$span + ($k + 0.5) * $finger}]
    rect m1 [expr {$x - $gate_half}] [expr {-$strap_end}] [expr {$x + $gate_half}] $strap_end
}

# Guard ring sides widened for Via1
foreach side {-1 1} {
    rect m1 [expr {$side * $ring - 0.15}] [expr {$well_y1 + 0.38}] [expr {$side * $ring + 0.15}] [expr {$well_y2 - 0.38}]
}

# Metal2 and Metal4 rows, VDD on even rows, each cut down to every stripe of its own net
set rows [expr {int(floor(2 * ($stripe_end - 0.2) / $pitch)) + 1}]
set row_base [expr {-($rows - 1) * $pitch / 2.0}]
for {set j 0} {$j < $rows} {incr j} {
    set y [expr {$row_base + $j * $pitch}]
    if {$j % 2 == 0} {
        set reach [expr {$ring + 0.15}]
    } else {
        set reach [expr {$span + 0.15}]
    }
    foreach level {m2 m4} {
        rect $level [expr {-$reach}] [expr {$y - $line / 2}] $reach [expr {$y + $line / 2}]
    }
    if {$j % 2 == 0} {
        for {set k 0} {$k <= $nf} {incr k} {
            cut 1 [expr {-$span + $k * $finger}] $y
        }
        cut 1 [expr {-$ring}] $y
        cut 1 $ring $y
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            cut 1 [expr {-$span + ($k + 0.5) * $finger}] $y
        }
    }
}
set row_top [expr {-$row_base + $line / 2 + 0.1}]

# Substrate ties above and below the well
set tie_in [expr {$well_y2 + $tie_gap}]
set tie_out [expr {$tie_in + $tie_height}]
foreach side {-1 1} {
    set y1 [expr {$side < 0 ? -$tie_out : $tie_in}]
    set y2 [expr {$side < 0 ? -$tie_in : $tie_out}]
    area [expr {$well_x1 + 0.3}] [expr {$y1 + 0.15}] [expr {$well_x2 - 0.3}] [expr {$y2 - 0.15}]
    sg13g2::subconn_draw
    rect m1 $well_x1 $y1 $well_x2 $y2
}

# Metal3 columns alternate VSS and VDD. Each is cut to the Metal2 and Metal4 rows of its own net,
# and the VSS columns run on to the ties.
set columns [expr {int(floor(2 * ($span - 0.2) / $pitch)) + 1}]
set column_base [expr {-($columns - 1) * $pitch / 2.0}]
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$column_base + $i * $pitch}]
    set vdd [expr {$i % 2}]
    if {$vdd} {
        rect m3 [expr {$x - $line / 2}] [expr {-$row_top}] [expr {$x + $line / 2}] $row_top
    } else {
        rect m3 [expr {$x - $line / 2}] [expr {-$tie_out}] [expr {$x + $line / 2}] $tie_out
        foreach y [list [expr {-($tie_in + $tie_out) / 2}] [expr {($tie_in + $tie_out) / 2}]] {
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            cut 1 $x $y
            cut 2 $x $y
        }
    }
    for {set j [expr {1 - $vdd}]} {$j < $rows} {incr j 2} {
        set y [expr {$row_base + $j * $pitch}]
        cut 2 $x $y
        cut 3 $x $y
    }
}

# Ports
pin VDD m1 [expr {-$ring - 0.15}] -1.0 [expr {-$ring + 0.15}] 1.0
pin VSS m1 $well_x1 [expr {-$tie_out}] [expr {$well_x1 + 2.0}] [expr {-$tie_in}]

# Magic's own DRC, for the log
select top cell
puts "EXTENT [box values]"
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"

gds write $gds

} problem]} {
    puts stderr "dincap_decap.tcl: $problem"
    exit 1
}
quit -noprompt
