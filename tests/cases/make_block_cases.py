from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8


def ramps(*points):
    """A piecewise-linear signal from (time, value) points, flat outside them."""
    return list(points)


def write(name, signals, end, cut=None):
    """Every signal sampled at the union of all breakpoints, so that each crossing is exact."""
    # Breakpoints are rounded to 1 fs, so that sums such as 0.55 + 0.2 - 0.05 ns give no near-twin stamps.
    times = sorted({0.0, end} | {round(time, 15) for points in signals.values() for time, _ in points})
    columns = []
    for points in signals.values():
        x = [time for time, _ in points]
        y = [value for _, value in points]
        columns.append(np.interp(times, x, y))
    lines = [" ".join(f"{name:<16}" for name in ["time", *signals])]
    for index, time in enumerate(times):
        lines.append(" ".join(f"{value: .8e}" for value in [time] + [column[index] for column in columns]))
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = cut(text)
    (HERE / name).write_text(text)


# WLDRV
# WLEN rises through 50% at 0.55 ns and STOP at 1.55 ns. WL0 crosses 50% 200 ps after WLEN, rises
# 10-90% in 80 ps and falls 100 ps after STOP. RWL: 220 ps, 0.08 ns, 120 ps. RWLF: 250 ps, 0.16 ns,
# 100 ps. So the worst replica figures come from different wordlines: 250 ps, 0.16 ns and 120 ps.
# The STOP meter carries a triangle of 100 fC, which is 55.56 fF at 1.8 V, or 45.56 fF without the
# 10 fF wire. PD rises through 50% at 4.05 ns and WL5 passes 0.1 V last, at 4.47 ns: 0.42 ns.

NS = 1e-9
WLDRV_END = 16 * NS


def wordline(rise, rise_time, fall, on_again=3.2 * NS, off=4.2 * NS, off_time=0.1 * NS):
    return ramps((0, 0), (rise, 0), (rise + rise_time, VDD), (fall, VDD), (fall + 0.1 * NS, 0),
                 (on_again, 0), (on_again + 0.1 * NS, VDD), (off, VDD), (off + off_time, 0))


def wldrv_signals():
    ramp_start = 0.55 * NS + 0.2 * NS - 0.05 * NS
    signals = {
        "v(wlen)": ramps((0, 0), (0.5 * NS, 0), (0.6 * NS, VDD), (2.2 * NS, VDD), (2.3 * NS, 0),
                         (3.0 * NS, 0), (3.1 * NS, VDD)),
        "v(stop)": ramps((0, 0), (1.5 * NS, 0), (1.6 * NS, VDD), (2.2 * NS, VDD), (2.3 * NS, 0)),
        "v(pd)": ramps((0, 0), (4.0 * NS, 0), (4.1 * NS, VDD)),
        "i(vstop_meter)": ramps((0, 0), (1.5 * NS, 0), (1.55 * NS, 2e-3), (1.6 * NS, 0)),
    }
    for row in range(16):
        if row == 0:
            signals["v(wl0)"] = wordline(ramp_start, 0.1 * NS, 1.6 * NS)
        else:
            signals[f"v(wl{row})"] = ramps((0, 0), (3.2 * NS, 0), (3.3 * NS, VDD), (4.2 * NS, VDD), (4.3 * NS, 0))
    signals["v(wl5)"] = ramps((0, 0), (3.2 * NS, 0), (3.3 * NS, VDD), (4.3 * NS, VDD), (4.48 * NS, 0))
    signals["v(rwl)"] = wordline(ramp_start + 0.02 * NS, 0.1 * NS, 1.62 * NS)
    signals["v(rwlf)"] = wordline(0.7 * NS, 0.2 * NS, 1.6 * NS)
    return signals


def wldrv_cases():
    write("wldrv_known.dat", wldrv_signals(), WLDRV_END)

    signals = wldrv_signals()
    signals["v(rwl)"], signals["v(rwlf)"] = signals["v(rwlf)"], signals["v(rwl)"]
    write("wldrv_replicas_swapped.dat", signals, WLDRV_END)

    signals = wldrv_signals()
    signals["v(wl7)"] = ramps((0, 0), (3.2 * NS, 0), (3.3 * NS, VDD))
    write("wldrv_stuck.dat", signals, WLDRV_END)

    signals = wldrv_signals()
    signals["v(wl3)"] = ramps((0, 0), (0.7 * NS, 0), (0.8 * NS, 0.5), (2.0 * NS, 0.5), (2.1 * NS, 0),
                              (3.2 * NS, 0), (3.3 * NS, VDD), (4.2 * NS, VDD), (4.3 * NS, 0))
    write("wldrv_two_rows.dat", signals, WLDRV_END)

    signals = wldrv_signals()
    signals["v(wl9)"] = ramps((0, 0))
    write("wldrv_row_off.dat", signals, WLDRV_END)

    signals = wldrv_signals()
    signals["v(wl0)"] = [(time, VDD - value) for time, value in signals["v(wl0)"]]
    write("wldrv_inverted.dat", signals, WLDRV_END)

    write("wldrv_short.dat", wldrv_signals(), 10 * NS)
    write("wldrv_garbled.dat", wldrv_signals(), WLDRV_END,
          cut=lambda text: text.replace("e-09", "e-O9", 1))


# OUTLATCH
# SAO0 rises through 50% at 0.55 ns: Q0 follows 350 ps later and AGREE0 500 ps later. SAOB0 rises
# through 50% at 2.55 ns: Q0 falls 380 ps later and AGREE0 rises 450 ps later. The worst figures,
# 380 and 500 ps, come from different reads. Q0 holds 1.8 V through PGOOD low.

OUTLATCH_END = 11 * NS


def pulse(start, width=1.0 * NS):
    return [(start, 0), (start + 0.1 * NS, VDD), (start + width, VDD), (start + width + 0.1 * NS, 0)]


def outlatch_signals(q_floor=VDD):
    return {
        "v(sao0)": ramps((0, 0), *pulse(0.5 * NS), *pulse(4.5 * NS)),
        "v(saob0)": ramps((0, 0), *pulse(2.5 * NS), *pulse(7.5 * NS)),
        "v(pgood)": ramps((0, VDD), (6.5 * NS, VDD), (6.6 * NS, 0), (9.5 * NS, 0), (9.6 * NS, VDD)),
        "v(q0)": ramps((0, 0), (0.85 * NS, 0), (0.95 * NS, VDD), (2.88 * NS, VDD), (2.98 * NS, 0),
                       (4.85 * NS, 0), (4.95 * NS, VDD), (7.6 * NS, VDD), (7.7 * NS, q_floor), (8.6 * NS, q_floor),
                       (8.7 * NS, VDD)),
        "v(agree0)": ramps((0, 0), (1.0 * NS, 0), (1.1 * NS, VDD), (1.6 * NS, VDD), (1.7 * NS, 0),
                           (2.95 * NS, 0), (3.05 * NS, VDD), (3.6 * NS, VDD), (3.7 * NS, 0)),
    }


def outlatch_cases():
    write("outlatch_known.dat", outlatch_signals(), OUTLATCH_END)
    write("outlatch_droop.dat", outlatch_signals(q_floor=1.0), OUTLATCH_END)

    signals = outlatch_signals()
    signals["v(sao0)"], signals["v(saob0)"] = signals["v(saob0)"], signals["v(sao0)"]
    write("outlatch_swapped.dat", signals, OUTLATCH_END)

    signals = outlatch_signals()
    signals["v(agree0)"] = ramps((0, 0), (0.6 * NS, 0), (0.7 * NS, VDD), (1.6 * NS, VDD), (1.7 * NS, 0),
                                 (2.95 * NS, 0), (3.05 * NS, VDD), (3.6 * NS, VDD), (3.7 * NS, 0))
    write("outlatch_early_agree.dat", signals, OUTLATCH_END)

    write("outlatch_short.dat", outlatch_signals(), 9 * NS)
    write("outlatch_garbled.dat", outlatch_signals(), OUTLATCH_END,
          cut=lambda text: text.replace("e-09", "e-0$", 2).replace("e-0$", "e-09", 1))


# PWR
# PD rises through 50% at 1.05 ns: CLAMP follows 100 ps later, PGOOD falls 150 ps later, and VDDP,
# falling from 1.8 V at 0.2 V/ns, passes 0.1 V 8.5 ns later. PD falls through 50% at 16.05 ns: VDDP
# ramps from 16.5 to 22.5 ns, PGOOD rises 7.0 ns and CLAMP falls 7.2 ns after PD. The VDD current
# peaks at 1.5 mA inside the wake-up, and a 3 mA spike after PGOOD + 1 ns is left out. 0.3 mA into
# the periphery for 6 ns is 1.8 pC, or 1.0 pF at 1.8 V. The write's WLEN runs from 28.05 to 30.05 ns
# and VDDP dips by 90 mV, 5.0% of VDD, 0.25 ns after it.

PWR_END = 33 * NS


def pwr_signals(vddp_start=VDD, refill=0.0):
    return {
        "v(pd)": ramps((0, 0), (1.0 * NS, 0), (1.1 * NS, VDD), (16.0 * NS, VDD), (16.1 * NS, 0)),
        "v(vddp)": ramps((0, vddp_start), (1.05 * NS, vddp_start), (10.05 * NS, 0), (14.0 * NS, 0),
                         (16.0 * NS, refill), (16.5 * NS, refill), (22.5 * NS, VDD), (30.05 * NS, VDD),
                         (30.3 * NS, VDD - 0.09), (30.6 * NS, VDD)),
        "v(pgood)": ramps((0, VDD), (1.15 * NS, VDD), (1.25 * NS, 0), (23.0 * NS, 0), (23.1 * NS, VDD)),
        "v(clamp)": ramps((0, 0), (1.1 * NS, 0), (1.2 * NS, VDD), (23.2 * NS, VDD), (23.3 * NS, 0)),
        "v(wlen)": ramps((0, 0), (28.0 * NS, 0), (28.1 * NS, VDD), (30.0 * NS, VDD), (30.1 * NS, 0)),
        "i(vdd)": ramps((0, 0), (16.5 * NS, 0), (17.0 * NS, -1.5e-3), (17.5 * NS, 0), (27.9 * NS, 0),
                        (28.0 * NS, -3e-3), (28.1 * NS, 0)),
        "i(vvddp_meter)": ramps((0, 0), (16.49 * NS, 0), (16.5 * NS, 0.3e-3), (22.5 * NS, 0.3e-3), (22.51 * NS, 0)),
    }


def pwr_cases():
    write("pwr_known.dat", pwr_signals(), PWR_END)
    write("pwr_not_empty.dat", pwr_signals(refill=0.5), PWR_END)
    write("pwr_not_up.dat", pwr_signals(vddp_start=1.0), PWR_END)

    signals = pwr_signals()
    signals["v(pgood)"], signals["v(clamp)"] = signals["v(clamp)"], signals["v(pgood)"]
    write("pwr_swapped.dat", signals, PWR_END)

    write("pwr_short.dat", pwr_signals(), 24 * NS)
    write("pwr_garbled.dat", pwr_signals(), PWR_END, cut=lambda text: text.replace("e-08", "e-0B", 1))


# WMARGIN
# WLEN passes 50% at 0.35 and 4.35 ns, WL15 at 0.45 and 2.45 ns: a 2.0 ns pulse. Q - QB crosses 0 at
# 1.0 ns, 0.55 ns after WL15, so the pulse is 3.636 write times. BLB0 sags to 1.5 V at 0.8 ns, 300 mV
# below VDD, while WL15 is open; its 1.0 V dip at 3.0 ns comes after WL15 has closed. BL0 is back
# within 10 mV of BLB0 at 4.9 ns, 0.55 ns after WLEN falls.

WMARGIN_END = 6 * NS


def wmargin_signals(flips=True):
    low = 0.0 if flips else 1.2
    return {
        "v(wlen)": ramps((0, 0), (0.3 * NS, 0), (0.4 * NS, VDD), (4.3 * NS, VDD), (4.4 * NS, 0)),
        "v(wl15)": ramps((0, 0), (0.4 * NS, 0), (0.5 * NS, VDD), (2.4 * NS, VDD), (2.5 * NS, 0)),
        "v(bl0)": ramps((0, VDD), (0.45 * NS, VDD), (0.65 * NS, 0), (4.4 * NS, 0), (4.9 * NS, VDD)),
        "v(blb0)": ramps((0, VDD), (0.45 * NS, VDD), (0.8 * NS, 1.5), (1.2 * NS, VDD), (2.9 * NS, VDD),
                         (3.0 * NS, 1.0), (3.1 * NS, VDD)),
        "v(xcell15.q)": ramps((0, VDD), (0.5 * NS, VDD), (1.5 * NS, low)),
        "v(xcell15.qb)": ramps((0, 0), (0.5 * NS, 0), (1.5 * NS, VDD - low)),
    }


def wmargin_cases():
    write("wmargin_known.dat", wmargin_signals(), WMARGIN_END)
    write("wmargin_unwritten.dat", wmargin_signals(flips=False), WMARGIN_END)
    write("wmargin_garbled.dat", wmargin_signals(), WMARGIN_END, cut=lambda text: text.replace("e-09", "e-0G", 1))


# SWRITE
# The wordline rises from 0 at 1 ns to VDD + 0.4 V at 41 ns, 55 mV/ns. Every cell's Q - QB falls
# through 0 where the wordline is at 1.2 V (margin 600 mV), except cell 5 at 1.5 V (300 mV) and
# cell 20 at 1.4 V (400 mV); the median is 600 mV.

SWRITE_END = 42 * NS
SWRITE_TOP = VDD + 0.4


def swrite_signals(levels=None, end_state=0.0, top=SWRITE_TOP):
    levels = {5: 1.5, 20: 1.4} if levels is None else levels
    slope = top / (40 * NS)
    signals = {"v(wl)": ramps((0, 0), (1 * NS, 0), (41 * NS, top))}
    for cell in range(32):
        level = levels.get(cell, 1.2)
        if level is None:
            signals[f"v(xcell{cell}.q)"] = ramps((0, VDD))
            signals[f"v(xcell{cell}.qb)"] = ramps((0, 0))
            continue
        flip = 1 * NS + level / slope
        q = [(0, VDD), (flip - 0.1 * NS, VDD), (flip + 0.1 * NS, 0)]
        qb = [(0, 0), (flip - 0.1 * NS, 0), (flip + 0.1 * NS, VDD)]
        if end_state and cell == 9:
            q += [(flip + 1 * NS, 0), (flip + 1.2 * NS, VDD)]
            qb += [(flip + 1 * NS, VDD), (flip + 1.2 * NS, 0)]
        signals[f"v(xcell{cell}.q)"] = ramps(*q)
        signals[f"v(xcell{cell}.qb)"] = ramps(*qb)
    return signals


def swrite_cases():
    write("swrite_known.dat", swrite_signals(), SWRITE_END)
    write("swrite_swapped.dat", swrite_signals({5: 1.4, 20: 1.5}), SWRITE_END)
    write("swrite_unwritten.dat", swrite_signals({5: 1.5, 7: None, 20: 1.9}), SWRITE_END)
    write("swrite_returned.dat", swrite_signals(end_state=1), SWRITE_END)
    signals = swrite_signals()
    signals["v(xcell3.q)"], signals["v(xcell3.qb)"] = signals["v(xcell3.qb)"], signals["v(xcell3.q)"]
    write("swrite_starts_low.dat", signals, SWRITE_END)
    write("swrite_low_wordline.dat", swrite_signals(top=1.5), SWRITE_END)
    write("swrite_garbled.dat", swrite_signals(), SWRITE_END, cut=lambda text: text.replace("e-09", "e-0G", 1))


if __name__ == "__main__":
    wldrv_cases()
    outlatch_cases()
    pwr_cases()
    wmargin_cases()
    swrite_cases()
