"""Writes the synthetic inputs in tests/cases."""
import numpy as np


def calibration_events():
    """One calibration as ngspice's eprvcd writes it: codes 34 and 24 loaded as PARK falls, FAST 41 clocks later."""
    clock = 25000
    release = 40321
    park = 138 * clock + 310
    changes = {
        "drst": [(0, 0), (release, 1)],
        "dcal": [(0, 1), (park + 42 * clock, 0)],
        "dpark": [(0, 1), (park, 0)],
        "dfast": [(0, 1), (park + 41 * clock, 0)],
        "ddone": [(0, 0), (park + 43 * clock, 1)],
        "derr": [(0, 0)],
    }
    # both codes read 32 from the reset until the search loads them
    for k, code in ((1, 34), (2, 24)):
        for bit in range(5, -1, -1):
            history = [(0, 0)]
            if bit == 5:
                history.append((1000, 1))
            if (code >> bit) & 1 != (bit == 5):
                history.append((park, (code >> bit) & 1))
            changes[f"d{k}_{bit}"] = history
    symbols = {name: chr(33 + index) for index, name in enumerate(changes)}
    lines = ["$date written by tests/make_cases.py $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {symbols[name]} {name} $end" for name in changes]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{history[0][1]}{symbols[name]}" for name, history in changes.items()]
    lines.append("$end")
    times = sorted({when for history in changes.values() for when, _ in history[1:]})
    for when in times:
        lines.append(f"#{when}")
        lines += [f"{value}{symbols[name]}" for name, history in changes.items()
                  for at, value in history[1:] if at == when]
    return "\n".join(lines) + "\n"


def main():
    t = np.linspace(0, 200e-9, 2001)
    x = t / 10e-9
    v = 0.8 - 0.05 * (x / 2) ** 2 * np.exp(2 - x)
    np.savetxt("tests/cases/crrc2_pulse.txt", np.column_stack([t, v]), fmt="%.9e",
               header="CR-RC2 pulse, tau 10 ns, 50 mV below 0.8 V at 20 ns; written by tests/make_cases.py")
    f = np.logspace(3, 9, 601)
    np.savetxt("tests/cases/white_noise.txt", np.column_stack([f, np.full_like(f, 2e-9)]), fmt="%.9e",
               header="white density 2 nV/rtHz from 1 kHz to 1 GHz; written by tests/make_cases.py")
    with open("tests/cases/garbled.txt", "w") as out:
        out.write("0.0 0.8 0.0 0.8\n1e-9 0.79 1e-9\nabc def\n")
    with open("tests/cases/calibration_events.vcd", "w") as out:
        out.write(calibration_events())


if __name__ == "__main__":
    main()
