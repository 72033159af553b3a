import os
import re
import sys

import decks
import events
import measure

FIGURE = re.compile(r"^(\w+) = (\S+)$")
DECKS = {
    "whole_pd": ("benches/power_down.sp", ("whole_pd_na", "vseq_down_mv")),
    "device": ("benches/power_device.sp", ("device_pd_na", "device_wide_ua", "device_narrow_ua", "ready_us")),
    "sequencer_pd": ("benches/power_sequencer_pd.sp", ("seq_pd_na",)),
    "sequencer_active": ("benches/power_sequencer_active.sp", ("seq_active_ua", "seq_release_us")),
}


def figures(log, names):
    """The echoed figures of one ngspice run, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise measure.MeasureError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"not printed: {', '.join(missing)}")
    return found


def power_down(whole, device):
    """Supply current in power-down: the whole circuit with the transistor-level sequencer."""
    return {
        "ipd_na": whole["whole_pd_na"],
        "analog_pd_na": device["device_pd_na"],
    }


def active(device, sequencer, supply):
    """Active power at mid-scale, the worse range, with the sequencer's own supply."""
    wide = (device["device_wide_ua"] + sequencer["seq_active_ua"]) * supply
    narrow = (device["device_narrow_ua"] + sequencer["seq_active_ua"]) * supply
    return {"power_wide_uw": wide, "power_narrow_uw": narrow, "power_uw": max(wide, narrow)}


def run(name, folder):
    template, names = DECKS[name]
    return figures(decks.run(template, name, folder), names)


def main():
    folder = decks.folder()

    whole = run("whole_pd", folder)
    device = run("device", folder)
    sequencer = run("sequencer_pd", folder)
    for name, value in {**whole, **device, **sequencer, **power_down(whole, device)}.items():
        measure.emit(name, value)

    # The active run of the transistor-level sequencer can stop at a clock
    # edge (doc/simulation.md). seq_active_stops then reads 1, and its figures
    # and power_uw are not printed at this corner, which fails power_active
    # wherever that row is judged.
    try:
        running = run("sequencer_active", folder)
    except decks.Stopped as stop:
        with open(os.path.join(folder, "sequencer_active.note"), "w") as handle:
            handle.write(f"{stop}; power_uw is not measured at this corner\n")
        measure.emit("seq_active_stops", 1)
        return
    measure.emit("seq_active_stops", 0)
    for name, value in {**running, **active(device, running, events.supply())}.items():
        measure.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"power: {error}")
