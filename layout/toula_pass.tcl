# toula_pass: pass device with its replica in one finger row

set units 8
set unit_width 128
set fingers 16
set length 0.2

cellname rename (UNNAMED) toula_pass

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {name x parameters} {
    box values [format %.3fum $x] 0um [format %.3fum $x] 0um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$parameters
    select cell $name
    set bounds [box values]
    select clear
    return [list [magic::i2u [lindex $bounds 2]] [magic::i2u [lindex $bounds 3]]]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# devices
# Every unit shares its end fingers with its neighbours, which are all VIN, so the
# row keeps one finger pitch from end to end. That needs an even finger count. A
# two-finger dummy at each end, all on VIN, gives the replica and the last pass
# unit the same edge as the rest.
if {$fingers % 2 != 0} {
    error "toula_pass: units must have an even number of fingers"
}
set device [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set device w [expr {double($unit_width) / $fingers}]
dict set device l $length
dict set device guard 0

dict set device nf 2
set dummy_width [lindex [place dummy_left 0 $device] 0]
dict set device nf $fingers
set unit_size [place unit0 0 $device]
set pitch [expr {([lindex $unit_size 0] - $dummy_width) / ($fingers - 2)}]
set edge [expr {$dummy_width - 2 * $pitch}]
set height [lindex $unit_size 1]
select cell unit0
move e [format %.3fum [expr {2 * $pitch}]]
select clear

for {set k 1} {$k < $units} {incr k} {
    place unit$k [expr {(2 + $k * $fingers) * $pitch}] $device
}
dict set device nf 2
place dummy_right [expr {(2 + $units * $fingers) * $pitch}] $device

# finger geometry
# The generator's metal1 fingers are 0.23 um wide, and its gate pads are 0.29 um
# wide and centred 0.32 um beyond the diffusion.
set last [expr {4 + $units * $fingers}]
set width [expr {(2 + $units * $fingers) * $pitch + $dummy_width}]
set finger_w [dict get $device w]
set middle [expr {$height / 2.0}]
set diff_low [expr {$middle - $finger_w / 2.0}]
set diff_high [expr {$middle + $finger_w / 2.0}]
set pad_low [expr {$diff_low - 0.32}]
set pad_high [expr {$diff_high + 0.32}]

proc finger_x {j} {
    global edge pitch
    return [expr {$edge / 2.0 + $j * $pitch}]
}

proc gate_x {g} {
    global pitch
    return [expr {[finger_x $g] + $pitch / 2.0}]
}

# dummy gates on VIN
foreach g [list 0 1 [expr {$last - 2}] [expr {$last - 1}]] {
    set x0 [expr {[finger_x $g] - 0.115}]
    set x1 [expr {[finger_x [expr {$g + 1}]] + 0.115}]
    if {$g % 2 == 0} {
        rect metal1 $x0 [expr {$pad_low - 0.115}] $x1 [expr {$diff_low + 0.1}]
    } else {
        rect metal1 $x0 [expr {$diff_high - 0.1}] $x1 [expr {$pad_high + 0.115}]
    }
}

# gate ring on metal1
# Gates below 0.26 um get their contacts on alternate ends, so the ring joins
# the bottom and top pads and passes outside the dummy pads.
set ring_low [expr {$pad_low - 0.115 - 0.165}]
set ring_high [expr {$pad_high + 0.115 + 0.165}]
set bar_left -1.0
set bar_right [expr {$width + 1.0}]
rect metal1 $bar_left [expr {$ring_low - 0.8}] $bar_right $ring_low
rect metal1 $bar_left $ring_high $bar_right [expr {$ring_high + 0.8}]
rect metal1 $bar_left [expr {$ring_low - 0.8}] -0.2 [expr {$ring_high + 0.8}]
rect metal1 [expr {$width + 0.2}] [expr {$ring_low - 0.8}] $bar_right [expr {$ring_high + 0.8}]
rect metal1 [expr {[gate_x 2] - 0.145}] $ring_low [expr {[gate_x [expr {$last - 4}]] + 0.145}] [expr {$pad_low + 0.115}]
rect metal1 [expr {[gate_x 3] - 0.145}] [expr {$pad_high - 0.115}] [expr {[gate_x [expr {$last - 3}]] + 0.145}] $ring_high

# n-well and its tie ring on VIN
set tap_low [expr {$ring_low - 1.5}]
set tap_high [expr {$ring_high + 1.5}]
box values -1.8um [format %.3fum $tap_low] [format %.3fum [expr {$width + 1.8}]] [format %.3fum $tap_high]
sky130::nwell_draw
rect locali -1.8 [expr {$middle - 0.2}] [finger_x 0] [expr {$middle + 0.2}]
rect locali [finger_x $last] [expr {$middle - 0.2}] [expr {$width + 1.8}] [expr {$middle + 0.2}]

# source and drain straps on metal2 and metal3
set source_low [expr {$diff_low + 0.2}]
set source_high [expr {$middle - 0.3}]
set drain_low [expr {$middle + 0.3}]
set drain_high [expr {$diff_high - 0.2}]
set replica_end [expr {2 + $fingers - 1}]
set vin_strap [list [expr {[finger_x 0] - 0.2}] $source_low [expr {[finger_x $last] + 0.2}] $source_high]
set isense_strap [list [expr {[finger_x 3] - 0.2}] $drain_low [expr {[finger_x $replica_end] + 0.2}] $drain_high]
set vout_strap [list [expr {[finger_x [expr {$replica_end + 2}]] - 0.2}] $drain_low \
    [expr {[finger_x [expr {$last - 3}]] + 0.2}] $drain_high]
rect metal2 {*}$vin_strap
rect metal2 {*}$isense_strap
rect metal2 {*}$vout_strap

# The fingers' metal1 is narrower than a via1, so it is widened around each via.
for {set j 0} {$j <= $last} {incr j} {
    set x [finger_x $j]
    if {$j < 3 || $j > $last - 3 || $j % 2 == 0} {
        set y0 [expr {$source_low + 0.1}]
        set y1 [expr {$source_high - 0.1}]
    } else {
        set y0 [expr {$drain_low + 0.1}]
        set y1 [expr {$drain_high - 0.1}]
    }
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

foreach strap [list $vin_strap $vout_strap] {
    lassign $strap x0 y0 x1 y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# ports
lassign $vin_strap x0 y0 x1 y1
port_label VIN metal3 $x0 $y0 [expr {$x0 + 1}] $y1 1
port_label GATE metal1 $bar_left [expr {$ring_low - 0.8}] [expr {$bar_left + 1}] $ring_low 2
lassign $vout_strap x0 y0 x1 y1
port_label VOUT metal3 [expr {$x1 - 1}] $y0 $x1 $y1 3
lassign $isense_strap x0 y0 x1 y1
port_label ISENSE metal2 $x0 $y0 [expr {$x0 + 1}] $y1 4

select top cell
puts "toula_pass: [format %.2f [magic::i2u [box width]]] x [format %.2f [magic::i2u [box height]]] um"
writeall force
gds write toula_pass
quit -noprompt
