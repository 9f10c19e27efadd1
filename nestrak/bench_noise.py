import os
import sys
from pathlib import Path

import numpy as np

from nestrak.bench_pulse import shaper_peaks
from nestrak.deck import current_pulses, pwl_points
from nestrak.noise import block_shares, enc_fc, integrated_rms, noise_totals
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError

LOW, HIGH = 1e3, 1e9


def band_rms(path):
    frequency, (density,) = read_wrdata(path, 1)
    return integrated_rms(frequency, density, LOW, HIGH)


def shares(path):
    return block_shares(noise_totals(path.read_text()))


def print_shares(title, found):
    for block, share in sorted(found.items(), key=lambda item: -item[1]):
        print(f"# {title} {block} {share:.1f} %")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    hits = current_pulses(*pwl_points((run / "run.sp").read_text(), "ihit"))
    if len(hits) != 1:
        raise MeasureError("the noise deck must hold exactly one hit")
    time, (shout,) = read_wrdata(run / "noise_pulse.dat", 1)
    ((charge, depth, _),) = shaper_peaks(time, shout, hits)
    gain = depth / charge
    operation = band_rms(run / "noise_operation.dat")
    calibration = max(band_rms(run / "noise_cal_th1.dat"), band_rms(run / "noise_cal_th2.dat"))
    print(f"# gain {gain * 1e3:.3f} mV/fC at {charge:.1f} fC, noise at SHOUT {operation * 1e3:.4f} mV rms")
    print(f"enc_fc = {enc_fc(operation, gain):.4f}")
    print(f"cal_noise_mv = {calibration * 1e3:.4f}")
    # noise power at SHOUT by block, summed from the integrated-noise plots (1 kHz to 1 GHz)
    in_operation = shares(run / "noise_operation_totals.txt")
    print_shares("noise share", in_operation)
    print(f"servo_share_pct = {in_operation['servo']:.3f}")
    worse = "th1" if band_rms(run / "noise_cal_th1.dat") >= band_rms(run / "noise_cal_th2.dat") else "th2"
    in_calibration = shares(run / f"noise_cal_{worse}_totals.txt")
    print_shares(f"calibration noise share (SHOUT - {worse.upper()})", in_calibration)
    print(f"cal_servo_share_pct = {in_calibration['servo']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"noise post: {error}", file=sys.stderr)
        sys.exit(1)
