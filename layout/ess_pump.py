import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, and lower and upper metal enclosure of each via
CUT = {
    "via1": (0.15, 0.17, 0.085, 0.085, "met1", "met2"),
    "via2": (0.20, 0.20, 0.085, 0.085, "met2", "met3"),
    "via3": (0.20, 0.20, 0.09, 0.065, "met3", "met4"),
    "via4": (0.80, 0.80, 0.19, 0.31, "met4", "met5"),
}

# DEVICES
SD = 0.29          # contacted source or drain between gates
NMOS = {"fingers": 8, "width": 10.0, "length": 0.35}
PMOS = {"fingers": 8, "width": 6.0, "length": 0.35}
PMOS_LAST = {"fingers": 8, "width": 1.5, "length": 0.35}   # last stage, whose drains are the hold

# FLYING CAPACITORS
UNIT = 30.0
GAP_X, GAP_Y = 3.0, 3.0
PATTERN = ["ABBA", "BAAB", "BAAB", "ABBA"]
PHASE_LINE = 0.5   # met2 in the gap between columns
TAB = 4.0          # height of the via between a bottom plate's side and its phase line
REACH = 0.9        # that plate's met3 beyond its capm; capm.11 wants other met3 1.34 um from a capm
STRAP = 1.6        # met5 in the gap between rows, at the minimum width

STAGE_PITCH = 145.0


def channel(index, branch):
    """Gap beside unit row or column index that carries its branch: even gaps for A, odd for B."""
    return index if (index % 2 == 0) == (branch == "A") else index + 1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


class Layout:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centre an array of square cuts in a box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, name, x0, y0, x1, y1):
        """Cuts of one via layer in a box, with both metals around them."""
        size, space, lower, upper, below, above = CUT[name]
        margin = max(lower, upper)
        self.cuts(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
        self.rect(below, x0, y0, x1, y1)
        self.rect(above, x0, y0, x1, y1)

    def stack(self, bottom, top, x0, y0, x1, y1):
        names = ["via1", "via2", "via3", "via4"]
        for name in names[bottom - 1:top - 1]:
            self.via(name, x0, y0, x1, y1)

    # TAP RING
    def ring(self, kind, x0, y0, x1, y1, width=0.41):
        """Tap ring with its outer edge on the box, contacted up to met1."""
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
        for side in sides:
            for layer in ("tap", "li", "met1"):
                self.rect(layer, *side)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        self.rect(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
        self.rect(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        inset = 0.12
        for bx0, by0, bx1, by1 in ((x0 + width, y0, x1 - width, y0 + width),
                                   (x0 + width, y1 - width, x1 - width, y1),
                                   (x0, y0, x0 + width, y1),
                                   (x1 - width, y0, x1, y1)):
            self.cuts("licon", bx0 + inset, by0 + inset, bx1 - inset, by1 - inset, 0.17, 0.17)
            self.cuts("mcon", bx0 + inset, by0 + inset, bx1 - inset, by1 - inset, 0.17, 0.19)

    # MOS WITH FINGERS
    def mos(self, kind, x, y, fingers, width, length):
        """Fingered MOS with all gates on one poly bar above the channel.

        Sources run down to the ring below the channel on met1. Returns where a wire can leave
        the drain bus and the gate pad (both met2), and the diffusion box."""
        pitch = length + SD
        right = x + fingers * length + (fingers + 1) * SD
        top = y + width
        self.rect("diff", x, y, right, top)
        self.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
        self.rect("lvtn", x + SD - 0.18, y - 0.18, right - SD + 0.18, top + 0.18)

        for i in range(fingers):
            gate = x + SD + i * pitch
            self.rect("poly", gate, y - 0.13, gate + length, top + 0.2)
        self.rect("poly", x + SD, top + 0.2, right - SD, top + 0.55)
        self.cuts("licon", x + SD + 0.1, top + 0.29, right - SD - 0.1, top + 0.46, 0.17, 0.17)
        self.rect("npc", x + SD, top + 0.19, right - SD, top + 0.56)
        self.rect("li", x + SD + 0.02, top + 0.29, right - SD - 0.02, top + 0.46)
        self.cuts("mcon", x + SD + 0.1, top + 0.29, right - SD - 0.1, top + 0.46, 0.17, 0.19)
        self.rect("met1", x + SD + 0.02, top + 0.2, right - SD - 0.02, top + 0.53)

        count = int((width - 0.4 - 0.17) / 0.36 + 1e-6) + 1
        first = snap(y + (width - (count - 1) * 0.36 - 0.17) / 2)
        last = first + (count - 1) * 0.36 + 0.17
        middle = snap(y + width / 2)
        drains = []
        for i in range(fingers + 1):
            centre = x + SD / 2 + i * pitch
            for j in range(count):
                for layer in ("licon", "mcon"):
                    self.rect(layer, centre - 0.085, first + j * 0.36, centre + 0.085, first + j * 0.36 + 0.17)
            self.rect("li", centre - 0.085, first - 0.08, centre + 0.085, last + 0.08)
            if i % 2:
                self.rect("met1", centre - 0.13, first - 0.06, centre + 0.13, last + 0.06)
                for offset in (-0.32, 0.0, 0.32):
                    self.rect("via1", centre - 0.075, middle + offset - 0.075,
                              centre + 0.075, middle + offset + 0.075)
                drains.append(centre)
            else:
                self.rect("met1", centre - 0.13, y - 1.01, centre + 0.13, last + 0.06)
        self.rect("met2", drains[0] - 0.2, middle - 0.5, drains[-1] + 0.2, middle + 0.5)

        gate_x = right - SD - 0.6
        for offset in (0.0, -0.32):
            self.rect("via1", gate_x + offset - 0.075, top + 0.29, gate_x + offset + 0.075, top + 0.44)
        self.rect("met2", gate_x - 0.52, top + 0.2, gate_x + 0.2, top + 0.53)
        return {"drain": (drains[0], middle), "gate": (gate_x - 0.16, top + 0.365),
                "box": (x, y, right, top)}

    def nmos_in_deep_nwell(self, x, y, size):
        """NMOS with its p-well ring (IN) inside a deep n-well and n-well ring (OUT)."""
        device = self.mos("n", x, y, **size)
        x0, y0, x1, y1 = device["box"]
        inner = (x0 - 1.01, y0 - 1.01, x1 + 1.01, y1 + 1.46)
        self.ring("p", *inner)

        # the n-well ring reaches 1.2 um inside the deep n-well edge and 0.5 um outside it
        well_in = grow(inner, 0.5)
        deep = grow(well_in, 1.2)
        well_out = grow(deep, 0.5)
        self.rect("dnwell", *deep)
        for box in ((well_out[0], well_out[1], well_out[2], well_in[1]),
                    (well_out[0], well_in[3], well_out[2], well_out[3]),
                    (well_out[0], well_in[1], well_in[0], well_in[3]),
                    (well_in[2], well_in[1], well_out[2], well_in[3])):
            self.rect("nwell", *box)
        band = well_in[0] - well_out[0]
        self.ring("n", *grow(well_out, -(band - 0.41) / 2))

        device["in"] = inner[1] + 0.205
        device["out"] = well_out[1] + band / 2
        device["outline"] = well_out
        return device

    def pmos_pair(self, x, y, size):
        """Two PMOS side by side in one n-well, each in an n-tap ring (OUT)."""
        span = size["fingers"] * size["length"] + (size["fingers"] + 1) * SD
        devices = [self.mos("p", x, y, **size), self.mos("p", x + span + 1.61, y, **size)]
        for device in devices:
            x0, y0, x1, y1 = device["box"]
            self.ring("n", x0 - 1.01, y0 - 1.01, x1 + 1.01, y1 + 1.46)
        x0, y0 = devices[0]["box"][:2]
        x1, y1 = devices[1]["box"][2:]
        well = (x0 - 1.41, y0 - 1.41, x1 + 1.41, y1 + 1.86)
        self.rect("nwell", *well)
        for device in devices:
            device["out"] = y0 - 1.01 + 0.205
        return devices

    # MIM UNIT
    def mim_unit(self, x, y):
        self.rect("capm", x, y, x + UNIT, y + UNIT)
        self.rect("met3", x - 0.2, y - 0.2, x + UNIT + 0.2, y + UNIT + 0.2)
        self.rect("met4", x + 0.195, y + 0.195, x + UNIT - 0.195, y + UNIT - 0.195)
        self.cuts("via3", x + 0.4, y + 0.4, x + UNIT - 0.4, y + UNIT - 0.4, 0.2, 1.8)

    # WIRES
    def stub(self, x, y_from, y_to, end_via="via2", start_via=None, half=0.2):
        """Vertical met2 wire, optionally dropped from met1 and landing on met3."""
        low, high = sorted((y_from, y_to))
        self.rect("met2", x - half, low - 0.2, x + half, high + 0.2)
        if start_via:
            self.rect("via1", x - 0.075, y_from - 0.075, x + 0.075, y_from + 0.075)
        if end_via:
            self.rect("via2", x - 0.1, y_to - 0.1, x + 0.1, y_to + 0.1)


def build(path):
    library = gdstk.Library("esscoldstart", unit=1e-6, precision=1e-9)
    cell = library.new_cell("ess_pump")
    draw = Layout(cell)

    array_width = 4 * UNIT + 3 * GAP_X
    array_height = 4 * UNIT + 3 * GAP_Y
    rail_y = {"PHI1": array_height + 3.0, "PHI2": array_height + 8.0}
    track_y = {"A": -7.5, "B": -4.5}
    bus_y = [-35.0, -31.0]
    row_top = -11.0

    for stage in range(4):
        origin = stage * STAGE_PITCH
        phase = {"A": "PHI1", "B": "PHI2"} if stage % 2 == 0 else {"A": "PHI2", "B": "PHI1"}
        lines = {}

        def gap_x(index):
            return origin + index * (UNIT + GAP_X) - GAP_X / 2

        def gap_y(index):
            return index * (UNIT + GAP_Y) - GAP_Y / 2

        # FLYING CAPACITOR ARRAY
        for row, pattern in enumerate(PATTERN):
            y = row * (UNIT + GAP_Y)
            for column, branch in enumerate(pattern):
                x = origin + column * (UNIT + GAP_X)
                draw.mim_unit(x, y)

                # bottom plate sideways onto its phase line, top plate up or down to its strap
                line = gap_x(channel(column, branch))
                edge, outward = (x, -1) if line < x else (x + UNIT, 1)
                low, high = y + (UNIT - TAB) / 2, y + (UNIT + TAB) / 2
                draw.rect("met3", edge, low, edge + outward * REACH, high)
                draw.rect("met2", line, low, edge + outward * (REACH - 0.35), high)
                cut_x = sorted((edge + outward * (REACH - 0.265), edge + outward * (REACH - 0.065)))
                draw.cuts("via2", cut_x[0], low + 0.2, cut_x[1], high - 0.2, 0.2, 0.3)
                lines.setdefault(line, [low, rail_y[phase[branch]]])

                strap = gap_y(channel(row, branch))
                below = strap < y
                for via_x in (x + 9.6, x + 19.6):
                    draw.rect("via4", via_x, strap - 0.4, via_x + 0.8, strap + 0.4)
                    draw.rect("met4", via_x - 0.19, strap - 0.59 if below else strap + 0.59,
                              via_x + 0.99, y + UNIT / 2)

        # straps along the gaps between rows, A ones from the left spine and B ones from the right
        for index in range(len(PATTERN) + 1):
            strap = gap_y(index)
            if index % 2 == 0:
                draw.rect("met5", origin - 6.0, strap - STRAP / 2, origin + array_width + 1.0, strap + STRAP / 2)
            else:
                draw.rect("met5", origin - 1.0, strap - STRAP / 2, origin + array_width + 6.0, strap + STRAP / 2)

        # phase lines along the gaps between columns, up to the phase rails
        for line, (bottom, rail) in lines.items():
            draw.rect("met2", line - PHASE_LINE / 2, bottom, line + PHASE_LINE / 2, rail + 3.0)
            draw.cuts("via2", line - PHASE_LINE / 2 + 0.15, rail + 0.3, line + PHASE_LINE / 2 - 0.15, rail + 2.7,
                      0.2, 0.3)

        # top-plate spines, dropped to the node tracks
        top = gap_y(len(PATTERN)) + STRAP / 2
        spine = {"A": (origin - 6.0, origin - 3.0), "B": (origin + array_width + 3.0, origin + array_width + 6.0)}
        for branch, (x0, x1) in spine.items():
            ty = track_y[branch]
            draw.rect("met5", x0, ty - 1.0, x1, top)
            draw.stack(3, 5, x0, ty - 1.0, x1, ty + 1.0)

        # SWITCHES
        left = origin + 4.0
        n_height = NMOS["width"] + 6.87
        y_n = row_top - n_height + 3.21
        mna = draw.nmos_in_deep_nwell(left + 3.21, y_n, NMOS)
        mnb = draw.nmos_in_deep_nwell(mna["outline"][2] + 6.0 + 3.21, y_n, NMOS)
        pmos = PMOS_LAST if stage == 3 else PMOS
        y_p = row_top - 1.86 - pmos["width"]
        mpa, mpb = draw.pmos_pair(mnb["outline"][2] + 5.0 + 1.41, y_p, pmos)

        # drains and cross-coupled gates up to the node tracks
        for device, drain, gate in ((mna, "A", "B"), (mnb, "B", "A"), (mpa, "A", "B"), (mpb, "B", "A")):
            draw.stub(device["drain"][0], device["drain"][1], track_y[drain])
            draw.stub(device["gate"][0], device["gate"][1], track_y[gate])
        stubs = [d["drain"][0] for d in (mna, mnb, mpa, mpb)] + [d["gate"][0] for d in (mna, mnb, mpa, mpb)]
        draw.rect("met3", spine["A"][0], track_y["A"] - 0.5, max(stubs) + 0.5, track_y["A"] + 0.5)
        draw.rect("met3", min(stubs) - 0.5, track_y["B"] - 0.5, spine["B"][1], track_y["B"] + 0.5)

        # stage input and output down to the chain buses
        bus_in = bus_y[stage % 2]
        bus_out = bus_y[(stage + 1) % 2]
        for device in (mna, mnb):
            x0 = device["box"][0]
            draw.stub(x0 + 1.5, device["in"], bus_in, start_via="via1")
            draw.stub(x0 + 3.5, device["out"], bus_out, start_via="via1")
        draw.stub(mpa["box"][0] + 1.5, mpa["out"], bus_out, start_via="via1")
        draw.stub(mpb["box"][0] + 1.5, mpb["out"], bus_out, start_via="via1")

    # CHAIN BUSES
    def span(first, last):
        return first * STAGE_PITCH - 6.0, last * STAGE_PITCH + array_width + 6.0

    segments = [(0, 0, 0, "VIN"), (1, 0, 1, "OUT1"), (0, 1, 2, "OUT2"), (1, 2, 3, "OUT3"), (0, 3, 3, "VOUT")]
    for bus, first, last, net in segments:
        x0, x1 = span(first, last)
        y = bus_y[bus]
        draw.rect("met3", x0, y - 1.0, x1, y + 1.0)
        draw.label("met3", net, (x0 + x1) / 2, y)

    # PHASE RAILS
    x0, x1 = span(0, 3)
    for net, y in rail_y.items():
        draw.rect("met3", x0, y, x1, y + 3.0)
        draw.label("met3", net, x0 + 1.0, y + 1.5)

    # SUBSTRATE RING
    ring = (x0 - 4.0, bus_y[0] - 5.0, x1 + 4.0, rail_y["PHI2"] + 7.0)
    draw.ring("p", *ring)
    draw.label("met1", "VSS", ring[0] + 0.2, (ring[1] + ring[3]) / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ess_pump.gds"))
