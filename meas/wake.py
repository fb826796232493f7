import macro
import stimulus
import waveform
from stimulus import EDGE

EMPTY = 0.1   # VDDP must be below this when PD falls, or the wake-up did not start from an empty domain


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.wake()
    waves = macro.load("wake", schedule, ["v(xmacro.vddp)"])

    # Every wake-up starts from an empty VDDP.
    releases = []
    for rise, nominal in schedule.pd:
        if rise is None:
            continue
        fall = waveform.first_crossing(waves.time, waves["v(pd)"], vdd / 2, "fall", nominal - 1e-9,
                                       nominal + 1e-9, "PD")
        vddp = waveform.value_at(waves.time, waves["v(xmacro.vddp)"], fall)
        if vddp >= EMPTY:
            raise waveform.MeasError(f"VDDP is {vddp:.3f} V when PD falls at {fall:.4g} s, not below {EMPTY} V")
        releases.append((fall, vddp))
    pd_fall, vddp = releases[0]
    if abs(pd_fall - schedule.measure["pd_fall"] - EDGE / 2) > 1e-9:
        raise waveform.MeasError(f"the first PD release is at {pd_fall:.4g} s, not at the schedule's")

    # The wake-up time is that of the first wake-up, whose CLK comes 0.5 ns after PD falls.
    read = next(cycle for cycle in schedule.cycles if cycle.clk > pd_fall)
    previous = [cycle for cycle in schedule.cycles if cycle.clk < read.clk][-1].data
    _, last = macro.measured_read(waves, schedule, read, previous, vdd)

    wrong, hold, checked, missing = macro.compare_reads(waves, schedule, vdd)

    waveform.emit("t_wake_ns", (last - pd_fall) * 1e9)
    waveform.emit("vddp_at_release_mv", max(level for _, level in releases) * 1e3)
    waveform.emit("wake_errors", wrong + hold)
    waveform.emit("wake_missing_done", missing)
    waveform.emit("wake_bits_checked", checked)
    waveform.emit("done_glitches", macro.done_glitches(waves, macro.boundaries(schedule), vdd))


macro.run("wake", main)
