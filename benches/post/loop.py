import os
import sys

import measure

RANGES = ("wide", "narrow")
LEVELS = ("low", "mid", "full")


def margin(range_name, level, driven, loaded, probe):
    folder = os.environ["SIGNOFF_DIR"]
    voltages = measure.read_table(os.path.join(folder, f"loop_{range_name}_{level}_v.txt"))
    currents = measure.read_table(os.path.join(folder, f"loop_{range_name}_{level}_i.txt"))
    frequency = measure.column(voltages, "frequency")
    if measure.column(currents, "frequency") != frequency:
        raise measure.MeasureError("the two probe runs differ in frequency")
    # the probe's current runs from its + node (the loaded side) to the driving side
    through = [-value for value in measure.column(currents, probe)]
    gain = measure.tian_loop_gain(measure.column(voltages, driven), measure.column(voltages, loaded), through)
    return measure.phase_margin(frequency, gain)


def main():
    for range_name in RANGES:
        main_margins = []
        aux_margins = []
        for level in LEVELS:
            pm, crossing = margin(range_name, level, "v(gx)", "v(g)", "i(vprobe)")
            main_margins.append(pm)
            measure.emit(f"pm_{range_name}_{level}_deg", pm)
            measure.emit(f"fc_{range_name}_{level}_khz", crossing / 1e3)
            pm_aux, crossing_aux = margin(range_name, level, "v(fbx_aux)", "v(fb_aux)", "i(vprobe_aux)")
            aux_margins.append(pm_aux)
            measure.emit(f"pm_aux_{range_name}_{level}_deg", pm_aux)
            measure.emit(f"fc_aux_{range_name}_{level}_khz", crossing_aux / 1e3)
        measure.emit(f"pm_{range_name}_deg", measure.worst(main_margins, min))
        measure.emit(f"pm_aux_{range_name}_deg", measure.worst(aux_margins, min))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop: {error}")
