import argparse
import os

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# CUTS BETWEEN METALS
# size, spacing, and enclosure by the metals below and above (the larger of the kit's two values)
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# DEVICE RULES
SD = 0.48            # source/drain strip, contact plus gate clearance
ISLAND_GAP = 0.42    # between diffusion islands of one row
BUS_WIDTH = 0.6      # met2 buses along a row
BUS_PITCH = 1.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell, in a layout of its own or in the given one (a block placed by the core)."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        dbu = self.layout.dbu
        self.cell.shapes(self.index[layer]).insert(db.Box(
            round(snap(x1) / dbu), round(snap(y1) / dbu), round(snap(x2) / dbu), round(snap(y2) / dbu)))

    def label(self, layer, x, y, text):
        dbu = self.layout.dbu
        self.cell.shapes(self.label_index[layer]).insert(
            db.Text(text, db.Trans(round(snap(x) / dbu), round(snap(y) / dbu))))

    def cuts(self, cut, x1, y1, x2, y2):
        """Fills a rectangle with as many cuts as fit, centred."""
        size, space, _, _ = CUTS[cut]
        columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
        left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Via stack from one metal to another over a rectangle that all the metals cover."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for level in range(start, stop + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(start, stop):
            cut = CUT_ABOVE[METALS[level]]
            margin = max(CUTS[cut][2], CUTS[cut][3])
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def fet_row(d, x0, y0, kind, w, l, islands, bottom=None, top=None, lvt=False, rail=None,
            tie=None, span=None, top_spans=None, tap_span=None, tap=True):
    """A row of fingers of length l, bottom of the diffusion at y0.

    Each island is a list alternating strip and gate nets (strip, gate, strip, ... strip) on one
    piece of diffusion, or a pair (width, list) where its width is not w. Strips run down in met1
    to met2 buses below the row, in the order given by bottom (nearest first), except strips of
    the rail net, which run on to the tap strip under the buses. Gates are joined by poly bars
    above the diffusion and run up to met2 buses in the order given by top; a gate on the tie net
    (a dummy) is strapped to the strip beside it instead. A number in place of an island leaves
    that much room for another row. Bottom buses run over span, top buses over top_spans, and
    the bottom tap over tap_span.
    """
    strips, gates, tops = [], [], []
    x = x0
    for island in islands:
        if isinstance(island, (int, float)):
            x += island
            continue
        width, nets = island if isinstance(island, tuple) else (w, island)
        start = x
        for index, net in enumerate(nets):
            if index % 2 == 0:
                strips.append((x + SD / 2, net, width))
                x += SD
            else:
                gates.append((x, net, len(strips), width))
                x += l
        d.box("diff", start, y0, x, y0 + width)
        tops.append(y0 + width)
        x += ISLAND_GAP
    x_end = x - ISLAND_GAP
    y1 = max(tops)
    xa, xb = span or (x0, x_end)
    bottom = bottom or [net for net in dict.fromkeys(net for _, net, _ in strips) if net != rail]
    top = top or [net for net in dict.fromkeys(net for _, net, _, _ in gates) if net != tie]
    result = {"x": (x0, x_end), "bottom": {}, "top": {}, "strips": strips, "y": (y0, y1)}

    # BUSES
    for index, net in enumerate(bottom):
        high = y0 - 0.5 - index * BUS_PITCH
        result["bottom"][net] = (high - BUS_WIDTH, high)
        d.box("met2", xa, high - BUS_WIDTH, xb, high)
    for index, net in enumerate(top):
        low = y1 + 1.0 + index * BUS_PITCH
        result["top"][net] = (low, low + BUS_WIDTH)
        for left, right in top_spans or [(x0, x_end)]:
            d.box("met2", left, low, right, low + BUS_WIDTH)
    bus_low = y0 - 0.5 - len(bottom) * BUS_PITCH + (BUS_PITCH - BUS_WIDTH)
    tap_high = bus_low - 0.4
    tap_low = tap_high - 0.53

    # SOURCE AND DRAIN STRIPS
    for xc, net, width in strips:
        d.cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + width - 0.06)
        d.box("li", xc - 0.165, y0 - 0.02, xc + 0.165, y0 + width + 0.02)
        d.cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + width - 0.06)
        if net == rail:
            d.box("met1", xc - 0.16, tap_low + 0.1, xc + 0.16, y0 + width)
            continue
        low, high = result["bottom"][net]
        d.box("met1", xc - 0.16, low, xc + 0.16, y0 + width)
        d.cuts("via1", xc - 0.075, low + 0.1, xc + 0.075, high - 0.1)

    # GATES
    groups = []
    for xg, net, strip_index, _ in gates:
        if groups and groups[-1]["net"] == net and groups[-1]["strip"] == strip_index - 1 and \
                abs(xg - groups[-1]["right"] - SD) < 1e-6:
            groups[-1]["right"] = xg + l
        else:
            groups.append({"net": net, "left": xg, "right": xg + l, "centres": []})
        groups[-1]["strip"] = strip_index
        groups[-1]["centres"].append(xg + l / 2)
    for xg, _, _, width in gates:
        d.box("poly", xg, y0 - 0.13, xg + l, y1 + 0.75)
    for group in groups:
        left, right, centres = group["left"], group["right"], group["centres"]
        d.box("poly", left - 0.1, y1 + 0.3, right + 0.1, y1 + 0.75)
        for xc in centres:
            d.box("licon", xc - 0.085, y1 + 0.44, xc + 0.085, y1 + 0.61)
            d.box("mcon", xc - 0.085, y1 + 0.44, xc + 0.085, y1 + 0.61)
        d.box("li", centres[0] - 0.165, y1 + 0.36, centres[-1] + 0.165, y1 + 0.69)
        bar_left = min(centres[0] - 0.145, (left + right) / 2 - 0.2)
        bar_right = max(centres[-1] + 0.145, (left + right) / 2 + 0.2)
        if group["net"] == tie:
            # strap the dummy gate to the tie strip on its outer side
            side = [s for s in strips if abs(s[0] - (left - SD / 2)) < 1e-6 and s[1] == tie]
            side = side or [s for s in strips if abs(s[0] - (right + SD / 2)) < 1e-6 and s[1] == tie]
            xs = side[0][0]
            d.box("met1", min(bar_left, xs - 0.16), y1 + 0.38, max(bar_right, xs + 0.16), y1 + 0.67)
            d.box("met1", xs - 0.16, y0 + side[0][2] - 0.3, xs + 0.16, y1 + 0.67)
            continue
        d.box("met1", bar_left, y1 + 0.38, bar_right, y1 + 0.67)
        low, high = result["top"][group["net"]]
        step = max(1, len(centres) // 4)
        for xc in centres[::step]:
            d.box("met1", xc - 0.16, y1 + 0.38, xc + 0.16, high)
            d.cuts("via1", xc - 0.075, low + 0.1, xc + 0.075, high - 0.1)
    npc = []
    for group in groups:
        low = min(group["left"] - 0.1, group["centres"][0] - 0.185)
        high = max(group["right"] + 0.1, group["centres"][-1] + 0.185)
        if npc and low - npc[-1][1] < 0.3:
            npc[-1][1] = high
        else:
            npc.append([low, high])
    for low, high in npc:
        d.box("npc", low, y1 + 0.34, high, y1 + 0.71)

    # IMPLANTS, WELL AND TAP
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    d.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, y1 + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.31, x_end + 0.18, y1 + 0.31)
    y_bottom = bus_low
    y_top = y1 + 1.0 + len(top) * BUS_PITCH
    if tap:
        # a second tap above the gate buses keeps every diffusion within the latch-up distance
        ta, tb = tap_span or (xa, xb)
        result["tap"] = tap_strip(d, ta, tb, tap_low, tap_implant)
        result["top_tap"] = [tap_strip(d, left, right, y_top, tap_implant)
                             for left, right in top_spans or [(x0, x_end)]]
        y_bottom = tap_low
        y_top += 0.93
    if kind == "p":
        ta, tb = tap_span or (xa, xb)
        d.box("nwell", min(ta, x0) - 0.6, y_bottom - 0.6, max(tb, x_end) + 0.6, y_top + 0.6)
    result["box"] = (min(xa, x0), y_bottom, max(xb, x_end), y_top)
    result["span"], result["tap_span"] = (xa, xb), tap_span or (xa, xb)
    result["top_spans"] = top_spans or [(x0, x_end)]
    return result


def tap_strip(d, xa, xb, low, implant):
    """Substrate or well tap from low, 0.53 um high, with its met1 line; returns the line."""
    high = low + 0.53
    d.box("tap", xa, low, xb, high)
    d.cuts("licon", xa + 0.12, low + 0.18, xb - 0.12, high - 0.18)
    d.box("li", xa, low + 0.1, xb, high - 0.1)
    d.cuts("mcon", xa + 0.12, low + 0.18, xb - 0.12, high - 0.18)
    d.box("met1", xa, low + 0.1, xb, high - 0.1)
    d.box(implant, xa - 0.125, low - 0.125, xb + 0.125, high + 0.125)
    return (low + 0.1, high - 0.1)


def mim_unit(d, x, y, size, tab):
    """A cap_mim_m3_1 unit with its lower left corner at (x, y); the bottom plate grows a tab on
    one side (north or south) for its via3 landing. Returns the tab rectangle."""
    d.box("capm", x, y, x + size, y + size)
    grow = 0.14 + 0.14 + 0.2 + 0.09
    south = grow if tab == "south" else 0.14
    north = grow if tab == "north" else 0.14
    d.box("met3", x - 0.14, y - south, x + size + 0.14, y + size + north)
    if tab == "south":
        return (x - 0.14, y - grow, x + size + 0.14, y - 0.14)
    return (x - 0.14, y + size + 0.14, x + size + 0.14, y + size + grow)


def trunk(d, x, buses=(), taps=(), width=0.5, reach=()):
    """A met3 line at x joining met2 buses and met1 tap lines, each given as (low, high), and
    running on without a via into the met3 pads given by reach."""
    spans = list(buses) + list(taps) + list(reach)
    d.box("met3", x - width / 2, min(low for low, _ in spans) - 0.1, x + width / 2,
          max(high for _, high in spans) + 0.1)
    for low, high in buses:
        d.via("met2", "met3", x - width / 2, low, x + width / 2, high)
    for low, high in taps:
        d.via("met1", "met3", x - width / 2, low - 0.1, x + width / 2, high + 0.1)


def below(bottom_count):
    return bottom_count + 1.03


def above(width, top_count):
    return width + 1.0 + top_count + 0.93


def fingers(pattern, kinds, source, dummy=True):
    """Strip and gate nets of two-finger units that share their outer strips (source, gate, drain,
    gate, source ...), one unit per letter of pattern; a dummy at each end when asked."""
    nets = [source]
    if dummy:
        nets += [source, source]
    for letter in pattern:
        gate, drain = kinds[letter]
        nets += [gate, drain, gate, source]
    if dummy:
        nets += [source, source]
    return nets


def islands(pattern, kinds, count, dummy):
    """One island per letter of pattern, each of count fingers with the drain between gates."""
    result = [[dummy, dummy, dummy]]
    for letter in pattern:
        gate, source, drain = kinds[letter]
        nets = [source]
        for index in range(count):
            nets += [gate, drain if index % 2 == 0 else source]
        result.append(nets)
    result.append([dummy, dummy, dummy])
    return result


def row_length(row, l):
    length = 0.0
    for island in row:
        if isinstance(island, (int, float)):
            length += island
            continue
        nets = island[1] if isinstance(island, tuple) else island
        length += (len(nets) + 1) // 2 * SD + len(nets) // 2 * l + ISLAND_GAP
    return length - ISLAND_GAP



def render(gds, png, width=560, height=1200):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def command(cell, draw, description, picture=(560, 1200)):
    """A layout script's command line: draws the cell, writes its GDS and, when asked, a PNG."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--png", help="also render the layout to this PNG")
    args = parser.parse_args()
    d = Drawing(cell)
    draw(d)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    if args.png:
        render(args.gds, args.png, *picture)
