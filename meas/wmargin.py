#!/usr/bin/env python3
import sys

import numpy as np

import waveform

COLUMNS = ["v(wlen)", "v(wl15)", "v(bl0)", "v(blb0)", "v(xcell15.q)", "v(xcell15.qb)"]
RESTORED = 0.95       # share of VDD both bitlines must reach
BALANCE_V = 0.01      # and their largest difference


def restore_time(time, bitline, complement, closed, vdd):
    """From WLEN falling to the moment after which both bitlines stay restored and balanced."""
    after = time >= closed
    good = (np.minimum(bitline, complement) >= RESTORED * vdd) & (np.abs(bitline - complement) <= BALANCE_V)
    bad = np.nonzero(after & ~good)[0]
    if bad.size == 0:
        raise waveform.MeasError("the bitlines are restored already when WLEN falls, so the write did not pull one down")
    if bad[-1] == time.size - 1:
        raise waveform.MeasError(f"the bitlines are not restored by the end of the record at {time[-1]:.4g} s")
    return float(time[bad[-1] + 1]) - closed


def main():
    waves = waveform.load(waveform.run_dir() / "wmargin.dat", COLUMNS)
    vdd = waveform.env_float("SIGNOFF_VDD")
    time = waves.time
    start = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "rise", after=time[0], what="WLEN")
    release = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "fall", after=start, what="WLEN")
    opened = waveform.first_crossing(time, waves["v(wl15)"], vdd / 2, "rise", after=start, what="WL15")
    closed = waveform.first_crossing(time, waves["v(wl15)"], vdd / 2, "fall", after=opened, what="WL15")
    if closed >= release:
        raise waveform.MeasError(f"WL15 fell at {closed:.4g} s with WLEN, so the write timer never closed it")

    difference = waves["v(xcell15.q)"] - waves["v(xcell15.qb)"]
    if difference[0] < vdd / 2:
        raise waveform.MeasError(f"row 15 starts at Q - QB = {difference[0]:.3f} V, not holding a 1")
    flipped = waveform.first_crossing(time, difference, 0, "fall", after=time[0], what="Q - QB")
    if difference[-1] > -vdd / 2:
        raise waveform.MeasError("row 15 does not hold the written 0 at the end of the record")
    write = flipped - opened
    if write <= 0:
        raise waveform.MeasError(f"the cell flipped at {flipped:.4g} s, before WL15 rose at {opened:.4g} s")

    # BLB0 is the bitline the write leaves high, which the written cell drains as in a read.
    held = waves["v(blb0)"][(time >= opened) & (time <= closed)]
    if held.size == 0:
        raise waveform.MeasError("no sample of BLB0 while WL15 is open")

    pulse = closed - opened
    waveform.emit("pulse_ps", pulse * 1e12)
    waveform.emit("write_ps", write * 1e12)
    waveform.emit("pulse_over_write", pulse / write)
    waveform.emit("held_drop_mv", (vdd - held.min()) * 1e3)
    waveform.emit("restore_ps", restore_time(time, waves["v(bl0)"], waves["v(blb0)"], release, vdd) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"wmargin: {error}")
