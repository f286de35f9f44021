import datetime
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def names(config):
    """The corner names of a signoff configuration or limits file, in its order."""
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def drawn_cells(config="signoff/tha.toml"):
    """The blocks that a configuration simulates from their extracted layouts."""
    path = pathlib.Path(__file__).resolve().parent.parent / config
    with open(path, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


def drawn(config="signoff/tha.toml"):
    """How a record's run simulated the blocks, for its header."""
    cells = drawn_cells(config)
    if not cells:
        return "from the schematics"
    return "with " + ", ".join(cells) + " extracted from their drawn layouts and the other blocks as schematics"


# what the project's runs write, which does not change what they ran
OUTPUTS = ("doc/records/", "doc/figures/")


def commit(*written):
    """The commit that a run is made on, marked when tracked files other than the records `written`
    and the project's other outputs differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    name = git("rev-parse", "--short", "HEAD").strip()
    ignored = {str(pathlib.Path(path).resolve().relative_to(ROOT)) for path in written}
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] not in ignored and not line[3:].startswith(OUTPUTS)]
    return name + (" with local changes" if changed else "")


def run(*written):
    """The commit and date of a record's run, for its header."""
    return f"at commit {commit(*written)} on {datetime.date.today().isoformat()}"
