import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's PCells register the SG13_dev library on import. The import writes each PCell's
# preprocessed source under a fixed name in the temporary directory, so two builds at once (the
# planted faults are built side by side) read each other's half-written files. Each build gets
# its own directory.
tempfile.tempdir = tempfile.mkdtemp(prefix="ldo_core_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ldo_core.gds")

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "TGO": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Boundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = db.Library.library_by_name("SG13_dev")


# HELPERS
def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    number, datatype = LAYER[name]
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layout.layer(number, datatype)).insert(box)


def wire(cell, name, x1, y1, x2, y2, width=0.4):
    half = width / 2
    rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, pad=0.4):
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for cut in CUTS[first:last]:
        rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, name, text, x, y):
    number, _ = LAYER[name]
    cell.shapes(layout.layer(number, 25)).insert(db.Text(text, um(x), um(y)))


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), params))


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(um(x), um(y)))))


def boxes(cell, name):
    number, datatype = LAYER[name]
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    return sorted((round(p.bbox().left / 1000, 3), round(p.bbox().right / 1000, 3)) for p in region.each())


def ptap(cell, x1, x2, y, height=1.0):
    place(cell, pcell("ptap1", w=f"{round(x2 - x1, 3)}u", l=f"{height}u"), x1, y)


def ntap(cell, x1, x2, y, height=1.0):
    place(cell, pcell("ntap1", w=f"{round(x2 - x1, 3)}u", l=f"{height}u"), x1, y)


class Mos:
    """A PCell transistor placed by its top edge, with a contacted poly bar above its gates."""

    def __init__(self, cell, kind, w, l, x, top, ng=1):
        finger = round(w / ng, 3)
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(cell, device, x, top - finger)
        self.cell, self.top, self.bottom = cell, top, round(top - finger, 3)
        self.strips = [round(x + (a + b) / 2, 3) for a, b in boxes(device, "Metal1")]
        self.gates = [(round(x + a, 3), round(x + b, 3)) for a, b in boxes(device, "GatPoly")]
        self.gate_y = round(top + 0.38, 3)

        left, right = self.gates[0][0], self.gates[-1][1]
        rect(cell, "GatPoly", left, top + 0.18, right, top + 0.58)
        rect(cell, "Metal1", left, top + 0.25, right, top + 0.51)
        count = max(1, int((right - left - 0.14) / 0.36))
        start = (left + right) / 2 - (count - 1) * 0.18
        for index in range(count):
            centre = start + index * 0.36
            rect(cell, "Cont", centre - 0.08, top + 0.3, centre + 0.08, top + 0.46)

    def gate(self):
        for left, right in self.gates:
            via(self.cell, (left + right) / 2, self.gate_y, "Metal1", "Metal2")

    def tap(self, index, y, top="Metal2"):
        via(self.cell, self.strips[index], y, "Metal1", top)

    def drop(self, index, y):
        x = self.strips[index]
        rect(self.cell, "Metal1", x - 0.08, y, x + 0.08, self.bottom + 0.2)

    def tie(self, index):
        x = self.strips[index]
        rect(self.cell, "Metal1", x - 0.08, self.top - 0.3, x + 0.08, self.top + 0.51)
        rect(self.cell, "Metal1", min(x - 0.08, self.gates[0][0]), self.top + 0.18,
             max(x + 0.08, self.gates[-1][1]), self.top + 0.58)


def top_via(cell, x, y):
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    rect(cell, "TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def rail(cell, x1, x2, y1, y2):
    for metal in ("Metal1", "Metal2", "Metal3"):
        rect(cell, metal, x1, y1, x2, y2)
    centre = (y1 + y2) / 2
    for index in range(int((x2 - x1 - 1.0) / 2.0)):
        x = x1 + 1.0 + 2.0 * index
        for cut in ("Via1", "Via2"):
            rect(cell, cut, x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)


def serpentine(cell, x, y, count, length, pitch=1.4):
    """rhigh segments in series, joined on Metal1 alternately at the top and the bottom."""
    segment = pcell("rhigh", w="0.5u", l=f"{length}u")
    for index in range(count):
        place(cell, segment, x + pitch * index, y)
    for index in range(count - 1):
        left = x + pitch * index
        if index % 2 == 0:
            rect(cell, "Metal1", left + 0.02, y + length + 0.15, left + pitch + 0.48, y + length + 0.41)
        else:
            rect(cell, "Metal1", left + 0.02, y - 0.41, left + pitch + 0.48, y - 0.15)


def m2(cell, x1, x2, y):
    wire(cell, "Metal2", x1, y, x2, y)


def m3(cell, x, y1, y2, ends=True):
    wire(cell, "Metal3", x, y1, x, y2)
    if ends:
        via(cell, x, y1, "Metal2", "Metal3")
        via(cell, x, y2, "Metal2", "Metal3")


# ERROR AMPLIFIER
def draw_ota(cell):

    # TAIL ROW
    tail = Mos(cell, "nmosHV", 10, 2, 13.2, 12.3)
    switch = Mos(cell, "nmosHV", 4, 0.45, 34.0, 12.3)
    ptap(cell, 2.5, 36.0, 0.5)
    tail.gate()
    tail.drop(0, 1.0)
    m2(cell, 0.5, 15.7, 12.68)                       # nbias
    switch.gate()
    m2(cell, 34.2, 57.5, 12.68)                      # range
    tail.tap(1, 11.8)
    switch.tap(1, 11.8)
    m2(cell, tail.strips[1], switch.strips[1], 11.8)  # tail
    switch.tap(0, 9.8)
    m2(cell, 4.0, switch.strips[0], 9.8)             # rangeleg

    # INPUT PAIR
    # Common-centroid quad, ABBA over BAAB, with a dummy at each row end.
    columns = [10.0 + 3.5 * index for index in range(6)]
    rows = {}
    for top, pattern in ((28.0, "DBAABD"), (42.0, "DABBAD")):
        rows[top] = [(side, Mos(cell, "nmosHV", 12, 2, x, top)) for x, side in zip(columns, pattern)]
    tracks = {28.0: {"tail": 26.5, "A": 23.5, "B": 20.5}, 42.0: {"tail": 40.5, "A": 37.5, "B": 34.5}}
    for top, units in rows.items():
        for side, unit in units:
            if side == "D":
                unit.tie(0)
                unit.tie(1)
                continue
            unit.gate()
            unit.tap(0, tracks[top]["tail"])
            unit.tap(1, tracks[top][side])
        m2(cell, columns[1] + 0.15, columns[4] + 0.15, tracks[top]["tail"])
    m2(cell, 11.3, columns[3] + 2.53, 23.5)          # d1
    m2(cell, columns[1] + 2.53, 28.8, 20.5)          # d2
    m2(cell, 11.3, columns[4] + 2.53, 37.5)          # d1
    m2(cell, columns[2] + 2.53, 28.8, 34.5)          # d2
    m3(cell, 20.1, 11.8, 40.5)                       # tail
    via(cell, 20.1, 26.5, "Metal2", "Metal3")

    # Gate segments, then jumpers up to the input tracks
    for top, groups in ((28.0, ((1, 1, "inn", 14.3), (2, 3, "inp", 18.3), (4, 4, "inn", 24.8))),
                        (42.0, ((1, 1, "inp", 15.4), (2, 3, "inn", 21.8), (4, 4, "inp", 25.9)))):
        y = top + 0.38
        for first, last, net, x in groups:
            m2(cell, columns[first] + 0.1, columns[last] + 2.58, y)
            m3(cell, x, y, 45.0 if net == "inp" else 45.8)
    m2(cell, 0.5, 25.9, 45.0)                        # inp
    m2(cell, 0.5, 24.8, 45.8)                        # inn

    # Guard ring and dummies
    ptap(cell, 7.5, 32.68, 14.0)
    ptap(cell, 7.5, 32.68, 43.2)
    place(cell, pcell("ptap1", w="1u", l="27.2u"), 7.5, 15.5)
    place(cell, pcell("ptap1", w="1u", l="27.2u"), 31.68, 15.5)
    rect(cell, "Metal1", 7.58, 14.03, 8.42, 44.17)
    rect(cell, "Metal1", 31.76, 14.03, 32.6, 44.17)
    for top in rows:
        rect(cell, "Metal1", 8.4, top - 6.2, columns[0] + 0.2, top - 5.8)
        rect(cell, "Metal1", columns[5] + 2.5, top - 6.2, 31.8, top - 5.8)

    # MIRROR ROW
    # Diode and sink as a common-centroid quad of 8/4 units, then the pull-up's sense devices.
    mirror_top = 63.4
    diode_a = Mos(cell, "nmosHV", 8, 4, 3.0, mirror_top)
    sink_a = Mos(cell, "nmosHV", 8, 4, 8.6, mirror_top)
    sink_b = Mos(cell, "nmosHV", 8, 4, 14.2, mirror_top)
    diode_b = Mos(cell, "nmosHV", 8, 4, 19.8, mirror_top)
    sense = Mos(cell, "nmosHV", 11.5, 4, 25.4, mirror_top)
    excess = Mos(cell, "nmosHV", 1, 2, 31.0, mirror_top)
    ptap(cell, 2.5, 55.0, 46.6)
    for unit in (diode_a, sink_a, sink_b, diode_b, sense, excess):
        unit.gate()
        unit.drop(0, 47.1)
    diode_a.tie(1)
    diode_b.tie(1)
    excess.tie(1)
    gate_y = mirror_top + 0.38
    m2(cell, 3.2, 29.9, gate_y)                      # turn
    m2(cell, 31.2, 33.34, gate_y)                    # excess

    sink_a.tap(1, 61.9)
    sink_b.tap(1, 61.9)
    m2(cell, sink_a.strips[1], sink_b.strips[1], 61.9)   # out
    sense.tap(1, 62.9)
    excess.tap(1, 62.9)
    m2(cell, sense.strips[1], excess.strips[1], 62.9)     # excess

    # LOAD ROW
    # Loads and mirrors in 12/3 units, common-centroid S L1 L2 T T L2 L1 S.
    load_top = 82.3
    sense_p = Mos(cell, "pmosHV", 12, 3, 3.0, load_top)
    units = {}
    for x, name in zip([7.6 + 4.6 * index for index in range(8)],
                       ["source_a", "load1_a", "load2_a", "turn_a", "turn_b", "load2_b", "load1_b", "source_b"]):
        units[name] = Mos(cell, "pmosHV", 12, 3, x, load_top)
    pull_diode = Mos(cell, "pmosHV", 1, 0.5, 44.6, load_top)
    gain_switch = Mos(cell, "pmosHV", 2, 0.4, 54.2, load_top)
    ntap(cell, 2.7, 55.7, 65.3)
    for unit in [sense_p, pull_diode] + list(units.values()):
        unit.gate()
        unit.drop(0, 65.8)
    gain_switch.gate()
    for name in ("load1_a", "load1_b", "load2_a", "load2_b"):
        units[name].tie(1)
    pull_diode.tie(1)
    gate_y = load_top + 0.38
    m2(cell, 3.2, 15.7, gate_y)                      # d1
    m2(cell, 17.0, 34.1, gate_y)                     # d2
    m2(cell, 35.4, 43.3, gate_y)                     # d1
    m2(cell, 44.8, 45.2, gate_y)                     # pullgate
    m2(cell, 54.6, 57.5, gate_y)                     # range

    gain_switch.tap(0, 81.8)
    m2(cell, 45.0, gain_switch.strips[0], 81.8)          # pullgate
    gain_switch.drop(1, 79.8)
    gain_switch.tap(1, 79.8)
    m2(cell, 47.8, gain_switch.strips[1], 79.8)          # lowgain
    for unit in (units["source_a"], units["source_b"]):
        unit.tap(1, 80.8)
    m2(cell, units["source_a"].strips[1], 60.0, 80.8)    # out
    units["turn_a"].tap(1, 79.8)
    units["turn_b"].tap(1, 79.8)
    m2(cell, units["turn_a"].strips[1], units["turn_b"].strips[1], 79.8)  # turn
    m2(cell, 11.3, 37.0, 78.8)                           # d1
    sense_p.tap(1, 77.8)
    m2(cell, sense_p.strips[1], 31.5, 77.8)              # excess

    # PULL-UP ROW
    # Devices ratioed only to the bias unit or to the pass device are single wide fingers,
    # because every finger is one more device in the extracted netlist.
    wide_top = 136.3
    leg = Mos(cell, "nmosHV", 50, 2, 3.0, wide_top)
    limit = Mos(cell, "nmosHV", 30, 2, 6.4, 116.3)
    gain_high = Mos(cell, "nmosHV", 45, 2, 9.8, wide_top)
    gain_low = Mos(cell, "nmosHV", 45, 2, 13.2, wide_top)
    gain_short = Mos(cell, "nmosHV", 1, 0.45, 18.6, 110.6)
    replica = Mos(cell, "pmosHV", 60, 0.4, 48.0, 146.3)
    pull = Mos(cell, "pmosHV", 20, 0.5, 50.4, 106.3)
    ptap(cell, 2.5, 17.8, 84.3)
    ntap(cell, 45.9, 54.5, 84.3)
    # The east tie keeps the tops of the wide NMOS fingers within the 20 um latch-up distance (LU.b)
    tie_column(cell, "ptap1", 16.8, 85.3, wide_top)
    # The west tie keeps the top of the replica within the 20 um latch-up distance (LU.a)
    place(cell, pcell("ntap1", w="1u", l="62u"), 45.9, 85.3)
    rect(cell, "Metal1", 45.98, 84.8, 46.82, 85.8)
    for unit in (leg, limit, gain_high, gain_low, gain_short, replica, pull):
        unit.gate()
    leg.drop(0, 84.8)
    limit.drop(0, 84.8)
    replica.drop(0, 84.8)
    wide_gate = wide_top + 0.38
    m2(cell, 2.0, 5.34, wide_gate)                   # nbias
    m2(cell, 2.0, 8.74, limit.gate_y)
    m2(cell, 10.14, 31.5, wide_gate)                 # excess

    leg.tap(1, 90.0)
    m2(cell, 4.0, leg.strips[1], 90.0)               # rangeleg
    limit.tap(1, 110.0)
    gain_high.tap(0, 110.0)
    gain_low.tap(0, 110.0)
    gain_short.tap(0, 110.0)
    m2(cell, limit.strips[1], gain_short.strips[0], 110.0)  # limit
    gain_high.tap(1, 96.0)
    m2(cell, gain_high.strips[1], 45.0, 96.0)        # pullgate
    gain_low.tap(1, 98.0)
    gain_short.drop(1, 98.0)
    gain_short.tap(1, 98.0)
    m2(cell, gain_low.strips[1], 47.8, 98.0)         # lowgain
    m2(cell, sum(gain_short.gates[0]) / 2, 57.5, gain_short.gate_y)  # range
    m2(cell, 45.0, 51.24, pull.gate_y)               # pullgate
    replica.tap(1, 100.0)
    pull.tap(0, 100.0)
    m2(cell, replica.strips[1], pull.strips[0], 100.0)  # pullsource
    pull.tap(1, 94.0)
    m2(cell, pull.strips[1], 53.5, 94.0)             # out
    m2(cell, 48.34, 53.5, replica.gate_y)            # out
    rect(cell, "NWell", 45.2, 83.3, 55.2, 148.0)

    # RISERS BETWEEN ROWS
    m3(cell, 11.3, 23.5, gate_y)                     # d1
    via(cell, 11.3, 37.5, "Metal2", "Metal3")
    via(cell, 11.3, 78.8, "Metal2", "Metal3")
    m3(cell, 28.8, 20.5, gate_y)                     # d2
    via(cell, 28.8, 34.5, "Metal2", "Metal3")
    m3(cell, 37.0, 78.8, gate_y)                     # d1
    m3(cell, 2.0, 12.68, wide_gate)                  # nbias
    via(cell, 2.0, limit.gate_y, "Metal2", "Metal3")
    m3(cell, 4.0, 9.8, 90.0)                         # rangeleg
    m3(cell, 31.5, mirror_top + 0.38, wide_gate)     # excess
    via(cell, 31.5, 77.8, "Metal2", "Metal3")
    m3(cell, 45.0, 81.8, pull.gate_y)                # pullgate
    for y in (gate_y, 96.0):
        via(cell, 45.0, y, "Metal2", "Metal3")
    m3(cell, 47.8, 79.8, 98.0)                       # lowgain
    m3(cell, 53.5, 80.8, replica.gate_y)             # out
    via(cell, 53.5, 94.0, "Metal2", "Metal3")
    m3(cell, 16.0, 61.9, 80.8)                       # out
    m3(cell, 26.0, mirror_top + 0.38, 79.8)          # turn
    m3(cell, 57.5, 12.68, gain_short.gate_y, ends=False)  # range
    for y in (12.68, gate_y, gain_short.gate_y):
        via(cell, 57.5, y, "Metal2", "Metal3")

    # SUPPLIES
    rect(cell, "Metal1", 0.5, 0.53, 1.3, 85.27)      # vss
    rect(cell, "Metal1", 0.5, 0.53, 3.0, 1.47)
    rect(cell, "Metal1", 0.5, 14.03, 7.6, 14.97)
    rect(cell, "Metal1", 0.5, 46.63, 3.0, 47.57)
    rect(cell, "Metal1", 0.5, 84.33, 3.0, 85.27)
    rect(cell, "Metal1", 55.6, 65.33, 59.3, 66.27)   # vin
    rect(cell, "Metal1", 58.5, 65.33, 59.3, 85.27)
    rect(cell, "Metal1", 54.3, 84.33, 59.3, 85.27)
    rect(cell, "NWell", 2.0, 64.6, 56.4, 83.3)
    rect(cell, "TGO", 1.8, 0.1, 57.0, 148.3)

    # PORTS
    label(cell, "Metal1", "vss", 0.9, 1.0)
    label(cell, "Metal1", "vin", 58.9, 84.5)
    label(cell, "Metal2", "inp", 0.7, 45.0)
    label(cell, "Metal2", "inn", 0.7, 45.8)
    label(cell, "Metal2", "nbias", 0.7, 12.68)
    label(cell, "Metal2", "out", 59.8, 80.8)
    label(cell, "Metal3", "range", 57.5, 84.3)


# DAMPER
DAMPER = (258.0, 13.0, 530.0, 158.0)             # region kept free for ldo_damper, core coordinates


def damper_stack(cell, x, y, bottom):
    top_via(cell, x, y)
    via(cell, x, y, bottom, "Metal5")


def damper_row(cell, kind, sizes, x, top, gap=0.8):
    devices = []
    for w, l, ng in sizes:
        device = Mos(cell, kind, w, l, x, top, ng)
        devices.append(device)
        x = device.strips[-1] + 0.15 + gap
    return devices


def damper_join(cell, device, indices, y, x1=None, x2=None):
    """Taps the listed strips at y and joins them, optionally stretched to x1 or x2, on Metal2."""
    xs = [device.strips[index] for index in indices]
    for index in indices:
        device.tap(index, y)
    m2(cell, min(xs + [x1 if x1 is not None else xs[0]]), max(xs + [x2 if x2 is not None else xs[0]]), y)


def damper_strap(cell, left, right, y1, y2):
    """Joins the facing strips of two neighbouring devices with one wide Metal1 plate."""
    rect(cell, "Metal1", left.strips[-1] - 0.08, y1, right.strips[0] + 0.08, y2)


def damper_gates(cell, devices):
    for device in devices:
        device.gate()
    m2(cell, devices[0].gates[0][0] + 0.2, devices[-1].gates[-1][1] - 0.2, devices[0].gate_y)
    return [(left + right) / 2 for device in devices for left, right in device.gates]


def finger_row(cell, kind, w, l, pattern, x, top, gap=0.8):
    """Equal single-finger devices in one row, one for each letter of the pattern."""
    row = []
    for letter in pattern:
        device = Mos(cell, kind, w, l, x, top)
        row.append((letter, device))
        x = device.strips[-1] + 0.15 + gap
    return row


def role(row, letter):
    return [device for name, device in row if name == letter]


def dummy(device, rail_y):
    """Shorts a dummy finger's gate, source and drain onto the rail below it."""
    device.tie(0)
    device.tie(1)
    device.drop(0, rail_y)


def tie_column(cell, kind, x, bottom, top):
    """A 1 um tie column above a tie row that ends at bottom, its Metal1 joined to the row's.

    The column starts 0.5 um above the row, since the two PCells' contact grids don't line up.
    """
    place(cell, pcell(kind, w="1u", l=f"{round(top - bottom - 0.5, 3)}u"), x, bottom + 0.5)
    rect(cell, "Metal1", x + 0.08, bottom - 0.3, x + 0.92, bottom + 0.8)


def draw_damper(cell):
    sense_under = 26.0                           # xcund1 side, um
    couple_under = 26.0                          # xcund2 side, um
    sense_over = 36.0                            # xcovr1 side, um
    couple_over = 36.0                           # xcovr2 side, um
    feedback_over = 10.0                         # xovrfb side, um
    width = DAMPER[2] - DAMPER[0]

    # SUPPLIES AND BUSES
    rail(cell, 0.0, width, 0.0, 1.6)                      # vss
    rail(cell, 0.0, width, 143.6, 148.0)                  # vin
    nbias, pbias, range_, low_range = 137.0, 138.5, 140.0, 135.5
    for y in (nbias, pbias, range_, low_range):
        rect(cell, "Metal4", 0.0, y - 0.2, width - 0.2, y + 0.2)
    rect(cell, "Metal5", 4.0, -2.5, width - 4.0, -1.0)          # vout
    rect(cell, "Metal5", 4.0, -2.5, 8.0, 3.6)
    rect(cell, "Metal5", width - 8.0, -2.5, width - 4.0, 3.6)

    # West edge straps and risers
    rect(cell, "Metal1", 1.0, 0.0, 1.8, 34.0)
    rect(cell, "Metal1", 1.0, 58.5, 1.8, 148.0)
    for x, y in ((0.6, nbias), (1.4, range_), (2.2, low_range)):
        via(cell, x, y, "Metal3", "Metal4")
    wire(cell, "Metal3", 0.6, 56.88, 0.6, nbias)
    wire(cell, "Metal3", 1.4, 55.6, 1.4, range_)
    wire(cell, "Metal3", 2.2, 70.68, 2.2, low_range)

    # East edge straps and risers
    rect(cell, "Metal1", width - 1.8, 0.0, width - 1.0, 44.0)
    rect(cell, "Metal1", width - 1.8, 56.0, width - 1.0, 148.0)
    for x, y in ((width - 0.6, pbias), (width - 1.4, range_), (width - 2.2, low_range)):
        via(cell, x, y, "Metal3", "Metal4")
    wire(cell, "Metal3", width - 0.6, 81.7, width - 0.6, pbias)
    wire(cell, "Metal3", width - 1.4, 54.88, width - 1.4, range_)
    wire(cell, "Metal3", width - 2.2, 80.68, width - 2.2, low_range)

    # UNDERSHOOT SENSE
    place(cell, pcell("cmim", w=f"{sense_under}u", l=f"{sense_under}u"), 4.0, 4.0)
    rect(cell, "TopMetal1", 4.0, 4.0, 33.6, 6.44)               # under_in
    rect(cell, "TopMetal1", 31.6, 4.4, 33.6, 71.68)
    damper_stack(cell, 32.6, 5.4, "Metal1")
    rect(cell, "Metal1", 32.4, 3.59, 35.48, 3.85)
    rect(cell, "Metal1", 32.4, 3.59, 32.8, 5.6)
    serpentine(cell, 35.0, 4.0, 5, 60.0)                         # xrund, under_in to under_out
    rect(cell, "Metal1", 40.62, 64.15, 41.08, 66.9)
    via(cell, 40.85, 66.7, "Metal1", "Metal2")

    # UNDERSHOOT INVERTER
    # Switches sit in wells of their own, since their bulk is their source.
    n_top, p_top = 56.5, 70.3
    ptap(cell, 1.0, 29.5, 33.0)
    tie_column(cell, "ptap1", 1.0, 34.0, n_top)
    tie_column(cell, "ptap1", 27.7, 34.0, 48.0)
    uld1, uld2, uenn1, uenn2, uhold2 = damper_row(cell, "nmosHV", [(40, 2, 2), (110, 2, 5), (10, 0.45, 1),
                                                                   (10, 0.45, 1), (10, 0.45, 1)], 3.0, n_top)
    uenn1.drop(0, 33.5)
    for index in (0, 2, 4):
        uld2.drop(index, 33.5)
    damper_join(cell, uld1, [0, 2], n_top - 5.0)
    damper_join(cell, uenn1, [1], n_top - 5.0, x1=uld1.strips[0])            # under_snk1
    damper_join(cell, uld2, [1, 3, 5], n_top - 6.6)
    damper_join(cell, uenn2, [0], n_top - 6.6, x1=uld2.strips[1], x2=uhold2.strips[0])
    uhold2.tap(0, n_top - 6.6)                                               # under_load2
    damper_join(cell, uld1, [1], n_top - 8.2)
    damper_join(cell, uenn2, [1], n_top - 8.2, x1=uld1.strips[1], x2=uhold2.strips[1])
    uhold2.tap(1, n_top - 8.2)                                               # under_out
    damper_gates(cell, [uld1, uld2])
    m2(cell, 0.6, uld1.gates[0][0] + 0.2, uld1.gate_y)                       # nbias
    via(cell, 0.6, uld1.gate_y, "Metal2", "Metal3")
    uenn1.gate()
    uenn2.gate()
    vin_gate = sum(uenn1.gates[0]) / 2
    range_gate = sum(uenn2.gates[0]) / 2
    wire(cell, "Metal2", vin_gate, uenn1.gate_y, vin_gate, 58.8)
    m2(cell, 1.4, range_gate, 55.6)                                          # range
    via(cell, 1.4, 55.6, "Metal2", "Metal3")
    wire(cell, "Metal2", range_gate, 55.6, range_gate, uenn2.gate_y)

    uenp2, uenp1 = damper_row(cell, "pmosHV", [(10, 0.4, 1), (10, 0.4, 1)], 3.0, p_top)
    usw1 = Mos(cell, "pmosHV", 10, 0.5, 10.02, p_top, ng=2)
    usw2 = Mos(cell, "pmosHV", 27.5, 0.5, 16.12, p_top, ng=5)
    ntap(cell, 3.0, uenp1.strips[-1] + 0.15, 58.3)
    ntap(cell, 10.02, usw1.strips[-1] + 0.15, 58.3)
    ntap(cell, 16.12, usw2.strips[-1] + 0.15, 58.3)
    rect(cell, "NWell", 2.38, 57.7, 6.6, 70.92)                             # vin
    rect(cell, "NWell", 9.4, 57.7, 12.7, 70.92)                             # under_src1
    rect(cell, "NWell", 15.5, 57.7, 21.44, 70.92)                           # vin
    uenp1.drop(0, 58.8)
    for index in (0, 2):
        usw1.drop(index, 58.8)
    for index in (0, 2, 4):
        usw2.drop(index, 58.8)
    for x in (1.4, 4.5, 18.5):
        via(cell, x, 58.8, "Metal1", "Metal2")
    m2(cell, 1.4, vin_gate, 58.8)                                            # vin
    damper_join(cell, uenp1, [1], p_top - 1.2, x2=usw1.strips[0])
    usw1.tap(0, p_top - 1.2)                                                 # under_src1
    damper_join(cell, uenp2, [1], p_top - 2.4)
    damper_join(cell, usw2, [1, 3, 5], p_top - 2.4, x1=uenp2.strips[1])     # under_pull2
    damper_join(cell, uenp2, [0], p_top - 3.6)
    damper_join(cell, usw1, [1], p_top - 3.6, x1=uenp2.strips[0], x2=40.85)  # under_out
    uenp2.gate()
    m2(cell, 2.2, sum(uenp2.gates[0]) / 2, uenp2.gate_y)                    # low_range
    via(cell, 2.2, uenp2.gate_y, "Metal2", "Metal3")
    uenp1.gate()
    vss_gate = sum(uenp1.gates[0]) / 2
    via(cell, vss_gate, uenp1.gate_y, "Metal2", "Metal3")
    wire(cell, "Metal3", vss_gate, 33.5, vss_gate, uenp1.gate_y)
    via(cell, vss_gate, 33.5, "Metal1", "Metal3")
    damper_gates(cell, [usw1, usw2])
    m2(cell, usw2.gates[-1][1] - 0.2, 32.6, usw2.gate_y)                    # under_in
    damper_stack(cell, 32.6, usw2.gate_y, "Metal2")
    m3(cell, 26.0, n_top - 8.2, p_top - 3.6)                                 # under_out
    wire(cell, "Metal3", 26.0, p_top - 3.6, 26.0, 72.6)
    via(cell, 26.0, 72.6, "Metal3", "Metal5")
    rect(cell, "Metal5", 25.8, 72.4, 26.2, 74.2)
    rect(cell, "TGO", 2.5, 32.6, 29.8, 57.3)

    # Delayed range for the load hold switch
    delayn = Mos(cell, "nmosHV", 1, 0.45, 28.0, 50.0)
    delayp = Mos(cell, "pmosHV", 1, 0.4, 28.0, 61.3)
    ntap(cell, 28.0, delayp.strips[-1] + 0.15, 58.3)
    rect(cell, "NWell", 27.38, 57.7, delayp.strips[-1] + 0.77, 61.92)
    delayn.drop(0, 33.5)                                                     # vss
    delayp.drop(0, 58.8)
    via(cell, 28.6, 58.8, "Metal1", "Metal2")
    m2(cell, vin_gate, 28.6, 58.8)                                           # vin
    delayn.tap(1, 49.5)
    delayp.tap(1, 60.8)
    m2(cell, delayn.strips[1], 29.9, 49.5)
    m2(cell, delayp.strips[1], 29.9, 60.8)
    m3(cell, 29.9, 49.5, 60.8)                                               # range_delayed
    uhold2.gate()
    m2(cell, sum(uhold2.gates[0]) / 2, 29.9, uhold2.gate_y)
    via(cell, 29.9, uhold2.gate_y, "Metal2", "Metal3")
    for device in (delayn, delayp):
        device.gate()
        m2(cell, sum(device.gates[0]) / 2, 30.9, device.gate_y)
        via(cell, 30.9, device.gate_y, "Metal2", "Metal3")
    wire(cell, "Metal3", 30.9, delayn.gate_y, 30.9, low_range)               # low_range
    via(cell, 30.9, low_range, "Metal3", "Metal4")

    # UNDERSHOOT PULSE
    place(cell, pcell("cmim", w=f"{couple_under}u", l=f"{couple_under}u"), 4.0, 74.5)
    top = 74.5 + couple_under
    rect(cell, "TopMetal1", 4.4, 80.4, 33.6, 84.4)                           # under_gate
    rect(cell, "TopMetal1", 2.2, top - 2.0, 6.4, top + 3.5)
    damper_stack(cell, 3.25, top + 2.5, "Metal1")
    rect(cell, "Metal1", 3.02, top + 2.3, 3.48, 107.85)
    serpentine(cell, 3.0, 108.0, 10, 30.0)                                   # xrrest, under_rest to under_gate

    # The pulse device and its replica are equal fingers in one row, the pulse finger in the middle
    # and a dummy at each end, so the replica sets the rest current under the same gradients. The
    # degeneration short and the lock follow east of the row, each group between tie columns.
    row_top = 82.0
    column_a = 42.0
    row = finger_row(cell, "nmosHV", 40, 0.5, "DRRRRPRRRRD", column_a + 1.9, row_top)
    upulse, urefs = role(row, "P")[0], role(row, "R")
    column_b = row[-1][1].strips[-1] + 1.05
    udegshort = Mos(cell, "nmosHV", 40, 0.45, column_b + 1.9, row_top)
    ulock = Mos(cell, "nmosHV", 80, 0.45, udegshort.strips[-1] + 0.75, 122.0)
    column_c = ulock.strips[-1] + 1.05
    for device in role(row, "D"):
        dummy(device, 40.8)
    for device in urefs:
        device.drop(0, 40.8)
        device.tie(1)
        device.tap(1, 80.5)
    m2(cell, urefs[0].strips[1], urefs[-1].strips[1], 80.5)                    # under_rest
    m3(cell, urefs[0].strips[1], 80.5, 105.7)
    m2(cell, 15.85, urefs[0].strips[1], 105.7)
    upulse.gate()
    damper_stack(cell, 32.6, upulse.gate_y, "Metal2")
    m2(cell, 32.6, sum(upulse.gates[0]) / 2, upulse.gate_y)                     # under_gate
    via(cell, upulse.strips[1], 64.0, "Metal1", "Metal4")                      # gate
    upulse.tap(0, 81.5)
    udegshort.tap(0, 81.5)
    damper_strap(cell, udegshort, ulock, 42.0, 82.0)                           # under_src
    udegshort.gate()
    low_x = sum(udegshort.gates[0]) / 2
    via(cell, low_x, udegshort.gate_y, "Metal2", "Metal3")
    m3(cell, low_x, udegshort.gate_y, low_range, ends=False)
    via(cell, low_x, low_range, "Metal3", "Metal4")

    # Degeneration resistor above the east half of the row, on under_deg and under_src tracks
    resistor_x = urefs[-2].strips[0]
    place(cell, pcell("rppd", w="1u", l="4u"), resistor_x - 0.5, 84.0)
    via(cell, resistor_x, 83.72, "Metal1", "Metal2")
    wire(cell, "Metal2", resistor_x, 81.5, resistor_x, 83.72)                  # under_deg
    via(cell, resistor_x, 88.28, "Metal1", "Metal2")
    ulock.tap(0, 88.28)
    m2(cell, resistor_x, ulock.strips[0], 88.28)                              # under_src

    # Busy sense, gated on the under_gate track
    ubusy = Mos(cell, "nmosHV", 1, 0.5, 40.9, row_top)
    ubusy.gate()
    ubusy.tap(1, 81.5)
    m2(cell, ubusy.strips[1], udegshort.strips[0], 81.5)                      # under_deg
    ubusy.tap(0, 81.5, top="Metal3")
    wire(cell, "Metal3", ubusy.strips[0], 81.5, ubusy.strips[0], 101.0)      # under_busy
    via(cell, ubusy.strips[0], 101.0, "Metal2", "Metal3")

    # Rest bias
    urefp = Mos(cell, "pmosHV", 2.5, 4, 20.0, 112.0)
    ntap(cell, 20.0, 24.68, 106.5)
    rect(cell, "NWell", 19.38, 105.9, 25.3, 112.62)
    urefp.drop(0, 107.0)
    via(cell, 22.34, 107.0, "Metal1", "Metal2")
    m2(cell, 1.4, 22.34, 107.0)                                              # vin
    via(cell, 1.4, 107.0, "Metal1", "Metal2")
    urefp.gate()
    pbias_x = sum(urefp.gates[0]) / 2
    m3(cell, pbias_x, urefp.gate_y, pbias, ends=False)
    via(cell, pbias_x, urefp.gate_y, "Metal2", "Metal3")
    via(cell, pbias_x, pbias, "Metal3", "Metal4")
    urefp.tap(1, 110.5, top="Metal3")
    m3(cell, urefp.strips[1], 105.7, 110.5, ends=False)
    via(cell, urefp.strips[1], 105.7, "Metal2", "Metal3")
    rect(cell, "Metal1", 15.62, 105.5, 16.08, 107.85)
    via(cell, 15.85, 105.7, "Metal1", "Metal2")
    rect(cell, "TGO", 19.5, 108.7, 25.2, 113.0)

    # UNDERSHOOT ARRAYS
    # The main limit stands on the tie row between tie columns, since every portion of NMOS
    # diffusion must lie within 20 um of a substrate tie. The range-switched copies hang below the
    # tie row over a second one on vss.
    array_top = 142.0
    ulim1 = Mos(cell, "nmosHV", 750, 2, column_c + 1.9, array_top, ng=8)
    column_d = ulim1.strips[-1] + 1.05
    under_end = column_d + 1.0
    ptap(cell, 42.0, under_end + 0.5, 40.3)
    tie_column(cell, "ptap1", column_a, 41.3, 79.5)
    tie_column(cell, "ptap1", column_b, 41.3, row_top)
    tie_column(cell, "ptap1", column_c, 41.3, array_top)
    tie_column(cell, "ptap1", column_d, 41.3, array_top)
    rect(cell, "Metal1", 42.0, 0.8, 42.8, 41.0)                             # vss
    rect(cell, "Metal1", under_end - 0.3, 0.8, under_end + 0.5, 41.0)
    for index in (0, 2, 4, 6, 8):
        ulim1.drop(index, 40.8)
    damper_join(cell, ulock, [1], 49.0)
    damper_join(cell, ulim1, [1, 3, 5, 7], 49.0, x1=ulock.strips[1])         # under_lim
    xs = damper_gates(cell, [ulim1])
    m3(cell, xs[0], nbias, ulim1.gate_y, ends=False)
    via(cell, xs[0], ulim1.gate_y, "Metal2", "Metal3")
    via(cell, xs[0], nbias, "Metal3", "Metal4")

    lower_top, switch_top = 38.5, 36.5
    ptap(cell, 42.0, column_c + 1.0, 2.0)
    ulsw2 = Mos(cell, "nmosHV", 10, 0.45, 43.7, switch_top)
    ulim2 = Mos(cell, "nmosHV", 150, 2, ulsw2.strips[-1] + 0.75, lower_top, ng=5)
    ulsw3 = Mos(cell, "nmosHV", 10, 0.45, ulim2.strips[-1] + 0.75, switch_top)
    ulim3 = Mos(cell, "nmosHV", 150, 2, ulsw3.strips[-1] + 0.75, lower_top, ng=5)
    for device in (ulim2, ulim3):
        for index in (0, 2, 4):
            device.drop(index, 2.5)
    lim_x = column_c + 0.5
    ulsw2.tap(0, 28.5)
    ulsw3.tap(0, 28.5)
    m2(cell, ulsw2.strips[0], lim_x, 28.5)
    m3(cell, lim_x, 28.5, 49.0)                                              # under_lim
    damper_join(cell, ulsw2, [1], 30.0)
    damper_join(cell, ulim2, [1, 3, 5], 30.0, x1=ulsw2.strips[1])            # under_lim2
    damper_join(cell, ulsw3, [1], 30.0)
    damper_join(cell, ulim3, [1, 3, 5], 30.0, x1=ulsw3.strips[1])            # under_lim3
    damper_gates(cell, [ulim2, ulim3])
    nbias_x = column_d + 0.5
    m2(cell, ulim3.gates[-1][1] - 0.2, nbias_x, ulim3.gate_y)                # nbias
    via(cell, nbias_x, ulim3.gate_y, "Metal2", "Metal3")
    m3(cell, nbias_x, ulim3.gate_y, nbias, ends=False)
    via(cell, nbias_x, nbias, "Metal3", "Metal4")
    ulsw2.gate()
    ulsw3.gate()
    rect(cell, "TGO", 41.7, 1.7, under_end + 0.8, 143.0)

    # RANGE COMPLEMENT
    split = under_end + 1.7
    rangen = Mos(cell, "nmosHV", 1, 0.45, split + 2.6, 12.0)
    rangep = Mos(cell, "pmosHV", 1, 0.4, split + 6.6, 12.0)
    ptap(cell, split + 2.1, split + 4.6, 8.5)
    ntap(cell, split + 6.1, split + 9.1, 8.5)
    rect(cell, "NWell", split + 5.4, 7.8, split + 9.8, 13.0)
    rect(cell, "Metal1", split + 2.6, 0.8, split + 3.4, 9.0)                # vss
    rect(cell, "Metal1", split + 8.2, 9.0, split + 9.0, 41.0)               # vin
    rangen.drop(0, 9.0)
    rangep.drop(0, 9.0)
    rangen.gate()
    rangep.gate()
    m2(cell, split - 0.4, sum(rangep.gates[0]) / 2, rangen.gate_y)           # range
    damper_join(cell, rangen, [1], 11.5, x1=split + 0.4)
    damper_join(cell, rangep, [1], 11.5, x1=split + 0.4)                     # low_range
    m3(cell, split - 0.4, rangen.gate_y, range_, ends=False)
    via(cell, split - 0.4, rangen.gate_y, "Metal2", "Metal3")
    via(cell, split - 0.4, range_, "Metal3", "Metal4")
    m3(cell, split + 0.4, 11.5, low_range, ends=False)
    via(cell, split + 0.4, 11.5, "Metal2", "Metal3")
    via(cell, split + 0.4, low_range, "Metal3", "Metal4")
    rect(cell, "TGO", split + 1.8, 7.8, split + 10.1, 13.2)

    # GATE LINE
    wire(cell, "Metal4", upulse.strips[1], 64.0, split, 64.0)
    wire(cell, "Metal4", split, -7.0, split, 64.0)
    m2(cell, sum(ulsw2.gates[0]) / 2, split - 0.4, ulsw2.gate_y)               # range
    via(cell, split - 0.4, ulsw2.gate_y, "Metal2", "Metal3")

    # OVERSHOOT ARRAYS
    # Well ties run up between the rows, since no P+ diffusion may lie over 20 um from one. The
    # pulse device and its replica share one row as in the undershoot path, with the pulse fingers
    # spread so that both have one centroid.
    well = split + 1.3
    ties = [well + 0.7]
    # The 150 uA unit is drawn as two arrays of 8 and 7 fingers with a tie column between them,
    # and its switch stands next to the replica's unit, whose source it feeds.
    olim2 = Mos(cell, "pmosHV", 500, 2, ties[0] + 1.9, array_top, ng=5)
    olsw2 = Mos(cell, "pmosHV", 20, 0.4, olim2.strips[-1] + 1.05, 62.0)
    ties.append(olsw2.strips[-1] + 1.05)
    olim3 = Mos(cell, "pmosHV", 800, 2, ties[-1] + 1.9, array_top, ng=8)
    ties.append(olim3.strips[-1] + 1.05)
    olim3b = Mos(cell, "pmosHV", 700, 2, ties[-1] + 1.9, array_top, ng=7)
    olsw3 = Mos(cell, "pmosHV", 20, 0.4, olim3b.strips[-1] + 1.05, 62.0)
    ties.append(olsw3.strips[-1] + 1.05)
    olim1 = Mos(cell, "pmosHV", 500, 2, ties[-1] + 1.9, array_top, ng=5)
    oreplica = Mos(cell, "pmosHV", 300, 0.4, olim1.strips[-1] + 1.05, 117.0, ng=4)
    ties.append(oreplica.strips[-1] + 1.05)
    olock = Mos(cell, "pmosHV", 80, 0.4, ties[-1] + 1.9, 122.0)
    row = finger_row(cell, "pmosHV", 40, 0.4, "DRRPRRPRRPRRD", olock.strips[-1] + 0.95, 122.0)
    opulses, orefs = role(row, "P"), role(row, "R")
    ties.append(row[-1][1].strips[-1] + 1.05)
    over_end = ties[-1] + 1.0
    ntap(cell, ties[0], over_end, 40.3)
    for x in ties:
        ntap(cell, x, x + 1.0, 41.6, height=100.4)
        rect(cell, "Metal1", x + 0.16, 41.0, x + 0.84, 41.9)
    rect(cell, "Metal1", ties[0] + 0.16, 141.5, ties[0] + 0.84, 143.6)     # vin
    for device, indices in ((olim3, (0, 2, 4, 6, 8)), (olim3b, (0, 2, 4, 6)), (olim2, (0, 2, 4)), (olim1, (0, 2, 4))):
        for index in indices:
            device.drop(index, 40.8)
    damper_join(cell, olim3, [1, 3, 5, 7], 50.6, x2=olsw3.strips[0])
    damper_join(cell, olim3b, [1, 3, 5, 7], 50.6)
    olsw3.tap(0, 50.6)                                                       # over_lim3
    damper_join(cell, olim2, [1, 3, 5], 50.6, x2=olsw2.strips[0])
    olsw2.tap(0, 50.6)                                                       # over_lim2
    damper_join(cell, olim1, [1, 3, 5], 50.6, x1=olsw3.strips[1], x2=oreplica.strips[4])
    olsw3.tap(1, 50.6)
    for index in (0, 2, 4):
        oreplica.tap(index, 50.6)                                            # over_unit
    damper_join(cell, olsw2, [1], 49.0, x2=olock.strips[0])
    oreplica.tap(1, 49.0)
    oreplica.tap(3, 49.0)
    olock.tap(0, 49.0)                                                       # over_lim
    oreplica.gate()
    m2(cell, oreplica.gates[0][0] + 0.2, oreplica.gates[-1][1] - 0.2, oreplica.gate_y)
    replica_x = sum(oreplica.gates[1]) / 2
    via(cell, replica_x, oreplica.gate_y, "Metal2", "Metal3")
    wire(cell, "Metal3", replica_x, 64.0, replica_x, oreplica.gate_y)
    via(cell, replica_x, 64.0, "Metal3", "Metal4")
    for device in (olim3, olim3b, olim2, olim1):
        xs = damper_gates(cell, [device])
        m3(cell, xs[0], pbias, device.gate_y, ends=False)
        via(cell, xs[0], device.gate_y, "Metal2", "Metal3")
        via(cell, xs[0], pbias, "Metal3", "Metal4")
    for device in (olsw3, olsw2):
        device.gate()
        x = sum(device.gates[0]) / 2
        m3(cell, x, device.gate_y, low_range, ends=False)
        via(cell, x, device.gate_y, "Metal2", "Metal3")
        via(cell, x, low_range, "Metal3", "Metal4")

    # Pulse and replica row: sources on the tie row, drains on tracks below and above the gates
    for device in role(row, "D"):
        dummy(device, 40.8)
    for device in orefs:
        device.drop(0, 40.8)
        device.tie(1)
        device.tap(1, 120.5)
    m2(cell, orefs[0].strips[1], orefs[-1].strips[1], 120.5)
    m3(cell, orefs[-1].strips[1], 120.5, 134.0)
    m2(cell, orefs[-1].strips[1], width - 8.85, 134.0)                         # over_rest
    for device in opulses:
        device.gate()
        device.tap(0, 121.4)
        device.tap(1, 83.0)
    olock.tap(1, 121.4)
    m2(cell, olock.strips[1], opulses[-1].strips[0], 121.4)                  # over_src
    m2(cell, opulses[0].strips[1], opulses[-1].strips[1], 83.0)              # gate
    drain_x = opulses[1].strips[1]
    via(cell, drain_x, 83.0, "Metal2", "Metal4")
    wire(cell, "Metal4", drain_x, 64.0, drain_x, 83.0)
    wire(cell, "Metal4", split, 64.0, drain_x, 64.0)
    gate_x = sum(opulses[-1].gates[0]) / 2
    m2(cell, sum(opulses[0].gates[0]) / 2, gate_x, opulses[0].gate_y)          # over_gate
    rect(cell, "NWell", well, 39.6, over_end + 0.62, 143.2)
    rect(cell, "TGO", well - 0.2, 39.5, over_end + 0.9, 143.4)

    # OVERSHOOT SENSE
    column = width - 40.0
    place(cell, pcell("cmim", w=f"{sense_over}u", l=f"{sense_over}u"), column, 4.0)
    rect(cell, "TopMetal1", column - 26.75, 2.2, column + 2.4, 6.44)        # over_in
    rect(cell, "TopMetal1", column - 5.6, 4.4, column - 3.6, 55.88)
    serpentine(cell, column - 26.0, 4.0, 15, 20.0)                           # xrovr, over_in to over_out
    damper_stack(cell, column - 25.75, 3.2, "Metal1")
    rect(cell, "Metal1", column - 25.98, 3.0, column - 25.52, 3.85)
    rect(cell, "Metal1", column - 6.38, 24.15, column - 5.92, 25.2)
    via(cell, column - 6.15, 25.0, "Metal1", "Metal3")
    m3(cell, column - 6.15, 25.0, 50.9, ends=False)
    via(cell, column - 6.15, 50.9, "Metal2", "Metal3")

    # Feedback capacitor above the self-bias resistor, between the over_in plate and the over_out riser
    place(cell, pcell("cmim", w=f"{feedback_over}u", l=f"{feedback_over}u"), column - 18.5, 28.0)
    rect(cell, "Metal5", column - 8.0, 30.0, column - 4.1, 33.0)            # over_in
    top_via(cell, column - 4.6, 31.5)
    rect(cell, "TopMetal1", column - 14.0, 37.0, column - 12.0, 41.5)       # over_out
    damper_stack(cell, column - 13.0, 40.5, "Metal3")
    # xovrzero, from the top plate up to the over_out riser
    zero_x = column - 10.2
    place(cell, pcell("rhigh", w="0.5u", l="6u"), zero_x, 42.0)
    wire(cell, "Metal3", column - 13.0, 40.5, zero_x + 0.25, 40.5)          # over_zero
    wire(cell, "Metal3", zero_x + 0.25, 40.5, zero_x + 0.25, 41.72)
    via(cell, zero_x + 0.25, 41.72, "Metal1", "Metal3")
    via(cell, zero_x + 0.25, 48.28, "Metal1", "Metal3")
    wire(cell, "Metal3", zero_x + 0.25, 48.28, column - 6.15, 48.28)        # over_out

    # OVERSHOOT INVERTER
    n_top, p_top = 54.5, 80.3
    ptap(cell, column + 1.0, width - 1.3, 43.0)
    osw1, osw2, oenn1, oenn2 = damper_row(cell, "nmosHV", [(10, 0.5, 2), (27.5, 0.5, 5), (10, 0.45, 1), (10, 0.45, 1)],
                                          column + 1.5, n_top)
    oenn1.drop(0, 43.5)
    for index in (0, 2, 4):
        osw2.drop(index, 43.5)
    damper_join(cell, osw1, [0, 2], n_top - 1.2)
    damper_join(cell, oenn1, [1], n_top - 1.2, x1=osw1.strips[0])            # over_snk1
    damper_join(cell, osw2, [1, 3, 5], n_top - 2.4)
    damper_join(cell, oenn2, [0], n_top - 2.4, x1=osw2.strips[1])            # over_pull2
    damper_join(cell, osw1, [1], n_top - 3.6, x1=column - 6.15)
    riser = column + 22.0
    damper_join(cell, oenn2, [1], n_top - 3.6, x1=osw1.strips[1], x2=riser)  # over_out
    damper_gates(cell, [osw1, osw2])
    m2(cell, column - 4.6, osw1.gates[0][0] + 0.2, osw1.gate_y)             # over_in
    damper_stack(cell, column - 4.6, osw1.gate_y, "Metal2")
    oenn1.gate()
    oenn2.gate()
    vin_gate = sum(oenn1.gates[0]) / 2
    range_gate = sum(oenn2.gates[0]) / 2
    wire(cell, "Metal2", vin_gate, oenn1.gate_y, vin_gate, 56.8)
    via(cell, vin_gate, 56.8, "Metal1", "Metal2")                            # vin
    m2(cell, range_gate, width - 1.4, oenn2.gate_y)                           # range
    via(cell, width - 1.4, oenn2.gate_y, "Metal2", "Metal3")

    old1, old2, oenp1, oenp2 = damper_row(cell, "pmosHV", [(40, 2, 2), (110, 2, 5), (10, 0.4, 1), (10, 0.4, 1)],
                                          column + 1.5, p_top)
    ntap(cell, column + 1.0, width - 1.0, 56.3)
    ntap(cell, column + 1.0, width - 1.0, 82.2)                              # latch-up distance
    rect(cell, "NWell", column + 0.3, 55.6, width - 0.3, 83.9)
    oenp1.drop(1, 56.8)
    for index in (0, 2, 4):
        old2.drop(index, 56.8)
    damper_join(cell, old1, [0, 2], p_top - 3.0)
    damper_join(cell, oenp1, [0], p_top - 3.0, x1=old1.strips[0])            # over_src1
    damper_join(cell, old2, [1, 3, 5], p_top - 4.6)
    damper_join(cell, oenp2, [0], p_top - 4.6, x1=old2.strips[1])            # over_load2
    damper_join(cell, old1, [1], p_top - 6.2)
    damper_join(cell, oenp2, [1], p_top - 6.2, x1=old1.strips[1], x2=riser)  # over_out
    xs = damper_gates(cell, [old1, old2])
    wire(cell, "Metal2", xs[0], old1.gate_y, xs[0], 81.7)
    m2(cell, xs[0], width - 0.6, 81.7)                                        # pbias
    via(cell, width - 0.6, 81.7, "Metal2", "Metal3")
    oenp1.gate()
    vss_gate = sum(oenp1.gates[0]) / 2
    via(cell, vss_gate, oenp1.gate_y, "Metal2", "Metal3")
    wire(cell, "Metal3", vss_gate, 43.5, vss_gate, oenp1.gate_y)
    via(cell, vss_gate, 43.5, "Metal1", "Metal3")
    oenp2.gate()
    m2(cell, sum(oenp2.gates[0]) / 2, width - 2.2, oenp2.gate_y)              # low_range
    via(cell, width - 2.2, oenp2.gate_y, "Metal2", "Metal3")
    m3(cell, riser, n_top - 3.6, p_top - 6.2)                                # over_out
    wire(cell, "Metal3", riser, p_top - 6.2, riser, 83.4)
    via(cell, riser, 83.4, "Metal3", "Metal5")
    rect(cell, "Metal5", riser - 0.2, 83.2, riser + 0.2, 84.8)
    rect(cell, "TGO", column + 0.7, 42.6, width - 0.7, 83.5)

    # OVERSHOOT PULSE
    place(cell, pcell("cmim", w=f"{couple_over}u", l=f"{couple_over}u"), column, 85.0)
    top = 85.0 + couple_over
    gate_y = opulses[-1].gate_y
    rect(cell, "TopMetal1", column - 5.6, top - 2.0, width - 4.4, top + 3.5)  # over_gate
    rect(cell, "TopMetal1", gate_x - 1.0, gate_y - 1.0, column - 5.6, gate_y + 1.0)
    damper_stack(cell, gate_x, gate_y, "Metal2")                             # straight onto the pulse gate
    serpentine(cell, column + 2.0, 126.0, 20, 15.0)                          # xorest, over_rest to over_gate
    damper_stack(cell, column + 2.25, top + 2.0, "Metal1")
    rect(cell, "Metal1", column + 2.02, top + 1.8, column + 2.48, 125.85)

    orefn = Mos(cell, "nmosHV", 2.5, 4, width - 9.0, 141.0)
    ptap(cell, width - 7.9, width - 2.6, 135.3)
    orefn.drop(1, 135.8)
    orefn.drop(0, 125.59)
    rect(cell, "Metal1", column + 28.62, 125.59, orefn.strips[0] + 0.08, 125.85)
    via(cell, orefn.strips[0], 134.0, "Metal1", "Metal2")
    orefn.gate()
    nbias_x = sum(orefn.gates[0]) / 2
    m3(cell, nbias_x, nbias, orefn.gate_y, ends=False)
    via(cell, nbias_x, orefn.gate_y, "Metal2", "Metal3")
    via(cell, nbias_x, nbias, "Metal3", "Metal4")
    wire(cell, "Metal3", width - 3.0, 0.8, width - 3.0, 135.8)                 # vss
    via(cell, width - 3.0, 135.8, "Metal1", "Metal3")
    rect(cell, "TGO", width - 9.4, 135.0, width - 2.3, 142.0)

    # UNDERSHOOT HOLD-OFF
    enable_y, block_y = 125.3, 126.5                                        # Metal4 lines across the cell
    # Busy load and the overshoot block inverter sit west of the pulse device, clear of the
    # coupling capacitor's plates. vss rises on Metal5 to keep it off the under_out end of xrund.
    via(cell, 41.7, 0.8, "Metal3", "Metal5")
    wire(cell, "Metal5", 41.7, 0.8, 41.7, 73.0)                              # vss
    oblockn = Mos(cell, "nmosHV", 1, 0.45, 37.5, 80.5)
    oblockn.gate()
    busy_east = sum(oblockn.gates[0]) / 2
    m2(cell, busy_east, ubusy.strips[0], oblockn.gate_y)                      # under_busy
    wire(cell, "Metal3", ubusy.strips[0], oblockn.gate_y, ubusy.strips[0], 81.5)
    via(cell, ubusy.strips[0], oblockn.gate_y, "Metal2", "Metal3")
    ptap(cell, 37.5, 40.2, 68.5)
    oblockn.drop(0, 69.0)
    oblockn.tap(0, 73.0)
    m2(cell, oblockn.strips[0], 41.7, 73.0)                                 # vss
    via(cell, 41.7, 73.0, "Metal2", "Metal5")
    block_x = oblockn.strips[1]
    oblockn.drop(1, 76.0)
    via(cell, block_x, 76.0, "Metal1", "Metal4")
    wire(cell, "Metal4", block_x, 76.0, block_x, block_y)                   # over_block
    rect(cell, "TGO", 36.9, 68.2, 42.6, 83.2)

    ubusyload = Mos(cell, "pmosHV", 2, 4, 25.0, 103.0)
    oblock = Mos(cell, "pmosHV", 1, 0.5, 35.4, 103.0)
    ntap(cell, 25.0, oblock.strips[-1] + 0.15, 98.3)
    rect(cell, "NWell", 24.3, 97.6, 37.3, 103.62)
    rect(cell, "TGO", 24.0, 97.3, 37.6, 104.0)
    ubusyload.drop(1, 98.8)
    damper_strap(cell, ubusyload, oblock, 102.0, 103.0)                      # vin
    rect(cell, "Metal1", 34.84, 102.5, 35.14, 107.2)
    via(cell, 34.99, 107.0, "Metal1", "Metal2")
    m2(cell, 22.34, 34.99, 107.0)
    ubusyload.gate()
    pbias_west = sum(ubusyload.gates[0]) / 2
    via(cell, pbias_west, ubusyload.gate_y, "Metal2", "Metal3")
    m3(cell, pbias_west, ubusyload.gate_y, pbias, ends=False)
    via(cell, pbias_west, pbias, "Metal3", "Metal4")
    ubusyload.tap(0, 101.0)
    m2(cell, ubusyload.strips[0], ubusy.strips[0], 101.0)                    # under_busy
    oblock.gate()
    busy_x = sum(oblock.gates[0]) / 2
    wire(cell, "Metal2", busy_x, 101.0, busy_x, oblock.gate_y)
    rect(cell, "Metal1", oblock.strips[1] - 0.08, 102.25, block_x + 0.2, 102.55)  # over_block
    via(cell, block_x, 102.4, "Metal1", "Metal4")

    # Enable load, next to the lock gate
    uenload = Mos(cell, "pmosHV", 10, 2, 36.0, 132.0)
    ntap(cell, 36.0, uenload.strips[-1] + 0.15, 120.0)
    rect(cell, "NWell", 35.3, 119.3, 39.38, 132.62)
    rect(cell, "TGO", 35.0, 119.0, 39.7, 133.0)
    uenload.drop(0, 120.5)
    rect(cell, "Metal1", 35.85, 131.0, 36.15, 143.8)                        # vin
    uenload.gate()
    pbias_enable = sum(uenload.gates[0]) / 2
    via(cell, pbias_enable, uenload.gate_y, "Metal2", "Metal3")
    m3(cell, pbias_enable, uenload.gate_y, pbias, ends=False)
    via(cell, pbias_enable, pbias, "Metal3", "Metal4")
    ulock.gate()
    enable_x = sum(ulock.gates[0]) / 2
    uenload.tap(1, ulock.gate_y)
    m2(cell, uenload.strips[1], enable_x, ulock.gate_y)                     # under_enable
    via(cell, enable_x, ulock.gate_y, "Metal2", "Metal4")
    wire(cell, "Metal4", enable_x, ulock.gate_y, enable_x, enable_y)

    # OVERSHOOT HOLD-OFF
    # The busy device stands on the east pulse finger's gate poly and source strip, so over_gate
    # needs no track of its own. Its load, the undershoot block and the capacitor sit east of the well.
    pulse = opulses[-1]
    busy_top = pulse.top + 0.76 + 8.0
    obusy = Mos(cell, "pmosHV", 8, 0.4, pulse.strips[0] - 0.15, busy_top)
    rect(cell, "GatPoly", pulse.gates[0][0], pulse.top + 0.4, pulse.gates[0][1], obusy.bottom + 0.04)
    rect(cell, "Metal1", pulse.strips[0] - 0.16, pulse.top - 0.2, pulse.strips[0], obusy.bottom + 0.24)  # over_src
    olock.gate()
    lock_x = sum(olock.gates[0]) / 2
    via(cell, lock_x, olock.gate_y, "Metal2", "Metal3")
    wire(cell, "Metal3", lock_x, olock.gate_y, lock_x, block_y)
    via(cell, lock_x, block_y, "Metal3", "Metal4")
    wire(cell, "Metal4", block_x, block_y, lock_x, block_y)                 # over_block

    base = over_end + 2.0
    busy_y = 128.88
    ptap(cell, base, base + 15.0, 125.0)
    obusyload = Mos(cell, "nmosHV", 2, 8, base, 132.5)
    ublock = Mos(cell, "nmosHV", 1, 0.45, base + 10.4, 128.5)
    obusy.tap(1, busy_y)
    obusyload.drop(0, busy_y)
    via(cell, obusyload.strips[0], busy_y, "Metal1", "Metal2")
    ublock.gate()
    m2(cell, obusy.strips[1], sum(ublock.gates[0]) / 2, busy_y)             # over_busy
    obusyload.drop(1, 125.5)
    ublock.drop(0, 125.5)
    obusyload.gate()
    nbias_east = sum(obusyload.gates[0]) / 2
    via(cell, nbias_east, obusyload.gate_y, "Metal2", "Metal3")
    m3(cell, nbias_east, obusyload.gate_y, nbias, ends=False)
    via(cell, nbias_east, nbias, "Metal3", "Metal4")
    via(cell, ublock.strips[1], 128.0, "Metal1", "Metal4")
    wire(cell, "Metal4", ublock.strips[1], 128.0, ublock.strips[1], enable_y)
    wire(cell, "Metal4", enable_x, enable_y, ublock.strips[1], enable_y)    # under_enable
    rect(cell, "TGO", over_end + 0.8, 124.6, base + 16.3, 133.4)

    # Hold-off capacitor, bottom plate tied to the east vss riser
    place(cell, pcell("cmim", w="3.1u", l="3.1u"), base, 126.2)
    rect(cell, "Metal5", base + 3.0, 126.0, base + 7.4, 127.0)               # vss
    damper_stack(cell, base - 1.6, busy_y, "Metal2")
    rect(cell, "TopMetal1", base - 2.6, busy_y - 1.0, base + 2.81, busy_y + 1.0)  # over_busy, flush with the plate
    via(cell, base + 13.5, 125.5, "Metal1", "Metal5")
    rect(cell, "Metal5", base + 13.1, 125.3, base + 13.9, 130.5)             # vss
    rect(cell, "Metal5", base + 7.0, 125.3, base + 8.9, 130.5)
    rect(cell, "Metal5", base + 7.0, 128.5, width - 2.5, 130.5)
    via(cell, width - 3.0, 129.5, "Metal3", "Metal5")

    # PORTS
    label(cell, "Metal3", "vss", 2.0, 0.8)
    label(cell, "Metal3", "vin", width / 2, 146.0)
    label(cell, "Metal4", "gate", split, -6.8)
    label(cell, "Metal5", "vout", 6.0, -1.75)
    label(cell, "Metal4", "nbias", 0.5, nbias)
    label(cell, "Metal4", "pbias", 0.5, pbias)
    label(cell, "Metal4", "range", 0.5, range_)


# CORE
OTA_ORIGIN = (66.0, 8.0)


def core_width(damper):
    # The damper cell may grow east of its region, so the core ends where the drawn cell ends
    drawn = damper.dbbox()
    if drawn.empty():
        return DAMPER[2]
    return round(DAMPER[0] + drawn.right, 3)


def draw_core(cell, ota, damper):
    width = core_width(damper)
    ox, oy = OTA_ORIGIN
    fb, ota_nbias = oy + 45.0, oy + 12.68

    # RAILS
    rail(cell, 0.0, width, 0.0, 3.0)                 # vss
    rail(cell, 0.0, width, 158.0, 161.0)             # vin

    # SOFT-START CAPACITOR
    place(cell, pcell("cmim", w="58u", l="58u"), 3.0, 7.0)
    for x in (12.0, 32.0, 52.0):
        rect(cell, "Metal5", x - 1.0, 0.5, x + 1.0, 6.6)
        via(cell, x, 1.5, "Metal3", "Metal5")
    rect(cell, "TopMetal1", 56.0, 60.0, 60.6, 68.4)
    top_via(cell, 59.3, 67.3)
    via(cell, 59.3, 67.3, "Metal3", "Metal5")
    wire(cell, "Metal3", 59.3, 67.3, 64.0, 67.3)

    # LOGIC ROWS
    # Ready inverter, soft-start clear, pass-gate hold, precharge, range level shifter and the
    # bleed switches. NMOS terminals rise and PMOS terminals drop on Metal3 to the Metal2
    # tracks between the rows. The bleed's own leg sits in a well at the east end of the NMOS row.
    n_top, p_top = 81.0, 111.2
    ready_n = Mos(cell, "nmosHV", 1, 0.5, 4.0, n_top)
    clear = Mos(cell, "nmosHV", 1, 1, 6.5, n_top)
    hold_sense = Mos(cell, "nmosHV", 2, 2, 9.5, n_top)
    release_n = Mos(cell, "nmosHV", 1, 0.5, 13.5, n_top)
    range_pull = Mos(cell, "nmosHV", 2, 8, 16.0, n_top)
    range_in = Mos(cell, "nmosHV", 8, 1, 26.0, n_top)
    range_n = Mos(cell, "nmosHV", 1, 0.5, 29.0, n_top)
    bleed_sink = Mos(cell, "nmosHV", 10, 8, 31.5, n_top)
    bleed_off = Mos(cell, "nmosHV", 1, 0.45, 41.5, n_top)
    bleed_diode = Mos(cell, "nmosHV", 10, 2, 44.0, n_top)
    bleed_leg = Mos(cell, "pmosHV", 10, 2, 50.3, n_top)
    bleed_pass = Mos(cell, "pmosHV", 1, 0.5, 53.8, n_top)
    ready_p = Mos(cell, "pmosHV", 1, 0.5, 4.0, p_top)
    hold_set = Mos(cell, "pmosHV", 1, 0.5, 6.5, p_top)
    hold_load = Mos(cell, "pmosHV", 2.5, 2, 9.0, p_top)
    release_p = Mos(cell, "pmosHV", 1, 0.5, 13.0, p_top)
    gate_hold = Mos(cell, "pmosHV", 4, 0.4, 15.5, p_top)
    precharge_switch = Mos(cell, "pmosHV", 1, 0.5, 18.0, p_top)
    precharge = Mos(cell, "pmosHV", 10, 2, 20.5, p_top)
    range_load = Mos(cell, "pmosHV", 10, 8, 24.5, p_top)
    range_hyst = Mos(cell, "pmosHV", 30, 8, 34.5, p_top, ng=2)
    hyst_switch = Mos(cell, "pmosHV", 1, 0.5, 53.0, p_top)
    range_p = Mos(cell, "pmosHV", 1, 0.5, 55.5, p_top)
    nmos = [ready_n, clear, hold_sense, release_n, range_pull, range_in, range_n, bleed_sink, bleed_off,
            bleed_diode]
    pmos = [ready_p, hold_set, hold_load, release_p, gate_hold, precharge_switch, precharge, range_load,
            range_hyst, hyst_switch, range_p]
    ptap(cell, 3.0, 47.0, 68.5)
    ntap(cell, 3.6, 57.3, 94.2)
    for unit in nmos + pmos + [bleed_leg, bleed_pass]:
        unit.gate()
    for unit in nmos[:8] + [bleed_diode]:
        unit.drop(0, 69.0)
    bleed_diode.tie(1)
    for unit in (ready_p, hold_set, hold_load, release_p, gate_hold, precharge, range_load, range_p):
        unit.drop(0, 94.7)
    range_hyst.drop(0, 94.7)
    range_hyst.drop(2, 94.7)
    rect(cell, "NWell", 2.9, 93.4, 58.0, 112.2)

    # Bleed leg well, tied up to the vin tie row of the PMOS row
    place(cell, pcell("ntap1", w="1u", l="9u"), 48.4, 71.0)
    rect(cell, "NWell", 47.78, 70.38, 55.6, 81.62)
    rect(cell, "Metal1", 48.48, 79.0, 49.32, 94.5)                       # vin
    rect(cell, "Metal1", 49.2, 75.0, bleed_leg.strips[0] + 0.08, 76.0)
    damper_strap(cell, bleed_leg, bleed_pass, 80.1, 80.9)               # bleed_leg
    rect(cell, "TGO", 2.4, 68.0, 58.5, 112.5)

    # Gate segments
    n_gate, p_gate = n_top + 0.38, p_top + 0.38
    for unit in nmos:
        m2(cell, unit.gates[0][0], unit.gates[-1][1], n_gate)
    m2(cell, 4.34, 7.34, p_gate)                     # ready
    m2(cell, 9.34, 11.34, p_gate)                    # pbias
    m2(cell, 13.34, 14.09, p_gate)                   # soft_low
    m2(cell, 15.0, 18.84, p_gate)                    # release
    m2(cell, 20.84, 51.22, p_gate)                   # pbias
    m2(cell, 53.34, 53.84, p_gate)                   # range_hv
    m2(cell, 55.84, 56.34, p_gate)                   # range_b

    # Drains and local tracks
    n_track, p_track = n_top - 0.5, p_top - 0.5
    for unit, x in ((ready_n, 5.4), (clear, 8.2), (hold_sense, 12.4), (release_n, 15.0), (range_pull, 24.9),
                    (range_in, 28.2), (range_n, 30.6), (bleed_off, 43.0)):
        unit.tap(1, n_track)
        m2(cell, unit.strips[1], x, n_track)
    bleed_sink.tap(1, n_track)
    bleed_off.tap(0, n_track)
    m2(cell, bleed_sink.strips[1], bleed_off.strips[0], n_track)    # bleed_off
    bleed_pass.tap(1, n_track)                                      # bleed_feed
    m2(cell, 53.3, sum(bleed_pass.gates[0]) / 2, n_gate)            # range_b
    for unit, x in ((ready_p, 5.4), (hold_set, 6.6), (hold_load, 12.4), (release_p, 15.0), (gate_hold, 17.0)):
        unit.tap(1, p_track)
        m2(cell, unit.strips[1], x, p_track)
    precharge_switch.tap(0, p_track, top="Metal3")                 # ref_soft
    precharge_switch.tap(1, p_track)
    precharge.tap(1, p_track)
    m2(cell, precharge_switch.strips[1], precharge.strips[1], p_track)   # precharge
    range_load.tap(1, p_track - 1.0)
    hyst_switch.drop(1, p_track - 1.0)
    hyst_switch.tap(1, p_track - 1.0)
    m2(cell, range_load.strips[1], hyst_switch.strips[1], p_track - 1.0)  # range_b
    range_hyst.tap(1, p_track)
    hyst_switch.tap(0, p_track)
    m2(cell, range_hyst.strips[1], hyst_switch.strips[0], p_track)       # hyst
    range_p.tap(1, p_track)
    m2(cell, range_p.strips[1], 57.0, p_track)                           # range_hv

    # Tracks between the rows
    ready, ready_b, soft_low, ref_soft, range_, range_b = 82.4, 83.2, 84.0, 85.6, 86.4, 87.2
    range_hv, nbias, pbias, bleed_feed, gate = 88.0, 88.8, 89.6, 91.2, 92.0
    m2(cell, 0.2, 4.59, ready)
    m2(cell, 5.4, 7.34, ready_b)
    m2(cell, 6.6, 14.09, soft_low)
    m2(cell, 8.2, 64.0, ref_soft)
    m2(cell, 0.2, 26.84, range_)
    m2(cell, 28.2, 56.09, range_b)
    m2(cell, 30.6, 63.5, range_hv)
    m2(cell, 1.0, 32.5, nbias)
    m2(cell, 0.2, 51.64, pbias)
    m2(cell, 45.34, 58.0, bleed_feed)
    m2(cell, 17.0, 64.6, gate)

    # Risers: (x, bottom, top), with a via onto Metal2 at each listed height
    risers = [
        (4.59, n_gate, p_gate, [n_gate, ready, p_gate]),
        (5.4, n_track, p_track, [n_track, ready_b, p_track]),
        (6.6, soft_low, p_track, [soft_low, p_track]),
        (7.34, n_gate, ready_b, [n_gate, ready_b]),
        (8.2, n_track, ref_soft, [n_track, ref_soft]),
        (10.0, pbias, p_gate, [pbias, p_gate]),
        (10.84, n_gate, ref_soft, [n_gate, ref_soft]),
        (12.4, n_track, p_track, [n_track, soft_low, p_track]),
        (14.09, n_gate, p_gate, [n_gate, soft_low, p_gate]),
        (15.0, n_track, p_gate, [n_track, p_track, p_gate]),
        (17.0, n_gate, nbias, [n_gate, nbias]),
        (17.0, gate, p_track, [gate, p_track]),
        (18.15, ref_soft, p_track, [ref_soft]),
        (21.0, pbias, p_gate, [pbias, p_gate]),
        (24.9, n_track, range_, [n_track, range_]),
        (26.84, n_gate, range_, [n_gate, range_]),
        (28.2, n_track, range_b, [n_track, range_b]),
        (29.59, n_gate, range_b, [n_gate, range_b]),
        (30.6, n_track, range_hv, [n_track, range_hv]),
        (32.5, n_gate, nbias, [n_gate, nbias]),
        (36.0, ref_soft, 115.72, [ref_soft]),
        (42.065, n_gate, p_track - 1.0, [n_gate, range_b, p_track - 1.0]),
        (43.0, n_track, 115.72, [n_track]),
        (45.34, n_gate, bleed_feed, [n_gate, bleed_feed]),
        (51.64, n_gate, pbias, [n_gate, pbias]),
        (53.3, n_gate, range_b, [n_gate, range_b]),
        (54.83, n_track, bleed_feed, [n_track, bleed_feed]),
        (53.59, range_hv, p_gate, [range_hv, p_gate]),
        (56.09, range_b, p_gate, [range_b, p_gate]),
        (57.0, range_hv, p_track, [range_hv, p_track]),
        (58.0, bleed_feed, 115.72, [bleed_feed, 115.72]),
        (64.0, oy + 45.8, ref_soft, [oy + 45.8, ref_soft]),
        (63.5, range_hv, 153.0, [range_hv]),
        (1.0, ota_nbias, 150.0, [ota_nbias, nbias]),
        (2.0, pbias, 151.5, [pbias]),
    ]
    for x, bottom, top, stops in risers:
        wire(cell, "Metal3", x, bottom, x, top)
        for y in stops:
            via(cell, x, y, "Metal2", "Metal3")

    # Supplies of the logic rows
    rect(cell, "Metal1", 46.7, 68.53, 63.1, 69.47)   # vss
    rect(cell, "Metal1", 62.3, 1.0, 63.1, 69.47)
    rect(cell, "Metal1", 57.2, 94.23, 61.3, 95.17)   # vin
    rect(cell, "Metal1", 60.5, 94.23, 61.3, 159.0)

    # RESISTOR BANK
    # Soft-start resistors as one 20-segment run from vref to ref_soft, then the bleed filter.
    serpentine(cell, 9.15, 116.0, 20, 36.8)
    serpentine(cell, 42.75, 116.0, 10, 36.8)
    via(cell, 9.4, 115.72, "Metal1", "Metal2")
    m2(cell, 0.2, 9.4, 115.72)                       # vref
    via(cell, 36.0, 115.72, "Metal1", "Metal3")      # ref_soft
    via(cell, 43.0, 115.72, "Metal1", "Metal4")      # bleed_bias
    via(cell, 55.6, 115.72, "Metal1", "Metal2")
    m2(cell, 55.6, 58.0, 115.72)                     # bleed_feed

    # ERROR AMPLIFIER
    place(cell, ota, ox, oy)
    m2(cell, 0.2, ox + 0.5, fb)                      # fb
    m2(cell, 64.0, ox + 0.5, oy + 45.8)              # ref_soft
    m2(cell, 0.2, ox + 0.5, ota_nbias)               # nbias
    rect(cell, "Metal1", ox + 0.5, 1.0, ox + 1.3, oy + 0.6)          # vss
    rect(cell, "Metal1", ox + 58.5, oy + 84.9, ox + 59.3, 159.0)     # vin
    wire(cell, "Metal3", ox + 57.5, oy + 84.3, ox + 57.5, 153.0)     # range_hv
    via(cell, ox + 57.5, 153.0, "Metal3", "Metal4")
    via(cell, 63.5, 153.0, "Metal3", "Metal4")
    m2(cell, ox + 60.0, 127.3, oy + 80.8)            # gate
    via(cell, 127.3, oy + 80.8, "Metal2", "Metal3")
    wire(cell, "Metal3", 127.3, 6.0, 127.3, max(oy + 80.8, gate))
    via(cell, 127.3, 6.0, "Metal3", "Metal4")
    via(cell, 64.6, gate, "Metal2", "Metal4")
    wire(cell, "Metal4", 64.6, gate, 127.3, gate)
    via(cell, 127.3, gate, "Metal3", "Metal4")

    # MILLER COMPENSATION
    # Two 5 pF halves, since one MIM may not exceed 5625 um2. Bottom plates merge into vout.
    miller = pcell("cmim", w="57.28u", l="57.28u")
    place(cell, miller, 134.0, 17.0)
    place(cell, miller, 192.48, 17.0)
    rect(cell, "Metal5", 133.4, 9.0, 250.36, 16.6)
    rect(cell, "TopMetal1", 180.0, 40.0, 205.0, 45.0)
    rect(cell, "TopMetal1", 128.9, 32.5, 145.0, 36.5)
    top_via(cell, 130.0, 34.5)
    place(cell, pcell("rppd", w="1u", l="4u"), 129.5, 30.0)
    via(cell, 130.0, 34.5, "Metal1", "Metal5")       # miller
    via(cell, 130.0, 29.72, "Metal1", "Metal4")      # gate
    wire(cell, "Metal4", 130.0, 6.0, 130.0, 29.72)

    # BLEED
    # Eight 75 um fingers, so the extracted netlist carries eight devices, not sixty.
    bleed_top = 155.0
    bleed = Mos(cell, "nmosHV", 600, 2, 140.0, bleed_top, ng=8)
    cascode = Mos(cell, "nmosHV", 10, 0.5, 167.0, 145.0)
    keeper = Mos(cell, "nmosHV", 1, 8, 173.5, 145.0)
    ptap(cell, 138.0, 172.5, 78.0)
    # Tie columns on both sides keep every portion of the fingers and the cascode within the 20 um
    # latch-up distance (LU.b)
    tie_column(cell, "ptap1", 138.0, 79.0, bleed_top)
    tie_column(cell, "ptap1", 171.5, 79.0, bleed_top)
    bleed.gate()
    cascode.gate()
    for index in range(0, 9, 2):
        bleed.drop(index, 78.5)
    for index in range(1, 9, 2):
        bleed.tap(index, 144.5)
    cascode.tap(0, 144.5)
    keeper.tap(1, 144.5)
    m2(cell, bleed.strips[1], keeper.strips[1], 144.5)      # bleed
    rect(cell, "Metal1", 172.3, 144.1, keeper.strips[0] + 0.08, 144.9)   # vss
    keeper.gate()
    keeper_gate = sum(keeper.gates[0]) / 2
    m3(cell, keeper_gate, keeper.gate_y, 150.0)             # nbias
    via(cell, keeper_gate, 150.0, "Metal3", "Metal4")
    m2(cell, 138.0, bleed.gates[-1][1], bleed.gate_y)       # bleed_bias
    wire(cell, "Metal4", 43.0, 115.72, 138.0, 115.72)
    via(cell, 138.0, 115.72, "Metal3", "Metal4")
    wire(cell, "Metal3", 138.0, 115.72, 138.0, bleed.gate_y)
    via(cell, 138.0, bleed.gate_y, "Metal2", "Metal3")
    m2(cell, cascode.gates[0][0], cascode.gates[0][1], 145.38)  # vin
    via(cell, 167.59, 145.38, "Metal2", "Metal3")
    wire(cell, "Metal3", 167.59, 145.38, 167.59, 159.5)
    cascode.tap(1, 136.5)
    m2(cell, cascode.strips[1], 169.5, 136.5)               # vout
    via(cell, 169.5, 136.5, "Metal2", "Metal3")
    wire(cell, "Metal3", 169.5, 77.0, 169.5, 136.5)
    via(cell, 169.5, 77.0, "Metal3", "Metal5")
    rect(cell, "Metal5", 168.5, 74.5, 170.5, 77.5)
    rect(cell, "Metal1", 132.0, 78.03, 139.3, 78.97)        # vss
    via(cell, 132.3, 78.5, "Metal1", "Metal3")
    wire(cell, "Metal3", 132.3, 1.5, 132.3, 78.5)
    rect(cell, "TGO", 137.5, 77.5, 182.5, 156.7)

    # PULL-UP KEEPER
    # One 200 um gate under the vin rail from the amplifier's pullgate riser into the damper
    # region. Its well tie runs under the rail, its source end lies under the damper's rail, and
    # the gate drops to the bleed's west tie column.
    pull_keeper = pcell("pmosHV", w="0.3u", l="200u", ng="1")
    keeper_x, keeper_y = ox + 44.85, 157.2
    place(cell, pull_keeper, keeper_x, keeper_y)
    ntap(cell, keeper_x, keeper_x + 200.68, 158.6)
    rect(cell, "NWell", keeper_x - 0.62, keeper_y - 0.62, keeper_x + 201.3, 159.84)
    rect(cell, "NWell", ox + 45.2, oy + 147.5, ox + 55.2, keeper_y)     # into the replica well
    rect(cell, "TGO", keeper_x - 0.62, 155.9, keeper_x + 201.3, keeper_y)  # joins the amplifier, bleed and damper
    via(cell, keeper_x + 0.15, keeper_y + 0.15, "Metal1", "Metal3")
    wire(cell, "Metal3", keeper_x + 0.15, oy + 106.68, keeper_x + 0.15, keeper_y + 0.15)  # pullgate
    rect(cell, "GatPoly", 138.3, 155.9, 138.7, keeper_y - 0.1)
    rect(cell, "Cont", 138.42, 156.0, 138.58, 156.16)
    rect(cell, "Metal1", 138.08, 154.8, 138.92, 156.3)                   # vss

    # GATE AND OUTPUT LINES
    rect(cell, "Metal4", 127.1, 5.0, width, 7.0)            # gate
    rect(cell, "Metal5", 133.4, 9.0, width, 12.0)           # vout

    # DAMPER REGION
    # gate (Metal4) and vout (Metal5) run along its bottom edge, vin and vss are the rails,
    # and nbias, pbias and range_hv end on Metal4 at its west edge.
    x1, y1 = DAMPER[:2]
    x2 = width
    place(cell, damper, x1, y1)
    for x in (x1 + 2.0, x2 - 2.0):
        wire(cell, "Metal3", x, 1.5, x, y1)
    for y, start in ((150.0, 1.0), (151.5, 2.0), (153.0, 63.5)):   # nbias, pbias, range_hv
        via(cell, start, y, "Metal3", "Metal4")
        wire(cell, "Metal4", start, y, x1, y)

    # PORTS
    label(cell, "Metal3", "vss", width / 2, 1.5)
    label(cell, "Metal3", "vin", width / 2, 159.5)
    label(cell, "Metal2", "vref", 0.2, 115.72)
    label(cell, "Metal2", "fb", 0.2, fb)
    label(cell, "Metal2", "nbias", 0.2, ota_nbias)
    label(cell, "Metal2", "pbias", 0.2, pbias)
    label(cell, "Metal2", "ready", 0.2, ready)
    label(cell, "Metal2", "range", 0.2, range_)
    label(cell, "Metal4", "gate", width - 0.5, 6.0)
    label(cell, "Metal5", "vout", width - 0.5, 10.5)


ota = layout.create_cell("ldo_ota")
draw_ota(ota)
damper = layout.create_cell("ldo_damper")
draw_damper(damper)
core = layout.create_cell("ldo_core")
draw_core(core, ota, damper)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
