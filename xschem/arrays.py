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

PFET = """L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
"""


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

# feedback divider
# xschem netlists in file order, so each row writes an upper unit then a lower one: R1 R5 R2 R6 ...
upper = ["VOUT", "upper1", "upper2", "upper3", "FB"]
lower = ["FB", "lower1", "lower2", "lower3", "VSS"]
lines = ports("VOUT", "FB", "VSS")
for row in range(4):
    y = 100 * row
    lines += resistor(row + 1, 0, y, upper[row], upper[row + 1], "150k unit, 0.69 um wide for matching")
    lines += resistor(row + 5, 500, y, lower[row], lower[row + 1], "same unit, interleaved with upper string")
for unit in (1, 2):
    lines += capacitor(unit, 1000 + 240 * (unit - 1), 0, 33, "FB", "VOUT", "half of Cff, 2 pF")
lines.append(text("Cff top plate on FB, bottom plate (metal3) on VOUT", 1000, 110))
write("toula_divider", lines)
