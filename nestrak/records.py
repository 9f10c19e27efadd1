import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nestrak.bench_model import BASELINE, CARD, compile_model, read_card, run_model, single_peak
from nestrak.noise import cumulative_rms
from nestrak.spicedata import echoed, read_wrdata
from nestrak.spicerun import ROOT
from nestrak.waveform import MeasureError, fall_min, interval, line_through_origin

CONFIG = "signoff/nestrak.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORDS = ROOT / "build" / "records"
DOCS = ROOT / "doc" / "records"
WORKERS = 2

HIT_START = 500e-9
CHARGES = np.arange(1, 101)
LINE_SPAN = (5, 100)
TIMEDIFF_CHARGES = (5, 10, 20, 50, 100)
# At 100 fC the model's comparators flip within about 10 ps, and the default step left a sawtooth of
# up to 8 ps on TIME_DIFF over 1 fC steps, so the sweep holds the step to 10 ps.
MAX_STEP = 10e-12
DECADES = 10.0 ** np.arange(3, 10)


def corner_supplies():
    limits = tomllib.loads((ROOT / "signoff" / "nestrak.limits.toml").read_text())
    return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if commit.returncode != 0:
        return "an unknown commit"
    return commit.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def signoff_sim(bench, out):
    """Every corner of one bench, two runs at a time; the command line and its output."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", str(WORKERS),
               "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    return " ".join(command), result.returncode


def run_folder(out, bench, corner):
    return out / "spec" / bench / corner


def hit(charge_fc):
    current = charge_fc * 1e-15 / 3e-9
    times = HIT_START + np.array([-HIT_START, 0.0, 1e-9, 3e-9, 4e-9])
    return times, np.array([0.0, 0.0, current, current, 0.0])


def sweep_corner(corner, vdd, osdi, model_out, transistor_out):
    """Model peaks and TIME_DIFF over the charges at one corner, with the bench figures beside them."""
    bench_log = (run_folder(model_out, "model", corner) / "command.log").read_text()
    card = read_card(run_folder(model_out, "model", corner) / CARD)
    figures = {name: echoed(bench_log, name) for name in ("peak_error_pct", "sens_mv_per_fc", "tpeak_5fc_ns")}
    post = (run_folder(transistor_out, "timediff", corner) / "post.log").read_text()
    transistor = {charge: echoed(post, f"width_{charge}fc_ns") * 1e-9 for charge in TIMEDIFF_CHARGES}

    thresholds = (BASELINE - 0.005, BASELINE - 0.015)
    peaks, widths = [], []
    for charge in CHARGES:
        hit_time, hit_current = hit(charge)
        folder = RECORDS / "linearity" / corner
        time, (shout, cmp1, cmp2) = run_model(folder, osdi, card, hit_time, hit_current, vdd, thresholds,
                                              stop=HIT_START + 400e-9, vectors=("shout", "cmp1", "cmp2"),
                                              max_step=MAX_STEP)
        peaks.append(single_peak(time, shout, [(HIT_START, charge * 1e-15)])[1])
        widths.append(interval(time, cmp1, cmp2, vdd / 2, HIT_START) if charge >= LINE_SPAN[0] else np.nan)
    return {"figures": figures, "peaks": np.array(peaks), "widths": np.array(widths), "transistor": transistor}


def guarded(work, *arguments):
    try:
        return work(*arguments)
    except (MeasureError, OSError, ValueError, KeyError, subprocess.SubprocessError) as error:
        return str(error)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_linearity(results, commands, commit):
    table = [["charge_fc"] + [f"{corner}_{name}" for corner in CORNERS
                              for name in ("peak_mv", "deviation_pct", "timediff_ns")]]
    deviations = {}
    for corner, result in results.items():
        if isinstance(result, dict):
            slope, deviations[corner] = line_through_origin(CHARGES, result["peaks"], *LINE_SPAN)
            result["slope"] = slope
    for index, charge in enumerate(CHARGES):
        row = [f"{charge}"]
        for corner in CORNERS:
            result = results[corner]
            if isinstance(result, dict):
                row += [f"{result['peaks'][index] * 1e3:.5f}", f"{deviations[corner][index]:.5f}",
                        f"{result['widths'][index] * 1e9:.5f}"]
            else:
                row += ["nan"] * 3
        table.append(row)
    (RECORDS / "linearity.csv").write_text("\n".join(",".join(row) for row in table) + "\n")

    ok = {corner: result for corner, result in results.items() if isinstance(result, dict)}
    text = ["Model linearity and TIME_DIFF", "-----------------------------", ""]
    text += [f"From ``make record-linearity`` at commit {commit}, which ran:", ""]
    text += [f"- ``{command}``" for command in commands] + [""]
    text += ["The model bench fitted the Verilog-A model at each corner and wrote its parameters into its "
             "run folder. The model then took one hit of each charge from 1 to 100 fC in 1 fC steps (1 ns up, "
             "2 ns flat, 1 ns down, reset open), with the thresholds 5 and 15 mV below VBL and no comparator "
             "offset. The figures of every charge are in ``build/records/linearity.csv``.", ""]

    text += rst_table(["Corner", "Model bench: 20 fC peak against transistors", "Sensitivity at 10 fC",
                       "Hit to peak at 5 fC"],
                      [[corner, f"{r['figures']['peak_error_pct']:+.3f} %", f"{r['figures']['sens_mv_per_fc']:.3f} mV/fC",
                        f"{r['figures']['tpeak_5fc_ns']:.2f} ns"] for corner, r in ok.items()]) + [""]

    text += ["The straight line runs through the origin and is fitted over 5 to 100 fC. Deviations are in % "
             "of the 100 fC peak. The model is linear by construction (no swing limit), so these figures "
             "show its numerical error rather than the shaper's compression.", ""]
    rows = []
    for corner, r in ok.items():
        span = (CHARGES >= LINE_SPAN[0]) & (CHARGES <= LINE_SPAN[1])
        worst = int(np.argmax(np.abs(np.where(span, deviations[corner], 0))))
        rows.append([corner, f"{r['slope'] * 1e3:.4f} mV/fC", f"{deviations[corner][worst]:+.4f} % at {CHARGES[worst]} fC",
                     f"{deviations[corner][0]:+.4f} %"])
    text += rst_table(["Corner", "Slope", "Largest deviation, 5 to 100 fC", "Deviation at 1 fC"], rows) + [""]

    text += ["TIME_DIFF on the model runs from comparator one's output rising through half the supply to "
             "comparator two's. The transistor widths are the timediff bench's (whole channel, ladders at "
             "their nominal codes) at the same corner.", ""]
    rows = []
    for corner, r in ok.items():
        cells = []
        for charge in TIMEDIFF_CHARGES:
            model = r["widths"][charge - 1]
            cells.append(f"{model * 1e9:.3f} / {r['transistor'][charge] * 1e9:.3f}")
        falls = fall_min(r["widths"][CHARGES >= LINE_SPAN[0]])
        rows.append([corner] + cells + [f"{falls * 1e12:.1f} ps"])
    text += rst_table(["Corner"] + [f"{charge} fC, model / transistors (ns)" for charge in TIMEDIFF_CHARGES]
                      + ["Smallest fall, 1 fC steps"], rows) + [""]

    failed = {corner: result for corner, result in results.items() if not isinstance(result, dict)}
    text += ["Failures: none." if not failed else "Failures:", ""]
    text += [f"- {corner}: {reason}" for corner, reason in failed.items()]
    (DOCS / "linearity.rst").write_text("\n".join(text).rstrip() + "\n")
    return failed


def linearity():
    model_out, transistor_out = RECORDS / "model", RECORDS / "timediff"
    commands = ["make record-linearity", "python3 -m nestrak.records linearity"]
    statuses = []
    for bench, out in (("model", model_out), ("timediff", transistor_out)):
        command, status = signoff_sim(bench, out)
        commands.append(command)
        statuses.append((command, status))
    osdi = compile_model(RECORDS)
    supplies = corner_supplies()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(guarded, sweep_corner, corner, supplies[corner], osdi, model_out, transistor_out)
                   for corner in CORNERS}
        results = {corner: future.result() for corner, future in futures.items()}
    failed = write_linearity(results, commands, revision())
    failed.update({command: f"exit status {status}" for command, status in statuses if status != 0})
    return failed


def noise_corner(out, corner):
    folder = run_folder(out, "noise", corner)
    frequency, (density,) = read_wrdata(folder / "noise_operation.dat", 1)
    enc = echoed((folder / "post.log").read_text(), "enc_fc")
    return {"frequency": frequency, "density": density, "rms": cumulative_rms(frequency, density), "enc": enc}


def noise():
    out = RECORDS / "noise"
    command, status = signoff_sim("noise", out)
    results = {corner: guarded(noise_corner, out, corner) for corner in CORNERS}
    ok = {corner: result for corner, result in results.items() if isinstance(result, dict)}
    grids = [result["frequency"] for result in ok.values()]
    if any(grid.shape != grids[0].shape or np.any(grid != grids[0]) for grid in grids):
        raise MeasureError("the corners' noise runs hold different frequencies")

    table = [["frequency_hz"] + [f"{corner}_{name}" for corner in ok for name in ("density_v_rthz", "rms_v")]]
    for index, frequency in enumerate(grids[0] if grids else []):
        table.append([f"{frequency:.6e}"] + [f"{r[name][index]:.6e}" for r in ok.values() for name in ("density", "rms")])
    (RECORDS / "noise_spectrum.csv").write_text("\n".join(",".join(row) for row in table) + "\n")

    text = ["Noise spectrum at SHOUT", "-----------------------", ""]
    text += [f"From ``make record-noise`` at commit {revision()}, which ran ``python3 -m nestrak.records noise`` "
             f"and ``{command}``. The spectra are the noise bench's .noise at SHOUT in operation (reset open, "
             "servo slow), 40 points a decade, on transistors with the extracted preamplifier core. The "
             "integral runs from 1 kHz. Every point is in ``build/records/noise_spectrum.csv``.", ""]
    rows = []
    for frequency in DECADES:
        row = [f"{frequency:.0e}".replace("e+0", "e")]
        for r in ok.values():
            at = int(np.argmin(np.abs(np.log(r["frequency"] / frequency))))
            if abs(np.log(r["frequency"][at] / frequency)) > 1e-6:
                raise MeasureError(f"no noise point at {frequency:.0e} Hz")
            row.append(f"{r['density'][at] * 1e9:.2f} / {r['rms'][at] * 1e6:.1f}")
        rows.append(row)
    rows.append(["ENC"] + [f"{r['enc']:.4f} fC" for r in ok.values()])
    text += rst_table(["Frequency (Hz)"] + [f"{corner}: nV/rtHz / uV rms" for corner in ok], rows) + [""]
    failed = {corner: result for corner, result in results.items() if not isinstance(result, dict)}
    if status != 0:
        failed[command] = f"exit status {status}"
    text += ["Failures: none." if not failed else "Failures:", ""]
    text += [f"- {key}: {reason}" for key, reason in failed.items()]
    (DOCS / "noise.rst").write_text("\n".join(text).rstrip() + "\n")
    return failed


def main():
    parser = argparse.ArgumentParser(prog="python3 -m nestrak.records")
    parser.add_argument("record", choices=("linearity", "noise"))
    record = parser.parse_args().record
    RECORDS.mkdir(parents=True, exist_ok=True)
    DOCS.mkdir(parents=True, exist_ok=True)
    failed = linearity() if record == "linearity" else noise()
    for key, reason in failed.items():
        print(f"record {record}: {key}: {reason}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, KeyError, subprocess.SubprocessError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
