"""The wiring bench: the track deck on the extracted blocks with their drawn wiring resistance,
printed as 'name = value'."""

import argparse
import os
import pathlib
import re
import sys

from measure import MeasureError, model, report

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

TRACK_DECK = ROOT / "benches" / "track.sp"
SCHEMATICS = ROOT / "circuit"
TRACK_SECONDS = 600
FIGURES = ("bandwidth_ghz", "gain_db", "peaking_db")


# NETLIST
def subcircuit_names(text):
    return [words[1] for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"]


def insert_paths(text, cell, figures):
    """`text` with each path of `cell` split off its device terminal through the kit's Rparasitic.

    All instance lines the path selects are parallel fingers of one device, so they share one
    new node and one resistor at the kit's target figures.
    """
    try:
        lines, start, end = kit.subcircuit(text, cell)
    except kit.WiringError as error:
        raise MeasureError(str(error)) from None
    original = list(lines)  # devices are found by their extracted nets, before any path moves them
    added = []
    keys = set()
    for number, item in enumerate(figures["paths"]):
        try:
            devices = kit.path_devices(item, original, start, end)
        except kit.WiringError as error:
            raise MeasureError(f"{cell}: {error}") from None
        key = re.sub(r"\W+", "_", item["name"].lower()).strip("_")
        if key in keys:
            raise MeasureError(f"{cell}: path {item['name']} is listed twice")
        keys.add(key)
        node = f"{item['net']}_wire{number}"
        for index, terminal in devices:
            words = lines[index].split()
            words[1 + terminal] = node
            lines[index] = " ".join(words)
        added.append(f"xwire_{key} {item['net']} {node} Rparasitic r={item['ohm_target']:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n", len(added)


def track_hold_blocks():
    """The blocks that circuit/track_hold.spice includes, in order."""
    blocks = []
    for line in model.TRACK_HOLD.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            blocks.append(pathlib.Path(words[1]).stem)
    if not blocks:
        raise MeasureError(f"{model.TRACK_HOLD}: includes no block")
    return blocks


def wired_netlist(text, figures_folder=kit.FIGURES_FOLDER):
    """The netlist with every drawn cell's paths inserted and the other blocks' schematics added,
    and the count of inserted paths."""
    cells = subcircuit_names(text)
    if not cells:
        raise MeasureError("the netlist holds no subcircuit")
    inserted = 0
    for cell in cells:
        try:
            figures = kit.read_figures(cell, figures_folder)
        except kit.WiringError as error:
            raise MeasureError(str(error)) from None
        text, count = insert_paths(text, cell, figures)
        inserted += count
    for block in track_hold_blocks():
        if block not in cells:
            schematic = SCHEMATICS / f"{block}.spice"
            if not schematic.is_file():
                raise MeasureError(f"no netlist and no schematic for {block}")
            text += f"\n* {block}, schematic\n" + schematic.read_text()
    return text, inserted


# RESULT
def read_figures(log):
    values = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            values[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return values


# BENCH
def bench(folder, header, netlist):
    folder = pathlib.Path(folder)
    text, inserted = wired_netlist(pathlib.Path(netlist).read_text())
    folder.mkdir(parents=True, exist_ok=True)
    wired = folder / "wired.spice"
    wired.write_text(text)
    model.simulate("track", model.compose(TRACK_DECK, header, wired), folder, TRACK_SECONDS)
    figures = read_figures(folder / "track.log")
    figures["inserted_paths"] = inserted
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)

    def compute():
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        return bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    return report("wiring", compute)


if __name__ == "__main__":
    sys.exit(main())
