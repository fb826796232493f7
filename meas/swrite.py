#!/usr/bin/env python3
import sys

import numpy as np

import waveform

CELLS = 32


def flip_levels(waves, vdd):
    """Wordline level at which each cell's Q - QB falls through zero, or None where it never does."""
    time = waves.time
    wordline = waves["v(wl)"]
    levels = []
    for cell in range(CELLS):
        difference = waves[f"v(xcell{cell}.q)"] - waves[f"v(xcell{cell}.qb)"]
        if difference[0] < vdd / 2:
            raise waveform.MeasError(f"cell {cell} starts at Q - QB = {difference[0]:.3f} V, not holding a 1")
        flips = waveform.crossings(time, difference, 0, "fall")
        if flips.size == 0:
            levels.append(None)
            continue
        if difference[-1] > -vdd / 2:
            raise waveform.MeasError(f"cell {cell} flipped but ends at Q - QB = {difference[-1]:.3f} V")
        levels.append(waveform.value_at(time, wordline, float(flips[0])))
    return levels


def main():
    names = ["v(wl)"] + [f"v(xcell{cell}.{node})" for cell in range(CELLS) for node in ("q", "qb")]
    waves = waveform.load(waveform.run_dir() / "swrite.dat", names)
    vdd = waveform.env_float("SIGNOFF_VDD")
    top = float(waves["v(wl)"].max())
    if top < vdd:
        raise waveform.MeasError(f"the wordline reaches only {top:.3f} V, below VDD")

    # A cell that has not flipped when the ramp ends is given the ramp's top as its level, so its
    # margin is a bound that the true one lies below.
    levels = flip_levels(waves, vdd)
    margins = np.array([vdd - (top if level is None else level) for level in levels]) * 1e3
    waveform.emit("wl_margin_mv", float(margins.min()))
    waveform.emit("wl_margin_median_mv", float(np.median(margins)))
    waveform.emit("worst_cell", int(np.argmin(margins)))
    waveform.emit("unwritten", int(np.sum(margins < 0)))


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"swrite: {error}")
