import csv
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


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: results_table.py LIMITS.toml CONFIG.toml values.csv")
    rows = []
    for path in sys.argv[1:3]:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])

    values = {}
    netlists = {}
    with open(sys.argv[3]) as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"].split(",")[0].split(" sample ")[0]
            values.setdefault((entry["row"], where), []).append(float(entry["value"]))
            netlists[entry["row"]] = entry["netlist"]

    print("| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            judged = corner in row.get("corners", ["tt"] if row.get("samples") else CORNERS)
            if not found:
                cells.append("not run" if judged else "")
            elif row.get("statistic") == "sigma":
                cells.append(f"{found[0]:.3g} (sigma of {row.get('samples')})")
            elif len(found) > 1:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
            else:
                cells.append(f"{found[0]:.4g}")
        unit = row.get("unit", "")
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} {unit} | " + " | ".join(cells)
              + f" | {netlists.get(row['name'], 'none')} |")


if __name__ == "__main__":
    main()
