import math
import os
import sys

import gdstk

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # VIA[n] joins metal n and n + 1
POLY = (5, 0)
CONTACT = (6, 0)
NWELL = (31, 0)
TEXT = 25
PIN = 2

# RULES
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.22, 0.06
TOP_VIA_SIZE, TOP_VIA_SPACE = 0.42, 0.42
TOP_VIA_M5, TOP_VIA_TM1 = 0.1, 0.42
PAD_MIN = 0.42  # square landing pads keep every metal above its minimum area
CUT = {1: (0.19, 0.22, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06), 4: (0.19, 0.29, 0.06),
       5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}  # size, space, margin inside a filled rectangle
BUS = 0.6
STRIP = 0.21  # source and drain Metal1 widened so that a Via1 fits
STUB = 0.4
RAIL = 0.33
WIDE_RAIL = 0.75  # two via rows a strip

# FLOORPLAN
ROW_GAP = 1.0
BANK_ORDER = [1, 2, 2, 3, 3, 3, 3, 0, 3, 3, 3, 3, 2, 2, 1]  # bottom to top, MSB units in the middle
UNIT_SIDE = 8.6  # bank unit MIM side, as in pcells.py and the schematic
FIX_SIDE = 25.65  # fixed tank MIM side
UNIT_PITCH = UNIT_SIDE + 2.2
UNIT_X = 1.8 + UNIT_SIDE  # outer edge of a unit MIM from the axis
BIT_X = {3: -11.2, 2: -11.9, 1: -12.6, 0: -13.3}
VSS_X = 56.0


def snap(value):
    return round(value / 0.005) * 0.005


class Core:
    def __init__(self, pcells):
        self.lib = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell("lna_core")
        self.devices = {}
        for name in sorted(os.listdir(pcells)):
            if name.endswith(".gds"):
                source = gdstk.read_gds(os.path.join(pcells, name))
                device = source.top_level()[0]
                self.lib.add(device)
                self.devices[device.name] = device

    # PRIMITIVES
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METAL[level], x0, y0, x1, y1)

    def place(self, name, x, y, mirror=False, rotation=0.0):
        """Place a device; mirror flips it about its own vertical axis before the rotation."""
        if mirror:
            reference = gdstk.Reference(self.devices[name], (x, y), math.pi - rotation, x_reflection=True)
        else:
            reference = gdstk.Reference(self.devices[name], (x, y), rotation)
        self.cell.add(reference)
        return reference

    @staticmethod
    def boxes(reference, layer):
        found = set()
        for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
        return sorted(found)

    def via_array(self, level, x, y, columns=1, rows=1):
        """Via array of one cut level centred on (x, y); returns its half extents."""
        size, space = (TOP_VIA_SIZE, TOP_VIA_SPACE) if level == 5 else (VIA_SIZE, VIA_SPACE)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                left = x - width / 2 + column * (size + space)
                bottom = y - height / 2 + row * (size + space)
                self.rect(VIA[level], left, bottom, left + size, bottom + size)
        return width / 2, height / 2

    def stack(self, x, y, low, high, columns=1, rows=1):
        """Vias from metal low to metal high at (x, y), with landing pads on the metals between and at the ends."""
        for level in range(low, high):
            half_w, half_h = self.via_array(level, x, y, columns, rows)
            for metal_level in (level, level + 1):
                if level == 5:
                    margin = TOP_VIA_M5 if metal_level == 5 else TOP_VIA_TM1
                else:
                    margin = VIA_ENCLOSURE
                pad_w = max(half_w + margin, PAD_MIN / 2)
                pad_h = max(half_h + margin, PAD_MIN / 2)
                self.metal(metal_level, x - pad_w, y - pad_h, x + pad_w, y + pad_h)

    def via_fill(self, level, x0, y0, x1, y1):
        """As many cuts of one level as fit in a rectangle, keeping the larger enclosure of the two metals."""
        size, space, margin = CUT[level]
        pitch = size + space
        columns = int((abs(x1 - x0) - 2 * margin + space) / pitch + 1e-6)
        rows = int((abs(y1 - y0) - 2 * margin + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError("no room for a level %d cut in %s" % (level, (x0, y0, x1, y1)))
        width = columns * pitch - space
        height = rows * pitch - space
        left = (x0 + x1 - width) / 2
        bottom = (y0 + y1 - height) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(VIA[level], x, y, x + size, y + size)

    def plate(self, low, high, x0, y0, x1, y1, fill=True):
        """The same rectangle on metals low to high, filled with vias between them."""
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high) if fill else []:
            self.via_fill(level, x0, y0, x1, y1)

    def label(self, level, x, y, text):
        layer = METAL[level][0]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=TEXT))

    # TRANSISTORS
    def transistor(self, name, x, y, mirror, gate_side, with_rails=True, rail=RAIL):
        """Place a multi-finger MOS with its gate bar; sources (even strips) reach a lower Metal2 rail, drains an upper one."""
        reference = self.place(name, x, y, mirror)
        strips = [b for b in self.boxes(reference, METAL[1]) if b[3] - b[1] > 1.0]
        fingers = self.boxes(reference, POLY)
        top = max(b[3] for b in strips)
        bottom = min(b[1] for b in strips)

        # strips widened for Via1
        for x0, y0, x1, y1 in strips if with_rails else []:
            middle = (x0 + x1) / 2
            self.metal(1, middle - STRIP / 2, bottom, middle + STRIP / 2, top)

        # Rails are single via rows at the finger ends, so that each crosses the other terminal's
        # strips only briefly. The bank's off state is sensitive to the coupling between its switch nodes.
        spans = {"low": (bottom, bottom + rail), "high": (top - rail, top)} if with_rails else {}
        rails = {}
        for side, (y0, y1) in spans.items():
            members = [s for index, s in enumerate(strips) if (index % 2 == 0) == (side == "low")]
            left = min(s[0] for s in members) - 0.1
            right = max(s[2] for s in members) + 0.1
            self.metal(2, left, y0, right, y1)
            rails[side] = (left, y0, right, y1)
            rows = 2 if rail >= WIDE_RAIL else 1
            for strip in members:
                self.via_array(1, (strip[0] + strip[2]) / 2, (y0 + y1) / 2, rows=rows)

        # gate bar
        left = min(f[0] for f in fingers) - 0.1
        right = max(f[2] for f in fingers) + 0.1
        if gate_side == "top":
            poly = (top + 0.15, top + 0.55)
            cut = (top + 0.30, top + 0.46)
            wire = (top + 0.25, top + 0.51)
        else:
            poly = (bottom - 0.55, bottom - 0.15)
            cut = (bottom - 0.46, bottom - 0.30)
            wire = (bottom - 0.51, bottom - 0.25)
        self.rect(POLY, left, poly[0], right, poly[1])
        for f in fingers:
            middle = (f[0] + f[2]) / 2
            self.rect(CONTACT, middle - 0.08, cut[0], middle + 0.08, cut[1])
        self.metal(1, left, wire[0], right, wire[1])
        gate = (left, wire[0], right, wire[1])
        return reference, rails, gate

    def rail_stub(self, rail, x, to_y, bus_level=3):
        """Metal2 from a rail to a bus at to_y, with the via up to the bus."""
        x0, y0, x1, y1 = rail
        start = y0 + 0.1 if to_y > y1 else y1 - 0.1
        self.metal(2, x - STUB / 2, start, x + STUB / 2, to_y)
        self.stack(x, to_y, 2, bus_level, columns=2)

    def gate_stub(self, gate, x, to_y, bus_level=3):
        """Metal1 from a gate bar to a bus at to_y, with the vias up to the bus."""
        x0, y0, x1, y1 = gate
        start = (y0 + y1) / 2
        self.metal(1, x - STUB / 2, start, x + STUB / 2, to_y)
        self.stack(x, to_y, 1, bus_level, columns=2)

    def bus(self, y, x0, x1, level=3):
        self.metal(level, x0, y - BUS / 2, x1, y + BUS / 2)


# INPUT FEED
# Below each input half, from the row down: the gate band (GATE_A), the source band (SOURCE_B), the half's Cgs
# MIM, and under the p halves' MIMs the band that joins the p sources (SOURCE_C).
GATE_A = (-2.45, 0.7)
SOURCE_B = (-7.0, -3.05)
GATE_M1_BOTTOM = -2.6
ISLANDS = 8  # gate via stacks through the source Metal2 a half
CGS_SIDE = 17.1  # each half's Cgs MIM, half of 0.88 pF
CGS_Y = SOURCE_B[0] - CGS_SIDE - 0.5
SOURCE_C = (CGS_Y - 0.6 - 0.6 - 4.0, CGS_Y - 0.6 - 0.6)
TM1_INSET = 0.35  # TopMetal1 of neighbouring halves 1.7 um apart


def input_half(core, side, left, right):
    """Gate and source of one input half down to its own bands, with its Cgs MIM below them."""
    # gate Metal1 under the bar
    core.metal(1, left, GATE_M1_BOTTOM, right, -0.25)

    # Islands carry the gate up through the source Metal2, which runs down past them to the source band.
    pitch = (right - left) / ISLANDS
    islands = [left + (k + 0.5) * pitch for k in range(ISLANDS)]
    island_y = (-2.38, -0.46)
    for x in islands:
        core.metal(2, x - 0.6, island_y[0], x + 0.6, island_y[1])
        core.via_array(1, x, sum(island_y) / 2, columns=2, rows=4)
        core.via_array(2, x, sum(island_y) / 2, columns=2, rows=4)
    core.metal(2, left, -0.21, right, WIDE_RAIL)
    core.metal(2, left, SOURCE_B[0], right, -2.64)
    edges = [left] + [e for x in islands for e in (x - 0.86, x + 0.86)] + [right]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        core.metal(2, x0, -2.64, x1, -0.21)

    # gate band
    core.plate(3, 5, left, GATE_A[0], right, GATE_A[1])
    tm1 = (left + TM1_INSET, right - TM1_INSET)
    core.via_fill(5, tm1[0], GATE_A[0], tm1[1], GATE_A[1])
    core.metal(6, tm1[0], CGS_Y, tm1[1], GATE_A[1])

    # source band
    core.via_fill(2, left, SOURCE_B[0], right, SOURCE_B[1])
    core.plate(3, 5, left, SOURCE_B[0], right, SOURCE_B[1])

    # Cgs, top plate under the gate's TopMetal1, bottom plate joined to the source band's Metal5
    core.place("dev_cgs", (left + right - CGS_SIDE) / 2, CGS_Y)

    if side == "p":
        core.plate(3, 5, left, SOURCE_C[0], right, SOURCE_B[0], fill=False)


def draw(core):
    # INPUT PAIR AND CASCODES
    # Both rows run p n n p, so that the two halves of each side share the row's centre as centroid.
    sides = ["p", "n", "n", "p"]
    input_width = 40 * 0.51 + 0.3
    row_width = 4 * input_width + 3 * ROW_GAP
    centres = [-row_width / 2 + input_width / 2 + i * (input_width + ROW_GAP) for i in range(4)]
    cascode_width = 20 * 0.51 + 0.3

    x_bus = {"p": 5.0, "n": 6.4}
    d_bus = {"p": 13.0, "n": 14.4}
    vdd_bus = 15.8
    input_y, cascode_y = 0.0, 9.4

    for side, centre in zip(sides, centres):
        mirror = centre > 0
        origin = centre + (input_width / 2 if mirror else -input_width / 2)
        _, rails, gate = core.transistor("dev_input", origin, input_y, mirror, "bottom", rail=WIDE_RAIL)
        input_half(core, side, centre - input_width / 2, centre + input_width / 2)
        for dx in (-8.0, -4.0, 0.0, 4.0, 8.0):
            core.rail_stub(rails["high"], centre + dx, x_bus[side])

        origin = centre + (cascode_width / 2 if mirror else -cascode_width / 2)
        _, rails, gate = core.transistor("dev_cascode", origin, cascode_y, mirror, "top", rail=WIDE_RAIL)
        for dx in (-3.0, 3.0):
            core.rail_stub(rails["low"], centre + dx, x_bus[side])
            core.rail_stub(rails["high"], centre + dx, d_bus[side])
        for dx in (-3.0, 3.0):
            core.gate_stub(gate, centre + dx, vdd_bus)

    edge = row_width / 2 + 0.5
    for side in "pn":
        core.bus(x_bus[side], -edge, edge)
        core.bus(d_bus[side], -edge, edge)
    core.bus(vdd_bus, -edge, edge)
    core.label(3, 0, vdd_bus, "vdd")
    for side in "pn":
        sign = -1 if side == "p" else 1
        core.label(3, sign * 30.0, d_bus[side], "d_" + side)

    # INPUT PORTS
    # Every port sits on the axis, so both halves of a side see the same wiring. The n halves join across the
    # axis on their own bands. The p halves join over them, the gates on TopMetal2 and the sources on SOURCE_C.
    half = input_width / 2
    n_inner = centres[2] - half
    core.plate(3, 5, -n_inner, GATE_A[0], n_inner, GATE_A[1], fill=False)
    core.plate(3, 5, -n_inner, SOURCE_B[0], n_inner, SOURCE_B[1], fill=False)
    core.metal(1, -n_inner, GATE_M1_BOTTOM, n_inner, -0.25)
    core.metal(6, -n_inner - TM1_INSET, CGS_Y, n_inner + TM1_INSET, GATE_A[1])
    core.metal(5, -n_inner - 1.2, CGS_Y - 0.6, n_inner + 1.2, SOURCE_B[0])

    p_outer = centres[3] + half
    p_inner = centres[3] - half + TM1_INSET
    gate_tm2 = (-3.16, GATE_A[1])
    core.metal(7, -p_outer + TM1_INSET, gate_tm2[0], p_outer - TM1_INSET, gate_tm2[1])
    for sign in (-1, 1):
        x0, x1 = sorted((sign * p_inner, sign * (p_outer - TM1_INSET)))
        core.via_fill(6, x0, gate_tm2[0], x1, gate_tm2[1])
    core.plate(3, 5, -p_outer, SOURCE_C[0], p_outer, SOURCE_C[1])

    core.label(7, 0.0, -1.2, "g_p")
    core.label(6, 0.0, -1.2, "g_n")
    core.label(5, 0.0, sum(SOURCE_B) / 2, "s_n")
    core.label(5, 0.0, sum(SOURCE_C) / 2, "s_p")

    # SUBSTRATE TIES AND VSS
    for tie_y in (2.8, 7.6):
        core.place("dev_ptap_row", -43.0, tie_y)
        core.metal(1, -VSS_X - 0.5, tie_y + 0.2, VSS_X + 0.5, tie_y + 0.8)
        for sign in (-1, 1):
            core.stack(sign * VSS_X, tie_y + 0.5, 1, 2, columns=2)

    # GATE RESISTORS
    # Both lie in one row below SOURCE_C, the p one with its gate end under the outer p half and the n one
    # with its gate end under the inner n half. Metal1 runs up from each gate end to its half's gate Metal1.
    gate_res_y = SOURCE_C[0] - 2.0
    ends = {}
    for side, x in (("p", -1.5), ("n", 43.0)):
        reference = core.place("dev_rgate", x, gate_res_y, False, math.pi / 2)
        pads = sorted(core.boxes(reference, METAL[1]), key=lambda b: b[0])
        ends[side] = pads
    vg_pads = [ends["p"][-1], ends["n"][-1]]
    for gate_pad in (ends["p"][0], ends["n"][0]):
        core.metal(1, gate_pad[0], gate_pad[1], gate_pad[2], GATE_M1_BOTTOM + 0.1)
    low = min(b[1] for b in vg_pads) - 1.0
    for pad in vg_pads:
        core.metal(1, pad[0], low, pad[2], pad[3])
    core.metal(1, vg_pads[0][0], low, vg_pads[1][2], low + 0.5)
    core.label(1, 0.0, low + 0.25, "vg")

    # VARACTORS
    ntap_y = 17.5
    varactor_y = 19.5
    core.place("dev_ntap_row", -39.0, ntap_y)
    core.rect(NWELL, -40.0, ntap_y - 0.6, 40.0, varactor_y + 5.6)
    core.label(1, 0.0, ntap_y + 0.5, "vtune")
    varactor_width = 42 * 0.88 + 0.3
    for side in "pn":
        sign = -1 if side == "p" else 1
        mirror = side == "n"
        origin = -1.0 - varactor_width if side == "p" else 1.0 + varactor_width
        reference, rails, gate = core.transistor("dev_varactor", origin, varactor_y, mirror, "top",
                                                 with_rails=False)
        for x0, y0, x1, y1 in [b for b in core.boxes(reference, METAL[1]) if b[3] - b[1] > 1.0]:
            middle = (x0 + x1) / 2
            core.metal(1, middle - STRIP / 2, ntap_y + 0.5, middle + STRIP / 2, y0)
        # The gate bar is strapped on every metal along its length, with TopVia1 into the tank plate above.
        strap = (gate[0], gate[1], gate[2], gate[1] + 1.3)
        core.plate(1, 5, *strap)
        core.via_fill(5, *strap)

    # FIXED CAPACITOR
    cf_y = 28.0
    reference = core.place("dev_cfix", -FIX_SIDE / 2, cf_y)
    (bx0, by0, bx1, by1), = core.boxes(reference, METAL[5])
    core.metal(6, -38.0, varactor_y - 0.5, -1.0, cf_y + 2.0)
    core.metal(6, 1.0, varactor_y - 0.5, 38.0, cf_y - 1.8)
    core.metal(6, 15.0, varactor_y - 0.5, 38.0, cf_y + 6.0)
    core.metal(5, bx1 - 0.5, cf_y, 24.0, cf_y + 6.0)
    core.via_fill(5, 15.0, cf_y, 24.0, cf_y + 6.0)

    # BANK
    bank_y = cf_y + FIX_SIDE + 5.0
    tank_n_start = cf_y + FIX_SIDE + 1.8
    core.metal(5, 2.2, by1 - 0.5, 9.6, bank_y - 0.8)
    core.via_fill(5, 2.32, tank_n_start, 9.6, bank_y - 0.8)
    top = bank_y + len(BANK_ORDER) * UNIT_PITCH
    # The spines follow the unit's TopMetal1 plate, because the PCell's inset of that plate changes with the MIM size.
    plate = [p for p in core.devices["dev_cunit"].polygons if (p.layer, p.datatype) == METAL[6]]
    (plate_x0, _), (plate_x1, _) = plate[0].bounding_box()
    core.metal(6, -UNIT_X + plate_x0, cf_y + 20.0, -UNIT_X + plate_x1, top)
    core.metal(6, UNIT_X - plate_x1, tank_n_start, UNIT_X - plate_x0, top)
    core.label(6, -6.0, bank_y - 1.0, "tank_p")
    core.label(6, 6.0, bank_y - 1.0, "tank_n")

    for index, bit in enumerate(BANK_ORDER):
        base = bank_y + index * UNIT_PITCH
        bank_unit(core, base, bit)

    for bit, x in BIT_X.items():
        core.metal(3, x - 0.15, bank_y, x + 0.15, top)
        core.label(3, x, bank_y + 0.5, "b%d" % bit)

    for sign in (-1, 1):
        core.metal(2, sign * VSS_X - 0.5, 2.8, sign * VSS_X + 0.5, top)
    core.label(2, -VSS_X, 20.0, "vss")


def bank_unit(core, base, bit):
    # switch
    origin = -(10 * 0.51 + 0.3) / 2
    reference, rails, gate = core.transistor("dev_switch", origin, base + 4.0, False, "top")

    # capacitors, top plates on the tank
    core.place("dev_cunit", -UNIT_X, base + 1.1)
    core.place("dev_cunit", UNIT_X, base + 1.1, mirror=True)
    low, high = rails["low"], rails["high"]
    core.metal(2, -3.5, low[1], low[2], low[3])
    core.metal(2, high[0], high[1], 3.5, high[3])
    # Each stack lies on its rail's outer side, so that it does not reach over the other node's strips.
    core.stack(-1.2, low[3] - 0.565, 2, 5, columns=2, rows=3)
    core.stack(1.2, high[1] + 0.565, 2, 5, columns=2, rows=3)

    # resistors to vss
    for sign, rail in ((-1, low), (1, high)):
        reference = core.place("dev_rbank", sign * 3.6, base + 0.75, sign > 0, math.pi / 2)
        pads = sorted(core.boxes(reference, METAL[1]), key=lambda b: abs(b[0]))
        near, far = pads[0], pads[-1]
        near_x = (near[0] + near[2]) / 2
        core.metal(2, near_x - 0.2, near[1], near_x + 0.2, rail[3])
        core.stack(near_x, (near[1] + near[3]) / 2, 1, 2)
        core.metal(1, far[0], far[1], far[2], base + 2.8)

    # tie and vss line
    core.place("dev_ptap_unit", -0.5, base + 2.05)
    core.metal(1, -VSS_X - 0.5, base + 2.3, VSS_X + 0.5, base + 2.8)
    for sign in (-1, 1):
        core.stack(sign * VSS_X, base + 2.55, 1, 2, columns=2)

    # gate to its bit line
    x = BIT_X[bit]
    core.metal(1, x, gate[1], gate[0] + 0.5, gate[3])
    core.stack(x, (gate[1] + gate[3]) / 2, 1, 3)


def main():
    pcells, output = sys.argv[1], sys.argv[2]
    core = Core(pcells)
    draw(core)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    core.lib.write_gds(output)


if __name__ == "__main__":
    main()
