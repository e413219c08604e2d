#!/usr/bin/env python3
from devices import (BUS_PITCH, BUS_WIDTH, ISLAND_GAP, SD, Drawing, above, below, command, fet_row,
                     snap, tap_strip, trunk)

EAST = 108.0
SLICE_GAP = 0.4      # between the buses of neighbouring slices
PART_GAP = 0.42      # between rows of different gate length in one slice
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 1.2    # where the slice is long enough for its trunks
TRUNK_PITCH_LEAST = 0.9
# The trunks of nets that the weak delay stages and the latch enable drive keep 1.6 um from other
# trunks, and phase1_on keeps that far from phase1_n, because two met3 trunks at the least pitch
# add about 0.1 fF per um to each other.
QUIET = {"phase1_on", "phase1_early_n", "phase2_early_n", "phase2_late_n"}
PAIRS = [{"phase1_n", "phase1_on"}]
QUIET_PITCH = 1.6
PIN_WIDTH = 0.5
PIN_CLEAR = 0.8      # centre of any other met3 to an output column
TRACK_WIDTH = 0.4
VSS_LOW = 0.125      # bottom of the vss tap, its implant reaches the cell's edge
RAILS = {"n": "vss", "p": "vdd"}

# OUTPUT COLUMNS
# The core runs met3 lines straight down from these x into the integrator's gate lines.
OUTPUTS = {"p2nb": 2.30, "p2pb": 3.30, "p2n": 22.74, "p2p": 26.94, "p1": 40.00, "p1b": 46.00,
           "p1a": 54.29, "p2a": 55.29, "rsti": 62.00, "p2": 100.50, "p2b": 103.50, "rstib": 105.50}
# the slice where each input leaves at the top edge
INPUTS = {"clk": "phase1_gate", "d": "d_latch", "rst": "reset_latch"}

# DEVICES
# A slice is a row of nfets under a row of pfets, at the given x or packed after the previous
# slice. Each entry is one gate of circuits/clocks.spice: its gate length, its nfet islands and
# its pfet islands, each island a width and its strip, gate, strip ... nets. Entries of one gate
# length share a fet_row; a number leaves room in both rows. The rows of one slice must have
# nearly one width, so a device wider than its row is drawn as parallel fingers.
SLICES = [
    ("reference_b", 0.6, [
        ("p2nb", 0.15, [(2.0, ["vss", "phase2_late", "p2nb_s1", "d_latched_n", "p2nb", "d_latched_n", "p2nb_s1", "phase2_late", "vss"])],
                       [(2.5, ["vdd", "phase2_late", "p2nb", "phase2_late", "vdd"]), (1.0, ["vdd", "d_latched_n", "p2nb"])]),
        ("p2pb", 0.15, [(2.0, ["vss", "phase2_late", "p2pb_s1", "d_latched", "p2pb", "d_latched", "p2pb_s1", "phase2_late", "vss"])],
                       [(1.0, ["p2pb", "d_latched", "vdd"]), (2.5, ["vdd", "phase2_late", "p2pb", "phase2_late", "vdd"])]),
    ]),
    ("d_latch", None, [
        ("d_in", 1.0, [(0.42, ["vss", "d", "d_n"])], [(1.0, ["vdd", "d", "d_n"])]),
        ("d_pass", 0.15, [(0.42, ["d_n", "phase1_on", "d_store"])], [(0.42, ["d_n", "phase1_n", "d_store"])]),
        ("d_hold", 0.15, [(0.42, ["d_store", "phase1_n", "d_hold_s1", "d_latched", "vss"])],
                         [(0.42, ["d_store", "phase1_on", "d_hold_s2", "d_latched", "vdd"])]),
        ("phase1_on", 0.15, [(0.42, ["vss", "phase1_n", "phase1_on"])], [(0.84, ["vdd", "phase1_n", "phase1_on"])]),
    ]),
    ("d_output", None, [
        ("d_out", 0.15, [(1.0, ["d_latched", "d_store", "vss"])], [(2.0, ["d_latched", "d_store", "vdd"])]),
        ("d_bar", 0.15, [(1.0, ["vss", "d_latched", "d_latched_n"])], [(2.0, ["vdd", "d_latched", "d_latched_n"])]),
    ]),
    ("reference", 21.0, [
        ("p2n", 0.15, [(1.0, ["p2n", "phase2_late_n", "vss", "d_latched", "p2n"])],
                      [(2.0, ["p2n", "phase2_late_n", "p2n_s1", "phase2_late_n", "p2n", "phase2_late_n", "p2n_s1",
                              "d_latched", "vdd", "d_latched", "p2n_s1", "d_latched", "vdd"])]),
        ("p2p", 0.15, [(1.0, ["p2p", "phase2_late_n", "vss", "d_latched_n", "p2p"])],
                      [(2.0, ["vdd", "d_latched_n", "p2p_s1", "d_latched_n", "vdd", "d_latched_n", "p2p_s1",
                              "phase2_late_n", "p2p", "phase2_late_n", "p2p_s1", "phase2_late_n", "p2p"])]),
    ]),
    ("phase1_gate", None, [
        ("nand1", 0.15, [(1.5, ["phase1_n", "clk", "nand1_s1", "p2b", "nand1_s2", "p2pb", "nand1_s3", "p2nb", "vss"])],
                        [(0.84, ["vdd", "clk", "phase1_n", "p2b", "vdd", "p2pb", "phase1_n", "p2nb", "vdd"])]),
    ]),
    ("phase1_early", None, [
        ("delay1a", 1.0, [(0.42, ["phase1_delay1", "phase1_n", "vss"])], [(1.0, ["phase1_delay1", "phase1_n", "vdd"])]),
        ("delay1b", 1.0, [(0.42, ["vss", "phase1_delay1", "phase1_early_n"])], [(1.0, ["vdd", "phase1_delay1", "phase1_early_n"])]),
    ]),
    ("phase1_late", 39.75, [
        ("p1", 0.15, [(0.5, ["p1", "phase1_late_n", "vss", "phase1_late_n", "p1", "phase1_late_n", "vss", "phase1_late_n", "p1"])],
                     [(1.0, ["p1", "phase1_late_n", "vdd", "phase1_late_n", "p1", "phase1_late_n", "vdd", "phase1_late_n", "p1"])]),
        ("delay1c", 0.5, [(0.42, ["phase1_delay2", "phase1_early_n", "vss"])], [(1.0, ["phase1_delay2", "phase1_early_n", "vdd"])]),
        ("delay1d", 0.5, [(0.42, ["vss", "phase1_delay2", "phase1_late_n", "phase1_delay2", "vss"])],
                        [(1.0, ["vdd", "phase1_delay2", "phase1_late_n", "phase1_delay2", "vdd"])]),
        ("p1b", 0.15, [(0.5, ["vss", "phase1_late", "p1b", "phase1_late", "vss", "phase1_late", "p1b", "phase1_late", "vss"])],
                      [(1.0, ["vdd", "phase1_late", "p1b", "phase1_late", "vdd", "phase1_late", "p1b", "phase1_late", "vdd",
                              "phase1_late", "p1b"])]),
        ("late1", 0.15, [(0.42, ["vss", "phase1_late_n", "phase1_late", "phase1_late_n", "vss"])],
                        [(0.84, ["vdd", "phase1_late_n", "phase1_late", "phase1_late_n", "vdd"])]),
    ]),
    ("advanced", 53.64, [
        ("p1a", 0.15, [(1.0, ["p1a", "phase1_early_n", "vss"])], [(2.0, ["p1a", "phase1_early_n", "vdd"])]),
        ("p2a", 0.15, [(1.0, ["vss", "phase2_early_n", "p2a"])], [(2.0, ["vdd", "phase2_early_n", "p2a"])]),
    ]),
    ("phase2_early", None, [
        ("delay2a", 1.0, [(0.42, ["phase2_delay1", "phase2_n", "vss"])], [(1.0, ["phase2_delay1", "phase2_n", "vdd"])]),
        ("delay2b", 1.0, [(0.42, ["vss", "phase2_delay1", "phase2_early_n"])], [(1.0, ["vdd", "phase2_delay1", "phase2_early_n"])]),
        ("rsti", 0.15, [(0.5, ["vss", "rst_store", "rsti", "rst_store", "vss", "rst_store", "rsti", "rst_store", "vss"])],
                      [(1.0, ["vdd", "rst_store", "rsti", "rst_store", "vdd", "rst_store", "rsti", "rst_store", "vdd"])]),
        ("rst_out", 0.15, [(0.42, ["vss", "rst_store", "rst_latched"])], [(0.84, ["vdd", "rst_store", "rst_latched"])]),
    ]),
    ("phase2_late", None, [
        ("delay2c", 0.5, [(0.42, ["phase2_delay2", "phase2_early_n", "vss"])], [(1.0, ["phase2_delay2", "phase2_early_n", "vdd"])]),
        ("delay2d", 0.5, [(0.42, ["vss", "phase2_delay2", "phase2_late_n", "phase2_delay2", "vss"])],
                        [(1.0, ["vdd", "phase2_delay2", "phase2_late_n", "phase2_delay2", "vdd"])]),
    ]),
    ("phase2_gate", None, [
        ("clk_n", 0.15, [(0.42, ["clk_n", "clk", "vss"])], [(0.84, ["clk_n", "clk", "vdd"])]),
        ("nand2", 0.15, [(1.26, ["phase2_n", "rst_store", "nand2_s0", "clk_n", "nand2_s1", "p1b", "vss"])],
                        [(0.84, ["vdd", "clk_n", "phase2_n", "p1b", "vdd"]), (0.42, ["vdd", "rst_store", "phase2_n"])]),
    ]),
    ("reset_latch", None, [
        ("rst_in", 1.0, [(0.42, ["vss", "rst", "rst_n", "rst", "vss", "rst", "rst_n"])],
                         [(0.5, ["vdd", "rst", "rst_n", "rst", "vdd", "rst", "rst_n", "rst", "vdd", "rst", "rst_n", "rst", "vdd"])]),
        ("rst_pass", 0.15, [(0.42, ["rst_n", "phase1_on", "rst_store"])], [(0.42, ["rst_n", "phase1_n", "rst_store"])]),
        ("rst_hold", 0.15, [(0.42, ["rst_store", "phase1_n", "rst_hold_s1", "rst_latched", "vss"])],
                           [(0.42, ["rst_store", "phase1_on", "rst_hold_s2", "rst_latched", "vdd"])]),
    ]),
    ("phase2_drivers", 95.0, [
        ("late2", 0.15, [(1.5, ["vss", "phase2_late_n", "phase2_late"])],
                        [(1.5, ["phase2_late", "phase2_late_n", "vdd", "phase2_late_n", "phase2_late"])]),
        ("p2", 0.15, [(1.0, ["vss", "phase2_late_n", "p2", "phase2_late_n", "vss"])],
                    [(1.0, ["vdd", "phase2_late_n", "p2", "phase2_late_n", "vdd", "phase2_late_n", "p2", "phase2_late_n", "vdd"])]),
        ("p2b", 0.15, [(1.0, ["vss", "phase2_late", "p2b"])], [(1.0, ["vdd", "phase2_late", "p2b", "phase2_late", "vdd"])]),
        ("rstib", 0.15, [(1.0, ["vss", "rst_latched", "rstib"])], [(1.0, ["vdd", "rst_latched", "rstib", "rst_latched", "vdd"])]),
    ]),
]

# LONG LINES
# met4 lines for the nets that leave their slice: the height of each line and the nets along it,
# which must not overlap. A net that stays in its slice draws no line. phase2_late_n runs the
# whole width from the weak last stage of the phase-2 chain, so no other line comes within 4.8 um
# of it. p2pb and p2nb lie far apart, because the idle one is held by its 1 um pfet alone while
# the active one falls.
TRACKS = [
    (2.0, ["d_latched_n", "p2b"]),
    (3.6, ["p2nb", "p1b"]),
    (5.2, ["d_latched", "rst_store"]),
    (6.8, ["phase1_n"]),
    (8.4, ["d_store", "phase1_early_n", "phase2_early_n"]),
    (10.0, ["clk"]),
    (15.0, ["phase2_late_n"]),
    (19.8, ["p2pb", "phase1_late_n", "phase2_n"]),
    (21.4, ["phase1_on"]),
    (23.0, ["rst_latched"]),
    (24.6, ["phase2_late"]),
]


def parts(entries, side):
    """The fet_rows of one side of a slice: (gate length, islands), with neighbouring islands of
    one width that meet on one net sharing that strip."""
    result = []
    for entry in entries:
        if isinstance(entry, (int, float)):
            result.append([None, [entry]])
            continue
        length = entry[1]
        if not result or result[-1][0] not in (None, length):
            result.append([length, []])
        result[-1][0] = length
        islands = result[-1][1]
        for width, nets in entry[side]:
            last = islands[-1] if islands else None
            if isinstance(last, tuple) and last[0] == width and last[1][-1] == nets[0]:
                islands[-1] = (width, last[1] + nets[1:])
            else:
                islands.append((width, list(nets)))
    return result


def landings(x0, length, islands):
    """Strip and gate centres of a row, as fet_row places them: [(x, net)] each."""
    strips, gates = [], []
    x = x0
    for island in islands:
        if isinstance(island, (int, float)):
            x += island
            continue
        for index, net in enumerate(island[1]):
            if index % 2 == 0:
                strips.append((x + SD / 2, net))
                x += SD
            else:
                gates.append((x + length / 2, net))
                x += length
        x += ISLAND_GAP
    return strips, gates, x - ISLAND_GAP


def draw_row(d, x0, y0, kind, length, islands, bottom, top):
    """fet_row without its buses, which are drawn per net afterwards."""
    scratch = Drawing("ankercharge_clocks_row", layout=d.layout)
    width = max(island[0] for island in islands if isinstance(island, tuple))
    drawn = fet_row(scratch, x0, y0, kind, width, length, islands, bottom=bottom, top=top,
                    rail=RAILS[kind], tap=False)
    for layer, index in scratch.index.items():
        if layer != "met2":
            d.cell.shapes(index).insert(scratch.cell.shapes(index))
    d.layout.delete_cell(scratch.cell.cell_index())
    return drawn


def clocks(d):
    """Both rows of every slice, their buses and met3 trunks, and the met4 lines between slices."""
    # SLICE CONTENTS
    slices = []
    for name, x, entries in SLICES:
        piece = {"name": name, "x": x, "rows": {}, "buses": {}}
        for side, kind in ((2, "n"), (3, "p")):
            rows = parts(entries, side)
            strips, gates = [], []
            for length, islands in rows:
                if length is None:
                    continue
                for island in islands:
                    if isinstance(island, tuple):
                        strips += island[1][0::2]
                        gates += island[1][1::2]
            piece["rows"][kind] = rows
            piece["buses"][kind + "_bottom"] = [net for net in dict.fromkeys(strips) if net != RAILS[kind]]
            piece["buses"][kind + "_top"] = list(dict.fromkeys(gates))
        slices.append(piece)
    used = {}
    for piece in slices:
        for net in dict.fromkeys(net for names in piece["buses"].values() for net in names):
            used.setdefault(net, []).append(piece["name"])
    long_nets = {net for net, names in used.items() if len(names) > 1}

    # A net that stays on one bus, such as a node inside a series stack, takes the bus nearest the
    # devices, where its strips are shortest. Outputs take the lowest pfet bus, nearest their pins.
    for piece in slices:
        buses = piece["buses"]
        for key, names in buses.items():
            alone = {net for net in names if net not in long_nets and net not in OUTPUTS and
                     sum(net in others for others in buses.values()) == 1}
            buses[key] = sorted(names, key=lambda net: (net not in alone, key == "p_bottom" and net in OUTPUTS))

    # PLACEMENT IN X
    previous = None
    for piece in slices:
        left = piece["x"] if piece["x"] is not None else previous + SLICE_GAP
        assert previous is None or left >= previous + SLICE_GAP - 1e-6, piece["name"]
        piece["left"] = left
        piece["landings"] = {}
        piece["parts"] = []
        end = left
        for kind in "np":
            x = left
            for length, islands in piece["rows"][kind]:
                if length is None:
                    x += islands[0]
                    continue
                strips, gates, stop = landings(x, length, islands)
                piece["parts"].append({"kind": kind, "x": x, "l": length, "islands": islands})
                for side, spots in (("bottom", strips), ("top", gates)):
                    for xc, net in spots:
                        piece["landings"].setdefault((kind, side, net), []).append(xc)
                end = max(end, stop)
                x = stop + PART_GAP

        # trunk columns: outputs over their pins, the rest near their devices
        names = [net for net in dict.fromkeys(net for names in piece["buses"].values() for net in names)]
        count = {net: sum(net in names for names in piece["buses"].values()) for net in names}
        drives = set(piece["buses"]["n_bottom"]) | set(piece["buses"]["p_bottom"])
        fixed = {net: OUTPUTS[net] for net in names if net in OUTPUTS and net in drives}
        inputs = {net for net, name in INPUTS.items() if name == piece["name"]}
        wanted = [net for net in names if net not in fixed and
                  (net in inputs or net in long_nets or count[net] > 1)]
        centre = {net: sum(x for key, xs in piece["landings"].items() if key[2] == net for x in xs) /
                  sum(len(xs) for key, xs in piece["landings"].items() if key[2] == net) for net in wanted}
        columns = dict(fixed)
        later = [other["x"] for other in slices[slices.index(piece) + 1:] if other["x"] is not None]
        limit = (later[0] if later else EAST - 0.2) - SLICE_GAP - TRUNK_WIDTH / 2
        pitch = TRUNK_PITCH if len(wanted) * TRUNK_PITCH <= end - left else TRUNK_PITCH_LEAST

        def apart(first, second):
            return QUIET_PITCH if QUIET & {first, second} or {first, second} in PAIRS else pitch

        def free(net, x):
            return all(abs(x - column) >= max(PIN_CLEAR if other in fixed else 0, apart(net, other))
                       for other, column in columns.items())

        # quiet nets first, then each trunk at the free column nearest its devices
        for net in sorted(wanted, key=lambda net: (net not in QUIET, centre[net])):
            start = min(max(centre[net], left + TRUNK_WIDTH / 2), limit)
            spots = [snap(start + step * 0.05) for step in range(-200, 201)]
            spots = sorted((x for x in spots if left + TRUNK_WIDTH / 2 - 1e-6 <= x <= limit + 1e-6 and free(net, x)),
                           key=lambda x: abs(x - centre[net]))
            assert spots, f"no room for the trunk of {net} in {piece['name']}"
            columns[net] = spots[0]
        right = max([end] + [x + TRUNK_WIDTH / 2 for x in columns.values()])
        piece.update(right=right, columns=columns, inputs=inputs, fixed=fixed)
        previous = right
    assert previous <= EAST - 0.6, previous

    # HEIGHTS
    def widest(part):
        return max(island[0] for island in part["islands"] if isinstance(island, tuple))

    # Parts of one row share their gate buses, which sit above the widest island of each part, so
    # their widths may differ by no more than the bus gap allows.
    for piece in slices:
        for kind in "np":
            widths = [widest(part) for part in piece["parts"] if part["kind"] == kind]
            assert max(widths) - min(widths) <= 0.26, f"rows of {piece['name']} differ in width"

    y_n = VSS_LOW + below(max(len(piece["buses"]["n_bottom"]) for piece in slices))
    n_top = max(y_n + widest(part) + len(piece["buses"]["n_top"]) * BUS_PITCH + BUS_WIDTH
                for piece in slices for part in piece["parts"] if part["kind"] == "n")
    vdd_low = n_top + 0.3
    y_p = vdd_low + below(max(len(piece["buses"]["p_bottom"]) for piece in slices))
    height = max(y_p + above(widest(part), len(piece["buses"]["p_top"])) - 0.93 + 0.6
                 for piece in slices for part in piece["parts"] if part["kind"] == "p")
    height = round(height + 0.0025, 2)

    # RAILS
    rails = {}
    for net, low, implant in (("vss", VSS_LOW, "psdm"), ("vdd", vdd_low, "nsdm")):
        line = tap_strip(d, 0.3, EAST - 0.3, low, implant)
        d.box("met1", 0.0, line[0], EAST, line[1])
        rails[net] = line
    d.box("nwell", 0.0, vdd_low - 0.35, EAST, height)
    for kind, y0, implant in (("n", y_n, "nsdm"), ("p", y_p, "psdm")):
        rows = [part for piece in slices for part in piece["parts"] if part["kind"] == kind]
        d.box(implant, slices[0]["left"] - 0.125, y0 - 0.125, previous + 0.125, y0 + max(map(widest, rows)) + 0.125)

    # ROWS AND BUSES
    for piece in slices:
        spans = {}
        for part in piece["parts"]:
            kind = part["kind"]
            y0 = y_n if kind == "n" else y_p
            bottom, top = piece["buses"][kind + "_bottom"], piece["buses"][kind + "_top"]
            drawn = draw_row(d, part["x"], y0, kind, part["l"], part["islands"], bottom, top)
            line = rails[RAILS[kind]]
            for xc, net, _ in drawn["strips"]:
                if net == RAILS[kind]:
                    d.box("met1", xc - 0.16, line[0], xc + 0.16, y0 + 0.2)
            for side in ("bottom", "top"):
                for net, (low, high) in drawn[side].items():
                    if (kind, side, net) in piece["landings"]:
                        spans.setdefault((kind, side, net), set()).add((round(low, 4), round(high, 4)))
        piece["spans"] = {}
        for (kind, side, net), levels in spans.items():
            xs = piece["landings"][(kind, side, net)]
            left, right = min(xs) - 0.2, max(xs) + 0.2
            if net in piece["columns"]:
                left = min(left, piece["columns"][net] - TRUNK_WIDTH / 2)
                right = max(right, piece["columns"][net] + TRUNK_WIDTH / 2)
            for low, high in levels:
                d.box("met2", left, low, right, high)
            piece["spans"][(kind, side, net)] = (min(low for low, _ in levels), max(high for _, high in levels))

    # TRUNKS
    track_of = {net: low for low, names in TRACKS for net in names}
    missing = long_nets - set(track_of)
    assert not missing, f"nets without a met4 line: {sorted(missing)}"
    assert max(track_of.values()) + TRACK_WIDTH <= height
    tracks = {}
    pins = {}
    for piece in slices:
        for net, x in piece["columns"].items():
            width = PIN_WIDTH if net in piece["fixed"] or net in piece["inputs"] else TRUNK_WIDTH
            ends = [span for key, span in piece["spans"].items() if key[2] == net]
            for low, high in ends:
                d.box("met2", x - width / 2, low, x + width / 2, high)
            reach = []
            if net in long_nets:
                low = track_of[net]
                reach.append((low, low + TRACK_WIDTH))
                tracks.setdefault(net, []).append((x, width))
            if net in piece["fixed"]:
                reach.append((0.1, 0.1))
                d.label("met3", x, 0.25, net)
                pins[net] = [("met3", x - width / 2, 0.0, x + width / 2, 0.5)]
            if net in piece["inputs"]:
                reach.append((height - 0.1, height - 0.1))
                d.label("met3", x, height - 0.25, net)
                pins[net] = [("met3", x - width / 2, height - 0.5, x + width / 2, height)]
            trunk(d, x, buses=ends, reach=reach, width=width)

    # LONG LINES
    for low, names in TRACKS:
        extents = sorted((min(x - w / 2 for x, w in tracks[net]), max(x + w / 2 for x, w in tracks[net]), net)
                         for net in names if net in tracks)
        for (_, first_end, first), (second_start, _, second) in zip(extents, extents[1:]):
            assert second_start - first_end >= 0.5, f"met4 lines of {first} and {second} meet"
        for start, end, net in extents:
            d.box("met4", start, low, end, low + TRACK_WIDTH)
            for x, width in tracks[net]:
                d.via("met3", "met4", x - width / 2, low, x + width / 2, low + TRACK_WIDTH)

    # PORT LABELS
    for net, line in rails.items():
        d.label("met1", 0.3, sum(line) / 2, net)
        pins[net] = [("met1", 0.0, line[0], EAST, line[1])]
    pins = {net: [(metal,) + tuple(round(value, 3) for value in box) for metal, *box in shapes]
            for net, shapes in pins.items()}
    return {"box": (0.0, 0.0, EAST, height), "pins": pins}


def main():
    command("ankercharge_clocks", clocks, "Draws ankercharge_clocks on SKY130.", picture=(1600, 500))


if __name__ == "__main__":
    main()
