import macro
import stimulus
import waveform

EMPTY = 0.1


def main():
    schedule = stimulus.pdcur()
    waves = macro.load("pdcur", schedule, ["v(xmacro.vddp)", "i(vdd)", "i(vddc)"])

    start, stop = schedule.measure["window"]
    vddp = waveform.value_at(waves.time, waves["v(xmacro.vddp)"], start)
    if vddp >= EMPTY:
        raise waveform.MeasError(f"VDDP is {vddp:.3f} V at the start of the window, not below {EMPTY} V")

    # Supply currents flow out of the sources' positive terminals, so ngspice reports them negative.
    vdd_current = -waveform.average(waves.time, waves["i(vdd)"], start, stop)
    vddc_current = -waveform.average(waves.time, waves["i(vddc)"], start, stop)

    waveform.emit("i_pd_ua", (vdd_current + vddc_current) * 1e6)
    waveform.emit("i_pd_vdd_ua", vdd_current * 1e6)
    waveform.emit("i_pd_vddc_ua", vddc_current * 1e6)


macro.run("pdcur", main)
