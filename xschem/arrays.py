"""Writes the array cells toula_pass, toula_miller, toula_cout and toula_divider beside this script."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent

HEADER = [
    "v {xschem version=3.4.5 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
    "T {typed out by arrays.py; edit the script, not this file} -200 -140 0 0 0.3 0.3 {}",
]

# trim unit: res_xhigh_po_2p85, 7 um long, about 5k and a 5 mV step at VOUT
TRIM_UNIT_LENGTH = 7
CENTRING_LENGTH = 9.2

FET_AREAS = """mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=%s
spiceprefix=X"""

PFET = "L=0.2\nW=128\nnf=16\n" + FET_AREAS % "pfet_01v8" + "\n"


# schematic lines
def component(symbol, x, y, properties, mirror=0):
    return "C {%s} %d %d 0 %d {%s}" % (symbol, x, y, mirror, properties)


def label(name, x, y, net, mirror=1):
    return component("devices/lab_pin.sym", x, y, "name=%s lab=%s" % (name, net), mirror)


def text(words, x, y):
    return "T {%s} %d %d 0 0 0.2 0.2 {}" % (words, x, y)


def ports(*nets):
    return [
        component("devices/iopin.sym", -200, -60 + 40 * index, "name=p%d lab=%s" % (index + 1, net))
        for index, net in enumerate(nets)
    ]


def write(cell, lines):
    (FOLDER / (cell + ".sch")).write_text("\n".join(HEADER + lines) + "\n")


# unit cells
def capacitor(unit, x, y, length, top, bottom, note):
    name = "C%d" % unit
    properties = "name=%s model=cap_mim_m3_1 W=30 L=%g MF=1 spiceprefix=X" % (name, length)
    return [
        component("sky130_fd_pr/cap_mim_m3_1.sym", x, y, properties),
        label("l%st" % name, x, y - 30, top),
        label("l%sb" % name, x, y + 30, bottom),
        text(note, x - 20, y + 60),
    ]


def resistor(unit, x, y, plus, minus, note):
    name = "R%d" % unit
    properties = "name=%s L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1" % name
    return [
        component("sky130_fd_pr/res_xhigh_po_0p69.sym", x, y, properties),
        label("l%sp" % name, x, y - 30, plus),
        label("l%sm" % name, x, y + 30, minus),
        label("l%sb" % name, x - 20, y, "VSS", mirror=0),
        text(note, x + 60, y - 10),
    ]


def segment(unit, x, y, plus, minus, note, length=None):
    name = "R%d" % unit
    properties = "name=%s L=%g model=res_xhigh_po_2p85 spiceprefix=X mult=1" % (name, length or TRIM_UNIT_LENGTH)
    return [
        component("sky130_fd_pr/res_xhigh_po_2p85.sym", x, y, properties),
        label("l%sp" % name, x, y - 30, plus),
        label("l%sm" % name, x, y + 30, minus),
        label("l%sb" % name, x - 20, y, "VSS", mirror=0),
        text(note, x + 60, y - 10),
    ]


def fet(symbol, model, name, x, y, drain, source, gate, body, width, fingers, note):
    properties = "name=%s\nL=0.15\nW=%g\nnf=%d\n%s" % (name, width, fingers, FET_AREAS % model)
    return [
        component("sky130_fd_pr/%s.sym" % symbol, x, y, properties),
        label("l%sg" % name, x - 20, y, gate, mirror=0),
        # the pfet symbol has its source on top
        label("l%sd" % name, x + 20, y + (30 if symbol.startswith("pfet") else -30), drain),
        label("l%ss" % name, x + 20, y + (-30 if symbol.startswith("pfet") else 30), source),
        label("l%sb" % name, x + 20, y, body),
        text(note, x - 40, y + 60),
    ]


def switch(name, x, y, drain, source, gate, note):
    return fet("nfet_01v8", "nfet_01v8", name, x, y, drain, source, gate, "VSS", 8, 2, note)


# An nfet in the upper string would need a gate above VOUT, so the stand-in is a pfet at the
# VOUT end with its gate on VSS, four times wider for about the same on-resistance.
def dummy_switch(name, x, y, source, drain, note):
    return fet("pfet_01v8", "pfet_01v8", name, x, y, drain, source, "VSS", source, 32, 4, note)


# pass device
lines = ports("VIN", "GATE", "VOUT", "ISENSE")
for unit in range(1, 9):
    name = "M%d" % unit
    x = 360 * (unit - 1)
    replica = unit == 8
    lines += [
        component("sky130_fd_pr/pfet_01v8.sym", x, 0, "name=%s\n%s" % (name, PFET)),
        label("l%sg" % name, x - 20, 0, "GATE", mirror=0),
        label("l%ss" % name, x + 20, -30, "VIN"),
        label("l%sb" % name, x + 20, 0, "VIN"),
        label("l%sd" % name, x + 20, 30, "ISENSE" if replica else "VOUT"),
        text("replica, one unit in eight" if replica else "2 mA / 7 at VSG 1.08 V, ss_cold", x - 40, 60),
    ]
lines.append(text("L 0.2: 75 nA at VSG 0.15 V at ff_hot, where L 0.18 lets 0.52 uA through", 0, 110))
write("toula_pass", lines)

# Miller capacitor
lines = ports("GATE", "VOUT")
for unit in range(1, 8):
    lines += capacitor(unit, 240 * (unit - 1), 0, 26.5, "GATE", "VOUT", "1.6 pF, seventh of Cc")
lines.append(text("Bottom plate on VOUT keeps its substrate load off GATE", 0, 110))
write("toula_miller", lines)

# output capacitor
lines = ports("VOUT", "VSS")
for unit in range(1, 29):
    row, column = divmod(unit - 1, 7)
    lines += capacitor(unit, 260 * column, 160 * row, 30, "VOUT", "VSS", "largest MIM, 1.82 pF")
lines.append(text("28 units of 30 x 30 um, the kit's largest MIM: 50.9 pF", 0, 620))
write("toula_cout", lines)

# feedback divider with the output trim
# xschem netlists in file order, so each row writes an upper unit then a lower one: R1 R5 R2 R6 ...
upper = ["top", "upper1", "upper2", "upper3", "upper4"]
lower = ["FB", "lower1", "lower2", "lower3", "foot"]
lines = ports("VOUT", "FB", "VSS", "TRIM0", "TRIM1", "TRIM2")
for row in range(4):
    y = 100 * row
    lines += resistor(row + 1, 0, y, upper[row], upper[row + 1], "150k unit, 0.69 um wide for matching")
    lines += resistor(row + 5, 500, y, lower[row], lower[row + 1], "same unit, interleaved with upper string")
for unit in (1, 2):
    lines += capacitor(unit, 1000 + 240 * (unit - 1), 0, 33, "FB", "VOUT", "half of Cff, 2 pF")
lines.append(text("Cff top plate on FB, bottom plate (metal3) on VOUT", 1000, 110))

# trim segments at the foot of the lower string: four, two and one unit, each shorted by a switch
segments = [("foot", "tap2", 4, "TRIM2"), ("tap2", "tap1", 2, "TRIM1"), ("tap1", "VSS", 1, "TRIM0")]
unit = 9
for index, (top, bottom, count, bit) in enumerate(segments):
    x = 500 + 360 * index
    nodes = [top] + ["%s_%d" % (bit.lower(), step) for step in range(1, count)] + [bottom]
    for step in range(count):
        lines += segment(unit, x, 500 + 100 * step, nodes[step], nodes[step + 1],
                         "5k trim unit, xhigh_po like the strings" if step == 0 else "trim unit")
        unit += 1
    lines += switch("MS%d" % count, x + 180, 500, top, bottom, bit, "shorts %d unit%s, 0.23k at ss_hot, gate at 1.2 V"
                    % (count, "s" if count > 1 else ""))

# upper string, always in: three trim units for the 15k that code 4 leaves below,
# and one piece that puts code 4 on 1.2 V at the trim load at tt
chain = ["upper4", "keep1", "keep2", "keep3"]
for step in range(3):
    lines += segment(unit, 0, 500 + 100 * step, chain[step], chain[step + 1], "always in, matches code 4's three units")
    unit += 1
lines += segment(unit, 0, 800, "keep3", "FB", "centring piece, code 4 on 1.2 V at 150 uA at tt",
                 length=CENTRING_LENGTH)
lines += dummy_switch("MD", -360, 500, "VOUT", "top", "stands in for the code 4 switch")
write("toula_divider", lines)
