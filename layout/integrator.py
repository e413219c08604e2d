#!/usr/bin/env python3
from devices import (BUS_PITCH, BUS_WIDTH, ISLAND_GAP, above, below, command, fet_row, fingers,
                     islands, mim_unit, row_length, trunk)


# OTA
# Fingers per device, from circuits/ota.spice: each size there is the sum of the fingers here.
PAIR = {"A": ("sump", "foldp"), "B": ("sumn", "foldn")}
TAIL_W, PAIR_W, SOURCE_W, CASCODE_P_W, CASCODE_N_W, SINK_W = 10.0, 12.5, 12.5, 18.75, 11.25, 18.0
LVT_GAP = 1.2        # standard-threshold diffusion to an lvtn edge, with margin
BAND_GAP = 0.6


def ota(d, xc, y_top):
    """Folded-cascode OTA in five bands, top to bottom: tail and pair (ABBA), sources and pair
    (BAAB), PMOS cascodes, NMOS cascodes, sinks. Returns the buses the rest of the cell joins."""
    xa, xb = xc - 39.0, xc + 39.0
    info = {"span": (xa, xb)}
    y = y_top

    # TAIL AND PAIR, ABBA
    tail = fingers("TTTTTT", {"T": ("vbp", "tail")}, "vdd")
    pair = fingers("ABBA", PAIR, "tail")
    pair_length = row_length([pair], 1.0)
    side = row_length([tail], 1.0)
    px0 = xc - pair_length / 2
    left0 = px0 - LVT_GAP - side
    gap = 2 * LVT_GAP + pair_length - ISLAND_GAP
    y0 = y - above(PAIR_W, 2)
    segments = [(xa, left0 + side), (xc + pair_length / 2 + LVT_GAP, xb)]
    bottom = ["tail", "foldp", "foldn"]
    info["p1"] = fet_row(d, left0, y0, "p", TAIL_W, 1.0, [tail, gap, tail], bottom=bottom,
                         top=["vbp"], rail="vdd", tie="vdd", span=(xa, xb), top_spans=segments)
    info["pair_a"] = fet_row(d, px0, y0, "p", PAIR_W, 1.0, [pair], bottom=bottom,
                             top=["sump", "sumn"], lvt=True, tie="tail", span=(xa, xb))
    y = y0 - below(len(bottom)) - BAND_GAP

    # SOURCES AND PAIR, BAAB
    sources = {"A": ("vbp", "srcp"), "B": ("vbp", "srcn")}
    y0 = y - above(PAIR_W, 2)
    bottom = ["srcp", "srcn", "tail", "foldp", "foldn", "vbp"]
    info["p2"] = fet_row(d, left0, y0, "p", SOURCE_W, 1.0,
                         [fingers("ABBAAB", sources, "vdd"), gap, fingers("BAABBA", sources, "vdd")],
                         bottom=bottom, top=["vbp"], rail="vdd", tie="vdd", span=(xa, xb),
                         top_spans=segments)
    info["pair_b"] = fet_row(d, px0, y0, "p", PAIR_W, 1.0, [fingers("BAAB", PAIR, "tail")],
                             bottom=bottom, top=["sump", "sumn"], lvt=True, tie="tail", span=(xa, xb))
    y = y0 - below(len(bottom)) - BAND_GAP

    # PMOS CASCODES
    row = islands("ABBAABBAABBA", {"A": ("vbpc", "srcp", "voutp"), "B": ("vbpc", "srcn", "voutn")},
                  4, "vdd")
    y0 = y - above(CASCODE_P_W, 1)
    bottom = ["srcp", "srcn", "voutp", "voutn"]
    info["p3"] = fet_row(d, xc - row_length(row, 0.5) / 2, y0, "p", CASCODE_P_W, 0.5, row,
                         bottom=bottom, top=["vbpc"], rail="vdd", tie="vdd", span=(xa, xb),
                         top_spans=[(xa, xb)])
    y = y0 - below(len(bottom)) - BAND_GAP

    # NMOS CASCODES
    row = islands("ABBAABBA", {"A": ("vbnc", "foldp", "voutp"), "B": ("vbnc", "foldn", "voutn")},
                  2, "vss")
    y0 = y - above(CASCODE_N_W, 1)
    bottom = ["foldp", "foldn", "voutp", "voutn"]
    info["n1"] = fet_row(d, xc - row_length(row, 1.0) / 2, y0, "n", CASCODE_N_W, 1.0, row,
                         bottom=bottom, top=["vbnc"], rail="vss", tie="vss", span=(xa, xb),
                         top_spans=[(xa, xb)])
    y = y0 - below(len(bottom)) - BAND_GAP

    # SINKS
    sinks = fingers("ABCABDDBACBA", {"A": ("vbn", "foldp"), "B": ("vbn", "foldn"),
                                     "C": ("vcmfb", "foldp"), "D": ("vcmfb", "foldn")}, "vss")
    y0 = y - above(SINK_W, 2)
    info["n2"] = fet_row(d, xc - row_length([sinks], 2.0) / 2, y0, "n", SINK_W, 2.0, [sinks],
                         bottom=["foldp", "foldn"], top=["vbn", "vcmfb"], rail="vss", tie="vss",
                         span=(xa, xb), top_spans=[(xa, xb + 1.3)])
    info["bottom"] = y0 - below(2)

    # TRUNKS
    p1, p2, p3, n1, n2 = (info[key] for key in ("p1", "p2", "p3", "n1", "n2"))
    left = {net: xa + 0.5 + index for index, net in enumerate(["vss", "vdd", "tail", "srcp", "foldp", "voutp"])}
    right = {net: xb - 0.5 - index for index, net in enumerate(["vss", "vdd", "tail", "srcn", "foldn", "voutn"])}
    info["trunks"] = {"left": left, "right": right}
    trunk(d, left["vss"], taps=[n1["tap"], n1["top_tap"][0], n2["tap"], n2["top_tap"][0]])
    trunk(d, right["vss"], taps=[n1["tap"], n1["top_tap"][0], n2["tap"], n2["top_tap"][0]])
    for side_trunks in (left, right):
        trunk(d, side_trunks["tail"], buses=[p1["bottom"]["tail"], p2["bottom"]["tail"]])
    trunk(d, left["vdd"], taps=[p1["tap"], p1["top_tap"][0], p2["tap"], p2["top_tap"][0],
                                p3["tap"], p3["top_tap"][0]])
    trunk(d, right["vdd"], taps=[p1["tap"], p1["top_tap"][1], p2["tap"], p2["top_tap"][1], p3["tap"]])
    for x in (xc - 5.0, xc + 5.0):
        trunk(d, x, taps=[p1["tap"], info["pair_a"]["top_tap"][0], p2["tap"], info["pair_b"]["top_tap"][0]])
    for half in "pn":
        trunks = left if half == "p" else right
        trunk(d, trunks["src" + half], buses=[p2["bottom"]["src" + half], p3["bottom"]["src" + half]])
        trunk(d, trunks["fold" + half], buses=[p1["bottom"]["fold" + half], p2["bottom"]["fold" + half],
                                              n1["bottom"]["fold" + half], n2["bottom"]["fold" + half]])
        trunk(d, trunks["vout" + half], buses=[p3["bottom"]["vout" + half], n1["bottom"]["vout" + half]])
    for x in (segments[0][0] + 10.0, segments[1][0] + 10.0):
        trunk(d, x, buses=[p1["top"]["vbp"], p2["top"]["vbp"], p2["bottom"]["vbp"]])
    for net in ("sump", "sumn"):
        x = xc - 0.75 if net == "sump" else xc + 0.75
        trunk(d, x, buses=[info["pair_a"]["top"][net], info["pair_b"]["top"][net]])
    return info


# CAPACITOR ARRAY
UNIT = 15.66         # 0.5 pF cap_mim_m3_1 unit
TAB = 0.14 + 0.14 + 0.2 + 0.09
PITCH_X = UNIT + 0.28 + 1.2
PITCH_Y = UNIT + 0.14 + TAB + 1.2
STRIPE, STRIPE_GAP = 2.4, 0.9
# Three active columns between dummy columns: Ci units on both sides of a column of Cs units,
# p rows outside the n rows, so every group shares the array's centre and the halves mirror about
# its centre lines. The bottom-plate (left) lines of Cs then run only over Cs units and dummies,
# never over an integrating unit whose top plate is a summing node. In a Ci column each output
# line crosses two units of each half, so its coupling to the two summing nodes is equal, and a
# grounded line keeps the summing-node lines away from the output and input lines. The Cs column
# has a second grounded line between its left-plate and right-plate lines, because a left line
# beside one right plate adds sampling capacitance to one half only and shows up as gain error.
COLUMNS = ["dummy", "ci", "cs", "ci", "dummy"]
ROWS = ["dummy", "p", "n", "n", "p", "dummy"]
STRIPES = {
    "ci": ["voutp", "voutn", "vss", "sump", "sumn"],
    "cs": ["vss", "leftp", "leftn", "vss", "rightp", "rightn"],
}


def plates(column, row):
    """Top and bottom plate nets of a unit."""
    if column == "dummy" or row == "dummy":
        return "vss", "vss"
    if column == "ci":
        return "sum" + row, "vout" + row
    return "right" + row, "left" + row


def capacitor_array(d, x0, y0, north, south, extend=0.0):
    """The 5 x 6 unit array from its lower left plate corner. south lists the met2 buses below it
    (nearest first); north lists lines above it as (net, layer, (low, high), (left, right)). Each
    stripe lands on its own south bus and on every north line of its net that spans it."""
    width = len(COLUMNS) * PITCH_X - 1.2
    top = y0 + len(ROWS) * PITCH_Y - 1.2
    buses = {"south": {}, "stripes": []}
    for index, net in enumerate(south):
        high = y0 - 1.6 - index * BUS_PITCH
        buses["south"].setdefault(net, (high - BUS_WIDTH, high))
        buses.setdefault("south_list", []).append((net, (high - BUS_WIDTH, high)))
        d.box("met2", x0, high - BUS_WIDTH, x0 + width + extend, high)
    middle = len(COLUMNS) // 2
    for column, kind in enumerate(COLUMNS):
        cx = x0 + 0.14 + column * PITCH_X
        if kind == "dummy":
            lines = [("vss", cx + UNIT / 2 - STRIPE - 0.45, cx + UNIT / 2 - 0.45),
                     ("vdd", cx + UNIT / 2 + 0.45, cx + UNIT / 2 + STRIPE + 0.45)]
        else:
            order = STRIPES[kind] if column <= middle else STRIPES[kind][::-1]
            if kind == "cs":
                order = STRIPES[kind]
            pitch = (UNIT - 0.06 + STRIPE_GAP) / len(order)
            lines = [(net, cx + 0.03 + index * pitch, cx + 0.03 + (index + 1) * pitch - STRIPE_GAP)
                     for index, net in enumerate(order)]
        stripes = {}
        for net, left, right in lines:
            stripes.setdefault(net, (left, right))
        buses["stripes"] += lines
        for row, half in enumerate(ROWS):
            cy = y0 + TAB + row * PITCH_Y
            tab = mim_unit(d, cx, cy, UNIT, "south")
            top_net, bottom_net = plates(kind, half)
            left, right = stripes[top_net]
            d.cuts("via3", max(left + 0.1, cx + 0.16), cy + 0.3, min(right - 0.1, cx + UNIT - 0.16),
                   cy + UNIT - 0.3)
            left, right = stripes[bottom_net]
            d.cuts("via3", left + 0.1, tab[1] + 0.09, right - 0.1, tab[3] - 0.14)
        for net, left, right in lines:
            ends = [("met2", buses["south"][net])] if net in buses["south"] else []
            ends += [(layer, (low, high)) for name, layer, (low, high), (start, stop) in north
                     if name == net and start <= left and right <= stop]
            low = min([y0 - 0.6] + [end[0] for _, end in ends])
            high = max([top + 0.6] + [end[1] for _, end in ends])
            d.box("met4", left, low, right, high)
            for layer, end in ends:
                margin = 0.1 if layer == "met1" else 0.0
                d.via(layer, "met4", left, end[0] - margin, right, end[1] + margin)
    buses["box"] = (x0, y0, x0 + width, top)
    return buses


# nets with a p and an n copy, named by their stem
MIRRORED = {"sum", "right", "left", "vin", "vout", "crbot", "crtop"}


def mirrored(left):
    """The p-side islands followed by their n-side mirror image."""
    swap = lambda net: net[:-1] + "n" if net[-1] == "p" and net[:-1] in MIRRORED else net
    return left + [[swap(net) for net in island[::-1]] if isinstance(island, list)
                   else (island[0], [swap(net) for net in island[1][::-1]]) for island in left[::-1]]



def network(d, x0, y0, right_start, right_stop):
    """Transfer gates and right-plate switches side by side, diffusion bottoms at y0: LVT PMOS
    and NMOS transfer gates from x0 sharing their input and plate buses, then the NMOS
    right-plate switches with their own buses over right_start to right_stop."""
    right_plate = mirrored([(0.42, ["vcmi", "rsti", "sump"]),
                            ["vcmi", "p1a", "rightp", "p2a", "sump", "p2a", "rightp"]])
    transfer_n = mirrored([["vrefn", "p2n", "leftp", "p2n", "vrefn"], ["vrefp", "p2p", "leftp", "p2p", "vrefp"],
                           ["vinp", "p1", "leftp", "p1", "vinp"]])
    transfer_p = mirrored([(7.0, ["vrefn", "p2nb", "leftp", "p2nb", "vrefn"]),
                           (7.0, ["vrefp", "p2pb", "leftp", "p2pb", "vrefp"]),
                           (7.5, ["vinp", "p1b", "leftp", "p1b", "vinp"])])
    # the n-side reference gates take the other reference
    for row in (transfer_n, transfer_p):
        for index in range(len(row) // 2, len(row)):
            island = row[index]
            nets = island[1] if isinstance(island, tuple) else island
            swapped = [{"vrefp": "vrefn", "vrefn": "vrefp"}.get(net, net) for net in nets]
            row[index] = (island[0], swapped) if isinstance(island, tuple) else swapped

    rows = {}
    bottom = ["leftp", "leftn", "vinp", "vinn", "vrefp", "vrefn"]
    p_length, n_length = row_length(transfer_p, 0.35), row_length(transfer_n, 0.15)
    p_span = (x0, x0 + 2.0 + p_length + 2.0)
    n_span = (p_span[1] + 1.5, max(p_span[1] + 1.5 + 2.0 + n_length + 2.0, right_start - 0.6))
    span = (x0, n_span[1])
    rows["transfer_p"] = fet_row(d, p_span[0] + 2.0, y0, "p", 7.5, 0.35, transfer_p, bottom=bottom,
                                 lvt=True, span=span, top_spans=[p_span], tap_span=p_span)
    rows["transfer_n"] = fet_row(d, n_span[0] + 2.0, y0, "n", 4.0, 0.15, transfer_n, bottom=bottom,
                                 lvt=True, span=span, top_spans=[n_span], tap_span=n_span)
    length = row_length(right_plate, 0.15)
    rows["right_plate"] = fet_row(d, (right_start + right_stop - length) / 2, y0, "n", 2.0, 0.15,
                                  right_plate, bottom=["sump", "sumn", "rightp", "rightn", "vcmi"],
                                  span=(right_start, right_stop), top_spans=[(right_start, right_stop)])
    rows["span"] = (x0, right_stop)
    rows["p_span"], rows["n_span"] = p_span, n_span
    return rows


# CMFB
SENSE, REFRESH = 6.92, 4.9     # cap_mim_m3_1 sides of Cc (0.1 pF) and Cr (50 fF)


def small_cap(d, x, y, size, top_x):
    """A CMFB capacitor with its top plate on a met4 patch and its bottom plate brought out on a
    met4 line along its west side. Returns the two met4 lines' x ranges (top, bottom)."""
    tab = mim_unit(d, x, y, size, "south")
    d.cuts("via3", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    d.box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    d.cuts("via3", x + 0.1, tab[1] + 0.09, x + 0.9, tab[3] - 0.14)
    d.box("met4", x - 0.7, tab[1] + 0.025, x + 0.965, tab[3] - 0.075)
    return (top_x - 0.3, top_x + 0.3), (x - 0.7, x - 0.3)


def cmfb(d, xa, xb, y0):
    """Capacitors at the bottom, then the NMOS refresh switches (vcmfb side), the LVT NMOS and
    LVT PMOS output-side switches with the output reset gates. Returns the rows and strap ends."""
    rows = {}
    x = xa + 3.0
    caps = {}
    for name, size in (("crp", REFRESH), ("ccp", SENSE), ("ccn", SENSE), ("crn", REFRESH)):
        caps[name] = (x, size)
        x += size + 0.28 + 1.2
    cap_top = y0 + TAB + SENSE + 0.14
    straps = {}
    for name, (x, size) in caps.items():
        top_net = "vcmfb" if name.startswith("cc") else "crtop" + name[-1]
        bottom_net = "vout" + name[-1] if name.startswith("cc") else "crbot" + name[-1]
        top_x = x + size / 2
        straps[name] = (top_net, bottom_net) + small_cap(d, x, y0 + TAB, size, top_x)

    # SWITCHES
    tap_span = (xa + 2.5, xb)
    y = cap_top + 2.0
    refresh = mirrored([(0.42, ["vbcm", "p2", "crtopp", "p1", "vcmfb"])]) + [(0.42, ["vcmfb", "rsti", "vbcm"])]
    bottom = ["vbcm", "crtopp", "vcmfb", "crtopn"]
    start = y + below(len(bottom))
    rows["refresh"] = fet_row(d, xa + 6.0, start, "n", 0.42, 0.15, refresh, bottom=bottom,
                              span=(xa, xb), top_spans=[tap_span], tap_span=tap_span)
    y = rows["refresh"]["box"][3] + BAND_GAP + 1.0
    outputs_n = mirrored([["voutp", "p1", "crbotp", "p2", "vcmo", "rsti", "voutp", "rsti", "vcmo"]])
    bottom = ["voutp", "voutn", "crbotp", "crbotn", "vcmo"]
    start = y + below(len(bottom))
    rows["outputs_n"] = fet_row(d, xa + 6.0, start, "n", 1.0, 0.15, outputs_n, bottom=bottom, lvt=True,
                                span=(xa + 1.5, xb), top_spans=[tap_span], tap_span=tap_span)
    y = rows["outputs_n"]["box"][3] + BAND_GAP + 1.5
    outputs_p = [[{"p1": "p1b", "p2": "p2b", "rsti": "rstib"}.get(net, net) for net in island]
                 for island in outputs_n]
    start = y + below(len(bottom))
    rows["outputs_p"] = fet_row(d, xa + 6.0, start, "p", 2.0, 0.35, outputs_p, bottom=bottom, lvt=True,
                                span=(xa + 1.5, xb), top_spans=[tap_span], tap_span=tap_span)
    rows["top"] = rows["outputs_p"]["box"][3]

    # CAPACITOR STRAPS
    for name, (top_net, bottom_net, top_strap, bottom_strap) in straps.items():
        for net, (left, right), low in ((top_net, top_strap, y0 + TAB + 0.3),
                                        (bottom_net, bottom_strap, y0 + 0.025)):
            row = "refresh" if net in rows["refresh"]["bottom"] else "outputs_n"
            bus = rows[row]["bottom"][net]
            d.box("met4", left, low, right, bus[1])
            d.via("met2", "met4", left, bus[0], right, bus[1])
    rows["straps"] = [x for _, _, top_strap, bottom_strap in straps.values() for x in (top_strap, bottom_strap)]
    return rows


# INTEGRATOR
# the summing-node buses lie between two grounded buses
SOUTH = ["voutp", "voutn", "vdd", "vss", "sump", "sumn", "vss"]
SHARED_CLOCKS = ["p1", "p1b", "rsti"]
# Clock lines down to the CMFB, clear of the capacitor straps' pads. The two phase families are
# kept apart by a grounded line, because p1b beside p2b pulled p2b down by 15 % of vdd at every
# phase-1 edge in reset. rsti falls beside p2 and rstib rises beside p2b, which pushes each line
# further off.
CMFB_CLOCKS = {"p1b": 99.5, "p1": 100.5, "p2": 102.5, "rsti": 103.5, "rstib": 104.5, "p2b": 105.5}
CMFB_SHIELD = 101.5
EAST = 108.0


def integrator(d):
    """OTA at the bottom left, CMFB beside it, the capacitor array above both and the switch
    network above the array, with every port labelled on metal."""
    label = d.label
    ota_info = ota(d, 39.0, 0.0)
    xa, xb = ota_info["span"]

    # CAPACITOR ARRAY AND SWITCH NETWORK
    # The array's stripes run up into the network and land on its buses and taps directly.
    y0 = 0.8 + 1.6 + len(SOUTH) * BUS_PITCH
    array_top = y0 + len(ROWS) * PITCH_Y - 1.2
    sw = network(d, 0.0, array_top + 2.0 + below(6), 44.2, 70.0)
    tp, tn, rp = sw["transfer_p"], sw["transfer_n"], sw["right_plate"]
    north = []
    for row, rail in ((tp, "vdd"), (tn, "vss"), (rp, "vss")):
        north += [(net, "met2", bus, row["span"]) for net, bus in row["bottom"].items()]
        north.append((rail, "met1", row["tap"], row["tap_span"]))
        north += [(rail, "met1", line, span) for line, span in zip(row["top_tap"], row["top_spans"])]
    array = capacitor_array(d, 0.0, y0, north, SOUTH, extend=6.5)
    south = array["south"]
    shields = [bus for net, bus in array["south_list"] if net == "vss"]

    # CMFB
    cm = cmfb(d, 78.6, EAST, ota_info["bottom"] + 0.5)
    rows = [cm["refresh"], cm["outputs_n"], cm["outputs_p"]]

    # OTA TO ARRAY AND CMFB
    left, right = ota_info["trunks"]["left"], ota_info["trunks"]["right"]
    p1, p2, p3, n1, n2 = (ota_info[key] for key in ("p1", "p2", "p3", "n1", "n2"))
    # A line up to a south bus crosses the pads where the stripes land on the buses below it, so
    # it rises clear of other nets' stripes or under a stripe of its own net, whose pad it joins.
    def rise(x, net, buses=(), taps=()):
        own = [bus for name, bus in array["south_list"] if name == net]
        under = any(name == net and left - 0.25 <= x <= right + 0.25
                    for name, left, right in array["stripes"])
        if under:
            trunk(d, x, buses=buses, taps=taps, reach=own)
        else:
            trunk(d, x, buses=list(buses) + own, taps=taps)

    rise(left["vss"], "vss", taps=[n1["tap"]])
    rise(left["vdd"], "vdd", taps=[p1["tap"]])
    rise(18.5, "voutp", buses=[p3["bottom"]["voutp"]])
    rise(21.8, "voutn", buses=[p3["bottom"]["voutn"]])
    pair_a, pair_b = ota_info["pair_a"], ota_info["pair_b"]
    for net, x in (("sump", 38.25), ("sumn", 39.75)):
        trunk(d, x, buses=[south[net], pair_a["top"][net], pair_b["top"][net]])
    shield_low = pair_b["top"]["sump"][0]
    for x in (36.75, 41.25):
        trunk(d, x, buses=[shields[-1]])
        d.box("met3", x - 0.25, shield_low, x + 0.25, shields[-1][1])
    d.box("met4", 36.5, shield_low, 41.5, shields[-1][0] - 0.4)
    for x in (36.75, 41.25):
        d.via("met3", "met4", x - 0.25, shield_low + 1.0, x + 0.25, shield_low + 2.0)
    trunk(d, 79.0, buses=[n2["top"]["vcmfb"], cm["refresh"]["bottom"]["vcmfb"]])
    # The CMFB lines rise between the pads of the capacitor straps; voutp rises over the pad
    # where the Ccp bottom strap lands.
    trunk(d, 87.68, buses=[south["voutp"], cm["outputs_p"]["bottom"]["voutp"]],
          reach=[cm["outputs_n"]["bottom"]["voutp"]])
    trunk(d, 86.5, buses=[south["voutn"], cm["outputs_n"]["bottom"]["voutn"], cm["outputs_p"]["bottom"]["voutn"]])
    for net, x in (("crbotp", 83.0), ("crbotn", 93.0), ("vcmo", 98.0)):
        trunk(d, x, buses=[cm["outputs_n"]["bottom"][net], cm["outputs_p"]["bottom"][net]])
    trunk(d, 89.5, buses=[south["vss"]], taps=[cm["refresh"]["tap"], cm["refresh"]["top_tap"][0],
                                               cm["outputs_n"]["tap"], cm["outputs_n"]["top_tap"][0]])
    trunk(d, 90.5, buses=[south["vdd"]], taps=[cm["outputs_p"]["tap"], cm["outputs_p"]["top_tap"][0]])

    # CLOCK LINES
    top = max(row["box"][3] for row in (tp, tn, rp)) + 0.8
    clock_bus = {}
    # where the core's wires join the cell: net to a list of (metal, x1, y1, x2, y2)
    pins = {}
    for index, net in enumerate(SHARED_CLOCKS):
        low = top + index * BUS_PITCH
        clock_bus[net] = (low, low + BUS_WIDTH)
        d.box("met2", 0.0, low, EAST, low + BUS_WIDTH)
        label("met2", 0.3, low + BUS_WIDTH / 2, net)
        pins.setdefault(net, []).append(("met2", 0.0, low, EAST, low + BUS_WIDTH))
    edge = top + len(SHARED_CLOCKS) * BUS_PITCH + 0.8
    for row in (tp, tn, rp):
        # clear of the rail stripes that land on the row's top tap
        blocked = [(left - 0.6, right + 0.6) for net, left, right in array["stripes"]
                   if net in ("vss", "vdd")]
        x = row["x"][0] + 0.3
        for net, bus in row["top"].items():
            while any(low < x < high for low, high in blocked):
                x += 0.2
            blocked.append((x - 1.0, x + 1.0))
            if net in clock_bus:
                trunk(d, x, buses=[bus, clock_bus[net]])
            else:
                trunk(d, x, buses=[bus, (edge - 0.6, edge)])
                label("met3", x, edge - 0.3, net)
                pins.setdefault(net, []).append(("met3", x - 0.25, edge - 0.6, x + 0.25, edge + 0.1))
    trunk(d, CMFB_SHIELD, taps=[cm["refresh"]["tap"], cm["refresh"]["top_tap"][0], cm["outputs_n"]["tap"],
                                cm["outputs_n"]["top_tap"][0]], reach=[(top - 0.6, top - 0.3)])
    for net, x in CMFB_CLOCKS.items():
        buses = [row["top"][net] for row in rows if net in row["top"]]
        if net in clock_bus:
            trunk(d, x, buses=buses + [clock_bus[net]])
        else:
            trunk(d, x, buses=buses + [(edge - 0.6, edge)])
            label("met3", x, edge - 0.3, net)
            pins.setdefault(net, []).append(("met3", x - 0.25, edge - 0.6, x + 0.25, edge + 0.1))

    # PORT LABELS
    for net in ("vinp", "vinn", "vrefp", "vrefn"):
        label("met2", 0.3, sum(tp["bottom"][net]) / 2, net)
    label("met2", rp["box"][0] + 0.3, sum(rp["bottom"]["vcmi"]) / 2, "vcmi")
    label("met1", 0.3, sum(tp["tap"]) / 2, "vdd")
    label("met1", tn["tap_span"][0] + 0.3, sum(tn["tap"]) / 2, "vss")
    for net in ("voutp", "voutn", "sump", "sumn"):
        label("met2", 0.3, sum(south[net]) / 2, net)
    label("met2", xa + 0.3, sum(p1["top"]["vbp"]) / 2, "vbp")
    label("met2", xa + 0.3, sum(p3["top"]["vbpc"]) / 2, "vbpc")
    label("met2", xa + 0.3, sum(n1["top"]["vbnc"]) / 2, "vbnc")
    label("met2", xa + 0.3, sum(n2["top"]["vbn"]) / 2, "vbn")
    label("met2", xa + 0.3, sum(n2["top"]["vcmfb"]) / 2, "vcmfb")
    label("met2", EAST - 0.3, sum(cm["refresh"]["bottom"]["vbcm"]) / 2, "vbcm")
    label("met2", EAST - 0.3, sum(cm["outputs_p"]["bottom"]["vcmo"]) / 2, "vcmo")
    for net, row in (("vbp", p1["top"]), ("vbpc", p3["top"]), ("vbnc", n1["top"]), ("vbn", n2["top"])):
        pins[net] = [("met2", xa, row[net][0], xa + 1.0, row[net][1])]
    bus = cm["refresh"]["bottom"]["vbcm"]
    pins["vbcm"] = [("met2", EAST - 1.0, bus[0], EAST, bus[1])]
    for net in ("vinp", "vinn", "vrefp", "vrefn"):
        bus = tp["bottom"][net]
        pins[net] = [("met2", 0.0, bus[0], 1.0, bus[1])]
    for net in ("voutp", "voutn"):
        pins[net] = [("met2", 0.0, south[net][0], 1.0, south[net][1])]
    bus = cm["outputs_p"]["bottom"]["vcmo"]
    pins["vcmo"] = [("met2", EAST - 1.0, bus[0], EAST, bus[1])]
    bus = rp["bottom"]["vcmi"]
    pins["vcmi"] = [("met2", rp["span"][0], bus[0], rp["span"][0] + 1.0, bus[1])]
    # supplies: the OTA's outer taps at its west end, then the switch rows' top taps
    pins["vdd"] = [("met1", xa, p1["tap"][0], xa + 1.0, p1["tap"][1])]
    pins["vss"] = [("met1", xa, n2["tap"][0], xa + 1.0, n2["tap"][1])]
    for row, net in ((tp, "vdd"), (tn, "vss"), (rp, "vss")):
        for (low, high), (left, right) in zip(row["top_tap"], row["top_spans"]):
            pins[net].append(("met1", left, low, right, high))
    return {"box": (0.0, ota_info["bottom"], EAST, edge), "pins": pins}


def main():
    command("ankercharge_integrator", integrator, "Draws ankercharge_integrator (OTA, CMFB and network in one cell) on SKY130.")


if __name__ == "__main__":
    main()
