#!/usr/bin/env python3
import sys

import waveform


def main():
    waves = waveform.load(waveform.run_dir() / "wmargin.dat", ["v(wl15)", "v(xcell15.q)", "v(xcell15.qb)"])
    vdd = waveform.env_float("SIGNOFF_VDD")
    time = waves.time
    opened = waveform.first_crossing(time, waves["v(wl15)"], vdd / 2, "rise", after=time[0], what="WL15")
    closed = waveform.first_crossing(time, waves["v(wl15)"], vdd / 2, "fall", after=opened, what="WL15")
    difference = waves["v(xcell15.q)"] - waves["v(xcell15.qb)"]
    if difference[0] < vdd / 2:
        raise waveform.MeasError(f"row 15 starts at Q - QB = {difference[0]:.3f} V, not holding a 1")
    flipped = waveform.first_crossing(time, difference, 0, "fall", after=time[0], what="Q - QB")
    if waveform.value_at(time, difference, time[-1]) > -vdd / 2:
        raise waveform.MeasError("row 15 does not hold the written 0 at the end of the record")
    pulse, write = closed - opened, flipped - opened
    if write <= 0:
        raise waveform.MeasError(f"the cell flipped at {flipped:.4g} s, before WL15 rose at {opened:.4g} s")
    waveform.emit("pulse_ps", pulse * 1e12)
    waveform.emit("write_ps", write * 1e12)
    waveform.emit("pulse_over_write", pulse / write)


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"wmargin: {error}")
