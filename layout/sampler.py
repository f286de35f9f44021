"""Sampler core of dobber-track on SG13G2: switches, feedthrough and charge dummies, hold capacitors."""

import pathlib
import sys

import gdstk

import kit
from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, PSD, TOPMETAL1, VIA1,
                 VIA2, VIA3, VIA4, VMIM, box, label)

# DEVICE ROW
# One row of ten 10 um fingers a half: charge dummy, four switch fingers, four feedthrough
# dummy fingers, charge dummy. Switch and dummy share the middle hold diffusion and face the
# same way, so their contacts, fingers and fringe match.
FINGER_W = 10.0
GATE_L = 0.13
PITCH = 0.51
FINGERS = 10
ROW_LENGTH = FINGERS * PITCH + 0.3
ROW_X = 7.7  # outer end of each row from the axis
CONTACT = 0.16
CONTACT_PITCH = 0.345
CONTACTS = int((FINGER_W - 0.14 - CONTACT) / CONTACT_PITCH) + 1
STRIPE_W = 0.21  # wide enough for a Via1 column
DIFFUSIONS = ["hold", "hold", "switch", "hold", "switch", "hold", "dummy", "hold", "dummy", "hold", "hold"]
SWITCH_STRIPES = {"hold": (1, 3, 5), "buffer": (2, 4)}

# BUFFER STRAPS AND PLATES
# Each buffer stripe carries a Metal2 strap with Via1 and Via2 columns along its whole length,
# under a Metal3 plate over the group's stripes. The plates are mirror images about stripe 5, so
# each hold node sees its own and the opposite buffer alike.
STRAP_W = 0.26
STRAP_Y = (0.1, 9.95)
PLATE = {"switch": (0.8, 2.45), "dummy": (2.95, 4.6)}  # along the row from its outer end

# HOLD NODE
# The hold stripes run up into a Metal1 bar, and one block of every metal from Metal1 to
# TopMetal1 with full cut arrays joins the bar, the hold node and the capacitor's top plate.
HOLD_Y = (10.2, 12.7)

# GATES
GATE_Y = -0.55
PHI_Y = (-0.95, -0.2)  # Metal2, wide for the gate current
PHI_FEED_W = 1.2
PHIB_Y = -1.45  # Metal5

# BUFFER TRUNKS
# BUFP's trunk ends at the near switch, so every BUFN plate drops past it to the lower trunk,
# and the far BUFP plate is reached over a Metal4 jumper. Both trunks are Metal3 and Metal4
# stacked.
TRUNK_P = (-5.2, -2.2)
TRUNK_N = (-9.9, -6.4)
JUMPER_W = 1.0
PORT_X = -12.0

# HOLD CAPACITOR AND SUBSTRATE RING
CAP_SIDE = 8.1  # 100 fF cap_cmim
CAP_Y = 13.6
RING_X = 10.4
RING_WIDTH = 0.5
RING_BOTTOM = -10.7
RING_TOP = 22.8
RETURN_Y = (21.8, 23.3)  # Metal1 to Metal5 block over the ring's top side
EDGE_Y = RING_BOTTOM - 0.8


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via_stack(cell, x, y, top):
    """Single vias from Metal1 up to `top` at (x, y), with a pad on every metal between."""
    levels = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
    box(cell, METAL1, x - 0.105, y - 0.15, x + 0.105, y + 0.15)
    for via, metal in levels:
        square(cell, via, x, y, 0.19)
        if metal == top:
            return
        box(cell, metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def column(cell, cut, x, y0, y1):
    """One column of cuts centred on x between y0 and y1; returns the count."""
    return kit.cut_array(cell, cut, x - 0.0955, y0, x + 0.0955, y1)


def collected(kind, length, width, shares):
    """A stripe that collects its current evenly along `length` and leaves at one end.

    It dissipates as a third of its length would, and stripes sharing a current in `shares`
    count as 1 / sum(share ** 2) of them in parallel.
    """
    return kit.wire(kind, length / 3, width, parallel=1 / sum(share * share for share in shares))


def device_row():
    """Ten fingers on one Activ strip, drawn as the kit's nmos would draw them."""
    row = gdstk.Cell("sampler_row")
    box(row, ACTIV, 0, 0, ROW_LENGTH, FINGER_W)
    for gate in range(FINGERS):
        x = 0.34 + gate * PITCH
        box(row, GATPOLY, x, -0.18, x + GATE_L, FINGER_W + 0.18)
    for stripe in range(FINGERS + 1):
        x = 0.15 + stripe * PITCH
        box(row, METAL1, x - STRIPE_W / 2, 0, x + STRIPE_W / 2, FINGER_W)
        for index in range(CONTACTS):
            y = 0.07 + index * CONTACT_PITCH
            box(row, CONT, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    return row


def hold_capacitor():
    """cap_cmim's MIM and top plate; the bottom plate is the core's one Metal5 plate."""
    cap = gdstk.Cell("sampler_cap")
    box(cap, MIM, 0, 0, CAP_SIDE, CAP_SIDE)
    box(cap, TOPMETAL1, 0.27, 0.27, CAP_SIDE - 0.27, CAP_SIDE - 0.27)
    count = int((CAP_SIDE - 2 * 0.69 - 0.42) / 1.26) + 1
    for i in range(count):
        for j in range(count):
            x, y = 0.69 + i * 1.26, 0.69 + j * 1.26
            box(cap, VMIM, x, y, x + 0.42, y + 0.42)
    return cap


class Half:
    """One mirror-image half: `side` is -1 for the left half and +1 for the right one."""

    def __init__(self, side, hold, switch_buf, dummy_buf):
        self.side, self.hold = side, hold
        self.buffers = {"switch": switch_buf, "dummy": dummy_buf}
        self.counts = {}

    def at(self, local):
        return self.side * (ROW_X - local)

    def span(self, local0, local1):
        x0, x1 = self.at(local0), self.at(local1)
        return min(x0, x1), max(x0, x1)

    def stripe_x(self, stripe):
        return self.at(0.15 + stripe * PITCH)

    def gate_x(self, gate):
        return self.at(0.405 + gate * PITCH)

    def draw(self, top, row, cap):
        side, hold = self.side, self.hold
        if side < 0:
            top.add(gdstk.Reference(row, (-ROW_X, 0)))
        else:
            top.add(gdstk.Reference(row, (ROW_X, 0), rotation=3.141592653589793, x_reflection=True))
        top.add(gdstk.Reference(cap, (self.at(ROW_LENGTH / 2) - CAP_SIDE / 2, CAP_Y)))

        # DIFFUSION NETS
        via1 = via2 = 0
        for stripe, net in enumerate(DIFFUSIONS):
            x = self.stripe_x(stripe)
            if net == "hold":
                box(top, METAL1, x - STRIPE_W / 2, FINGER_W, x + STRIPE_W / 2, HOLD_Y[0])
                continue
            box(top, METAL2, x - STRAP_W / 2, STRAP_Y[0], x + STRAP_W / 2, STRAP_Y[1])
            count = column(top, VIA1, x, STRAP_Y[0], STRAP_Y[1])
            if column(top, VIA2, x, STRAP_Y[0], STRAP_Y[1]) != count:
                raise kit.WiringError("buffer strap columns differ")
            if net == "switch":
                via1, via2 = via1 + count, via2 + count
        self.counts["strap_via1"] = via1
        self.counts["strap_via2"] = via2
        for role, (local0, local1) in PLATE.items():
            x0, x1 = self.span(local0, local1)
            box(top, METAL3, x0, 0, x1, STRAP_Y[1])

        # HOLD NODE AND CAPACITOR TOP PLATE
        x0, x1 = self.span(0, ROW_LENGTH)
        self.counts["hold"] = kit.via_array(top, x0, HOLD_Y[0], x1, HOLD_Y[1], METAL1, TOPMETAL1)
        box(top, TOPMETAL1, x0, HOLD_Y[1], x1, CAP_Y + 0.7)
        label(top, METAL2, hold, (x0 + x1) / 2, (HOLD_Y[0] + HOLD_Y[1]) / 2)
        # the switch's share of the bar's Via1 cuts: those over its own stripes
        switch_x = self.span(0.15 + PITCH - STRIPE_W / 2, 0.15 + 5 * PITCH + STRIPE_W / 2)
        rows = kit.cut_count(HOLD_Y[1] - HOLD_Y[0] - 0.1, VIA1)
        self.counts["switch_via1"] = rows * kit.cut_count(switch_x[1] - switch_x[0], VIA1, big_array=True)

        # GATES
        # poly bars below the row join each group, contacted under every finger
        groups = {"PHI": range(1, 5), "VSS": range(5, 9), "PHIB_OUTER": [0], "PHIB_INNER": [9]}
        for name, gates in groups.items():
            low = min(self.gate_x(gates[0]), self.gate_x(gates[-1]))
            high = max(self.gate_x(gates[0]), self.gate_x(gates[-1]))
            box(top, GATPOLY, low - 0.15, GATE_Y - 0.17, high + 0.15, GATE_Y + 0.17)
            box(top, METAL1, low - 0.13, GATE_Y - 0.17, high + 0.13, GATE_Y + 0.17)
            for gate in gates:
                x = self.gate_x(gate)
                box(top, GATPOLY, x - GATE_L / 2, GATE_Y, x + GATE_L / 2, -0.18)
                square(top, CONT, x, GATE_Y, CONTACT)
                if name == "PHI":
                    square(top, VIA1, x, GATE_Y, 0.19)
                elif name.startswith("PHIB"):
                    box(top, METAL1, x - 0.13, PHIB_Y - 0.15, x + 0.13, GATE_Y)
                    via_stack(top, x, PHIB_Y, METAL5)
        tie = (self.gate_x(6) + self.gate_x(7)) / 2
        box(top, METAL1, tie - 0.15, RING_BOTTOM, tie + 0.15, GATE_Y)

    def drops(self):
        """Each plate's net, its span across the core, and whether it carries the switch's current."""
        return [(self.buffers[role], *self.span(*PLATE[role]), role == "switch") for role in PLATE]


def buffer_lines(top, halves):
    """Drops from the plates, the two trunks to the ports on the left, and BUFP's jumper."""
    drops = sorted((drop for half in halves for drop in half.drops()), key=lambda drop: drop[1])
    first_n = min(x0 for net, x0, x1, _ in drops if net == "BUFN")
    trunk_ends = {"BUFP": max(x1 for net, x0, x1, _ in drops if net == "BUFP" and x1 < first_n),
                  "BUFN": max(x1 for net, x0, x1, _ in drops if net == "BUFN")}
    bands = {"BUFP": TRUNK_P, "BUFN": TRUNK_N}
    middle = (TRUNK_P[0] + TRUNK_P[1]) / 2
    jumper = (middle - JUMPER_W / 2, middle + JUMPER_W / 2)
    jumped = []
    for net, x0, x1, carries in drops:
        if net == "BUFN":
            bottom = TRUNK_N[1]
        elif x1 <= trunk_ends["BUFP"]:
            bottom = TRUNK_P[1]
        else:
            bottom = TRUNK_P[0]
            jumped.append((x0, x1))
        box(top, METAL3, x0, bottom, x1, 0)
        if carries:
            # stacked where the switch's current runs, clear of the gate bars
            kit.via_array(top, x0, bottom, x1, -0.8, METAL3, METAL4)
    for net, (y0, y1) in bands.items():
        kit.via_array(top, PORT_X, y0, trunk_ends[net], y1, METAL3, METAL4)
        label(top, METAL3, net, PORT_X + 0.2, (y0 + y1) / 2)
    if jumped:
        far = max(x1 for _, x1 in jumped)
        box(top, METAL4, trunk_ends["BUFP"] - 1.0, jumper[0], far, jumper[1])
        for x0, x1 in jumped:
            kit.cut_array(top, VIA3, x0 + 0.05, jumper[0] + 0.05, x1 - 0.05, jumper[1] - 0.05)


def clock_lines(top, halves):
    # PHI on Metal2 and PHIB on Metal5, each fed at the axis, so both halves see the same path
    reach = max(abs(half.gate_x(1)) for half in halves)
    box(top, METAL2, -reach - 0.15, PHI_Y[0], reach + 0.15, PHI_Y[1])
    box(top, METAL2, -PHI_FEED_W / 2, EDGE_Y, PHI_FEED_W / 2, PHI_Y[0])
    label(top, METAL2, "PHI", 0, EDGE_Y + 0.2)
    reach = max(abs(half.gate_x(0)) for half in halves)
    box(top, METAL5, -reach - 0.2, PHIB_Y - 0.2, reach + 0.2, PHIB_Y + 0.2)
    box(top, METAL5, -0.2, EDGE_Y, 0.2, PHIB_Y)
    label(top, METAL5, "PHIB", 0, EDGE_Y + 0.2)


def substrate_ring(top):
    """pSD-tied Activ around the core on Metal1, the VSS net."""
    width = RING_WIDTH
    sides = [(-RING_X - width, RING_BOTTOM, RING_X + width, RING_BOTTOM + width),
             (-RING_X - width, RING_TOP, RING_X + width, RING_TOP + width),
             (-RING_X - width, RING_BOTTOM, -RING_X, RING_TOP + width),
             (RING_X, RING_BOTTOM, RING_X + width, RING_TOP + width)]
    for x0, y0, x1, y1 in sides:
        box(top, ACTIV, x0, y0, x1, y1)
        box(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        box(top, METAL1, x0, y0, x1, y1)
        # the upright sides leave the corners to the horizontal ones
        along_x = x1 - x0 > y1 - y0
        start = 0.07 if along_x else width + 0.25
        length = (x1 - x0) if along_x else (y1 - y0)
        count = int((length - 2 * start - CONTACT) / 0.36) + 1
        for index in range(count):
            offset = start + index * 0.36
            if along_x:
                box(top, CONT, x0 + offset, y0 + 0.17, x0 + offset + CONTACT, y0 + 0.33)
            else:
                box(top, CONT, x0 + 0.17, y0 + offset, x0 + 0.33, y0 + offset + CONTACT)
    label(top, METAL1, "VSS", -RING_X - width / 2, RING_BOTTOM + width / 2)


def bottom_plate(top, halves):
    """One Metal5 plate under both capacitors, tied to the ring's top side through a Metal1 to Metal5 block."""
    x0, x1 = min(half.at(ROW_LENGTH / 2) for half in halves), max(half.at(ROW_LENGTH / 2) for half in halves)
    left, right = x0 - CAP_SIDE / 2 - 0.6, x1 + CAP_SIDE / 2 + 0.6
    box(top, METAL5, left, CAP_Y - 0.6, right, RETURN_Y[1])
    return kit.via_array(top, left + 0.05, RETURN_Y[0], right - 0.05, RETURN_Y[1], METAL1, METAL5)


# WIRING FIGURES
# Currents at fast_1p32V_85C from the schematic: the sfdr deck with the tone at 63/128 (1.97 GHz,
# full scale), clocked, with zero-volt probes in the core's pins, in a switch and in a hold
# capacitor. Every current here flows both ways, so each is taken as its mean magnitude from 4 to
# 12 ns and held to the kit's average limits (the switch's RMS is 0.62 mA and its peak 2.4 mA).
SWITCH_MA = 0.34  # into each hold node through its switch, with the channel charge at the edges
CAPACITOR_MA = 0.10  # into each hold capacitor
PHI_MA = 1.22  # into the core's PHI pin, both switches' gates
PHIB_MA = 0.65  # into the core's PHIB pin, four charge dummy gates


def junctions(halves):
    """Each device's drawn junctions and each diffusion net's total, from both halves' rows."""
    collected = ({}, {})
    # the end diffusions run 0.34 um from the Activ end to the gate, the inner ones fill the pitch
    lengths = [0.34 if index in (0, FINGERS) else PITCH - GATE_L for index in range(FINGERS + 1)]
    gates = ["PHIB"] + ["PHI"] * 4 + ["VSS"] * 4 + ["PHIB"]
    for half in halves:
        nets = {"hold": half.hold, **half.buffers}
        stripes = [(nets[role], length) for role, length in zip(DIFFUSIONS, lengths)]
        kit.add_junctions(collected, *kit.row_junctions("sg13_lv_nmos", FINGER_W, GATE_L, stripes, gates, "VSS"))
    return list(collected[0].values()), collected[1]


def figures(halves, return_counts):
    paths, currents = [], []
    for half in halves:
        hold, buffer = half.hold, half.buffers["switch"]
        switch = ("sg13_lv_nmos", [buffer, "PHI", hold, "VSS"])
        capacitor = ("cap_cmim", [hold, "VSS"])
        counts = half.counts
        plate_x0, plate_x1 = half.span(*PLATE["switch"])
        plate_w = plate_x1 - plate_x0
        centre = (plate_x0 + plate_x1) / 2
        band = TRUNK_P if buffer == "BUFP" else TRUNK_N
        trunk_w = band[1] - band[0]
        hold_w = ROW_LENGTH
        shares = (0.25, 0.5, 0.25)

        # PATHS
        # A switch's hold current leaves through three stripes, a quarter, a half and a quarter
        # of it, and its buffer current through two halves. The contacts and Via1 and Via2
        # columns run the stripes' whole length, so the buffer stripes carry nothing along it.
        paths.append(kit.path(f"{hold} switch hold", hold, switch[0], switch[1], [
            kit.cuts("contact", round(CONTACTS / sum(share * share for share in shares))),
            collected("metal1", FINGER_W, STRIPE_W, shares),
            kit.wire("metal1", (HOLD_Y[1] - HOLD_Y[0]) / 2, hold_w),
            kit.cuts("via1", counts["switch_via1"]),
        ], budget_ohm=2))
        paths.append(kit.path(f"{hold} switch buffer", buffer, switch[0], switch[1], [
            kit.cuts("contact", 2 * CONTACTS),
            kit.cuts("via1", counts["strap_via1"]),
            kit.cuts("via2", counts["strap_via2"]),
            collected("metal3", STRAP_Y[1], plate_w, [1.0]),
            kit.wire("metal3", 0.8, plate_w),
            kit.wire("metal3", -0.8 - band[1], plate_w, parallel=2),
            kit.wire("metal3", abs(centre - PORT_X), trunk_w, parallel=2),
        ], budget_ohm=2))
        hold_counts = counts["hold"]
        lead = CAP_Y - HOLD_Y[1] + CAP_SIDE / 2
        paths.append(kit.path(f"{hold} capacitor", hold, capacitor[0], capacitor[1], [
            kit.cuts("via2", hold_counts["via2"]),
            kit.cuts("via3", hold_counts["via3"]),
            kit.cuts("via4", hold_counts["via4"]),
            kit.cuts("topvia1", hold_counts["topvia1"]),
            kit.wire("topmetal1", lead, hold_w),
        ], budget_ohm=2))
        # the two capacitors' bottom plates are one Metal5 plate, so the differential current
        # returns across it and each capacitor sees half of it
        paths.append(kit.path(f"{hold} capacitor return", "VSS", capacitor[0], capacitor[1], [
            kit.wire("metal5", abs(half.at(ROW_LENGTH / 2)), CAP_SIDE + 1.2),
        ], budget_ohm=2))

        # Clock paths end at the gate contacts. The fingers' own poly belongs to the device, and no
        # netlist carries it (design review finding 30). Each feed from the core's edge carries both
        # halves' charge, so it counts twice for either half.
        switch_gates = [abs(half.gate_x(gate)) for gate in range(1, 5)]
        paths.append(kit.path(f"{hold} switch gate", "PHI", switch[0], switch[1], [
            kit.wire("metal2", 2 * (PHI_Y[0] - EDGE_Y), PHI_FEED_W),
            kit.wire("metal2", sum(switch_gates) / len(switch_gates), PHI_Y[1] - PHI_Y[0]),
            kit.cuts("via1", len(switch_gates)),
            kit.cuts("poly_contact", len(switch_gates)),
        ]))
        charge_gates = [abs(half.gate_x(gate)) for gate in (0, 9)]
        paths.append(kit.path(f"{hold} charge dummy gate", "PHIB", "sg13_lv_nmos", [hold, "PHIB", hold, "VSS"], [
            kit.wire("metal5", 2 * (PHIB_Y - EDGE_Y), 0.4),
            kit.wire("metal5", sum(charge_gates) / len(charge_gates), 0.4),
            *[kit.cuts(level, len(charge_gates)) for level in ("via4", "via3", "via2", "via1")],
            kit.wire("metal1", GATE_Y - PHIB_Y, 0.26, parallel=len(charge_gates)),
            kit.cuts("poly_contact", len(charge_gates)),
        ]))

        # CURRENTS
        # a stripe's contacts and cuts share its current evenly; the middle hold stripe takes half
        currents += [
            kit.current(f"{hold} hold contacts, middle stripe", "contact", SWITCH_MA / 2, count=CONTACTS),
            kit.current(f"{hold} hold stripe", "metal1", SWITCH_MA / 2, width=STRIPE_W),
            kit.current(f"{hold} Via1 under the hold bar", "via1", SWITCH_MA, count=counts["switch_via1"]),
            kit.current(f"{buffer} stripe contacts", "contact", SWITCH_MA / 2, count=CONTACTS),
            kit.current(f"{buffer} strap Via1", "via1", SWITCH_MA, count=counts["strap_via1"]),
            kit.current(f"{buffer} strap Via2", "via2", SWITCH_MA, count=counts["strap_via2"]),
            kit.current(f"{buffer} plate", "metal3", SWITCH_MA, width=plate_w),
            kit.current(f"{buffer} trunk", "metal3", SWITCH_MA, width=trunk_w),
        ]
        for level in ("via2", "via3", "via4", "topvia1"):
            currents.append(kit.current(f"{hold} capacitor {level}", level, CAPACITOR_MA,
                                        count=hold_counts[level]))
    for level, count in return_counts.items():
        currents.append(kit.current(f"capacitor return {level}", level, 2 * CAPACITOR_MA, count=count))
    phi_fingers = 8
    currents += [
        kit.current("PHI gate contact", "contact", PHI_MA / phi_fingers, count=1),
        kit.current("PHI gate Via1", "via1", PHI_MA / phi_fingers, count=1),
        kit.current("PHI line", "metal2", PHI_MA / 2, width=PHI_Y[1] - PHI_Y[0]),
        kit.current("PHI feed", "metal2", PHI_MA, width=PHI_FEED_W),
        kit.current("PHIB gate contact", "contact", PHIB_MA / 4, count=1),
        kit.current("PHIB gate stack", "via1", PHIB_MA / 4, count=1),
        kit.current("PHIB line", "metal5", PHIB_MA / 2, width=0.4),
    ]
    return paths, currents


def main(path):
    library = gdstk.Library("dobber_track", unit=1e-6, precision=5e-9)
    row = device_row()
    cap = hold_capacitor()
    top = gdstk.Cell("sampler")

    # HALVES
    halves = [Half(-1, "HOLDP", switch_buf="BUFP", dummy_buf="BUFN"),
              Half(+1, "HOLDN", switch_buf="BUFN", dummy_buf="BUFP")]
    for half in halves:
        half.draw(top, row, cap)

    buffer_lines(top, halves)
    clock_lines(top, halves)
    substrate_ring(top)
    return_counts = bottom_plate(top, halves)

    library.add(top, row, cap)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    paths, currents = figures(halves, return_counts)
    devices, diffusion = junctions(halves)
    kit.write_figures("sampler", paths, currents, junctions=devices, diffusion=diffusion)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds"))
