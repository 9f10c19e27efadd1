import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from nestrak.bench_pulse import shaper_peaks
from nestrak.deck import current_pulses, pwl_points
from nestrak.model_fit import Tube, comparator_delay, fit_opamp, fit_preamp, peak_error_pct, servo_tau
from nestrak.model_parts import FREQUENCY, collect_parts, input_device, part_values, parts_deck
from nestrak.spicedata import echoed, read_wrdata
from nestrak.spicerun import ROOT, deck_text, run_ngspice
from nestrak.waveform import MeasureError

TUBE = Tube(capacitance=10e-12, resistance=50.0)
CHARGE = 20.0
BASELINE = 0.799
THRESHOLDS = (0.794, 0.784)
CARD = "model_card.txt"


def transistor_run(folder, preamble, name, vdd, names=None):
    body = deck_text(name, vdd)
    for key, value in (names or {}).items():
        body = body.replace("{" + key + "}", value)
    title = f"* nestrak model, {name}\n"
    stdout = run_ngspice(folder, name, title + preamble + body + "\n.end\n", timeout=1800)
    return (folder / name).read_text(), stdout


def measure_parts(folder, header, netlist):
    """Cf, Rf and the shaper's network, each device alone at the corner."""
    lines, probes = parts_deck(collect_parts(netlist, (ROOT / "circuits" / "shaper.sp").read_text()))
    vectors = " ".join(f"real(i({probe})) imag(i({probe}))" for _, _, probe in probes)
    deck = "\n".join([
        "nestrak model parts: feedback pair and shaper network, each device alone",
        header, lines,
        ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
        f"wrdata model_parts.dat {vectors}", ".endc", ".end", ""])
    run_ngspice(folder, "model_parts.sp", deck)
    _, columns = read_wrdata(folder / "model_parts.dat", 2 * len(probes), rows=1)
    admittances = [complex(real[0], imaginary[0]) for real, imaginary in zip(columns[::2], columns[1::2])]
    return part_values(probes, admittances)


def compile_model(folder):
    source = ROOT / "model" / "nestrak.va"
    target = folder / "nestrak.osdi"
    if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
        return target
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=600)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise MeasureError("openvaf failed on model/nestrak.va, see openvaf.log")
    return target


def model_card(values):
    return ".model channel nestrak " + " ".join(f"{key}={value:.6e}" for key, value in values.items())


def read_card(path):
    """The .model line that the model bench wrote into its run folder."""
    try:
        card = path.read_text().strip()
    except OSError as error:
        raise MeasureError(f"cannot read the model card: {error}") from error
    if not card.startswith(".model channel nestrak ") or "\n" in card:
        raise MeasureError(f"{path} holds no model card")
    return card


def model_deck(osdi, card, hit_time, hit_current, vdd, thresholds, stop, vectors=("shout",), max_step=None):
    points = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(hit_time, hit_current))
    return "\n".join([
        "nestrak model: Verilog-A channel",
        f"vsupply vdd 0 {vdd!r}",
        f"vvbl vbl 0 {BASELINE}",
        f"vth1 th1 0 {thresholds[0]!r}",
        f"vth2 th2 0 {thresholds[1]!r}",
        f"ctube det 0 {TUBE.capacitance}",
        f"rtube det in {TUBE.resistance}",
        f"ihits det 0 pwl({points})",
        "nchannel in csaout shout cmp1 cmp2 th1 th2 vbl vdd 0 0 channel",
        card,
        f".tran 0.1n {stop!r}" + (f" 0 {max_step!r}" if max_step else ""),
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "run",
        "wrdata model_run.dat " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        ".end",
        "",
    ])


def run_model(folder, osdi, card, hit_time, hit_current, vdd, thresholds=THRESHOLDS, stop=None,
              vectors=("shout",), max_step=None):
    """Waveforms of the model for one pwl hit list, in a folder of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = stop or float(hit_time[-1]) + 400e-9
    text = model_deck(osdi, card, hit_time, hit_current, vdd, thresholds, stop, vectors, max_step)
    run_ngspice(folder, "model_run.sp", text)
    return read_wrdata(folder / "model_run.dat", len(vectors))


def idle_level(time, value, before):
    window = (time >= before - 50e-9) & (time < before)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no idle level before {before}")
    return float(np.mean(value[window]))


def single_peak(time, shout, hits):
    found = shaper_peaks(time, shout, hits)
    if len(found) != 1:
        raise MeasureError(f"expected one hit, found {len(found)}")
    return found[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    preamble = f"{header}\n{netlist}\n"
    parts = measure_parts(folder, header, netlist)

    # op-amp from the shaper's ac transfer, servo from its current into the open loop
    transistor_run(folder, preamble, "model_shaper.sp", vdd)
    frequency, (real, imaginary) = read_wrdata(folder / "model_shaper.dat", 2)
    opamp = fit_opamp(frequency, real + 1j * imaginary, parts)
    taus = []
    for mode in ("slow", "fast"):
        frequency, (real, imaginary) = read_wrdata(folder / f"model_servo_{mode}.dat", 2)
        taus.append(servo_tau(frequency, real + 1j * imaginary, parts.r2))

    # preamplifier from a 1 fC hit, its input transistor's gm at the operating point
    deck, log = transistor_run(folder, preamble, "model_csa.sp", vdd, {"input": input_device(netlist)})
    gm = echoed(log, "input_gm")
    hit_time, hit_current = pwl_points(deck, "ihits")
    time, (csaout, vin) = read_wrdata(folder / "model_csa.dat", 2)
    preamp = fit_preamp(time, csaout, hit_time, hit_current, parts, opamp, gm, TUBE)
    idle = idle_level(time, vin, current_pulses(hit_time, hit_current)[0][0])

    # transistor chain at 20 fC
    deck, _ = transistor_run(folder, preamble, "model_chain.sp", vdd)
    hit_time, hit_current = pwl_points(deck, "ihits")
    hits = current_pulses(hit_time, hit_current)
    if len(hits) != 1 or abs(hits[0][1] * 1e15 - CHARGE) > 0.01 * CHARGE:
        raise MeasureError(f"model_chain.sp must hold one {CHARGE:.0f} fC hit")
    time, (shout, _, th1, th2, cmp1, cmp2) = read_wrdata(folder / "model_chain.dat", 6)
    _, transistor_depth, transistor_delay = single_peak(time, shout, hits)
    delays = [comparator_delay(time, shout, threshold, output, vdd / 2, hits[0][0])
              for threshold, output in ((th1, cmp1), (th2, cmp2))]

    # model card
    values = {"vin": idle, "cf": parts.cf, "rf": parts.rf, "gm": preamp.gm, "ro": preamp.ro,
              "cin": preamp.cin, "cout": preamp.cout, "cpz": parts.cpz, "rpz": parts.rpz,
              "r1": parts.r1, "c1": parts.c1, "r2": parts.r2, "r3": parts.r3, "c2": parts.c2,
              "a0": opamp.a0, "gbw": opamp.gbw, "fp2": opamp.fp2, "tslow": taus[0], "tfast": taus[1],
              "tcmp": float(np.mean(delays)) / math.log(2)}
    card = model_card(values)
    (folder / CARD).write_text(card + "\n")
    osdi = compile_model(folder)

    # model at the chain's hit
    time, (shout,) = run_model(folder / "model_chain", osdi, card, hit_time, hit_current, vdd)
    _, model_depth, model_delay = single_peak(time, shout, hits)

    # model at the pulse bench's hits
    hit_time, hit_current = pwl_points(deck_text("pulse.sp", vdd), "ihits")
    time, (shout,) = run_model(folder / "model_pulse", osdi, card, hit_time, hit_current, vdd)
    peaks = {round(charge): (depth, delay)
             for charge, depth, delay in shaper_peaks(time, shout, current_pulses(hit_time, hit_current))}
    missing = {5, 10, 100} - set(peaks)
    if missing:
        raise MeasureError(f"no hit of {sorted(missing)} fC in the pulse deck")

    print(f"# parts: Cf {parts.cf * 1e12:.4f} pF, Rf {parts.rf * 1e-3:.2f} kohm, C_pz {parts.cpz * 1e12:.4f} pF, "
          f"R_pz {parts.rpz * 1e-3:.3f} kohm, R1 {parts.r1:.1f} ohm, C1 {parts.c1 * 1e12:.4f} pF, "
          f"R2 {parts.r2 * 1e-3:.3f} kohm, R3 {parts.r3:.1f} ohm, C2 {parts.c2 * 1e12:.4f} pF")
    print(f"# preamplifier: gm {preamp.gm * 1e3:.2f} mS, ro {preamp.ro * 1e-3:.2f} kohm, "
          f"Cin {preamp.cin * 1e12:.3f} pF, Cout {preamp.cout * 1e12:.3f} pF, fit {preamp.residual * 100:.3f}% rms")
    print(f"# op-amp: dc gain {opamp.a0:.1f}, gain-bandwidth {opamp.gbw * 1e-6:.1f} MHz, "
          f"second pole {opamp.fp2 * 1e-6:.1f} MHz, fit {opamp.residual * 100:.3f}% rms")
    print(f"# servo: {taus[0] * 1e6:.3f} us slow, {taus[1] * 1e6:.4f} us fast; "
          f"comparator delay {delays[0] * 1e9:.2f} and {delays[1] * 1e9:.2f} ns at {CHARGE:.0f} fC")
    print(f"# peak at {CHARGE:.0f} fC: model {model_depth * 1e3:.3f} mV at {model_delay * 1e9:.2f} ns, "
          f"transistors {transistor_depth * 1e3:.3f} mV at {transistor_delay * 1e9:.2f} ns")
    print(f"peak_error_pct = {peak_error_pct(model_depth, transistor_depth):.3f}")
    print(f"sens_mv_per_fc = {peaks[10][0] * 1e3 / 10:.4f}")
    print(f"tpeak_5fc_ns = {peaks[5][1] * 1e9:.3f}")
    print(f"tpeak_100fc_ns = {peaks[100][1] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
