import os
import sys

import events
import measure

TOP = 1.62e-6
MID = 0.6e-6


def at_current(current, values, target):
    for index in range(1, len(current)):
        a, b = current[index - 1], current[index]
        if (a - target) * (b - target) <= 0 and a != b:
            share = (target - a) / (b - a)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise measure.MeasureError(f"the sweep never carries {target} A")


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "headroom.txt"))
    t1 = measure.column(table, "i(va)")
    t2 = measure.column(table, "i(vmeas)")
    n1 = measure.column(table, "v(xm.n1)")
    a = measure.column(table, "v(a)")
    error = [100.0 * (out / ref - 1.0) if ref > 0 else 0.0 for out, ref in zip(t2, t1)]
    top = at_current(t1, error, TOP)
    mid = at_current(t1, error, MID)
    supply = events.supply()
    measure.emit("copy_err_top_pct", top)
    measure.emit("copy_err_mid_pct", mid)
    measure.emit("copy_spread_pct", abs(top - mid))
    measure.emit("t1_vsd_top_mv", (supply - at_current(t1, n1, TOP)) * 1e3)
    measure.emit("t1c_vsd_top_mv", (at_current(t1, n1, TOP) - at_current(t1, a, TOP)) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"headroom: {error}")
