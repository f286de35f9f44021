"""Corner headers and a batch ngspice runner for the sizing scripts."""

import argparse
import os
import pathlib
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tha.limits.toml"


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise SystemExit(f"no ihp-sg13g2 ngspice models under {pdk_root}")
    return models


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    models = pdk_models() / "models"
    process = corner["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option reltol=1e-4",
    ])


def run(deck_text, folder, name):
    """Run one deck in batch mode; return its standard output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_models() / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SystemExit(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return result.stdout


def folders(description, work):
    """Parse --out (the tables' folder) and --work (the decks' folder) for a table generator."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(ROOT / "sizing" / "tables"))
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing" / work))
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    return out, pathlib.Path(arguments.work)


def write_table(path, comment, header, rows, row_format):
    """Write a generated CSV table whose first line says where it came from."""
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(header + "\n")
        for row in rows:
            handle.write(row_format.format(*row) + "\n")
