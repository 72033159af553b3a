#!/usr/bin/env python3
"""Each device's share of the input-referred noise at 1 kHz, from the noise bench's deck."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns"
                   r"|rsource|rwell|body)$")
CONTROL = """.control
noise v(sense) vsrc dec 10 100 100k 1
setplot noise1
set filetype=ascii
write noise1.raw
.endc
.end
"""


def fail(message):
    sys.exit(f"noise_breakdown: {message}")


def read_ascii_raw(path):
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except ValueError:
        fail(f"{path} is not an ASCII rawfile")
    names = [line.split()[1] for line in lines[start:values]]
    points = []
    for line in lines[values + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            points.append([])
        points[-1].append(float(fields[-1]))
    if not points or any(len(point) != len(names) for point in points):
        fail(f"{path}: ragged table")
    return {name: [point[index] for point in points] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a noise run by signoff sim (holds run.sp)")
    parser.add_argument("--top", type=int, default=16)
    args = parser.parse_args()

    run = Path(args.run)
    deck = (run / "run.sp").read_text()
    if ".control" not in deck:
        fail("the deck has no control section")
    (run / "breakdown.sp").write_text(deck[:deck.index(".control")] + CONTROL)
    spiceinit = run.parent.parent.parent / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        fail(f"no {spiceinit}")
    shutil.copy(spiceinit, run / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not (run / "noise1.raw").is_file():
        fail(f"ngspice failed in {run}")

    data = read_ascii_raw(run / "noise1.raw")
    frequency = data["frequency"]
    index = min(range(len(frequency)), key=lambda k: abs(frequency[k] - 1000))
    if abs(frequency[index] - 1000) > 1:
        fail("no point at 1 kHz")
    gain = data["onoise_spectrum"][index] / data["inoise_spectrum"][index]
    shares = []
    for name, values in data.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            device = name[len("onoise_"):]
            if not PARTS.search(device):
                shares.append((values[index] / gain * 1e9, device))
    shares.sort(reverse=True)
    total = sum(value ** 2 for value, _ in shares) ** 0.5

    print(f"input-referred noise at 1 kHz: {data['inoise_spectrum'][index] * 1e9:.1f} nV/rtHz "
          f"(device sum {total:.1f})")
    print("| device | nV/rtHz | share of power |")
    print("|---|---|---|")
    for value, device in shares[:args.top]:
        print(f"| {device} | {value:.1f} | {100 * value ** 2 / total ** 2:.1f} % |")


if __name__ == "__main__":
    main()
