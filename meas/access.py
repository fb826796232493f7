import macro
import stimulus
import waveform


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.access()
    waves = macro.load("access", schedule, ["v(xmacro.wlen)"])

    access = []
    q_to_done = []
    clk_to_wlen = []
    previous = None
    for cycle in schedule.cycles:
        if cycle.kind != "read":
            continue
        if cycle.note.startswith("measured"):
            done, last = macro.measured_read(waves, schedule, cycle, previous, vdd)
            wlen = waveform.first_crossing(waves.time, waves["v(xmacro.wlen)"], vdd / 2, "rise",
                                           cycle.clk, done, what="WLEN")
            access.append(last - cycle.clk50)
            q_to_done.append(done - last)
            clk_to_wlen.append(wlen - cycle.clk50)
        previous = cycle.data

    waveform.emit("t_access_ns", max(access) * 1e9)
    waveform.emit("t_access_best_ns", min(access) * 1e9)
    waveform.emit("q_to_done_ns", min(q_to_done) * 1e9)
    waveform.emit("clk_to_wlen_ns", max(clk_to_wlen) * 1e9)
    waveform.emit("done_glitches", macro.done_glitches(waves, macro.boundaries(schedule), vdd))


macro.run("access", main)
