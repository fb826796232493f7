import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8


def write(name, header, rows):
    lines = ["".join(f" {column:<16}" for column in header)]
    for row in rows:
        lines.append("".join(f" {value: .8e}" for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


# AVT
# Twenty pairs of each area. The gate differences alternate in sign with a magnitude chosen so that
# their sample deviation is exactly A / sqrt(W L): A = 6 mV um for the small pairs (1.05 um2) and
# 5 mV um for the large ones (2.1 um2), so the pooled fit is sqrt((36 + 25) / 2) = 5.5227 mV um.

def avt_rows(pairs, small_avt, large_avt, gate=0.7):
    header = ["time"]
    values = []
    for label, area, avt in (("small", 1.05, small_avt), ("large", 2.1, large_avt)):
        sigma = avt * 1e-3 / math.sqrt(area)
        step = sigma * math.sqrt((pairs - 1) / pairs)
        for index in range(pairs):
            difference = step if index % 2 == 0 else -step
            header += [f"v({label}{index}a)", f"v({label}{index}b)"]
            values += [gate + difference / 2, gate - difference / 2]
    return header, [[0.0] + values, [2e-10] + values]


header, rows = avt_rows(20, 6.0, 5.0)
write("avt_known.dat", header, rows)

header, rows = avt_rows(20, 0.0, 0.0)
write("avt_identical.dat", header, rows)

header, rows = avt_rows(5, 6.0, 5.0)
write("avt_few.dat", header, rows)

header, rows = avt_rows(20, 6.0, 5.0, gate=1.8)
write("avt_unbiased.dat", header, rows)

header, rows = avt_rows(20, 6.0, 5.0)
write("avt_truncated.dat", header, [rows[0], rows[1][:-3]])

# a repeated time stamp, a last row cut inside a number, and one garbled field
write("avt_repeated.dat", header, [rows[0], rows[1], rows[1]])
text = (HERE / "avt_known.dat").read_text()
(HERE / "avt_cut.dat").write_text(text[:-20])
(HERE / "avt_garbled.dat").write_text(text.replace("e-01", "e-O1", 1))


# OFFSET
# The deck's search (ends of -39.9 and +40.1 mV, then eight halvings) against an SA whose offset is
# +7.3 mV or -4.6 mV. The last brackets are 7.2875 to 7.6 and -4.9 to -4.5875 mV, so the figures are
# +7.44375 and -4.74375 mV.

def search(true_offset):
    low, high = -39.9, 40.1
    trials = []
    for trial in range(10):
        now = (low + high) / 2
        if trial == 0:
            now = high
        if trial == 1:
            now = low
        one = now > true_offset
        trials.append([now, VDD if one else 0.0, 0.0 if one else VDD, VDD])
        if trial > 1:
            if one:
                high = now
            else:
                low = now
    return trials


OFFSET_HEADER = ["trial", "input", "sao0", "saob0", "sae"]


def offset_case(name, trials):
    write(name, OFFSET_HEADER, [[index] + trial for index, trial in enumerate(trials)])


offset_case("offset_positive.dat", search(7.3))
offset_case("offset_negative.dat", search(-4.6))
offset_case("offset_shuffled.dat", sorted(search(7.3), key=lambda trial: -trial[0]))

trials = search(7.3)
trials[5][1:3] = [0.9, 0.8]
offset_case("offset_unresolved.dat", trials)

trials = search(7.3)
trials[3][3] = 0.1
offset_case("offset_nosae.dat", trials)

trials = search(7.3)
trials[3][1:3] = [0.0, VDD]
offset_case("offset_nonmonotonic.dat", trials)

offset_case("offset_outside.dat", search(-45.0))
offset_case("offset_coarse.dat", search(7.3)[:6])

lines = (HERE / "offset_positive.dat").read_text().splitlines()
lines[4] = lines[4].replace("e+00", "e+0x", 1)
(HERE / "offset_garbled.dat").write_text("\n".join(lines) + "\n")

# trial 3 written twice, and the record cut inside its last row
trials = search(7.3)
write("offset_repeated.dat", OFFSET_HEADER, [[index] + trial for index, trial in enumerate(trials)][:4]
      + [[3] + trials[3]] + [[index] + trial for index, trial in enumerate(trials)][4:])
text = (HERE / "offset_positive.dat").read_text()
(HERE / "offset_cut.dat").write_text(text[:-10])
