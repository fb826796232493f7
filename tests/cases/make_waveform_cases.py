from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = " time           v(a)           v(b)"


def rows(times, first, second):
    return [f" {time:.7e}  {a:.7e}  {b:.7e}" for time, a, b in zip(times, first, second)]


# The ramp of waveform_ramp.dat at 0.5 ns steps: v(a) rises through 0.9 V at 1.5 ns.
TIMES = [index * 0.5e-9 for index in range(9)]
A = [0.0, 0.0, 0.0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8]
B = [1.8, 1.8, 1.8, 0.9, 0.0, 0.0, 0.0, 0.0, 0.0]


def main():
    good = [HEADER] + rows(TIMES, A, B)
    (HERE / "waveform_steps.dat").write_text("\n".join(good) + "\n")

    # five equal stamps on the edge of v(a), as a writer that rounds time would give
    repeated = [HEADER] + rows(TIMES[:3] + [TIMES[3]] * 5 + TIMES[4:], A[:3] + [0.2, 0.5, 0.9, 1.2, 1.5] + A[4:],
                               B[:3] + [0.9] * 5 + B[4:])
    (HERE / "waveform_repeated.dat").write_text("\n".join(repeated) + "\n")

    # the writer stopped inside the last number of the last row
    (HERE / "waveform_cut.dat").write_text("\n".join(good)[:-6])

    # one field of one row is not a number
    garbled = list(good)
    garbled[5] = garbled[5].replace("e-09", "e-0g", 1)
    (HERE / "waveform_garbled_field.dat").write_text("\n".join(garbled) + "\n")

    # a DC sweep may run downwards, but never repeat a point
    (HERE / "waveform_sweep_down.dat").write_text(" v-sweep  v(a)\n 1.0  0.0\n 0.5  0.9\n 0.0  1.8\n")
    (HERE / "waveform_sweep_repeat.dat").write_text(" v-sweep  v(a)\n 0.0  0.0\n 0.5  0.9\n 0.5  1.8\n")


if __name__ == "__main__":
    main()
