import macro
import stimulus
import waveform


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.avgcur()
    waves = macro.load("avgcur", schedule, ["i(vdd)"])

    start, stop = schedule.measure["window"]
    current = -waveform.average(waves.time, waves["i(vdd)"], start, stop)
    wrong, hold, checked, missing = macro.compare_reads(waves, schedule, vdd)

    waveform.emit("i_avg_ma", current * 1e3)
    waveform.emit("errors", wrong + hold)


macro.run("avgcur", main)
