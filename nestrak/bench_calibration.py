import re
import shutil
from dataclasses import dataclass

import numpy as np

from nestrak.bench_model import compile_model
from nestrak.calibration import (code_at, expected_result, flip_position, level, read_vcd, search_flip,
                                 sequence_failures, tie_distance, trim_error, window_distance)
from nestrak.spicerun import ROOT, deck_text, run_ngspice
from nestrak.waveform import MeasureError

VDD = 1.2
CLOCK = 25e-9
EDGE = 0.5e-9
RESET_FALL = 5e-9
RESET_RISE = 40e-9
# the full controller raises DONE about 4.48 us into a calibration
SLOT = 4.6e-6
READ_DELAY = 2e-9
TARGETS = (5e-3, 15e-3)
NOMINAL_CODES = (34, 24)
LADDER_STEPS = 64
# a switching point this close to a ladder level may read either way, so its code is not checked exactly
TIE_MARGIN = 0.02
TRIM_LIMIT = 1e-3
CHECK_NOISE = 0.25e-3
OFFSET_SIGMA = 3e-3
SERVO_SIGMA = 1e-3
EVENTS = "cal_model_events.vcd"
SIGNALS = {"rst_n": "drst", "cal": "dcal", "park": "dpark", "fast": "dfast", "done": "ddone", "cal_err": "derr"}
BITS = tuple(f"d{k}_{bit}" for k in (1, 2) for bit in range(5, -1, -1))


@dataclass(frozen=True)
class Case:
    offset1: float
    offset2: float
    servo: float
    noise: float
    seed: int


def drawn(seed, noise):
    """Comparator offsets and the servo's offset of the baseline, from one fixed seed."""
    rng = np.random.default_rng(seed)
    offset1, offset2 = rng.normal(0.0, OFFSET_SIGMA, 2)
    return Case(float(offset1), float(offset2), float(rng.normal(0.0, SERVO_SIGMA)), noise, seed)


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)) + ")"


def reset_source(count):
    times, values = [0.0, RESET_RISE, RESET_RISE + EDGE], [0.0, 0.0, VDD]
    for slot in range(1, count):
        start = slot * SLOT
        times += [start + RESET_FALL, start + RESET_FALL + EDGE, start + RESET_RISE, start + RESET_RISE + EDGE]
        values += [VDD, 0.0, 0.0, VDD]
    return f"vrst rst_src 0 {pwl(times, values)}"


def noise_sources(cases):
    """Vote noise on each threshold, a new value on every falling clock edge so that each rising edge samples one."""
    periods = int(round(SLOT / CLOCK))
    samples = []
    for case in cases:
        rng = np.random.default_rng([case.seed, int(round(case.noise * 1e6))])
        samples.append(rng.normal(0.0, case.noise, (2, periods)) if case.noise > 0 else np.zeros((2, periods)))
    samples = np.concatenate(samples, axis=1)
    falls = (np.arange(1, samples.shape[1]) + 0.5) * CLOCK
    times = np.concatenate([[0.0], np.column_stack([falls, falls + EDGE]).ravel()])
    lines = []
    for k in (1, 2):
        held = samples[k - 1]
        values = np.concatenate([[held[0]], np.column_stack([held[:-1], held[1:]]).ravel()])
        lines.append(f"vnoise{k} th{k} th{k}_dac {pwl(times, values)}")
    return lines


def offsets(case):
    return [f"altermod channel offset1 = {case.offset1:.6e}", f"altermod channel offset2 = {case.offset2:.6e}",
            f"altermod channel shoffset = {case.servo:.6e}"]


def read_out(slot):
    """Ladders and baseline at the end of a calibration, as differences because echo keeps six digits."""
    last = "[length(time) - 1]"
    return [f"let time_read = time{last} - {(slot + 1) * SLOT:.6e}",
            f"let ladder1 = v(th1_dac){last} - v(shout){last}",
            f"let ladder2 = v(th2_dac){last} - v(shout){last}",
            f"let baseline = v(shout){last} - @vrefl[dc]",
            f'echo "read {slot} $&time_read $&ladder1 $&ladder2 $&baseline"']


def control(cases, osdi):
    """Every calibration in one transient: the offsets change just before each reset, after the last read-out."""
    stop = len(cases) * SLOT + 2 * READ_DELAY
    lines = [".control", f"pre_osdi {osdi}", "set num_threads=1",
             "esave " + " ".join(list(SIGNALS.values()) + list(BITS)),
             "save v(th1_dac) v(th2_dac) v(shout)", *offsets(cases[0])]
    if len(cases) > 1:
        lines.append(f"stop when time > {SLOT + READ_DELAY:.6e}")
    lines.append(f"tran 1n {stop:.6e} 0 12n")
    for slot, case in enumerate(cases[1:], start=1):
        lines += read_out(slot - 1) + offsets(case) + ["delete all"]
        if slot + 1 < len(cases):
            lines.append(f"stop when time > {(slot + 1) * SLOT + READ_DELAY:.6e}")
        lines.append("resume")
    lines += read_out(len(cases) - 1)
    lines += ["let reference_low = @vrefl[dc]", "let reference_high = @vrefh[dc]",
              'echo "references $&reference_low $&reference_high"',
              f"eprvcd {' '.join(list(SIGNALS.values()) + list(BITS))} > {EVENTS}", ".endc"]
    return "\n".join(lines)


def simulate(folder, cases):
    """Run the cases one after another in one ngspice process; the reads and the controller's events."""
    folder.mkdir(parents=True, exist_ok=True)
    # ivlng misreads a path with a dot in a folder name, so the controller runs from a plain local copy
    shutil.copyfile(ROOT / "build" / "cal_ctrl_cosim.vvp", folder / "cosim_ctrl")
    osdi = compile_model(folder)
    clock = f"vclk clk_src 0 pulse(0 {VDD} {CLOCK} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})"
    stimulus = "\n".join([clock, reset_source(len(cases)), *noise_sources(cases)])
    deck = "\n".join(["* nestrak calibration on the model", deck_text("cal_model.sp", VDD), stimulus,
                      control(cases, osdi.name), ".end", ""])
    output = run_ngspice(folder, "cal_model_run.sp", deck, timeout=7200)
    try:
        events = read_vcd((folder / EVENTS).read_text())
    except OSError as error:
        raise MeasureError(f"no controller events: {error}") from error
    low, high, reads = parse_reads(output, len(cases))
    return (low, high), reads, events


def parse_reads(output, count):
    references = re.findall(r"^references (\S+) (\S+)$", output, re.M)
    reads = re.findall(r"^read (\d+) (\S+) (\S+) (\S+) (\S+)$", output, re.M)
    if len(references) != 1 or [int(read[0]) for read in reads] != list(range(count)):
        raise MeasureError(f"the run printed {len(reads)} of {count} read-outs")
    try:
        low, high = (float(value) for value in references[0])
        values = [tuple(float(value) for value in read[1:]) for read in reads]
    except ValueError as error:
        raise MeasureError(f"unreadable read-out: {error}") from error
    for slot, (late, *_) in enumerate(values):
        if not 0 < late < RESET_FALL:
            raise MeasureError(f"calibration {slot} read {late} s after its end")
    return low, high, [((slot + 1) * SLOT + late, *rest) for slot, (late, *rest) in enumerate(values)]


def judge(case, slot, references, read, events):
    """Figures of one calibration, and its failed checks of the sequence, CAL_ERR and, without noise, the codes."""
    low, high = references
    step = (high - low) / LADDER_STEPS
    time, above1, above2, above_low = read
    baseline = low + above_low
    ladder1, ladder2 = baseline + above1, baseline + above2
    failures = sequence_failures({name: events[node] for name, node in SIGNALS.items()}, slot * SLOT, time)
    codes = (code_at([events[bit] for bit in BITS[:6]], time), code_at([events[bit] for bit in BITS[6:]], time))
    raised = level(events["derr"], time) == "1"
    if level(events["ddone"], time) != "1":
        failures.append("DONE low at the read-out")

    # noise-free expectation
    positions = [flip_position(baseline, offset, low, step) for offset in (case.offset1, case.offset2)]
    flips = [search_flip(position) for position in positions]
    code1, code2, error = expected_result(*flips)
    result = {"code1": codes[0], "code2": codes[1], "cal_err": int(raised), "expected_err": int(error)}
    for k, (ladder, offset, target, nominal) in enumerate(zip((ladder1, ladder2), (case.offset1, case.offset2),
                                                              TARGETS, NOMINAL_CODES), start=1):
        result[f"error{k}"] = trim_error(ladder, offset, baseline, target)
        result[f"untrimmed{k}"] = trim_error(low + nominal * step, offset, baseline, target)

    # near an edge of the window the vote noise may put a flip code either side
    if all(window_distance(position) > 5 * case.noise / step + TIE_MARGIN for position in positions):
        if raised != error:
            failures.append(f"CAL_ERR {int(raised)} where flip codes {flips} call for {int(error)}")
    if case.noise == 0 and all(tie_distance(position) > TIE_MARGIN for position in positions):
        if codes != (code1, code2):
            failures.append(f"codes {codes} where flip codes {flips} call for {(code1, code2)}")
    result["failures"] = failures
    return result


def run_cases(folder, cases):
    """Figures and failed checks of each case."""
    references, reads, events = simulate(folder, cases)
    return [judge(case, slot, references, read, events) for slot, (case, read) in enumerate(zip(cases, reads))]


def check_cases():
    """Fixed seeds without noise, flip codes at and past both ends of the window, a baseline moved by the
    servo, and two seeds with vote noise at the calibration-state limit."""
    return [drawn(seed, 0.0) for seed in (1, 2, 3)] + [
        # flip codes 15 and 63, inside the window
        Case(24.0e-3, -24.0e-3, 0.0, 0.0, 0),
        # flip code 14, then code 63 unfired
        Case(25.0e-3, 0.3e-3, 0.0, 0.0, 0),
        Case(-0.3e-3, -25.0e-3, 0.0, 0.0, 0),
        # comparator one fires at no code, comparator two at every code
        Case(-40.0e-3, 40.0e-3, 0.0, 0.0, 0),
        Case(1.2e-3, -2.6e-3, 2.3e-3, 0.0, 0),
    ] + [drawn(seed, CHECK_NOISE) for seed in (4, 5)]


def check(folder):
    """Failed checks over the fixed cases, each case's result printed as a comment."""
    cases = check_cases()
    failures = 0
    for number, (case, result) in enumerate(zip(cases, run_cases(folder, cases))):
        print(f"# model case {number}: offsets {case.offset1 * 1e3:+.3f} {case.offset2 * 1e3:+.3f} mV, "
              f"servo {case.servo * 1e3:+.3f} mV, noise {case.noise * 1e3:.2f} mV: codes {result['code1']} "
              f"{result['code2']}, CAL_ERR {result['cal_err']}, trimmed {result['error1'] * 1e3:+.3f} "
              f"{result['error2'] * 1e3:+.3f} mV")
        if not result["expected_err"]:
            result["failures"] += [f"threshold {k} trimmed {result[f'error{k}'] * 1e3:+.3f} mV off its target"
                                   for k in (1, 2) if abs(result[f"error{k}"]) > TRIM_LIMIT]
        for message in result["failures"]:
            print(f"# model case {number} FAIL: {message}")
        failures += len(result["failures"])
    return failures
