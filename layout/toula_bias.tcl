# toula_bias: the bias generator, drawn with the kit's device generators (Magic, batch).
#
# `make layout` runs this from build/layout and keeps toula_bias.mag, its device cells and
# toula_bias.gds there. Schematic: xschem/toula_bias.sch.
#
# Floorplan, bottom to top (um, cell origin at the lower left):
#
#   y 24.3-24.9  VIN rail on an n-tap, in the n-well of the pfet row
#   y 21.7       pfet row, lvt 4/4:   D  M7 M3 M4 M5  D   then M9 (start-up injector)
#                gate bus pbias below it; tracks nbias, start and VBN in metal2 over it
#   y 16.1       nfet row, 4/2:       D  M2A M2B M1 M2C M2D  D  M6A..M6E  D   then M8
#                gate buses nbias (pair) and VBN (diodes) above it; tracks degen and pbias
#                in metal2 over the pair
#   y 12.9-13.5  VSS rail on a p-tap, shared by the nfet row and the resistors
#   y 1.5-12.0   res_high_po, ten horizontal strips of 0.69 x 55 um: dummy, R1..R8, dummy,
#                joined in series by metal1 at their ends
#   y 0-0.6      VSS rail on a p-tap
#   right        C1, the 10 x 10 um MIM, its bottom plate on the VSS rail, its top on start
#
# Wiring: metal1 inside the rows (source and drain strips, gate buses, rails), metal2 tracks
# along the rows, metal3 for the short vertical links between them, metal4 only for C1's top.
# Every active device has its source on the left and its drain on the right, so that all
# units of a matched group see the same orientation. Dummies have gate, source and drain on
# their rail. The substrate has one tie net, VSS; the n-well is tied to VIN.

# The generators draw in Magic's default units, so every device cell is made before the
# units change below.
proc mkdev {gen args} {
    set p [sky130::${gen}_defaults]
    foreach {key value} $args { dict set p $key $value }
    return [magic::gencell_makecell sky130::$gen {*}$p]
}

# nfet units of the beta multiplier and of the VBN diode: gate contact on top for the active
# units, at the bottom for the dummies, whose gates go down to the VSS rail
set NFET   [mkdev sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set NDUMMY [mkdev sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 0 topc 0 botc 1]
# pfet mirror units: gate contact at the bottom (gate bus pbias), dummies at the top (VIN rail)
set PFET   [mkdev sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 guard 0 topc 0 botc 1]
set PDUMMY [mkdev sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 guard 0 topc 1 botc 0]
# start-up leg: injector M9 and the held-off pull-down M8, both 0.42/1
set PSTART [mkdev sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 1]
set NSTART [mkdev sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 1]
# one resistor unit, drawn length 55 um as in the schematic
set RES    [mkdev sky130_fd_pr__res_high_po_0p69 w 0.69 l 55 nx 1 m 1 guard 0]
# C1, 10 x 10 um
set MIM    [mkdev sky130_fd_pr__cap_mim_m3_1 w 10 l 10 nx 1 ny 1]

# Centre of each cell's device layer (channel, resistor body, MIM plate) in the cell's own
# coordinates: devices are placed by that centre.
proc centre {cell layer} {
    load $cell
    box values -100 -100 100 100
    select clear
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
units microns
foreach {cell layer} [list $NFET nmos $NDUMMY nmos $PFET pmoslvt $PDUMMY pmoslvt \
        $PSTART pmos $NSTART nmos $RES ppolyres $MIM mimcap] {
    set CENTRE($cell) [centre $cell $layer]
}

# a fresh top cell
file delete -force toula_bias.mag toula_bias.gds
load toula_bias -silent
units microns
box values 0 0 0 0

proc f {v} { return [format %.3f $v] }

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# one device cell with its centre at x, y
proc place {inst cell x y {orient 0}} {
    lassign $::CENTRE($cell) cx cy
    box values 0 0 0 0
    getcell $cell $orient child [f $cx]um [f $cy]um parent [f $x]um [f $y]um
    identify $inst
}

# vias, centred on x, y, with their metal pads (metal first: a contact painted last keeps
# its cut)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# metal1 up to metal3
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}
# a vertical metal3 link, 0.4 um wide
proc m3link {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# a tap rail from x1 to x2 centred on y: diffusion (psd or nsd), its contacts, li, mcon and a
# 0.6 um metal1 rail
proc rail {diff cont x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $diff  $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li     [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect $cont  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# a label on a piece of metal, in the top cell
proc netlabel {name layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c $layer
}

# ---------------------------------------------------------------------------------------
# geometry of the generated units (from the kit's generator, relative to the channel):
# source and drain strips of metal1 at +-(L/2 + 0.03 .. L/2 + 0.26); gate contact pad of
# metal1 0.16 to 0.39 um (nfet) or 0.205 to 0.435 um (pfet) beyond the channel's end, 0.02 um
# inside its length.

set XL 0.45          ;# left end of the rails
set XR 59.55         ;# right end of the rails

# ---------------------------------------------------------------------------------------
# resistor string: ten strips side by side, k = 0 at the bottom. k = 9 and k = 0 are the
# dummies; R1 is k = 8, R8 is k = 1. Each unit is turned to lie along x.
set XRES 30.0
set YRES0 1.5
set PRES 1.17
proc yres {k} { return [expr {$::YRES0 + $k * $::PRES}] }
for {set k 0} {$k < 10} {incr k} {
    place R_$k $RES $XRES [yres $k] 90
}
# end pads of each strip (metal1 from the generator), left and right
set RPL1 [expr {$XRES - 29.55}]
set RPL2 [expr {$XRES - 27.445}]
set RPR1 [expr {$XRES + 27.445}]
set RPR2 [expr {$XRES + 29.55}]
proc joinleft {ka kb} {
    rect metal1 $::RPL1 [expr {[yres $ka] - 0.295}] $::RPL2 [expr {[yres $kb] + 0.295}]
}
proc joinright {ka kb} {
    rect metal1 $::RPR1 [expr {[yres $ka] - 0.295}] $::RPR2 [expr {[yres $kb] + 0.295}]
}
# series string from degen (R1's left end, k = 8) to VSS (R8's left end, k = 1):
# right ends join R1-R2, R3-R4, R5-R6, R7-R8; left ends join R2-R3, R4-R5, R6-R7
joinright 7 8
joinright 5 6
joinright 3 4
joinright 1 2
joinleft 6 7
joinleft 4 5
joinleft 2 3
# R8's left end to the bottom dummy's left end, which is on VSS
joinleft 0 1

# VSS rails: bottom, and the one between the resistors and the nfet row
set YRAILB 0.3
set YRAILN 13.2
rail psd psc $XL $XR $YRAILB
rail psd psc $XL $XR $YRAILN
# dummies: both ends to their rail
rect metal1 $RPL1 [expr {$YRAILB + 0.3}] $RPL2 [expr {[yres 0] + 0.295}]
rect metal1 $RPR1 [expr {$YRAILB + 0.3}] $RPR2 [expr {[yres 0] + 0.295}]
rect metal1 $RPL1 [expr {[yres 9] - 0.295}] $RPL2 [expr {$YRAILN - 0.3}]
rect metal1 $RPR1 [expr {[yres 9] - 0.295}] $RPR2 [expr {$YRAILN - 0.3}]

# ---------------------------------------------------------------------------------------
# nfet row: 13 units at a 3 um pitch
set YN 16.1
set XN0 2.0
set PN 3.0
proc xn {i} { return [expr {$::XN0 + $i * $::PN}] }
set NROW {D M2A M2B M1 M2C M2D D M6A M6B M6C M6D M6E D}
set NCHAN_B [expr {$YN - 2.0}]   ;# bottom of the channels
set NCHAN_T [expr {$YN + 2.0}]   ;# top of the channels
set NRAIL_T [expr {$YRAILN + 0.3}]
set NBUS_B  [expr {$NCHAN_T + 0.16}]
set NBUS_T  [expr {$NCHAN_T + 0.48}]
set NBUS_Y  [expr {($NBUS_B + $NBUS_T) / 2.0}]

set i 0
foreach name $NROW {
    set x [xn $i]
    if {$name eq "D"} {
        place ND_$i $NDUMMY $x $YN
        # gate pad, source and drain down to the rail
        rect metal1 [expr {$x - 1.26}] $NRAIL_T [expr {$x + 1.26}] $NCHAN_B
    } else {
        place $name $NFET $x $YN
    }
    incr i
}
# source strips of M1 and of the VBN diodes down to the VSS rail
foreach i {3 7 8 9 10 11} {
    set x [xn $i]
    rect metal1 [expr {$x - 1.26}] $NRAIL_T [expr {$x - 1.03}] $NCHAN_B
}
# gate buses: nbias over the pair and its dummies, VBN over the diodes
rect metal1 [expr {[xn 0] - 0.98}] $NBUS_B [expr {[xn 6] - 0.2}] $NBUS_T
rect metal1 [expr {[xn 6] + 0.2}] $NBUS_B [expr {[xn 12] + 0.98}] $NBUS_T
# diodes: drain strip of M1 and of each M6 up into its gate bus
foreach i {3 7 8 9 10 11} {
    set x [xn $i]
    rect metal1 [expr {$x + 1.03}] $NCHAN_T [expr {$x + 1.26}] $NBUS_B
}
# M2A..M2D: sources on the degen track, drains on the pbias track
set YDEGEN [expr {$YN - 1.0}]
set YPBIASN [expr {$YN + 1.0}]
foreach i {1 2 4 5} {
    set x [xn $i]
    via1 [expr {$x - 1.145}] $YDEGEN
    via1 [expr {$x + 1.145}] $YPBIASN
}
set XDEGEN 1.5       ;# where degen goes down to R1
rect metal2 [expr {$XDEGEN - 0.2}] [expr {$YDEGEN - 0.16}] [expr {[xn 5] - 1.145 + 0.16}] [expr {$YDEGEN + 0.16}]
rect metal2 [expr {[xn 1] + 1.145 - 0.16}] [expr {$YPBIASN - 0.16}] [expr {[xn 5] + 1.145 + 0.16}] [expr {$YPBIASN + 0.16}]

# M8, held off: gate and source on VSS, drain on start
set XM8 41.0
place M8 $NSTART $XM8 $YN
rect metal1 [expr {$XM8 - 0.76}] $NRAIL_T [expr {$XM8 + 0.48}] [expr {$YN - 0.21 - 0.16}]
rect metal1 [expr {$XM8 - 0.76}] $NRAIL_T [expr {$XM8 - 0.53}] [expr {$YN + 0.21}]

# ---------------------------------------------------------------------------------------
# pfet row: 6 units at a 5 um pitch, in one n-well with M9
set YP 21.7
set XP0 3.0
set PP 5.0
proc xp {i} { return [expr {$::XP0 + $i * $::PP}] }
set PROW {D M7 M3 M4 M5 D}
set PCHAN_B [expr {$YP - 2.0}]
set PCHAN_T [expr {$YP + 2.0}]
set YRAILP [expr {$YP + 2.9}]
set PRAIL_B [expr {$YRAILP - 0.3}]
set PBUS_T [expr {$PCHAN_B - 0.205}]
set PBUS_B [expr {$PCHAN_B - 0.525}]
set PBUS_Y [expr {($PBUS_B + $PBUS_T) / 2.0}]

set XM9 33.0
rect nwell 0.3 [expr {$YP - 2.6}] [expr {$XM9 + 1.5}] [expr {$YRAILP + 0.5}]
rail nsd nsc 0.6 [expr {$XM9 + 1.0}] $YRAILP

set i 0
foreach name $PROW {
    set x [xp $i]
    if {$name eq "D"} {
        place PD_$i $PDUMMY $x $YP
        # gate pad, source and drain up to the VIN rail
        rect metal1 [expr {$x - 2.26}] $PCHAN_T [expr {$x + 2.26}] $PRAIL_B
    } else {
        place $name $PFET $x $YP
        # source up to the VIN rail
        rect metal1 [expr {$x - 2.26}] $PCHAN_T [expr {$x - 2.03}] $PRAIL_B
    }
    incr i
}
# gate bus pbias under the row
rect metal1 [expr {[xp 0] - 1.98}] $PBUS_B [expr {[xp 5] + 1.98}] $PBUS_T
# M4 is the diode: its drain down into the gate bus
set x [xp 3]
rect metal1 [expr {$x + 2.03}] $PBUS_T [expr {$x + 2.26}] $PCHAN_B
# drains of M3, M7 and M5 on their tracks
set YNBIASP [expr {$YP - 1.2}]
set YSTART $YP
set YVBNP [expr {$YP + 1.2}]
via1 [expr {[xp 2] + 2.145}] $YNBIASP
via1 [expr {[xp 1] + 2.145}] $YSTART
via1 [expr {[xp 4] + 2.145}] $YVBNP

# M9, the injector: source to VIN, drain on nbias, gate on start
set YM9 $YNBIASP
place M9 $PSTART $XM9 $YM9
rect metal1 [expr {$XM9 - 0.76}] [expr {$YM9 + 0.21}] [expr {$XM9 - 0.53}] $PRAIL_B
via1 [expr {$XM9 + 0.645}] $YNBIASP
set YM9G [expr {$YM9 - 0.21 - 0.32}]
stack13 $XM9 $YM9G
m3link $XM9 $YM9G $YSTART
via2 $XM9 $YSTART

# tracks over the pfet row
set XMIMLINK 43.0
rect metal2 [expr {[xp 2] + 2.145 - 0.16}] [expr {$YNBIASP - 0.16}] [expr {$XM9 + 0.645 + 0.16}] [expr {$YNBIASP + 0.16}]
rect metal2 [expr {[xp 1] + 2.145 - 0.16}] [expr {$YSTART - 0.16}] [expr {$XMIMLINK + 0.2}] [expr {$YSTART + 0.16}]
set XVBN 27.0
rect metal2 [expr {[xp 4] + 2.145 - 0.16}] [expr {$YVBNP - 0.16}] [expr {$XVBN + 0.2}] [expr {$YVBNP + 0.16}]

# ---------------------------------------------------------------------------------------
# links between the rows
# pbias: drains of M2A..M2D to the pfet gate bus
set XPBIAS 10.0
via2 $XPBIAS $YPBIASN
m3link $XPBIAS $YPBIASN $PBUS_Y
stack13 $XPBIAS $PBUS_Y
# nbias: the pair's gate bus (M1 is its diode) to the drains of M3 and M9
set XNBIAS 16.0
stack13 $XNBIAS $NBUS_Y
m3link $XNBIAS $NBUS_Y $YNBIASP
via2 $XNBIAS $YNBIASP
# VBN: drain of M5 to the diodes' gate bus
stack13 $XVBN $NBUS_Y
m3link $XVBN $NBUS_Y $YVBNP
via2 $XVBN $YVBNP
# degen: the pair's sources to R1's left end
via2 $XDEGEN $YDEGEN
m3link $XDEGEN $YDEGEN [yres 8]
stack13 $XDEGEN [yres 8]
# start: drain of M8 up to the start track
stack13 [expr {$XM8 + 0.645}] $YN
m3link [expr {$XM8 + 0.645}] $YN $YSTART
via2 [expr {$XM8 + 0.645}] $YSTART

# ---------------------------------------------------------------------------------------
# C1: bottom plate (metal3) on the VSS rail, top plate (metal4) on start
set XC1 50.0
set YC1 18.7
place C1 $MIM $XC1 $YC1
foreach x {48.0 50.0 52.0} {
    stack13 $x $YRAILN
    rect metal3 [expr {$x - 0.2}] [expr {$YRAILN - 0.2}] [expr {$x + 0.2}] [expr {$YC1 - 4.0}]
}
# metal3 landing of the pair of vias, large enough for the metal3 area rule
rect metal3 [expr {$XMIMLINK - 0.3}] [expr {$YSTART - 0.3}] [expr {$XMIMLINK + 0.3}] [expr {$YSTART + 0.3}]
via2 $XMIMLINK $YSTART
via3 $XMIMLINK $YSTART
rect metal4 [expr {$XMIMLINK - 0.2}] [expr {$YSTART - 0.2}] [expr {$XC1 - 4.0}] [expr {$YSTART + 0.2}]

# ---------------------------------------------------------------------------------------
# labels: the ports, then the inner nets that the benches reach by name
netlabel VIN metal1 1.0 [expr {$YRAILP - 0.3}] 2.0 [expr {$YRAILP + 0.3}]
netlabel VSS metal1 1.0 [expr {$YRAILN - 0.3}] 2.0 [expr {$YRAILN + 0.3}]
netlabel VBN metal1 [expr {[xn 9] - 0.5}] $NBUS_B [expr {[xn 9] + 0.5}] $NBUS_T
netlabel nbias metal1 [expr {[xn 3] - 0.5}] $NBUS_B [expr {[xn 3] + 0.5}] $NBUS_T
netlabel pbias metal1 [expr {[xp 3] - 0.5}] $PBUS_B [expr {[xp 3] + 0.5}] $PBUS_T
netlabel start metal2 [expr {$XM9 + 2.0}] [expr {$YSTART - 0.16}] [expr {$XM9 + 3.0}] [expr {$YSTART + 0.16}]
netlabel degen metal2 [expr {[xn 3] - 0.5}] [expr {$YDEGEN - 0.16}] [expr {[xn 3] + 0.5}] [expr {$YDEGEN + 0.16}]
set n 1
foreach port {VIN VSS VBN} {
    select clear
    findlabel $port
    port make $n
    incr n
}

select top cell
puts "toula_bias bbox [box values] um"
drc catchup
puts "toula_bias magic drc count: [drc list count total]"
# Magic's empty start-up cell is not part of the layout
catch {cellname delete (UNNAMED)}
writeall force
gds write toula_bias
quit -noprompt
