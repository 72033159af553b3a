import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# BEST-FIT LINE

def test_best_fit_known_line():
    x = [0.1 + 0.05 * k for k in range(20)]
    y = [2e-6 * v + 1e-8 for v in x]
    slope, intercept = measure.best_fit(x, y)
    assert slope == pytest.approx(2e-6, rel=1e-9)
    assert intercept == pytest.approx(1e-8, rel=1e-6)


def test_nonlinearity_known_deviation():
    # symmetric error pattern leaves the fit unchanged, so the answer is 100 d / 3
    d = 0.01
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0 + d, 1.0 - d, 2.0 - d, 3.0 + d]
    assert measure.nonlinearity_pct(x, y) == pytest.approx(100 * d / 3, rel=1e-9)


def test_nonlinearity_rejects_falling_line():
    with pytest.raises(MeasureError):
        measure.nonlinearity_pct([0.0, 1.0, 2.0], [2.0, 1.0, 0.0])


def test_offset_sign_from_zero_crossing():
    x = [0.1 * k for k in range(1, 11)]
    positive = [1e-6 * (v - 0.002) for v in x]
    negative = [1e-6 * (v + 0.003) for v in x]
    assert measure.zero_crossing(*measure.best_fit(x, positive)) == pytest.approx(0.002, rel=1e-6)
    assert measure.zero_crossing(*measure.best_fit(x, negative)) == pytest.approx(-0.003, rel=1e-6)


def test_best_fit_needs_points():
    with pytest.raises(MeasureError):
        measure.best_fit([1.0, 2.0], [1.0, 2.0])


# SETTLING

RINGING_TIME = [0.0, 1e-6, 2e-6, 2.5e-6, 3e-6, 10e-6]
RINGING_RISE = [0.0, 1.0, 1.0, 1.02, 1.0, 1.0]


def test_last_exit_of_ringing_step():
    # enters the band at 1 us, leaves it again, and is back for good at 2.875 us
    settle = measure.last_exit(RINGING_TIME, RINGING_RISE, 0.0, 10e-6)
    assert settle == pytest.approx(2.875e-6, rel=1e-9)


def test_last_exit_of_falling_step():
    falling = [2.0 - v for v in RINGING_RISE]
    falling[-1] = falling[-2] = 1.0
    falling[3] = 0.98
    settle = measure.last_exit(RINGING_TIME, falling, 0.0, 10e-6)
    assert settle == pytest.approx(2.875e-6, rel=1e-9)


def test_last_exit_counts_from_the_event():
    settle = measure.last_exit(RINGING_TIME, RINGING_RISE, 0.5e-6, 10e-6)
    assert settle == pytest.approx(2.375e-6, rel=1e-9)


# 1 % below its final value with a 7 us tail: inside 0.5 % after 7 ln 2 us
CREEP_TIME = [k * 10e-9 for k in range(1501)]
CREEP = [1.0 - 0.01 * math.exp(-t / 7e-6) for t in CREEP_TIME]


def test_last_exit_of_slow_tail_against_final():
    settle = measure.last_exit(CREEP_TIME, CREEP, 0.0, 15e-6, final=1.0)
    assert settle == pytest.approx(7e-6 * math.log(2), abs=20e-9)


def test_last_exit_of_slow_tail_reads_early_against_window_end():
    # still 0.12 % low at 15 us, so the band around that sample is left at 3.4 us
    settle = measure.last_exit(CREEP_TIME, CREEP, 0.0, 15e-6)
    assert settle < 3.5e-6
    assert settle == pytest.approx(7e-6 * math.log(0.01 / (0.005 * (1 - 0.01 * math.exp(-15 / 7)) + 0.01 * math.exp(-15 / 7))),
                                   abs=20e-9)


def test_last_exit_of_falling_tail_against_final():
    falling = [2.0 - v for v in CREEP]
    assert measure.last_exit(CREEP_TIME, falling, 0.0, 15e-6, final=1.0) == pytest.approx(7e-6 * math.log(2), abs=20e-9)


def test_last_exit_unsettled_at_window_end():
    with pytest.raises(measure.Unsettled):
        measure.last_exit(CREEP_TIME, CREEP, 0.0, 15e-6, final=1.01)


def test_last_exit_rejects_window_outside_waveform():
    with pytest.raises(MeasureError):
        measure.last_exit(RINGING_TIME, RINGING_RISE, 0.0, 20e-6)


def test_first_rise():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.0, 1.2, 1.2]
    assert measure.first_rise(time, value, 0.6) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.first_rise(time, value, 2.0)


# LOOP GAIN

def probe_readings(loop, driver, load):
    """Readings of Tian's probe on a loop E = -loop * vy behind driver impedance."""
    # voltage run: vy = vx + 1, i = (E - vx) / driver, vy = i * load
    vy = 1 / (1 + loop + driver / load)
    vx = vy - 1
    # current run: vy = vx, vy / load = i + 1, i = -(1 + loop) vy / driver
    vy2 = 1 / (1 / load + (1 + loop) / driver)
    current = -(1 + loop) * vy2 / driver
    return vx, vy, current


def test_tian_returns_loaded_loop_gain():
    for loop, driver, load in [(100.0, 1e3, 1e6), (5.0, 2e5, 1e5), (0.3 - 2j, 1e4, 3e4 - 1e4j)]:
        vx, vy, current = probe_readings(loop, driver, load)
        gain = measure.tian_loop_gain([vx], [vy], [current])[0]
        assert gain == pytest.approx(loop * load / (load + driver), rel=1e-9)


def two_pole(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def test_phase_margin_two_poles():
    frequency = [10 ** (k / 50) for k in range(0, 401)]
    gain = [two_pole(f, 1000.0, 100.0, 1e5) for f in frequency]
    # unity crossing by bisection on the closed form
    low, high = 1e3, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, 1000.0, 100.0, 1e5)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 100.0) + math.atan(low / 1e5))
    margin, crossing = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(low, rel=0.01)
    assert 45 < margin < 60


def test_phase_margin_rejects_positive_feedback():
    frequency = [10 ** (k / 20) for k in range(0, 161)]
    gain = [-two_pole(f, 1000.0, 100.0, 1e5) for f in frequency]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, gain)


def test_phase_margin_picks_worst_crossing_in_both_orders():
    frequency = [0.5, 1.0, 2.0, 3.0, 4.0]
    polar = lambda magnitude, degrees: cmath.rect(magnitude, math.radians(degrees))
    early_worse = [20, polar(10, -150), polar(0.5, -150), polar(2, -90), polar(0.5, -90)]
    late_worse = [20, polar(10, -90), polar(0.5, -90), polar(2, -150), polar(0.5, -150)]
    margin, crossing = measure.phase_margin(frequency, early_worse)
    assert margin == pytest.approx(30.0) and 1.0 < crossing < 2.0
    margin, crossing = measure.phase_margin(frequency, late_worse)
    assert margin == pytest.approx(30.0) and 3.0 < crossing < 4.0


def test_phase_margin_needs_crossing():
    with pytest.raises(MeasureError):
        measure.phase_margin([1.0, 2.0], [10.0, 5.0])


def test_bandwidth_single_pole():
    frequency = [10 ** (k / 40) for k in range(0, 321)]
    gain = [2e-6 / (1 + 1j * f / 3e5) for f in frequency]
    assert measure.bandwidth_3db(frequency, gain) == pytest.approx(3e5, rel=0.01)


def test_worst_in_both_orders():
    assert measure.worst([30.0, 60.0], min) == 30.0
    assert measure.worst([60.0, 30.0], min) == 30.0
    assert measure.worst([4.0, 9.0], max) == 9.0
    assert measure.worst([9.0, 4.0], max) == 9.0


# TABLES

def test_read_table_real_and_complex():
    table = measure.read_table(os.path.join(CASES, "wrdata_ac.txt"))
    assert table["frequency"][0] == 1e3
    assert table["v(b)"][1] == complex(0.999605372, -0.0198613356)
    assert isinstance(table["i(v1)"][0], complex)


def test_read_table_missing_file():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_table.txt"))


def test_read_table_garbled():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_garbled.txt"))


def test_read_table_short_row():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_short_row.txt"))


def test_missing_column():
    table = measure.read_table(os.path.join(CASES, "wrdata_ac.txt"))
    with pytest.raises(MeasureError):
        measure.column(table, "v(c)")


def test_emit_rejects_nan(capsys):
    with pytest.raises(MeasureError):
        measure.emit("gm_wide_us", float("nan"))
    measure.emit("gm_wide_us", 1.0)
    assert capsys.readouterr().out == "gm_wide_us = 1\n"
