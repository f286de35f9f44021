"""Output buffer of dobber-track on SG13G2: PMOS followers, rppd loads and NMOS power-down footers."""

import pathlib
import re
import sys

import gdstk

import kit

# DEVICES
# Follower and footer are both twelve 8 um fingers, so their stripes line up.
FOLLOWER = {"w": "96u", "l": "0.13u", "ng": "12"}
FOOTER = {"w": "96u", "l": "0.13u", "ng": "12"}
LOAD_LENGTH = 4.0
LOAD = {"w": "8u", "l": f"{LOAD_LENGTH}u", "b": "0"}
PITCH = 0.51
FIRST_GATE = 0.34
STRIPES = 13
ROW = 6.42  # Activ length of either device
HEIGHT = 8.0

# PLACEMENT
# Left half, axis at x = 0. The footer sits straight below its follower, so each drain stripe runs
# on from the follower into the footer with no cut in series.
DEVICE_X = -8.0
CENTRE = DEVICE_X + ROW / 2
GAP = 0.8  # follower Activ to footer Activ, the well's enclosure and spacing
FOOTER_Y = -GAP - HEIGHT
LOAD_X = CENTRE - 4.0  # each load centred over its follower
LOAD_Y = HEIGHT + 1.8
STRIPE = 0.29  # Metal1 to Metal3 on the footer's source stripes
NARROW = 0.21  # the same on the follower's and the drains, to keep the output's coupling to its drain small
TAPER = HEIGHT / 2  # follower drains stacked below, sources above, Metal1 alone on the other half

# WELL AND TIES
WELL = (DEVICE_X - 1.0, -0.31, DEVICE_X + ROW + 0.31, HEIGHT + 0.31)
TIE = (DEVICE_X - 0.75, 0.0, DEVICE_X - 0.25, HEIGHT)
SUBSTRATE_TIE = (DEVICE_X - 0.8, FOOTER_Y - 2.05, -0.3, FOOTER_Y - 1.55)

# ROUTING LEVELS
GATE_POLY = (HEIGHT + 0.18, HEIGHT + 0.5)
GATE_BAR = (HEIGHT + 0.23, HEIGHT + 0.72)
GATE_END = -0.6
ENABLE_POLY = (FOOTER_Y - 0.5, FOOTER_Y - 0.18)
ENABLE_BAR = (FOOTER_Y - 0.75, FOOTER_Y - 0.23)
DRAIN_PLATE = (-GAP + 0.25, -0.25)
OUT_PLATE = (HEIGHT + 0.6, LOAD_Y - 0.13)
LOAD_HEAD = 0.7  # each head's Metal1 grown to take two rows of Via1
VDD_STRAP = (LOAD_Y + LOAD_LENGTH + 0.13, LOAD_Y + LOAD_LENGTH + 1.73)
VSS_PLATE = (FOOTER_Y - 2.3, FOOTER_Y - 0.7)

# OPERATING POINT
# block_output_buffer on the schematic: 7.196 mA for both sides at fast_1p32V_85C, and an output
# common mode of 0.886 V at typ_1p20V_27C, which reverse-biases each well
SIDE_MA = 7.196 / 2
OUTPUT_CM = 0.886


def stripe_x(stripe):
    return DEVICE_X + 0.15 + stripe * PITCH


def count_cuts(cell, layer, x0, y0, x1, y1):
    """Cuts of `layer` in `cell` whose centres lie in the rectangle."""
    count = 0
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (left, bottom), (right, top) = polygon.bounding_box()
        if x0 <= (left + right) / 2 <= x1 and y0 <= (bottom + top) / 2 <= y1:
            count += 1
    return count


def stack_currents(name, current_ma, layers, width):
    """Each layer of a stacked strap at its worst share: its own sheet at minimum, the others at maximum."""
    entries = []
    for layer in layers:
        own = width / kit.OHMS[layer][0]
        others = sum(width / kit.OHMS[other][2] for other in layers if other != layer)
        entries.append(kit.current(f"{name}, {layer}", layer, current_ma * own / (own + others), width=width))
    return entries


class Half:
    """One side of the buffer, drawn into the top cell; `side` is -1 for the left half and +1 for the right."""

    def __init__(self, top, side, devices):
        self.top = top
        self.side = side
        self.devices = devices
        self.counts = {}
        self.nets = dict(zip(("hold", "out", "drain"), ("HOLDP", "OUTP", "DRAINP") if side < 0 else
                             ("HOLDN", "OUTN", "DRAINN")))
        self.rows = []  # model, size, gate, source and body of each device drawn

    def x(self, local):
        return -self.side * local

    def box(self, layer, x0, y0, x1, y1):
        kit.box(self.top, layer, self.x(x0), y0, self.x(x1), y1)

    def cuts(self, cut, x0, y0, x1, y1):
        return kit.cut_array(self.top, cut, self.x(x0), y0, self.x(x1), y1)

    def stack(self, x0, y0, x1, y1, bottom=kit.METAL1, top=kit.METAL3):
        return kit.via_array(self.top, self.x(x0), y0, self.x(x1), y1, bottom, top)

    def metals(self, x, width, y0, y1, levels=(kit.METAL1, kit.METAL2, kit.METAL3)):
        for metal in levels:
            self.box(metal, x - width / 2, y0, x + width / 2, y1)

    def column(self, x, y0, y1):
        """One column of Via1 and one of Via2 along a stripe, with the end enclosure at each end."""
        return {name: self.cuts(cut, x - 0.095, y0 + 0.05, x + 0.095, y1 - 0.05)
                for name, cut in (("via1", kit.VIA1), ("via2", kit.VIA2))}

    def place(self, name, x, y):
        if self.side < 0:
            self.top.add(gdstk.Reference(self.devices[name], (x, y)))
        else:
            self.top.add(gdstk.Reference(self.devices[name], (-x, y), rotation=3.141592653589793,
                                         x_reflection=True))

    def draw(self):
        self.follower()
        self.footer()
        self.load()

    def follower(self):
        # DEVICE AND WELL
        self.place("follower", DEVICE_X, 0)
        self.rows.append(("sg13_lv_pmos", FOLLOWER, self.nets["hold"], self.nets["out"], self.nets["out"]))
        self.box(kit.NWELL, *WELL)
        self.box(kit.ACTIV, *TIE)
        x0, y0, x1, y1 = TIE
        self.cuts(kit.CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        middle = (x0 + x1) / 2
        self.stack(middle - STRIPE / 2, y0, middle + STRIPE / 2, y1)
        self.metals(middle, STRIPE, y1, OUT_PLATE[0], (kit.METAL2, kit.METAL3))

        # DRAIN STRIPES
        # Each runs on into its footer stripe. A stripe's current grows towards the end where it
        # leaves, so it is stacked there and left on the kit's Metal1 at the other end. Output and
        # drain stripes then never run side by side on the same metal above Metal1.
        for stripe in range(1, STRIPES, 2):
            x = stripe_x(stripe)
            self.metals(x, NARROW, FOOTER_Y, TAPER)
            self.counts["drain"] = self.column(x, FOOTER_Y, TAPER)

        # DRAIN PLATE
        # joins the drain stripes in the gap, through their own Via2
        for metal in (kit.METAL2, kit.METAL3):
            self.box(metal, stripe_x(1) - NARROW / 2, DRAIN_PLATE[0], stripe_x(STRIPES - 2) + NARROW / 2,
                     DRAIN_PLATE[1])

        # SOURCE STRIPES
        # Metal1 stops under the gate bar, and Metal2 and Metal3 run on up into the output plate
        for stripe in range(0, STRIPES, 2):
            x = stripe_x(stripe)
            self.metals(x, NARROW, TAPER, HEIGHT)
            self.metals(x, NARROW, HEIGHT, OUT_PLATE[0], (kit.METAL2, kit.METAL3))
            self.counts["source"] = self.column(x, TAPER, HEIGHT)

        # GATE
        gate_left = DEVICE_X + FIRST_GATE
        gate_right = DEVICE_X + FIRST_GATE + (STRIPES - 2) * PITCH + 0.13
        self.box(kit.GATPOLY, gate_left, GATE_POLY[0], gate_right, GATE_POLY[1])
        self.counts["gate"] = self.cuts(kit.CONT, gate_left + 0.07, GATE_POLY[0] + 0.08,
                                        gate_right - 0.07, GATE_POLY[1] - 0.08)
        self.box(kit.METAL1, gate_left - 0.04, GATE_BAR[0], GATE_END, GATE_BAR[1])

        # OUTPUT PLATE
        # joins the load's lower head, the source stripes and the well tie
        self.counts["plate"] = self.stack(LOAD_X + 0.02, OUT_PLATE[0], LOAD_X + 7.98, OUT_PLATE[1],
                                          bottom=kit.METAL2)["via2"]

    def footer(self):
        self.place("footer", DEVICE_X, FOOTER_Y)
        self.rows.append(("sg13_lv_nmos", FOOTER, "ENABLE", "VSS", "VSS"))

        # SOURCE
        for stripe in range(0, STRIPES, 2):
            x = stripe_x(stripe)
            self.counts["footer_source"] = self.stack(x - STRIPE / 2, FOOTER_Y, x + STRIPE / 2, -GAP)
            self.metals(x, STRIPE, VSS_PLATE[1], FOOTER_Y, (kit.METAL2, kit.METAL3))

        # GATE
        gate_left = DEVICE_X + FIRST_GATE
        gate_right = DEVICE_X + FIRST_GATE + (STRIPES - 2) * PITCH + 0.13
        self.box(kit.GATPOLY, gate_left, ENABLE_POLY[0], gate_right, ENABLE_POLY[1])
        self.cuts(kit.CONT, gate_left + 0.07, ENABLE_POLY[0] + 0.08, gate_right - 0.07, ENABLE_POLY[1] - 0.08)

    def load(self):
        self.place("load", LOAD_X, LOAD_Y)
        left, right = LOAD_X + 0.02, LOAD_X + 7.98

        # HEADS
        # lower head down onto the output plate, upper head up onto the supply strap
        lower = (LOAD_Y - 0.13 - LOAD_HEAD, LOAD_Y - 0.13)
        upper = (LOAD_Y + LOAD_LENGTH + 0.13, LOAD_Y + LOAD_LENGTH + 0.13 + LOAD_HEAD)
        for y0, y1 in (lower, upper):
            self.box(kit.METAL1, left, y0, right, y1)
            self.counts["head"] = self.cuts(kit.VIA1, left + 0.05, y0 + 0.05, right - 0.05, y1 - 0.05)

    def shared(self):
        """Straps that cross the axis, each drawn to x = 0 from both sides."""
        # SUPPLY
        for metal in (kit.METAL2, kit.METAL3):
            self.box(metal, LOAD_X + 0.02, VDD_STRAP[0], 0, VDD_STRAP[1])
        self.counts["vdd"] = self.cuts(kit.VIA2, LOAD_X + 0.07, VDD_STRAP[0] + 0.05, -0.15, VDD_STRAP[1] - 0.05)

        # GROUND
        for metal in (kit.METAL2, kit.METAL3):
            self.box(metal, WELL[0], VSS_PLATE[0], 0, VSS_PLATE[1])
        self.counts["vss"] = self.cuts(kit.VIA2, WELL[0] + 0.05, VSS_PLATE[0] + 0.05, -0.15, VSS_PLATE[1] - 0.05)
        x0, y0, x1, y1 = SUBSTRATE_TIE
        self.box(kit.ACTIV, x0, y0, x1, y1)
        self.box(kit.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.cuts(kit.CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.stack(x0, y0, x1, y1, top=kit.METAL2)

        # ENABLE
        self.box(kit.METAL1, DEVICE_X + FIRST_GATE - 0.04, ENABLE_BAR[0], 0, ENABLE_BAR[1])


def devices():
    """The three PCells, and the load's resistance at target as the PCell gives it."""
    cells = {"follower": kit.pcell("pmos", FOLLOWER, "output_buffer_follower"),
             "footer": kit.pcell("nmos", FOOTER, "output_buffer_footer"),
             "load": kit.pcell("rppd", LOAD, "output_buffer_load")}
    figures = [re.search(r"r=([\d.]+)", text.text) for text in cells["load"].labels]
    ohms = [float(found.group(1)) for found in figures if found]
    if len(ohms) != 1:
        raise kit.WiringError("the rppd PCell gave no resistance")

    # the PCells' own texts would name nets in the top cell
    for cell in cells.values():
        for text in list(cell.labels):
            cell.remove(text)
    return cells, ohms[0]


def well_figures(top):
    """Area and edge of the left well, from the drawn NWell."""
    shapes = [polygon for polygon in top.get_polygons(layer=kit.NWELL[0], datatype=kit.NWELL[1])
              if polygon.bounding_box()[1][0] < 0]
    merged = gdstk.boolean(shapes, [], "or")
    if len(merged) != 1:
        raise kit.WiringError(f"the left well is in {len(merged)} pieces")
    points = merged[0].points
    edge = sum(abs(complex(*points[index]) - complex(*points[index - 1])) for index in range(len(points)))
    return merged[0].area(), edge


def collected(near, far, length):
    """Effective length of the part of an evenly fed stripe from `near` to `far` um off its unfed end.

    The current grows along the stripe, so each part counts by the square of its share.
    """
    return (far ** 3 - near ** 3) / (3 * length ** 2)


def wiring(devices, load_ohm, counts, well):
    follower, footer = devices["follower"], devices["footer"]
    drains = sources = STRIPES // 2  # the two outer sources count as one
    head_cuts = counts["head"]
    bar_cuts = int((7.86 - 0.16) / 0.34) + 1  # the head's contact bar, as cuts at the contact pitch
    follower_contacts = count_cuts(follower, kit.CONT, 0.9, 0, 1.2, HEIGHT)
    footer_contacts = count_cuts(footer, kit.CONT, 0.9, 0, 1.2, HEIGHT)
    upper = HEIGHT - TAPER
    span = (STRIPES - 1) * PITCH

    # PATHS
    # Metal3 has Metal2's figures, so each stacked stripe counts as two Metal2 straps, and the Metal1
    # under them is left out to the safe side. Diffusion contacts belong to the device, because the
    # kit's MOS cards were fitted on contacted transistors. A gate finger fed at one end counts for a
    # third of its length, and a head or plate fed evenly counts from its middle to its far end.
    paths = []
    for net_side in ("P", "N"):
        drain, hold, out = f"drain{net_side.lower()}", f"HOLD{net_side}", f"OUT{net_side}"
        follower_nets = [drain, hold, out, out]
        footer_nets = [drain, "ENABLE", "VSS", "VSS"]
        load_nets = ["VDD", out, "VSS"]
        paths += [
            kit.path(f"follower {net_side} gate", hold, "sg13_lv_pmos", follower_nets, [
                kit.wire("metal1", abs(GATE_END - 0.2 - CENTRE), GATE_BAR[1] - GATE_BAR[0]),
                kit.cuts("poly_contact", counts["gate"]),
                kit.wire("poly", 0.18 + HEIGHT / 3, 0.13, parallel=STRIPES - 1)]),
            kit.path(f"follower {net_side} source", out, "sg13_lv_pmos", follower_nets, [
                kit.wire("metal1", collected(0, TAPER, HEIGHT), 0.16, parallel=sources),
                kit.wire("metal2", collected(TAPER, HEIGHT, HEIGHT) + OUT_PLATE[0] - HEIGHT, NARROW,
                         parallel=2 * sources),
                kit.wire("metal2", span / 2, OUT_PLATE[1] - OUT_PLATE[0], parallel=2)]),
            kit.path(f"follower {net_side} drain to footer", drain, "sg13_lv_pmos", follower_nets, [
                kit.wire("metal1", collected(0, upper, HEIGHT), 0.16, parallel=drains),
                kit.wire("metal2", collected(upper, HEIGHT, HEIGHT) + GAP + HEIGHT / 3, NARROW,
                         parallel=2 * drains)],
                budget_ohm=0.6),
            kit.path(f"footer {net_side} source to VSS", "VSS", "sg13_lv_nmos", footer_nets, [
                kit.wire("metal2", HEIGHT / 3 + FOOTER_Y - VSS_PLATE[1], STRIPE, parallel=2 * sources),
                kit.wire("metal2", abs(CENTRE), VSS_PLATE[1] - VSS_PLATE[0], parallel=2)],
                budget_ohm=0.4),
            kit.path(f"load {net_side} to VDD", "VDD", "rppd", load_nets, [
                kit.cuts("via1", head_cuts),
                kit.wire("metal2", abs(CENTRE), VDD_STRAP[1] - VDD_STRAP[0], parallel=2)],
                budget_ohm=0.01 * load_ohm),
            kit.path(f"load {net_side} to {out}", out, "rppd", load_nets, [
                kit.cuts("via1", head_cuts),
                kit.wire("metal2", 4.0, OUT_PLATE[1] - OUT_PLATE[0], parallel=2)],
                budget_ohm=0.01 * load_ohm),
        ]

    # CURRENTS
    # each side's follower current at fast_1p32V_85C, the same in both halves
    stripe_ma = SIDE_MA / drains
    stack = ["metal1", "metal2", "metal3"]
    currents = (
        stack_currents("drain stripe, stacked", stripe_ma, stack, NARROW)
        + stack_currents("follower source stripe, stacked", stripe_ma, stack, NARROW)
        + stack_currents("follower source stripe above the gate bar", stripe_ma, stack[1:], NARROW)
        + stack_currents("footer source stripe", stripe_ma, stack, STRIPE)
        + stack_currents("footer source stripe below the gate bar", stripe_ma, stack[1:], STRIPE)
        + stack_currents("output plate, half the load's current sideways", SIDE_MA / 2, stack[1:],
                         OUT_PLATE[1] - OUT_PLATE[0])
        + stack_currents("supply strap at the axis", SIDE_MA, stack[1:], VDD_STRAP[1] - VDD_STRAP[0])
        + stack_currents("ground plate at the axis", SIDE_MA, stack[1:], VSS_PLATE[1] - VSS_PLATE[0])
        + [kit.current("follower drain stripe, Metal1 alone", "metal1", stripe_ma * upper / HEIGHT, width=0.16),
           kit.current("follower source stripe, Metal1 alone", "metal1", stripe_ma * TAPER / HEIGHT, width=0.16),
           kit.current("follower stripe contacts", "contact", stripe_ma, count=follower_contacts),
           kit.current("footer stripe contacts", "contact", stripe_ma, count=footer_contacts),
           kit.current("drain Via1", "via1", stripe_ma, count=counts["drain"]["via1"]),
           kit.current("drain Via2", "via2", stripe_ma, count=counts["drain"]["via2"]),
           kit.current("follower source Via1", "via1", stripe_ma, count=counts["source"]["via1"]),
           kit.current("follower source Via2", "via2", stripe_ma, count=counts["source"]["via2"]),
           kit.current("footer source Via1", "via1", stripe_ma, count=counts["footer_source"]["via1"]),
           kit.current("load head contact bar", "poly_contact", SIDE_MA, count=bar_cuts),
           kit.current("load head Via1", "via1", SIDE_MA, count=head_cuts),
           kit.current("output plate Via2", "via2", SIDE_MA, count=counts["plate"]),
           kit.current("supply strap Via2", "via2", SIDE_MA, count=counts["vdd"]),
           kit.current("ground plate Via2", "via2", SIDE_MA, count=counts["vss"])])

    wells = [kit.well(net, well[0], well[1], OUTPUT_CM) for net in ("OUTP", "OUTN")]
    return paths, currents, wells


def junctions(halves):
    """Each drawn device's junctions and each diffusion net's total. Every device is a row of its
    own, with the drain on the inner odd diffusions."""
    collected = ({}, {})
    for half in halves:
        for model, size, gate, source, body in half.rows:
            width, length = float(size["w"][:-1]) / int(size["ng"]), float(size["l"][:-1])
            lengths = [FIRST_GATE if stripe in (0, STRIPES - 1) else PITCH - length for stripe in range(STRIPES)]
            stripes = [(half.nets["drain"] if stripe % 2 else source, extent) for stripe, extent in enumerate(lengths)]
            kit.add_junctions(collected, *kit.row_junctions(model, width, length, stripes, [gate] * (STRIPES - 1), body))
    return list(collected[0].values()), collected[1]


def main(path):
    library = gdstk.Library("dobber_track", unit=1e-6, precision=5e-9)
    cells, load_ohm = devices()
    top = gdstk.Cell("output_buffer")

    # HALVES
    halves = [Half(top, side, cells) for side in (-1, +1)]
    for half in halves:
        half.draw()
        half.shared()

    # PORTS
    for side, hold, out in ((-1, "HOLDP", "OUTP"), (+1, "HOLDN", "OUTN")):
        kit.label(top, kit.METAL1, hold, side * -GATE_END + side * 0.2, sum(GATE_BAR) / 2)
        kit.label(top, kit.METAL2, out, side * -CENTRE, sum(OUT_PLATE) / 2)
    kit.label(top, kit.METAL2, "VDD", 0, sum(VDD_STRAP) / 2)
    kit.label(top, kit.METAL2, "VSS", 0, sum(VSS_PLATE) / 2)
    kit.label(top, kit.METAL1, "ENABLE", 0, sum(ENABLE_BAR) / 2)

    library.add(top, *cells.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)

    paths, currents, wells = wiring(cells, load_ohm, halves[0].counts, well_figures(top))
    drawn, diffusion = junctions(halves)
    figures = kit.write_figures("output_buffer", paths, currents, wells, junctions=drawn, diffusion=diffusion)
    over = [item["name"] for item in figures["paths"]
            if item["budget_ohm"] is not None and item["ohm_max"] > item["budget_ohm"]]
    if over or figures["current_ratio"] > 1:
        sys.exit(f"output_buffer: over budget: {', '.join(over) or 'current ratio'}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_buffer.gds"))
