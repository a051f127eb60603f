import os
import sys

import klayout.db as db

# The kit's PCells register the SG13_dev library on import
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
    gain_switch = Mos(cell, "nmosHV", 2, 0.45, 51.4, mirror_top)
    inverter_n = Mos(cell, "nmosHV", 1, 0.45, 53.5, mirror_top)
    ptap(cell, 2.5, 55.0, 46.6)
    for unit in (diode_a, sink_a, sink_b, diode_b, sense, excess, inverter_n):
        unit.gate()
        unit.drop(0, 47.1)
    gain_switch.gate()
    diode_a.tie(1)
    diode_b.tie(1)
    excess.tie(1)
    gate_y = mirror_top + 0.38
    m2(cell, 3.2, 29.9, gate_y)                      # turn
    m2(cell, 31.2, 33.34, gate_y)                    # excess
    m2(cell, 51.5, 53.1, gate_y)                     # rangeb
    m2(cell, 53.9, 57.5, gate_y)                     # range

    sink_a.tap(1, 61.9)
    sink_b.tap(1, 61.9)
    m2(cell, sink_a.strips[1], sink_b.strips[1], 61.9)   # out
    sense.tap(1, 62.9)
    excess.tap(1, 62.9)
    m2(cell, sense.strips[1], excess.strips[1], 62.9)     # excess
    gain_switch.tap(0, 62.9)
    m2(cell, 45.0, gain_switch.strips[0], 62.9)          # pullgate
    gain_switch.tap(1, 61.9)
    m2(cell, 47.8, gain_switch.strips[1], 61.9)          # lowgain
    inverter_n.tap(1, 62.9)
    m2(cell, 52.9, 56.3, 62.9)                           # rangeb
    m3(cell, 52.9, 62.9, gate_y)

    # LOAD ROW
    # Loads and mirrors in 12/3 units, common-centroid S L1 L2 T T L2 L1 S.
    load_top = 82.3
    sense_p = Mos(cell, "pmosHV", 12, 3, 3.0, load_top)
    units = {}
    for x, name in zip([7.6 + 4.6 * index for index in range(8)],
                       ["source_a", "load1_a", "load2_a", "turn_a", "turn_b", "load2_b", "load1_b", "source_b"]):
        units[name] = Mos(cell, "pmosHV", 12, 3, x, load_top)
    pull_diode = Mos(cell, "pmosHV", 1, 0.5, 44.6, load_top)
    inverter_p = Mos(cell, "pmosHV", 1, 0.5, 54.4, load_top)
    ntap(cell, 2.7, 55.7, 65.3)
    for unit in [sense_p, pull_diode, inverter_p] + list(units.values()):
        unit.gate()
        unit.drop(0, 65.8)
    for name in ("load1_a", "load1_b", "load2_a", "load2_b"):
        units[name].tie(1)
    pull_diode.tie(1)
    gate_y = load_top + 0.38
    m2(cell, 3.2, 15.7, gate_y)                      # d1
    m2(cell, 17.0, 34.1, gate_y)                     # d2
    m2(cell, 35.4, 43.3, gate_y)                     # d1
    m2(cell, 44.8, 45.2, gate_y)                     # pullgate
    m2(cell, 54.6, 57.5, gate_y)                     # range

    inverter_p.tap(1, 81.8)
    m2(cell, inverter_p.strips[1], 56.3, 81.8)           # rangeb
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
    replica = Mos(cell, "pmosHV", 60, 0.4, 48.0, 146.3)
    pull = Mos(cell, "pmosHV", 20, 0.5, 50.4, 106.3)
    ptap(cell, 2.5, 16.7, 84.3)
    ntap(cell, 45.9, 54.5, 84.3)
    # The west tie keeps the top of the replica within the 20 um latch-up distance (LU.a)
    place(cell, pcell("ntap1", w="1u", l="62u"), 45.9, 85.3)
    rect(cell, "Metal1", 45.98, 84.8, 46.82, 85.8)
    for unit in (leg, limit, gain_high, gain_low, replica, pull):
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
    m2(cell, limit.strips[1], gain_low.strips[0], 110.0)  # limit
    gain_high.tap(1, 96.0)
    m2(cell, gain_high.strips[1], 45.0, 96.0)        # pullgate
    gain_low.tap(1, 98.0)
    m2(cell, gain_low.strips[1], 47.8, 98.0)         # lowgain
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
    m3(cell, 45.0, 62.9, pull.gate_y)                # pullgate
    for y in (gate_y, 96.0):
        via(cell, 45.0, y, "Metal2", "Metal3")
    m3(cell, 47.8, 61.9, 98.0)                       # lowgain
    m3(cell, 53.5, 80.8, replica.gate_y)             # out
    via(cell, 53.5, 94.0, "Metal2", "Metal3")
    m3(cell, 16.0, 61.9, 80.8)                       # out
    m3(cell, 26.0, mirror_top + 0.38, 79.8)          # turn
    m3(cell, 56.3, 62.9, 81.8)                       # rangeb
    m3(cell, 57.5, 12.68, 84.5, ends=False)          # range
    for y in (12.68, mirror_top + 0.38, gate_y):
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
DAMPER = (258.0, 13.0, 458.0, 158.0)             # region kept free for ldo_damper, core coordinates


def draw_damper(cell):
    pass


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
    # tracks between the rows.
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
    bleed_pass = Mos(cell, "nmosHV", 1, 0.45, 44.0, n_top)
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
            bleed_pass]
    pmos = [ready_p, hold_set, hold_load, release_p, gate_hold, precharge_switch, precharge, range_load,
            range_hyst, hyst_switch, range_p]
    ptap(cell, 3.0, 47.0, 68.5)
    ntap(cell, 3.6, 57.3, 94.2)
    for unit in nmos + pmos:
        unit.gate()
    for unit in nmos[:8]:
        unit.drop(0, 69.0)
    for unit in (ready_p, hold_set, hold_load, release_p, gate_hold, precharge, range_load, hyst_switch,
                 range_p):
        unit.drop(0, 94.7)
    rect(cell, "NWell", 2.9, 93.4, 58.0, 112.2)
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
    bleed_pass.tap(0, n_track)
    m2(cell, 43.8, bleed_pass.strips[0], n_track)                   # bleed_feed
    bleed_pass.tap(1, n_track)
    m2(cell, bleed_pass.strips[1], 45.6, n_track)                   # nbias
    for unit, x in ((ready_p, 5.4), (hold_set, 6.6), (hold_load, 12.4), (release_p, 15.0), (gate_hold, 17.0)):
        unit.tap(1, p_track)
        m2(cell, unit.strips[1], x, p_track)
    precharge_switch.tap(0, p_track, top="Metal3")                 # ref_soft
    precharge_switch.tap(1, p_track)
    precharge.tap(1, p_track)
    m2(cell, precharge_switch.strips[1], precharge.strips[1], p_track)   # precharge
    range_load.tap(1, p_track - 1.0)
    range_hyst.tap(1, p_track - 1.0)
    m2(cell, range_load.strips[1], range_hyst.strips[1], p_track - 1.0)  # range_b
    range_hyst.tap(0, p_track)
    range_hyst.tap(2, p_track)
    hyst_switch.tap(1, p_track)
    m2(cell, range_hyst.strips[0], hyst_switch.strips[1], p_track)       # hyst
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
    m2(cell, 1.0, 45.6, nbias)
    m2(cell, 0.2, 21.0, pbias)
    m2(cell, 43.8, 58.0, bleed_feed)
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
        (43.8, n_track, bleed_feed, [n_track, bleed_feed]),
        (44.565, n_gate, range_hv, [n_gate, range_hv]),
        (45.6, n_track, nbias, [n_track, nbias]),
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
    bleed = Mos(cell, "nmosHV", 600, 2, 140.0, 156.5, ng=8)
    cascode = Mos(cell, "nmosHV", 10, 0.5, 167.0, 145.0)
    ptap(cell, 139.0, 172.5, 79.5)
    # The east tie keeps the cascode within the 20 um latch-up distance (LU.b)
    place(cell, pcell("ptap1", w="1u", l="62u"), 171.5, 80.5)
    rect(cell, "Metal1", 171.58, 80.0, 172.42, 81.0)
    bleed.gate()
    cascode.gate()
    for index in range(0, 9, 2):
        bleed.drop(index, 80.0)
    for index in range(1, 9, 2):
        bleed.tap(index, 144.5)
    cascode.tap(0, 144.5)
    m2(cell, bleed.strips[1], cascode.strips[0], 144.5)     # bleed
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
    rect(cell, "Metal1", 132.0, 79.53, 139.3, 80.47)        # vss
    via(cell, 132.3, 80.0, "Metal1", "Metal3")
    wire(cell, "Metal3", 132.3, 1.5, 132.3, 80.0)
    rect(cell, "TGO", 138.3, 79.0, 173.0, 157.6)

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
