# ==============================================================================
# core.tcl    Magic script that draws the drawn core
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Devices come from the kit's generator, one cell for each set of parameters.
set devices [dict create]
proc device {kind args} {
    global devices
    set key "$kind $args"
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sg13g2::$kind \
            guard 0 viagate 0 botc 0 doports 0 {*}$args]
    }
    return [dict get $devices $key]
}

proc place {cell x y} {
    global top
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

set top core_parts
load $top

# ==============================================================================
# Pass array
# ==============================================================================

# Eleven rows 3 um apart, with the fingers at 0.88 um pitch. A row holds a
# dummy, 91 pass units and a dummy. The centre row holds a dummy, 45 pass
# units, the sense unit, an off unit on the sense drain, 45 pass units and a
# dummy, so it is one finger longer.
set pitch      0.88
set row_pitch  3.0
set rows       11
set centre_row 5

set unit   [list w 2 l 0.5]
set single [device sg13_hv_pmos {*}$unit nf 1]
set full   [device sg13_hv_pmos {*}$unit nf 91 conn_gates 1]
set left   [device sg13_hv_pmos {*}$unit nf 46 conn_gates 1]
set right  [device sg13_hv_pmos {*}$unit nf 45 conn_gates 1]
load $top

# Strip s lies between fingers s-1 and s. Outer dummy strips follow their
# neighbour, and strip 47 of the centre row is the sense drain.
proc strip_x {row s} {
    global pitch centre_row
    if {$row == $centre_row} {return [expr {($s - 47) * $pitch}]}
    return [expr {($s - 46.5) * $pitch}]
}

proc strip_count {row} {
    global centre_row
    return [expr {$row == $centre_row ? 95 : 94}]
}

proc strip_net {row s} {
    global centre_row
    set last [expr {[strip_count $row] - 1}]
    if {$row == $centre_row} {
        if {$s == 47} {return sense}
        if {$s == 0 || $s == $last} {return vout}
        return [expr {$s % 2 ? "vout" : "vin"}]
    }
    if {$s == 0} {return vin}
    if {$s == $last} {return vout}
    return [expr {$s % 2 ? "vin" : "vout"}]
}

# Row layers, relative to the row origin
set vin_bar   {0.025 0.875}
set vout_bar  {-1.065 -0.215}
set bar_gap   0.4
set gate_line_x 42.3

# dummy gate tied to its outer strip
proc tie_dummy {x y side} {
    if {$side eq "left"} {
        rect m1 [expr {$x - 0.59}] [expr {$y + 1.045}] [expr {$x + 0.23}] [expr {$y + 1.205}]
        rect m1 [expr {$x - 0.59}] [expr {$y + 0.8}]   [expr {$x - 0.29}] [expr {$y + 1.205}]
    } else {
        rect m1 [expr {$x - 0.23}] [expr {$y + 1.045}] [expr {$x + 0.59}] [expr {$y + 1.205}]
        rect m1 [expr {$x + 0.29}] [expr {$y + 0.8}]   [expr {$x + 0.59}] [expr {$y + 1.205}]
    }
}

# gate bar end brought up to a Metal2 stub toward a gate line
proc gate_stub {x y side} {
    global gate_line_x
    rect m1   [expr {$x - 0.23}] [expr {$y + 1.045}] [expr {$x + 0.23}] [expr {$y + 1.45}]
    rect via1 [expr {$x - 0.1}]  [expr {$y + 1.2}]   [expr {$x + 0.1}]  [expr {$y + 1.4}]
    if {$side eq "left"} {
        rect m2 [expr {-$gate_line_x - 0.3}] [expr {$y + 1.15}] [expr {$x + 0.15}] [expr {$y + 1.45}]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {$y + 1.15}] [expr {$gate_line_x + 0.3}] [expr {$y + 1.45}]
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]

    # devices
    if {$row == $centre_row} {
        set ends [list [expr {-46.5 * $pitch}] [expr {46.5 * $pitch}]]
        place $left   [expr {-23 * $pitch}]  $y
        place $single [expr {0.5 * $pitch}]  $y
        place $right  [expr {23.5 * $pitch}] $y
        set stubs [list [expr {-45.5 * $pitch}] [expr {45.5 * $pitch}]]
    } else {
        set ends [list [expr {-46 * $pitch}] [expr {46 * $pitch}]]
        place $full 0 $y
        set stubs [list [expr {-45 * $pitch}] [expr {45 * $pitch}]]
    }
    place $single [lindex $ends 0] $y
    place $single [lindex $ends 1] $y
    tie_dummy [lindex $ends 0] $y left
    tie_dummy [lindex $ends 1] $y right
    gate_stub [lindex $stubs 0] $y left
    gate_stub [lindex $stubs 1] $y right

    # Source and drain bars on Metal3 stop short of a sense strip, which is
    # taken down to Metal4 instead.
    set last [expr {[strip_count $row] - 1}]
    set x1 [expr {[strip_x $row 0] - 0.3}]
    set x2 [expr {[strip_x $row $last] + 0.3}]
    set cuts [list $x1]
    for {set s 0} {$s <= $last} {incr s} {
        set x [strip_x $row $s]
        switch [strip_net $row $s] {
            vin  {rect via2 [expr {$x - 0.1}] [expr {$y + 0.25}]  [expr {$x + 0.1}] [expr {$y + 0.65}]}
            vout {rect via2 [expr {$x - 0.1}] [expr {$y - 0.84}]  [expr {$x + 0.1}] [expr {$y - 0.44}]}
            sense {
                set sense_x $x
                set sense_y $y
                lappend cuts [expr {$x - $bar_gap}] [expr {$x + $bar_gap}]
                rect via2 [expr {$x - 0.1}]  [expr {$y - 0.25}] [expr {$x + 0.1}]  [expr {$y + 0.05}]
                rect m3   [expr {$x - 0.15}] [expr {$y - 0.95}] [expr {$x + 0.15}] [expr {$y + 0.1}]
                rect via3 [expr {$x - 0.1}]  [expr {$y - 0.9}]  [expr {$x + 0.1}]  [expr {$y - 0.6}]
            }
        }
    }
    lappend cuts $x2
    foreach bar [list $vin_bar $vout_bar] {
        set b1 [expr {$y + [lindex $bar 0]}]
        set b2 [expr {$y + [lindex $bar 1]}]
        foreach {from to} $cuts {rect m3 $from $b1 $to $b2}
    }
}

# The centre row's middle dummy is held off from the VIN strip beside it.
set y [expr {$centre_row * $row_pitch}]
set x [expr {0.5 * $pitch}]
rect m1   [expr {$x - 0.23}] [expr {$y + 1.045}] [expr {$x + 0.23}] [expr {$y + 1.45}]
rect via1 [expr {$x - 0.1}]  [expr {$y + 1.2}]   [expr {$x + 0.1}]  [expr {$y + 1.4}]
rect m2   [expr {$x - 0.15}] [expr {$y + 1.15}]  [expr {$x + 0.54}] [expr {$y + 1.45}]
rect m2   [expr {$x + 0.34}] [expr {$y + 0.8}]   [expr {$x + 0.54}] [expr {$y + 1.45}]

# gate lines
set top_row_y [expr {($rows - 1) * $row_pitch}]
foreach x [list [expr {-$gate_line_x - 0.3}] $gate_line_x] {
    rect m2 $x -1.6 [expr {$x + 0.3}] [expr {$top_row_y + 1.45}]
}
rect m2 [expr {-$gate_line_x - 0.3}] -1.6 [expr {$gate_line_x + 0.3}] -1.3

# ------------------------------------------------------------------------------
# Well and ring
# ------------------------------------------------------------------------------

set pmos_ring [dict merge $sg13g2::ruleset [dict create \
    plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell \
    guard_sub_type nwell guard_sub_surround 0.62]]
set nmos_ring [dict merge $sg13g2::ruleset [dict create \
    plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub]]

# Ring centre lines are given. The ring diffusion is 0.4 um wide, because at
# the minimum of 0.3 um the thick-oxide layer drawn around it is too narrow.
proc ring {kind x1 y1 x2 y2} {
    global pmos_ring nmos_ring
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
               [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    set parameters [expr {$kind eq "ntap" ? $pmos_ring : $nmos_ring}]
    dict set parameters diff_width 0.4
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]
    }
}

set ring_x  43.6
set ring_y1 -2.6
set ring_y2 [expr {$top_row_y + 2.5}]
ring ntap [expr {-$ring_x}] $ring_y1 $ring_x $ring_y2

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------

# Sixteen Metal4 straps alternate between VIN and VOUT. Each carries 4.4 mA
# at 35 mA (2 mA/um) and leaves the middle free for the sense line.
set strap_pitch 5.2
set strap_half  1.2
set vin_bar_y   34.5
set vout_bar_y  -8.5
set bar_height  4.0

# Metal1 to Metal4 side by side, as the vias are not stacked
proc tie_stack {x y} {
    rect m1 [expr {$x - 1.1}] [expr {$y - 0.2}] [expr {$x + 1.1}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 1.1}] [expr {$y - 0.2}] [expr {$x + 1.1}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 1.1}] [expr {$y - 0.2}] [expr {$x + 1.1}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 1.05}] [expr {$y - 0.15}] [expr {$x - 0.45}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.3}]  [expr {$y - 0.15}] [expr {$x + 0.3}]  [expr {$y + 0.15}]
    rect via3 [expr {$x + 0.45}] [expr {$y - 0.15}] [expr {$x + 1.05}] [expr {$y + 0.15}]
}

# Metal4 strap end up to TopMetal1
proc top_stack {x y1} {
    global strap_half
    set x1 [expr {$x - $strap_half}]
    set x2 [expr {$x + $strap_half}]
    rect m5 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y1 + 3.95}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 1.2}]
    rect via5 [expr {$x1 + 0.2}] [expr {$y1 + 1.45}] [expr {$x2 - 0.2}] [expr {$y1 + 3.65}]
}

for {set k 0} {$k < 16} {incr k} {
    set x  [expr {($k - 7.5) * $strap_pitch}]
    set x1 [expr {$x - $strap_half}]
    set x2 [expr {$x + $strap_half}]
    if {$k % 2 == 0} {
        rect m4 $x1 [lindex $vin_bar 0] $x2 [expr {$vin_bar_y + $bar_height - 0.05}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$row * $row_pitch}]
            rect via3 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.8}]
        }
        tie_stack $x $ring_y2
        top_stack $x $vin_bar_y
    } else {
        rect m4 $x1 [expr {$vout_bar_y + 0.05}] $x2 [expr {$top_row_y + [lindex $vout_bar 1]}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$row * $row_pitch}]
            rect via3 [expr {$x1 + 0.1}] [expr {$y - 0.99}] [expr {$x2 - 0.1}] [expr {$y - 0.29}]
        }
        top_stack $x $vout_bar_y
    }
}
rect m6 -43 $vin_bar_y 43 [expr {$vin_bar_y + $bar_height}]
rect m6 -43 $vout_bar_y 43 [expr {$vout_bar_y + $bar_height}]

# ==============================================================================
# Current limit
# ==============================================================================

set band_y     -14.5
set nmos_y     [expr {$band_y - 7.5}]
set copy_y     [expr {$nmos_y - 4.0}]
set port_y     -29.0
set channel_y  [expr {$band_y - 4.3}]

set long_p   [device sg13_hv_pmos w 1   l 4   nf 1]
set small_p  [device sg13_hv_pmos w 0.5 l 0.5 nf 1]
set cmp_left [device sg13_hv_pmos w 0.5 l 0.5 nf 13 conn_gates 1]
set cmp_right [device sg13_hv_pmos w 0.5 l 0.5 nf 12 conn_gates 1]
set pullup   [device sg13_hv_pmos w 5   l 0.5 nf 4 conn_gates 1]
set long_n   [device sg13_hv_nmos w 2   l 4   nf 1]
load $top

# Metal1 to Metal4 on a pad of the given centre, vias side by side
proc via_stack {x y {from m1}} {
    rect m2 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    if {$from eq "m1"} {
        rect m1 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x - 0.25}] [expr {$y + 0.15}]
    }
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x + 0.25}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
}

# Metal4 line from y1 down to y2
proc m4_line {x y1 y2} {
    rect m4 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $y1
}

# Single-finger units of a long-channel row: a Metal1 bar over the gate
# contacts, the drain on the left strip and the source on the right strip.
proc unit_row {cell xs y w bar_from bar_to} {
    foreach x $xs {place $cell $x $y}
    set pad [expr {$w / 2.0 + 0.045}]
    rect m1 [expr {[lindex $xs $bar_from] - 2.34}] [expr {$y + $pad}] \
            [expr {[lindex $xs $bar_to] + 1.98}]   [expr {$y + $pad + 0.16}]
}

# drain strip joined to the gate bar above it
proc diode_link {x y w} {
    rect m1 [expr {$x - 0.15}] [expr {$y + $w / 2.0 - 0.2}] [expr {$x + 0.15}] [expr {$y + $w / 2.0 + 0.205}]
}

# end dummy of a long-channel row, gate tied to its outer strip
proc tie_long_dummy {x y w side} {
    set pad [expr {$y + $w / 2.0 + 0.045}]
    set s [expr {$side eq "left" ? -1 : 1}]
    set strip [expr {$x + $s * 2.19}]
    rect m1 [expr {$strip - 0.15}] [expr {$y + $w / 2.0 - 0.2}] [expr {$strip + 0.15}] [expr {$pad + 0.16}]
    if {$s < 0} {
        rect m1 [expr {$strip - 0.15}] $pad [expr {$x - 1.9}] [expr {$pad + 0.16}]
    } else {
        rect m1 [expr {$x + 1.9}] $pad [expr {$strip + 0.15}] [expr {$pad + 0.16}]
    }
}

proc strip_via2 {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc m2_drop {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y2 [expr {$x + 0.1}] $y1
}

# ------------------------------------------------------------------------------
# PMOS mirror and 2.5 uA source
# ------------------------------------------------------------------------------

# Units from left to right: dummy, T T M T M T T, dummy. The five source
# units (T) lie symmetric about the two diode units (M).
set y $band_y
set mirror_units {dummy T T M T M T T dummy}
set mirror_xs {}
for {set i 0} {$i < 9} {incr i} {lappend mirror_xs [expr {-38.0 + 5.4 * $i}]}
unit_row $long_p $mirror_xs $y 1 1 7
tie_long_dummy [lindex $mirror_xs 0] $y 1 left
tie_long_dummy [lindex $mirror_xs 8] $y 1 right

rect m3 -40.6 [expr {$y - 0.565}] 7.8 [expr {$y + 0.375}]
foreach x $mirror_xs kind $mirror_units {
    set drain  [expr {$x - 2.19}]
    set source [expr {$x + 2.19}]
    strip_via2 $source [expr {$y - 0.25}] [expr {$y + 0.15}]
    switch $kind {
        dummy {strip_via2 $drain [expr {$y - 0.25}] [expr {$y + 0.15}]}
        M     {diode_link $drain $y 1}
        T     {m2_drop $drain [expr {$y - 0.5}] [expr {$y - 2.0}]}
    }
}

# compare line under the row, and the mirror line to the nbias unit
rect m2 [expr {[lindex $mirror_xs 1] - 2.4}] [expr {$y - 2.0}] [expr {[lindex $mirror_xs 7] - 2.0}] [expr {$y - 1.7}]
set mirror_x -22.19
rect m1 [expr {$mirror_x - 0.6}] [expr {$y + 0.545}] [expr {$mirror_x + 0.6}] [expr {$y + 1.0}]
via_stack $mirror_x [expr {$y + 1.0}]

# VIN from the first strap, and the ring
set vin_x [expr {-7.5 * $strap_pitch}]
rect m4 [expr {$vin_x - $strap_half}] [expr {$y - 0.6}] [expr {$vin_x + $strap_half}] [lindex $vin_bar 0]
rect via3 [expr {$vin_x - 1.1}] [expr {$y - 0.5}] [expr {$vin_x + 1.1}] [expr {$y + 0.3}]
ring ntap -41.8 [expr {$y - 3.0}] 41.0 [expr {$y + 4.6}]
tie_stack $vin_x [expr {$y + 4.6}]

# ------------------------------------------------------------------------------
# Clamp mirror
# ------------------------------------------------------------------------------

# Finger pairs share their drain: C clamp, K boost cut-off. The excess diode E
# and the hold switch H share the compare strip in the middle.
#   dummy | C C C K C C E | H | C C K C C C | dummy
set x0 9.0
proc finger_x {j} {global x0 pitch; return [expr {$x0 + $j * $pitch}]}
proc clamp_strip {s} {global x0 pitch; return [expr {$x0 + ($s - 0.5) * $pitch}]}

place $small_p   [finger_x 0] $y
place $cmp_left  [finger_x 7] $y
place $small_p   [finger_x 14] $y
place $cmp_right [finger_x 20.5] $y
place $small_p   [finger_x 27] $y

array set clamp_net {8 cut 20 cut 14 compare}
for {set s 0} {$s <= 28} {incr s} {
    set x [clamp_strip $s]
    if {$s % 2 == 1 || $s == 0 || $s == 28} {
        strip_via2 $x [expr {$y - 0.19}] [expr {$y + 0.01}]
        m2_drop $x $y [expr {$y - 0.9}]
    } elseif {[info exists clamp_net($s)] && $clamp_net($s) eq "cut"} {
        m2_drop $x [expr {$y - 0.3}] [expr {$y - 1.3}]
        strip_via2 $x [expr {$y - 1.25}] [expr {$y - 1.05}]
    } elseif {![info exists clamp_net($s)]} {
        m2_drop $x [expr {$y - 0.3}] [expr {$y - 2.0}]
    }
}
rect m3 7.0 [expr {$y - 0.28}] 35.9 [expr {$y + 0.1}]
rect m3 [expr {[clamp_strip 8] - 0.3}] [expr {$y - 1.3}] [expr {[clamp_strip 20] + 0.3}] [expr {$y - 1.0}]

# dummies tied to their outer strips
foreach j {0 27} side {left right} {
    set x [finger_x $j]
    set s [expr {$side eq "left" ? -1 : 1}]
    set strip [expr {$x + $s * 0.44}]
    rect m1 [expr {$strip - 0.15}] [expr {$y + 0.05}] [expr {$strip + 0.15}] [expr {$y + 0.455}]
    if {$s < 0} {
        rect m1 [expr {$strip - 0.15}] [expr {$y + 0.295}] [expr {$x + 0.23}] [expr {$y + 0.455}]
    } else {
        rect m1 [expr {$x - 0.23}] [expr {$y + 0.295}] [expr {$strip + 0.15}] [expr {$y + 0.455}]
    }
}

# excess diode, and the two compare bars joined over the hold switch
set x [clamp_strip 14]
rect m1 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.01}] [expr {$y + 0.455}]
m2_drop $x $y [expr {$y - 0.9}]
foreach j {12 16} {
    set x [finger_x $j]
    rect m1   [expr {$x - 0.23}] [expr {$y + 0.295}] [expr {$x + 0.23}] [expr {$y + 0.75}]
    rect via1 [expr {$x - 0.1}]  [expr {$y + 0.5}]   [expr {$x + 0.1}]  [expr {$y + 0.7}]
}
rect m2 [expr {[finger_x 12] - 0.15}] [expr {$y + 0.45}] [expr {[finger_x 16] + 0.15}] [expr {$y + 0.75}]
set compare_x [expr {[finger_x 12] + 0.3}]
rect via2 [expr {$compare_x - 0.1}] [expr {$y + 0.5}] [expr {$compare_x + 0.1}] [expr {$y + 0.7}]
rect m3   [expr {$compare_x - 0.15}] [expr {$y + 0.45}] [expr {$compare_x + 0.15}] [expr {$y + 1.3}]
rect via3 [expr {$compare_x - 0.1}] [expr {$y + 0.95}] [expr {$compare_x + 0.1}] [expr {$y + 1.25}]

# hold switch gate up to Metal4
set amp_on_x [finger_x 14]
rect m1 [expr {$amp_on_x - 0.23}] [expr {$y + 0.295}] [expr {$amp_on_x + 0.23}] [expr {$y + 1.45}]
rect via1 [expr {$amp_on_x - 0.1}] [expr {$y + 1.05}] [expr {$amp_on_x + 0.1}] [expr {$y + 1.35}]
rect m2 [expr {$amp_on_x - 0.15}] [expr {$y + 1.0}] [expr {$amp_on_x + 0.15}] [expr {$y + 2.4}]
rect via2 [expr {$amp_on_x - 0.1}] [expr {$y + 1.55}] [expr {$amp_on_x + 0.1}] [expr {$y + 1.85}]
rect m3 [expr {$amp_on_x - 0.15}] [expr {$y + 1.5}] [expr {$amp_on_x + 0.15}] [expr {$y + 2.4}]
rect via3 [expr {$amp_on_x - 0.1}] [expr {$y + 2.05}] [expr {$amp_on_x + 0.1}] [expr {$y + 2.35}]

# clamp drains to the gate line
rect m2 [expr {[clamp_strip 2] - 0.1}] [expr {$y - 2.0}] 35.5 [expr {$y - 1.7}]

# ------------------------------------------------------------------------------
# Gate pull-up
# ------------------------------------------------------------------------------

set pullup_x 37.9
set pullup_y [expr {$y + 0.5}]
place $pullup $pullup_x $pullup_y
foreach s {0 1 2 3 4} {
    set x [expr {$pullup_x + ($s - 2) * $pitch}]
    if {$s % 2} {
        strip_via2 $x [expr {$y - 1.4}] [expr {$y - 0.7}]
    } else {
        strip_via2 $x $y [expr {$y + 1.0}]
    }
}

# pull-up drains and the clamp's gate line over to the pass gate line
rect m3 35.0 [expr {$y - 1.5}] [expr {$gate_line_x + 0.3}] [expr {$y - 0.6}]
rect m2 $gate_line_x [expr {$y - 1.5}] [expr {$gate_line_x + 0.3}] -1.6
rect via2 [expr {$gate_line_x + 0.05}] [expr {$y - 1.4}] [expr {$gate_line_x + 0.25}] [expr {$y - 0.7}]
rect m3 35.9 [expr {$pullup_y - 0.78}] 39.9 [expr {$pullup_y + 2.3}]
rect m2 35.0 [expr {$y - 2.0}] 35.5 [expr {$y - 0.6}]
rect via2 35.1 [expr {$y - 1.4}] 35.4 [expr {$y - 0.7}]
set pass_on_x $pullup_x
rect m1 [expr {$pass_on_x - 0.6}] [expr {$pullup_y + 2.545}] [expr {$pass_on_x + 0.6}] [expr {$pullup_y + 3.1}]
via_stack $pass_on_x [expr {$pullup_y + 3.1}]

# ------------------------------------------------------------------------------
# NMOS 10:1 mirror and nbias unit
# ------------------------------------------------------------------------------

# Units from left to right: dummy, five diode units, the scaled unit, five
# diode units, dummy.
set y $nmos_y
set nmos_xs {}
for {set i 0} {$i < 13} {incr i} {lappend nmos_xs [expr {-8.0 + 5.4 * ($i - 6)}]}
unit_row $long_n $nmos_xs $y 2 1 11
tie_long_dummy [lindex $nmos_xs 0]  $y 2 left
tie_long_dummy [lindex $nmos_xs 12] $y 2 right
rect m3 -44.2 [expr {$y - 0.9}] 30.0 [expr {$y + 0.7}]
for {set i 0} {$i < 13} {incr i} {
    set x [lindex $nmos_xs $i]
    strip_via2 [expr {$x + 2.19}] [expr {$y - 0.4}] [expr {$y + 0.2}]
    if {$i == 0 || $i == 12} {
        strip_via2 [expr {$x - 2.19}] [expr {$y - 0.4}] [expr {$y + 0.2}]
    } elseif {$i == 6} {
        set scaled_x [expr {$x - 2.19}]
    } else {
        diode_link [expr {$x - 2.19}] $y 2
    }
}

# sense line onto the gate bar
rect m1 [expr {$sense_x - 0.3}] [expr {$y + 1.045}] [expr {$sense_x + 0.9}] [expr {$y + 1.6}]
via_stack [expr {$sense_x + 0.3}] [expr {$y + 1.6}]
m4_line $sense_x [expr {$sense_y - 0.6}] [expr {$y + 1.45}]

# compare: PMOS sources, scaled drain and the excess diode
rect m2 [expr {$scaled_x - 0.1}] [expr {$y + 0.8}] [expr {$scaled_x + 0.1}] [expr {$band_y - 1.7}]
rect m2 [expr {$scaled_x - 0.1}] $channel_y [expr {$compare_x + 0.6}] [expr {$channel_y + 0.3}]
rect m3 [expr {$compare_x - 0.15}] [expr {$channel_y - 0.05}] [expr {$compare_x + 0.6}] [expr {$channel_y + 0.35}]
rect via2 [expr {$compare_x + 0.3}] [expr {$channel_y + 0.05}] [expr {$compare_x + 0.5}] [expr {$channel_y + 0.25}]
m4_line $compare_x [expr {$band_y + 1.3}] [expr {$channel_y - 0.05}]
rect via3 [expr {$compare_x - 0.1}] [expr {$channel_y}] [expr {$compare_x + 0.1}] [expr {$channel_y + 0.3}]

# nbias unit between two dummies
set y $copy_y
set copy_xs [list -25.4 -20.0 -14.6]
unit_row $long_n $copy_xs $y 2 1 1
tie_long_dummy [lindex $copy_xs 0] $y 2 left
tie_long_dummy [lindex $copy_xs 2] $y 2 right
foreach x $copy_xs {
    strip_via2 [expr {$x + 2.19}] [expr {$y - 0.4}] [expr {$y + 0.2}]
}
foreach x [list [expr {[lindex $copy_xs 0] - 2.19}] [expr {[lindex $copy_xs 2] - 2.19}]] {
    strip_via2 $x [expr {$y - 0.4}] [expr {$y + 0.2}]
}
rect m3 -44.2 [expr {$y - 0.9}] -11.0 [expr {$y + 0.7}]
m2_drop $mirror_x [expr {$y - 0.8}] [expr {$y - 1.9}]
rect m2 [expr {$mirror_x - 0.15}] [expr {$y - 2.2}] [expr {$mirror_x + 0.15}] [expr {$y - 1.5}]
rect via2 [expr {$mirror_x - 0.1}] [expr {$y - 2.15}] [expr {$mirror_x + 0.1}] [expr {$y - 1.85}]
rect m3 [expr {$mirror_x - 0.15}] [expr {$y - 2.2}] [expr {$mirror_x + 0.15}] [expr {$y - 1.25}]
rect via3 [expr {$mirror_x - 0.1}] [expr {$y - 1.6}] [expr {$mirror_x + 0.1}] [expr {$y - 1.3}]
m4_line $mirror_x [expr {$band_y + 1.2}] [expr {$y - 2.2}]
set nbias_x -20.0
rect m1 [expr {$nbias_x - 0.6}] [expr {$y + 1.045}] [expr {$nbias_x + 0.6}] [expr {$y + 1.6}]
via_stack $nbias_x [expr {$y + 1.6}]

# ring, tied to ground at both ends of each row
ring ptap -43.6 [expr {$copy_y - 2.8}] 43.0 [expr {$band_y - 5.0}]
foreach y [list $nmos_y $copy_y] {
    rect m1 -44.2 [expr {$y - 0.9}] -43.0 [expr {$y + 0.7}]
    rect via1 -44.1 [expr {$y - 0.8}] -43.8 [expr {$y + 0.6}]
    rect m2 -44.2 [expr {$y - 0.9}] -43.0 [expr {$y + 0.7}]
    rect via2 -43.5 [expr {$y - 0.8}] -43.1 [expr {$y + 0.6}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set bottom [expr {$copy_y - 3.6}]
m4_line $nbias_x [expr {$copy_y + 1.45}] $bottom
m4_line $amp_on_x [expr {$band_y + 2.4}] $bottom
m4_line $pass_on_x [expr {$band_y + 0.5 + 3.25}] $bottom
set cut_x [expr {[clamp_strip 20] + 0.05}]
rect via3 [expr {$cut_x - 0.1}] [expr {$band_y - 1.25}] [expr {$cut_x + 0.1}] [expr {$band_y - 1.05}]
m4_line $cut_x [expr {$band_y - 1.0}] $bottom

pin vin       m6 -43 [expr {$vin_bar_y + 1}] 43 [expr {$vin_bar_y + 3}]
pin vout      m6 -43 [expr {$vout_bar_y + 1}] 43 [expr {$vout_bar_y + 3}]
pin gate      m2 $gate_line_x -6.0 [expr {$gate_line_x + 0.3}] -5.0
pin gnd       m3 -44.2 [expr {$nmos_y - 0.9}] -43.0 [expr {$nmos_y + 0.7}]
pin nbias     m4 [expr {$nbias_x - 0.15}]   $bottom [expr {$nbias_x + 0.15}]   [expr {$bottom + 1}]
pin amp_on    m4 [expr {$amp_on_x - 0.15}]  $bottom [expr {$amp_on_x + 0.15}]  [expr {$bottom + 1}]
pin pass_on   m4 [expr {$pass_on_x - 0.15}] $bottom [expr {$pass_on_x + 0.15}] [expr {$bottom + 1}]
pin boost_cut m4 [expr {$cut_x - 0.15}]     $bottom [expr {$cut_x + 0.15}]     [expr {$bottom + 1}]

# ==============================================================================
# Output
# ==============================================================================

# The parts are flattened into one cell, so the GDS holds no generator cells.
load $top
flatten core
load core
gds write build/core/core.gds
quit -noprompt
