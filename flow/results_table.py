import csv
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) or "printed"
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    if row.get("stretch"):
        text += ", stretch"
    return text


def run_folder(row, corner):
    """Folder name of a row's run at a corner, with its at conditions as signoff names them."""
    conditions = sorted(row.get("at", {}).items())
    return "_".join([corner] + [f"{key}_{value}" for key, value in conditions])


def from_logs(spec_folder, figure, folder_name):
    """A figure printed by a run whose row was voided, and whether that run stopped."""
    bench, name = figure.split(".", 1)
    folder = os.path.join(spec_folder, bench, folder_name)
    text = ""
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            text += open(path).read()
    if not text:
        return None, False
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    return (float(found[-1]) if found else None), "Timestep too small" in text


def core_netlist(spec_folder, figure):
    """How the bench of a figure took duivi_core, from the cells that signoff gave its runs."""
    bench = figure.split(".", 1)[0]
    for corner in CORNERS:
        path = os.path.join(spec_folder, bench, corner, "cells.spice")
        if os.path.isfile(path):
            text = open(path).read()
            if "duivi_core, extracted by Magic" in text:
                return "extracted core, schematic bias and sequencer"
            return None
    return None


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: results_table.py LIMITS.toml CONFIG.toml SPEC_FOLDER")
    spec_folder = sys.argv[3]
    rows = []
    for path in sys.argv[1:3]:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])

    values = {}
    netlists = {}
    with open(os.path.join(spec_folder, "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"].split(",")[0].split()[0]
            values.setdefault((entry["row"], where), []).append(float(entry["value"]))
            netlists[entry["row"]] = entry["netlist"]

    print("| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            judged = corner in row.get("corners", ["tt"] if row.get("samples") else CORNERS)
            if not found and judged:
                value, stopped = from_logs(spec_folder, row["figure"], run_folder(row, corner))
                if value is not None:
                    cells.append(f"{value:.4g}" + (" (run stopped later)" if stopped else " (row voided)"))
                else:
                    cells.append("run stopped" if stopped else "not run")
            elif not found:
                cells.append("")
            elif row.get("statistic") == "sigma":
                cells.append(f"{found[0]:.3g} (sigma of {row.get('samples')})")
            elif len(found) > 1:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
            else:
                cells.append(f"{found[0]:.4g}")
        unit = row.get("unit", "")
        ran = "schematic" if os.path.isdir(os.path.join(spec_folder, row["figure"].split(".")[0])) else "none"
        netlist = core_netlist(spec_folder, row["figure"]) or netlists.get(row["name"], ran)
        conditions = "".join(f", {key}={value}" for key, value in sorted(row.get("at", {}).items()))
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} {unit}{conditions} | " + " | ".join(cells)
              + f" | {netlist} |")


if __name__ == "__main__":
    main()
