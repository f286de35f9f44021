"""Sampler core of dobber-track on SG13G2: switches, feedthrough and charge dummies, hold capacitors."""

import pathlib
import sys

import gdstk

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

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

# ROUTING LEVELS
HOLD_BUS_Y = 9.5
BUF_LINE_Y = {"BUFP": 6.4, "BUFN": 3.6}  # each line crosses every hold stripe of both rows
LINE_WIDTH = 0.36  # under 0.39, so the plain Metal3 spacing holds beside it
GATE_Y = -0.55
PHIB_Y = -1.45
RING_BOTTOM = -3.2
RING_TOP = 20.35
RING_X = 10.4
EDGE_Y = -4.0
PORT_X = -12.0

# HOLD CAPACITOR
CAP_SIDE = 8.1  # 100 fF cap_cmim
CAP_Y = 12.3
STACK_Y = 11.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via_stack(cell, x, y, top):
    """Vias from Metal1 up to `top` at (x, y), with a pad on every metal between."""
    levels = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
    box(cell, METAL1, x - 0.105, y - 0.15, x + 0.105, y + 0.15)
    for via, metal in levels:
        square(cell, via, x, y, 0.19)
        if metal == top:
            return
        box(cell, metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def device_row():
    """Ten fingers on one Activ strip, drawn as the kit's nmos would draw them."""
    row = gdstk.Cell("sampler_row")
    box(row, ACTIV, 0, 0, ROW_LENGTH, FINGER_W)
    for gate in range(FINGERS):
        x = 0.34 + gate * PITCH
        box(row, GATPOLY, x, -0.18, x + GATE_L, FINGER_W + 0.18)
    contacts = int((FINGER_W - 0.14 - CONTACT) / CONTACT_PITCH) + 1
    for stripe in range(FINGERS + 1):
        x = 0.07 + stripe * PITCH
        box(row, METAL1, x, 0, x + CONTACT, FINGER_W)
        for index in range(contacts):
            y = 0.07 + index * CONTACT_PITCH
            box(row, CONT, x, y, x + CONTACT, y + CONTACT)
    return row


def hold_capacitor():
    """cap_cmim as the kit draws it: top plate on TopMetal1, bottom plate on Metal5."""
    cap = gdstk.Cell("sampler_cap")
    box(cap, MIM, 0, 0, CAP_SIDE, CAP_SIDE)
    box(cap, METAL5, -0.6, -0.6, CAP_SIDE + 0.6, CAP_SIDE + 0.6)
    box(cap, TOPMETAL1, 0.27, 0.27, CAP_SIDE - 0.27, CAP_SIDE - 0.27)
    count = int((CAP_SIDE - 2 * 0.69 - 0.42) / 1.26) + 1
    for i in range(count):
        for j in range(count):
            x, y = 0.69 + i * 1.26, 0.69 + j * 1.26
            box(cap, VMIM, x, y, x + 0.42, y + 0.42)
    return cap


def half(top, row, cap, side, hold, switch_buf, dummy_buf):
    """One mirror-image half: `side` is -1 for the left half and +1 for the right one."""

    def at(local):
        return side * (ROW_X - local)

    def stripe_x(stripe):
        return at(0.15 + stripe * PITCH)

    def gate_x(gate):
        return at(0.405 + gate * PITCH)

    # DEVICES
    if side < 0:
        top.add(gdstk.Reference(row, (-ROW_X, 0)))
    else:
        top.add(gdstk.Reference(row, (ROW_X, 0), rotation=3.141592653589793, x_reflection=True))
    top.add(gdstk.Reference(cap, (at(ROW_LENGTH / 2) - CAP_SIDE / 2, CAP_Y)))

    # DIFFUSION NETS
    nets = [hold, hold, switch_buf, hold, switch_buf, hold, dummy_buf, hold, dummy_buf, hold, hold]
    for stripe, net in enumerate(nets):
        x = stripe_x(stripe)
        if net == hold:
            box(top, METAL1, x - 0.105, HOLD_BUS_Y - 0.15, x + 0.105, HOLD_BUS_Y + 0.15)
            square(top, VIA1, x, HOLD_BUS_Y, 0.19)
        else:
            via_stack(top, x, BUF_LINE_Y[net], METAL3)

    # HOLD BUS AND CAPACITOR TOP PLATE
    box(top, METAL2, at(0), HOLD_BUS_Y - 0.2, at(ROW_LENGTH), HOLD_BUS_Y + 0.2)
    centre = at(ROW_LENGTH / 2)
    box(top, METAL2, centre - 0.15, HOLD_BUS_Y, centre + 0.15, STACK_Y + 0.25)
    for via, metal in [(VIA2, METAL3), (VIA3, METAL4), (VIA4, None)]:
        square(top, via, centre, STACK_Y, 0.19)
        if metal:
            box(top, metal, centre - 0.15, STACK_Y - 0.25, centre + 0.15, STACK_Y + 0.25)
    square(top, METAL5, centre, STACK_Y, 0.62)
    square(top, TOPVIA1, centre, STACK_Y, 0.42)
    box(top, TOPMETAL1, centre - 0.82, STACK_Y - 0.63, centre + 0.82, CAP_Y + 0.7)
    top.add(gdstk.Label(hold, (centre, HOLD_BUS_Y), layer=LABEL[METAL2][0], texttype=LABEL[METAL2][1]))

    # GATES
    # poly bars below the row join each group, contacted under every finger
    groups = {"PHI": range(1, 5), "VSS": range(5, 9), "PHIB_OUTER": [0], "PHIB_INNER": [9]}
    for name, gates in groups.items():
        low = min(gate_x(gates[0]), gate_x(gates[-1]))
        high = max(gate_x(gates[0]), gate_x(gates[-1]))
        box(top, GATPOLY, low - 0.15, GATE_Y - 0.17, high + 0.15, GATE_Y + 0.17)
        box(top, METAL1, low - 0.13, GATE_Y - 0.17, high + 0.13, GATE_Y + 0.17)
        for gate in gates:
            x = gate_x(gate)
            box(top, GATPOLY, x - GATE_L / 2, GATE_Y, x + GATE_L / 2, -0.18)
            square(top, CONT, x, GATE_Y, CONTACT)
            if name == "PHI":
                square(top, VIA1, x, GATE_Y, 0.19)
            elif name.startswith("PHIB"):
                box(top, METAL1, x - 0.13, PHIB_Y - 0.15, x + 0.13, GATE_Y)
                via_stack(top, x, PHIB_Y, METAL3)
    tie = (gate_x(6) + gate_x(7)) / 2
    box(top, METAL1, tie - 0.15, RING_BOTTOM, tie + 0.15, GATE_Y)


def substrate_ring(top):
    """pSD-tied Activ around the core on Metal1, the VSS net."""
    width = 0.5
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
    top.add(gdstk.Label("VSS", (-RING_X - width / 2, RING_BOTTOM + width / 2),
                        layer=LABEL[METAL1][0], texttype=LABEL[METAL1][1]))

    # capacitor bottom plates, down to the ring's top side
    centre_y = RING_TOP + width / 2
    for x in (-9.2, -0.8, 0.8, 9.2):
        via_stack(top, x, centre_y, METAL5)


def main(path):
    library = gdstk.Library("dobber_track", unit=1e-6, precision=5e-9)
    row = device_row()
    cap = hold_capacitor()
    top = gdstk.Cell("sampler")

    # HALVES
    half(top, row, cap, -1, "HOLDP", switch_buf="BUFP", dummy_buf="BUFN")
    half(top, row, cap, +1, "HOLDN", switch_buf="BUFN", dummy_buf="BUFP")

    # BUFFER LINES
    # both lines run the whole core, from the ports on the left to past the right row
    for net, y in BUF_LINE_Y.items():
        box(top, METAL3, PORT_X, y - LINE_WIDTH / 2, ROW_X + 0.3, y + LINE_WIDTH / 2)
        top.add(gdstk.Label(net, (PORT_X + 0.2, y), layer=LABEL[METAL3][0], texttype=LABEL[METAL3][1]))

    # CLOCK LINES
    # each fed at the axis, so both halves see the same path
    reach = ROW_X - 0.405 - 0.51
    box(top, METAL2, -reach - 0.15, GATE_Y - 0.17, reach + 0.15, GATE_Y + 0.17)
    box(top, METAL2, -0.15, EDGE_Y, 0.15, GATE_Y)
    top.add(gdstk.Label("PHI", (0, EDGE_Y + 0.2), layer=LABEL[METAL2][0], texttype=LABEL[METAL2][1]))
    reach = ROW_X - 0.405
    box(top, METAL3, -reach - 0.15, PHIB_Y - 0.2, reach + 0.15, PHIB_Y + 0.2)
    box(top, METAL3, -0.15, EDGE_Y, 0.15, PHIB_Y)
    top.add(gdstk.Label("PHIB", (0, RING_BOTTOM + 1.0), layer=LABEL[METAL3][0], texttype=LABEL[METAL3][1]))

    substrate_ring(top)
    library.add(top, row, cap)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds"))
