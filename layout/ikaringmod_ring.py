# ikaringmod ring drawn from the kit's PCells: klayout -zz -r layout/ikaringmod_ring.py

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
for path in (KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")):
    if path not in sys.path:
        sys.path.insert(0, path)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "ikaringmod_ring.gds")

# device sizes, as in ip/ikaringmod_ring.sp: PCell, w, l, fingers
DEVICES = {
    "pr": ("pmos", "1u", "0.13u", 1),
    "pi": ("pmos", "1u", "0.13u", 1),
    "ni": ("nmos", "0.5u", "0.13u", 1),
    "nr": ("nmos", "0.5u", "0.13u", 1),
    "rs": ("rppd", "0.5u", "7u", 1),
    "tn": ("nmos", "0.15u", "0.8u", 1),
    "tp": ("pmos", "4u", "0.13u", 2),
    "rn": ("nmos", "0.3u", "0.13u", 1),
    "rp": ("pmos", "0.3u", "0.13u", 1),
    "latch": ("nmos", "0.15u", "1u", 1),
    "bp": ("pmos", "1u", "0.13u", 1),
    "bn": ("nmos", "0.5u", "0.13u", 1),
}

# room left in each half, after the reset pair, for two more series nMOS
SPARE = 2.5

# horizontal Metal3 tracks of the upper half, by height in um
# Gates reach the tracks between the device row and the centre line, and
# sources and drains the ones above the row. The lower half is the mirror.
IN, RUN, RUNB, VSS_INNER, VDD_INNER, VTN, VTP = 1.0, 1.9, 2.5, 3.1, 3.7, 4.3, 4.9
ROW = 5.6
NODES, OUT, VSS, VDD = 6.4, 7.3, 8.2, 8.8

# crossover returns, outside the two halves
RETURN = 9.7

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "nwell": (31, 0), "psd": (14, 0), "metal3_text": (30, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, key, x, y, trans=pya.DTrans.R0):
    kind, width, length, fingers = DEVICES[key]
    if kind == "rppd":
        params = {"w": width, "l": length}
    else:
        params = {"w": width, "l": length, "ng": str(fingers)}
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))


def tap(cell, kind, x, y):
    if kind == "ptap1":
        params = {"w": "0.5u", "l": "0.5u"}
    else:
        params = {"w": "1u", "l": "1u"}
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def contact(cell, x, y):
    """Via1 on a source, drain or tap strip, with Metal1 widened round it."""
    box(cell, "metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    square(cell, "via1", x, y, 0.19)


def gate(cell, left, right, edge, side):
    """Poly pad off the end of a gate, up to Via1; returns the pad's centre."""
    centre = (left + right) / 2
    pad = edge + side * 0.36
    box(cell, "poly", left, edge, right, pad)
    square(cell, "poly", centre, pad, 0.3)
    square(cell, "cont", centre, pad, 0.16)
    square(cell, "metal1", centre, pad, 0.31)
    square(cell, "via1", centre, pad, 0.19)
    return centre, pad


def stub(cell, x, start, end, via=True):
    """Metal2 from start to a Metal3 track at end, with Via2 there."""
    box(cell, "metal2", x - 0.13, min(start, end) - 0.15, x + 0.13, max(start, end) + 0.15)
    if via:
        square(cell, "via2", x, end, 0.19)


def riser(cell, name, x, start, end):
    box(cell, name, x - 0.15, min(start, end) - 0.15, x + 0.15, max(start, end) + 0.15)


def track(cell, y, left, right):
    box(cell, "metal3", left, y - 0.15, right, y + 0.15)


def up(cell, x, end, y=ROW + 0.2):
    contact(cell, x, y)
    stub(cell, x, y, end)


def gate_below(cell, left, right, end, via=True):
    centre, pad = gate(cell, left, right, ROW, -1)
    stub(cell, centre, pad, end, via)
    return centre


# one half stage, in signal order: the latch of the inputs, the gated
# inverter, the gate resistor, the tuning and reset devices, the output
half = layout.create_cell("ikaringmod_ring_half")
columns = {}

# nwell: tap, run and input pMOS
tap(half, "ntap1", 0.5, ROW)
up(half, 1.0, VDD, ROW + 0.5)
x = 4.7
device(half, "pr", x, ROW)
device(half, "pi", x + 0.51, ROW)
up(half, x + 0.15, VDD)
up(half, x + 1.17, NODES)
gate_below(half, x + 0.34, x + 0.47, RUNB)
gate_below(half, x + 0.85, x + 0.98, IN)
box(half, "nwell", 0.26, ROW - 0.31, x + 1.32 + 0.31, ROW + 1.31)

# run and input nMOS, substrate tap
x = 6.9
device(half, "nr", x, ROW)
device(half, "ni", x + 0.51, ROW)
box(half, "metal1", x + 0.58, ROW, x + 0.74, ROW + 0.65)
up(half, x + 0.15, VSS)
up(half, x + 1.17, NODES)
gate_below(half, x + 0.34, x + 0.47, RUN)
gate_below(half, x + 0.85, x + 0.98, IN)
in_end = x + 0.98 + 0.2
tap(half, "ptap1", 8.7, ROW)
up(half, 8.95, VSS, ROW + 0.25)

# gate resistor, lying along the row
x = 9.2 + 0.6 + SPARE + 0.61
resistor = x
device(half, "rs", x, ROW + 0.5, pya.DTrans.R270)
length = float(DEVICES["rs"][2].rstrip("u"))
up(half, x - 0.28, NODES, ROW + 0.25)
up(half, x + length + 0.28, NODES, ROW + 0.25)
JOINS = x + 0.3

# nwell: tuning pMOS, reset pMOS, tap
x = resistor + length + 1.29
tuning = x
device(half, "tp", x, ROW)
up(half, x + 0.15, NODES)
up(half, x + 0.66, OUT)
up(half, x + 1.17, NODES)
gate_below(half, x + 0.34, x + 0.47, VTP)
gate_below(half, x + 0.85, x + 0.98, VTP)
x += 1.9
device(half, "rp", x, ROW)
up(half, x + 0.15, VDD)
up(half, x + 0.66, OUT)
columns["rsp"] = gate_below(half, x + 0.34, x + 0.47, RUN, via=False)
box(half, "psd", tuning - 0.18, ROW - 0.3, x + 0.99, ROW + 2.3)
x += 1.4
tap(half, "ntap1", x, ROW)
up(half, x + 0.5, VDD, ROW + 0.5)
box(half, "nwell", tuning - 0.31, ROW - 0.31, x + 1.24, ROW + 2.31)

# tuning nMOS, reset nMOS, substrate tap
x += 1.9
device(half, "tn", x, ROW)
up(half, x + 0.15, NODES)
up(half, x + 1.39, OUT)
gate_below(half, x + 0.37, x + 1.17, VTN)
gate_end = x + 0.3
x += 2.1
device(half, "rn", x, ROW)
up(half, x + 0.15, VSS)
up(half, x + 0.66, OUT)
columns["rsn"] = gate_below(half, x + 0.34, x + 0.47, RUNB, via=False)
x += 1.4
tap(half, "ptap1", x, ROW)
up(half, x + 0.25, VSS, ROW + 0.25)

# this half's output down to the next stage's input track
JOG = round(x + 1.1, 2)
PITCH = round(JOG + 0.6, 2)
stub(half, JOG, OUT, IN)
square(half, "via2", JOG, OUT, 0.19)

# tracks
# The resistor's two ends share one track, on either side of the joins.
track(half, IN, 0, in_end)
track(half, IN, JOG - 0.15, PITCH)
for y in (RUN, RUNB, VSS_INNER, VDD_INNER, VTN, VTP, VSS, VDD):
    track(half, y, 0, PITCH)
track(half, NODES, 4.7 + 1.17 - 0.15, resistor - 0.13)
track(half, NODES, resistor + length + 0.13, gate_end)
track(half, OUT, tuning + 0.51, JOG + 0.15)

# latch device, placed twice in each stage, turned half a turn
# Each stage's cell holds the latch of its inputs, which is the latch of the
# stage before; the first stage's holds the last stage's, across the crossover.
latch = layout.create_cell("ikaringmod_ring_latch")
device(latch, "latch", 0, 0.25)
up(latch, 0.15, VSS_INNER, 0.4)
up(latch, 1.59, IN, 0.4)
centre, pad = gate(latch, 0.37, 1.37, 0.25, -1)
stub(latch, centre, pad, -IN)

# one stage: two mirrored halves, the latch on the centre line, and the
# tracks of the two halves joined over the resistors
stage = layout.create_cell("ikaringmod_ring_stage")
stage.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.R0))
stage.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.M0))
stage.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DVector(0.3, 0))))
stage.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(0.3 + 3.94, 0))))
for index, y in enumerate((VTN, VTP, RUN, RUNB, VDD_INNER, VSS_INNER)):
    x = JOINS + 0.5 * index
    stub(stage, x, -y, y)
    square(stage, "via2", x, -y, 0.19)
for index, (inner, outer) in enumerate(((VDD_INNER, VDD), (VSS_INNER, VSS))):
    x = JOINS + 3.0 + 0.5 * index
    for sign in (1, -1):
        stub(stage, x, sign * inner, sign * outer)
        square(stage, "via2", x, sign * inner, 0.19)

# the ring: four stages in one orientation
ring = layout.create_cell("ikaringmod_ring")
STAGES = 4
for index in range(STAGES):
    ring.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(pya.DVector(index * PITCH, 0))))

# reset pairs: stage 2 starts low on side a, the others high
for index in range(STAGES):
    offset = index * PITCH
    if index == 2:
        picks = {"rsn": (RUNB, -VSS_INNER), "rsp": (VDD_INNER, -RUN)}
    else:
        picks = {"rsn": (VSS_INNER, -RUNB), "rsp": (RUN, -VDD_INNER)}
    for name, heights in picks.items():
        for y in heights:
            square(ring, "via2", offset + columns[name], y, 0.19)

# crossover from the last stage back to the first, equal for both phases
# Each phase leaves on its own side, returns along the outside of its half
# and arrives on the other side, with mirrored jogs at the two ends. The
# returns carry opposite phases, so they are kept apart: 0.5 um between
# them along the centre line coupled 13 fF.
END = STAGES * PITCH
NEAR, FAR = 0.6, 1.2


def crossover(leave, out_jog, in_jog):
    back = leave * RETURN
    track(ring, leave * IN, END, END + out_jog + 0.15)
    riser(ring, "metal3", END + out_jog, leave * IN, back)
    track(ring, back, -in_jog - 0.15, END + out_jog + 0.15)
    square(ring, "via3", -in_jog, back, 0.19)
    riser(ring, "metal4", -in_jog, back, -leave * IN)
    square(ring, "via3", -in_jog, -leave * IN, 0.19)
    track(ring, -leave * IN, -in_jog - 0.15, 0)


crossover(1, FAR, NEAR)
crossover(-1, NEAR, FAR)

# run buffer, left of the first stage
for y in (RUN, RUNB, VDD, VSS):
    track(ring, y, -9.6, 0)
tap(ring, "ptap1", -9.2, ROW)
up(ring, -8.95, VSS, ROW + 0.25)
device(ring, "bn", -8.0, ROW)
up(ring, -7.85, VSS)
up(ring, -7.34, NODES)
gate_below(ring, -7.66, -7.53, RUN)
tap(ring, "ntap1", -6.6, ROW)
up(ring, -6.1, VDD, ROW + 0.5)
device(ring, "bp", -5.0, ROW)
up(ring, -4.85, VDD)
up(ring, -4.34, NODES)
gate_below(ring, -4.66, -4.53, RUN)
box(ring, "nwell", -6.84, ROW - 0.31, -3.88, ROW + 1.31)
track(ring, NODES, -7.49, -2.35)
stub(ring, -2.5, NODES, RUNB)
square(ring, "via2", -2.5, NODES, 0.19)

# ports, on Metal3 in the top cell
PHASES = {0: (0, 1), 4: (0, -1), 5: (1, 1), 1: (1, -1), 2: (2, 1), 6: (2, -1), 7: (3, 1), 3: (3, -1)}
labels = {"vdd": (1.0, VDD), "vss": (1.0, VSS), "vtn": (1.0, VTN), "vtp": (1.0, VTP), "run": (1.0, RUN)}
for phase, (index, side) in PHASES.items():
    labels[f"phi{phase}"] = (index * PITCH + JOG - 0.5, side * OUT)
for name, (x, y) in labels.items():
    ring.shapes(layer["metal3_text"]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {END:.2f} um of stages, pitch {PITCH:.2f} um")
