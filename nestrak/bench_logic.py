import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from nestrak.bench_calibration import check
from nestrak.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"cal_ctrl_tb": "failures", "cal_ctrl_reset_tb": "unknown_outputs"}


def run(bench, figure, folder):
    image = folder / bench
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl" / "cal_ctrl.sv"),
                    str(ROOT / "tb" / f"{bench}.sv")], check=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=600)
    print("\n".join(f"# {line}" for line in result.stdout.splitlines() if not line.startswith(figure)))
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.M)
    if len(values) != 1:
        raise RuntimeError(f"{bench} printed {len(values)} lines of {figure}")
    print(f"{figure} = {values[0]}")


def main():
    with tempfile.TemporaryDirectory() as folder:
        for bench, figure in BENCHES.items():
            run(bench, figure, Path(folder))

        # the model's run stays in the bench's folder, where there is one, for its logs
        model_folder = Path(os.environ.get("SIGNOFF_DIR") or folder) / "cal_model"
        print(f"model_failures = {check(model_folder)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.SubprocessError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
