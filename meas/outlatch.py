#!/usr/bin/env python3
import sys

import waveform

RECORD_END = 11e-9     # t_end of benches/outlatch.sp
HIGH = 0.9             # share of VDD of a Q that holds a 1
COLUMNS = ["v(sao0)", "v(saob0)", "v(pgood)", "v(q0)", "v(agree0)"]


def reads(waves, vdd):
    """SA output 50% to Q 50% and to AGREE 50% in seconds, for the read of a 1 and the read of a 0."""
    time = waves.time
    half = vdd / 2
    result = []
    for output, edge in (("v(sao0)", "rise"), ("v(saob0)", "fall")):
        start = waveform.first_crossing(time, waves[output], half, "rise", after=time[0], what=output)
        q = waveform.first_crossing(time, waves["v(q0)"], half, edge, after=start, before=start + 1e-9, what="Q0")
        agree = waveform.first_crossing(time, waves["v(agree0)"], half, "rise", after=start, before=start + 1e-9,
                                        what="AGREE0")
        if agree < q:
            raise waveform.MeasError(f"AGREE0 rose at {agree:.4g} s, before Q0 moved at {q:.4g} s")
        result.append((q - start, agree - start))
    return result


def hold(waves, vdd):
    """Lowest Q0 from PGOOD falling to the end of the record, in volts."""
    time = waves.time
    down = waveform.first_crossing(time, waves["v(pgood)"], vdd / 2, "fall", after=time[0], what="PGOOD")
    level = waveform.value_at(time, waves["v(q0)"], down)
    if level < HIGH * vdd:
        raise waveform.MeasError(f"Q0 is at {level:.3f} V when PGOOD falls, so there is no 1 to hold")
    return float(waves["v(q0)"][time >= down].min())


def main():
    waves = waveform.load(waveform.run_dir() / "outlatch.dat", COLUMNS, until=RECORD_END)
    vdd = waveform.env_float("SIGNOFF_VDD")
    one, zero = reads(waves, vdd)
    waveform.emit("sao_to_q_ps", max(one[0], zero[0]) * 1e12)
    waveform.emit("sao_to_agree_ps", max(one[1], zero[1]) * 1e12)
    waveform.emit("q_hold_v", hold(waves, vdd))


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"outlatch: {error}")
