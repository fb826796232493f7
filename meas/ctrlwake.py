import macro
import stimulus
import waveform
from stimulus import EDGE

NAMES = ["v(clk)", "v(pd)", "v(pgood)", "v(wlen)", "v(ready)", "v(done_ev)"]


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.ctrlwake()
    waves = waveform.load(waveform.run_dir() / "ctrlwake.dat", NAMES)
    if waves.time[-1] < schedule.stop - 0.1e-9:
        raise waveform.MeasError(f"{waves.path}: the record ends at {waves.time[-1]:.4g} s, "
                                 f"before the schedule's end at {schedule.stop:.4g} s")
    time = waves.time
    starts = waveform.crossings(time, waves["v(wlen)"], vdd / 2, "rise")
    good = waveform.crossings(time, waves["v(pgood)"], vdd / 2, "rise")

    # Each wake-up runs from PD falling to the next PD rise and holds two accepted edges.
    releases = [fall + EDGE / 2 for _, fall in schedule.pd]
    ends = [rise + EDGE / 2 for rise, _ in schedule.pd if rise is not None] + [schedule.stop]
    if len(releases) != len(stimulus.CTRL_OFFSETS):
        raise waveform.MeasError(f"{len(releases)} wake-ups in the schedule, not {len(stimulus.CTRL_OFFSETS)}")
    lost = extra = early = 0
    for release, end in zip(releases, ends):
        clocks = [cycle for cycle in schedule.cycles if release < cycle.clk < end]
        inside = starts[(starts > release) & (starts < end)]
        lost += max(0, len(clocks) - inside.size)
        extra += max(0, inside.size - len(clocks))
        power = good[(good > release) & (good < end)]
        if power.size != 1:
            raise waveform.MeasError(f"PGOOD rises {power.size} times in the wake-up at {release:.4g} s")
        early += int((inside < power[0]).sum())

    waveform.emit("lost_edges", lost)
    waveform.emit("extra_starts", extra)
    waveform.emit("early_starts", early)
    waveform.emit("ready_glitches", macro.done_glitches(waves, macro.boundaries(schedule), vdd, "v(ready)"))
    waveform.emit("wakeups", len(releases))


macro.run("ctrlwake", main)
