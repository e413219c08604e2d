#!/usr/bin/env python3
import klayout.db as db

from bias import bias
from clocks import clocks
from devices import Drawing, command
from integrator import integrator

# FLOORPLAN
# The integrator sits at the origin. The clocks block lies along its top edge, over the switch
# rows, with a channel for the lines that change x between a driver and its gates. The bias
# block lies west of the OTA with its bottom level with the OTA's, so its lines enter the OTA's
# side on met2.
CHANNEL_BASE = 0.8      # first jog track above the integrator's edge
TRACK_PITCH = 1.0
CLOCKS_GAP = 1.0        # channel top to the clocks block
BIAS_GAP = 4.0          # bias block's east edge to the OTA's west edge
BOTTOM_TRACK = 1.6      # vbcm below the OTA, under its bottom tap
EAST_TRACK = 1.4        # vbcm up the east side, past the MIM spacing to the last CMFB capacitor
WIDTH = 0.5
CLOCK_LINES = ("p1", "p1b", "p1a", "p2", "p2b", "p2a", "p2p", "p2pb", "p2n", "p2nb", "rsti", "rstib")
BIAS_LINES = ("vbn", "vbnc", "vbpc", "vbp")
SUPPLY_X = {"vdd": 7.3, "vss": 33.0}   # clock rails to the switch rows' top taps, clear of the drivers' met3


def place(core, block, x, y):
    dbu = core.layout.dbu
    core.cell.insert(db.CellInstArray(block.cell.cell_index(),
                                      db.Trans(db.Point(round(x / dbu), round(y / dbu)))))


def moved(info, dx, dy):
    """The block's box and pins in the core's coordinates."""
    x1, y1, x2, y2 = info["box"]
    pins = {net: [(metal, a + dx, b + dy, c + dx, e + dy) for metal, a, b, c, e in shapes]
            for net, shapes in info["pins"].items()}
    return {"box": (x1 + dx, y1 + dy, x2 + dx, y2 + dy), "pins": pins}


def centre(pin):
    _, x1, y1, x2, y2 = pin
    return (x1 + x2) / 2, (y1 + y2) / 2


def vertical(d, x, y1, y2, width=WIDTH, metal="met3"):
    d.box(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(d, y, x1, x2, width=0.6, metal="met2"):
    d.box(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def land(d, pin, x, metal, width=WIDTH):
    """A via stack from the pin's own metal to the given metal at x, within the pin's height."""
    layer, _, y1, y2 = pin[0], pin[1], pin[2], pin[4]
    low, high = sorted((layer, metal), key=lambda name: ["li", "met1", "met2", "met3", "met4"].index(name))
    if low != high:
        d.via(low, high, x - width / 2, y1, x + width / 2, y2)


# CLOCK LINES
def clock_lines(d, integrator_pins, clocks_pins, edge):
    """Each driver's pin on the clocks block's bottom edge down to its line in the integrator:
    straight on met3 where the two share x, else over one met2 track of the channel each."""
    jogs = []
    for net in CLOCK_LINES:
        top = clocks_pins[net][0]
        x_top, _ = centre(top)
        bottom = integrator_pins[net][0]
        if bottom[0] == "met2":
            # a bus along the whole integrator: the line drops onto it where the driver is
            vertical(d, x_top, bottom[2], top[2] + 0.5)
            d.via("met2", "met3", x_top - WIDTH / 2, bottom[2], x_top + WIDTH / 2, bottom[4])
            continue
        x_bottom, _ = centre(bottom)
        if abs(x_top - x_bottom) < 0.01:
            vertical(d, x_top, bottom[2], top[2] + 0.5)
        else:
            jogs.append((net, x_top, x_bottom, bottom, top))

    # A line that leaves the block where another one lands takes the higher track.
    order = []
    pending = list(jogs)
    while pending:
        for jog in pending:
            below = [other for other in pending if other is not jog and abs(other[2] - jog[1]) < 0.8]
            if not below:
                order.append(jog)
                pending.remove(jog)
                break
        else:
            raise SystemExit("clock lines: the channel's jogs cross in a cycle")
    tracks = {}
    for index, (net, x_top, x_bottom, bottom, top) in enumerate(order):
        y = edge + CHANNEL_BASE + index * TRACK_PITCH + 0.3
        tracks[net] = y
        vertical(d, x_bottom, bottom[2], y + 0.3)
        vertical(d, x_top, y - 0.3, top[2] + 0.5)
        horizontal(d, y, x_bottom - WIDTH / 2, x_top + WIDTH / 2)
        for x in (x_bottom, x_top):
            d.via("met2", "met3", x - WIDTH / 2, y - 0.3, x + WIDTH / 2, y + 0.3)
    return len(order)


# BIAS LINES AND SUPPLIES
def bias_lines(d, integrator_pins, bias_pins, box, bottom):
    """The bias lines across the gap on met2, vcmi up the gap to the switch rows, and the
    bias block's vbcm, vss and vdd along tracks under the OTA."""
    gap_x = {"vcmi": -2.75, "jog": -1.25}
    for net in BIAS_LINES:
        start = bias_pins[net][0]
        end = integrator_pins[net][0]
        y_start, y_end = centre(start)[1], centre(end)[1]
        if abs(y_start - y_end) < 0.01:
            horizontal(d, y_end, start[1], end[3])
            continue
        x = gap_x["jog"]
        horizontal(d, y_start, start[1], x + WIDTH / 2)
        horizontal(d, y_end, x - WIDTH / 2, end[3])
        vertical(d, x, y_start - 0.3, y_end + 0.3)
        for y in (y_start, y_end):
            d.via("met2", "met3", x - WIDTH / 2, y - 0.3, x + WIDTH / 2, y + 0.3)

    # tracks under the OTA, top to bottom
    tracks = {net: bottom - 1.0 - index * TRACK_PITCH for index, net in enumerate(("vcmi", "vbcm", "vss", "vdd"))}
    for net, y in tracks.items():
        x, _ = centre(bias_pins[net][0])
        vertical(d, x, y - 0.3, bias_pins[net][0][4])
        d.via("met2", "met3", x - WIDTH / 2, y - 0.3, x + WIDTH / 2, y + 0.3)
    ends = {"vcmi": gap_x["vcmi"], "vbcm": box[2] + EAST_TRACK + 0.25}
    for net, x in ends.items():
        start, _ = centre(bias_pins[net][0])
        horizontal(d, tracks[net], start - WIDTH / 2, x + WIDTH / 2)
        d.via("met2", "met3", x - WIDTH / 2, tracks[net] - 0.3, x + WIDTH / 2, tracks[net] + 0.3)

    # vcmi up the gap and over the switch rows' bottom buses, clear of their landing pads
    target = integrator_pins["vcmi"][0]
    _, y = centre(target)
    x = gap_x["vcmi"]
    vertical(d, x, tracks["vcmi"] - 0.3, y + 0.3)
    horizontal(d, y, x - WIDTH / 2, target[1] + 0.8, metal="met3")
    d.via("met2", "met3", target[1] + 0.1, target[2], target[1] + 0.8, target[4])

    # vbcm up the east side onto the end of its bus in the CMFB
    target = integrator_pins["vbcm"][0]
    _, y = centre(target)
    x = ends["vbcm"]
    vertical(d, x, tracks["vbcm"] - 0.3, y + 0.3)
    horizontal(d, y, target[1], x + WIDTH / 2)
    d.via("met2", "met3", x - WIDTH / 2, y - 0.3, x + WIDTH / 2, y + 0.3)

    # vss and vdd onto the OTA's west trunks, which run on down to their tracks
    for net, x in (("vss", 0.5), ("vdd", 1.5)):
        start, _ = centre(bias_pins[net][0])
        horizontal(d, tracks[net], start - WIDTH / 2, x + WIDTH / 2)
        d.via("met2", "met3", x - WIDTH / 2, tracks[net] - 0.3, x + WIDTH / 2, tracks[net] + 0.3)
        tap = integrator_pins[net][0]
        vertical(d, x, tracks[net] - 0.3, tap[4])
        d.via("met1", "met3", x - WIDTH / 2, tap[2] - 0.1, x + WIDTH / 2, tap[4] + 0.1)
    return min(tracks.values()) - 0.3


def supplies(d, integrator_pins, clocks_pins):
    """The clocks block's rails down to the switch rows' top taps."""
    for net, x in SUPPLY_X.items():
        tap = [pin for pin in integrator_pins[net] if pin[1] <= x - 0.5 and x + 0.5 <= pin[3]
               and pin[2] > 0][0]
        rail = clocks_pins[net][0]
        vertical(d, x, tap[2] - 0.1, rail[4])
        d.via("met1", "met3", x - WIDTH / 2, tap[2] - 0.1, x + WIDTH / 2, tap[4] + 0.1)
        d.via(rail[0], "met3", x - WIDTH / 2, rail[2], x + WIDTH / 2, rail[4])


# PORTS
def labels(d, integrator_pins, clocks_pins, bias_pins):
    """Every port of the core, and the switch lines that the benches probe, on metal."""
    def at(pin, net):
        x, y = centre(pin)
        d.label(pin[0], x, y, net)

    for net in ("vinp", "vinn", "vrefp", "vrefn", "vcmo", "voutp", "voutn"):
        at(integrator_pins[net][0], net)
    at(integrator_pins["vcmi"][0], "vcmi")
    at(integrator_pins["vdd"][0], "vdd")
    at(integrator_pins["vss"][0], "vss")
    at(bias_pins["vbn"][0], "ibias")
    for net in ("clk", "d", "rst"):
        at(clocks_pins[net][0], net)
    for net in CLOCK_LINES:
        at(clocks_pins[net][0], net)


def core(d):
    layout = d.layout

    # BLOCKS
    middle = Drawing("ankercharge_integrator", layout)
    integrator_info = integrator(middle)
    place(d, middle, 0.0, 0.0)
    x1, bottom, x2, edge = integrator_info["box"]
    integrator_pins = integrator_info["pins"]

    top = Drawing("ankercharge_clocks", layout)
    clocks_info = clocks(top)
    jogs = sum(1 for net in CLOCK_LINES
               if integrator_pins[net][0][0] == "met3"
               and abs(centre(integrator_pins[net][0])[0] - centre(clocks_info["pins"][net][0])[0]) > 0.01)
    clocks_y = edge + CHANNEL_BASE + jogs * TRACK_PITCH + CLOCKS_GAP - clocks_info["box"][1]
    place(d, top, 0.0, clocks_y)
    clocks_pins = moved(clocks_info, 0.0, clocks_y)["pins"]

    west = Drawing("ankercharge_bias", layout)
    bias_info = bias(west)
    bias_x = x1 - BIAS_GAP - bias_info["box"][2]
    bias_y = bottom - bias_info["box"][1]
    place(d, west, bias_x, bias_y)
    bias_pins = moved(bias_info, bias_x, bias_y)["pins"]

    # WIRES BETWEEN THE BLOCKS
    clock_lines(d, integrator_pins, clocks_pins, edge)
    drawn = middle.cell.dbbox()
    bias_lines(d, integrator_pins, bias_pins, (x1, bottom, drawn.right, edge), bottom)
    supplies(d, integrator_pins, clocks_pins)
    labels(d, integrator_pins, clocks_pins, bias_pins)


def main():
    command("ankercharge_core", core, "Draws ankercharge_core (bias, integrator and clocks joined by drawn wires) on SKY130.", picture=(700, 1200))


if __name__ == "__main__":
    main()
