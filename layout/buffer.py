# ----------------------------------------------------------------------------
# buffer.py : layout of the buffer with replica and compensation
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers library SG13_dev

GDS = ROOT / "build" / "gds" / "buffer.gds"
PLOT = ROOT / "doc" / "plots" / "buffer_layout.png"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickox": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

TRACK_WIDTH = 0.30
TRACK_PITCH = 0.80
STUB_WIDTH = 0.20
RISER_WIDTH = 0.30
RISER_PITCH = 0.80
PIN_LENGTH = 1.0
TIE_MARGIN = 0.03


def nm(value):
    return int(round(value * 1000))


# ============================================================================
# Drawing primitives
# ============================================================================

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.tracks = []
        self.risers = {}
        self.landings = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def pcell(self, name, params, x, y, flip=False):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        """Boxes of one layer of a placed PCell, in um, top-cell coordinates."""
        found = []
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            box = (trans * shape.bbox()).to_dtype(0.001)
            found.append((box.left, box.bottom, box.right, box.top))
        return sorted(found)

    def label(self, name, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))

    # Vias
    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via_array(self, cut, lower, upper, x1, y1, x2, y2, size=0.19, space=0.22, enclosure=0.1):
        """Cuts of one via layer over a rectangle, with both metals around them.

        At most 3 by 3, because larger arrays need a wider cut space.
        """
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)
        pitch = size + space
        columns = min(3, max(1, int((x2 - x1 - 2 * enclosure + space) // pitch)))
        rows = min(3, max(1, int((y2 - y1 - 2 * enclosure + space) // pitch)))
        x0 = (x1 + x2) / 2 - (columns * pitch - space) / 2
        y0 = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for i in range(columns):
            for j in range(rows):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    # Wiring on tracks
    def track(self, net, y):
        """A horizontal Metal2 track; its length follows what lands on it."""
        entry = {"net": net, "y": y, "xs": []}
        self.tracks.append(entry)
        return entry

    def drop(self, track, x, y_from):
        """Metal1 stub from a terminal at (x, y_from) to a track, with its via."""
        self.box("metal1", x - STUB_WIDTH / 2, y_from, x + STUB_WIDTH / 2, track["y"])
        self.via1(x, track["y"])
        track["xs"].append(x)

    def riser(self, net, x, edge=None):
        """A Metal3 riser of net at x; with an edge, it runs on to that
        side of the block and ends in the net's port."""
        self.risers[net] = (x, edge)

    def land(self, net, y):
        """A riser also reaches y, where a via stack lands on it."""
        self.landings[net] = y

    def side_port(self, track, x):
        """Port at the left edge of the block: the track ends in a via to a
        Metal3 pin."""
        y = track["y"]
        self.via2(x, y)
        self.box("metal3", 0.0, y - 0.15, x + 0.15, y + 0.15)
        self.label(track["net"], "metal3", 0.0, y - 0.15, x + 0.15, y + 0.15)
        track["xs"].append(x)

    def finish_wiring(self):
        """Risers on Metal3 join every track of their net; then the tracks are drawn."""
        for net, (x, edge) in self.risers.items():
            ys = [track["y"] for track in self.tracks if track["net"] == net]
            if net in self.landings:
                ys.append(self.landings[net])
            if len(ys) + (edge is not None) < 2:
                raise ValueError(f"riser of {net} joins {len(ys)} track")
            for track in self.tracks:
                if track["net"] == net:
                    self.via2(x, track["y"])
                    track["xs"].append(x)
            low, high = min(ys) - 0.15, max(ys) + 0.15
            if edge is not None:
                low, high = min(low, edge), max(high, edge)
                inward = PIN_LENGTH if edge == low else -PIN_LENGTH
                self.label(net, "metal3", x - RISER_WIDTH / 2, edge, x + RISER_WIDTH / 2, edge + inward)
            self.box("metal3", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
        for track in self.tracks:
            if not track["xs"]:
                raise ValueError(f"track {track['net']} at y = {track['y']} carries nothing")
            half = TRACK_WIDTH / 2
            left, right = min(track["xs"]) - 0.15, max(track["xs"]) + 0.15
            right = max(right, left + 1.0)
            self.box("metal2", left, track["y"] - half, right, track["y"] + half)


# ============================================================================
# Devices
# ============================================================================

def mos(canvas, kind, w, l, ng, x, y, nets, sd_tracks, gate_track, flip=False, gate_offset=0.0):
    """A MOS PCell with its source and drain strips dropped to tracks on one
    side and its gates strapped and dropped to a track on the other.

    nets holds one net per strip, left to right (S D S ... for fingers).
    """
    cell, trans = canvas.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y, flip)
    strips = canvas.shapes_of(cell, trans, "metal1")
    gates = canvas.shapes_of(cell, trans, "gatpoly")
    if len(strips) != len(nets):
        raise ValueError(f"{kind} {w}/{l} x{ng}: {len(strips)} strips for {len(nets)} nets")
    sign = -1 if flip else 1
    active = max(canvas.shapes_of(cell, trans, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strip_end, gate_end = (active[3], active[1]) if flip else (active[1], active[3])

    for (x1, _, x2, _), net in zip(strips, nets):
        canvas.drop(sd_tracks[net], (x1 + x2) / 2, strip_end)

    # Gate strap over the field, one contact per finger
    left, right = gates[0][0], gates[-1][2]
    canvas.box("gatpoly", left, gate_end + sign * 0.10, right, gate_end + sign * 0.62)
    for x1, _, x2, _ in gates:
        centre = (x1 + x2) / 2
        canvas.box("cont", centre - 0.08, gate_end + sign * 0.30, centre + 0.08, gate_end + sign * 0.46)
    canvas.box("metal1", left, gate_end + sign * 0.26, right, gate_end + sign * 0.50)
    canvas.drop(gate_track, (left + right) / 2 + gate_offset, gate_end + sign * 0.38)
    return active


def resistor(canvas, l, x, y, bottom_track, top_track, w=1.0):
    """An rppd bar with its lower head dropped to one track and its upper to another."""
    cell, trans = canvas.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    heads = canvas.shapes_of(cell, trans, "metal1")
    lower, upper = heads[0], heads[-1]
    centre = (lower[0] + lower[2]) / 2
    canvas.drop(bottom_track, centre, lower[1])
    canvas.drop(top_track, centre, upper[3])


def ptap(canvas, x1, y1, x2, y2):
    """Substrate tie strip; its Metal1 is AVSS."""
    canvas.pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)


def ntap(canvas, x1, y1, x2, y2):
    canvas.pcell("ntap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)


# ============================================================================
# Buffer
# ============================================================================

def ring(canvas, x1, y1, x2, y2, width=0.78, gap=0.42):
    """Substrate-tie ring; the corners are joined on Metal1."""
    ptap(canvas, x1, y1, x2, y1 + width)
    ptap(canvas, x1, y2 - width, x2, y2)
    for x in (x1, x2 - width):
        ptap(canvas, x, y1 + width + gap, x + width, y2 - width - gap)
        canvas.box("metal1", x + 0.14, y1 + 0.2, x + width - 0.14, y2 - 0.2)


def stack_to_metal3(canvas, x, y):
    """A Metal5 pad down to the Metal3 riser at x: via4 array, Metal4, via3."""
    canvas.via_array("via4", "metal5", "metal4", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    for k in range(-1, 2):
        canvas.box("via3", x - 0.095, y + k * 0.5 - 0.095, x + 0.095, y + k * 0.5 + 0.095)
    canvas.box("metal3", x - RISER_WIDTH / 2, y - 0.8, x + RISER_WIDTH / 2, y + 0.8)


def draw():
    c = Canvas("buffer")
    width, height = 156.0, 97.0
    bus = ["s1", "x", "tail", "d2", "s2", "zg", "xr", "avss", "enb", "pb", "pbb", "en", "avdd", "zc", "out"]
    riser_x = {net: 53.0 + RISER_PITCH * k for k, net in enumerate(bus)}
    edges = {"avss": 0.0, "enb": 0.0, "pb": height, "pbb": height, "en": height, "avdd": height, "out": height}

    # ------------------------------------------------------------ outer ring --
    # Inset by the ties' pSD margin, so that the outline and the ports lie on
    # the block's edge
    ring(c, TIE_MARGIN, TIE_MARGIN, width - TIE_MARGIN, height - TIE_MARGIN)
    avss_outer = c.track("avss", TIE_MARGIN + 0.39)
    c.drop(avss_outer, riser_x["avss"] + 1.5, TIE_MARGIN + 0.39)

    # ------------------------------------------------------ input pair, band A --
    # Two rows, ABBA over BAAB, a dummy at each row end; the lower row's gates
    # face up and the upper row's down, onto shared gate tracks. The tracks
    # are ordered about tail, and the upper row's mirror the lower row's with
    # M1 and M2 exchanged, so x and d2 see the same wiring.
    base = 6.5
    lower = {net: c.track(net, base - 1.0 - TRACK_PITCH * k) for k, net in enumerate(["s1", "x", "tail", "d2", "s2", "avdd"])}
    gates = {net: c.track(net, base + 11.1 + TRACK_PITCH * k) for k, net in enumerate(["inp", "tail", "inn"])}
    upper_base = base + 23.8
    upper = {net: c.track(net, upper_base + 1.0 + TRACK_PITCH * k) for k, net in enumerate(["s2", "d2", "tail", "x", "s1"])}
    pair = {"A": (["s1", "x"], "inp"), "B": (["s2", "d2"], "inn"), "D": (["tail", "tail"], "tail")}
    for row, order, flip, tracks, offset in (
            (base, "DABBAD", False, lower, -0.3),
            (upper_base, "DBAABD", True, upper, 0.3)):
        for k, name in enumerate(order):
            nets, gate = pair[name]
            mos(c, "pmosHV", 10, 1, 1, 5.6 + 2.6 * k, row, nets, tracks, gates[gate], flip, offset)
    for x in (3.0, 21.3):
        ntap(c, x, base + 0.5, x + 1.0, upper_base - 0.5)
        c.drop(lower["avdd"], x + 0.5, base + 0.66)
    c.box("nwell", 2.4, base - 0.9, 22.9, upper_base + 0.9)

    # Input ports, a mirrored pair of equal length
    reach = max(max(gates["inp"]["xs"]), max(gates["inn"]["xs"]))
    for net in ("inp", "inn"):
        gates[net]["xs"].append(reach)
        c.side_port(gates[net], 0.5)

    # Degeneration, each resistor as two halves in series, ABBA
    middle = {net: c.track(net, base + 7.3 + TRACK_PITCH * k) for k, net in enumerate(["mid1", "mid2"])}
    for k, (bottom, top) in enumerate((("tail", "mid1"), ("tail", "mid2"), ("s2", "mid2"), ("s1", "mid1"))):
        resistor(c, 6, 25.0 + 2.4 * k, base, lower[bottom], middle[top])

    # ------------------------------------------------------- NMOS, band B --
    ring(c, 1.6, 35.5, 49.0, 76.1)
    avss_inner = c.track("avss", 35.89)
    c.drop(avss_inner, 48.0, 35.89)

    low_base = 41.7
    high_base = low_base + 30.3
    low = {net: c.track(net, low_base - 1.0 - TRACK_PITCH * k) for k, net in enumerate(["d2", "avss", "x", "zc", "zg", "xr"])}
    middle_gates = {net: c.track(net, low_base + 9.2 + TRACK_PITCH * k) for k, net in enumerate(["zg", "enb", "d2", "avss", "x", "xr"])}
    high = {net: c.track(net, high_base + 1.0 + TRACK_PITCH * k) for k, net in enumerate(["out", "avss", "xr"])}

    # Mirror interdigitated ABBA
    for k, drain in enumerate(("d2", "x", "x", "d2")):
        mos(c, "nmosHV", 7, 3, 1, 4.0 + 4.6 * k, low_base, ["avss", drain], low, middle_gates["d2"])

    # Clamps
    for k, drain in enumerate(("x", "zc", "zg")):
        mos(c, "nmosHV", 1, 0.6, 1, 23.0 + 2.4 * k, low_base, [drain, "avss"], low, middle_gates["enb"])

    # Mz's four fingers around Mr1's one, all of one size and orientation,
    # between tied-off dummies
    units = {"Z": (["x", "zc"], "zg"), "R": (["xr", "zg"], "zg"), "D": (["avss", "avss"], "avss")}
    for k, name in enumerate("DZZRZZD"):
        nets, gate = units[name]
        mos(c, "nmosHV", 2, 1, 1, 30.6 + 2.4 * k, low_base, nets, low, middle_gates[gate])

    # Second stage in two halves with Mr2 at its centre, on M5's finger
    x = 4.0
    for w, ng, nets, gate in (
            (160, 10, ["avss", "out"] * 5 + ["avss"], "x"),
            (64, 4, ["avss", "xr"] * 2 + ["avss"], "xr"),
            (160, 10, ["avss", "out"] * 5 + ["avss"], "x")):
        active = mos(c, "nmosHV", w, 1, ng, x, high_base, nets, high, middle_gates[gate], flip=True)
        x = active[2] + 1.2
    c.box("thickox", 3.3, low_base - 0.7, 47.4, high_base + 0.7)

    # ---------------------------------------------------- AVDD PMOS, band C --
    top_base = 80.7
    sources = {net: c.track(net, top_base - 1.0 - TRACK_PITCH * k) for k, net in enumerate(["avdd", "out", "tail", "zg", "pb"])}
    top_gates = {net: c.track(net, top_base + 10.2 + TRACK_PITCH * k) for k, net in enumerate(["pb", "pbb", "en"])}
    # Output PMOS and its boost fingers, the pull-up, then the tail and the
    # replica source, each beside its boost finger
    x = 4.0
    for w, l, ng, nets, gate in (
            (216, 1, 24, ["avdd", "out"] * 12 + ["avdd"], "pb"),
            (45, 1, 5, ["avdd", "out"] * 3, "pbb"),
            (2, 0.5, 1, ["avdd", "pb"], "en"),
            (36, 1, 4, ["avdd", "tail"] * 2 + ["avdd"], "pb"),
            (3.6, 1, 1, ["avdd", "tail"], "pbb"),
            (18, 1, 2, ["avdd", "zg", "avdd"], "pb"),
            (3.6, 1, 1, ["avdd", "zg"], "pbb")):
        active = mos(c, "pmosHV", w, l, ng, x, top_base, nets, sources, top_gates[gate])
        x = active[2] + 1.2
    ntap(c, 4.0, top_base + 12.8, x - 1.2, top_base + 13.8)
    avdd_tie = c.track("avdd", top_base + 13.3)
    c.drop(avdd_tie, x - 2.2, top_base + 13.3)
    c.box("nwell", 2.4, top_base - 0.9, x, top_base + 14.6)
    c.box("thickox", 2.4, top_base - 0.9, x, top_base + 14.6)

    # -------------------------------------------------------- compensation --
    # Top plate (zc) faces the Mz side, bottom plate on VOUT
    c.pcell("cmim", {"w": "58u", "l": "58u"}, 66.0, 10.0)
    zc_y, out_y = 60.0, 50.0
    zc_x, out_x = riser_x["zc"], riser_x["out"]
    stack_to_metal3(c, zc_x, zc_y)
    c.box("topmetal1", zc_x - 1.5, zc_y - 1.0, 66.5, zc_y + 1.0)
    for x in (zc_x - 0.63, zc_x + 0.21):
        c.box("topvia1", x, zc_y - 0.21, x + 0.42, zc_y + 0.21)
    stack_to_metal3(c, out_x, out_y)
    c.box("metal5", out_x, out_y - 1.0, 66.0, out_y + 1.0)
    c.land("zc", zc_y)
    c.land("out", out_y)

    # ------------------------------------------------- start-charge plates --
    # Two columns right of Cc, one plate group to a net. The tops join Cc's
    # top plate on TopMetal1; bottoms of a group merge across the 0.8 um gap,
    # and each group drops to a Metal3 riser that ends in its port below.
    pitch, unit = 13.0, 10.0
    columns = {"a": 126.0, "b": 139.0}
    plates = [("a", k, "pre7", unit) for k in range(4)] + [
        ("b", 0, "pre6", unit), ("b", 1, "pre6", unit), ("b", 2, "pre5", unit), ("b", 3, "preb", 12.0)]
    for column, row, net, size in plates:
        x0, y0 = columns[column], 10.0 + pitch * row
        c.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x0, y0)
        c.box("topmetal1", 123.0, y0 + 4.5, x0 + 2.0, y0 + 6.5)
    for column, first, last in (("a", 0, 3), ("b", 0, 1)):
        x0 = columns[column]
        for row in range(first, last):
            c.box("metal5", x0 - 0.6, 10.0 + pitch * row + unit, x0 + unit + 0.6, 10.0 + pitch * (row + 1))
    a_right, b_right = columns["a"] + unit + 0.6, columns["b"] + unit + 0.6
    for net, x, y, tab in (("pre7", 131.5, 7.0, (125.4, 5.8, a_right, 9.4)),
                           ("pre6", 144.5, 7.0, (138.4, 5.8, b_right, 9.4)),
                           ("pre5", 153.0, 41.5, (b_right - 0.1, 40.3, 154.2, 42.7)),
                           ("preb", 154.0, 55.0, (151.5, 53.8, 155.2, 56.2))):
        c.box("metal5", *tab)
        stack_to_metal3(c, x, y)
        c.land(net, y)
        c.riser(net, x, 0.0)

    # ------------------------------------------------------- wiring, ports --
    for net, x in riser_x.items():
        c.riser(net, x, edges.get(net))
    c.finish_wiring()
    return c


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 640)


def main():
    canvas = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    canvas.layout.write(str(GDS), options)
    print(f"wrote {GDS.relative_to(ROOT)}")
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    plot(GDS, PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
