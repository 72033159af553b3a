import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ORDERS = ("worst_first", "worst_last")
US = 1e-6
NS = 1e-9


# TABLES AND RUNS

def write_table(folder, name, columns):
    """wrdata layout: scale first, a complex vector as two columns of one name."""
    header = []
    fields = []
    for vector, values in columns:
        if any(isinstance(value, complex) for value in values):
            header += [vector, vector]
            fields.append([complex(value).real for value in values])
            fields.append([complex(value).imag for value in values])
        else:
            header.append(vector)
            fields.append(values)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*fields):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(script, folder, vdd):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), PYTHONDONTWRITEBYTECODE="1")
    env.pop("DUIVI_PLOT", None)
    return subprocess.run([sys.executable, f"benches/post/{script}.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def check(found, expected):
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == value, name


def grid(stop, step):
    return [index * step for index in range(round(stop / step) + 1)]


def logic(time, edges, high):
    """Level that toggles at each edge, with a 20 ns ramp centered on the edge."""
    half = 10 * NS
    values = []
    for t in time:
        level = 0.0
        for edge in edges:
            if t >= edge + half:
                level = high - level
            elif t > edge - half:
                level += (high - 2 * level) * (t - edge + half) / (2 * half)
                break
            else:
                break
        values.append(level)
    return values


def piecewise(time, knots):
    values = []
    index = 0
    for t in time:
        while index + 2 < len(knots) and t >= knots[index + 1][0]:
            index += 1
        (t0, v0), (t1, v1) = knots[index], knots[index + 1]
        share = min(max((t - t0) / (t1 - t0), 0.0), 1.0)
        values.append(v0 + share * (v1 - v0))
    return values


def exponential_settle(tau, step, final):
    """Time for a first-order step to stay within 0.5 % of its final value."""
    return tau * math.log(abs(step) / (0.005 * abs(final)))


def on_grid(value, step=10 * NS):
    return round(value / step) * step


# DC

DC_VDD = 1.2
DC_SWEEPS = {  # gm (A/V), offset (V), bow (A/V^2)
    "wide": (1.1e-6, 3e-3, -0.02e-6),
    "narrow": (2.64e-6, -2e-3, 0.05e-6),
}


def dc_sweep(range_name):
    stop = DC_VDD - 0.1 if range_name == "wide" else 0.55
    return [0.1 + 0.01 * index for index in range(round((stop - 0.1) / 0.01) + 1)]


def make_dc(folder):
    expected = {}
    for range_name, (gm, offset, bow) in DC_SWEEPS.items():
        vin = dc_sweep(range_name)
        center = (vin[0] + vin[-1]) / 2
        iout = [gm * (v - offset) + bow * (v - center) ** 2 for v in vin]
        write_table(folder, f"dc_{range_name}.txt", [("v-sweep", vin), ("i(vmeas)", iout)])

        # a bow symmetric on the sweep leaves the slope alone and lifts the line by its mean
        lift = bow * sum((v - center) ** 2 for v in vin) / len(vin)
        worst = max(abs(bow * (v - center) ** 2 - lift) for v in vin)
        full_scale = gm * (vin[-1] - offset) + lift
        expected[f"gm_{range_name}_us"] = pytest.approx(gm / US, rel=1e-5)
        expected[f"inl_{range_name}_pct"] = pytest.approx(100 * worst / full_scale, rel=1e-4)
        expected[f"offset_{range_name}_mv"] = pytest.approx((offset - lift / gm) * 1e3, rel=1e-4)
    expected["gm_ratio"] = pytest.approx(DC_SWEEPS["narrow"][0] / DC_SWEEPS["wide"][0], rel=1e-5)
    return expected


def test_dc(tmp_path):
    expected = make_dc(tmp_path)
    check(figures(run_post("dc", tmp_path, DC_VDD)), expected)


# AC

AC_CORNERS = {"wide": (-1.1e-6, 350e3), "narrow": (2.64e-6, 140e3)}


def make_ac(folder):
    frequency = [1e3 * 10 ** (index / 20) for index in range(101)]
    expected = {}
    for range_name, (gain, corner) in AC_CORNERS.items():
        iout = [gain / (1 + 1j * f / corner) for f in frequency]
        write_table(folder, f"ac_{range_name}.txt", [("frequency", frequency), ("i(vmeas)", iout)])
        expected[f"bw_{range_name}_khz"] = pytest.approx(corner / 1e3, rel=3e-3)
    return expected


def test_ac(tmp_path):
    expected = make_ac(tmp_path)
    check(figures(run_post("ac", tmp_path, 1.2)), expected)


# LOOP

LOOP_LEVELS = ("low", "mid", "full")
LOOP_POLES = {  # loop name: dc gain, first pole, second pole per level
    ("main", "wide"): (1000.0, 1e3, (0.6e6, 1.2e6, 2.4e6)),
    ("main", "narrow"): (1000.0, 1e3, (2.0e6, 1.0e6, 0.5e6)),
    ("aux", "wide"): (300.0, 20e3, (20e6, 12e6, 5e6)),
    ("aux", "narrow"): (300.0, 20e3, (4e6, 9e6, 15e6)),
}


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain * gain))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return margin, crossing


def probe_runs(loaded, driver=1e3, load=1e6):
    """Tian probe readings (v driven, v loaded, i(probe)) for a loaded loop gain."""
    loop = loaded * (load + driver) / load
    loaded_voltage = 1 / (1 + loop + driver / load)
    driven_voltage = loaded_voltage - 1
    current_run_voltage = 1 / (1 / load + (1 + loop) / driver)
    driven_to_loaded = -(1 + loop) * current_run_voltage / driver
    # the probe's own current runs from the loaded side to the driven side
    return driven_voltage, loaded_voltage, -driven_to_loaded


def make_loop(folder):
    frequency = [100 * 10 ** (index / 20) for index in range(121)]
    expected = {}
    for range_name in ("wide", "narrow"):
        worst = {}
        for number, level in enumerate(LOOP_LEVELS):
            readings = {}
            for loop_name in ("main", "aux"):
                gain, pole1, poles2 = LOOP_POLES[(loop_name, range_name)]
                runs = [probe_runs(two_pole(f, gain, pole1, poles2[number])) for f in frequency]
                readings[loop_name] = list(zip(*runs))
                margin, crossing = two_pole_margin(gain, pole1, poles2[number])
                prefix = "" if loop_name == "main" else "_aux"
                expected[f"pm{prefix}_{range_name}_{level}_deg"] = pytest.approx(margin, abs=0.2)
                expected[f"fc{prefix}_{range_name}_{level}_khz"] = pytest.approx(crossing / 1e3, rel=3e-3)
                worst[loop_name] = min(worst.get(loop_name, 360.0), margin)
            main, aux = readings["main"], readings["aux"]
            write_table(folder, f"loop_{range_name}_{level}_v.txt", [
                ("frequency", frequency), ("v(gx)", main[0]), ("v(g)", main[1]),
                ("v(fbx_aux)", aux[0]), ("v(fb_aux)", aux[1])])
            write_table(folder, f"loop_{range_name}_{level}_i.txt", [
                ("frequency", frequency), ("i(vprobe)", main[2]), ("i(vprobe_aux)", aux[2])])
        expected[f"pm_{range_name}_deg"] = pytest.approx(worst["main"], abs=0.2)
        expected[f"pm_aux_{range_name}_deg"] = pytest.approx(worst["aux"], abs=0.2)
    return expected


def test_loop(tmp_path):
    expected = make_loop(tmp_path)
    check(figures(run_post("loop", tmp_path, 1.2)), expected)


def test_loop_margins_differ_by_level():
    # the worst level is first, last or in the middle, so a wrong pick moves pm by degrees
    for gain, pole1, poles2 in LOOP_POLES.values():
        margins = sorted(two_pole_margin(gain, pole1, pole2)[0] for pole2 in poles2)
        assert margins[1] - margins[0] > 3


# SETTLE

SETTLE_VDD = 1.2
SETTLE_VIN = 0.1
SETTLE_RING = [(0.0, 20.0), (0.3, 9.0), (0.6, 10.0), (1.0, 10.0), (1.4, 10.3), (2.0, 10.0)]
SETTLE_RING_EXIT = 1.9 * US  # last exit through 10.05 uA on the 1.4 to 2.0 us segment
SETTLE_CASES = {  # EN time constants, second RANGE time constant, READY margins, READY falls
    "worst_first": ((0.6 * US, 0.3 * US), 0.2 * US, (0.2, 0.8, 0.9, 1.0), (60 * NS, 30 * NS)),
    "worst_last": ((0.3 * US, 0.6 * US), 0.6 * US, (1.0, 0.9, 0.8, 0.2), (30 * NS, 60 * NS)),
}
SETTLE_STARTS = [2 * US, 14 * US, 26 * US, 40 * US]
SETTLE_STOPS = [12 * US, 26 * US, 40 * US, 60 * US]
SETTLE_CREEP = (0.02, 4 * US)  # slow tail of the first wake: share of the final value, time constant
# settle_long.txt: one wake at 2 us after a long power-down, time constant and READY margin (us);
# the slowest wake of both tables and the least margin in worst_last, neither in worst_first
SETTLE_LONG = {"worst_first": (0.5 * US, 0.6), "worst_last": (0.9 * US, 0.1)}


def settle_current(t, taus, range_tau, creep=False):
    # EN rises at 2 and 14 us and falls at 12 us
    # RANGE follows EN by 50 ns at 14 us, then toggles at 26 and 40 us
    if t < 2 * US:
        return 0.0
    if t < 12 * US:
        if creep:
            share, tau = SETTLE_CREEP
            return 10 * US * (1 - share * math.exp(-(t - 2 * US) / tau))
        return 10 * US * (1 - math.exp(-(t - 2 * US) / taus[0]))
    if t < 14 * US:
        return 0.0
    if t < 26 * US:
        return 20 * US * (1 - math.exp(-(t - 14 * US) / taus[1]))
    if t < 40 * US:
        return piecewise([(t - 26 * US) / US], SETTLE_RING)[0] * US
    return 20 * US - 10 * US * math.exp(-(t - 40 * US) / range_tau)


def make_settle(folder, order="worst_first", creep=False, narrow_final=20 * US):
    taus, range_tau, margins, falls = SETTLE_CASES[order]
    time = grid(60 * US, 10 * NS)
    starts = SETTLE_STARTS
    ends = [max(t for t in time if t <= stop - 20 * NS) for stop in SETTLE_STOPS]  # last samples 20 ns before
    settles = [exponential_settle(taus[0], 10, 10), exponential_settle(taus[1], 20, 20),
               SETTLE_RING_EXIT, exponential_settle(range_tau, 10, 20)]
    if creep:
        share, tau = SETTLE_CREEP
        settles[0] = tau * math.log(share / 0.005)
    delays = [on_grid(settle + margin * US) for settle, margin in zip(settles, margins)]
    ready_edges = [starts[0] + delays[0], 12.05 * US, starts[1] + delays[1],
                   starts[2] + falls[0], starts[2] + delays[2], starts[3] + falls[1], starts[3] + delays[3]]
    write_table(folder, "settle.txt", [
        ("time", time),
        ("i(vmeas)", [settle_current(t, taus, range_tau, creep) for t in time]),
        ("v(ready)", logic(time, ready_edges, SETTLE_VDD)),
        ("v(en)", logic(time, [2 * US, 12 * US, 14 * US], SETTLE_VDD)),
        ("v(range)", logic(time, [14.05 * US, 26 * US, 40 * US], SETTLE_VDD)),
        ("v(vsrc)", [SETTLE_VIN] * len(time)),
        ("v(xdut.rng)", logic(time, [14.15 * US, 26.1 * US, 40.1 * US, 50 * US, 50.5 * US], SETTLE_VDD))])
    long_tau, long_margin = SETTLE_LONG[order]
    long_time = grid(16 * US, 10 * NS)
    long_settle = exponential_settle(long_tau, 10, 10)
    long_delay = on_grid(long_settle + long_margin * US)
    write_table(folder, "settle_long.txt", [
        ("time", long_time),
        ("i(vmeas)", [0.0 if t < 2 * US else 10 * US * (1 - math.exp(-(t - 2 * US) / long_tau)) for t in long_time]),
        ("v(ready)", logic(long_time, [2 * US + long_delay], SETTLE_VDD)),
        ("v(en)", logic(long_time, [2 * US], SETTLE_VDD)),
        ("v(range)", [0.0] * len(long_time)),
        ("v(vsrc)", [SETTLE_VIN] * len(long_time)),
        ("v(xdut.rng)", [0.0] * len(long_time))])
    # operating points of both ranges at the bench's VIN, and one that the run never ends in
    finals = [10 * US, narrow_final]
    write_table(folder, "settle_final.txt", [
        ("vin", [SETTLE_VIN, SETTLE_VIN, 0.6]), ("narrow", [0.0, 1.0, 0.0]), ("iout", finals + [60 * US])])

    # events that end in the narrow range stay outside a band around a wrong
    # final value and count as their whole window
    unsettled = 0
    for index in (1, 3):
        final = finals[1]
        if abs(settle_current(ends[index], taus, range_tau) - final) > 0.005 * final:
            settles[index] = ends[index] - starts[index]
            unsettled += 1

    # an unsettled event's window ends on a sample, which the table's rounding can move by one
    tolerance = 11e-3 if unsettled else 2e-3
    expected = {}
    kinds = ["en", "en", "range", "range"]
    for number, (kind, settle, delay) in enumerate(zip(kinds, settles, delays), start=1):
        final = finals[number % 2 == 0]
        end = settle_current(ends[number - 1], taus, range_tau, creep)
        expected[f"event{number}_{kind}_settle_us"] = pytest.approx(settle / US, abs=tolerance)
        expected[f"event{number}_{kind}_ready_us"] = pytest.approx(delay / US, abs=2e-3)
        expected[f"event{number}_{kind}_end_error_pct"] = pytest.approx(100 * (end - final) / final, abs=1e-4)
    long_end = 10 * US * (1 - math.exp(-(max(t for t in long_time if t <= 16 * US - 20 * NS) - 2 * US) / long_tau))
    expected["event5_en_settle_us"] = pytest.approx(long_settle / US, abs=2e-3)
    expected["event5_en_ready_us"] = pytest.approx(long_delay / US, abs=2e-3)
    expected["event5_en_end_error_pct"] = pytest.approx(100 * (long_end - finals[0]) / finals[0], abs=1e-4)
    expected["settle_en_us"] = pytest.approx(max(settles[:2] + [long_settle]) / US, abs=tolerance)
    expected["settle_range_us"] = pytest.approx(max(settles[2:]) / US, abs=tolerance)
    expected["ready_margin_us"] = pytest.approx(
        min([d - s for d, s in zip(delays, settles)] + [long_delay - long_settle]) / US, abs=tolerance)
    expected["ready_fall_ns"] = pytest.approx(60.0, abs=1.0)
    expected["rng_extra_edges"] = 2
    expected["unsettled_events"] = unsettled
    return expected


@pytest.mark.parametrize("order", ORDERS)
def test_settle(tmp_path, order):
    expected = make_settle(tmp_path, order)
    check(figures(run_post("settle", tmp_path, SETTLE_VDD)), expected)


def test_settle_creep_timed_against_operating_point(tmp_path):
    # 2 % below final with a 4 us tail: inside 0.5 % after 4 ln 4 = 5.545 us,
    # where timing against the value 10 us later would give 4.4 us
    expected = make_settle(tmp_path, creep=True)
    assert expected["event1_en_settle_us"] == pytest.approx(5.545, abs=2e-3)
    check(figures(run_post("settle", tmp_path, SETTLE_VDD)), expected)


def test_settle_unsettled_events_count_their_window(tmp_path):
    expected = make_settle(tmp_path, narrow_final=20.5 * US)
    assert expected["unsettled_events"] == 2
    assert expected["settle_range_us"] == pytest.approx(19.98, abs=0.011)  # one sample of the grid
    check(figures(run_post("settle", tmp_path, SETTLE_VDD)), expected)


def test_settle_takes_the_long_power_down_wakes(tmp_path):
    expected = make_settle(tmp_path, "worst_last")
    assert expected["settle_en_us"] == expected["event5_en_settle_us"]
    check(figures(run_post("settle", tmp_path, SETTLE_VDD)), expected)


def test_settle_fails_without_long_power_down_table(tmp_path):
    make_settle(tmp_path)
    os.remove(tmp_path / "settle_long.txt")
    result = run_post("settle", tmp_path, SETTLE_VDD)
    assert result.returncode != 0
    assert "settle_long.txt" in result.stderr, result.stderr


def test_settle_fails_without_operating_point(tmp_path):
    make_settle(tmp_path)
    write_table(tmp_path, "settle_final.txt", [("vin", [SETTLE_VIN]), ("narrow", [0.0]), ("iout", [10 * US])])
    result = run_post("settle", tmp_path, SETTLE_VDD)
    assert result.returncode != 0
    assert "no operating point" in result.stderr and "narrow" in result.stderr, result.stderr


# MISSION

MISSION_VDD = 1.2
MISSION_LEVELS = {"wide": (0.1, 0.35, 0.6, 0.85), "narrow": (0.1, 0.2, 0.3, 0.4)}
MISSION_LINES = {"wide": (1.5e-6, -0.01), "narrow": (3.6e-6, -0.01)}  # gm (A/V), offset (V)
MISSION_STEPS = [2, 10, 16, 22, 28, 36, 42, 48]  # us, EN rises at 2, RANGE at 28, EN falls at 54
MISSION_CASES = {  # bow per range (A), event time constants, READY margins (us)
    "worst_first": ({"wide": 6e-9, "narrow": 2e-9}, (0.5 * US, 0.2 * US), (0.3, 1.2)),
    "worst_last": ({"wide": 2e-9, "narrow": 6e-9}, (0.2 * US, 0.5 * US), (1.2, 0.3)),
}


def make_mission(folder, order="worst_first"):
    bows, taus, margins = MISSION_CASES[order]
    time = grid(56 * US, 10 * NS)

    # staircase, each level with a bow of +d, -d, -d, +d that leaves the fit unchanged
    targets = []
    inputs = []
    for range_name in ("wide", "narrow"):
        gm, offset = MISSION_LINES[range_name]
        for level, sign in zip(MISSION_LEVELS[range_name], (1, -1, -1, 1)):
            inputs.append(level)
            targets.append(gm * (level - offset) + sign * bows[range_name])
    knots = [(0.0, inputs[0])]
    for start, level in zip(MISSION_STEPS[1:], inputs[1:]):
        knots += [(start * US, knots[-1][1]), ((start + 0.1) * US, level)]
    knots.append((time[-1], inputs[-1]))
    vin = piecewise(time, knots)

    step_taus = [taus[0], 0.2 * US, 0.2 * US, 0.2 * US, taus[1], 0.2 * US, 0.2 * US, 0.2 * US]
    iout = []
    for t in time:
        value = 0.0
        for number, start in enumerate(MISSION_STEPS):
            if t >= start * US:
                previous = targets[number - 1] if number else 0.0
                value = targets[number] + (previous - targets[number]) * math.exp(
                    -(t - start * US) / step_taus[number])
        if t >= 54 * US:
            # power-down bump to 1.3 times the settled value at 54.5 us, then off
            value *= 1 + 0.3 * max(0.0, 1 - abs(t - 54.5 * US) / (0.3 * US)) if t < 55 * US else 0.0
        iout.append(value)

    settles = [exponential_settle(taus[0], targets[0], targets[0]),
               exponential_settle(taus[1], targets[4] - targets[3], targets[4])]
    delays = [on_grid(settle + margin * US) for settle, margin in zip(settles, margins)]

    # READY bumps to 0.13 V at power-up and drops across the second wide point
    ready_edges = [2 * US + delays[0], 15.9 * US, 16.05 * US, 28.05 * US, 28 * US + delays[1], 54.05 * US]
    ready = logic(time, ready_edges, MISSION_VDD)
    ready = [r + max(0.0, 0.13 * (1 - abs(t - 1 * US) / (0.5 * US))) for t, r in zip(time, ready)]

    write_table(folder, "mission.txt", [
        ("time", time), ("i(vmeas)", iout), ("v(ready)", ready),
        ("v(en)", logic(time, [2 * US, 54 * US], MISSION_VDD)),
        ("v(range)", logic(time, [28 * US], MISSION_VDD)),
        ("v(vsrc)", vin), ("v(vdd)", [MISSION_VDD] * len(time))])

    expected = {}
    errors = []
    for range_name in ("wide", "narrow"):
        gm, offset = MISSION_LINES[range_name]
        full_scale = gm * (MISSION_LEVELS[range_name][-1] - offset)
        errors.append(100 * bows[range_name] / full_scale)
        expected[f"track_err_{range_name}_pct"] = pytest.approx(errors[-1], rel=1e-3)
        expected[f"points_{range_name}"] = 4
    expected["track_err_pct"] = pytest.approx(max(errors), rel=1e-3)
    expected["gm_wide_us"] = pytest.approx(MISSION_LINES["wide"][0] / US, rel=1e-4)
    expected["gm_ratio"] = pytest.approx(MISSION_LINES["narrow"][0] / MISSION_LINES["wide"][0], rel=1e-4)
    expected["ready_low_points"] = 1
    expected["ready_before_en_v"] = pytest.approx(0.13, rel=1e-3)
    expected["ready_margin_us"] = pytest.approx(min(d - s for d, s in zip(delays, settles)) / US, abs=2e-3)
    expected["pd_peak_ratio"] = pytest.approx(1.3, rel=1e-6)
    return expected


@pytest.mark.parametrize("order", ORDERS)
def test_mission(tmp_path, order):
    expected = make_mission(tmp_path, order)
    check(figures(run_post("mission", tmp_path, MISSION_VDD)), expected)


# OVERLOAD

OVERLOAD_VDD = 1.2
OVERLOAD_RETURNS = [  # leaves at, to, returns at, to, current in range (A)
    (2, 0.0, 4, 0.6, 1.0e-6),
    (24, OVERLOAD_VDD, 26, 0.6, 1.0e-6),
    (46, 0.0, 48, 0.3, 1.2e-6),
    (68, OVERLOAD_VDD, 70, 0.3, 1.2e-6),
]
OVERLOAD_CASES = {  # recovery time constants, plateau at VDD wide and narrow, sweep peaks
    "worst_first": ((0.8 * US, 0.3 * US, 0.25 * US, 0.2 * US), (3.2e-6, 2.9e-6), (3.0e-6, 2.5e-6)),
    "worst_last": ((0.2 * US, 0.25 * US, 0.3 * US, 0.8 * US), (2.9e-6, 3.2e-6), (3.0e-6, 3.5e-6)),
}


def make_overload(folder, order="worst_first"):
    taus, plateaus, peaks = OVERLOAD_CASES[order]
    time = grid(90 * US, 20 * NS)

    knots = [(0.0, 0.6)]
    for leave, outside, back, inside, _ in OVERLOAD_RETURNS:
        knots += [(leave * US, knots[-1][1]), ((leave + 0.1) * US, outside),
                  (back * US, outside), ((back + 0.1) * US, inside)]
    knots.append((time[-1], knots[-1][1]))
    vin = piecewise(time, knots)

    overloads = [0.0, plateaus[0], 0.0, plateaus[1]]
    iout = []
    for t in time:
        value = 1.0e-6
        for (leave, _, back, _, current), overload, tau in zip(OVERLOAD_RETURNS, overloads, taus):
            if leave * US <= t < back * US:
                value = overload
            elif t >= back * US:
                value = current + (overload - current) * math.exp(-(t - back * US) / tau)
        iout.append(value)
    write_table(folder, "overload_tran.txt", [
        ("time", time), ("i(vmeas)", iout), ("v(vsrc)", vin),
        ("v(rng)", logic(time, [47 * US], OVERLOAD_VDD))])

    # DC sweeps clip at their peak, then fold back in two steps (wide) and one (narrow)
    sweep = [0.01 * index for index in range(121)]
    wide = [min(5e-6 * v, peaks[0]) - 20e-9 * ((v > 0.995) + (v > 1.095)) for v in sweep]
    narrow = [min(10e-6 * v, peaks[1]) - 20e-9 * (v > 0.895) for v in sweep]
    write_table(folder, "overload_wide.txt", [("v-sweep", sweep), ("i(vmeas)", wide)])
    write_table(folder, "overload_narrow.txt", [("v-sweep", sweep), ("i(vmeas)", narrow)])

    recoveries = [exponential_settle(tau, overload - current, current)
                  for (_, _, _, _, current), overload, tau in zip(OVERLOAD_RETURNS, overloads, taus)]
    return {
        "iout_peak_ua": pytest.approx(max(max(plateaus), max(peaks)) / US, rel=1e-4),
        "recover_us": pytest.approx(max(recoveries) / US, abs=5e-3),
        "falling_steps": 3,
    }


@pytest.mark.parametrize("order", ORDERS)
def test_overload(tmp_path, order):
    expected = make_overload(tmp_path, order)
    check(figures(run_post("overload", tmp_path, OVERLOAD_VDD)), expected)


# HEADROOM

HEADROOM_VDD = 1.08
HEADROOM_TOP = 1.62e-6
HEADROOM_MID = 0.6e-6


def make_headroom(folder):
    gate = [HEADROOM_VDD - 0.85 + 0.002 * index for index in range(276)]
    reference = [6e-6 * (HEADROOM_VDD - g - 0.2) ** 2 for g in gate]

    # copy error -1.5 % at the top and +0.4 % at mid, linear in the reference current
    slope = (-1.5 - 0.4) / (HEADROOM_TOP - HEADROOM_MID)
    error = [0.4 + slope * (current - HEADROOM_MID) for current in reference]
    copy = [current * (1 + e / 100) for current, e in zip(reference, error)]
    n1 = [HEADROOM_VDD - 0.1 - 5e4 * current for current in reference]
    write_table(folder, "headroom.txt", [
        ("v-sweep", gate), ("i(va)", reference), ("i(vmeas)", copy),
        ("v(xm.n1)", n1), ("v(a)", [0.55] * len(gate))])
    return {
        "copy_err_top_pct": pytest.approx(-1.5, rel=1e-4),
        "copy_err_mid_pct": pytest.approx(0.4, rel=1e-4),
        "copy_spread_pct": pytest.approx(1.9, rel=1e-4),
        "t1_vsd_top_mv": pytest.approx(181.0, rel=1e-4),
        "t1c_vsd_top_mv": pytest.approx((HEADROOM_VDD - 0.181 - 0.55) * 1e3, rel=1e-4),
    }


def test_headroom(tmp_path):
    expected = make_headroom(tmp_path)
    check(figures(run_post("headroom", tmp_path, HEADROOM_VDD)), expected)


# BAD INPUT

POSTS = {
    "dc": (make_dc, DC_VDD, ["dc_wide.txt", "dc_narrow.txt"]),
    "ac": (make_ac, 1.2, ["ac_wide.txt", "ac_narrow.txt"]),
    "loop": (make_loop, 1.2, [f"loop_{range_name}_{level}_{run}.txt" for range_name in ("wide", "narrow")
                              for level in LOOP_LEVELS for run in ("v", "i")]),
    "settle": (make_settle, SETTLE_VDD, ["settle.txt", "settle_final.txt"]),
    "mission": (make_mission, MISSION_VDD, ["mission.txt"]),
    "overload": (make_overload, OVERLOAD_VDD,
                 ["overload_tran.txt", "overload_wide.txt", "overload_narrow.txt"]),
    "headroom": (make_headroom, HEADROOM_VDD, ["headroom.txt"]),
}
BAD_INPUTS = [(script, table) for script, (_, _, tables) in POSTS.items() for table in tables]


def spoil(path, fault):
    if fault == "missing":
        os.remove(path)
        return
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[3].split()
    if fault == "garbled":
        fields[1] = "1.x5"
    else:
        fields.pop()
    lines[3] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("fault", ["missing", "garbled", "short_row"])
@pytest.mark.parametrize("script,table", BAD_INPUTS)
def test_bad_table_fails(tmp_path, script, table, fault):
    make, vdd, _ = POSTS[script]
    make(tmp_path)
    spoil(tmp_path / table, fault)
    result = run_post(script, tmp_path, vdd)
    assert result.returncode != 0
    assert result.stderr.startswith(f"{script}: ") and table in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
