import re
import subprocess
from pathlib import Path

from .spicedata import check_operating_point
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def inline(path):
    """A project file with its .include $ROOT/... lines replaced by their files, as signoff does for decks."""
    def expand(match):
        return inline(ROOT / match.group(1))
    return re.sub(r"^\.include \$ROOT/(\S+)\s*$", expand, path.read_text(), flags=re.MULTILINE)


def deck_text(name, vdd):
    """Body of benches/NAME without its title line and .end, for a command bench to compose."""
    text = inline(ROOT / "benches" / name).replace("$ROOT", str(ROOT)).replace("{vdd}", repr(vdd))
    body = text.split("\n", 1)[1]
    return re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)


def run_ngspice(folder, name, text, timeout=3600):
    """Write and run one deck in folder; any ngspice error raises MeasureError."""
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    # ngspice writes some errors, such as an unknown model parameter, to stderr and runs on
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|timestep too small",
                                           result.stdout + result.stderr, re.M | re.I):
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    check_operating_point(result.stdout + result.stderr)
    return result.stdout
