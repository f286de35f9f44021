"""Merge the parallel fingers of Magic's extracted netlist back into one instance a device."""

import argparse
import pathlib
import re
import sys

import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Magic's junction areas are not kept (drawn_junctions), so of the fingers' sizes only w adds up
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# a diffusion net's junction total in the merged netlist against the drawing
NODE_TOLERANCE = 0.05
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def instance(line):
    """An X line as name, nets, model and parameters; anything else in it fails."""
    tokens = line.split()
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MergeError(f"garbled parameter {token!r} in {line!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise MergeError(f"net after a parameter in {line!r}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise MergeError(f"no nets or model in {line!r}")
    return {"name": tokens[0], "nets": positional[:-1], "model": positional[-1], "parameters": parameters}


def parse(text):
    """The one subcircuit of Magic's netlist: its header, its instances and its other lines in order."""
    header = None
    body = []
    ended = False
    for line in (line.strip() for line in kit.logical_lines(text)):
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            if header is not None:
                raise MergeError("more than one subcircuit")
            header = line
        elif lower.startswith(".ends"):
            if header is None or ended:
                raise MergeError(".ends without its .subckt")
            ended = True
        elif header is None or ended:
            raise MergeError(f"line outside the subcircuit: {line!r}")
        elif line[0] in "Xx":
            body.append(instance(line))
        elif line[0] in "CcRr":
            fields = line.split()
            if len(fields) != 4:
                raise MergeError(f"garbled element {line!r}")
            number(fields[3])
            body.append(line)
        else:
            raise MergeError(f"unknown line {line!r}")
    if header is None or not ended:
        raise MergeError("no complete subcircuit")
    return header, body


def group_key(device):
    """Fingers in parallel: same model, gate, body, pair of diffusion nets and other parameters."""
    drain, gate, source, body = device["nets"]
    others = tuple(sorted((key, value) for key, value in device["parameters"].items()
                          if key not in JUNCTIONS and key not in ("w", "ng")))
    return device["model"], gate, body, frozenset((drain, source)), others


def merge(devices):
    """Each group of parallel MOS fingers as one instance; other devices stay as they are."""
    merged = []
    groups = {}
    for device in devices:
        if device["model"] not in kit.MOS_MODELS:
            merged.append(device)
            continue
        if len(device["nets"]) != 4:
            raise MergeError(f"{device['name']}: a MOS needs four nets")
        if number(device["parameters"].get("m", "1")) != 1:
            raise MergeError(f"{device['name']}: m other than 1")
        key = group_key(device)
        if key not in groups:
            parameters = {key: value for key, value in device["parameters"].items() if key not in JUNCTIONS}
            first = {"name": device["name"], "nets": list(device["nets"]), "model": device["model"],
                     "parameters": parameters, "width": 0.0, "fingers": 0}
            groups[key] = first
            merged.append(first)
        group = groups[key]
        group["width"] += number(device["parameters"].get("w", "0"))
        group["fingers"] += int(number(device["parameters"].get("ng", "1")))
    for device in merged:
        if "width" not in device:
            continue
        device["parameters"]["w"] = f"{device.pop('width'):.6g}"
        device["parameters"]["ng"] = str(device.pop("fingers"))
        # Magic writes pre_layout=0, which drops the cards' allowance for the gate's coupling to its
        # own contacts and first metal. Magic puts back about a tenth of it, so the allowance is
        # restored and Magic's gate couplings stay on top, about 10 % over.
        device["parameters"]["pre_layout"] = "1"
    return merged


def drawn_junctions(devices, junctions, diffusion, cell):
    """Each merged MOS takes its drawn ad, as, pd and ps in place of Magic's.

    Magic hands the whole diffusion of a node that several fingers share to one finger, on top of
    every finger's own share, so its areas are not used. Every MOS must have exactly one entry of its
    model, length and nets, and every entry one MOS, and each diffusion net's total must then match
    the drawing.
    """
    used = [0] * len(junctions)
    totals = {}
    for device in devices:
        if device["model"] not in kit.MOS_MODELS:
            continue
        drain, gate, source, body = (net.lower() for net in device["nets"])
        length = number(device["parameters"].get("l", "0")) * 1e6
        found = []
        for index, item in enumerate(junctions):
            nets = [net.lower() for net in item["nets"]]
            if (item["model"] == device["model"] and abs(item["l_um"] - length) < 1e-6
                    and nets[1] == gate and nets[3] == body
                    and sorted((nets[0], nets[2])) == sorted((drain, source))):
                found.append(index)
        if len(found) != 1:
            raise MergeError(f"{cell}: {device['name']} {' '.join(device['nets'])} has "
                             f"{len(found)} entries in the drawn junctions")
        index = found[0]
        used[index] += 1
        item = junctions[index]
        flipped = item["nets"][0].lower() != drain
        values = {"ad": item["ad_um2"], "as": item["as_um2"], "pd": item["pd_um"], "ps": item["ps_um"]}
        if flipped:
            values = {SWAPPED[name]: value for name, value in values.items()}
        for name in ("ad", "as"):
            device["parameters"][name] = f"{values[name] * 1e-12:.6g}"
        for name in ("pd", "ps"):
            device["parameters"][name] = f"{values[name] * 1e-6:.6g}"
        for net, area, edge in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            total = totals.setdefault(net, [0.0, 0.0])
            total[0] += area
            total[1] += edge
    unused = [" ".join(junctions[index]["nets"]) for index, count in enumerate(used) if count != 1]
    if unused:
        raise MergeError(f"{cell}: drawn junctions of {', '.join(unused)} match no device or several")
    drawn = {net.lower(): (item["area_um2"], item["perimeter_um"]) for net, item in diffusion.items()}
    for net in sorted(set(totals) | set(drawn)):
        merged, wanted = totals.get(net, (0.0, 0.0)), drawn.get(net, (0.0, 0.0))
        for what, value, target in (("area", merged[0], wanted[0]), ("edge", merged[1], wanted[1])):
            if abs(value - target) > NODE_TOLERANCE * target or target == 0:
                raise MergeError(f"{cell}: junction {what} on {net} is {value:.4g} in the merged netlist "
                                 f"against {target:.4g} drawn")


def write(header, body, wells, cell, junctions=(), diffusion=None):
    """The merged subcircuit as text, every wire capacitor kept and each well added to VSS."""
    ports = header.split()[2:]
    if wells and "VSS" not in ports:
        raise MergeError(f"{cell}: no VSS port for the wells")
    devices = merge([item for item in body if isinstance(item, dict)])
    drawn_junctions(devices, list(junctions), dict(diffusion or {}), cell)
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged and drawn junctions set by layout/merge.py",
             header]
    for device in devices:
        parameters = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
        lines.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {parameters}")
    lines.extend(item for item in body if isinstance(item, str))
    # inner nets come out of signoff's extraction in lower case, so a well's net is matched
    # without regard to case and written as the netlist spells it
    spelling = {net.lower(): net for net in ports}
    for item in body:
        for net in item["nets"] if isinstance(item, dict) else item.split()[1:3]:
            spelling.setdefault(net.lower(), net)
    for index, well in enumerate(wells):
        net = spelling.get(well["net"].lower())
        if net is None:
            raise MergeError(f"{cell}: well on {well['net']}, which is not in the netlist")
        lines.append(f"* well to substrate, {well['area_um2']:.1f} um2 and {well['edge_um']:.1f} um drawn")
        lines.append(f"Cwell{index} {net} VSS {well['capacitance_ff'] * 1e-15:.6g}")
    lines.append(f".ends {header.split()[1]}")
    return "\n".join(lines) + "\n", len(devices)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--extracted", type=pathlib.Path)
    parser.add_argument("--figures", type=pathlib.Path, default=kit.FIGURES_FOLDER)
    parser.add_argument("--output", type=pathlib.Path)
    options = parser.parse_args(arguments)
    extracted = options.extracted or ROOT / "build" / "extracted" / f"{options.cell}.spice"
    output = options.output or ROOT / "build" / "merged" / f"{options.cell}.spice"
    try:
        text = extracted.read_text()
        # a configuration whose cell has an extracted key hands that file back from signoff extract,
        # and merging it again would add its wells twice
        if not text.startswith(f"* {options.cell}, extracted by Magic\n"):
            raise MergeError(f"{extracted}: not Magic's netlist of {options.cell}")
        header, body = parse(text)
        if header.split()[1] != options.cell:
            raise MergeError(f"{extracted}: subcircuit {header.split()[1]}, not {options.cell}")
        figures = kit.read_figures(options.cell, folder=options.figures)
        text, count = write(header, body, figures["wells"], options.cell, figures["junctions"],
                            figures["diffusion"])
    except (OSError, MergeError, kit.WiringError) as error:
        sys.exit(f"merge: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    fingers = sum(1 for item in body if isinstance(item, dict))
    print(f"merge: {options.cell}: {fingers} extracted devices into {count}, "
          f"{len(figures['junctions'])} drawn junctions, {len(figures['wells'])} wells, {output}")


if __name__ == "__main__":
    main()
