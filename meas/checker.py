import macro
import stimulus
import waveform


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.checker()
    waves = macro.load("checker", schedule)
    wrong, hold, checked, missing = macro.compare_reads(waves, schedule, vdd)
    glitches = macro.done_glitches(waves, macro.boundaries(schedule), vdd)

    waveform.emit("errors", wrong + hold)
    waveform.emit("read_errors", wrong)
    waveform.emit("hold_errors", hold)
    waveform.emit("missing_done", missing)
    waveform.emit("done_glitches", glitches)
    waveform.emit("bits_checked", checked)


macro.run("checker", main)
