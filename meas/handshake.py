import macro
import stimulus
import waveform
from stimulus import EDGE, handshake_word


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    waves = waveform.load(waveform.run_dir() / "handshake.dat",
                          macro.BASE_NAMES + ["v(we)", "v(a0)", "v(polarity)"])
    if waves.time[-1] < stimulus.HANDSHAKE_STOP - 0.1e-9:
        raise waveform.MeasError(f"the record ends at {waves.time[-1]:.4g} s, before {stimulus.HANDSHAKE_STOP:.4g} s")

    def level(name, time):
        value = waveform.value_at(waves.time, waves[name], time)
        if abs(value - vdd / 2) < 0.3 * vdd:
            raise waveform.MeasError(f"{name} is {value:.3f} V at {time:.4g} s, neither low nor high")
        return int(value > vdd / 2)

    # Only accesses that have a full period's room before the record ends are judged.
    every_clock = waveform.crossings(waves.time, waves["v(clk)"], vdd / 2, "rise")
    clocks = every_clock[every_clock < waves.time[-1] - 10e-9]
    if clocks.size < 2:
        raise waveform.MeasError(f"{clocks.size} CLK edges in the record, so the host stalled")
    dones = waveform.crossings(waves.time, waves["v(done)"], vdd / 2, "rise")

    memory = {}
    errors = reads = after_write = hold = 0
    last_read = None
    previous_kind = None
    for index, clock in enumerate(clocks):
        write, address, polarity = level("v(we)", clock), level("v(a0)", clock), level("v(polarity)", clock)
        limit = clocks[index + 1] if index + 1 < len(clocks) else waves.time[-1]
        done = dones[(dones > clock) & (dones <= limit)]
        done = float(done[0]) if done.size else None

        if write:
            memory[address] = handshake_word(polarity)
            if last_read is not None:
                hold += 16 if done is None else bin(macro.word_at(waves, done, vdd) ^ last_read).count("1")
        elif address in memory:
            reads += 1
            after_write += previous_kind == "write"
            expected = memory[address]
            errors += 16 if done is None else bin(macro.word_at(waves, done, vdd) ^ expected).count("1")
            last_read = expected
        previous_kind = "write" if write else "read"

    marks = [(waves.time[0], "quiet"), (stimulus.HANDSHAKE_WAKE + EDGE / 2, "quiet")]
    marks += [(float(clock), "clk") for clock in every_clock]

    waveform.emit("errors", errors + hold)
    waveform.emit("hold_errors", hold)
    waveform.emit("reads_checked", reads)
    waveform.emit("reads_after_write", after_write)
    waveform.emit("accesses", len(clocks))
    waveform.emit("cycle_ns", (clocks[-1] - clocks[1]) / (len(clocks) - 2) * 1e9 if len(clocks) > 2 else float("nan"))
    waveform.emit("done_glitches", macro.done_glitches(waves, sorted(marks), vdd))


macro.run("handshake", main)
