import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ["slow_1p08V_125C", "fast_1p32V_m40C"]


def last_count(log, pattern):
    counts = re.findall(pattern, log.read_text())
    if not counts:
        raise RuntimeError(f"{log.name} reports no '{pattern}'")
    return int(counts[-1])


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "make.log", "w") as log:
        subprocess.run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                        f"WORK_HOME={work}", f"NUM_CORES={os.cpu_count() or 2}"],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment, check=True, timeout=3600)
    logs = work / "logs" / "ihp-sg13g2" / "cal_ctrl" / "base"
    results = work / "results" / "ihp-sg13g2" / "cal_ctrl" / "base"
    routing = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)")
    antenna = last_count(logs / "5_2_route.log", r"Found (\d+) net violations")
    print(f"# routing {routing}, antenna {antenna}")
    print(f"violations = {routing + antenna}")

    slacks = {"setup_slack_ns": [], "hold_slack_ns": []}
    for library in LIBRARIES:
        environment.update(LIBERTY=str(platform / "lib" / f"sg13g2_stdcell_{library}.lib"),
                           RESULTS=str(results), PLATFORM_DIR=str(platform))
        result = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "sta.tcl")], cwd=work,
                                capture_output=True, text=True, env=environment, check=True, timeout=600)
        for name in slacks:
            values = re.findall(rf"^{name} = ([-0-9.]+)$", result.stdout, re.M)
            if len(values) != 1:
                raise RuntimeError(f"timing at {library} printed no {name}")
            slacks[name].append(float(values[0]))
            print(f"# {library}: {name} {values[0]}")
    for name, values in slacks.items():
        print(f"{name} = {min(values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
