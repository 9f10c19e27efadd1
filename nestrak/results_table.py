import argparse
import csv
import sys
import tomllib
from pathlib import Path

from nestrak.spicerun import ROOT
from nestrak.waveform import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CONFIGS = ("signoff/nestrak.limits.toml", "signoff/nestrak.toml")
MODEL_ROWS = {"model_sensitivity", "model_peaking_5fc", "model_peaking_100fc"}
LOGIC_BENCHES = {"logic", "flow"}


def rows_of(root):
    """Every [[spec]] row of the channel's configuration, in the files' order."""
    rows = []
    for name in CONFIGS:
        rows += tomllib.loads((root / name).read_text()).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def netlist_of(row):
    bench = row["figure"].split(".")[0]
    if bench in LOGIC_BENCHES:
        return "controller" if bench == "flow" or row["name"] != "logic_model_bench" else "controller and model"
    if row["name"] in MODEL_ROWS:
        return "model"
    if row["name"] == "model_agreement":
        return "model against transistors"
    return "transistors"


def read_values(path):
    """(row, corner) to the values printed for it, samples together."""
    values = {}
    try:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split(" sample ")[0]
                values.setdefault((entry["row"], corner), []).append(float(entry["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not values:
        raise MeasureError(f"{path} holds no values")
    return values


def cell(found):
    if not found:
        return "not run"
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g} ({len(found)})"


def table(rows, values, run):
    lines = [f".. list-table:: Rows of ``signoff/nestrak.toml`` in {run}", "   :header-rows: 1",
             "   :widths: 30 14 " + " ".join(["11"] * len(CORNERS)) + " 12", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Netlist"]
    for row in rows:
        found = [values.get((row["name"], corner), []) for corner in CORNERS]
        if not any(found):
            raise MeasureError(f"no value of row {row['name']} at any corner")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {name}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell(entry)}" for entry in found]
        lines.append(f"     - {netlist_of(row)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the datasheet's table of every row at every corner")
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run of signoff/nestrak.toml")
    parser.add_argument("run", help="the run that made it, as the datasheet names it")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    text = table(rows_of(ROOT), read_values(arguments.values), arguments.run)
    header = (f"Written by ``python3 -m nestrak.results_table`` from the ``spec/values.csv`` of {arguments.run}. "
              "Rows with samples give the least and greatest of the samples and their count. Transistors means the "
              "extracted preamplifier core with every other block a schematic netlist.\n\n")
    arguments.out.write_text(header + text)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)
