#!/usr/bin/env python3
import sys

import numpy as np

import waveform

PRECHARGED = 0.9      # share of VDD both bitlines must hold at the start of each read
BALANCE_V = 0.02      # largest difference between them at that moment
COLUMNS = ["v(wlen)", "v(bl0)", "v(blb0)", "v(xcore.rbl)", "v(xcore.deta)", "v(xcore.sae)"]


def windows(waves, vdd):
    """(start, end) of each access, from WLEN rising to WLEN falling; exactly two are expected."""
    rises = waveform.crossings(waves.time, waves["v(wlen)"], vdd / 2, "rise")
    falls = waveform.crossings(waves.time, waves["v(wlen)"], vdd / 2, "fall")
    if rises.size != 2 or falls.size != 2:
        raise waveform.MeasError(f"WLEN rises {rises.size} and falls {falls.size} times, two reads expected")
    if not rises[0] < falls[0] < rises[1] < falls[1]:
        raise waveform.MeasError("WLEN edges out of order")
    return [(rises[0], falls[0]), (rises[1], falls[1])]


def read(waves, vdd, start, end):
    """Split at the detector's switch and at SAE, the delay between, and the lowest bitline, of one read."""
    time = waves.time
    bitline = waves["v(bl0)"]
    complement = waves["v(blb0)"]
    first, second = waveform.value_at(time, bitline, start), waveform.value_at(time, complement, start)
    if min(first, second) < PRECHARGED * vdd or abs(first - second) > BALANCE_V:
        raise waveform.MeasError(f"bitlines at {first:.3f} and {second:.3f} V when WLEN rises at {start:.4g} s, "
                                 "not precharged")

    trip = waveform.first_crossing(time, waves["v(xcore.deta)"], vdd / 2, "rise", after=start, before=end,
                                   what="DETA")
    enable = waveform.first_crossing(time, waves["v(xcore.sae)"], vdd / 2, "rise", after=start, before=end,
                                     what="SAE")
    if trip >= enable:
        raise waveform.MeasError(f"SAE rose at {enable:.4g} s, before the detector switched at {trip:.4g} s")

    def split(at):
        return waveform.value_at(time, bitline, at) - waveform.value_at(time, complement, at)

    inside = (time >= start) & (time <= end)
    lowest = float(np.min(np.minimum(bitline[inside], complement[inside])))
    return split(trip), split(enable), enable - trip, vdd - lowest


def main():
    waves = waveform.load(waveform.run_dir() / "split.dat", COLUMNS)
    vdd = waveform.env_float("SIGNOFF_VDD")
    (first_start, first_end), (second_start, second_end) = windows(waves, vdd)
    replica, total, delay, swing = read(waves, vdd, first_start, first_end)
    _, safe_total, _, safe_swing = read(waves, vdd, second_start, second_end)

    driver = total - replica
    if driver <= 0:
        raise waveform.MeasError(f"the split fell from {replica * 1e3:.1f} to {total * 1e3:.1f} mV after the trip")
    if total <= 0 or safe_total <= 0:
        raise waveform.MeasError(f"splits of {total * 1e3:.1f} and {safe_total * 1e3:.1f} mV, the wrong sign")
    waveform.emit("split_mv", total * 1e3)
    waveform.emit("replica_mv", replica * 1e3)
    waveform.emit("driver_mv", driver * 1e3)
    waveform.emit("term_ratio", replica / driver)
    waveform.emit("sae_delay_ps", delay * 1e12)
    waveform.emit("split_safe_mv", safe_total * 1e3)
    waveform.emit("safe_over_fast", safe_total / total)
    waveform.emit("swing_over_split", max(swing / total, safe_swing / safe_total))


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"split: {error}")
