import os
import shutil
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STOPPED = "Timestep too small"


class Stopped(measure.MeasureError):
    pass


def folder():
    """The run folder of a command bench, with signoff's .spiceinit beside the decks."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    spiceinit = os.path.join(path, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise measure.MeasureError(f"no {spiceinit}")
    shutil.copy(spiceinit, os.path.join(path, ".spiceinit"))
    return path


def inline(path):
    """A project file with its project includes written in, and $ROOT resolved."""
    lines = []
    for line in open(path).read().splitlines():
        if line.lower().startswith(".include $root/"):
            lines.append(inline(os.path.join(ROOT, line.split("/", 1)[1].strip())))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def run(template, name, path):
    """Run one bench deck with signoff's header and netlist, and return its log."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            raise measure.MeasureError(f"{key} is not set")
    body = inline(os.path.join(ROOT, template)) + "\n"
    title, rest = body.split("\n", 1)
    deck = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{rest}")
    with open(os.path.join(path, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(path, f"{name}.log"), "w") as handle:
        handle.write(log)
    if STOPPED in log:
        raise Stopped(f"ngspice stopped on {name}.sp with \"{STOPPED}\", see {name}.log")
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise measure.MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise measure.MeasureError(f"ngspice reported \"{errors[0].strip()}\" on {name}.sp, see {name}.log")
    return log
