import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import events  # noqa: E402
import measure  # noqa: E402


def square(time, edges_at, high=1.2):
    """Level that toggles at each time in edges_at, with 2 ns edges, starting low."""
    value = []
    for t in time:
        level = 0.0
        for start in edges_at:
            if t >= start + 2e-9:
                level = high - level
            elif t > start:
                fraction = (t - start) / 2e-9
                level = level + (high - 2 * level) * fraction
                break
        value.append(level)
    return value


TIME = [k * 1e-9 for k in range(0, 80001, 1)]


def test_edges_direction_and_time():
    value = square(TIME, [10e-6, 20e-6])
    found = events.edges(TIME, value, 0.6)
    assert [rising for _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(10e-6 + 1e-9, abs=1e-10)
    assert found[1][0] == pytest.approx(20e-6 + 1e-9, abs=1e-10)


def test_events_wake_range_and_joint_edges():
    enable = square(TIME, [10e-6, 50e-6, 60e-6])
    select = square(TIME, [30e-6, 60e-6])
    found = events.events(TIME, enable, select, 0.6)
    kinds = [kind for kind, _, _ in found]
    assert kinds == ["en", "range", "en"]
    assert found[0][1] == pytest.approx(10e-6, abs=5e-9)
    assert found[0][2] == pytest.approx(30e-6, abs=5e-9)
    assert found[1][2] == pytest.approx(50e-6, abs=5e-9)
    assert found[2][2] == pytest.approx(TIME[-1])


def test_range_edge_in_power_down_is_no_event():
    enable = square(TIME, [40e-6])
    select = square(TIME, [20e-6])
    found = events.events(TIME, enable, select, 0.6)
    assert [kind for kind, _, _ in found] == ["en"]


def test_supply_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        events.supply()
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert events.supply() == 1.08
