from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
GAIN = 4
POINTS = 361            # 5 mV steps, so every corner of the curves is a sample
HEADER = ("v-sweep", "v(drive)", "v(xleft.qb)", "v(xright.q)")


def inverter(x, threshold):
    low = threshold - VDD / (2 * GAIN)
    return np.clip(VDD - GAIN * (x - low), 0, VDD)


def rows(left_threshold, right_threshold):
    sweep = np.linspace(0, 1, POINTS)
    drive = sweep * VDD
    return np.column_stack((sweep, drive, inverter(drive, left_threshold), inverter(drive, right_threshold)))


def text(table, header=HEADER):
    lines = [" ".join(f"{name:<16}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    return "\n".join(lines) + "\n"


def main():
    # both thresholds at VDD/2: each side is VDD/2 - VDD/(2 GAIN) = 675 mV
    (HERE / "snm_symmetric.dat").write_text(text(rows(0.9, 0.9)))

    # left threshold at 0.6 V: lobes of 435 and 735 mV
    skewed = rows(0.6, 0.9)
    (HERE / "snm_skewed.dat").write_text(text(skewed))
    (HERE / "snm_skewed_swapped.dat").write_text(text(skewed[:, [0, 1, 3, 2]]))
    (HERE / "snm_descending.dat").write_text(text(skewed[::-1]))

    # left threshold at 0.05 V: the curves cross once, so the cell holds one state only
    (HERE / "snm_monostable.dat").write_text(text(rows(0.05, 0.9)))

    # faults
    full = text(skewed).splitlines()
    (HERE / "snm_halfsweep.dat").write_text("\n".join(full[: POINTS // 2]) + "\n")
    (HERE / "snm_truncated.dat").write_text("\n".join(full[: POINTS // 2]) + "\n" + full[POINTS // 2][:40] + "\n")
    garbled = full[:100] + [full[100].replace("e-01", "e-0l", 1)] + full[101:]
    (HERE / "snm_garbled.dat").write_text("\n".join(garbled) + "\n")

    # a sweep point written twice, and a record cut inside its last row
    repeated = full[:150] + [full[149]] + full[150:]
    (HERE / "snm_repeated.dat").write_text("\n".join(repeated) + "\n")
    (HERE / "snm_cut.dat").write_text(text(skewed)[:-12])


if __name__ == "__main__":
    main()
