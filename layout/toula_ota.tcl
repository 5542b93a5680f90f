# toula_ota: the error amplifier, drawn with the kit's device generators (Magic, batch)
#
# Floorplan, bottom to top (um, cell origin at the lower left):
#
#   y 0.3, 6.6   VSS rails on p-taps, joined by tap columns at both ends
#   y 1.25       nfet row 4/2, 60 fingers:  D M11 M5 x 4 D D D  D D M6/M7 x 44 D D  D M10 D
#   y 7.4-12.4   input pair ABBA (lvt 5/4) | clamp M8 x 16 with dummies (4/4) | D M9 D
#   y 12.6-14.5  gate channel: INP and INN, the clamp bus, the pbias gate bus
#   y 14.7-19.7  input pair BAAB          | n-well: D M12 M13 D (lvt 2/4)
#   y 20.4       VSS rail over the pair, VIN rail over the n-well
#   y 21.4-24.8  n-well: mirror gate bus, then D, A B B A x 8, D (lvt 3/4)
#   y 25.8       VIN rail
#
# Every row is one generated device with shared source and drain strips, and we wire each
# finger's gate and strips ourselves: metal1 for strips, gate buses and rails, metal2 tracks
# along the rows, metal3 for the links between rows. A dummy has its gate, source and drain on
# the net of the strip it shares, so that LVS drops it.

# The generators draw in Magic's default units, so every device cell is made before the
# units change below.
proc mkdev {gen args} {
    set p [sky130::${gen}_defaults]
    foreach {key value} $args { dict set p $key $value }
    return [magic::gencell_makecell sky130::$gen {*}$p]
}

set TAIL_ROW   [mkdev sky130_fd_pr__nfet_01v8 w 4 l 2 nf 60 guard 0 topc 1 botc 0]
set CLAMP_ROW  [mkdev sky130_fd_pr__nfet_01v8 w 4 l 4 nf 18 guard 0 topc 1 botc 0]
set CLAMP_REF  [mkdev sky130_fd_pr__nfet_01v8 w 4 l 4 nf 3 guard 0 topc 1 botc 0]
set PAIR_LOW   [mkdev sky130_fd_pr__nfet_01v8_lvt w 5 l 4 nf 6 guard 0 topc 1 botc 0]
set PAIR_HIGH  [mkdev sky130_fd_pr__nfet_01v8_lvt w 5 l 4 nf 6 guard 0 topc 0 botc 1]
set MIRROR_ROW [mkdev sky130_fd_pr__pfet_01v8_lvt w 3 l 4 nf 34 guard 0 topc 0 botc 1]
set PBIAS_ROW  [mkdev sky130_fd_pr__pfet_01v8_lvt w 2 l 4 nf 4 guard 0 topc 0 botc 1]

# centre of a cell's channels in its own coordinates
proc centre {cell layer} {
    load $cell
    box values -200 -200 200 200
    select clear
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
units microns
foreach {cell layer} [list $TAIL_ROW nmos $CLAMP_ROW nmos $CLAMP_REF nmos \
        $PAIR_LOW nmoslvt $PAIR_HIGH nmoslvt $MIRROR_ROW pmoslvt $PBIAS_ROW pmoslvt] {
    set CENTRE($cell) [centre $cell $layer]
}

# a fresh top cell
file delete -force toula_ota.mag toula_ota.gds
load toula_ota -silent
units microns
box values 0 0 0 0

proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1, $x2)}]] [f [expr {min($y1, $y2)}]] \
        [f [expr {max($x1, $x2)}]] [f [expr {max($y1, $y2)}]]
    paint $layer
}

# vias with their metal pads, metal first: a contact painted last keeps its cut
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
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# metal2 track along a row and metal3 link between rows
proc track {y x1 x2} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}
proc m3link {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# a tap rail centred on y (or a tap column centred on x): diffusion, contacts, li, mcon and
# 0.6 um of metal1
proc rail {diff cont x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $diff  $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li     [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect $cont  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}
proc column {diff cont x y1 y2} {
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $diff  [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect li     [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    rect $cont  [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect viali  [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
}

proc netlabel {name layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c $layer
}

# ---------------------------------------------------------------------------------------
# rows
#
# Geometry of a generated row, from the kit's generator: finger k's channel starts L + 0.29 um
# after finger k-1's, strip j (0 to nf) is a 0.23 um metal1 strip centred 0.145 um before
# finger j, spanning the channel's height, and each finger has its own metal1 gate pad 0.02 um
# inside its channel, 0.16 to 0.39 um (nfet) or 0.205 to 0.435 um (pfet) beyond the channel.

# place one row with its first channel starting at x0 and its channels spanning y0 to y0 + w
proc row {name cell x0 y0 w l nf pads {pfet 0}} {
    global ROW CENTRE
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $l + ($nf - 1) * 0.29}]
    lassign $CENTRE($cell) cx cy
    box values 0 0 0 0
    getcell $cell 0 child [f $cx]um [f $cy]um \
        parent [f [expr {$x0 + $span / 2.0}]]um [f [expr {$y0 + $w / 2.0}]]um
    identify $name
    set near [expr {$pfet ? 0.205 : 0.16}]
    set far [expr {$pfet ? 0.435 : 0.39}]
    if {$pads eq "top"} {
        set ROW($name,pad) [list [expr {$y0 + $w + $near}] [expr {$y0 + $w + $far}]]
    } else {
        set ROW($name,pad) [list [expr {$y0 - $far}] [expr {$y0 - $near}]]
    }
    set ROW($name,x0) $x0
    set ROW($name,y0) $y0
    set ROW($name,y1) [expr {$y0 + $w}]
    set ROW($name,l) $l
    set ROW($name,pitch) $pitch
    set ROW($name,side) $pads
}

proc channel_x {name k} {
    global ROW
    return [expr {$ROW($name,x0) + $k * $ROW($name,pitch)}]
}
proc finger_x {name k} {
    global ROW
    return [expr {[channel_x $name $k] + $ROW($name,l) / 2.0}]
}
proc strip_x {name j} {
    global ROW
    return [expr {$ROW($name,x0) - 0.145 + $j * $ROW($name,pitch)}]
}
proc pad_y {name} {
    global ROW
    lassign $ROW($name,pad) y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# metal1 bar joining the gate pads of fingers k1 to k2
proc bus {name k1 k2} {
    global ROW
    lassign $ROW($name,pad) y1 y2
    rect metal1 [expr {[channel_x $name $k1] + 0.02}] $y1 \
        [expr {[channel_x $name $k2] + $ROW($name,l) - 0.02}] $y2
}

# strip j carried on to y, out of its channel
proc strip_to {name j y} {
    global ROW
    set x [strip_x $name $j]
    set from [expr {$y > $ROW($name,y1) ? $ROW($name,y1) : $ROW($name,y0)}]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
}

# strip j carried into the gate pads beside it, for a diode or a dummy. The strip ends at the
# row's ends lie outside the bus, so the pad row is widened out to them.
proc strip_to_pads {name j} {
    global ROW
    lassign $ROW($name,pad) y1 y2
    set x [strip_x $name $j]
    if {$ROW($name,side) eq "top"} {
        rect metal1 [expr {$x - 0.115}] $ROW($name,y1) [expr {$x + 0.115}] $y2
    } else {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $ROW($name,y0)
    }
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# dummies k1 to k2 side by side: gate pads and strips on one net, joined next to the pads only,
# since metal1 over 3 um wide needs wider spacing, and as one bar so that no gap opens between
# neighbouring pads
proc tie_span {name k1 k2} {
    global ROW
    lassign $ROW($name,pad) y1 y2
    set x1 [expr {[channel_x $name $k1] - 0.1}]
    set x2 [expr {[channel_x $name $k2] + $ROW($name,l) + 0.1}]
    if {$ROW($name,side) eq "top"} {
        rect metal1 $x1 [expr {$ROW($name,y1) - 0.3}] $x2 $y2
    } else {
        rect metal1 $x1 $y1 $x2 [expr {$ROW($name,y0) + 0.3}]
    }
}

proc tie {name k} {
    tie_span $name $k $k
}

# ---------------------------------------------------------------------------------------
# placement
set XR 140.66
row tail $TAIL_ROW 1.8 1.25 4 2 60 top
row pair_low $PAIR_LOW 1.8 7.4 5 4 6 top
row clamp $CLAMP_ROW 33.75 8.4 4 4 18 top
row reference $CLAMP_REF 126.33 8.4 4 4 3 top
row pair_high $PAIR_HIGH 1.8 14.69 5 4 6 bottom
row pbias $PBIAS_ROW 31.5 14.69 2 4 4 bottom 1
row mirror $MIRROR_ROW 1.8 21.8 3 4 34 bottom 1

# rails, tap columns and the n-wells
set YRAIL0 0.3
set YRAIL1 6.6
set YTOP 20.4
set YMIRROR_RAIL 25.8
set XW [expr {[channel_x mirror 33] + $ROW(mirror,l) + 1.8}]
rail psd psc 0.3 [expr {$XR - 0.3}] $YRAIL0
rail psd psc 0.3 [expr {$XR - 0.3}] $YRAIL1
rail psd psc 0.3 28.2 $YTOP
column psd psc 0.6 0.0 [expr {$YTOP + 0.3}]
column psd psc [expr {$XR - 0.6}] 0.0 [expr {$YRAIL1 + 0.3}]
rect nwell 30.0 13.3 50.0 21.0
rail nsd nsc 30.6 49.4 $YTOP
rect nwell 0.0 21.0 $XW [expr {$YMIRROR_RAIL + 0.6}]
rail nsd nsc 0.6 [expr {$XW - 0.6}] $YMIRROR_RAIL

# ---------------------------------------------------------------------------------------
# tail row: D M11 M5 x 4 D D D, then M6 and M7 as A B A over each group of three drain strips,
# less the A strip at each end (14 A, 8 B), then D M10 D. The two fingers at each end of the
# M6/M7 array are dummies on VSS. Gates of the 44 are on SENSE, and so are the B drains, which
# rise into that bus. Strips: 0 pbias', 1 pbias, then VSS and tail in turn up to 6 VSS,
# 7 to 9 VSS, then VSS and drains in turn up to 57 (the end drains 10 and 56 on VSS), 58 VSS,
# 59 stack, 60 stack'.
tie tail 0
bus tail 1 5
tie_span tail 6 10
tie_span tail 55 57
bus tail 11 54
bus tail 58 59

set YTAIL 3.0
set TAIL_STRIPS {3 5}
foreach j {2 4 6 7 8 58} { strip_to tail $j $YRAIL0 }
for {set k 0} {$k < 24} {incr k} {
    set j [expr {10 + 2 * $k}]
    strip_to tail [expr {$j - 1}] $YRAIL0
    if {$k == 0 || $k == 23} {
        strip_to tail $j $YRAIL0
    } elseif {$k % 3 == 1} {
        strip_to_pads tail $j
    } else {
        lappend TAIL_STRIPS $j
    }
}
strip_to tail 57 $YRAIL0
foreach j {59 60} { strip_to_pads tail $j }
foreach j $TAIL_STRIPS { via1 [strip_x tail $j] $YTAIL }
track $YTAIL [strip_x tail 3] [strip_x tail [lindex $TAIL_STRIPS end]]

# ---------------------------------------------------------------------------------------
# input pair, D A B B A D below and D B A A B D above (A is M1 on INP, B is M2 on INN).
# Strips below: mirror' mirror tail GATE tail mirror mirror'; above: GATE' GATE tail mirror
# tail GATE GATE'.
foreach name {pair_low pair_high} {
    tie $name 0
    tie $name 5
}
bus pair_low 2 3
bus pair_high 2 3

set YLOW_GATE 8.2
set YLOW_TAIL 9.9
set YLOW_MIRROR 11.6
via1 [strip_x pair_low 3] $YLOW_GATE
foreach j {2 4} { via1 [strip_x pair_low $j] $YLOW_TAIL }
foreach j {1 5} { via1 [strip_x pair_low $j] $YLOW_MIRROR }

set YHIGH_GATE 15.4
set YHIGH_MIRROR 16.6
set YHIGH_TAIL 18.5
foreach j {1 5} { via1 [strip_x pair_high $j] $YHIGH_GATE }
foreach j {2 4} { via1 [strip_x pair_high $j] $YHIGH_TAIL }
via1 [strip_x pair_high 3] $YHIGH_MIRROR

# INP and INN across the gate channel
# Stubs of the two rows that share an x are offset within the 4 um pad, so that a stub
# reaching the far track never meets one from the other row.
set YINP 13.15
set YINN 13.75
proc gate_stub {name x y} {
    lassign $::ROW($name,pad) y1 y2
    rect metal1 [expr {$x - 0.16}] [expr {min($y1, $y)}] [expr {$x + 0.16}] [expr {max($y2, $y)}]
    via1 $x $y
}
foreach k {1 4} {
    gate_stub pair_low [finger_x pair_low $k] $YINP
    gate_stub pair_high [finger_x pair_high $k] $YINN
}
gate_stub pair_low [expr {[finger_x pair_low 2] - 1.0}] $YINN
gate_stub pair_high [expr {[finger_x pair_high 3] + 1.0}] $YINP
track $YINP 1.2 26.5
track $YINN 1.2 26.5

# ---------------------------------------------------------------------------------------
# clamp row: D, M8 x 16, D. Strips: SENSE' then SENSE and ISENSE in turn, SENSE'.
# Its reference: D M9 D, strips clamp' clamp stack stack'.
tie clamp 0
tie clamp 17
bus clamp 1 16
set YSENSE 9.4
set YISENSE 11.2
for {set j 1} {$j <= 17} {incr j} {
    if {$j % 2 == 1} {
        via1 [strip_x clamp $j] $YSENSE
    } else {
        via1 [strip_x clamp $j] $YISENSE
    }
}
track $YSENSE [strip_x clamp 1] [strip_x clamp 17]
track $YISENSE [strip_x clamp 2] [strip_x clamp 16]

bus reference 0 1
foreach j {0 1} { strip_to_pads reference $j }
tie reference 2

# clamp bus to M9 over the SENSE dummy, on metal2
set XCLAMP_LEFT [finger_x clamp 16]
set XCLAMP_RIGHT [finger_x reference 0]
via1 $XCLAMP_LEFT [pad_y clamp]
via1 $XCLAMP_RIGHT [pad_y reference]
track [pad_y clamp] $XCLAMP_LEFT $XCLAMP_RIGHT

# ---------------------------------------------------------------------------------------
# pfet rows: mirror D, A B B A eight times, D (A is the diode M3, B is M4), every gate on
# the mirror bus. Strips: 0 mirror', then VIN on the even ones and mirror and GATE in turn on
# the odd ones, from mirror at 1 to mirror at 33, and 34 mirror'. The mirror strips drop into
# the bus and GATE leaves on a metal2 track across the channels. Clamp reference D M12 M13 D,
# strips pbias' pbias VIN clamp clamp'.
set YMIRROR_GATE 23.3
bus mirror 0 33
set GATE_STRIPS {}
for {set j 0} {$j <= 34} {incr j} {
    if {$j % 4 == 3} {
        via1 [strip_x mirror $j] $YMIRROR_GATE
        lappend GATE_STRIPS $j
    } elseif {$j % 2 == 0 && $j > 0 && $j < 34} {
        strip_to mirror $j [expr {$YMIRROR_RAIL - 0.3}]
    } else {
        strip_to_pads mirror $j
    }
}

bus pbias 0 2
foreach j {0 1} { strip_to_pads pbias $j }
strip_to pbias 2 [expr {$YTOP - 0.3}]
tie pbias 3

# clamp: M13's drain through its dummy's pad down to the clamp bus
set XCLAMP_STUB [finger_x pbias 3]
rect metal1 [expr {$XCLAMP_STUB - 0.2}] [lindex $ROW(clamp,pad) 0] \
    [expr {$XCLAMP_STUB + 0.2}] [lindex $ROW(pbias,pad) 1]

# ---------------------------------------------------------------------------------------
# tracks and links between the rows

# along the pair rows and the mirror row
set XGATE 5.0
set XTAIL 12.0
set XMIRROR [finger_x mirror 4]
track $YHIGH_GATE $XGATE [strip_x pair_high 5]
track $YHIGH_MIRROR [strip_x pair_high 3] $XMIRROR
track $YHIGH_TAIL [strip_x pair_high 2] [strip_x pair_high 4]
track $YLOW_GATE $XGATE [strip_x pair_low 3]
track $YLOW_TAIL [strip_x pair_low 2] [strip_x pair_low 4]
track $YLOW_MIRROR [strip_x pair_low 1] [strip_x pair_low 5]
track $YMIRROR_GATE $XGATE [strip_x mirror [lindex $GATE_STRIPS end]]

# both pair rows joined to the mirror row, and the tail down to the tail row
via2 $XGATE $YLOW_GATE
via2 $XGATE $YHIGH_GATE
via2 $XGATE $YMIRROR_GATE
m3link $XGATE $YLOW_GATE $YMIRROR_GATE
via2 $XTAIL $YTAIL
via2 $XTAIL $YLOW_TAIL
via2 $XTAIL $YHIGH_TAIL
m3link $XTAIL $YTAIL $YHIGH_TAIL
via2 $XMIRROR $YLOW_MIRROR
via2 $XMIRROR $YHIGH_MIRROR
stack13 $XMIRROR [pad_y mirror]
m3link $XMIRROR $YLOW_MIRROR [pad_y mirror]

# VIN: the pbias sources' rail up to the mirror's rail
set XVIN [strip_x pbias 2]
stack13 $XVIN $YTOP
stack13 $XVIN $YMIRROR_RAIL
m3link $XVIN $YTOP $YMIRROR_RAIL

# SENSE: the tail row's gate bus up to the clamp row's sources
foreach k {21 40} {
    set x [finger_x tail $k]
    stack13 $x [pad_y tail]
    via2 $x $YSENSE
    m3link $x [pad_y tail] $YSENSE
}

# pbias: M11's drain, through its dummy, along the tail row and up to the pfet bus
set YPBIAS 4.5
set XPBIAS [finger_x pbias 0]
via1 [strip_x tail 0] $YPBIAS
track $YPBIAS [strip_x tail 0] $XPBIAS
via2 $XPBIAS $YPBIAS
stack13 $XPBIAS [pad_y pbias]
m3link $XPBIAS $YPBIAS [pad_y pbias]

# stack: M9's source down to M10, both at the right end
set XSTACK [strip_x reference 3]
set YSTACK_LOW 3.5
set YSTACK_HIGH 10.4
stack13 $XSTACK $YSTACK_LOW
stack13 $XSTACK $YSTACK_HIGH
m3link $XSTACK $YSTACK_LOW $YSTACK_HIGH

# ---------------------------------------------------------------------------------------
# labels: the ports, then the inner nets
proc barlabel {name row k} {
    lassign $::ROW($row,pad) y1 y2
    set x [channel_x $row $k]
    netlabel $name metal1 [expr {$x + 0.5}] $y1 [expr {$x + 1.5}] $y2
}
netlabel VIN metal1 2.0 [expr {$YMIRROR_RAIL - 0.3}] 3.0 [expr {$YMIRROR_RAIL + 0.3}]
netlabel VSS metal1 2.0 [expr {$YRAIL0 - 0.3}] 3.0 [expr {$YRAIL0 + 0.3}]
barlabel VBN tail 2
netlabel ISENSE metal2 [expr {[strip_x clamp 2] + 0.5}] [expr {$YISENSE - 0.16}] \
    [expr {[strip_x clamp 2] + 1.5}] [expr {$YISENSE + 0.16}]
netlabel INP metal2 1.2 [expr {$YINP - 0.16}] 2.2 [expr {$YINP + 0.16}]
netlabel INN metal2 1.2 [expr {$YINN - 0.16}] 2.2 [expr {$YINN + 0.16}]
netlabel GATE metal2 [expr {[strip_x mirror 3] + 0.5}] [expr {$YMIRROR_GATE - 0.16}] \
    [expr {[strip_x mirror 3] + 1.5}] [expr {$YMIRROR_GATE + 0.16}]
barlabel SENSE tail 12
netlabel TAIL metal2 [expr {[strip_x tail 3] + 0.5}] [expr {$YTAIL - 0.16}] \
    [expr {[strip_x tail 3] + 1.5}] [expr {$YTAIL + 0.16}]
barlabel mirror mirror 2
barlabel clamp clamp 8
barlabel stack tail 58
barlabel pbias pbias 1
set n 1
foreach port {VIN VSS VBN ISENSE INP INN GATE SENSE TAIL} {
    select clear
    findlabel $port
    port make $n
    incr n
}

select top cell
puts "toula_ota bbox [box values] um"
drc catchup
puts "toula_ota magic drc count: [drc list count total]"
# Magic's empty start-up cell is not part of the layout
catch {cellname delete (UNNAMED)}
writeall force
gds write toula_ota
quit -noprompt
