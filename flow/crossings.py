#!/usr/bin/env python3
"""Rerun benches at the crossings of the specification's ranges that no CI corner holds."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = "/ihp-sg13g2/libs.tech/ngspice/models"

# name: MOS, resistors and capacitors, VDD, temperature
CROSSINGS = {
    "ss_0C_1v08": ("ss", "wcs", 1.08, 0),
    "ff_70C_1v08": ("ff", "bcs", 1.08, 70),
    "ss_bcs_1v08_0C": ("ss", "bcs", 1.08, 0),
    "ss_bcs_1v08_70C": ("ss", "bcs", 1.08, 70),
    "ss_bcs_1v32_0C": ("ss", "bcs", 1.32, 0),
    "ss_bcs_1v32_70C": ("ss", "bcs", 1.32, 70),
    "ff_wcs_1v08_0C": ("ff", "wcs", 1.08, 0),
    "ff_wcs_1v08_70C": ("ff", "wcs", 1.08, 70),
    "ff_wcs_1v32_0C": ("ff", "wcs", 1.32, 0),
    "ff_wcs_1v32_70C": ("ff", "wcs", 1.32, 70),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def fail(message):
    sys.exit(f"crossings: {message}")


def header(mos, passives, vdd, temp):
    root = os.environ.get("PDK_ROOT", "/opt/pdk") + MODELS
    return "\n".join([
        f"* crossing: mos_{mos}, res_{passives}, cap_{passives}, {vdd} V, {temp} C",
        f".lib {root}/cornerMOSlv.lib mos_{mos}",
        f".lib {root}/cornerMOShv.lib mos_{mos}",
        f".lib {root}/cornerRES.lib res_{passives}",
        f".lib {root}/cornerCAP.lib cap_{passives}",
        f".lib {root}/cornerHBT.lib hbt_{passives}",
        f".lib {root}/cornerDIO.lib dio_{mos}",
        f".include {root}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def run_one(template, post, work, name, crossing):
    mos, passives, vdd, temp = crossing
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for item in template.parent.iterdir():
        if item.name not in ("run.sp", "run.log") and not item.name.endswith(".txt"):
            target = folder / item.name
            if item.is_symlink():
                target.symlink_to(os.readlink(item))
            elif item.is_file():
                shutil.copy(item, target)
    deck = template.read_text()
    body = deck[deck.index(".param vdd="):].split("\n", 1)[1]
    body = re.sub(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", body)
    body = re.sub(r"(?m)^\.temp \S+$", f".temp {temp}", body)
    (folder / "run.sp").write_text(header(mos, passives, vdd, temp) + body)
    shutil.copy(template.parent.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?i)timestep too small|error", log):
        return name, {}, "ngspice failed, see " + str(folder / "run.log")
    figures = dict(FIGURE.findall(log))
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
        done = subprocess.run(post.split(), capture_output=True, text=True, env=env)
        if done.returncode != 0:
            return name, figures, "post failed: " + done.stderr.strip()[-200:]
        figures.update(FIGURE.findall(done.stdout))
    return name, figures, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a tt run by signoff sim (holds run.sp)")
    parser.add_argument("--post", default="", help="the bench's post command")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--figures", default="", help="comma-separated figures to tabulate")
    args = parser.parse_args()

    template = Path(args.run).resolve() / "run.sp"
    if not template.is_file():
        fail(f"no {template}")
    work = Path(args.out).resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run_one(template, args.post, work, *item), CROSSINGS.items()))

    wanted = [name for name in args.figures.split(",") if name]
    print("| crossing | " + " | ".join(wanted) + " | note |")
    print("|---" * (len(wanted) + 2) + "|")
    status = 0
    for name, figures, note in results:
        cells = [figures.get(figure, "none") for figure in wanted]
        if note:
            status = 1
        print(f"| {name} | " + " | ".join(cells) + f" | {note} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
