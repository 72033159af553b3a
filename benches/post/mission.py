import os
import sys

import events
import measure


def steps(time, vin, enable, select, threshold):
    """Settled points: (VIN, sample index, range) just before each VIN step and EN fall."""
    stops = []
    flat = True
    for index in range(1, len(time)):
        moving = abs(vin[index] - vin[index - 1]) > 1e-6
        if moving and flat:
            stops.append(time[index - 1])
        flat = not moving
    stops += [t for t, rising in events.edges(time, enable, threshold) if not rising]
    stops.append(time[-1])
    found = []
    for stop in sorted(set(stops)):
        end = events.sample_before(time, stop)
        index = time.index(end)
        if enable[index] < threshold:
            continue
        found.append((vin[index], index, "narrow" if select[index] > threshold else "wide"))
    return found


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "mission.txt"))
    time = measure.column(table, "time")
    iout = measure.column(table, "i(vmeas)")
    ready = measure.column(table, "v(ready)")
    enable = measure.column(table, "v(en)")
    select = measure.column(table, "v(range)")
    vin = measure.column(table, "v(vsrc)")
    threshold = events.supply() / 2

    points = steps(time, vin, enable, select, threshold)
    errors = []
    slopes = {}
    for range_name in ("wide", "narrow"):
        chosen = [(v, iout[index]) for v, index, name in points if name == range_name]
        if len(chosen) < 4:
            raise measure.MeasureError(f"only {len(chosen)} settled points in the {range_name} range")
        x = [v for v, _ in chosen]
        y = [i for _, i in chosen]
        slopes[range_name] = measure.best_fit(x, y)[0]
        errors.append(measure.nonlinearity_pct(x, y))
        measure.emit(f"track_err_{range_name}_pct", errors[-1])
        measure.emit(f"points_{range_name}", len(chosen))
    measure.emit("track_err_pct", measure.worst(errors, max))
    measure.emit("gm_wide_us", slopes["wide"] * 1e6)
    measure.emit("gm_ratio", slopes["narrow"] / slopes["wide"])

    ready_low = sum(1 for _, index, _ in points if ready[index] < threshold)
    measure.emit("ready_low_points", ready_low)
    first_enable = [t for t, rising in events.edges(time, enable, threshold) if rising]
    if not first_enable:
        raise measure.MeasureError("EN never rises")
    ramp = [r for t, r in zip(time, ready) if t < first_enable[0]]
    measure.emit("ready_before_en_v", max(ramp))

    found = events.events(time, enable, select, threshold)
    margins = []
    for kind, start, stop in found:
        end = events.sample_before(time, stop)
        window = [t for t in time if start <= t <= end]
        next_step = [time[index] for _, index, _ in points if time[index] > start]
        settle_end = min([end] + next_step)
        settled = measure.last_exit(time, iout, start, settle_end)
        margins.append(measure.first_rise(time, ready, threshold, start) - (start + settled))
        if not window:
            raise measure.MeasureError("empty event window")
    measure.emit("ready_margin_us", measure.worst(margins, min) * 1e6)

    # IOUT after EN falls against its settled value before
    falls = [t for t, rising in events.edges(time, enable, threshold) if not rising]
    if not falls:
        raise measure.MeasureError("EN never falls")
    before = iout[time.index(events.sample_before(time, falls[-1]))]
    if before <= 0:
        raise measure.MeasureError("IOUT is not positive before EN falls")
    after = [i for t, i in zip(time, iout) if t >= falls[-1]]
    measure.emit("pd_peak_ratio", max(after) / before)

    plot = os.environ.get("DUIVI_PLOT")
    if plot:
        draw(plot, time, iout, ready, vin, select, threshold)


def draw(path, time, iout, ready, vin, select, threshold):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    micro = [t * 1e6 for t in time]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    axes[0].plot(micro, vin, color="tab:blue")
    axes[0].set_ylabel("VIN (V)")
    axes[0].plot(micro, [0.05 if s < threshold else 0.0 for s in select], color="tab:gray", lw=0.8)
    axes[1].plot(micro, [i * 1e6 for i in iout], color="tab:red")
    axes[1].set_ylabel("IOUT (uA)")
    axes[2].plot(micro, ready, color="tab:green")
    axes[2].set_ylabel("READY (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, lw=0.3)
    cells = os.path.join(os.environ.get("SIGNOFF_DIR", ""), "cells.spice")
    drawn = os.path.isfile(cells) and "duivi_core, extracted by Magic" in open(cells).read()
    core = "extracted duivi_core" if drawn else "schematic"
    figure.suptitle(f"duivi mission run at tt: {core}, sequencer logic in d_cosim")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"mission: {error}")
