#!/usr/bin/env python3
import sys

import numpy as np

import waveform

RECORD_END = 16e-9     # t_end of benches/wldrv.sp
OFF_V = 0.1            # a wordline below this is off
ON = 0.9               # share of VDD of a wordline that is on when PD rises
ROWS = [f"v(wl{row})" for row in range(16)]
SELECTED = "v(wl0)"
REPLICAS = ["v(rwl)", "v(rwlf)"]
COLUMNS = ["v(wlen)", "v(stop)", "v(pd)", "i(vstop_meter)"] + ROWS + REPLICAS
STOP_WIRE_FF = 10      # cwire_stop in the deck


def access(waves, vdd):
    """WLEN to WL 50%, WL rise 10-90% and STOP to WL 50%, in seconds, for row 0 and each replica wordline."""
    time = waves.time
    enable = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "rise", after=time[0], what="WLEN")
    stop = waveform.first_crossing(time, waves["v(stop)"], vdd / 2, "rise", after=enable, what="STOP")
    close = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "fall", after=stop, what="WLEN")

    inside = (time >= time[0]) & (time <= close)
    for name in ROWS:
        if name != SELECTED and waves[name][inside].max() > OFF_V:
            raise waveform.MeasError(f"{name} reached {waves[name][inside].max():.3f} V while only row 0 was selected")

    figures = {}
    for name in [SELECTED] + REPLICAS:
        wave = waves[name]
        middle = waveform.first_crossing(time, wave, vdd / 2, "rise", after=enable, before=stop, what=name)
        low = waveform.first_crossing(time, wave, 0.1 * vdd, "rise", after=enable, before=middle, what=name)
        high = waveform.first_crossing(time, wave, 0.9 * vdd, "rise", after=middle, before=stop, what=name)
        fall = waveform.first_crossing(time, wave, vdd / 2, "fall", after=high, before=close, what=name)
        figures[name] = (middle - enable, high - low, fall - stop)
    return figures, stop


def stop_charge(waves, vdd, stop):
    """Charge into the STOP net over its first rise, in coulombs."""
    time = waves.time
    start = waveform.first_crossing(time, waves["v(stop)"], 0.05 * vdd, "rise", after=time[0], before=stop, what="STOP")
    end = waveform.first_crossing(time, waves["v(stop)"], 0.95 * vdd, "rise", after=stop, what="STOP")
    start, end = start - 0.1e-9, end + 0.3e-9
    return waveform.average(time, waves["i(vstop_meter)"], start, end) * (end - start)


def clamp(waves, vdd):
    """Time from PD 50% until every wordline is below OFF_V for the rest of the record, in seconds."""
    time = waves.time
    pd = waveform.first_crossing(time, waves["v(pd)"], vdd / 2, "rise", after=time[0], what="PD")
    last = pd
    for name in ROWS + REPLICAS:
        wave = waves[name]
        level = waveform.value_at(time, wave, pd)
        if level < ON * vdd:
            raise waveform.MeasError(f"{name} is at {level:.3f} V when PD rises, so its driver was never on")
        above = np.nonzero(wave > OFF_V)[0]
        index = above[-1]
        if index == time.size - 1:
            raise waveform.MeasError(f"{name} is still at {wave[-1]:.3f} V at the end of the record")
        last = max(last, waveform.crossings(time[index:index + 2], wave[index:index + 2], OFF_V, "fall")[0])
    return last - pd


def main():
    waves = waveform.load(waveform.run_dir() / "wldrv.dat", COLUMNS, until=RECORD_END)
    vdd = waveform.env_float("SIGNOFF_VDD")
    figures, stop = access(waves, vdd)
    row = figures[SELECTED]
    replicas = [figures[name] for name in REPLICAS]
    net = stop_charge(waves, vdd, stop) / vdd * 1e15

    waveform.emit("wlen_to_wl_ps", row[0] * 1e12)
    waveform.emit("wl_rise_ns", row[1] * 1e9)
    waveform.emit("stop_to_wl_ps", row[2] * 1e12)
    waveform.emit("wlen_to_rwl_ps", max(figure[0] for figure in replicas) * 1e12)
    waveform.emit("rwl_rise_ns", max(figure[1] for figure in replicas) * 1e9)
    waveform.emit("stop_to_rwl_ps", max(figure[2] for figure in replicas) * 1e12)
    # The done stage's two minimum gates stay in, about 1.5 fF.
    waveform.emit("stop_rows_ff", net - STOP_WIRE_FF)
    waveform.emit("wl_clamp_ns", clamp(waves, vdd) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"wldrv: {error}")
