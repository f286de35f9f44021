"""Input buffer of dobber-track on SG13G2: termination, PMOS pair, half tails, degeneration and loads."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,  # noqa: E402
                 TOPMETAL1, VIA1, VIA2, box)

# OPERATING POINT
# fast_1p32V_85C, block_input_buffer on the drawn block: 22.19 mA from the supply, so 11.10 mA in
# each half's tail, pair half and load. The full-scale tone puts 4 mA peak through each termination
# half (0.2 V on 50 ohm) and about 4.2 mA peak through the degeneration (0.112 V at BUF on 26.9 ohm).
HALF_MA = 22.19 / 2
TERMINATION_MA = 4.0
DEGENERATION_MA = 4.2
# typ_1p20V_27C, operating point of the bandwidth bench on the drawn block: the sources, and with
# them the pair's wells, sit 0.89 V above the substrate
SOURCE_VOLTS = 0.89

# RESISTOR SIZES
LOAD = {"w": 21.0, "l": 1.9, "ohm": 26.9}
TERMINATION = {"w": 6.0, "l": 0.88, "ohm": 50.0}
DEGENERATION = {"w": 10.0, "l": 1.6, "ohm": 48.6}

# MOS ROWS
# the kit's contacted pitch: 0.34 um from the Activ end to the first gate, 0.11 um contact to gate
END = 0.34
PAIR = {"w": 4.0, "l": 0.13, "pitch": 0.51, "fingers": 64, "metal1": 0.26}
TAIL = {"w": 8.0, "l": 0.2, "pitch": 0.58, "fingers": 103, "metal1": 0.30}
STRIPE2 = 0.28  # Metal2 stripe over each diffusion
VIA_PITCH = 0.48  # keeps the 0.29 um space of large via arrays

# GATE FEED
# Each pair half's gates are fed from a Metal2 plate along the gate bar. A Metal2 and Metal3 riser
# beside the loads brings the input up from its pin, and a Metal2 and Metal3 run takes it on
# sideways to the termination.
GATE_VIA_ROWS = 3
GATE_VIA_PITCH = 0.41  # Via1 rows at the 0.22 um space of arrays under four rows
GATE_PLATE = 1.9  # Metal2 plate height
RISER = 5.0  # riser width
RISER_GAP = 4.0  # riser to the load's BUF plane
RUN = 3.0  # height of the run to the termination
# the full-scale tone (0.2 V peak a side) at 2 GHz into the 370 fF of the input pole (17.2 GHz on
# 25 ohm at slow_1p08V_85C), an upper bound on the gates' share
GATE_MA = 0.93
GATE_FEED_BUDGET = 2.5  # ohm at the maximum figures, a tenth of the 25 ohm that drives the input pole

# FLOORPLAN
# y of each part's lower edge; every part is centred on the axis x = 0
PAIR_Y = 0.0
PAIR_GAP = 1.3  # each pair row's inner end from the axis
BAND = 1.68  # TopMetal1 width of the pair's drain and source bands
DEGENERATION_Y = 10.0
BYPASS_Y = 22.0
BYPASS_SIDE = 18.0
SHEET = (8.0, 36.0)  # SOURCEN's Metal4 from the degeneration into the bypass's bottom plate
TAIL_Y = 48.0  # lower tail row
CHANNEL_BUS = 6.0  # SOURCEP and SOURCEN buses between the tail rows
SUPPLY_BAR = 20.0
TRUNK = (32.4, 38.4)  # SOURCEP and SOURCEN TopMetal1 trunks, inner and outer x
LOAD_Y = -25.0
TERMINATION_Y = -36.0
CENTRE_SIDE = 20.0
CENTRE_Y = -60.0
HEAD_PAD = 3.3  # Metal1 beside a load or termination head that carries its via array
DEGENERATION_PAD = 7.7  # the same beside each degeneration head
LOAD_PLANE = 10.4  # Metal2 to TopMetal1 outward from each load's outer head, over its dummy
PLANE_GAP = 1.2  # between the BUF and VSS planes on Metal2 to Metal5


# GEOMETRY HELPERS
def gate_x(x0, row, index):
    return x0 + END + index * row["pitch"]


def stripe_x(x0, row, index):
    """Centre of diffusion `index`: the outer ones sit 0.15 um in from the Activ ends."""
    if index == 0:
        return x0 + 0.15
    return gate_x(x0, row, index - 1) + row["l"] + 0.19


def row_length(row, gates):
    return 2 * END + gates * row["l"] + (gates - 1) * (row["pitch"] - row["l"])


def column(cell, cut, x, y0, y1, width=0.19):
    """One column of cuts between y0 and y1, centred on x; returns the count."""
    count = max(0, int((y1 - y0 - width) / VIA_PITCH + 1e-9) + 1)
    if count < 1:
        raise kit.WiringError(f"no cut fits between {y0} and {y1}")
    start = (y0 + y1 - width - (count - 1) * VIA_PITCH) / 2
    for index in range(count):
        y = round((start + index * VIA_PITCH) / 0.005) * 0.005
        box(cell, cut, x - width / 2, y, x + width / 2, y + width)
    return count


def mos_row(cell, x0, y0, row, gates, diffusions, bar_net, bar_below, body):
    """PMOS fingers on one Activ strip: gates on a poly bar on one side, dummy gates tied on the other.

    Every gate whose net is not `bar_net` is a dummy, contacted on the far side and joined on Metal1
    to the diffusions on both sides of it, which must be on its net.
    """
    width, length, metal1 = row["w"], row["l"], row["metal1"]
    x1 = x0 + row_length(row, len(gates))
    box(cell, ACTIV, x0, y0, x1, y0 + width)
    box(cell, PSD, x0 - 0.18, y0 - 0.3, x1 + 0.18, y0 + width + 0.3)
    sign = -1 if bar_below else 1
    near = y0 if bar_below else y0 + width  # edge that faces the bar
    far = y0 + width if bar_below else y0

    # DIFFUSIONS
    contacts = int((width - 0.14 - 0.16) / 0.36 + 1e-9) + 1
    start = y0 + (width - 0.16 - (contacts - 1) * 0.36) / 2
    for index in range(len(diffusions)):
        x = stripe_x(x0, row, index)
        box(cell, METAL1, x - metal1 / 2, y0, x + metal1 / 2, y0 + width)
        for contact in range(contacts):
            y = round((start + contact * 0.36) / 0.005) * 0.005
            box(cell, CONT, x - 0.08, y, x + 0.08, y + 0.16)

    # GATES
    real = [index for index, net in enumerate(gates) if net == bar_net]
    bar_inner, bar_outer = near + sign * 0.30, near + sign * 0.64
    for index, net in enumerate(gates):
        left = gate_x(x0, row, index)
        if net == bar_net:
            box(cell, GATPOLY, left, far - sign * 0.18, left + length, bar_inner)
            continue
        if diffusions[index] != net or diffusions[index + 1] != net:
            raise kit.WiringError(f"dummy gate {index} on {net} between other nets")
        centre = left + length / 2
        pad = far - sign * 0.2
        box(cell, GATPOLY, left, near + sign * 0.18, left + length, far - sign * 0.5)
        box(cell, GATPOLY, centre - 0.15, pad, centre + 0.15, far - sign * 0.5)
        box(cell, CONT, centre - 0.08, far - sign * 0.27, centre + 0.08, far - sign * 0.43)
        box(cell, METAL1, stripe_x(x0, row, index) - metal1 / 2, far,
            stripe_x(x0, row, index + 1) + metal1 / 2, far - sign * 0.5)
    low = gate_x(x0, row, real[0]) - 0.1
    high = gate_x(x0, row, real[-1]) + length + 0.1
    box(cell, GATPOLY, low, bar_inner, high, bar_outer)
    box(cell, METAL1, low, bar_inner, high, bar_outer)
    for index in real:
        centre = gate_x(x0, row, index) + length / 2
        middle = (bar_inner + bar_outer) / 2
        box(cell, CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    # the end diffusions run from the Activ ends to the first gates, the inner ones fill the pitch
    lengths = [END] + [row["pitch"] - length] * (len(diffusions) - 2) + [END]
    junctions = kit.row_junctions("sg13_lv_pmos", width, length, list(zip(diffusions, lengths)), gates, body)
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + width, "bar": (min(bar_inner, bar_outer),
            max(bar_inner, bar_outer)), "bar_x": (low, high), "contacts": contacts, "gates": len(real),
            "junctions": junctions}


def tie(cell, x0, x1, y0, y1, well):
    """A row of contacts on Activ: an n-well tie if `well`, else a substrate tie in pSD."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, METAL1, x0, y0, x1, y1)
    if not well:
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    count = int((x1 - x0 - 0.14 - 0.16) / 0.36 + 1e-9) + 1
    start = x0 + (x1 - x0 - 0.16 - (count - 1) * 0.36) / 2
    rows = int((y1 - y0 - 0.14 - 0.16) / 0.36 + 1e-9) + 1
    bottom = y0 + (y1 - y0 - 0.16 - (rows - 1) * 0.36) / 2
    for index in range(count):
        for line in range(rows):
            x, y = start + index * 0.36, bottom + line * 0.36
            box(cell, CONT, x, y, x + 0.16, y + 0.16)
    return count * rows


def stripe_stack(cell, x, y0, y1):
    """Metal2 over one diffusion stripe, with a Via1 column along it; returns the cut count."""
    box(cell, METAL2, x - STRIPE2 / 2, y0, x + STRIPE2 / 2, y1)
    return column(cell, VIA1, x, y0 + 0.05, y1 - 0.05)


def resistor(top, name, size, x, y, rotate):
    """A kit rppd placed with its body's lower left corner at (x, y); returns its heads' Metal1 boxes.

    Rotated, the body runs along x and the heads stand upright on its left and right.
    """
    device = kit.pcell("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u"}, name)
    if rotate:
        # a quarter turn about the origin takes the body to x in [-l, 0]
        top.add(gdstk.Reference(device, (x + size["l"], y), rotation=1.5707963267948966))
        heads = [(x - 0.43, y + 0.02, x - 0.13, y + size["w"] - 0.02),
                 (x + size["l"] + 0.13, y + 0.02, x + size["l"] + 0.43, y + size["w"] - 0.02)]
    else:
        top.add(gdstk.Reference(device, (x, y)))
        heads = [(x + 0.02, y - 0.43, x + size["w"] - 0.02, y - 0.13),
                 (x + 0.02, y + size["l"] + 0.13, x + size["w"] - 0.02, y + size["l"] + 0.43)]
    return device, heads


def head_pad(top, head, outward, top_metal, reach=HEAD_PAD):
    """Widen an upright head by `reach` on `outward` (-1 left, +1 right) and stack it to `top_metal`.

    Returns the pad's box and the via array's cut counts.
    """
    x0, y0, x1, y1 = head
    if outward < 0:
        pad = (x0 - reach, y0, x1, y1)
    else:
        pad = (x0, y0, x1 + reach, y1)
    box(top, METAL1, *pad)
    counts = kit.via_array(top, *pad, METAL1, top_metal)
    return pad, counts


def stack_segments(counts, share=1):
    return [kit.cuts(name, count // share) for name, count in counts.items()]


def spread(kind, pad, reach):
    """A head's current running sideways into a pad fed along one edge, taken as a third of `reach`."""
    return kit.wire(kind, reach / 3, pad[3] - pad[1])


def fed_plate(kind, ends, feed, width):
    """A plate with its taps spread evenly from ends[0] to ends[1] and fed over `feed` (x0, x1).

    Each arm beyond the feed carries its share of the current and counts as a third of its length,
    weighted by that share squared. The taps over the feed count nothing.
    """
    low, high = ends
    start, stop = min(feed), max(feed)
    if not low <= start <= stop <= high or high <= low:
        raise kit.WiringError(f"feed {start}..{stop} is not on the plate {low}..{high}")
    arms = (start - low, high - stop)
    return kit.wire(kind, sum((arm / (high - low)) ** 2 * arm / 3 for arm in arms), width)


def head_paths(name, budget, heads):
    """Both head paths of one resistor, each budgeted its drawn share of the resistor's `budget`.

    `heads` holds each path's arguments to kit.path without the budget. Returns the paths and the
    resistor's total for the printed summary.
    """
    drawn = [kit.resistance(head[-1]) for head in heads]
    paths = [kit.path(*head, budget_ohm=budget * ohm / sum(drawn)) for head, ohm in zip(heads, drawn)]
    total = {"name": name, "ohm_max": sum(item["ohm_max"] for item in paths),
             "ohm_target": sum(item["ohm_target"] for item in paths), "budget_ohm": budget}
    return paths, total


# INPUT PAIR
def pair_half(top, side, gate_net, drain_net, source_net):
    """One pair half in its own n-well on its source, `side` -1 left of the axis and +1 right."""
    row = PAIR
    gates = [source_net] + [gate_net] * row["fingers"] + [source_net]
    diffusions = [source_net] + [source_net if index % 2 == 0 else drain_net
                                 for index in range(row["fingers"] + 1)] + [source_net]
    length = row_length(row, len(gates))
    x0 = -PAIR_GAP - length if side < 0 else PAIR_GAP
    y0 = PAIR_Y
    drawn = mos_row(top, x0, y0, row, gates, diffusions, gate_net, bar_below=True, body=source_net)
    x1, y1 = drawn["x1"], drawn["y1"]

    # BODY TIE AND WELL
    tie_y = (y1 + 0.75, y1 + 1.25)
    tie(top, x0, x1, *tie_y, well=True)
    well = (x0 - 0.31, y0 - 0.31, x1 + 0.31, tie_y[1] + 0.24)
    box(top, NWELL, *well)

    # STRIPES AND BANDS
    # Every inner diffusion gets Metal2 and a Via1 column. Drains drop into the lower band and
    # sources into the upper one, each band stacked up to TopMetal1. The 4 um row is narrower than two
    # bands at TopMetal1's spacing, so the source band stands out over the body tie and the source
    # stripes' Metal2 runs on up into it. The drain band stays over the row, clear of the gate bar.
    drain_band = (y0, y0 + BAND)
    source_band = (drain_band[1] + kit.MIN_SPACE[TOPMETAL1], drain_band[1] + kit.MIN_SPACE[TOPMETAL1] + BAND)
    via1 = via2 = 0
    for index in range(1, len(diffusions) - 1):
        x = stripe_x(x0, row, index)
        via1 = stripe_stack(top, x, y0, y1)
        if diffusions[index] == source_net:
            box(top, METAL1, x - row["metal1"] / 2, y1, x + row["metal1"] / 2, tie_y[0])
            box(top, METAL2, x - STRIPE2 / 2, y1, x + STRIPE2 / 2, source_band[1])
            band = source_band
        else:
            band = drain_band
        via2 = column(top, VIA2, x, band[0] + 0.05, band[1] - 0.05)
    drain_cuts = kit.via_array(top, x0, drain_band[0], x1, drain_band[1], METAL3, TOPMETAL1)
    source_cuts = kit.via_array(top, x0, source_band[0], x1, source_band[1], METAL3, TOPMETAL1)
    stripe_ma = 2 * HALF_MA / row["fingers"]
    currents = [
        kit.current(f"pair {gate_net} Metal1 stripe", "metal1", stripe_ma, width=row["metal1"]),
        kit.current(f"pair {gate_net} contacts a stripe", "contact", stripe_ma, count=drawn["contacts"]),
        kit.current(f"pair {gate_net} Via1 a stripe", "via1", stripe_ma, count=via1),
        kit.current(f"pair {gate_net} Metal2 stripe", "metal2", stripe_ma, width=STRIPE2),
        kit.current(f"pair {gate_net} Via2 a stripe", "via2", stripe_ma, count=via2),
        kit.current(f"pair {gate_net} drain band", "topmetal1", HALF_MA, width=BAND),
        kit.current(f"pair {gate_net} source band", "topmetal1", HALF_MA, width=BAND),
    ]
    for name, cuts in (("drain", drain_cuts), ("source", source_cuts)):
        for kind, count in cuts.items():
            currents.append(kit.current(f"pair {gate_net} {name} band {kind}", kind, HALF_MA, count=count))

    # GATE PLATE
    # Via1 rows on the Metal1 bar widened downward join it to a Metal2 plate. The rows start one
    # pitch below the gate contacts, so that the plate keeps 0.7 um from the drain stripes' ends
    # and the drain band, to keep the gate-drain coupling down.
    bar = drawn["bar"]
    low, high = drawn["bar_x"]
    rows = [sum(bar) / 2 - (line + 1) * GATE_VIA_PITCH for line in range(GATE_VIA_ROWS)]
    box(top, METAL1, low, rows[-1] - 0.145, high, bar[1])
    for index in range(1, row["fingers"] + 1):
        x = gate_x(x0, row, index) + row["l"] / 2
        for y in rows:
            box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    plate = (low, rows[0] + 0.145 - GATE_PLATE, high, rows[0] + 0.145)
    box(top, METAL2, *plate)
    area = (well[2] - well[0]) * (well[3] - well[1])
    edge_length = 2 * (well[2] - well[0] + well[3] - well[1])
    return {"x0": x0, "x1": x1, "drain_band": drain_band, "source_band": source_band, "bar": bar,
            "plate": plate, "gate_via1": row["fingers"] * len(rows), "gates": row["fingers"],
            "via_drop": sum(bar) / 2 - sum(rows) / len(rows),
            "well": kit.well(source_net, area, edge_length, SOURCE_VOLTS),
            "currents": currents, "junctions": [drawn["junctions"]]}


def gate_feed(top, net, half, side, plane_edge, pin_y):
    """The riser from the pin at `pin_y` up into a pair half's gate plate, beside the load's BUF plane
    whose outer edge is at `plane_edge`; returns the path to the gates, its currents and the riser's x."""
    low, bottom, high, _ = half["plate"]
    inner = plane_edge + side * RISER_GAP
    riser = tuple(sorted((inner, inner + side * RISER)))
    # The riser is Metal2 and Metal3 only, because Metal4 and Metal5 over them added 2.8 fF to ground
    # in the extraction and lost bandwidth. Its Metal3 stops about 0.5 um into the plate.
    foot = pin_y - RUN / 2
    cuts = kit.via_array(top, riser[0], foot, riser[1], bottom + 0.5, METAL2, METAL3)
    kit.label(top, METAL2, net, (riser[0] + riser[1]) / 2, pin_y)

    # PATH
    # Metal3 has Metal2's figures, so the riser counts as two Metal2 straps. The bar's Metal1 from
    # the Via1 rows up to the contacts counts from the middle row. Each gate finger is contacted at
    # its end on the bar, so its poly counts from the bar to a third of its width.
    gates = half["gates"]
    nets = ["BUFN", "INP", "sourcep", "sourcep"] if net == "INP" else ["BUFP", "INN", "sourcen", "sourcen"]
    path = kit.path(f"pair {net} gate feed", net, "sg13_lv_pmos", nets, [
        kit.wire("metal2", bottom - pin_y, RISER, parallel=2),
        *stack_segments(cuts),
        fed_plate("metal2", (low, high), riser, half["plate"][3] - bottom),
        kit.cuts("via1", half["gate_via1"]),
        kit.wire("metal1", half["via_drop"], high - low),
        kit.cuts("poly_contact", gates),
        kit.wire("poly", PAIR_Y - half["bar"][1] + PAIR["w"] / 3, PAIR["l"], parallel=gates),
    ], budget_ohm=GATE_FEED_BUDGET)
    currents = [kit.current(f"pair {net} riser", "metal2", GATE_MA, width=RISER),
                kit.current(f"pair {net} gate plate", "metal2", GATE_MA, width=half["plate"][3] - bottom),
                kit.current(f"pair {net} gate Via1", "via1", GATE_MA, count=half["gate_via1"]),
                kit.current(f"pair {net} gate contacts", "poly_contact", GATE_MA, count=gates)]
    for kind, count in cuts.items():
        currents.append(kit.current(f"pair {net} riser {kind}", kind, GATE_MA, count=count))
    return {"path": path, "currents": currents, "riser": riser}


# HALF TAILS
def tail_lists(first, second):
    """Gate and diffusion nets of one tail row: two-finger units alternating, then one single finger.

    The row starts on VDD; its last diffusion is the single finger's drain, `second`'s.
    """
    units = (TAIL["fingers"] - 1) // 2
    gates = ["VDD"] + ["VBPI"] * (2 * units + 1) + [second]
    diffusions = ["VDD"]
    for unit in range(units):
        diffusions += ["VDD", first if unit % 2 == 0 else second]
    diffusions += ["VDD", second, second]
    return gates, diffusions


def tails(top):
    row = TAIL
    upper_gates, upper_diffusions = tail_lists("SOURCEP", "SOURCEN")
    lower_gates, lower_diffusions = tail_lists("SOURCEN", "SOURCEP")
    # the lower row is the upper one turned half round, so no two drains share a column
    lower_gates, lower_diffusions = lower_gates[::-1], lower_diffusions[::-1]
    length = row_length(row, len(upper_gates))
    x0 = -length / 2
    lower_y = TAIL_Y
    channel = (lower_y + row["w"], lower_y + row["w"] + 2 * 0.8 + 2 * CHANNEL_BUS + 0.6)
    upper_y = channel[1]
    lower = mos_row(top, x0, lower_y, row, lower_gates, lower_diffusions, "VBPI", bar_below=True, body="VDD")
    upper = mos_row(top, x0, upper_y, row, upper_gates, upper_diffusions, "VBPI", bar_below=False, body="VDD")
    x1 = lower["x1"]
    buses = {"SOURCEP": (channel[1] - 0.8 - CHANNEL_BUS, channel[1] - 0.8),
             "SOURCEN": (channel[0] + 0.8, channel[0] + 0.8 + CHANNEL_BUS)}

    # WELL TIES
    # beyond each gate bar, on VDD
    ties = [(lower["bar"][0] - 0.76, lower["bar"][0] - 0.26), (upper["bar"][1] + 0.26, upper["bar"][1] + 0.76)]
    for y0, y1 in ties:
        tie(top, x0, x1, y0, y1, well=True)
        kit.via_array(top, x0, y0, x1, y1, METAL1, METAL4)
    box(top, NWELL, x0 - 0.31, ties[0][0] - 0.24, x1 + 0.31, ties[1][1] + 0.24)

    # STRIPES
    via = {"via1": 0, "via2": 0, "via3": 0}
    drain_via1 = drain_via2 = 0
    for drawn, diffusions in ((lower, lower_diffusions), (upper, upper_diffusions)):
        for index in range(1, len(diffusions) - 1):
            net = diffusions[index]
            x = stripe_x(x0, row, index)
            if net == "VDD":
                via["via1"] += stripe_stack(top, x, drawn["y0"], drawn["y1"])
                via["via2"] += column(top, VIA2, x, drawn["y0"] + 0.05, drawn["y1"] - 0.05)
                box(top, METAL3, x - 0.15, drawn["y0"], x + 0.15, drawn["y1"])
                via["via3"] += column(top, kit.VIA3, x, drawn["y0"] + 0.05, drawn["y1"] - 0.05)
                continue
            bus = buses[net]
            if drawn is upper:
                reach = (min(bus), drawn["y1"])
            else:
                reach = (drawn["y0"], max(bus))
            drain_via1 = stripe_stack(top, x, drawn["y0"], drawn["y1"])
            box(top, METAL2, x - 0.15, reach[0], x + 0.15, reach[1])
            drain_via2 = column(top, VIA2, x, bus[0] + 0.05, bus[1] - 0.05)

    # SUPPLY PLATES
    # Metal4, Metal5 and TopMetal1 over each row and its tie. A TopMetal1 bar over the middle of the
    # channel joins the two, because one plate over both rows would need slits (30 um at most).
    plates = [(ties[0][0], lower["y1"]), (upper["y0"], ties[1][1])]
    for y0, y1 in plates:
        plate_cuts = kit.via_array(top, x0, y0, x1, y1, METAL4, TOPMETAL1)  # the same for both rows
    box(top, TOPMETAL1, -SUPPLY_BAR / 2, lower["y1"], SUPPLY_BAR / 2, upper["y0"])
    kit.label(top, TOPMETAL1, "VDD", 0.0, (lower["y1"] + upper["y0"]) / 2)

    # SOURCE BUSES
    # SOURCEP leaves on the left, SOURCEN on the right, each to its trunk
    for net, side in (("SOURCEP", -1), ("SOURCEN", 1)):
        y0, y1 = buses[net]
        trunk = (-TRUNK[1], -TRUNK[0]) if side < 0 else TRUNK
        box(top, METAL3, min(trunk[0], x0), y0, max(trunk[1], x1), y1)
        kit.via_array(top, trunk[0], y0, trunk[1], y1, METAL3, TOPMETAL1)

    # BIAS LINE
    # both gate bars run on to the left, where Metal2 joins them outside the rows
    vbpi_x = x0 - 1.2
    for drawn in (lower, upper):
        low, high = drawn["bar"]
        box(top, METAL1, vbpi_x - 0.2, low, drawn["bar_x"][0] + 0.2, high)
        box(top, kit.VIA1, vbpi_x - 0.095, (low + high) / 2 - 0.095, vbpi_x + 0.095, (low + high) / 2 + 0.095)
    box(top, METAL2, vbpi_x - 0.2, lower["bar"][0], vbpi_x + 0.2, upper["bar"][1])
    kit.label(top, METAL2, "VBPI", vbpi_x, (lower["bar"][0] + upper["bar"][1]) / 2)

    # SUPPLY DROP
    # Each row carries half of each tail's current, from the bar's middle up or down into its plate,
    # then out along the plate to both ends. The via counts are one row's.
    stripes = sum(1 for net in upper_diffusions[1:-1] if net == "VDD")
    height = plates[0][1] - plates[0][0]
    each = [kit.wire("topmetal1", (upper["y0"] - lower["y1"]) / 2 + height / 2, SUPPLY_BAR),
            kit.wire("topmetal1", (x1 - x0) / 2, height, parallel=2),
            kit.cuts("topvia1", plate_cuts["topvia1"]), kit.cuts("via4", plate_cuts["via4"]),
            kit.cuts("via3", via["via3"] // 2), kit.cuts("via2", via["via2"] // 2),
            kit.cuts("via1", via["via1"] // 2), kit.cuts("contact", stripes * upper["contacts"])]
    # paths spell each device's nets as the merged netlist does, the inner ones in lower case
    drop_mv = HALF_MA * kit.resistance(each)
    budget = 2.0 / HALF_MA
    paths = [kit.path("tail SOURCEP supply", "VDD", "sg13_lv_pmos", ["sourcep", "VBPI", "VDD", "VDD"], each, budget),
             kit.path("tail SOURCEN supply", "VDD", "sg13_lv_pmos", ["sourcen", "VBPI", "VDD", "VDD"], each, budget)]

    stripe_ma = 2 * HALF_MA / row["fingers"]
    currents = [
        kit.current("tail Metal1 stripe", "metal1", stripe_ma, width=row["metal1"]),
        kit.current("tail contacts a stripe", "contact", stripe_ma, count=upper["contacts"]),
        kit.current("tail drain Via1 a stripe", "via1", stripe_ma, count=drain_via1),
        kit.current("tail drain Metal2 stripe", "metal2", stripe_ma, width=0.3),
        kit.current("tail drain Via2 a stripe", "via2", stripe_ma, count=drain_via2),
        kit.current("tail supply Via1 a stripe", "via1", stripe_ma, count=via["via1"] // (2 * stripes)),
        kit.current("tail supply Via3 a stripe", "via3", stripe_ma, count=via["via3"] // (2 * stripes)),
        kit.current("tail supply plate TopVia1", "topvia1", HALF_MA, count=plate_cuts["topvia1"]),
        kit.current("tail supply bar", "topmetal1", HALF_MA, width=SUPPLY_BAR),
        kit.current("source bus SOURCEP", "metal3", HALF_MA, width=CHANNEL_BUS),
        kit.current("source bus SOURCEN", "metal3", HALF_MA, width=CHANNEL_BUS),
    ]
    return {"x0": x0, "x1": x1, "buses": buses, "drop_mv": drop_mv, "paths": paths, "currents": currents,
            "bottom": ties[0][0], "junctions": [lower["junctions"], upper["junctions"]]}


# DEGENERATION AND BYPASS
def degeneration(top):
    """The degeneration across the axis under the bypass, SOURCEP on its left head and SOURCEN on its right.

    SOURCEP reaches the left head and the bypass's top plate on TopMetal1 from its trunk. SOURCEN
    reaches the right head and the bottom plate on a Metal4 sheet from its trunk.
    """
    size = DEGENERATION
    _, heads = resistor(top, "degeneration", size, -size["l"] / 2, DEGENERATION_Y, rotate=True)
    left_pad, left_cuts = head_pad(top, heads[0], -1, TOPMETAL1, DEGENERATION_PAD)
    right_pad, right_cuts = head_pad(top, heads[1], 1, METAL4, DEGENERATION_PAD)
    bypass = kit.pcell("cmim", {"w": f"{BYPASS_SIDE}u", "l": f"{BYPASS_SIDE}u"}, "bypass")
    top.add(gdstk.Reference(bypass, (-BYPASS_SIDE / 2, BYPASS_Y)))

    # SOURCEP FEED
    low, high = left_pad[1], left_pad[3]
    box(top, TOPMETAL1, -TRUNK[0], low, left_pad[2], high)
    box(top, TOPMETAL1, left_pad[0], high - 1.0, left_pad[2], BYPASS_Y + 1.5)

    # SOURCEN FEED
    sheet = (right_pad[0], SHEET[0], TRUNK[1], SHEET[1])
    box(top, METAL4, *sheet)
    plate_edge = BYPASS_SIDE / 2 + 0.3
    kit.via_array(top, right_pad[0], BYPASS_Y - 0.3, plate_edge, SHEET[1], METAL4, METAL5)
    trunk_cuts = kit.via_array(top, TRUNK[0], SHEET[0], TRUNK[1], SHEET[1], METAL4, TOPMETAL1)

    budget = 0.02 * size["ohm"]
    nets = ["sourcep", "sourcen", "VSS"]
    sheet_squares = (TRUNK[1] - right_pad[0]) / (SHEET[1] - SHEET[0])
    reach = DEGENERATION_PAD + heads[0][2] - heads[0][0]
    paths, total = head_paths("degeneration", budget, [
        ("degeneration SOURCEP", "sourcep", "rppd", nets,
         stack_segments(left_cuts) + [spread("metal1", left_pad, reach),
                                      kit.wire("topmetal1", TRUNK[0] + left_pad[2], high - low)]),
        ("degeneration SOURCEN", "sourcen", "rppd", nets,
         stack_segments(right_cuts) + [spread("metal1", right_pad, reach), kit.wire("metal4", sheet_squares, 1.0)]
         + stack_segments(trunk_cuts)),
    ])
    currents = [kit.current("degeneration SOURCEP feed", "topmetal1", DEGENERATION_MA, width=high - low),
                kit.current("degeneration SOURCEN sheet", "metal4", DEGENERATION_MA, width=high - low)]
    for name, cuts in (("SOURCEP", left_cuts), ("SOURCEN", right_cuts), ("SOURCEN trunk", trunk_cuts)):
        for kind, count in cuts.items():
            currents.append(kit.current(f"degeneration {name} {kind}", kind, DEGENERATION_MA, count=count))
    return paths, currents, total


def trunks(top, pair_source_band, buses):
    """TopMetal1 from each pair half's source band up to its bus between the tail rows."""
    currents = []
    for net, side in (("SOURCEP", -1), ("SOURCEN", 1)):
        x0, x1 = (-TRUNK[1], -TRUNK[0]) if side < 0 else TRUNK
        box(top, TOPMETAL1, x0, pair_source_band[0], x1, buses[net][1])
        currents.append(kit.current(f"trunk {net}", "topmetal1", HALF_MA, width=x1 - x0))
    return currents


# LOADS AND TERMINATION
def strips(top, name, size, y, inner_gap, inner_net, outer_nets, tie_y, top_metal, inner_top):
    """Two rppd strips side by side about the axis and a dummy strip beyond each.

    Each strip's inner head joins the other's on one Metal1 pad across the axis (`inner_net`), stacked
    to `inner_top`; each outer head gets its own pad, stacked to `top_metal`. Dummies have both heads
    on the substrate tie below. Returns the pads and their via counts.
    """
    pads = {}
    length = size["l"]
    inner_heads = []
    dummy_heads = []
    for side, net in zip((-1, 1), outer_nets):
        body_x = -inner_gap - length if side < 0 else inner_gap
        _, heads = resistor(top, f"{name}_{net.lower()}", size, body_x, y, rotate=True)
        outer, inner = (heads[0], heads[1]) if side < 0 else (heads[1], heads[0])
        inner_heads.append(inner)
        pads[net] = head_pad(top, outer, side, top_metal)
        pad = pads[net][0]
        dummy_x = pad[0] - 0.7 - length - 0.43 if side < 0 else pad[2] + 0.7 + 0.43
        _, heads = resistor(top, f"{name}_dummy_{'left' if side < 0 else 'right'}", size, dummy_x, y, rotate=True)
        dummy_heads += heads
    x0 = min(head[0] for head in inner_heads)
    x1 = max(head[2] for head in inner_heads)
    inner_pad = (x0, inner_heads[0][1], x1, inner_heads[0][3])
    box(top, METAL1, *inner_pad)
    pads[inner_net] = (inner_pad, kit.via_array(top, *inner_pad, METAL1, inner_top))

    # SUBSTRATE TIE
    span = max(head[2] for head in dummy_heads) + 0.5
    tie(top, -span, span, tie_y - 0.5, tie_y + 0.5, well=False)
    for head in dummy_heads:
        box(top, METAL1, head[0], tie_y, head[2], head[3])
    return pads, span


def main(path):
    library = gdstk.Library("dobber_track", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("input_buffer")
    paths, currents, wells = [], [], []

    # PAIR
    left = pair_half(top, -1, "INP", "BUFN", "SOURCEP")
    right = pair_half(top, 1, "INN", "BUFP", "SOURCEN")
    for half in (left, right):
        currents += half["currents"]
        wells.append(half["well"])
    kit.label(top, METAL3, "BUFN", (left["x0"] + left["x1"]) / 2, sum(left["drain_band"]) / 2)
    kit.label(top, METAL3, "BUFP", (right["x0"] + right["x1"]) / 2, sum(right["drain_band"]) / 2)

    # TAILS, DEGENERATION AND BYPASS
    tail = tails(top)
    paths += tail["paths"]
    currents += tail["currents"]
    currents += trunks(top, left["source_band"], tail["buses"])
    degeneration_paths, degeneration_currents, degeneration_total = degeneration(top)
    paths += degeneration_paths
    currents += degeneration_currents

    # LOADS
    # VSS heads inside, BUF heads outside. Above Via1 each BUF pad's plane runs on outward over the
    # dummy, because the pad alone leaves too few cuts, and its TopMetal1 rises into the pair half's
    # drain band. The VSS plane stays back from the BUF planes to keep their coupling low.
    load_tie = LOAD_Y - 2.0
    pads, load_span = strips(top, "load", LOAD, LOAD_Y, 3.6, "VSS", ("BUFN", "BUFP"), load_tie, METAL2, METAL2)
    vss_pad, vss_via1 = pads["VSS"]
    box(top, METAL1, vss_pad[0], load_tie, vss_pad[2], vss_pad[1])
    inner_edge = pads["BUFP"][0][0]  # the halves are mirror images
    vss_half = inner_edge - PLANE_GAP
    vss_top_half = inner_edge - kit.MIN_SPACE[TOPMETAL1] - 0.05
    vss_lower = kit.via_array(top, -vss_half, vss_pad[1], vss_half, vss_pad[3], METAL2, METAL5)
    vss_upper = kit.via_array(top, -vss_top_half, vss_pad[1], vss_top_half, vss_pad[3], METAL5, TOPMETAL1)
    vss_cuts = {**vss_via1, **vss_lower, **vss_upper}
    kit.label(top, TOPMETAL1, "VSS", 0.0, LOAD_Y + LOAD["w"] / 2)
    budget = 0.02 * LOAD["ohm"]
    totals = [degeneration_total]
    plane_edges = {}
    for net, half, side in (("BUFN", left, -1), ("BUFP", right, 1)):
        pad, via1 = pads[net]
        inner = pad[2] if side < 0 else pad[0]
        plane = (inner + side * LOAD_PLANE, pad[1], inner, pad[3])
        plane_edges[side] = plane[0]
        upper = kit.via_array(top, *plane, METAL2, TOPMETAL1)
        box(top, TOPMETAL1, plane[0], plane[1], plane[2], half["drain_band"][1])
        width = abs(plane[2] - plane[0])
        riser = kit.wire("topmetal1", half["drain_band"][1] - pad[1], width)
        nets = ["VSS", "BUFP", "VSS"] if net == "BUFP" else ["BUFN", "VSS", "VSS"]
        load_paths, total = head_paths(f"load {net}", budget, [
            (f"load {net}", net, "rppd", nets,
             stack_segments(via1) + [spread("metal1", pad, pad[2] - pad[0]),
                                     spread("metal2", plane, width - (pad[2] - pad[0]))]
             + stack_segments(upper) + [riser]),
            (f"load {net} VSS", "VSS", "rppd", nets,
             stack_segments(vss_cuts, share=2) + [spread("metal1", vss_pad, (vss_pad[2] - vss_pad[0]) / 2)]),
        ])
        paths += load_paths
        totals.append(total)
        currents.append(kit.current(f"load {net} riser", "topmetal1", HALF_MA, width=width))
        for kind, count in {**via1, **upper}.items():
            currents.append(kit.current(f"load {net} {kind}", kind, HALF_MA, count=count))
    for kind, count in vss_cuts.items():
        currents.append(kit.current(f"load VSS {kind}", kind, 2 * HALF_MA, count=count))

    # TERMINATION AND GATE FEED
    # CENTRE heads inside on one pad, INP and INN outside. Each input's pin sits at the foot of its
    # riser, and the run on to the termination pad belongs to the termination's own path.
    termination_tie = TERMINATION_Y - 2.0
    pads, termination_span = strips(top, "termination", TERMINATION, TERMINATION_Y, 2.0, "CENTRE",
                                    ("INP", "INN"), termination_tie, METAL2, TOPMETAL1)
    budget = 0.02 * TERMINATION["ohm"]
    run_y = TERMINATION_Y + TERMINATION["w"] / 2
    for net, half, side in (("INP", left, -1), ("INN", right, 1)):
        pad, pad_cuts = pads[net]
        feed = gate_feed(top, net, half, side, plane_edges[side], run_y)
        paths.append(feed["path"])
        currents += feed["currents"]

        # Run from the pin to the pad's outer edge, which it overlaps by 0.5 um. Its cuts start
        # 0.3 um off the riser, whose own array reaches under the pin.
        pin_x = (feed["riser"][0] + feed["riser"][1]) / 2
        pad_edge = pad[0] if side < 0 else pad[2]
        riser_edge = feed["riser"][1] if side < 0 else feed["riser"][0]
        run_y0, run_y1 = run_y - RUN / 2, run_y + RUN / 2
        start = riser_edge - side * 0.3
        run = kit.via_array(top, start, run_y0, pad_edge - side * 0.5,
                            run_y1, METAL2, METAL3)
        for metal in (METAL2, METAL3):
            box(top, metal, pin_x, run_y0, start, run_y1)
        reach = pad[2] - pad[0]
        nets = ["INP", "centre", "VSS"] if net == "INP" else ["centre", "INN", "VSS"]
        centre_pad = pads["CENTRE"][0]
        termination_paths, total = head_paths(f"termination {net}", budget, [
            (f"termination {net}", net, "rppd", nets,
             [kit.wire("metal2", abs(pad_edge - pin_x), RUN, parallel=2), spread("metal2", pad, reach)]
             + stack_segments(run) + stack_segments(pad_cuts) + [spread("metal1", pad, reach)]),
            (f"termination {net} CENTRE", "centre", "rppd", nets,
             [kit.wire("metal1", (centre_pad[2] - centre_pad[0]) / 2, pad[3] - pad[1])]),
        ])
        paths += termination_paths
        totals.append(total)
        currents.append(kit.current(f"termination {net} pad", "metal1", TERMINATION_MA, width=pad[3] - pad[1]))
        currents.append(kit.current(f"termination {net} run", "metal2", TERMINATION_MA, width=RUN))
        for kind, count in {**pad_cuts, **run}.items():
            currents.append(kit.current(f"termination {net} {kind}", kind, TERMINATION_MA, count=count))

    # CENTRE TAP
    centre = kit.pcell("cmim", {"w": f"{CENTRE_SIDE}u", "l": f"{CENTRE_SIDE}u"}, "centre")
    top.add(gdstk.Reference(centre, (-CENTRE_SIDE / 2, CENTRE_Y)))
    centre_pad = pads["CENTRE"][0]
    box(top, TOPMETAL1, centre_pad[0], CENTRE_Y + CENTRE_SIDE - 1.5, centre_pad[2], centre_pad[3])

    # SUBSTRATE LINE
    # Metal1 down the left side joins both ties, and a via stack takes it to the centre cap's plate
    line = (-load_span - 2.5, -load_span - 0.5)
    box(top, METAL1, line[0], CENTRE_Y + 6.0, line[1], load_tie + 0.5)
    box(top, METAL1, line[0], termination_tie - 0.5, -termination_span, termination_tie + 0.5)
    kit.via_array(top, line[0], CENTRE_Y + 6.0, line[1], CENTRE_Y + 10.0, METAL1, METAL5)
    box(top, METAL5, line[0], CENTRE_Y + 6.0, -CENTRE_SIDE / 2, CENTRE_Y + 10.0)

    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    drawn = ({}, {})
    for rows in (left["junctions"], right["junctions"], tail["junctions"]):
        for row in rows:
            kit.add_junctions(drawn, *row)
    figures = kit.write_figures("input_buffer", paths, currents, wells, junctions=list(drawn[0].values()),
                                diffusion=drawn[1])
    for total in totals:
        over = " OVER BUDGET" if total["ohm_max"] > total["budget_ohm"] else ""
        print(f"input_buffer: {total['name']}, both heads: {total['ohm_max']:.3f} ohm at maximum, "
              f"{total['ohm_target']:.3f} at target (budget {total['budget_ohm']:g}){over}")
    print(f"input_buffer: tails' supply drop {tail['drop_mv']:.3f} mV at fast_1p32V_85C")

    # a build over any budget or current limit fails, so that no row runs on it
    over = [total["name"] for total in totals if total["ohm_max"] > total["budget_ohm"]]
    over += [item["name"] for item in figures["paths"]
             if item["budget_ohm"] is not None and item["ohm_max"] > item["budget_ohm"] + 1e-12]
    if over or figures["current_ratio"] > 1:
        sys.exit(f"input_buffer: over budget: {', '.join(over) or 'current ratio'}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/input_buffer.gds"))
