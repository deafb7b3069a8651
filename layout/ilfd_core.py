import math
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# tracking trim, as in analog/ilfd_core.spice (xtrimp, xtrimn), on a coil pad of
# fixed size so that any trim up to the pad's keeps the same wiring
TRIM = 2.31
PAD = 7.875

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut size, spacing and enclosure
# Vias keep the 0.29 um spacing of large arrays everywhere, so that any array is legal.
CUTS = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
        "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.18, 0.07)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ilfd_core")


def rect(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(name, x0, y0, x1, y1):
    size, space, margin = CUTS[name]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, math.floor((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
    rows = max(1, math.floor((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * (size + space), 3)
            y = round(bottom + j * (size + space), 3)
            rect(name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal pads from low to high over one box, with cuts between each pair."""
    lower = METALS.index(low)
    upper = METALS.index(high)
    for level in range(lower, upper + 1):
        rect(METALS[level], x0, y0, x1, y1)
    for level in range(lower, upper):
        cuts(["Via1", "Via2", "Via3", "Via4", "TopVia1"][level], x0, y0, x1, y1)


def label(name, text, x0, y0, x1, y1):
    number, _ = LAYERS[name]
    rect(name, x0, y0, x1, y1)
    top.shapes(layout.layer(number, 2)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    top.shapes(layout.layer(number, 2)).insert(db.DText(text, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def pcell(name, trans, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Mos:
    """One kit nmos with its fingers joined. The gate bar lies above the
    fingers, the sources run out below them and the drains are lifted to
    Metal2 strips. The local origin is the lower left corner of the active,
    and flip mirrors the unit about it, which puts the gate bar below."""

    def __init__(self, x, y, width, fingers, length, flip=False, source_reach=0.9, drain_top=None, bar=1.6):
        self.x, self.y, self.flip = x, y, flip
        self.finger = width / fingers
        self.pitch = length + 0.38
        self.fingers = fingers
        self.width = fingers * self.pitch + 0.3
        self.bar = bar
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        pcell("nmos", trans, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)

        top_edge = self.finger
        for gate in range(fingers):
            left = gate * self.pitch + 0.34
            self.rect("GatPoly", left, top_edge, left + length, top_edge + 0.3)
        self.rect("GatPoly", 0, top_edge + 0.25, self.width, top_edge + 0.61)
        self.rect("Metal1", 0, top_edge + 0.3, self.width, top_edge + bar)
        self.cuts("Cont", 0, top_edge + 0.28, self.width, top_edge + 0.58)

        for strip in range(0, fingers + 1, 2):
            left = strip * self.pitch + 0.07
            self.rect("Metal1", left, -source_reach, left + 0.16, 0)
        for strip in range(1, fingers + 1, 2):
            left = strip * self.pitch + 0.005
            self.rect("Metal1", left, 0, left + 0.29, top_edge)
            self.rect("Metal2", left, 0, left + 0.29, drain_top if drain_top is not None else top_edge)
            self.cuts("Via1", left, 0.05, left + 0.29, top_edge - 0.05)

    def ground_drains(self, reach=0.9):
        """Drain strips carried on Metal1 to the tap row, as the sources are."""
        for strip in range(1, self.fingers + 1, 2):
            left = strip * self.pitch + 0.005
            self.rect("Metal1", left, -reach, left + 0.29, 0)

    def point(self, x, y):
        return self.x + x, self.y - y if self.flip else self.y + y

    def rect(self, name, x0, y0, x1, y1):
        rect(name, *self.point(x0, y0), *self.point(x1, y1))

    def cuts(self, name, x0, y0, x1, y1):
        cuts(name, *self.point(x0, y0), *self.point(x1, y1))

    def band(self, y0, y1):
        """Global y range of a local band."""
        a, b = self.point(0, y0)[1], self.point(0, y1)[1]
        return min(a, b), max(a, b)

    def drains(self, y0, y1):
        """Via2 on every drain strip inside a local band; returns the band."""
        low, high = self.band(y0, y1)
        for strip in range(1, self.fingers + 1, 2):
            left = self.x + strip * self.pitch + 0.005
            cuts("Via2", left, low, left + 0.29, high)
        return low, high

    def gate(self, low, high):
        """Metal1 to Metal3 on the gate bar inside a local band above the fingers."""
        y0, y1 = self.band(self.finger + low, self.finger + high)
        stack(self.x + 0.1, y0, self.x + self.width - 0.1, y1, "Metal1", "Metal3")
        return y0, y1

    def gate_reach(self, x):
        """Gate bar carried on Metal1 to x."""
        y0, y1 = self.band(self.finger + 0.3, self.finger + self.bar)
        rect("Metal1", x, y0, self.x if x < self.x else self.x + self.width, y1)
        return y0, y1


def strap(unit, x, band, bus=None):
    """Metal3 strap over a whole unit to x; Via2 onto a Metal2 bus given as its x range."""
    rect("Metal3", min(unit.x, x), band[0], max(unit.x + unit.width, x), band[1])
    if bus:
        cuts("Via2", bus[0], band[0], bus[1], band[1])


# floorplan, in um; the axis is x = 0, the p half on the left
GAP = 0.5  # half gap between the two columns of a quad
OUT_BUS = (6.4, 7.4)
GATE_BUS = (8.0, 9.0)
VSS_RAIL = (9.6, 10.6)
TAP = (9.7, 10.5)
RESISTOR = 11.5
COUPLER = (14.0, 30.0)
EDGE = 30.6
TOP = 119.5
TAIL_TAPS = (26.5, 33.52)  # tail rows' shared sources; the inner gate bars touch
SWITCH = (37.5, 37.85)
ENABLE = 38.25
TAIL_BUS = 60.5  # cross-coupled pair's shared source
SHUNT = 72.0
INJECTION_TAPS = (79.5, 89.1)
TRIM_Y = 55.0
COUPLER_Y = 77.5
RESISTOR_Y = 80.5
VINJ = (95.5, 96.0)
# the dummy couplers, bias resistors and gate copy mirror the injection side about the vinj feed
MIRROR = sum(VINJ) / 2
DUMMY_FEED = (98.6, 100.3)


def side(span, sign):
    return tuple(sorted(sign * value for value in span))


def tap_row(y, half_width):
    pcell("ptap1", db.DTrans(-half_width, y - 0.39), w=f"{2 * half_width:g}u", l="0.78u")
    rect("Metal1", -TAP[1], y - 0.31, TAP[1], y + 0.31)


# tail capacitor, its top plate carried up the axis on TopMetal1 to the tail bus
pcell("cmim", db.DTrans(-10.0, 0.6), w="20u", l="20u")
rect("TopMetal1", -0.82, 20.0, 0.82, TAIL_BUS + 0.82)
stack(-0.82, TAIL_BUS - 0.82, 0.82, TAIL_BUS + 0.82, "Metal5", "TopMetal1")
stack(-0.3, TAIL_BUS - 0.3, 0.3, TAIL_BUS + 0.3, "Metal1", "Metal5")

# substrate taps along both sides and the vss rails over them
for sign in (-1, 1):
    tap = side(TAP, sign)
    rail = side(VSS_RAIL, sign)
    pcell("ptap1", db.DTrans(tap[0], 22.0), w="0.8u", l="94u")
    rect("Metal5", rail[0], 20.0, rail[1], 22.6)
    stack(rail[0], 21.3, rail[1], 22.5, "Metal1", "Metal5")
    rect("Metal2", rail[0], 21.3, rail[1], 116.0)
    cuts("Via1", tap[0] + 0.2, 23.0, tap[1] - 0.2, 115.5)

# tail, 48 fingers of 2 um in four rows of 12, drains joined by Metal2 over all rows
for centre in TAIL_TAPS:
    tap_row(centre, 5.43)
    for flip in (True, False):
        row = Mos(-5.43, centre - 0.9 if flip else centre + 0.9, 24, 12, 0.5, flip=flip, bar=0.56)
        band = row.gate_reach(-6.3)
        if not (flip and centre == TAIL_TAPS[1]):
            cuts("Via1", -6.3, band[0], -5.8, band[1])
rect("Metal1", -6.3, TAIL_TAPS[0] + 3.2, 5.43, TAIL_TAPS[1] - 3.2)
for strip in range(1, 13, 2):
    left = -5.43 + strip * 0.88 + 0.005
    rect("Metal2", left, TAIL_TAPS[0] - 2.9, left + 0.29, SWITCH[1])
rect("Metal2", -4.545, SWITCH[0], 4.545, SWITCH[1])
label("Metal2", "nbias", -6.3, TAIL_TAPS[0] - 3.5, -5.8, TAIL_TAPS[1] + 3.5)

# enable switch, 2 fingers of 10 um; its drain strip climbs the axis to the tail bus
enable = Mos(-0.66, ENABLE, 20, 2, 0.13, source_reach=0.75, drain_top=TAIL_BUS + 0.3 - ENABLE, bar=0.56)
enable.rect("Metal1", 0.07, -0.75, 1.25, -0.4)
enable.cuts("Via1", 0.07, -0.75, 1.25, -0.4)
band = enable.gate_reach(2.5)
label("Metal1", "en", 1.9, band[0], 2.5, band[1])

# cross-coupled pair, a cross-quad of 2 x 8 um units: p at upper left and lower right
rect("Metal1", -GAP - 1.32, TAIL_BUS - 0.2, GAP + 1.32, TAIL_BUS + 0.2)
for sign in (-1, 1):
    outer, inner = side(OUT_BUS, sign), side(OUT_BUS, -sign)
    x = GAP if sign > 0 else -GAP - 1.32
    upper = Mos(x, TAIL_BUS + 0.9, 16, 2, 0.13)
    lower = Mos(x, TAIL_BUS - 0.9, 16, 2, 0.13, flip=True)
    near = OUT_BUS[1] * sign
    far = -OUT_BUS[1] * sign
    # upper unit: drain to its own side, gate across
    strap(upper, near, upper.drains(2.5, 3.0), outer)
    strap(upper, far, upper.gate(0.3, 0.8) if sign < 0 else upper.gate(1.1, 1.6), inner)
    # lower unit belongs to the other half: gate on its own side, drain across
    band = lower.gate_reach(near)
    cuts("Via1", outer[0], band[0], outer[1], band[1])
    strap(lower, far, lower.drains(2.5, 3.0) if sign < 0 else lower.drains(5.0, 5.5), inner)

# q-lowering shunt across the axis
pcell("rppd", db.DTrans(db.DTrans.R90, db.DVector(5.5, SHUNT)), w="2u", l="11u", b="0")
for sign in (-1, 1):
    pad = side((5.63, 5.93), sign)
    cuts("Via1", pad[0], SHUNT + 0.02, pad[1], SHUNT + 1.98)
    stub = side((5.63, OUT_BUS[0]), sign)
    rect("Metal2", stub[0], SHUNT + 0.02, stub[1], SHUNT + 1.98)

def mirrored(dummy):
    """The y map of the injection side, or of its dummy copy above the vinj feed."""
    return (lambda y: 2 * MIRROR - y) if dummy else (lambda y: y)


def placed(dummy, x, y):
    return db.DTrans(db.DTrans.M0 if dummy else db.DTrans.R0, db.DVector(x, mirrored(dummy)(y)))


def injection_quads(dummy):
    """Two cross-quads of 20 um units (10 fingers of 2 um), each on a shared tap.
    The dummy copy has its drains on the taps and no drain straps."""
    at = mirrored(dummy)
    for centre in INJECTION_TAPS:
        tap_row(at(centre), GAP + 5.4)
        for sign in (-1, 1):
            outer, inner = side(OUT_BUS, sign), side(OUT_BUS, -sign)
            gate_outer, gate_inner = side(GATE_BUS, sign), side(GATE_BUS, -sign)
            x = GAP if sign > 0 else -GAP - 5.4
            # the unit above the tap is on its own side, the one below belongs to the other half
            own = Mos(x, at(centre + 0.9), 20, 10, 0.13, flip=dummy)
            across = Mos(x, at(centre - 0.9), 20, 10, 0.13, flip=not dummy)
            if dummy:
                own.ground_drains()
                across.ground_drains()
            else:
                strap(own, OUT_BUS[1] * sign, own.drains(0.1, 0.45), outer)
                strap(across, -OUT_BUS[1] * sign, across.drains(0.1, 0.45) if sign < 0 else across.drains(1.05, 1.4), inner)
            band = own.gate_reach(GATE_BUS[1] * sign)
            cuts("Via1", gate_outer[0], band[0], gate_outer[1], band[1])
            strap(across, -GATE_BUS[1] * sign, across.gate(1.1, 1.6) if sign < 0 else across.gate(0.3, 0.8), gate_inner)


def coupler_side(sign, dummy):
    """Gate bus, coupler and bias resistor of one half. The coupler's bottom plate
    and the resistor meet the gate bus on Metal3."""
    at = mirrored(dummy)
    gate_bus = side(GATE_BUS, sign)
    rect("Metal2", gate_bus[0], at(INJECTION_TAPS[0] - 4.5), gate_bus[1], at(INJECTION_TAPS[1] + 4.5))

    left = -COUPLER[1] if sign < 0 else COUPLER[0]
    pcell("cmim", placed(dummy, left, COUPLER_Y), w="16u", l="16u")
    feed = (at(RESISTOR_Y - 0.48), at(RESISTOR_Y - 0.08))
    pad = (at(RESISTOR_Y - 0.7), at(RESISTOR_Y + 0.1))
    tab = side((COUPLER[0] + 0.4, COUPLER[0] - 1.6), sign)
    rect("Metal5", tab[0], pad[0], tab[1], pad[1])
    landing = side((COUPLER[0] - 1.1, COUPLER[0] - 1.6), sign)
    stack(landing[0], pad[0], landing[1], pad[1], "Metal3", "Metal5")
    wire = side((COUPLER[0] - 0.4, GATE_BUS[0]), sign)
    rect("Metal3", wire[0], feed[0], wire[1], feed[1])
    cuts("Via2", gate_bus[0], feed[0], gate_bus[1], feed[1])

    body = side((RESISTOR, RESISTOR + 0.5), sign)
    pcell("rppd", placed(dummy, body[0], RESISTOR_Y), w="0.5u", l="10u", b="0")
    stack(body[0] - 0.1, feed[0], body[1] + 0.1, feed[1], "Metal2", "Metal3")
    cuts("Via1", body[0] + 0.02, at(RESISTOR_Y - 0.43), body[1] - 0.02, at(RESISTOR_Y - 0.13))
    rect("Metal2", body[0] + 0.1, at(RESISTOR_Y + 10.13), body[1] - 0.1, at(VINJ[1]))
    cuts("Via1", body[0] + 0.1, at(RESISTOR_Y + 10.13), body[1] - 0.1, at(RESISTOR_Y + 10.43))
    return left


injection_quads(False)
injection_quads(True)

# tank, gate and vinj wiring of each half
for sign, tank, coupler_port in ((-1, "outp", "inp"), (1, "outn", "inn")):
    bus = side(OUT_BUS, sign)
    rail = side(VSS_RAIL, sign)
    rect("Metal2", bus[0], TAIL_BUS - 10.5, bus[1], DUMMY_FEED[1])

    # trim capacitor at the edge, under the coil pad
    left = -EDGE + 0.6 if sign < 0 else EDGE - 0.6 - TRIM
    pcell("cmim", db.DTrans(left, TRIM_Y), w=f"{TRIM:g}u", l=f"{TRIM:g}u")
    pad = -EDGE + 0.6 if sign < 0 else EDGE - 0.6 - PAD
    rect("TopMetal1", pad, TRIM_Y, pad + PAD, TRIM_Y + PAD)
    edge = side((EDGE, EDGE - 2.0), sign)
    label("TopMetal1", tank, edge[0], TRIM_Y + 0.3, edge[1], TRIM_Y + PAD - 0.3)
    inside = pad + PAD - 0.6 if sign < 0 else pad + 0.6
    feed = (TRIM_Y + 2.6, TRIM_Y + 4.3)
    rect("TopMetal1", inside, feed[0], sign * (OUT_BUS[0] - 0.32), feed[1])
    stack(bus[0], feed[0], bus[1], feed[1], "Metal2", "Metal5")
    cuts("TopVia1", bus[0] - 0.32, feed[0], bus[1] + 0.32, feed[1])
    plate = side((EDGE - 0.6 - TRIM, VSS_RAIL[0]), sign)
    rect("Metal5", plate[0], TRIM_Y - 0.6, plate[1], TRIM_Y + 0.4)
    stack(rail[0], TRIM_Y - 0.6, rail[1], TRIM_Y + 0.4, "Metal2", "Metal5")

    # injection coupler, its top plate the input port
    left = coupler_side(sign, False)
    label("TopMetal1", coupler_port, left + 6.0, COUPLER_Y + 6.0, left + 10.0, COUPLER_Y + 10.0)

    # dummy coupler, its top plate on the end of the tank bus
    left = coupler_side(sign, True)
    inside = left + 16.0 - 0.6 if sign < 0 else left + 0.6
    rect("TopMetal1", inside, DUMMY_FEED[0], sign * (OUT_BUS[0] - 0.32), DUMMY_FEED[1])
    stack(bus[0], DUMMY_FEED[0], bus[1], DUMMY_FEED[1], "Metal2", "Metal5")
    cuts("TopVia1", bus[0] - 0.32, DUMMY_FEED[0], bus[1] + 0.32, DUMMY_FEED[1])

    # Metal2 on vss in place of the tank bus beside the dummy gate bus, so that
    # the dummy gates see the neighbours of the injection gates
    at = mirrored(True)
    rect("Metal2", bus[0], DUMMY_FEED[1] + 0.3, bus[1], at(INJECTION_TAPS[0] - 4.5))
    for centre in INJECTION_TAPS:
        cuts("Via1", bus[0], at(centre - 0.31), bus[1], at(centre + 0.31))

    # both resistors' vinj ends
    body = side((RESISTOR, RESISTOR + 0.5), sign)
    cuts("Via2", body[0] + 0.1, VINJ[0], body[1] - 0.1, VINJ[1])

# gate bias feed and the ports on the axis
rect("Metal3", -RESISTOR - 0.4, VINJ[0], RESISTOR + 0.4, VINJ[1])
label("Metal3", "vinj", -0.5, VINJ[0], 0.5, VINJ[1])
label("Metal2", "vss", -VSS_RAIL[1], 90.0, -VSS_RAIL[0], 91.0)
label("TopMetal1", "vdd", -EDGE, TOP - 2.0, EDGE, TOP)

layout.write(sys.argv[1])
