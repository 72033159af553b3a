import os
import sys

import events
import measure


def sweep(name):
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name))
    return measure.column(table, "v-sweep"), measure.column(table, "i(vmeas)")


def falls(current, tolerance=1e-9):
    return sum(1 for a, b in zip(current, current[1:]) if b < a - tolerance)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    table = measure.read_table(os.path.join(folder, "overload_tran.txt"))
    time = measure.column(table, "time")
    iout = measure.column(table, "i(vmeas)")
    vin = measure.column(table, "v(vsrc)")
    supply = events.supply()

    # returns into range: VIN steps back from 0 V or from VDD
    returns = []
    for index in range(1, len(time)):
        outside_before = vin[index - 1] < 0.05 or vin[index - 1] > supply - 0.05
        inside_now = 0.05 <= vin[index] <= supply - 0.05
        if outside_before and inside_now:
            returns.append(time[index - 1])
    if len(returns) != 4:
        raise measure.MeasureError(f"expected four returns into range, found {len(returns)}")
    recoveries = []
    for start in returns:
        stop = min([t for t in returns if t > start] + [start + 20e-6, time[-1]])
        recoveries.append(measure.last_exit(time, iout, start, events.sample_before(time, stop)))

    peaks = [max(iout)]
    nonmonotonic = 0
    for name in ("overload_wide.txt", "overload_narrow.txt"):
        _, current = sweep(name)
        peaks.append(max(current))
        nonmonotonic += falls(current)

    measure.emit("iout_peak_ua", measure.worst(peaks, max) * 1e6)
    measure.emit("recover_us", measure.worst(recoveries, max) * 1e6)
    measure.emit("falling_steps", nonmonotonic)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"overload: {error}")
