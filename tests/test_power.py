import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import power  # noqa: E402
from measure import MeasureError  # noqa: E402

SEQUENCER = {"seq_pd_na": 5.0, "seq_active_ua": 0.3, "seq_release_us": 2.5}


@pytest.mark.parametrize("wide, narrow", [(3.0, 3.5), (3.5, 3.0)])
def test_sums_known_answer(wide, narrow):
    device = {"device_pd_na": 10.0, "device_wide_ua": wide, "device_narrow_ua": narrow, "ready_us": 27.5}
    whole = {"whole_pd_na": 42.0, "vseq_down_mv": 3.0}
    down = power.power_down(whole, device)
    assert down["ipd_na"] == pytest.approx(42.0)
    assert down["analog_pd_na"] == pytest.approx(10.0)
    found = power.active(device, SEQUENCER, 1.2)
    assert found["power_wide_uw"] == pytest.approx((wide + 0.3) * 1.2)
    assert found["power_narrow_uw"] == pytest.approx((narrow + 0.3) * 1.2)
    assert found["power_uw"] == pytest.approx(3.8 * 1.2)


def test_figures_read():
    log = "noise\nseq_pd_na = 5.5\n  seq_active_ua = 0.31\nseq_release_us = 16.502\n"
    assert power.figures(log, ("seq_pd_na", "seq_active_ua", "seq_release_us")) == {
        "seq_pd_na": 5.5, "seq_active_ua": 0.31, "seq_release_us": 16.502}


@pytest.mark.parametrize("log", [
    "seq_pd_na = 5.5\nseq_active_ua = 0.31\n",
    "seq_pd_na = 5.5\nseq_active_ua = x1\nseq_release_us = 16.5\n",
    "seq_pd_na = 5.5\nseq_pd_na = 5.6\nseq_active_ua = 0.31\nseq_release_us = 16.5\n",
    "",
])
def test_figures_fail(log):
    with pytest.raises(MeasureError):
        power.figures(log, ("seq_pd_na", "seq_active_ua", "seq_release_us"))
