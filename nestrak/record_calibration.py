import csv
import resource
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

from nestrak.bench_calibration import OFFSET_SIGMA, SERVO_SIGMA, TRIM_LIMIT, drawn, run_cases
from nestrak.calibration import describe, miss_bound
from nestrak.spicerun import ROOT
from nestrak.waveform import MeasureError

SEEDS = range(1, 1001)
NOISE_LEVELS = (0.25e-3, 0.5e-3)
# calibrations in one ngspice process, which keeps every time point of the few saved vectors
CHUNK = 250
WORKERS = 2
COMMAND = "make record-calibration"
RUNS = ROOT / "build" / "records" / "calibration"
TABLE = ROOT / "build" / "records" / "calibration.csv"
RECORD = ROOT / "doc" / "records" / "calibration.rst"
PERCENTILES = (1, 5, 50, 95, 99)
COLUMNS = ("noise_mv", "seed", "offset1_mv", "offset2_mv", "servo_mv", "code1", "code2", "cal_err", "expected_err",
           "untrimmed1_mv", "untrimmed2_mv", "error1_mv", "error2_mv", "failures")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise MeasureError(f"git {arguments[0]} failed: {result.stderr.strip()}")
    return result.stdout


def revision():
    """The commit, and the tracked files that differ from it apart from this record."""
    head = git("rev-parse", "--short=7", "HEAD").strip()
    own = str(RECORD.relative_to(ROOT))
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] != own]
    return head + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


def run_chunk(noise, seeds):
    cases = [drawn(seed, noise) for seed in seeds]
    folder = RUNS / f"noise{noise * 1e6:.0f}uv_seed{seeds[0]:04d}"
    return [row(case, result) for case, result in zip(cases, run_cases(folder, cases))]


def row(case, result):
    return {"noise_mv": case.noise * 1e3, "seed": case.seed, "offset1_mv": case.offset1 * 1e3,
            "offset2_mv": case.offset2 * 1e3, "servo_mv": case.servo * 1e3, "code1": result["code1"],
            "code2": result["code2"], "cal_err": result["cal_err"], "expected_err": result["expected_err"],
            "untrimmed1_mv": result["untrimmed1"] * 1e3, "untrimmed2_mv": result["untrimmed2"] * 1e3,
            "error1_mv": result["error1"] * 1e3, "error2_mv": result["error2"] * 1e3,
            "failures": "; ".join(result["failures"])}


def summary(rows):
    """Distributions, misses outside the trim limit and flags of one noise level; a calibration that raised
    CAL_ERR gives no trimmed threshold."""
    trimmed = [entry for entry in rows if not entry["cal_err"]]
    report = {"calibrations": len(rows), "cal_err": sum(entry["cal_err"] for entry in rows),
              "expected_err": sum(entry["expected_err"] for entry in rows),
              "failures": sum(1 for entry in rows if entry["failures"])}
    for k in (1, 2):
        report[f"untrimmed{k}"] = describe([entry[f"untrimmed{k}_mv"] for entry in rows], PERCENTILES)
        report[f"error{k}"] = describe([entry[f"error{k}_mv"] for entry in trimmed], PERCENTILES)
        report[f"misses{k}"] = sum(abs(entry[f"error{k}_mv"]) > TRIM_LIMIT * 1e3 for entry in trimmed)
    report["trims"] = 2 * len(trimmed)
    report["misses"] = report["misses1"] + report["misses2"]
    report["bound"] = miss_bound(report["misses"], report["trims"])
    return report


def table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append("   * - " + line[0])
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def distribution_rows(reports):
    names = ["mean", "sigma", "min"] + [f"p{percent:g}" for percent in PERCENTILES] + ["max"]
    lines = []
    for noise, report in reports.items():
        for stage, key in (("before trim", "untrimmed"), ("after trim", "error")):
            for k in (1, 2):
                values = report[f"{key}{k}"]
                cells = [f"{values[name]:.3f}" if name == "sigma" else f"{values[name]:+.3f}" for name in names]
                lines.append([f"{noise * 1e3:.2f}", f"{k}", stage] + cells)
    header = ["noise, mV rms", "threshold", "stage", "mean", "sigma", "min"]
    return header + [f"{percent:g}%" for percent in PERCENTILES] + ["max"], lines


def record_text(reports, commit, cpu_minutes):
    seeds = f"{SEEDS[0]} to {SEEDS[-1]}"
    levels = " and ".join(f"{noise * 1e3:.2f}" for noise in NOISE_LEVELS)
    intro = (
        "The calibration controller was run in Icarus through d_cosim against the Verilog-A channel model, idle "
        "and at its default parameters, with ideal 6-bit ladders between VREFL and VREFH, the full start-up wait "
        f"and a 40 MHz clock. Each of the seeds {seeds} draws both comparators' offsets "
        f"({OFFSET_SIGMA * 1e3:.0f} mV rms each, the comparator's budget) and an offset of the idle baseline common to both ({SERVO_SIGMA * 1e3:.0f} mV "
        "rms, the servo's 3 mV budget taken as three sigma). The vote noise is white and Gaussian, a new value on "
        f"every clock and each threshold its own, at {levels} mV rms (the calibration-state limit and twice it). "
        "A threshold's error is the ladder's level plus its comparator's offset, less its target 5 or "
        "15 mV below the idle baseline. Before trim the ladders sit at the nominal codes 34 and 24.")
    header, lines = distribution_rows(reports)
    distributions = table("Threshold error, mV", header, lines)
    flag_lines = []
    for noise, report in reports.items():
        flag_lines.append([f"{noise * 1e3:.2f}", f"{report['calibrations']}",
                           f"{report['misses']} of {report['trims']} ({report['misses1']} and {report['misses2']})",
                           f"{report['misses'] / report['trims'] * 100:.3f}%", f"{report['bound'] * 100:.3f}%",
                           f"{report['cal_err']} ({report['expected_err']} without noise)", f"{report['failures']}"])
    flags = table("Misses and flags", ["noise, mV rms", "calibrations", "trims outside 1 mV (threshold 1 and 2)",
                                       "miss rate", "95% upper bound", "CAL_ERR raised", "failed calibrations"],
                  flag_lines)
    closing = (
        "The bound is the one-sided Clopper-Pearson bound of the miss rate. A calibration that raised CAL_ERR gives "
        "no trimmed thresholds. A failed calibration broke its sequence (PARK, FAST at least 1 us later, CAL, DONE), "
        "or raised CAL_ERR other than its noise-free flip codes call for where the noise cannot move them across an "
        "edge of the window. Each calibration is a row of build/records/calibration.csv.")
    made = f"Made by ``{COMMAND}`` at {commit}, {cpu_minutes:.1f} CPU minutes of simulation, two processes at a time."
    paragraphs = [textwrap.fill(text, 110, break_on_hyphens=False, break_long_words=False)
                  for text in (intro, closing, made)]
    return "\n\n".join([paragraphs[0], distributions, flags, *paragraphs[1:]]) + "\n"


def main():
    commit = revision()
    jobs = [(noise, SEEDS[start:start + CHUNK]) for noise in NOISE_LEVELS for start in range(0, len(SEEDS), CHUNK)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_chunk, *job) for job in jobs]
        try:
            chunks = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    rows = [entry for chunk in chunks for entry in chunk]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with TABLE.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    reports = {}
    for (noise, _), chunk in zip(jobs, chunks):
        reports.setdefault(noise, []).extend(chunk)
    reports = {noise: summary(level_rows) for noise, level_rows in reports.items()}
    text = record_text(reports, commit, cpu_minutes)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(text)
    print(text)
    for entry in rows:
        if entry["failures"]:
            print(f"noise {entry['noise_mv']:.2f} mV seed {entry['seed']}: {entry['failures']}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"record-calibration: {error}", file=sys.stderr)
        sys.exit(1)
