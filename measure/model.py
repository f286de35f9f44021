"""The model bench: block simulations at the corner, the parameter fit, the real-number model
in Icarus, and the transistors' own sfdr deck at the same corner, printed as 'name = value'."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

from measure import MeasureError, blocks, post, report, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "benches" / "model"
SFDR_DECK = ROOT / "benches" / "sfdr.sp"
TRACK_HOLD = ROOT / "circuit" / "track_hold.spice"
MODEL_SOURCES = (ROOT / "model" / "track_hold.sv", ROOT / "model" / "track_hold_tb.sv")

NYQUIST_BIN = 63
BLOCK_SECONDS = 300
SFDR_SECONDS = 1800
MODEL_SECONDS = 600
ERROR_LINE = re.compile(r"^\s*error\b|\berror:|timestep too small|singular matrix", re.IGNORECASE)


# SPICE
def track_hold_subcircuit():
    """The subcircuits of circuit/track_hold.spice, track_hold and its wires, without the blocks it
    includes."""
    text = TRACK_HOLD.read_text()
    blocks = re.findall(r"^(\.subckt (\w+) .*?^\.ends \2)\s*$", text, re.MULTILINE | re.DOTALL)
    if "track_hold" not in [name for _, name in blocks]:
        raise MeasureError(f"{TRACK_HOLD}: no track_hold subcircuit")
    return "\n".join(block for block, _ in blocks)


def compose(deck, header, netlist, parameters=None):
    """A runnable copy of a bench deck, with the corner's header and cells in place of its include.

    `parameters` replaces the values of the deck's own .param lines by name, and each one must
    be found.
    """
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    body = []
    includes = 0
    pending = dict(parameters or {})
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            if not line.rstrip().endswith("circuit/track_hold.spice"):
                raise MeasureError(f"{deck}: unexpected include {line!r}")
            includes += 1
            continue
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match[1] in pending:
            line = f".param {match[1]} = {pending.pop(match[1])}"
        body.append(line)
    if includes != 1:
        raise MeasureError(f"{deck}: {includes} includes of circuit/track_hold.spice, expected one")
    if pending:
        raise MeasureError(f"{deck}: no .param line for {', '.join(sorted(pending))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", track_hold_subcircuit(), *body, ""])


def simulate(name, text, folder, seconds):
    """Run a deck in ngspice in `folder`; any error line, exit code or time-out fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=seconds)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {seconds} s") from None
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            raise MeasureError(f"{name}: {line.strip()} ({log})")


# PARAMETERS
def parameters_at_corner(folder, header, netlist, vdd):
    """Every model parameter from the four block decks simulated at this corner, and PHI's level in
    track that the input buffer and sampler decks were run at."""
    folder = pathlib.Path(folder)
    simulate("pedestal", compose(BLOCK_DECKS / "pedestal.sp", header, netlist), folder, BLOCK_SECONDS)
    gate = {"phi_track": f"{blocks.switch_gate(folder, vdd):.6f}"}
    simulate("input_buffer", compose(BLOCK_DECKS / "input_buffer.sp", header, netlist, gate), folder, BLOCK_SECONDS)
    parameters = blocks.input_buffer(folder)
    centre = parameters["common_c0"]
    parameters["hold_centre"] = centre
    simulate("output_buffer", compose(BLOCK_DECKS / "output_buffer.sp", header, netlist,
                                      {"hold_common": f"{centre:.6f}"}), folder, BLOCK_SECONDS)
    parameters.update(blocks.output_buffer(folder, centre))
    simulate("sampler", compose(BLOCK_DECKS / "sampler.sp", header, netlist, gate), folder, BLOCK_SECONDS)
    parameters.update(blocks.sampler(folder, centre))
    parameters.update(blocks.pedestal(folder, vdd, centre))
    return parameters, float(gate["phi_track"])


# MODEL
def run_model(parameters, folder, tone_bin, amplitude=0.2, record=post.RECORD):
    """Held samples of the model for a coherent tone at `tone_bin` of `record`, in volts."""
    if not 0 < tone_bin < record // 2 or math.gcd(tone_bin, record) != 1:
        raise MeasureError(f"bin {tone_bin} of {record} is not a coherent tone")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["// generated by measure/model.py: the fitted parameters of this run",
             "module model_parameters;"]
    for name, value in sorted(parameters.items()):
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"  defparam track_hold_tb.dut.{name.upper()} = {value:.12e};")
    lines.append("endmodule")
    (folder / "parameters.sv").write_text("\n".join(lines) + "\n")
    tone_hz = tone_bin / record * post.SAMPLE_RATE
    compile_command = ["iverilog", "-g2012", "-s", "track_hold_tb", "-s", "model_parameters",
                       f"-Ptrack_hold_tb.TONE_HZ={tone_hz!r}", f"-Ptrack_hold_tb.AMPLITUDE={amplitude!r}",
                       f"-Ptrack_hold_tb.RECORD={record}", "-o", "model.vvp",
                       *[str(source) for source in MODEL_SOURCES], "parameters.sv"]
    samples = folder / "samples.txt"
    samples.unlink(missing_ok=True)
    for command in (compile_command, ["vvp", "-n", "model.vvp"]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MODEL_SECONDS)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} ran past {MODEL_SECONDS} s") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[:300]}")
    return read_samples(samples, record)


def read_samples(path, record):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the model wrote no samples")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: sample is not finite")
        values.append(value)
    if len(values) != record:
        raise MeasureError(f"{path}: {len(values)} samples, expected {record}")
    return numpy.array(values)


# TRANSISTORS
def transistor_sfdr(folder, header, netlist, vdd, tone_bin):
    """The sfdr bench's own deck and measurement, at `tone_bin` of 128."""
    tone_hz = tone_bin / post.RECORD * post.SAMPLE_RATE
    text = compose(SFDR_DECK, header, netlist, {"tone": f"{tone_hz:.6e}"})
    simulate("sfdr", text, folder, SFDR_SECONDS)
    return post.sfdr(folder, vdd, tone_bin)


# BENCH
def bench(folder, header, netlist, vdd):
    folder = pathlib.Path(folder)
    figures = {}
    parameters, phi_track = parameters_at_corner(folder / "blocks", header, netlist, vdd)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    model = spectrum.sfdr(run_model(parameters, folder / "model", post.TONE_BIN), post.TONE_BIN)
    nyquist = spectrum.sfdr(run_model(parameters, folder / "model_nyquist", NYQUIST_BIN), NYQUIST_BIN)
    transistors = transistor_sfdr(folder / "transistors", header, netlist, vdd, post.TONE_BIN)
    figures["sfdr_dbc"] = model["sfdr_dbc"]
    figures["hd3_dbc"] = model["hd3_dbc"]
    figures["held_amplitude_v"] = model["amplitude_v"]
    figures["transistor_sfdr_dbc"] = transistors["sfdr_dbc"]
    figures["transistor_hd3_dbc"] = transistors["hd3_dbc"]
    figures["transistor_held_amplitude_v"] = transistors["held_amplitude_v"]
    figures["sfdr_error_db"] = abs(model["sfdr_dbc"] - transistors["sfdr_dbc"])
    figures["nyquist_sfdr_dbc"] = nyquist["sfdr_dbc"]
    # the long records take the model up to 1.97 GHz at other corners than typical, so the
    # transistors anchor it there at every corner
    anchor = transistor_sfdr(folder / "transistors_nyquist", header, netlist, vdd, NYQUIST_BIN)
    figures["transistor_nyquist_sfdr_dbc"] = anchor["sfdr_dbc"]
    figures["nyquist_error_db"] = abs(nyquist["sfdr_dbc"] - anchor["sfdr_dbc"])

    # a few parameters in readable units, for the design review
    figures["pair_gm_ms"] = parameters["pair_i10"] * 1e3
    figures["pair_gds_ms"] = parameters["pair_i01"] * 1e3
    figures["tail_conductance_ms"] = -parameters["tail_i1"] * 1e3
    figures["tail_gate_drain_ff"] = parameters["tail_c0"] * 1e15
    figures["source_c_ff"] = parameters["source_c"] * 1e15
    figures["degeneration_ohm"] = parameters["degeneration_r"]
    figures["hold_common_v"] = parameters["hold_centre"]
    figures["switch_gate_v"] = phi_track
    figures["switch_on_ohm"] = 1 / parameters["switch_g0"]
    figures["track_c_ff"] = parameters["track_c0"] * 1e15
    figures["pedestal_mv"] = parameters["holdp_pedestal0"] * 1e3
    figures["output_gain"] = parameters["output_o1"]
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)

    def compute():
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        return bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]))

    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
