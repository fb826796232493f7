import sys
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 10e-9          # 100 MHz
EDGE = 100e-12          # input rise and fall, 0-100%
SOURCE_OHMS = 100       # host driver impedance in series with every input
HOLD = 1e-9             # inputs change this long after the CLK rise that closed the latches
CLK_HIGH = 5e-9
WAKE_WAIT = 20e-9       # fixed-waveform wait for DONE after the first CLK of a wake-up
PD_FIRST_CLK = 0.5e-9   # first CLK after PD falls

CHECKERBOARD = 0x5555
MASK = 0xFFFF


@dataclass
class Cycle:
    clk: float           # CLK rise start (the 50% point is EDGE/2 later)
    kind: str            # "read" or "write"
    address: int
    data: int = 0        # written word, or the word a read must return
    note: str = ""
    high: float = CLK_HIGH

    @property
    def clk50(self):
        return self.clk + EDGE / 2


@dataclass
class Schedule:
    name: str
    stop: float
    cycles: list = field(default_factory=list)
    pd: list = field(default_factory=list)        # (rise, fall) pairs; PD is high from 0 to the first fall
    measure: dict = field(default_factory=dict)   # bench-specific windows

    def reads(self):
        return [cycle for cycle in self.cycles if cycle.kind == "read"]

    def writes(self):
        return [cycle for cycle in self.cycles if cycle.kind == "write"]

    def next_clk(self, cycle):
        later = [other.clk for other in self.cycles if other.clk > cycle.clk]
        return min(later) if later else self.stop

    def pd_level(self, time):
        high = True
        for rise, fall in self.pd:
            if rise is not None and time >= rise:
                high = True
            if time >= fall:
                high = False
        return high


def checkerboard_word(address, inverse=False):
    word = CHECKERBOARD if address % 2 == 0 else CHECKERBOARD ^ MASK
    return word ^ MASK if inverse else word


def unique_word(address):
    """A different word at every address: the address in the top nibble, and the rest unlike its neighbours."""
    return ((address << 12) | ((address ^ 0xF) << 8) | (((address * 5) & 0xF) << 4) | (address ^ 0xA)) & MASK


def _sequence(start, steps):
    """Cycles one period apart from start; steps are (kind, address, data) tuples."""
    return [Cycle(start + index * PERIOD, *step) for index, step in enumerate(steps)]


def checker():
    wake1 = 2e-9
    first = wake1 + PD_FIRST_CLK
    steps = [("write", a, checkerboard_word(a)) for a in range(16)]
    steps += [("read", a, checkerboard_word(a)) for a in range(16)]
    steps += [("write", a, checkerboard_word(a, inverse=True)) for a in range(16)]
    steps += [("read", a, checkerboard_word(a, inverse=True)) for a in range(16)]
    cycles = [Cycle(first, *steps[0], note="first after PD")]
    cycles += _sequence(first + WAKE_WAIT, steps[1:])
    pd_rise = cycles[-1].clk + PERIOD
    pd_fall = pd_rise + 40e-9
    after = [("read", a, checkerboard_word(a, inverse=True)) for a in range(16)]
    cycles.append(Cycle(pd_fall + PD_FIRST_CLK, *after[0], note="first after PD"))
    cycles += _sequence(pd_fall + PD_FIRST_CLK + WAKE_WAIT, after[1:])
    stop = cycles[-1].clk + PERIOD
    return Schedule("checker", stop, cycles, pd=[(None, wake1), (pd_rise, pd_fall)],
                    measure={"pd_window": (pd_rise, pd_fall)})


def decode():
    wake = 2e-9
    first = wake + WAKE_WAIT
    steps = [("write", a, unique_word(a)) for a in range(16)]
    steps += [("read", a, unique_word(a)) for a in range(16)]
    cycles = _sequence(first, steps)
    return Schedule("decode", cycles[-1].clk + PERIOD, cycles, pd=[(None, wake)])


# Write-pattern bench: words whose neighbouring bits are mostly equal, so that runs of columns
# pull the same bitline down side by side. Each is written over 0x0000, over 0xFFFF and over its
# own inverse, and read back.
PATTERN = 0x16F4


def wpattern():
    wake = 2e-9
    first = wake + PD_FIRST_CLK
    inverse = PATTERN ^ MASK
    steps = [
        ("write", 5, MASK), ("write", 12, MASK),
        ("write", 10, PATTERN), ("write", 5, inverse), ("write", 3, inverse), ("write", 12, PATTERN),
        ("read", 10, PATTERN), ("read", 5, inverse), ("read", 3, inverse), ("read", 12, PATTERN),
        ("write", 10, inverse), ("write", 5, PATTERN),
        ("read", 10, inverse), ("read", 5, PATTERN),
    ]
    cycles = [Cycle(first, *steps[0], note="first after PD")]
    cycles += _sequence(first + WAKE_WAIT, steps[1:])
    return Schedule("wpattern", cycles[-1].clk + PERIOD, cycles, pd=[(None, wake)])


def access():
    wake = 2e-9
    first = wake + WAKE_WAIT
    steps = [
        ("write", 0, 0x0000), ("write", 15, 0xFFFF),
        ("read", 15, 0xFFFF),
        ("read", 0, 0x0000, "measured: address 0, every bit falls"),
        ("read", 15, 0xFFFF, "measured: address 15, every bit rises"),
        ("write", 0, 0xFFFF), ("write", 15, 0x0000),
        ("read", 15, 0x0000, "measured: address 15, every bit falls"),
        ("read", 0, 0xFFFF, "measured: address 0, every bit rises"),
    ]
    cycles = _sequence(first, steps)
    return Schedule("access", cycles[-1].clk + PERIOD, cycles, pd=[(None, wake)])


def avgcur():
    wake = 2e-9
    first = wake + WAKE_WAIT
    steps = []
    for index in range(10):
        address = index % 16
        word = checkerboard_word(address, inverse=index % 4 >= 2)
        steps += [("write", address, word), ("read", address, word)]
    cycles = _sequence(first, steps)
    warm = cycles[4].clk
    return Schedule("avgcur", cycles[-1].clk + PERIOD, cycles, pd=[(None, wake)],
                    measure={"window": (warm, warm + 16 * PERIOD)})


# First CLK after PD falls in the later wake-ups of the wake bench. They span the PGOOD rise at
# ss, which comes about 8 to 9 ns after PD falls.
WAKE_FIRST_CLKS = [5e-9, 7e-9, 8e-9, 9e-9, 10e-9]
WAKE_PD = 20e-9          # long enough to empty VDDP at every corner
WAKE_SECOND = 20e-9      # second read after PD falls
WAKE_LENGTH = 30e-9      # PD falling to the next PD rise


def wake():
    wake1 = 2e-9
    first = wake1 + WAKE_WAIT
    word = 0xA5C3
    steps = [("write", 5, word), ("write", 6, word ^ MASK), ("read", 6, word ^ MASK)]
    cycles = _sequence(first, steps)
    pd_rise = cycles[-1].clk + PERIOD
    pd_fall = pd_rise + 40e-9
    pd = [(None, wake1), (pd_rise, pd_fall)]
    cycles.append(Cycle(pd_fall + PD_FIRST_CLK, "read", 5, word, "first after PD"))
    cycles.append(Cycle(pd_fall + WAKE_SECOND, "read", 6, word ^ MASK))

    # Each later wake-up reads words 5 and 6 in turn, so every Q bit moves on each read.
    fall = pd_fall
    for index, delay in enumerate(WAKE_FIRST_CLKS):
        rise = fall + WAKE_LENGTH
        fall = rise + WAKE_PD
        pd.append((rise, fall))
        cycles.append(Cycle(fall + delay, "read", 5, word, f"first after PD, {delay * 1e9:g} ns"))
        cycles.append(Cycle(fall + WAKE_SECOND, "read", 6, word ^ MASK))
    return Schedule("wake", fall + WAKE_LENGTH, cycles, pd=pd, measure={"pd_fall": pd_fall})


# Duty bench: CLK high 1 ns, then 9 ns, in 10 ns cycles. Consecutive reads return opposite
# words, so every Q bit moves on each read.
DUTY_HIGHS = [1e-9, 9e-9]


def duty():
    wake = 2e-9
    first = wake + PD_FIRST_CLK
    cycles = [Cycle(first, "write", 15, 0x0F0F, "first after PD")]
    start = first + WAKE_WAIT
    for phase, high in enumerate(DUTY_HIGHS):
        base = 8 * phase
        words = [checkerboard_word(address, inverse=phase == 1) for address in range(4)]
        steps = [("write", base + address, words[address]) for address in range(4)]
        steps += [("read", base + address, words[address]) for address in (0, 1, 2, 3, 0, 1)]
        steps += [("write", base + 1, words[0]), ("read", base + 1, words[0]), ("read", base + 3, words[3]),
                  ("read", base + 2, words[2])]
        for step in steps:
            cycles.append(Cycle(start, *step, high=high))
            start += PERIOD
    return Schedule("duty", start, cycles, pd=[(None, wake)])


def pdcur():
    wake1 = 2e-9
    first = wake1 + WAKE_WAIT
    steps = [("write", 0, CHECKERBOARD), ("write", 1, CHECKERBOARD ^ MASK), ("read", 0, CHECKERBOARD)]
    cycles = _sequence(first, steps)
    pd_rise = cycles[-1].clk + PERIOD
    stop = pd_rise + 80e-9
    return Schedule("pdcur", stop, cycles, pd=[(None, wake1), (pd_rise, stop + 1e-9)],
                    measure={"pd_rise": pd_rise, "window": (stop - 21e-9, stop - 1e-9)})


# Controller bench: in each of 41 wake-ups the first CLK rises from 1 ns before to 1 ns after
# PGOOD, in 50 ps steps, and a second CLK follows once DONE is back.
CTRL_OFFSETS = [(index - 20) * 50e-12 for index in range(41)]
CTRL_PGOOD = 6e-9        # PD falling to PGOOD rising
CTRL_SECOND = 20e-9      # PD falling to the second CLK
CTRL_SECOND_HIGH = 5e-9  # the second access ends with CLK still high
CTRL_LENGTH = 30e-9      # PD falling to the next PD rise
CTRL_PD = 4e-9
CTRL_PGOOD_FALL = 0.1e-9  # PD rising to PGOOD falling


def ctrlwake():
    fall = 2e-9
    cycles = []
    pd = [(None, fall)]
    pgood = []
    for index, offset in enumerate(CTRL_OFFSETS):
        cycles.append(Cycle(fall + CTRL_PGOOD + offset, "read", 0, 0, f"first after PD, {offset * 1e9:+.2f} ns",
                            high=2e-9))
        cycles.append(Cycle(fall + CTRL_SECOND, "read", 0, 0, high=CTRL_SECOND_HIGH))
        rise = fall + CTRL_LENGTH
        if index + 1 == len(CTRL_OFFSETS):
            pgood.append((fall + CTRL_PGOOD, rise + 10e-9))
            break
        pgood.append((fall + CTRL_PGOOD, rise + CTRL_PGOOD_FALL))
        fall = rise + CTRL_PD
        pd.append((rise, fall))
    return Schedule("ctrlwake", rise, cycles, pd=pd, measure={"pgood": pgood})


def ctrlwake_spice():
    schedule = ctrlwake()
    points = [(0.0, 0)]
    for rise, fall in schedule.measure["pgood"]:
        points += [(rise, 1), (fall, 0)]
    return spice(schedule) + "\n".join(_source("pgood", "PGOOD_IN", points)) + "\n"


SCHEDULES = {"checker": checker, "decode": decode, "access": access, "avgcur": avgcur,
             "wake": wake, "pdcur": pdcur, "duty": duty, "wpattern": wpattern}


# Handshake bench: CLK follows DONE through a buffer, so the host register's inputs change by
# phases of fixed length, each long enough for several self-timed accesses.

HANDSHAKE_PHASE = 12e-9
HANDSHAKE_WAKE = 2e-9
HANDSHAKE_PHASES = [
    # WE, A0, data polarity (0 gives 0xAAAA, 1 gives 0x5555)
    (1, 0, 0),
    (1, 1, 1),
    (0, 0, 0),   # first read comes straight after a write
    (0, 1, 0),
    (1, 1, 0),
    (0, 1, 0),   # read of the address just written
    (0, 0, 0),
]
HANDSHAKE_STOP = HANDSHAKE_WAKE + len(HANDSHAKE_PHASES) * HANDSHAKE_PHASE
HANDSHAKE_FIRST_HIGH = 1e-9     # the host's first CLK after PD, which DONE cannot raise


def handshake_word(polarity):
    return 0x5555 if polarity else 0xAAAA


def handshake_spice():
    def points(index):
        return [(0.0, HANDSHAKE_PHASES[0][index])] + [
            (HANDSHAKE_WAKE + number * HANDSHAKE_PHASE, phase[index])
            for number, phase in enumerate(HANDSHAKE_PHASES)]

    lines = ["* generated by meas/stimulus.py for the handshake bench; do not edit",
             f".param t_stop={HANDSHAKE_STOP * 1e9:.4f}n"]
    lines += _source("pd", "PD", [(0.0, 1), (HANDSHAKE_WAKE, 0)])
    first = HANDSHAKE_WAKE + PD_FIRST_CLK
    lines += _source("first", "FIRST", [(0.0, 0), (first, 1), (first + HANDSHAKE_FIRST_HIGH, 0)])
    lines += _source("next_we", "WE_NEXT", points(0))
    lines += _source("next_a0", "A0_NEXT", points(1))
    lines += _source("next_polarity", "POLARITY_NEXT", points(2))
    return "\n".join(lines) + "\n"


# SPICE sources

def _pwl(points):
    """points: (time, level 0 or 1), in time order; each change gets an EDGE-long ramp."""
    out = [(0.0, points[0][1])]
    for time, level in points[1:]:
        if level == out[-1][1]:
            continue
        if time <= out[-1][0]:
            raise ValueError(f"input changes at {time:.4g} s overlap the previous edge")
        out.append((time, out[-1][1]))
        out.append((time + EDGE, level))
    return out


def _source(name, node, points, columns=4):
    values = _pwl(points)
    tokens = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in values]
    lines = [f"v{name} {node}_host 0 pwl("]
    for index in range(0, len(tokens), columns):
        lines.append("+ " + " ".join(tokens[index:index + columns]))
    lines.append("+ )")
    lines.append(f"r{name} {node}_host {node} {SOURCE_OHMS}")
    return lines


def spice(schedule):
    clk = [(0.0, 0)]
    for cycle in schedule.cycles:
        clk += [(cycle.clk, 1), (cycle.clk + cycle.high, 0)]

    def held(value_of):
        points = [(0.0, value_of(schedule.cycles[0]))]
        for previous, cycle in zip(schedule.cycles, schedule.cycles[1:]):
            points.append((previous.clk + HOLD, value_of(cycle)))
        return points

    pd = [(0.0, 1)]
    for rise, fall in schedule.pd:
        if rise is not None:
            pd.append((rise, 1))
        pd.append((fall, 0))

    lines = [f"* generated by meas/stimulus.py for the {schedule.name} bench; do not edit",
             f".param t_stop={schedule.stop * 1e9:.4f}n"]
    lines += _source("clk", "CLK", clk)
    lines += _source("pd", "PD", pd)
    lines += _source("we", "WE", held(lambda cycle: int(cycle.kind == "write")))
    for bit in range(4):
        lines += _source(f"a{bit}", f"A{bit}", held(lambda cycle, bit=bit: (cycle.address >> bit) & 1))
    for bit in range(16):
        lines += _source(f"d{bit}", f"D{bit}",
                         held(lambda cycle, bit=bit: (cycle.data >> bit) & 1 if cycle.kind == "write" else 0))
    return "\n".join(lines) + "\n"


def state_spice(rows=16, columns=16, bits=16):
    """Start state of the macro's storage: every Q latch and every array cell at 0.

    ngspice holds each .ic node through every iteration of the operating point by clearing its
    matrix row, a scan over all 22,000 nodes for each node set. So each output latch gets one
    .ic node (its other node follows through the latch), and each array cell gets a 1 kohm pull
    from Q to 0 V instead, present only while INIT is high. Against it a cell's minimum pull-up
    cannot hold Q high, so the operating point has the one solution Q = 0; from 20 ps on the
    source carries no current.
    """
    lines = ["* generated by meas/stimulus.py: start state of the whole-macro benches; do not edit"]
    for bit in range(bits):
        lines.append(f".ic v(xmacro.xout.xbit{bit}.QL)=0")
    lines.append("vinit INIT 0 PWL(0 1 10p 1 20p 0)")
    for row in range(rows):
        for column in range(columns):
            node = f"xmacro.xarray.xcell_{row}_{column}.Q"
            lines.append(f"binit_{row}_{column} {node} 0 I=v(INIT)*v({node})*1m")
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in SCHEDULES.items():
        (folder / f"{name}.inc").write_text(spice(make()))
    (folder / "handshake.inc").write_text(handshake_spice())
    (folder / "state.inc").write_text(state_spice())
    (folder / "ctrlwake.inc").write_text(ctrlwake_spice())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "benches" / "stim")
