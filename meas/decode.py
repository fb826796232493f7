import macro
import stimulus
import waveform


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.decode()
    waves = macro.load("decode", schedule)
    wrong, hold, checked, missing = macro.compare_reads(waves, schedule, vdd)

    waveform.emit("errors", wrong + hold)
    waveform.emit("missing_done", missing)
    waveform.emit("done_glitches", macro.done_glitches(waves, macro.boundaries(schedule), vdd))
    waveform.emit("bits_checked", checked)


macro.run("decode", main)
