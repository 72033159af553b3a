import os
import sys

import measure


def bandwidth(name):
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name))
    return measure.bandwidth_3db(measure.column(table, "frequency"), measure.column(table, "i(vmeas)"))


def main():
    measure.emit("bw_wide_khz", bandwidth("ac_wide.txt") / 1e3)
    measure.emit("bw_narrow_khz", bandwidth("ac_narrow.txt") / 1e3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"ac: {error}")
