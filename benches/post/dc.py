import os
import sys

import measure


def sweep(name):
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name))
    vin = measure.column(table, "v-sweep")
    iout = measure.column(table, "i(vmeas)")
    slope, intercept = measure.best_fit(vin, iout)
    return slope, measure.nonlinearity_pct(vin, iout), measure.zero_crossing(slope, intercept)


def main():
    gm_wide, inl_wide, offset_wide = sweep("dc_wide.txt")
    gm_narrow, inl_narrow, offset_narrow = sweep("dc_narrow.txt")
    measure.emit("gm_wide_us", gm_wide * 1e6)
    measure.emit("gm_narrow_us", gm_narrow * 1e6)
    measure.emit("gm_ratio", gm_narrow / gm_wide)
    measure.emit("inl_wide_pct", inl_wide)
    measure.emit("inl_narrow_pct", inl_narrow)
    measure.emit("offset_wide_mv", offset_wide * 1e3)
    measure.emit("offset_narrow_mv", offset_narrow * 1e3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dc: {error}")
