"""SG13G2 layers, rules and wiring figures, and the drawing helpers that every layout script shares."""

import atexit
import json
import math
import os
import pathlib
import re
import shutil
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES_FOLDER = ROOT / "build" / "wiring"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
NAMES = {ACTIV: "activ", CONT: "contact", METAL1: "metal1", METAL2: "metal2", METAL3: "metal3",
         METAL4: "metal4", METAL5: "metal5", TOPMETAL1: "topmetal1", VIA1: "via1", VIA2: "via2",
         VIA3: "via3", VIA4: "via4", TOPVIA1: "topvia1"}
CUT_ABOVE = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1}


def label_layer(metal):
    return (metal[0], 25)


# CUT RULES
# size, space, space in a large array, the array size beyond which that applies in one
# direction, and the enclosure kept on every side by the metals above and below
CUT_RULES = {
    CONT: (0.16, 0.18, 0.20, 4, 0.05),
    VIA1: (0.19, 0.22, 0.29, 3, 0.05),
    VIA2: (0.19, 0.22, 0.29, 3, 0.05),
    VIA3: (0.19, 0.22, 0.29, 3, 0.05),
    VIA4: (0.19, 0.22, 0.29, 3, 0.05),
    TOPVIA1: (0.42, 0.42, 0.42, 0, 0.42),
}
MIN_WIDTH = {METAL1: 0.16, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2, TOPMETAL1: 1.64}
MIN_SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64}

# WIRING FIGURES
# process specification, sections 2.13 and 2.14: ohm a cut or a square, as minimum, target, maximum
OHMS = {
    "contact": (8.0, 17.0, 22.0),  # to salicided diffusion
    "poly_contact": (8.0, 15.0, 20.0),
    "via1": (5.0, 9.0, 20.0),
    "via2": (5.0, 9.0, 20.0),
    "via3": (5.0, 9.0, 20.0),
    "via4": (5.0, 9.0, 20.0),
    "topvia1": (1.0, 2.2, 4.0),
    "metal1": (0.085, 0.110, 0.135),
    "metal2": (0.073, 0.088, 0.103),
    "metal3": (0.073, 0.088, 0.103),
    "metal4": (0.073, 0.088, 0.103),
    "metal5": (0.073, 0.088, 0.103),
    "topmetal1": (0.015, 0.018, 0.021),
    "poly": (6.2, 7.0, 7.8),  # salicided gate poly, the rsil figure
}
FIGURE_INDEX = {"min": 0, "target": 1, "max": 2}

# process specification, section 2.15: mA, 11 years at 105 C
CUT_CURRENT = {"contact": 0.3, "poly_contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4,
               "via4": 0.4, "topvia1": 1.4}


class WiringError(Exception):
    pass


def wire_current_limit(kind, width):
    """Largest average current in mA for a strap of `kind` and `width` um."""
    if kind == "metal1":
        if width < 0.16:
            raise WiringError(f"metal1 of {width} um is under its minimum width")
        return 0.36 if width <= 0.36 else 1.0 * width
    if kind in ("metal2", "metal3", "metal4", "metal5"):
        if width < 0.2:
            raise WiringError(f"{kind} of {width} um is under its minimum width")
        return 0.6 if width <= 0.3 else 2.0 * width
    if kind == "topmetal1":
        return 15.0 * width
    raise WiringError(f"no current limit for {kind!r}")


# PATHS
def cuts(kind, count):
    """`count` cuts of one level in parallel."""
    if kind not in CUT_CURRENT or count < 1 or int(count) != count:
        raise WiringError(f"bad cut segment: {count} of {kind!r}")
    return {"kind": kind, "cuts": int(count)}


def wire(kind, length, width, parallel=1):
    """A strap `length` um long and `width` um wide, `parallel` of them side by side."""
    if kind not in OHMS or kind in CUT_CURRENT or length < 0 or width <= 0 or parallel < 1:
        raise WiringError(f"bad wire segment: {kind!r} {length} x {width} um, {parallel} in parallel")
    return {"kind": kind, "squares": length / width / parallel}


def segment_ohms(segment, figure="max"):
    try:
        ohms = OHMS[segment["kind"]][FIGURE_INDEX[figure]]
    except KeyError as error:
        raise WiringError(f"unknown figure or segment {error}") from None
    if "cuts" in segment:
        return ohms / segment["cuts"]
    return ohms * segment["squares"]


def resistance(segments, figure="max"):
    """Series resistance in ohm of a path's segments at the kit's minimum, target or maximum figures."""
    if not segments:
        raise WiringError("a path needs at least one segment")
    return sum(segment_ohms(segment, figure) for segment in segments)


def path(name, net, model, nets, segments, budget_ohm=None):
    """A path ending at the `net` terminal of the device of `model` on `nets`.

    The wiring bench inserts the path's resistance between `net` and that terminal.
    """
    return {"name": name, "net": net, "model": model, "nets": list(nets), "segments": segments,
            "ohm_min": resistance(segments, "min"), "ohm_target": resistance(segments, "target"),
            "ohm_max": resistance(segments, "max"), "budget_ohm": budget_ohm}


def current(name, kind, current_ma, width=None, count=None):
    """A strap (`width`) or a cut array (`count`) carrying `current_ma` at fast_1p32V_85C."""
    if kind in CUT_CURRENT:
        if not count:
            raise WiringError(f"{name}: a cut array needs its count")
        limit = CUT_CURRENT[kind] * count
    else:
        limit = wire_current_limit(kind, width)
    return {"name": name, "kind": kind, "current_ma": current_ma, "limit_ma": limit,
            "ratio": abs(current_ma) / limit}


# WELLS
# process specification's isolation-box diode (diodes.lib, ddnwpsub with no pWell block): well to
# substrate, area, edge and a fixed corner term, each as cj / (1 + V / vj) ** m
WELL_AREA = (70.13e-18, 0.3357, 0.3874)  # F/um2, V, exponent
WELL_EDGE = (471.3008e-18, 0.6372219, 0.2842892)  # F/um
WELL_CORNER = (389.8354e-18 * 14.4, 0.51, 0.3029153)  # F


def well_capacitance(area_um2, edge_um, volts):
    """Well to substrate capacitance in fF at a reverse bias of `volts`."""
    if area_um2 <= 0 or edge_um <= 0 or volts < 0:
        raise WiringError(f"bad well: {area_um2} um2, {edge_um} um, {volts} V")
    total = 0.0
    for size, (capacitance, potential, exponent) in ((area_um2, WELL_AREA), (edge_um, WELL_EDGE),
                                                     (1.0, WELL_CORNER)):
        total += capacitance * size / (1 + volts / potential) ** exponent
    return total * 1e15


def well(net, area_um2, edge_um, volts):
    return {"net": net, "area_um2": area_um2, "edge_um": edge_um, "volts": volts,
            "capacitance_ff": well_capacitance(area_um2, edge_um, volts)}


# JUNCTIONS
# A diffusion's area and its whole edge, gate edges included, as Magic and the schematics count
# them. A diffusion between two gates is shared half and half by the fingers on either side.
def row_junctions(model, finger_w, gate_l, stripes, gates, body):
    """Drawn junctions of one Activ row: `stripes` is each diffusion's (net, length along the row)
    in order and `gates` the gate net between each two of them.

    Returns one entry a device (model, length, gate, body and pair of diffusion nets) and each net's
    total.
    """
    if len(stripes) != len(gates) + 1 or not gates:
        raise WiringError(f"a row of {len(gates)} gates needs {len(gates) + 1} diffusions, not {len(stripes)}")
    devices, totals = {}, {}
    for index, (net, length) in enumerate(stripes):
        if length <= 0 or finger_w <= 0:
            raise WiringError(f"bad diffusion {index} on {net}: {length} x {finger_w} um")
        area, edge = length * finger_w, 2 * (length + finger_w)
        total = totals.setdefault(net, {"area_um2": 0.0, "perimeter_um": 0.0})
        total["area_um2"] += area
        total["perimeter_um"] += edge
        neighbours = [gate for gate in (index - 1, index) if 0 <= gate < len(gates)]
        for gate in neighbours:
            drain, source = stripes[gate][0], stripes[gate + 1][0]
            key = (model, gates[gate], body, frozenset((drain, source)))
            device = devices.setdefault(key, {"model": model, "nets": [drain, gates[gate], source, body],
                                              "l": gate_l, "areas": {}, "edges": {}})
            device["areas"][net] = device["areas"].get(net, 0.0) + area / len(neighbours)
            device["edges"][net] = device["edges"].get(net, 0.0) + edge / len(neighbours)
    return [junction(item["model"], item["l"], item["nets"], item["areas"], item["edges"])
            for item in devices.values()], totals


def junction(model, gate_l, nets, areas, edges):
    """A device's drawn ad, as, pd and ps from its area and edge on each diffusion net; a device with
    both diffusions on one net takes half of it on each side."""
    drain, _, source, _ = nets
    if drain == source:
        ad = as_ = areas[drain] / 2
        pd = ps = edges[drain] / 2
    else:
        ad, as_, pd, ps = areas[drain], areas[source], edges[drain], edges[source]
    return {"model": model, "l_um": gate_l, "nets": list(nets), "ad_um2": ad, "as_um2": as_, "pd_um": pd,
            "ps_um": ps}


def add_junctions(collected, junctions, totals):
    """Gather several rows' junctions into `collected` = (devices, totals); a device drawn in two
    rows adds up."""
    devices, sums = collected
    for item in junctions:
        key = (item["model"], item["l_um"], item["nets"][1], item["nets"][3],
               frozenset((item["nets"][0], item["nets"][2])))
        if key in devices:
            known = devices[key]
            flipped = known["nets"][0] != item["nets"][0]
            for name, other in (("ad_um2", "as_um2"), ("as_um2", "ad_um2"), ("pd_um", "ps_um"), ("ps_um", "pd_um")):
                known[other if flipped else name] += item[name]
        else:
            devices[key] = dict(item, nets=list(item["nets"]))
    for net, total in totals.items():
        known = sums.setdefault(net, {"area_um2": 0.0, "perimeter_um": 0.0})
        known["area_um2"] += total["area_um2"]
        known["perimeter_um"] += total["perimeter_um"]
    return collected


# FIGURES FILE
def write_figures(cell, paths, currents, wells=(), folder=FIGURES_FOLDER, junctions=(), diffusion=None):
    """Write build/wiring/CELL.json and print every path and the worst current ratio.

    `junctions` holds each MOS's drawn junctions and `diffusion` each diffusion net's drawn total,
    which layout/merge.py puts into the merged netlist and checks it against.
    """
    if not currents:
        raise WiringError(f"{cell}: no strap or cut array listed")
    worst = max(currents, key=lambda item: item["ratio"])
    figures = {"cell": cell, "paths": list(paths), "currents": list(currents), "wells": list(wells),
               "junctions": list(junctions), "diffusion": dict(diffusion or {}),
               "current_ratio": worst["ratio"]}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(figures, indent=1) + "\n")
    for item in figures["paths"]:
        budget = item["budget_ohm"]
        over = " OVER BUDGET" if budget is not None and item["ohm_max"] > budget else ""
        limit = f" (budget {budget:g})" if budget is not None else ""
        print(f"{cell}: {item['name']}: {item['ohm_max']:.3f} ohm at maximum, "
              f"{item['ohm_target']:.3f} at target{limit}{over}")
    for item in figures["wells"]:
        print(f"{cell}: well on {item['net']}: {item['area_um2']:.1f} um2, {item['edge_um']:.1f} um, "
              f"{item['capacitance_ff']:.1f} fF at {item['volts']:.2f} V")
    print(f"{cell}: worst current ratio {worst['ratio']:.3f} ({worst['name']}, "
          f"{worst['current_ma']:.3f} of {worst['limit_ma']:.3f} mA)")
    return figures


def read_figures(cell, folder=FIGURES_FOLDER):
    """The figures a layout script wrote, checked whole; anything missing or garbled fails."""
    file = pathlib.Path(folder) / f"{cell}.json"
    try:
        figures = json.loads(file.read_text())
    except (OSError, ValueError) as error:
        raise WiringError(f"{file}: {error}") from None
    try:
        if figures["cell"] != cell:
            raise WiringError(f"{file}: written for {figures['cell']!r}")
        for item in figures["paths"]:
            for key in ("name", "net", "model"):
                if not isinstance(item[key], str) or not item[key]:
                    raise WiringError(f"{file}: path with a bad {key}")
            if item["net"] not in item["nets"]:
                raise WiringError(f"{file}: {item['name']}: {item['net']} is not on its device")
            for figure in FIGURE_INDEX:
                if abs(resistance(item["segments"], figure) - item[f"ohm_{figure}"]) > 1e-9:
                    raise WiringError(f"{file}: {item['name']}: ohm_{figure} disagrees with its segments")
        ratios = [float(item["current_ma"]) / float(item["limit_ma"]) for item in figures["currents"]]
        if not ratios or abs(max(abs(ratio) for ratio in ratios) - figures["current_ratio"]) > 1e-9:
            raise WiringError(f"{file}: current_ratio disagrees with its straps")
        for item in figures["wells"]:
            if not item["capacitance_ff"] > 0 or not isinstance(item["net"], str):
                raise WiringError(f"{file}: bad well")
        for item in figures["junctions"]:
            if item["model"] not in MOS_MODELS or len(item["nets"]) != 4 or not float(item["l_um"]) > 0:
                raise WiringError(f"{file}: bad junction entry {item!r}")
            if not all(float(item[name]) > 0 for name in ("ad_um2", "as_um2", "pd_um", "ps_um")):
                raise WiringError(f"{file}: junction of {' '.join(item['nets'])} without area or edge")
        for net, total in figures["diffusion"].items():
            if not (float(total["area_um2"]) > 0 and float(total["perimeter_um"]) > 0):
                raise WiringError(f"{file}: diffusion total of {net} without area or edge")
    except (KeyError, TypeError, ValueError) as error:
        raise WiringError(f"{file}: garbled ({error!r})") from None
    return figures


# DRAWING
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=metal[0], texttype=25))


GRID = 0.005


def grid(value):
    return math.floor(value / GRID + 0.5) * GRID


def cut_count(length, cut, big_array=False):
    size, space, large, _, _ = CUT_RULES[cut]
    pitch = size + (large if big_array else space)
    return max(0, int(math.floor((length - size) / pitch + 1e-9)) + 1) if length >= size - 1e-9 else 0


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fill a rectangle with cuts at the rule pitch, centred; returns the count."""
    size, space, large, threshold, _ = CUT_RULES[cut]
    width, height = abs(x1 - x0), abs(y1 - y0)
    columns, rows = cut_count(width, cut), cut_count(height, cut)
    x_space = space
    if threshold and columns > threshold and rows > threshold:
        # the large spacing is needed in one direction only
        columns, x_space = cut_count(width, cut, big_array=True), large
    if not columns or not rows:
        raise WiringError(f"no {NAMES[cut]} fits in {width:.3f} x {height:.3f} um")
    # The first cut goes on the 5 nm grid and the others follow at the rule's pitch, itself on the
    # grid. Rounding each cut alone would round the half steps of an array centred off the grid to
    # even, both ways, and leave some spaces 5 nm short.
    left = grid(min(x0, x1) + (width - columns * size - (columns - 1) * x_space) / 2)
    bottom = grid(min(y0, y1) + (height - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * round((size + x_space) / GRID) * GRID
            y = bottom + row * round((size + space) / GRID) * GRID
            box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_array(cell, x0, y0, x1, y1, bottom, top):
    """Every metal from `bottom` to `top` over the rectangle, and a full cut array between each pair.

    Returns the cut count of each level by name, for the script's path segments.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    if len(levels) < 2:
        raise WiringError("a via array joins at least two metals")
    counts = {}
    for metal in levels:
        box(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        margin = CUT_RULES[cut][4]
        counts[NAMES[cut]] = cut_array(cell, cut, min(x0, x1) + margin, min(y0, y1) + margin,
                                       max(x0, x1) - margin, max(y0, y1) - margin)
    return counts


# KIT PCELLS
def pcell(name, parameters, cell_name):
    """One of the kit's PCells, drawn by KLayout and returned as a gdstk cell named `cell_name`."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (root, root / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import pya
    if "sg13g2_pycell_lib" not in sys.modules:
        # The kit's PyCell library writes each preprocessed module to NAME_pre.py in the temporary
        # folder and removes it again, so two builds side by side (signoff's faults) remove each
        # other's files. Each process takes a folder of its own.
        tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(name, "SG13_dev", parameters)
    if device is None:
        raise WiringError(f"the kit has no PCell {name!r}")
    holder = layout.create_cell(cell_name)
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
    scratch = FIGURES_FOLDER.parent / "pcells" / f"{cell_name}.gds"
    scratch.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(scratch), pya.SaveLayoutOptions())
    library = gdstk.read_gds(str(scratch))
    cells = [cell for cell in library.top_level() if cell.name == cell_name]
    if not cells:
        raise WiringError(f"{scratch}: no cell {cell_name}")
    result = cells[0]
    # a tap's sub! text would name a net in the level above
    for text in list(result.labels):
        if re.fullmatch(r"sub!?|.*!", text.text):
            result.remove(text)
    return result


# NETLISTS
def logical_lines(text):
    """A SPICE netlist's lines with their '+' continuations joined; a continuation with nothing
    before it fails."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise WiringError("continuation with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit(text, cell):
    """The lines of `cell`'s subcircuit in a SPICE netlist, continuations joined; a missing one fails."""
    lines = logical_lines(text)
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise WiringError(f"subcircuit {cell} is defined twice")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    return lines, start, end


def instance(line):
    """(name, nets, model) of an instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    return words[0], positional[:-1], positional[-1]


RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def selects(item, nets, model):
    """Whether a path's device selector names this device: same model and nets in order, or with
    a MOS's drain and source or a resistor's two ends exchanged. Case is ignored, as the
    extraction may spell an inner net otherwise."""
    nets, wanted = [net.lower() for net in nets], [net.lower() for net in item["nets"]]
    if model.lower() != item["model"].lower() or len(nets) != len(wanted):
        return False
    if nets == wanted:
        return True
    if model.lower() in RESISTOR_MODELS:
        return [nets[1], nets[0], *nets[2:]] == wanted
    return len(nets) == 4 and [nets[2], nets[1], nets[0], nets[3]] == wanted


def path_devices(item, lines, start, end):
    """Indices of the instance lines a path selects, and the terminal on its net in each; a path
    whose device is missing, or whose net is on more than one terminal other than a MOS body,
    fails."""
    found = []
    for index in range(start + 1, end):
        parsed = instance(lines[index])
        if parsed and selects(item, parsed[1], parsed[2]):
            terminals = [position for position, net in enumerate(parsed[1]) if net.lower() == item["net"].lower()]
            if len(terminals) > 1 and len(parsed[1]) == 4 and parsed[2].lower() in MOS_MODELS:
                # a body tied to its source stays on the net; the path ends at the source
                terminals = [position for position in terminals if position != 3]
            if len(terminals) > 1 and len(parsed[1]) == 3 and parsed[2].lower() in RESISTOR_MODELS:
                # likewise a resistor's body on the net of one of its ends
                terminals = [position for position in terminals if position != 2]
            if len(terminals) != 1:
                raise WiringError(f"{item['name']}: {item['net']} is on {len(terminals)} terminals of {parsed[0]}")
            found.append((index, terminals[0]))
    if not found:
        raise WiringError(f"{item['name']}: no {item['model']} on {' '.join(item['nets'])}")
    return found


# REPORT
def check_paths(figures, netlist):
    """Every path must end at a terminal of a device in the cell's subcircuit of the netlist, as
    the wiring bench will look for it."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise WiringError(f"{netlist}: {error}") from None
    lines, start, end = subcircuit(text, figures["cell"])
    for item in figures["paths"]:
        path_devices(item, lines, start, end)


def report(cell, netlist):
    """Print a drawn block's wiring figures as 'name = value' for its own configuration."""
    figures = read_figures(cell)
    check_paths(figures, netlist)
    for item in figures["paths"]:
        key = re.sub(r"\W+", "_", item["name"].lower()).strip("_")
        print(f"path_{key}_ohm = {item['ohm_max']:.4f}")
    print(f"current_ratio = {figures['current_ratio']:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "report":
        sys.exit("usage: kit.py report CELL NETLIST")
    try:
        report(sys.argv[2], sys.argv[3])
    except WiringError as error:
        sys.exit(str(error))
