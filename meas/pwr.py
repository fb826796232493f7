#!/usr/bin/env python3
import sys

import waveform

RECORD_END = 33e-9     # t_end of benches/pwr.sp
EMPTY_V = 0.1          # VDDP below this is empty
UP = 0.95              # share of VDD that VDDP holds before PD
SETTLE = 1e-9          # the inrush and load windows close this long after PGOOD rises
COLUMNS = ["v(pd)", "v(vddp)", "v(pgood)", "v(clamp)", "v(wlen)", "i(vdd)", "i(vvddp_meter)"]
RESTORE = 1.5e-9      # the droop window runs this long past WLEN falling


def entry(waves, vdd):
    """PD rise to CLAMP 50%, PGOOD 50% and VDDP below EMPTY_V, in seconds."""
    time = waves.time
    start = waveform.value_at(time, waves["v(vddp)"], time[0])
    if start < UP * vdd:
        raise waveform.MeasError(f"VDDP starts at {start:.3f} V, not powered up")
    pd = waveform.first_crossing(time, waves["v(pd)"], vdd / 2, "rise", after=time[0], what="PD")
    clamp = waveform.first_crossing(time, waves["v(clamp)"], vdd / 2, "rise", after=pd, what="CLAMP")
    pgood = waveform.first_crossing(time, waves["v(pgood)"], vdd / 2, "fall", after=pd, what="PGOOD")
    empty = waveform.first_crossing(time, waves["v(vddp)"], EMPTY_V, "fall", after=pd, what="VDDP")
    return pd, clamp - pd, pgood - pd, empty - pd


def wake(waves, vdd, pd):
    """The time PGOOD rises; PD fall to PGOOD 50% and CLAMP 50%, in seconds; peak VDD current in
    amperes; the periphery's charge over VDD in farads; VDDP's share of VDD when PGOOD rises."""
    time = waves.time
    release = waveform.first_crossing(time, waves["v(pd)"], vdd / 2, "fall", after=pd, what="PD")
    level = waveform.value_at(time, waves["v(vddp)"], release)
    if level > EMPTY_V:
        raise waveform.MeasError(f"VDDP is at {level:.3f} V when PD falls, so the wake-up does not start empty")
    pgood = waveform.first_crossing(time, waves["v(pgood)"], vdd / 2, "rise", after=release, what="PGOOD")
    clamp = waveform.first_crossing(time, waves["v(clamp)"], vdd / 2, "fall", after=release, what="CLAMP")
    end = pgood + SETTLE
    inside = (time >= release) & (time <= end)
    # ngspice gives a source's current into its positive node, so the supply's output is -i(vdd).
    peak = float(-waves["i(vdd)"][inside].min())
    charge = waveform.average(time, waves["i(vvddp_meter)"], release, end) * (end - release)
    supply = waveform.value_at(time, waves["v(vddp)"], pgood) / vdd
    return pgood, pgood - release, clamp - release, peak, charge / vdd, supply


def droop(waves, vdd, pgood):
    """Largest drop of VDDP below its level at WLEN rising, through the write and its restore, in volts."""
    time = waves.time
    start = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "rise", after=pgood, what="WLEN")
    end = waveform.first_crossing(time, waves["v(wlen)"], vdd / 2, "fall", after=start, what="WLEN") + RESTORE
    if end > time[-1]:
        raise waveform.MeasError(f"the record ends {(end - time[-1]) * 1e9:.2f} ns before the restore does")
    level = waveform.value_at(time, waves["v(vddp)"], start)
    inside = (time >= start) & (time <= end)
    return level - float(waves["v(vddp)"][inside].min())


def main():
    waves = waveform.load(waveform.run_dir() / "pwr.dat", COLUMNS, until=RECORD_END)
    vdd = waveform.env_float("SIGNOFF_VDD")
    pd, clamp_on, pgood_off, empty = entry(waves, vdd)
    pgood, wake_time, clamp_off, inrush, load, supply = wake(waves, vdd, pd)
    waveform.emit("clamp_on_ps", clamp_on * 1e12)
    waveform.emit("pgood_off_ps", pgood_off * 1e12)
    waveform.emit("vddp_empty_ns", empty * 1e9)
    waveform.emit("wake_ns", wake_time * 1e9)
    waveform.emit("clamp_off_ns", clamp_off * 1e9)
    waveform.emit("inrush_ma", inrush * 1e3)
    waveform.emit("vddp_load_pf", load * 1e12)
    waveform.emit("vddp_at_pgood_pct", supply * 100)
    waveform.emit("droop_pct", droop(waves, vdd, pgood) / vdd * 100)


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"pwr: {error}")
