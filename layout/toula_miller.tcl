# toula_miller: Miller capacitor, MIM units in one row

set units 7
set cap_width 30
set cap_length 26.5

cellname rename (UNNAMED) toula_miller

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {name x parameters} {
    box values [format %.3fum $x] 0um [format %.3fum $x] 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    select cell $name
    set bounds [box values]
    select clear
    return [lmap value $bounds {magic::i2u $value}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# capacitors
# Units sit 1.2 um apart, the generator's own spacing beyond each unit's
# bottom-plate contact.
set capacitor [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set capacitor w $cap_width
dict set capacitor l $cap_length
set gap 1.2

set bounds [place cap0 0 $capacitor]
lassign $bounds left bottom right top
set unit_width [expr {$right - $left}]
set height [expr {$top - $bottom}]
for {set k 1} {$k < $units} {incr k} {
    place cap$k [expr {$k * ($unit_width + $gap)}] $capacitor
}
set width [expr {$units * $unit_width + ($units - 1) * $gap}]

# bottom plate, one sheet of metal3 on VOUT
rect metal3 $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]

# top plates to a metal4 bus on GATE
# Each MIM sits 0.2 um inside its unit's metal3. The stubs cross the MIM and
# metal3 edges on metal4 only, as the kit's own generator does between stacked
# units.
set cap_low [expr {$bottom + 0.2}]
set cap_high [expr {$bottom + 0.2 + $cap_length}]
set bus_low [expr {$bottom + $height + 0.7}]
set bus_high [expr {$bus_low + 1.5}]
rect metal4 $left $bus_low [expr {$left + $width}] $bus_high
for {set k 0} {$k < $units} {incr k} {
    set center [expr {$left + $k * ($unit_width + $gap) + 0.2 + $cap_width / 2.0}]
    rect metal4 [expr {$center - $cap_width / 4.0}] [expr {$cap_high - 1.0}] [expr {$center + $cap_width / 4.0}] $bus_low
}

# ports
port_label GATE metal4 $left $bus_low [expr {$left + 2}] $bus_high 1
port_label VOUT metal3 [expr {$left + $unit_width}] $cap_low [expr {$left + $unit_width + $gap}] $cap_high 2

select top cell
puts "toula_miller: [format %.2f [magic::i2u [box width]]] x [format %.2f [magic::i2u [box height]]] um"
writeall force
gds write toula_miller
quit -noprompt
