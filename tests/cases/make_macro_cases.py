import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "meas"))

import stimulus  # noqa: E402
from stimulus import EDGE, MASK  # noqa: E402

VDD = 1.8
RAMP = 50e-12
DONE_FALL = 0.4e-9
Q_TO_DONE = 0.8e-9
WLEN_DELAY = 0.5e-9


class Signal:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def go(self, time, level):
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + RAMP, level)]

    def at(self, time):
        previous = self.points[0]
        for point in self.points:
            if point[0] > time:
                span = point[0] - previous[0]
                share = (time - previous[0]) / span if span else 1.0
                return previous[1] + share * (point[1] - previous[1])
            previous = point
        return self.points[-1][1]


def record(schedule, bit_delay, extra=None, faults=(), steps=(), wlen_delay=lambda cycle: WLEN_DELAY):
    """bit_delay(cycle, bit) gives CLK 50% to Q bit 50% for reads. DONE stays low from PD until
    the first access after it completes, as in the macro."""
    clk, pd, done = Signal(0), Signal(1), Signal(0)
    vddp, wlen = Signal(0), Signal(0)
    q = [Signal(0) for _ in range(16)]

    events = []
    for number, (rise, fall) in enumerate(schedule.pd):
        if rise is not None:
            events += [(rise, pd, 1), (rise + 0.2e-9, done, 0)]
            if ("vddp_full", number) not in faults:
                events.append((rise + 5e-9, vddp, 0))
        events += [(fall, pd, 0), (fall + 2e-9, vddp, 1)]

    held = 0
    for index, cycle in enumerate(schedule.cycles):
        events += [(cycle.clk, clk, 1), (cycle.clk + cycle.high, clk, 0),
                   (cycle.clk50 + wlen_delay(cycle) - RAMP / 2, wlen, 1)]
        finish = cycle.clk50 + 1.0e-9
        if cycle.kind == "read":
            word = cycle.data
            if ("flip", index) in faults:
                word ^= 0x0008
            for bit in range(16):
                time = cycle.clk50 + bit_delay(cycle, bit) - RAMP / 2
                events.append((time, q[bit], (word >> bit) & 1))
                finish = max(finish, time + RAMP)
            held = word
        elif ("hold", index) in faults:
            for bit in range(16):
                events.append((cycle.clk50 + 1e-9, q[bit], 1 - ((held >> bit) & 1)))
        events.append((finish, wlen, 0))
        if ("swap", index) in faults:
            events += [(cycle.clk50 + DONE_FALL, done, 1), (finish + Q_TO_DONE, done, 0)]
        elif ("nodone", index) not in faults:
            events += [(cycle.clk50 + DONE_FALL, done, 0), (finish + Q_TO_DONE, done, 1)]
        else:
            events.append((cycle.clk50 + DONE_FALL, done, 0))
        if ("glitch", index) in faults:
            # The dip of the first controller: DONE low for 0.3 ns after CLK falls.
            fall = cycle.clk + cycle.high + 0.2e-9
            events += [(fall, done, 0), (fall + 0.3e-9, done, 1)]

    for time, signal, level in sorted(events, key=lambda event: event[0]):
        signal.go(time, level)

    times = sorted({point[0] for signal in [clk, pd, done, vddp, wlen, *q] for point in signal.points}
                   | {schedule.stop} | {step + offset for step in steps for offset in (-1e-12, 0.0)})
    columns = [("v(clk)", clk), ("v(pd)", pd), ("v(done)", done)]
    columns += [(f"v(q{bit})", q[bit]) for bit in range(16)]
    columns += [("v(xmacro.vddp)", vddp), ("v(xmacro.wlen)", wlen)]
    extra = extra or {}
    lines = [" ".join(["time"] + [name for name, _ in columns] + list(extra))]
    for time in times:
        values = [signal.at(time) * VDD for _, signal in columns] + [function(time) for function in extra.values()]
        stamp = f"{time:.12g}"
        if stamp != lines[-1].split()[0]:
            lines.append(" ".join([stamp] + [f"{value:.7g}" for value in values]))
    return "\n".join(lines) + "\n"


def handshake(flip_read=None):
    """A self-paced host: an access every 4 ns, inputs registered one access late."""
    clk, pd, done = Signal(0), Signal(1), Signal(0)
    we, a0, polarity = Signal(0), Signal(0), Signal(0)
    q = [Signal(0) for _ in range(16)]
    events = [(stimulus.HANDSHAKE_WAKE, pd, 0)]
    memory = {}
    reads = 0
    time = 8e-9
    while time < stimulus.HANDSHAKE_STOP - 4e-9:
        phase = min(int((time - stimulus.HANDSHAKE_WAKE) // stimulus.HANDSHAKE_PHASE), len(stimulus.HANDSHAKE_PHASES) - 1)
        write, address, data_polarity = stimulus.HANDSHAKE_PHASES[phase]
        events += [(time - 2e-9, we, write), (time - 2e-9, a0, address), (time - 2e-9, polarity, data_polarity)]
        events += [(time, clk, 1), (time + 0.5e-9, done, 0), (time + 0.6e-9, clk, 0), (time + 3.9e-9, done, 1)]
        if write:
            memory[address] = stimulus.handshake_word(data_polarity)
        elif address in memory:
            word = memory[address]
            if reads == flip_read:
                word ^= 0x0100
            reads += 1
            events += [(time + 1.5e-9, q[bit], (word >> bit) & 1) for bit in range(16)]
        time += 4e-9
    for moment, signal, level in sorted(events, key=lambda event: event[0]):
        signal.go(moment, level)

    columns = [("v(clk)", clk), ("v(pd)", pd), ("v(done)", done)] + [(f"v(q{bit})", q[bit]) for bit in range(16)]
    columns += [("v(we)", we), ("v(a0)", a0), ("v(polarity)", polarity)]
    times = sorted({point[0] for _, signal in columns for point in signal.points} | {stimulus.HANDSHAKE_STOP})
    lines = [" ".join(["time"] + [name for name, _ in columns])]
    for moment in times:
        stamp = f"{moment:.12g}"
        if stamp != lines[-1].split()[0]:
            lines.append(" ".join([stamp] + [f"{signal.at(moment) * VDD:.7g}" for _, signal in columns]))
    return "\n".join(lines) + "\n"


def ctrl_record(faults=()):
    """The controller bench: each access starts 0.3 ns after the later of CLK and PGOOD."""
    schedule = stimulus.ctrlwake()
    clk, pd, pgood = Signal(0), Signal(1), Signal(0)
    wlen, ready, done_ev = Signal(0), Signal(0), Signal(0)
    events = []
    for rise, fall in schedule.pd:
        if rise is not None:
            events += [(rise, pd, 1), (rise + 0.2e-9, ready, 0)]
        events.append((fall, pd, 0))
    for rise, fall in schedule.measure["pgood"]:
        events += [(rise, pgood, 1), (fall, pgood, 0)]

    for index, cycle in enumerate(schedule.cycles):
        events += [(cycle.clk, clk, 1), (cycle.clk + cycle.high, clk, 0), (cycle.clk50 + 0.3e-9, ready, 0)]
        if ("lose", index) in faults:
            continue
        power = schedule.measure["pgood"][index // 2][0] + RAMP / 2
        begin = max(cycle.clk50, power) + 0.3e-9
        if ("early", index) in faults:
            begin = power - 0.5e-9
        events += [(begin - RAMP / 2, wlen, 1), (begin + 1.5e-9, done_ev, 1), (begin + 1.8e-9, wlen, 0),
                   (begin + 3.3e-9, done_ev, 0), (begin + 3.6e-9, ready, 1)]
        if ("glitch", index) in faults:
            events += [(begin + 4.5e-9, ready, 0), (begin + 4.8e-9, ready, 1)]
    for moment, signal, level in sorted(events, key=lambda event: event[0]):
        signal.go(moment, level)

    columns = [("v(clk)", clk), ("v(pd)", pd), ("v(pgood)", pgood), ("v(wlen)", wlen), ("v(ready)", ready),
               ("v(done_ev)", done_ev)]
    times = sorted({point[0] for _, signal in columns for point in signal.points} | {schedule.stop})
    lines = [" ".join(["time"] + [name for name, _ in columns])]
    for moment in times:
        stamp = f"{moment:.12g}"
        if stamp != lines[-1].split()[0]:
            lines.append(" ".join([stamp] + [f"{signal.at(moment) * VDD:.7g}" for _, signal in columns]))
    return "\n".join(lines) + "\n"


def flat(delay):
    return lambda cycle, bit: delay


def main():
    checker = stimulus.checker()
    reads = [index for index, cycle in enumerate(checker.cycles) if cycle.kind == "read"]
    writes = [index for index, cycle in enumerate(checker.cycles) if cycle.kind == "write"]
    cases = {
        "macro_checker_good.dat": record(checker, flat(1.5e-9)),
        "macro_checker_flip.dat": record(checker, flat(1.5e-9), faults={("flip", reads[5])}),
        "macro_checker_nodone.dat": record(checker, flat(1.5e-9), faults={("nodone", reads[7])}),
        "macro_checker_hold.dat": record(checker, flat(1.5e-9), faults={("hold", writes[31])}),
        "macro_checker_glitch.dat": record(checker, flat(1.5e-9), faults={("glitch", reads[9])}),
        "macro_checker_swap.dat": record(checker, flat(1.5e-9), faults={("swap", reads[3])}),
    }

    # Access: the slowest bit is bit 9 of the address-15 rising read (2.0 ns), then reversed.
    def slow_at(target_address, target_data, slow):
        def delay(cycle, bit):
            base = 1.0e-9 + bit * 10e-12
            if cycle.address == target_address and cycle.data == target_data and bit == 9:
                return slow
            return base
        return delay

    # CLK to WLEN is 0.7 ns on the slow read and 0.5 ns on the others.
    def wlen_at(target_address, target_data):
        return lambda cycle: 0.7e-9 if (cycle.address, cycle.data) == (target_address, target_data) else WLEN_DELAY

    access = stimulus.access()
    cases["macro_access_late15.dat"] = record(access, slow_at(15, 0xFFFF, 2.0e-9), wlen_delay=wlen_at(15, 0xFFFF))
    cases["macro_access_late0.dat"] = record(access, slow_at(0, 0x0000, 2.0e-9), wlen_delay=wlen_at(0, 0x0000))

    wrong = stimulus.access()
    for cycle in wrong.cycles:
        cycle.data ^= MASK if cycle.kind == "read" and cycle.address == 0 else 0
    cases["macro_access_inverted.dat"] = record(wrong, flat(1.2e-9))

    wake = stimulus.wake()
    late = [index for index, cycle in enumerate(wake.cycles) if cycle.note.startswith("first after PD,")]
    cases["macro_wake_good.dat"] = record(wake, flat(1.5e-9))
    cases["macro_wake_full.dat"] = record(wake, flat(1.5e-9), faults={("vddp_full", 1)})
    cases["macro_wake_full_late.dat"] = record(wake, flat(1.5e-9), faults={("vddp_full", len(wake.pd) - 1)})
    cases["macro_wake_flip.dat"] = record(wake, flat(1.5e-9), faults={("flip", late[2])})

    duty = stimulus.duty()
    long_high = [index for index, cycle in enumerate(duty.cycles) if cycle.high > 5e-9 and cycle.kind == "read"]
    cases["macro_duty_good.dat"] = record(duty, flat(1.5e-9))
    cases["macro_duty_glitch.dat"] = record(duty, flat(1.5e-9), faults={("glitch", long_high[2])})
    cases["macro_duty_flip.dat"] = record(duty, flat(1.5e-9), faults={("flip", long_high[4])})

    cases["macro_ctrlwake_good.dat"] = ctrl_record()
    cases["macro_ctrlwake_lost.dat"] = ctrl_record(faults={("lose", 20)})
    cases["macro_ctrlwake_early.dat"] = ctrl_record(faults={("early", 40)})
    cases["macro_ctrlwake_glitch.dat"] = ctrl_record(faults={("glitch", 11)})

    pdcur = stimulus.pdcur()
    start, _ = pdcur.measure["window"]
    cases["macro_pdcur_good.dat"] = record(
        pdcur, flat(1.5e-9),
        extra={"i(vdd)": lambda t: -4.0e-6 if t >= start - 1e-9 else -1e-3,
               "i(vddc)": lambda t: -1.5e-6 if t >= start - 1e-9 else -1e-4},
        steps=[start - 1e-9])

    avgcur = stimulus.avgcur()
    window = avgcur.measure["window"]
    cases["macro_avgcur_good.dat"] = record(
        avgcur, flat(1.5e-9),
        extra={"i(vdd)": lambda t: -0.25e-3 if window[0] - 1e-9 <= t <= window[1] + 1e-9 else -5e-3},
        steps=[window[0] - 1e-9, window[1] + 1e-9 + 1e-12])

    wpattern = stimulus.wpattern()
    reads = [index for index, cycle in enumerate(wpattern.cycles) if cycle.kind == "read"]
    writes = [index for index, cycle in enumerate(wpattern.cycles) if cycle.kind == "write"]
    cases["macro_wpattern_good.dat"] = record(wpattern, flat(1.5e-9))
    cases["macro_wpattern_flip.dat"] = record(wpattern, flat(1.5e-9), faults={("flip", reads[1])})
    cases["macro_wpattern_hold.dat"] = record(wpattern, flat(1.5e-9), faults={("hold", writes[-1])})

    cases["macro_handshake_good.dat"] = handshake()
    cases["macro_handshake_flip.dat"] = handshake(flip_read=2)

    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
