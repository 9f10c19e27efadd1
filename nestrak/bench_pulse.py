import os
import sys
from pathlib import Path

import numpy as np

from nestrak.deck import current_pulses, pwl_points
from nestrak.spicedata import read_wrdata, run_log
from nestrak.waveform import MeasureError, linearity_pct, negative_peak, rc_product, tracking_error_pct

WINDOW = 300e-9

# typical-corner values of the low-pass's r.c sample and of the 5 fC hit to peak, from the pulse bench at tt
TYPICAL_RC = 50.04e-9
TYPICAL_TPEAK_5FC = 19.79e-9


def shaper_peaks(time, shout, hits):
    """Depth below the pre-hit baseline and hit-to-peak time of each hit."""
    found = []
    for start, charge in hits:
        before = (time >= start - 50e-9) & (time < start)
        if np.count_nonzero(before) < 2:
            raise MeasureError(f"no baseline before the hit at {start}")
        baseline = float(np.mean(shout[before]))
        depth, when = negative_peak(time, shout, baseline, start, start + WINDOW)
        found.append((charge * 1e15, depth, when - start))
    return found


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run_log(run)
    hits = current_pulses(*pwl_points((run / "run.sp").read_text(), "ihits"))
    time, (shout, _) = read_wrdata(run / "pulse.dat", 2)
    peaks = shaper_peaks(time, shout, hits)
    for charge, depth, delay in peaks:
        print(f"# {charge:.1f} fC: peak {depth * 1e3:.2f} mV at {delay * 1e9:.2f} ns")
    by_charge = {round(charge): (depth, delay) for charge, depth, delay in peaks}
    missing = {5, 10, 100} - set(by_charge)
    if missing:
        raise MeasureError(f"no hit of {sorted(missing)} fC in the deck")
    print(f"sens_mv_per_fc = {by_charge[10][0] * 1e3 / 10:.4f}")
    print(f"tpeak_5fc_ns = {by_charge[5][1] * 1e9:.3f}")
    print(f"tpeak_100fc_ns = {by_charge[100][1] * 1e9:.3f}")
    charges = [charge for charge, _, _ in peaks]
    print(f"linearity_pct = {linearity_pct(charges, [depth for _, depth, _ in peaks]):.3f}")

    frequency, (real, imaginary) = read_wrdata(run / "pulse_rc.dat", 2)
    factor = rc_product(frequency, real + 1j * imaginary) / TYPICAL_RC
    print(f"# r.c sample {factor * TYPICAL_RC * 1e9:.3f} ns")
    print(f"rc_factor = {factor:.4f}")
    print(f"tpeak_rc_error_pct = {tracking_error_pct(by_charge[5][1], factor, TYPICAL_TPEAK_5FC):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"pulse post: {error}", file=sys.stderr)
        sys.exit(1)
