import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from nestrak.channel import excursion
from nestrak.noise import integrated_rms, sampled_noise
from nestrak.spicedata import read_wrdata
from nestrak.spicerun import ROOT, deck_text, run_ngspice
from nestrak.waveform import MeasureError, first_crossing

CLOCK = 25e-9
CLOCK_START = 25e-9
RESET_RELEASE = 40e-9
NOISE_STEP = 10e-9
# comparator input noise budget, added to the calibration-state figure because .noise between SHOUT and TH leaves it out
COMPARATOR_NOISE = 0.1e-3
# the quick-start controller raises DONE 103 clocks after reset release; the clock stops after it
STIMULUS_STOP = 2.75e-6
# its last vote reads the comparators 56 clocks after reset release and PARK falls three clocks later
NOISE_STOP = 1.6e-6
READ_START = 3.0e-6
READ_STEP = 80e-9
# six halvings of 6 mV read a flip point to 0.094 mV, within 3 mV of its target; one outside fails
READ_ITERATIONS = 6
READ_SPAN = 6e-3
CHECK_STEP = 150e-9
CHECK_OFFSET = 0.1e-3
STATIONARY = 0.1e-3
NOMINAL_CODES = (34, 24)
TARGETS = (-5e-3, -15e-3)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def clock_source(vdd, stop):
    """The controller's clock, rising every CLOCK from CLOCK_START until stop, as a smooth B-source.

    A pwl or pulse clock puts a breakpoint at its edges, and a bridge's edge one, after which
    ngspice restarts at a tenth of the step: about 10 time points a period. This clock has edges of
    about 0.5 ns and is switched on and off in its low half; its edges fall on the solver's own
    points, at most one largest step late, and the largest step is shorter than a half period, so
    no edge is lost.
    """
    count = int(round((stop - CLOCK_START) / CLOCK))
    on = CLOCK_START - CLOCK / 4
    off = CLOCK_START + (count - 1) * CLOCK + 3 * CLOCK / 4
    return (f"bclock clk_src 0 v = {vdd!r}*0.5*(1+tanh(20*sin(6.283185307*(time-{CLOCK_START!r})/{CLOCK!r})))"
            f"*u(time-{on!r})*u({off!r}-time)")


def search_end(time, park, level):
    """Time at which PARK falls, which ends the search, checked to lie within the injected noise."""
    end = first_crossing(time, park, level, "fall")
    if end > NOISE_STOP:
        raise MeasureError(f"PARK fell at {end * 1e6:.3f} us, after the noise stopped")
    return end


def noise_source(name, plus, minus, values):
    """Noise samples NOISE_STEP apart, from zero at the operating point back to zero, as a B-source.

    A pwl voltage source puts a breakpoint at every sample, and after each breakpoint ngspice
    restarts at a tenth of the interval; the same piecewise-linear waveform as a function of time in
    a B-source sets none, and the time step follows the circuit. The waveform holds zero after its
    last sample, since a B-source's pwl extends its last segment.
    """
    times = np.arange(values.size + 2) * NOISE_STEP
    values = np.concatenate([[0.0], values[1:], [0.0, 0.0]])
    points = ",".join(f"{t:.4e},{v:.6e}" for t, v in zip(times, values))
    return f"{name} {plus} {minus} v=pwl(time,{points})"


def hold(lines, step):
    lines += [f"let stop_at = stop_at + {step}", "delete all", "stop when time > $&stop_at", "resume"]


def readout_control():
    """Bisection of a static offset at each comparator input, then the found flip point held at +-CHECK_OFFSET."""
    end = READ_START + READ_ITERATIONS * READ_STEP + 2 * CHECK_STEP
    # with XSPICE devices ngspice drops trtol from 7 to 1 for the whole deck, which no figure here needs;
    # largest step three quarters of the noise's sample step: at a whole one, two of 24 runs stopped on their step
    lines = [".control", "set num_threads=1", "set xtrtol=7", f"stop when time > {READ_START}",
             f"tran 1n {end} 0 {3 * NOISE_STEP / 4!r}",
             "let half = v(vdd)[length(v(vdd))-1] / 2",
             "let done_level = v(done)[length(v(done))-1]",
             "let err_level = v(cal_err)[length(v(cal_err))-1]",
             "echo \"done_level = $&done_level\"", "echo \"err_level = $&err_level\"",
             "echo \"half = $&half\"", f"let stop_at = {READ_START}"]
    for k, target in zip((1, 2), TARGETS):
        lines += [f"let low{k} = {target - READ_SPAN / 2}", f"let high{k} = {target + READ_SPAN / 2}"]
    lines.append(f"repeat {READ_ITERATIONS}")
    for k in (1, 2):
        lines += [f"  let mid{k} = (low{k} + high{k}) / 2", f"  alter vprobe{k} dc = $&mid{k}"]
    hold(lines, READ_STEP)
    for k in (1, 2):
        # fired means the signal at this offset is below the threshold, so the flip point lies above
        lines += [f"  let out{k} = v(cmp{k})[length(v(cmp{k}))-1]",
                  f"  if out{k} > half", f"    let low{k} = mid{k}", "  else", f"    let high{k} = mid{k}", "  end"]
    lines.append("end")
    for k in (1, 2):
        lines += [f"let flip{k} = (low{k} + high{k}) / 2", f"echo \"flip{k} = $&flip{k}\""]
    for side, sign in (("above", 1), ("below", -1)):
        for k in (1, 2):
            lines += [f"let probe{k} = flip{k} + {sign * CHECK_OFFSET}", f"alter vprobe{k} dc = $&probe{k}"]
        hold(lines, CHECK_STEP)
        for k in (1, 2):
            lines += [f"let {side}{k} = v(cmp{k})[length(v(cmp{k}))-1]", f"echo \"{side}{k} = $&{side}{k}\""]
    for k in (1, 2):
        code = NOMINAL_CODES[k - 1]
        for name, node in ((f"th{k}", f"th{k}"), (f"bottom{k}", f"xdac{k}.l0"), (f"top{k}", f"xdac{k}.l63"),
                           (f"nominal{k}", f"xdac{k}.l{code}")):
            lines += [f"let {name} = v({node})[length(v({node}))-1]", f"echo \"{name} = $&{name}\""]
    lines += ["wrdata trim_shout.dat v(shout) v(park)", ".endc"]
    return "\n".join(lines)


def read_checks(found):
    """The comparators must answer both sides of each found flip point."""
    for k in (1, 2):
        for name in (f"above{k}", f"below{k}"):
            if name not in found:
                raise MeasureError(f"read-out printed no {name}")
        if found[f"above{k}"] > found["half"] or found[f"below{k}"] < found["half"]:
            raise MeasureError(f"comparator {k} does not read both states 0.1 mV either side of its flip point")


def threshold_report(found):
    """Trimmed and untrimmed errors and window margins from the static read."""
    report = {}
    for k, target in zip((1, 2), TARGETS):
        for name in (f"flip{k}", f"th{k}", f"bottom{k}", f"top{k}", f"nominal{k}"):
            if name not in found:
                raise MeasureError(f"read-out printed no {name}")
        if abs(found[f"flip{k}"] - target) > 0.98 * READ_SPAN / 2:
            raise MeasureError(f"threshold {k} lies outside the read-out span")
        # the comparator flips at SIG = TH + offset; flip_point is the TH that matches the idle baseline
        flip_point = found[f"th{k}"] - found[f"flip{k}"]
        report[f"error_th{k}_mv"] = (found[f"flip{k}"] - target) * 1e3
        report[f"untrimmed_th{k}_mv"] = (found[f"nominal{k}"] - flip_point - target) * 1e3
        report[f"low{k}"] = (flip_point - 15e-3 - found[f"bottom{k}"]) * 1e3
        report[f"high{k}"] = (found[f"top{k}"] - flip_point) * 1e3
    report["window_low_mv"] = min(report.pop("low1"), report.pop("low2"))
    report["window_high_mv"] = min(report.pop("high1"), report.pop("high2"))
    return report


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # ivlng misreads a path with a dot in a folder name, so the controller runs from a plain local copy
    shutil.copyfile(ROOT / "build" / "cal_ctrl_cosim_quick.vvp", folder / "cosim_ctrl")
    vdd = float(os.environ["SIGNOFF_VDD"])
    # a nominal run without mismatch has no seed of its own
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    preamble = f"* nestrak trim\n{header}\n{netlist}\n"

    # seeded noise with the spectrum of the calibration state, and the comparator's own as white noise
    run_ngspice(folder, "trim_noise.sp", preamble + deck_text("cal_noise.sp", vdd) + "\n.end\n")
    # the draws span the clocked run, and only the search's part is injected
    rng = np.random.default_rng(seed)
    count = int(round(STIMULUS_STOP / NOISE_STEP))
    injected = int(round(NOISE_STOP / NOISE_STEP))
    sources = []
    for k in (1, 2):
        frequency, density = unpack(folder / f"noise_cal_th{k}.dat")
        drawn = sampled_noise(frequency, density, NOISE_STEP, count, rng) + rng.normal(0.0, COMPARATOR_NOISE, count)
        values = drawn[:injected]
        print(f"# threshold {k}: calibration-state noise {integrated_rms(frequency, density, 1e3, 1e9) * 1e3:.4f} mV rms, "
              f"injected {np.sqrt(np.mean(values ** 2)) * 1e3:.4f} mV rms")
        sources.append(noise_source(f"bnoise{k}", "shout", f"sig{k}_n", values))
    stimulus = "\n".join([
        clock_source(vdd, STIMULUS_STOP),
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.5e-9} {vdd})",
        *sources,
    ])
    body = deck_text("trim.sp", vdd).replace(str(ROOT / "build" / "cal_ctrl_cosim_quick.vvp"), "./cosim_ctrl")
    output = run_ngspice(folder, "trim_run.sp", preamble + body + stimulus + "\n" + readout_control() + "\n.end\n")
    found = figures(output)
    if found.get("done_level", 0) < found.get("half", 1):
        raise MeasureError("DONE was not raised before the read-out")
    print(f"cal_err = {int(found['err_level'] > found['half'])}")
    time, (shout, park) = read_wrdata(folder / "trim_shout.dat", 2)
    print(f"# search ended at {search_end(time, park, found['half']) * 1e6:.3f} us")
    drift = excursion(time, shout, READ_START, time[-1], READ_STEP)
    print(f"# baseline moved {drift * 1e3:.4f} mV over the read-out")
    if drift > STATIONARY:
        raise MeasureError(f"the baseline moved {drift * 1e3:.3f} mV during the read-out")
    read_checks(found)
    for name, value in threshold_report(found).items():
        print(f"{name} = {value:.4f}")


def unpack(path):
    frequency, (density,) = read_wrdata(path, 1)
    return frequency, density


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
