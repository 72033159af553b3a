import os
import sys

import events
import measure


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"))
    time = measure.column(table, "time")
    iout = measure.column(table, "i(vmeas)")
    ready = measure.column(table, "v(ready)")
    threshold = events.supply() / 2

    found = events.events(time, measure.column(table, "v(en)"), measure.column(table, "v(range)"), threshold)
    if not any(kind == "en" for kind, _, _ in found) or not any(kind == "range" for kind, _, _ in found):
        raise measure.MeasureError("the run holds no EN or no RANGE event")

    settle = {"en": [], "range": []}
    margins = []
    falls = []
    for number, (kind, start, stop) in enumerate(found, start=1):
        end = events.sample_before(time, stop)
        settled = measure.last_exit(time, iout, start, end)
        ready_rise = measure.first_rise(time, ready, threshold, start)
        if ready_rise > stop:
            raise measure.MeasureError(f"READY did not rise in event {number}")
        settle[kind].append(settled)
        margins.append(ready_rise - (start + settled))
        measure.emit(f"event{number}_{kind}_settle_us", settled * 1e6)
        measure.emit(f"event{number}_{kind}_ready_us", (ready_rise - start) * 1e6)
        if kind == "range":
            ready_fall = [t for t, rising in events.edges(time, ready, threshold) if not rising and t >= start]
            if not ready_fall:
                raise measure.MeasureError(f"READY did not fall in event {number}")
            falls.append(ready_fall[0] - start)

    range_edges = len(events.edges(time, measure.column(table, "v(range)"), threshold))
    rng_edges = len(events.edges(time, measure.column(table, "v(xdut.rng)"), threshold))

    measure.emit("settle_en_us", measure.worst(settle["en"], max) * 1e6)
    measure.emit("settle_range_us", measure.worst(settle["range"], max) * 1e6)
    measure.emit("ready_margin_us", measure.worst(margins, min) * 1e6)
    measure.emit("ready_fall_ns", measure.worst(falls, max) * 1e9)
    measure.emit("rng_extra_edges", abs(rng_edges - range_edges))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"settle: {error}")
