import sys

import waveform
from stimulus import EDGE

Q_NAMES = [f"v(q{bit})" for bit in range(16)]
BASE_NAMES = ["v(clk)", "v(pd)", "v(done)"] + Q_NAMES


def load(name, schedule, extra=()):
    """The bench's record, which must reach the end of its schedule."""
    waves = waveform.load(waveform.run_dir() / f"{name}.dat", BASE_NAMES + list(extra))
    if waves.time[-1] < schedule.stop - 0.1e-9:
        raise waveform.MeasError(f"{waves.path}: the record ends at {waves.time[-1]:.4g} s, "
                                 f"before the schedule's end at {schedule.stop:.4g} s")
    return waves


def word_at(waves, time, vdd):
    word = 0
    for bit, name in enumerate(Q_NAMES):
        if waveform.value_at(waves.time, waves[name], time) > vdd / 2:
            word |= 1 << bit
    return word


def done_edge(waves, schedule, cycle, vdd):
    """DONE rising after this cycle's CLK and no later than the next CLK, or None."""
    stop = schedule.next_clk(cycle) + EDGE / 2
    times = waveform.crossings(waves.time, waves["v(done)"], vdd / 2, "rise")
    times = times[(times > cycle.clk50) & (times <= stop)]
    return float(times[0]) if times.size else None


def last_q_edge(waves, cycle, start_word, vdd, before):
    """Time of the last Q bit's 50% crossing towards cycle.data, every bit that must move."""
    moved = start_word ^ cycle.data
    if moved != 0xFFFF:
        raise waveform.MeasError(f"read at {cycle.clk:.4g} s: bits {~moved & 0xFFFF:#06x} do not move, so the "
                                 "read does not show every bit's access")
    last = None
    for bit, name in enumerate(Q_NAMES):
        edge = "rise" if cycle.data >> bit & 1 else "fall"
        time = waveform.first_crossing(waves.time, waves[name], vdd / 2, edge, cycle.clk50, before,
                                       what=f"Q{bit}")
        last = time if last is None else max(last, time)
    return last


def measured_read(waves, schedule, cycle, start_word, vdd):
    """DONE and the last Q edge of a read whose every bit moves, once its word is checked at DONE."""
    done = done_edge(waves, schedule, cycle, vdd)
    if done is None:
        raise waveform.MeasError(f"read at {cycle.clk:.4g} s: no DONE before the next CLK")
    word = word_at(waves, done, vdd)
    if word != cycle.data:
        raise waveform.MeasError(f"read at {cycle.clk:.4g} s returned {word:#06x}, not {cycle.data:#06x}")
    return done, last_q_edge(waves, cycle, start_word, vdd, before=done)


def compare_reads(waves, schedule, vdd):
    """Bits read wrong (Q sampled at DONE), Q bits that moved during writes, bits compared, DONEs missing."""
    wrong = hold = checked = missing = 0
    last_read = None
    for cycle in schedule.cycles:
        done = done_edge(waves, schedule, cycle, vdd)
        if done is None:
            missing += 1
        if cycle.kind == "read":
            checked += 16
            wrong += 16 if done is None else bin(word_at(waves, done, vdd) ^ cycle.data).count("1")
            last_read = cycle.data
        elif last_read is not None:
            if done is None:
                hold += 16
            else:
                hold += bin(word_at(waves, done, vdd) ^ last_read).count("1")
    return wrong, hold, checked, missing


def boundaries(schedule):
    """Times that open a window of allowed DONE edges, each with its kind."""
    marks = [(0.0, "quiet")]
    for rise, fall in schedule.pd:
        if rise is not None:
            marks.append((rise + EDGE / 2, "pd"))
        marks.append((fall + EDGE / 2, "quiet"))
    marks += [(cycle.clk50, "clk") for cycle in schedule.cycles]
    return sorted(marks)


def done_glitches(waves, marks, vdd, name="v(done)"):
    """DONE edges beyond one fall per accepted CLK edge or PD entry and one rise per access.

    After an accepted edge DONE may fall (if it was high) and rise once; after PD rises it may
    fall once; from PD falling to the first CLK it must not move. Every further crossing of VDD/2
    in a window counts, so a dip is two edges.
    """
    time = waves.time
    value = waves[name]
    edges = waveform.crossings(time, value, vdd / 2, "either")
    count = 0
    for index, (start, kind) in enumerate(marks):
        stop = marks[index + 1][0] if index + 1 < len(marks) else time[-1]
        if start < time[0] or start > time[-1]:
            raise waveform.MeasError(f"window at {start:.4g} s is outside the record")
        high = waveform.value_at(time, value, start) > vdd / 2
        allowed = {"clk": 2 if high else 1, "pd": 1 if high else 0, "quiet": 0}[kind]
        inside = int(((edges >= start) & (edges < stop)).sum())
        count += max(0, inside - allowed)
    return count


def slowest_done(waves, schedule, vdd):
    """Longest CLK 50% to DONE 50% of the accesses that raised DONE, leaving out wake-ups."""
    delays = []
    for cycle in schedule.cycles:
        done = done_edge(waves, schedule, cycle, vdd)
        if done is not None and not cycle.note.startswith("first after PD"):
            delays.append(done - cycle.clk50)
    if not delays:
        raise waveform.MeasError("no access outside a wake-up raised DONE")
    return max(delays)


def read_back(name, schedule):
    """Figures of a bench that writes words and reads them back: bits wrong, DONE edges, bits compared."""
    vdd = waveform.env_float("SIGNOFF_VDD")
    waves = load(name, schedule)
    wrong, hold, checked, missing = compare_reads(waves, schedule, vdd)

    waveform.emit("errors", wrong + hold)
    waveform.emit("missing_done", missing)
    waveform.emit("done_glitches", done_glitches(waves, boundaries(schedule), vdd))
    waveform.emit("bits_checked", checked)
    waveform.emit("slowest_done_ns", slowest_done(waves, schedule, vdd) * 1e9)


def run(name, measure):
    """Runs a measurement and ends a failed one with a one-line error."""
    try:
        measure()
    except waveform.MeasError as error:
        sys.exit(f"{name}: {error}")
