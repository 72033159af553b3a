import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VVP = os.path.join(ROOT, "build", "seq", "duivi_seq_cosim.vvp")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
US = 1e-6

# Times from the RTL: release at the second CLK edge after EN, READY after
# 11 more edges, RNG at the second edge after RANGE.
EXPECTED = {
    "ena_rise": 3.0 * US,
    "ena_b_fall": 3.0 * US,
    "pre_rise": 3.0 * US,
    "pre_fall": 4.5 * US,
    "ready_rise": 15.5 * US,
    "ready_fall": 20.0 * US,
    "rng_rise": 21.5 * US,
    "rng_b_fall": 21.5 * US,
    "ready_rise_again": 32.5 * US,
}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if not os.path.isfile(VVP):
        pytest.fail(f"{VVP} is not built (make seq-cosim)")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("seq_cosim")
    view = (open(os.path.join(ROOT, "cosim", "duivi_seq_cosim.sp")).read()
            .replace("$ROOT", ROOT))
    (folder / "view.sp").write_text(view)
    deck = (open(os.path.join(ROOT, "tests", "cases", "seq_cosim.sp")).read()
            .replace("@PDK_ROOT@", PDK_ROOT).replace("@ROOT@", ROOT)
            .replace("@SEQ@", str(folder / "view.sp")))
    (folder / "run.sp").write_text(deck)
    models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {os.path.join(models, name)}\n" for name in OSDI))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "Unable to open" not in log, "d_cosim did not load the logic"
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match and (match.group(1) in EXPECTED or match.group(1) == "rng_before"):
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_edge_time(measured, name):
    assert name in measured, f"{name} was not measured"
    assert measured[name] == pytest.approx(EXPECTED[name], abs=0.02 * US)


def test_rng_low_until_range(measured):
    assert measured["rng_before"] < 0.05
