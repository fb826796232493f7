from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
STEP = 10e-12
HEADER = ["time", "v(wlen)", "v(bl0)", "v(blb0)", "v(xcore.rbl)", "v(xcore.deta)", "v(xcore.sae)"]


def write(name, rows):
    lines = [" ".join(f"{field:>18}" for field in HEADER)]
    lines += [" ".join(f"{value:18.10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def step(time, at, width=0.1e-9):
    return VDD * min(1.0, max(0.0, (time - at) / width + 0.5))


# Two reads. In each, WLEN is high from `open` to `close`, BLB0 falls at `rate` from `start` until
# `stop` and recovers when WLEN falls, and DETA and SAE cross VDD/2 at `trip` and `enable`.
# First read: 2 V/ns from 0.5 ns, DETA at 0.8 ns, SAE at 0.9 ns, so the split is 600 mV at the trip
# and 800 mV at SAE (replica 600, driver 200, ratio 3, delay 100 ps); BLB0 stops at 1.0 ns, 1.0 V
# down, a swing of 1.25 splits. Second read: 2 V/ns from 5.5 ns, SAE at 6.1 ns, so 1200 mV, 1.5
# times the first; BLB0 stops at 6.2 ns, 1.4 V down, 1.17 splits.
FIRST = dict(open=0.3e-9, close=2.3e-9, start=0.5e-9, rate=2e9, stop=1.0e-9, trip=0.8e-9, enable=0.9e-9)
SECOND = dict(open=5.3e-9, close=7.3e-9, start=5.5e-9, rate=2e9, stop=6.2e-9, trip=6.0e-9, enable=6.1e-9)


def read(time, open, close, start, rate, stop, trip, enable):
    """WLEN, BLB0, RBL, DETA and SAE of one read, or None outside it."""
    if not open - 0.2e-9 <= time < close + 1.5e-9:
        return None
    wlen = step(time, open) * (1 - step(time, close) / VDD)
    drop = rate * min(max(0.0, time - start), max(0.0, stop - start))
    if time > close:
        drop *= max(0.0, 1 - (time - close) / 1e-9)
    rbl = VDD - VDD * min(1.0, max(0.0, (time - start) / (2 * (trip - start))))
    if time > close:
        rbl = VDD
    deta = step(time, trip) * (1 - step(time, close) / VDD)
    sae = step(time, enable) * (1 - step(time, close) / VDD)
    return wlen, VDD - drop, rbl, deta, sae


def rows(first=FIRST, second=SECOND, bitline_start=VDD, pulses=2):
    result = []
    for index in range(int(round(8e-9 / STEP)) + 1):
        time = index * STEP
        values = read(time, **first)
        if values is None and pulses > 1:
            values = read(time, **second)
        if values is None:
            values = (0.0, VDD, VDD, 0.0, 0.0)
        wlen, complement, rbl, deta, sae = values
        bitline = bitline_start if time <= first["open"] + 0.1e-9 else VDD
        result.append([time, wlen, bitline, complement, rbl, deta, sae])
    return result


write("split_known.dat", rows())
write("split_first_swings_more.dat", rows(first=dict(FIRST, stop=1.2e-9)))
write("split_second_swings_more.dat", rows(second=dict(SECOND, stop=6.6e-9)))
write("split_early_sae.dat", rows(first=dict(FIRST, enable=0.7e-9)))
write("split_noprecharge.dat", rows(bitline_start=1.0))
write("split_one_read.dat", rows(pulses=1))
write("split_nodeta.dat", [row[:5] + [0.0] + row[6:] for row in rows()])
known = rows()
write("split_truncated.dat", known[:300] + [known[300][:4]])
lines = (HERE / "split_known.dat").read_text().splitlines()
lines[50] = lines[50].replace("e-", "x-", 1)
(HERE / "split_garbled.dat").write_text("\n".join(lines) + "\n")
