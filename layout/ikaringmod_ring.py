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
    "pr": ("pmos", "1.6u", "0.13u", 1),
    "pi": ("pmos", "1.6u", "0.13u", 1),
    "ni": ("nmos", "0.8u", "0.13u", 1),
    "nr": ("nmos", "0.8u", "0.13u", 1),
    "rs": ("rppd", "0.8u", "7u", 1),
    "tn": ("nmos", "0.24u", "0.8u", 1),
    "tp": ("pmos", "6.4u", "0.13u", 4),
    "rn": ("nmos", "0.3u", "0.13u", 1),
    "rp": ("pmos", "0.3u", "0.13u", 1),
    "latch": ("nmos", "0.24u", "1u", 1),
    "bp": ("pmos", "2u", "0.13u", 1),
    "bn": ("nmos", "1u", "0.13u", 1),
}

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0), "psd": (14, 0), "metal3_text": (30, 25),
}

# spacings, um
REACH = 0.36        # gate pad centre beyond the channel
POLY_SPACE = 0.18
METAL1_SPACE = 0.18
NBL_SPACE = 1.5     # between the ntaps' nBuLay

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def device_cell(key):
    kind, width, length, fingers = DEVICES[key]
    params = {"w": width, "l": length}
    if kind != "rppd":
        params["ng"] = str(fingers)
    return pcell(kind, params)


def tap_cell(kind):
    size = "0.5u" if kind == "ptap1" else "1u"
    return pcell(kind, {"w": size, "l": size})


# device geometry, read from the PCells

def shapes(cell, name):
    found = []
    walk = cell.begin_shapes_rec(layer[name])
    while not walk.at_end():
        found.append(walk.shape().dbbox().transformed(walk.dtrans()))
        walk.next()
    return found


def extent(key, name):
    boxes = shapes(device_cell(key), name)
    total = boxes[0]
    for item in boxes[1:]:
        total = total + item
    return total


def strips(key):
    """Centres of the source and drain strips, from the left."""
    return sorted({round(item.center().x, 3) for item in shapes(device_cell(key), "metal1")})


def gates(key):
    """Left and right edges of the gate fingers."""
    return sorted({(round(item.left, 3), round(item.right, 3)) for item in shapes(device_cell(key), "poly")})


def height(key):
    return extent(key, "activ").height()


def channel(key):
    """Bottom and top of the gate's channel; a narrow device keeps 0.3 um at its contacts."""
    kind, width, length, fingers = DEVICES[key]
    finger = float(width.rstrip("u")) / fingers
    middle = extent(key, "activ").center().y
    return middle - finger / 2, middle + finger / 2


def centre(key, finger=0):
    left, right = gates(key)[finger]
    return (left + right) / 2


FINGER = strips("pr")[1] - strips("pr")[0]
STRIP = shapes(device_cell("pr"), "metal1")[0].width() / 2

# half stage floorplan, um from the stage's centre line
# Columns from the left: input pair, gate rppd, tuning pMOS over tuning
# nMOS, reset pMOS over reset nMOS. The nMOS row lies next to the centre
# line, the pMOS row with its well taps outside it.
INPUT = 0.5
RESISTOR = INPUT + FINGER + extent("pi", "nwell").right + 0.57
TUNING = RESISTOR + extent("rs", "poly").right + 0.8
RESET = TUNING + extent("tp", "activ").right + 0.4
INPUT_TAP, RESET_TAP = INPUT - 0.1, RESET - 0.32
NBL = tap_cell("ntap1").dbbox()
# The kit's ntap draws nBuLay, so the reset column's tap and the next
# stage's input-pair tap must lie NBL_SPACE apart.
PITCH = round(RESET_TAP + NBL.right + NBL_SPACE - INPUT_TAP - NBL.left, 3)

# rows and Metal3 tracks of the upper half, by height
# The rppd's 7 um sets the half's height, so the full-pitch tracks are
# spread into the room it leaves above the rows, to keep their coupling
# to each other down. Each pitch is from the track below.
SPREAD = {"vtn": 0.57, "run": 0.84, "runb": 0.58, "vtp": 0.6, "vdd": 0.65}
IN = 1.0
NROW = 1.6
VSS = NROW + height("rn") / 2
VTN = max(NROW + channel("tn")[1] + REACH, VSS + SPREAD["vtn"])
RUN = max(NROW + channel("nr")[1] + REACH, VTN + SPREAD["run"])
RUNB = RUN + SPREAD["runb"]
PROW = RUNB + REACH - channel("pr")[0]
GATE_BAR = PROW + extent("tp", "poly").top
OUT = GATE_BAR + 0.17
VTP = OUT + SPREAD["vtp"]
VDD = VTP + SPREAD["vdd"]
TAPROW = VDD - 0.5
FULL_PITCH = (VSS, VTN, RUN, RUNB, VDD, VTP)

# The rppd is the tallest part of the half. Its lower head comes as close
# to the mirrored half's as poly spacing allows.
RESISTOR_BOTTOM = POLY_SPACE / 2 - extent("rs", "poly").bottom

# phase hops
# Each stage's output rises on Metal4 at OUTPUT_RISER, runs on Metal5 and
# comes down at INPUT_RISER of the stage it feeds, a pitch and STAGGER to
# the left of the output riser of the same stage.
OUTPUT_RISER = PITCH - 0.2
STAGGER = 1.2
INPUT_RISER = OUTPUT_RISER - PITCH - STAGGER

# Metal5 heights of the hops
# Every hop lies between the input and output tracks, so its two risers add
# up to the same length wherever it runs. The crossover arrives on the
# lowest, to keep its jogs across the centre line short, and the order
# evens out how much of each hop runs beside another.
ARRIVE, LAST, LEAVE, FIRST, MIDDLE = (round(IN + (OUT - IN) * (k + 0.5) / 5, 2) for k in range(5))
HOP_HEIGHTS = {"first": FIRST, "middle": MIDDLE, "last": LAST}
JOGS = (PITCH + 2.3, PITCH + 4.3)

# latch, centred on the line under the input tracks
LATCH = -1.3
LATCH_ROW = 0.15


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, child, x, y, trans=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))


def device(cell, key, x, y, trans=pya.DTrans.R0):
    place(cell, device_cell(key), x, y, trans)


def tap(cell, kind, x, y):
    place(cell, tap_cell(kind), x, y)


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


def gate(cell, left, right, edge, side, centre=None, pad=None):
    """Poly pad off the end of a gate, up to Via1; returns the pad's centre."""
    if centre is None:
        centre = (left + right) / 2
    if pad is None:
        pad = edge + side * REACH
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


def strip(cell, x, bottom, top):
    box(cell, "metal1", x - STRIP, bottom, x + STRIP, top)


# one half stage
half = layout.create_cell("ikaringmod_ring_half")

# input pair: vdd, run pMOS, input pMOS, x node; the nMOS below it the same
x = INPUT
source, drain = x + strips("pr")[0], x + FINGER + strips("pi")[-1]
device(half, "pr", x, PROW)
device(half, "pi", x + FINGER, PROW)
device(half, "nr", x, NROW)
device(half, "ni", x + FINGER, NROW)
stack(half, source, VSS)
left, right = gates("nr")[0]
gate(half, x + left, x + right, NROW + channel("nr")[1], 1, pad=RUN)
stack(half, x + centre("nr"), RUN, across=True)
gate(half, x + left, x + right, PROW + channel("pr")[0], -1)
stack(half, x + centre("pr"), RUNB, across=True)

# one poly line drives both input gates, contacted below the nMOS
left, right = (x + FINGER + item for item in gates("ni")[0])
box(half, "poly", left, NROW + channel("ni")[1], right, PROW + channel("pi")[0])
input_gate, pad = gate(half, left, right, NROW + channel("ni")[0], -1)
stub(half, input_gate, pad, IN)
input_end = input_gate + 0.15

# x node up the drain strips and over to the rppd's upper head
head = extent("rs", "metal1")
strip(half, drain, NROW, RESISTOR_BOTTOM + head.top)
box(half, "metal1", drain - STRIP, RESISTOR_BOTTOM + head.top - 0.3, RESISTOR + 0.1, RESISTOR_BOTTOM + head.top)

# well tap, joined to the run pMOS source
tap(half, "ntap1", INPUT_TAP, TAPROW)
strip(half, source, PROW + height("pr"), TAPROW + 0.1)
stack(half, x + 0.4, VDD)
box(half, "nwell", x + extent("pr", "nwell").left, PROW + extent("pr", "nwell").bottom,
    x + FINGER + extent("pi", "nwell").right, TAPROW)

# gate rppd, standing between the input pair and the tuning gate
device(half, "rs", RESISTOR, RESISTOR_BOTTOM)

# tuning pMOS: sources (gate node) on the outer and middle strips, drains (out) between
x = TUNING
tuning_strips = [x + item for item in strips("tp")]
sources, drains = tuning_strips[0::2], tuning_strips[1::2]
device(half, "tp", x, PROW)
for item in sources:
    strip(half, item, PROW - 0.48, PROW)
box(half, "metal1", sources[0] - STRIP, PROW - 0.48, sources[-1] + STRIP, PROW - 0.18)
first, last = gates("tp")[0], gates("tp")[-1]
box(half, "poly", x + first[0], GATE_BAR, x + last[1] + 0.15, GATE_BAR + 0.32)
for name, size in (("cont", 0.16), ("metal1", 0.31), ("via1", 0.19)):
    square(half, name, x + last[1], OUT, size)
stub(half, x + last[1], OUT, VTP)

# tuning nMOS under it, its source strip in line with the pMOS's first
device(half, "tn", x, NROW)
left, right = gates("tn")[0]
gate(half, x + left, x + right, NROW + channel("tn")[1], 1, pad=VTN)
stack(half, x + centre("tn"), VTN)

# gate node: rppd's lower head to the tuning nMOS source and on up to the pMOS sources
box(half, "metal1", RESISTOR + head.left, RESISTOR_BOTTOM + head.bottom, sources[0] + STRIP,
    RESISTOR_BOTTOM + head.bottom + 0.3)
strip(half, sources[0], RESISTOR_BOTTOM + head.bottom, PROW - 0.18)

# out: the pMOS drains, a Metal2 spine from the nMOS drain up to the output track
bar = PROW + height("tp") / 2
bridge = sources[-1] + STRIP + METAL1_SPACE + 0.145
for item in drains:
    contact(half, item, bar)
box(half, "metal2", drains[0] - 0.145, bar - 0.13, bridge + 0.145, bar + 0.13)
spine = x + strips("tn")[-1]
contact(half, spine, NROW + height("tn") / 2)
stub(half, spine, NROW + height("tn") / 2, OUT)

# reset pMOS beside the tuning pMOS, drain to the out bar, source to the well tap
x = RESET
low = bar - height("rp") / 2
drain, source = (x + item for item in strips("rp"))
device(half, "rp", x, low)
box(half, "metal1", bridge - 0.145, low, drain + STRIP, low + height("rp"))
contact(half, bridge, bar)
strip(half, source, low + height("rp"), TAPROW + 0.1)
left, right = gates("rp")[0]
columns = {"rsp": gate(half, x + left, x + right, low + channel("rp")[0], -1)[0]}
stub(half, columns["rsp"], RUN, VDD, via=False)
# The reset column's tap sits left, over the reset pMOS, to keep its
# nBuLay clear of the next stage's.
tap(half, "ntap1", RESET_TAP, TAPROW)
box(half, "metal1", source - 0.2, TAPROW + 0.03, source + STRIP, TAPROW + 0.35)
stack(half, x - 0.07, VDD)
well = extent("tp", "nwell")
box(half, "psd", TUNING + extent("tp", "psd").left, PROW + extent("tp", "psd").bottom,
    x + extent("rp", "psd").right, PROW + extent("tp", "psd").top)
box(half, "nwell", TUNING + well.left, PROW + well.bottom, x + extent("rp", "nwell").right, PROW + well.top)
box(half, "nwell", RESET_TAP + NBL.left, PROW + well.top, RESET_TAP + NBL.right, TAPROW)

# reset nMOS, drain joined to the tuning nMOS drain, source to vss
x = RESET + 0.6
drain, source = (x + item for item in strips("rn"))
device(half, "rn", x, NROW)
box(half, "metal1", spine - STRIP, NROW, drain + STRIP, NROW + height("rn"))
left, right = gates("rn")[0]
columns["rsn"] = gate(half, x + left, x + right, NROW + channel("rn")[1], 1)[0]
stub(half, columns["rsn"], VSS, RUNB, via=False)
box(half, "metal1", source - 0.04, NROW, x + 1.145, NROW + height("rn"))
stack(half, x + 1.0, VSS)

# substrate tap on the centre line, shared with the mirrored half
x = TUNING + 1.75
tap(half, "ptap1", x, 0.2)
box(half, "metal1", x + 0.17, 0, x + 0.33, 0.45)
contact(half, x + 0.25, 0)
landing(half, "metal2", x + 0.25, 0, across=True)
square(half, "via2", x + 0.25, 0, 0.19)

# tracks
track(half, IN, INPUT_RISER - 0.15, input_end)
track(half, OUT, spine - 0.15, OUTPUT_RISER + 0.15)
for y in FULL_PITCH:
    track(half, y, 0, PITCH)

# latch device, placed twice on the centre line, turned half a turn
# Each stage's cell holds the latch of its inputs, which is the latch of the
# stage before; the first stage's holds the last stage's, across the crossover.
latch = layout.create_cell("ikaringmod_ring_latch")
source, drain = strips("latch")
left, right = gates("latch")[0]
latch_gate = centre("latch")
device(latch, "latch", 0, LATCH_ROW)
strip(latch, source, 0, LATCH_ROW + height("latch"))
contact(latch, source, 0)
landing(latch, "metal2", source, 0)
square(latch, "via2", source, 0, 0.19)
contact(latch, drain, LATCH_ROW + height("latch") / 2)
stub(latch, drain, LATCH_ROW + height("latch") / 2, IN)
pad = gate(latch, left, right, LATCH_ROW + channel("latch")[0], -1)[1]
stub(latch, latch_gate, pad, -IN)
# The turned copy sits as close as the two poly gates, and its gate pad
# beside the first one's drain contact, allow.
LATCH_PAIR = max(2 * right + POLY_SPACE, drain + latch_gate + 0.145 + 0.155 + METAL1_SPACE)

# one stage: two mirrored halves and the latch pair on the centre line
stage = layout.create_cell("ikaringmod_ring_stage")
place(stage, half, 0, 0)
place(stage, half, 0, 0, pya.DTrans.M0)
place(stage, latch, LATCH, 0)
place(stage, latch, LATCH + LATCH_PAIR, 0, pya.DTrans.R180)
track(stage, 0, 0, PITCH)

# the ring: stage k at position 3 - k, all in one orientation
ring = layout.create_cell("ikaringmod_ring")
STAGES = 4
for index in range(STAGES):
    place(ring, stage, (STAGES - 1 - index) * PITCH, 0)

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


def hop(leave, arrive, level, start, end):
    """Output riser at start, a Metal5 run at level, input riser at end; sides are +1 (a) or -1 (b)."""
    square(ring, "via3", start, leave * OUT, 0.19)
    riser(ring, start, leave * OUT, leave * level)
    square(ring, "via4", start, leave * level, 0.19)
    track(ring, leave * level, min(start, end) - 0.15, max(start, end) + 0.15, "metal5")
    square(ring, "via4", end, arrive * level, 0.19)
    riser(ring, end, arrive * level, arrive * IN)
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
    for level in (y, -y) + ((0,) if name == "vss" else ()):
        square(ring, "via3", x, level, 0.19)

# run buffer: inverter from run to runb, upper half, its gate pad beside the gate at run
x = INPUT_RISER - 5.8
bottom = min(NROW, RUN - REACH - channel("bn")[1])
source, drain = (x + item for item in strips("bn"))
device(ring, "bn", x, bottom)
device(ring, "bp", x, PROW)
box(ring, "poly", x + gates("bn")[0][0], bottom + channel("bn")[1], x + gates("bn")[0][1], PROW)
square(ring, "poly", source + 0.05, RUN, 0.3)
box(ring, "poly", source + 0.05, RUN - 0.15, x + gates("bn")[0][1], RUN + 0.15)
square(ring, "cont", source + 0.05, RUN, 0.16)
square(ring, "metal1", source + 0.05, RUN, 0.31)
square(ring, "via1", source + 0.05, RUN, 0.19)
landing(ring, "metal2", source + 0.05, RUN, across=True)
square(ring, "via2", source + 0.05, RUN, 0.19)
strip(ring, drain, bottom, PROW + height("bp"))
stack(ring, drain, RUNB, across=True)
stack(ring, source, VSS)
tap(ring, "ptap1", x - 1.0, bottom)
box(ring, "metal1", x - 0.83, bottom + 0.15, source, bottom + 0.35)
strip(ring, source, PROW + height("bp"), TAPROW + 0.1)
tap(ring, "ntap1", x - 0.3, TAPROW)
stack(ring, x + 0.2, VDD)
box(ring, "nwell", x - 0.54, PROW + extent("bp", "nwell").bottom, x + extent("bp", "nwell").right, TAPROW)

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
