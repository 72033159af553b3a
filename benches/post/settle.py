import os
import sys

import decks
import events
import measure


def finals(path):
    """Settled IOUT of each (VIN, narrow) state from the deck's operating points."""
    table = measure.read_table(path)
    found = {}
    for vin, narrow, iout in zip(measure.column(table, "vin"), measure.column(table, "narrow"),
                                 measure.column(table, "iout")):
        if narrow not in (0.0, 1.0):
            raise measure.MeasureError(f"range flag {narrow} in {path}")
        found[(round(vin, 4), narrow == 1.0)] = iout
    return found


def final_for(table, vin, narrow):
    key = (round(vin, 4), narrow)
    if key not in table:
        raise measure.MeasureError(f"no operating point for VIN {vin:.4f} V, {'narrow' if narrow else 'wide'}")
    return table[key]


def measure_events(table, settled_values, threshold, first_number, settle, margins, falls):
    """Time each event of one transient table; returns how many stayed unsettled."""
    time = measure.column(table, "time")
    iout = measure.column(table, "i(vmeas)")
    ready = measure.column(table, "v(ready)")
    select = measure.column(table, "v(range)")
    vin = measure.column(table, "v(vsrc)")
    found = events.events(time, measure.column(table, "v(en)"), select, threshold)
    unsettled = 0
    for number, (kind, start, stop) in enumerate(found, start=first_number):
        end = events.sample_before(time, stop)
        index = time.index(end)
        final = final_for(settled_values, vin[index], select[index] > threshold)
        # An event still outside its band at the end of its window counts as
        # the whole window, which is longer than the limit.
        try:
            settled = measure.last_exit(time, iout, start, end, final=final)
        except measure.Unsettled:
            settled = end - start
            unsettled += 1
        ready_rise = measure.first_rise(time, ready, threshold, start)
        if ready_rise > stop:
            raise measure.MeasureError(f"READY did not rise in event {number}")
        settle[kind].append(settled)
        margins.append(ready_rise - (start + settled))
        measure.emit(f"event{number}_{kind}_settle_us", settled * 1e6)
        measure.emit(f"event{number}_{kind}_ready_us", (ready_rise - start) * 1e6)
        measure.emit(f"event{number}_{kind}_end_error_pct", 100 * (iout[index] - final) / final)
        if kind == "range":
            ready_fall = [t for t, rising in events.edges(time, ready, threshold) if not rising and t >= start]
            if not ready_fall:
                raise measure.MeasureError(f"READY did not fall in event {number}")
            falls.append(ready_fall[0] - start)
    return len(found), unsettled


def main():
    # --run simulates first: the operating points in their own deck, because
    # a second analysis in the transient's deck restarts d_cosim without its
    # logic. Without it the tables already in SIGNOFF_DIR are measured.
    if sys.argv[1:] == ["--run"]:
        folder = decks.folder()
        decks.run("benches/settle_final.sp", "settle_final", folder)
        decks.run("benches/settle.sp", "settle", folder)
        decks.run("benches/settle_long.sp", "settle_long", folder)
    elif sys.argv[1:]:
        raise measure.MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}")
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
    settled_values = finals(os.path.join(folder, "settle_final.txt"))
    threshold = events.supply() / 2

    # settle.txt holds the eleven events of settle.sp; settle_long.txt the
    # wide-range wakes after long power-downs, numbered after them.
    settle = {"en": [], "range": []}
    margins = []
    falls = []
    unsettled = 0
    number = 1
    range_edges = 0
    rng_edges = 0
    for name in ("settle.txt", "settle_long.txt"):
        table = measure.read_table(os.path.join(folder, name))
        count, missed = measure_events(table, settled_values, threshold, number, settle, margins, falls)
        if count == 0:
            raise measure.MeasureError(f"{name} holds no event")
        number += count
        unsettled += missed
        range_edges += len(events.edges(measure.column(table, "time"), measure.column(table, "v(range)"), threshold))
        rng_edges += len(events.edges(measure.column(table, "time"), measure.column(table, "v(xdut.rng)"), threshold))
    if not settle["en"] or not settle["range"]:
        raise measure.MeasureError("the runs hold no EN or no RANGE event")

    measure.emit("settle_en_us", measure.worst(settle["en"], max) * 1e6)
    measure.emit("settle_range_us", measure.worst(settle["range"], max) * 1e6)
    measure.emit("ready_margin_us", measure.worst(margins, min) * 1e6)
    measure.emit("ready_fall_ns", measure.worst(falls, max) * 1e9)
    measure.emit("rng_extra_edges", abs(rng_edges - range_edges))
    measure.emit("unsettled_events", unsettled)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"settle: {error}")
