#!/usr/bin/env python3
from devices import BUS_WIDTH, above, below, command, fet_row, row_length, snap, trunk

# FLOORPLAN
EAST = 23.5
TOP = 112.0
WEST = 0.6           # row start, so that the PMOS wells end on the west edge
ROW_GAP = 0.7        # between rows of one band, wide enough for their implants to clear
IMPLANT = 0.125      # tap implant beyond the tap, which sets the bottom edge
# East pins at the OTA's bias buses, measured from its bottom. vbp cannot reach its bus at
# 112.07 um inside a 112 um cell, so it leaves at its own bus.
PIN_Y = {"vbn": 22.33, "vbnc": 43.14, "vbpc": 70.45}
VSS_X = 13.46        # on a rail strip of the sinks, so that the tap pads merge with it
VDD_X = 18.5


def dummy(width, net):
    return (width, [net, net, net])


def bias(d):
    """Four bands, bottom to top as in the OTA: NMOS sinks, NMOS cascodes, PMOS cascodes, and
    PMOS sources with the LVT input replica just below them. Returns the box and the pins."""
    label = d.label

    # SINKS
    # One finger per device, as near the OTA's 18 um sink fingers as the sizes allow. The
    # reference and the mirror to the PMOS reference share their source strip.
    row = [dummy(8.0, "vss"), (8.0, ["vbpc", "vbn", "vss"]),
           (16.0, ["vbp", "vbn", "vss", "vbn", "nrefs"]),
           (14.4, ["vss", "vbn", "rfold"]), (7.0, ["rfold", "vbcm", "vss"]), dummy(7.0, "vss")]
    bottom = ["nrefs", "rfold", "vbp", "vbpc"]
    sinks = fet_row(d, WEST, IMPLANT + below(len(bottom)), "n", 16.0, 2.0, row, bottom=bottom,
                    top=["vbn", "vbcm"], rail="vss", tie="vss")

    # NMOS CASCODES
    # The bottom tap abuts the sinks' top tap, because a gap under 0.63 um would leave the two
    # tap implants closer than their spacing rule.
    row = [dummy(12.0, "vss"), (12.0, ["vbn", "vbnc", "nrefs"]), (9.0, ["rfold", "vbnc", "vbcm"]),
           dummy(9.0, "vss")]
    diode = [["vss", "vbnc", "vbnc"]]
    diode_x = WEST + row_length(row, 1.0) + ROW_GAP
    span = (WEST, diode_x + row_length(diode, 2.5))
    bottom = ["nrefs", "vbn", "rfold", "vbcm"]
    y0 = sinks["top_tap"][0][1] + 0.1 + below(len(bottom))
    cascodes_n = fet_row(d, WEST, y0, "n", 12.0, 1.0, row, bottom=bottom, top=["vbnc"], rail="vss",
                         tie="vss", tap_span=span, top_spans=[span])
    # The vbnc diode's top is level with the cascodes', and its gate bus and top tap are drawn
    # over exactly the cascodes' span, so that the contacts of the two rows coincide.
    diode_n = fet_row(d, diode_x, y0 + 12.0 - 1.0, "n", 1.0, 2.5, diode, bottom=["vbnc"],
                      top=["vbnc"], rail="vss", top_spans=[span])
    vbnc_end = span[1]

    # PMOS CASCODES
    # Every finger is 15 um, 3.75 um under the OTA's cascode fingers as 45 um requires, and
    # short enough to keep the vbpc bus level with the OTA's.
    row = [dummy(15.0, "vdd"),
           ["prefs", "vbpc", "vbp", "vbpc", "prefs", "vbpc", "vbp", "vbpc", "prefs"],
           ["rsrc", "vbpc", "vbcm", "vbpc", "rsrc", "vbpc", "vbcm"],
           ["vbncs", "vbpc", "vbnc", "vbpc", "vbncs"], dummy(15.0, "vdd")]
    diode = [["vdd", "vbpc", "vbpc"]]
    diode_x = WEST + row_length(row, 0.5) + ROW_GAP
    span = (WEST, diode_x + row_length(diode, 2.0))
    bottom = ["prefs", "vbp", "rsrc", "vbcm", "vbncs", "vbnc"]
    y0 = PIN_Y["vbpc"] - BUS_WIDTH / 2 - 1.0 - 15.0
    cascodes_p = fet_row(d, WEST, y0, "p", 15.0, 0.5, row, bottom=bottom, top=["vbpc"], rail="vdd",
                         tie="vdd", tap_span=span, top_spans=[span])
    diode_p = fet_row(d, diode_x, y0 + 15.0 - 2.0, "p", 2.0, 2.0, diode, bottom=["vbpc"],
                      top=["vbpc"], rail="vdd", top_spans=[span])

    # INPUT REPLICA
    # The LVT device has a band of its own, clear of the standard-threshold rows, with its
    # bottom tap on the cascodes' top tap. Every PMOS band's taps run over one span, so that
    # the wells merge into one.
    row = [dummy(10.0, "rtail"), ["rtail", "vcmi", "rfold"], dummy(10.0, "rtail")]
    y0 = cascodes_p["top_tap"][0][1] + 0.1 + below(2)
    inputs = fet_row(d, 8.0, y0, "p", 10.0, 1.0, row, bottom=["rtail", "rfold"], top=["vcmi"],
                     lvt=True, tie="rtail", tap_span=span, top_spans=[(8.0, span[1])])

    # PMOS SOURCES
    # The two-finger reference and the vbnc leg share strips at 10 um, a little under the
    # OTA's 12.5 um source fingers, and the replica source and tail take one finger each. The
    # band is as high as the cell allows, to bring vbp nearest the OTA's bus.
    row = [dummy(10.0, "vdd"), (10.0, ["vbncs", "vbp", "vdd", "vbp", "prefs", "vbp", "vdd"]),
           (15.0, ["vdd", "vbp", "rsrc"]), (12.0, ["vdd", "vbp", "rtail"]), dummy(12.0, "vdd")]
    y0 = TOP - 0.05 - 0.6 - above(15.0, 1)
    sources = fet_row(d, WEST, y0, "p", 15.0, 1.0, row, bottom=["prefs", "vbncs", "rsrc", "rtail"],
                      top=["vbp"], rail="vdd", tie="vdd", tap_span=span, top_spans=[span])

    # TRUNKS
    # Each met3 line keeps its own column over the bands it joins; four run on to the south edge.
    south = [(0.1, 0.2)]
    trunk(d, 1.0, buses=[sinks["bottom"]["nrefs"], cascodes_n["bottom"]["nrefs"]])
    trunk(d, 2.0, buses=[sinks["top"]["vbn"], cascodes_n["bottom"]["vbn"]])
    for x, net in ((2.0, "prefs"), (3.0, "vbncs"), (4.0, "rsrc")):
        trunk(d, x, buses=[cascodes_p["bottom"][net], sources["bottom"][net]])
    trunk(d, 5.0, buses=[sinks["bottom"]["vbp"], cascodes_p["bottom"]["vbp"], sources["top"]["vbp"]])
    trunk(d, 6.0, buses=[sinks["top"]["vbcm"], cascodes_n["bottom"]["vbcm"],
                         cascodes_p["bottom"]["vbcm"]], reach=south)
    trunk(d, 9.0, buses=[sinks["bottom"]["rfold"], cascodes_n["bottom"]["rfold"],
                         inputs["bottom"]["rfold"]])
    trunk(d, 10.0, buses=[inputs["top"]["vcmi"]], reach=south)
    trunk(d, 11.0, buses=[inputs["bottom"]["rtail"], sources["bottom"]["rtail"]])
    trunk(d, 12.0, buses=[diode_n["bottom"]["vbnc"], cascodes_n["top"]["vbnc"],
                          cascodes_p["bottom"]["vbnc"]])
    trunk(d, VSS_X, taps=[sinks["tap"], sinks["top_tap"][0], cascodes_n["tap"], diode_n["tap"],
                          cascodes_n["top_tap"][0]], reach=south)
    trunk(d, 17.0, buses=[sinks["bottom"]["vbpc"], diode_p["bottom"]["vbpc"],
                          cascodes_p["top"]["vbpc"]])
    trunk(d, VDD_X, taps=[cascodes_p["tap"], diode_p["tap"], cascodes_p["top_tap"][0],
                          inputs["tap"], inputs["top_tap"][0], sources["tap"],
                          sources["top_tap"][0]], reach=south)

    # PINS
    pins = {}
    buses = {"vbn": (sinks["top"]["vbn"], sinks["x"][1]),
             "vbnc": (cascodes_n["top"]["vbnc"], vbnc_end),
             "vbpc": (cascodes_p["top"]["vbpc"], span[1]),
             "vbp": (sources["top"]["vbp"], span[1])}
    for net, ((low, high), end) in buses.items():
        # a stub from the bus end to the east edge, at the OTA's bus height where one is given
        centre = PIN_Y.get(net, (low + high) / 2)
        low, high = snap(centre - BUS_WIDTH / 2), snap(centre + BUS_WIDTH / 2)
        d.box("met2", end - 0.3, low, EAST, high)
        label("met2", EAST - 0.3, centre, net)
        pins[net] = [("met2", EAST - 1.0, low, EAST, high)]
    for net, x in (("vbcm", 6.0), ("vcmi", 10.0), ("vss", VSS_X), ("vdd", VDD_X)):
        label("met3", x, 0.5, net)
        pins[net] = [("met3", x - 0.25, 0.0, x + 0.25, 1.0)]
    return {"box": (0.0, 0.0, EAST, snap(sources["box"][3] + 0.6)), "pins": pins}


def main():
    command("ankercharge_bias", bias, "Draws ankercharge_bias on SKY130.")


if __name__ == "__main__":
    main()
