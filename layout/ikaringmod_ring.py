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
    "pr": ("pmos", "2.4u", "0.13u", 1),
    "pi": ("pmos", "2.4u", "0.13u", 1),
    "ni": ("nmos", "1.2u", "0.13u", 1),
    "nr": ("nmos", "1.2u", "0.13u", 1),
    "rs": ("rppd", "1.2u", "7u", 1),
    "tn": ("nmos", "0.36u", "0.8u", 1),
    "tp": ("pmos", "9.6u", "0.13u", 4),
    "rn": ("nmos", "0.3u", "0.13u", 1),
    "rp": ("pmos", "0.3u", "0.13u", 1),
    "latch": ("nmos", "0.36u", "1u", 1),
    "bp": ("pmos", "2u", "0.13u", 1),
    "bn": ("nmos", "1u", "0.13u", 1),
}

# half stage floorplan, um from the stage's centre line
# Columns from the left: input pair, gate rppd, tuning pMOS over tuning
# nMOS, reset pMOS over reset nMOS. The nMOS row lies next to the centre
# line, the pMOS row with its well taps outside it.
INPUT, RESISTOR, TUNING, RESET = 0.5, 2.7, 4.7, 7.44
NROW, PROW, TAPROW = 1.6, 4.1, 7.6
RESISTOR_BOTTOM = 0.9
PITCH = 9.7

# Metal3 tracks of the upper half, by height
IN, VSS, VTN, RUN, RUNB, OUT, VTP, VDD = 1.0, 1.75, 2.32, 3.16, 3.74, 6.85, 7.45, 8.1
FULL_PITCH = (VSS, VTN, RUN, RUNB, VDD, VTP)

# phase hops
# Each stage's output rises on Metal4 at OUTPUT_RISER, runs on Metal5 and
# comes down at INPUT_RISER of the stage it feeds, a pitch and STAGGER to
# the left of the output riser of the same stage.
OUTPUT_RISER = 9.5
STAGGER = 1.2
INPUT_RISER = OUTPUT_RISER - PITCH - STAGGER

# Metal5 heights of the hops
# Every hop lies between the input and output tracks, so its two risers add
# up to the same length wherever it runs. The crossover arrives on the
# lowest, to keep its jogs across the centre line short, and the order
# evens out how much of each hop runs beside another.
ARRIVE, LAST, LEAVE, FIRST, MIDDLE = 1.55, 2.7, 3.9, 5.1, 6.3
HOP_HEIGHTS = {"first": FIRST, "middle": MIDDLE, "last": LAST}
JOGS = (12.0, 14.0)

# latch, centred on the line under the input tracks
LATCH = -1.3

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0), "psd": (14, 0), "metal3_text": (30, 25),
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


def landing(cell, name, x, y, across=False):
    """Metal pad under a via, long enough for the minimum area."""
    if across:
        box(cell, name, x - 0.28, y - 0.13, x + 0.28, y + 0.13)
    else:
        box(cell, name, x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def contact(cell, x, y):
    """Via1 on a source, drain or tap strip, with Metal1 widened round it."""
    box(cell, "metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    square(cell, "via1", x, y, 0.19)


def stack(cell, x, y, across=False):
    """Metal1 up to a Metal3 track at one point."""
    contact(cell, x, y)
    landing(cell, "metal2", x, y, across)
    square(cell, "via2", x, y, 0.19)


def gate(cell, left, right, edge, side, centre=None):
    """Poly pad off the end of a gate, up to Via1; returns the pad's centre."""
    if centre is None:
        centre = (left + right) / 2
    pad = edge + side * 0.36
    box(cell, "poly", max(left, centre - 0.15), edge, min(right, centre + 0.15), pad)
    square(cell, "poly", centre, pad, 0.3)
    square(cell, "cont", centre, pad, 0.16)
    square(cell, "metal1", centre, pad, 0.31)
    square(cell, "via1", centre, pad, 0.19)
    return centre, pad


def stub(cell, x, start, end, via=True):
    """Metal2 from start to a Metal3 track at end, with Via2 there."""
    low, high = min(start, end) - 0.15, max(start, end) + 0.15
    if high - low < 0.56:
        middle = (low + high) / 2
        low, high = middle - 0.28, middle + 0.28
    box(cell, "metal2", x - 0.13, low, x + 0.13, high)
    if via:
        square(cell, "via2", x, end, 0.19)


def track(cell, y, left, right, name="metal3"):
    box(cell, name, left, y - 0.15, right, y + 0.15)


def riser(cell, x, start, end, name="metal4"):
    box(cell, name, x - 0.15, min(start, end) - 0.15, x + 0.15, max(start, end) + 0.15)


# one half stage
half = layout.create_cell("ikaringmod_ring_half")

# input pair: vdd, run pMOS, input pMOS, x node; the nMOS below it the same
x = INPUT
device(half, "pr", x, PROW)
device(half, "pi", x + 0.51, PROW)
device(half, "nr", x, NROW)
device(half, "ni", x + 0.51, NROW)
stack(half, x + 0.15, VSS)
gate(half, x + 0.34, x + 0.47, NROW + 1.2, 1)
stack(half, x + 0.405, RUN, across=True)
gate(half, x + 0.34, x + 0.47, PROW, -1)
stack(half, x + 0.405, RUNB, across=True)

# one poly line drives both input gates, contacted below the nMOS
box(half, "poly", x + 0.85, NROW + 1.2, x + 0.98, PROW)
centre, pad = gate(half, x + 0.85, x + 0.98, NROW, -1)
stub(half, centre, pad, IN)
input_end = centre + 0.15

# x node up the drain strips and over to the rppd's upper head
box(half, "metal1", x + 1.09, NROW, x + 1.25, RESISTOR_BOTTOM + 7.43)
box(half, "metal1", x + 1.09, RESISTOR_BOTTOM + 7.13, RESISTOR + 0.1, RESISTOR_BOTTOM + 7.43)

# well tap, joined to the run pMOS source
tap(half, "ntap1", x - 0.1, TAPROW)
box(half, "metal1", x + 0.07, PROW + 2.4, x + 0.23, TAPROW + 0.1)
stack(half, x + 0.4, VDD)
box(half, "nwell", x - 0.31, PROW - 0.31, x + 1.63, TAPROW)

# gate rppd, standing between the input pair and the tuning gate
device(half, "rs", RESISTOR, RESISTOR_BOTTOM)

# tuning pMOS: sources (gate node) on the outer and middle strips, drains (out) between
x = TUNING
device(half, "tp", x, PROW)
for strip in (0.07, 1.09, 2.11):
    box(half, "metal1", x + strip, PROW - 0.48, x + strip + 0.16, PROW)
box(half, "metal1", x + 0.07, PROW - 0.48, x + 2.27, PROW - 0.18)
box(half, "poly", x + 0.34, PROW + 2.58, x + 2.15, PROW + 2.9)
for name, size in (("cont", 0.16), ("metal1", 0.31), ("via1", 0.19)):
    square(half, name, x + 2.0, PROW + 2.75, size)
stub(half, x + 2.0, PROW + 2.75, VTP)

# tuning nMOS under it, its source strip in line with the pMOS's first
device(half, "tn", x, NROW)
gate(half, x + 0.34, x + 1.14, NROW + 0.36, 1, centre=x + 0.74)
stack(half, x + 0.74, VTN)

# gate node: rppd's lower head to the tuning nMOS source and on up to the pMOS sources
box(half, "metal1", RESISTOR + 0.02, RESISTOR_BOTTOM - 0.43, x + 0.23, RESISTOR_BOTTOM - 0.13)
box(half, "metal1", x + 0.07, RESISTOR_BOTTOM - 0.43, x + 0.23, PROW - 0.18)

# out: the pMOS drains, a Metal2 spine from the nMOS drain up to the output track
for strip in (0.66, 1.68):
    contact(half, x + strip, 5.3)
box(half, "metal2", x + 0.515, 5.17, x + 2.745, 5.43)
contact(half, x + 1.33, NROW + 0.18)
stub(half, x + 1.33, NROW + 0.18, OUT)
spine = x + 1.33

# reset pMOS beside the tuning pMOS, drain to the out bar, source to the well tap
x = RESET
device(half, "rp", x, 5.15)
box(half, "metal1", TUNING + 2.455, 5.15, x + 0.23, 5.45)
contact(half, TUNING + 2.6, 5.3)
box(half, "metal1", x + 0.58, 5.45, x + 0.74, TAPROW + 0.1)
columns = {"rsp": gate(half, x + 0.34, x + 0.47, 5.15, -1)[0]}
stub(half, columns["rsp"], RUN, VDD, via=False)
# The kit's ntap draws nBuLay, and the DRC deck adds more under the wide
# tuning well, so the tap sits 1.5 um above that and 1.5 um from the next
# stage's tap, left over the reset pMOS.
tap(half, "ntap1", x - 0.32, TAPROW)
box(half, "metal1", x + 0.46, TAPROW + 0.03, x + 0.74, TAPROW + 0.35)
stack(half, x - 0.07, VDD)
box(half, "psd", TUNING - 0.18, PROW - 0.3, x + 0.99, PROW + 2.7)
box(half, "nwell", TUNING - 0.31, PROW - 0.31, x + 1.12, PROW + 2.71)
box(half, "nwell", x - 0.56, PROW + 2.71, x + 0.92, TAPROW)

# reset nMOS, drain joined to the tuning nMOS drain, source to vss
x = RESET + 0.6
device(half, "rn", x, NROW)
box(half, "metal1", TUNING + 1.25, NROW, x + 0.23, NROW + 0.3)
columns["rsn"] = gate(half, x + 0.34, x + 0.47, NROW + 0.3, 1)[0]
stub(half, columns["rsn"], VSS, RUNB, via=False)
box(half, "metal1", x + 0.62, NROW, x + 1.145, NROW + 0.3)
stack(half, x + 1.0, VSS)

# substrate tap on the centre line, shared with the mirrored half
tap(half, "ptap1", 6.45, 0.2)
box(half, "metal1", 6.62, 0, 6.78, 0.45)
contact(half, 6.7, 0)
landing(half, "metal2", 6.7, 0, across=True)
square(half, "via2", 6.7, 0, 0.19)

# tracks
track(half, IN, INPUT_RISER - 0.15, input_end)
track(half, OUT, spine - 0.15, OUTPUT_RISER + 0.15)
for y in FULL_PITCH:
    track(half, y, 0, PITCH)

# latch device, placed twice on the centre line, turned half a turn
# Each stage's cell holds the latch of its inputs, which is the latch of the
# stage before; the first stage's holds the last stage's, across the crossover.
latch = layout.create_cell("ikaringmod_ring_latch")
device(latch, "latch", 0, 0.15)
box(latch, "metal1", 0.07, 0, 0.23, 0.51)
contact(latch, 0.15, 0)
landing(latch, "metal2", 0.15, 0)
square(latch, "via2", 0.15, 0, 0.19)
contact(latch, 1.53, 0.33)
stub(latch, 1.53, 0.33, IN)
centre, pad = gate(latch, 0.34, 1.34, 0.15, -1, centre=0.84)
stub(latch, centre, pad, -IN)

# one stage: two mirrored halves and the latch pair on the centre line
stage = layout.create_cell("ikaringmod_ring_stage")
stage.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.R0))
stage.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.M0))
stage.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DVector(LATCH, 0))))
stage.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(LATCH + 2.86, 0))))
track(stage, 0, 0, PITCH)

# the ring: stage k at position 3 - k, all in one orientation
ring = layout.create_cell("ikaringmod_ring")
STAGES = 4
for index in range(STAGES):
    position = STAGES - 1 - index
    ring.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(pya.DVector(position * PITCH, 0))))

# reset pairs: stage 2 starts low on side a, the others high
for index in range(STAGES):
    offset = (STAGES - 1 - index) * PITCH
    if index == 2:
        picks = {"rsn": (RUNB, -VSS), "rsp": (VDD, -RUN)}
    else:
        picks = {"rsn": (VSS, -RUNB), "rsp": (RUN, -VDD)}
    for name, heights in picks.items():
        for y in heights:
            square(ring, "via2", offset + columns[name], y, 0.19)


def hop(leave, arrive, height, start, end):
    """Output riser at start, a Metal5 run at height, input riser at end; sides are +1 (a) or -1 (b)."""
    square(ring, "via3", start, leave * OUT, 0.19)
    riser(ring, start, leave * OUT, leave * height)
    square(ring, "via4", start, leave * height, 0.19)
    track(ring, leave * height, min(start, end) - 0.15, max(start, end) + 0.15, "metal5")
    square(ring, "via4", end, arrive * height, 0.19)
    riser(ring, end, arrive * height, arrive * IN)
    square(ring, "via3", end, arrive * IN, 0.19)


# stage to stage: two pitches back and a stagger
for index, name in enumerate(("first", "middle", "last")):
    output = (STAGES - 1 - index) * PITCH + OUTPUT_RISER
    arrival = (STAGES - 2 - index) * PITCH + INPUT_RISER
    for side in (1, -1):
        hop(side, side, HOP_HEIGHTS[name], output, arrival)

# crossover from the last stage (position 0) to the first (position 3)
# Each phase leaves on its own side at LEAVE, crosses the centre line on
# Metal4 and arrives on the other side at ARRIVE. The two jogs are JOGS
# apart, so the crossover phases differ only in where they change side.
start, end = OUTPUT_RISER, (STAGES - 1) * PITCH + INPUT_RISER
for side, jog in zip((1, -1), JOGS):
    square(ring, "via3", start, side * OUT, 0.19)
    riser(ring, start, side * OUT, side * LEAVE)
    square(ring, "via4", start, side * LEAVE, 0.19)
    track(ring, side * LEAVE, start - 0.15, jog + 0.15, "metal5")
    square(ring, "via4", jog, side * LEAVE, 0.19)
    riser(ring, jog, side * LEAVE, -side * ARRIVE)
    square(ring, "via4", jog, -side * ARRIVE, 0.19)
    track(ring, -side * ARRIVE, jog - 0.15, end + 0.15, "metal5")
    square(ring, "via4", end, -side * ARRIVE, 0.19)
    riser(ring, end, -side * ARRIVE, -side * IN)
    square(ring, "via3", end, -side * IN, 0.19)

# left end: the tracks of both halves joined on Metal4, and the run buffer
LEFT = INPUT_RISER - 8.2
for y in FULL_PITCH:
    for side in (1, -1):
        track(ring, side * y, LEFT, 0)
track(ring, 0, LEFT, 0)
JOINS = {"vss": VSS, "vtn": VTN, "run": RUN, "runb": RUNB, "vdd": VDD, "vtp": VTP}
for index, (name, y) in enumerate(JOINS.items()):
    x = INPUT_RISER - 0.7 - 0.6 * index
    riser(ring, x, -y, y)
    for height in (y, -y) + ((0,) if name == "vss" else ()):
        square(ring, "via3", x, height, 0.19)

# run buffer: inverter from run to runb, upper half
x = INPUT_RISER - 5.8
device(ring, "bn", x, NROW)
device(ring, "bp", x, PROW)
box(ring, "poly", x + 0.34, NROW + 1.0, x + 0.47, PROW)
square(ring, "poly", x + 0.2, RUN, 0.3)
box(ring, "poly", x + 0.2, RUN - 0.15, x + 0.47, RUN + 0.15)
square(ring, "cont", x + 0.2, RUN, 0.16)
square(ring, "metal1", x + 0.2, RUN, 0.31)
square(ring, "via1", x + 0.2, RUN, 0.19)
landing(ring, "metal2", x + 0.2, RUN, across=True)
square(ring, "via2", x + 0.2, RUN, 0.19)
box(ring, "metal1", x + 0.58, NROW, x + 0.74, PROW + 2.0)
stack(ring, x + 0.66, RUNB, across=True)
stack(ring, x + 0.15, VSS)
tap(ring, "ptap1", x - 1.0, NROW)
box(ring, "metal1", x - 0.83, NROW + 0.15, x + 0.15, NROW + 0.35)
box(ring, "metal1", x + 0.07, PROW + 2.0, x + 0.23, TAPROW + 0.1)
tap(ring, "ntap1", x - 0.3, TAPROW)
stack(ring, x + 0.2, VDD)
box(ring, "nwell", x - 0.54, PROW - 0.31, x + 1.12, TAPROW)

# ports, on Metal3 in the top cell
PHASES = {0: (0, 1), 4: (0, -1), 5: (1, 1), 1: (1, -1), 2: (2, 1), 6: (2, -1), 7: (3, 1), 3: (3, -1)}
labels = {"vdd": (LEFT + 0.3, VDD), "vss": (LEFT + 0.3, VSS), "vtn": (LEFT + 0.3, VTN),
          "vtp": (LEFT + 0.3, VTP), "run": (LEFT + 0.3, RUN)}
for phase, (index, side) in PHASES.items():
    labels[f"phi{phase}"] = ((STAGES - 1 - index) * PITCH + OUTPUT_RISER - 0.5, side * OUT)
for name, (x, y) in labels.items():
    ring.shapes(layer["metal3_text"]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = ring.dbbox()
print(f"{OUTPUT}: {size.width():.2f} by {size.height():.2f} um, pitch {PITCH:.2f} um")
