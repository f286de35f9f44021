#!/usr/bin/env python3
"""Delay and slew of an sg13_lv inverter (L = 0.13 um) against its size and fanout."""

import concurrent.futures
import csv
import math
import pathlib

import kit
from junctions import junctions

SIZING_CORNERS = ("typ_1p20V_27C", "slow_1p08V_m40C")
NMOS_WIDTHS_UM = (1, 2, 4, 8, 16, 32)
FANOUTS = (1, 2, 3, 4, 6)
LENGTH_UM = 0.13
FINGER_MAX_UM = 5.0
MIN_WIDTH_UM = 0.15
PERIOD_PS = 1600
STEP_PS = 1
START_PS = 100 + PERIOD_PS     # second input rise; the first period settles the chain


def pmos_ratio(table_corner="typ_1p20V_27C"):
    """Wp/Wn that equalises the saturation currents at |Vgs| = 1.2 V, |Vds| = 0.6 V.

    Equal pull-up and pull-down make the rise and fall delays match, which is what a clock chain
    needs to keep its duty cycle; the delay-optimal ratio would be nearer the square root.
    """
    currents = {}
    with open(kit.ROOT / "sizing" / "tables" / f"mos_{table_corner}.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if (float(row["l_um"]) == LENGTH_UM and float(row["vds_v"]) == 0.6
                    and math.isclose(float(row["vgs_v"]), 1.2)):
                currents[row["device"]] = float(row["id_ua_per_um"])
    if set(currents) != {"nmos", "pmos"}:
        raise SystemExit(f"no L = {LENGTH_UM} um, |Vgs| = 1.2 V rows in the {table_corner} table")
    return round(currents["nmos"] / currents["pmos"], 1)


def mos(name, kind, drain, gate, rail, width_um, multiplier=1):
    fingers = max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width_um, fingers)
    return (f"x{name} {drain} {gate} {rail} {rail} sg13_lv_{kind} w={width_um:.4g}u l={LENGTH_UM}u "
            f"ng={fingers} m={multiplier} as={source_area:.4g}p ad={drain_area:.4g}p "
            f"ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


def inverter(name, node_in, node_out, nmos_um, ratio, multiplier=1):
    nmos_um = max(nmos_um, MIN_WIDTH_UM)
    return [mos(f"n{name}", "nmos", node_out, node_in, "0", nmos_um, multiplier),
            mos(f"p{name}", "pmos", node_out, node_in, "vdd", ratio * nmos_um, multiplier)]


def cases():
    return [(width, fanout) for width in NMOS_WIDTHS_UM for fanout in FANOUTS]


def deck(corner, ratio):
    vdd = corner["vdd"]
    lines = [f"inverter delay at {corner['name']}", kit.header(corner), ".option method=gear",
             f"vsupply vdd 0 {vdd}",
             f"vclock in 0 pulse(0 {vdd} 100p 20p 20p {PERIOD_PS / 2 - 20}p {PERIOD_PS}p)"]
    saves, measures = [], []
    for index, (width, fanout) in enumerate(cases()):
        # W/F^2 -> W/F -> W (measured) -> F x W -> F^2 x W, so the stage under test sees a
        # real input edge and the Miller charge of a real load
        a, b, out, load, tail = (f"{node}{index}" for node in ("a", "b", "out", "load", "tail"))
        lines += inverter(f"first{index}", "in", a, width / fanout ** 2, ratio)
        lines += inverter(f"drive{index}", a, b, width / fanout, ratio)
        lines += inverter(f"test{index}", b, out, width, ratio)
        lines.append(f"vsense{index} out{index} sense{index} 0")
        lines += inverter(f"load{index}", f"sense{index}", load, width, ratio, fanout)
        lines += inverter(f"tail{index}", load, tail, width, ratio, fanout ** 2)
        saves += [f"v({b})", f"v({out})", f"i(vsense{index})"]
        half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
        rise_in = START_PS
        fall_in = START_PS + PERIOD_PS / 2
        measures += [
            f"meas tran tphl{index} trig v({b}) val={half} rise=2 targ v({out}) val={half} fall=2",
            f"meas tran tplh{index} trig v({b}) val={half} fall=2 targ v({out}) val={half} rise=2",
            f"meas tran fall{index} trig v({out}) val={high} fall=2 targ v({out}) val={low} fall=2",
            f"meas tran rise{index} trig v({out}) val={low} rise=2 targ v({out}) val={high} rise=2",
            f"meas tran qfall{index} integ i(vsense{index}) from={rise_in}p to={fall_in}p",
            f"meas tran qrise{index} integ i(vsense{index}) from={fall_in}p to={rise_in + PERIOD_PS}p",
        ]
    stop = START_PS + PERIOD_PS
    # one thread a run, as two corners run side by side
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran {STEP_PS}p {stop}p 0 {STEP_PS}p", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def parse(output):
    values = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    return values


def sweep(corner_name, folder, ratio):
    corner = kit.corners()[corner_name]
    values = parse(kit.run(deck(corner, ratio), folder, "inverter"))
    rows = []
    for index, (width, fanout) in enumerate(cases()):
        names = ("tplh", "tphl", "rise", "fall", "qrise", "qfall")
        missing = [name for name in names if f"{name}{index}" not in values]
        if missing:
            raise SystemExit(f"{corner_name}: W={width} F={fanout}: no {', '.join(missing)}")
        tplh, tphl, rise, fall, qrise, qfall = (values[f"{name}{index}"] for name in names)
        # charge into the load's gates over one edge, per um of NMOS width in the load
        charge = (abs(qrise) + abs(qfall)) / 2
        input_ff = charge / corner["vdd"] / (fanout * width) * 1e15
        rows.append((width, ratio * width, fanout, tplh * 1e12, tphl * 1e12,
                     rise * 1e12, fall * 1e12, input_ff))
    return rows


def main():
    out, work = kit.folders(__doc__, "inverter")
    ratio = pmos_ratio()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = {name: pool.submit(sweep, name, work / name, ratio) for name in SIZING_CORNERS}
    for corner_name in SIZING_CORNERS:
        rows = results[corner_name].result()
        path = out / f"inverter_{corner_name}.csv"
        kit.write_table(path, f"generated by sizing/inverter_delay.py at {corner_name}; L = {LENGTH_UM} um, "
                              f"Wp = {ratio} Wn, fingers of at most {FINGER_MAX_UM} um, driven by an "
                              f"inverter of Wn/fanout; cin is the load's gate charge over VDD per um of Wn",
                        "wn_um,wp_um,fanout,tplh_ps,tphl_ps,rise_ps,fall_ps,cin_ff_per_um",
                        rows, "{},{:.4g},{},{:.2f},{:.2f},{:.2f},{:.2f},{:.3f}")
        print(f"wrote {path}: {len(rows)} rows, Wp/Wn = {ratio}")


if __name__ == "__main__":
    main()
