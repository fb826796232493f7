import sys

import numpy as np

import waveform

DRIVE = "v(drive)"
LEFT = "v(xleft.qb)"    # QB of the copy whose Q is forced
RIGHT = "v(xright.q)"   # Q of the copy whose QB is forced
SPAN = 0.01             # the sweep must reach both rails within 1% of VDD


def rotate(q, qb):
    """Coordinates across (u) and along (v) the 45-degree diagonal."""
    return (q - qb) / np.sqrt(2), (q + qb) / np.sqrt(2)


def lobes(drive, left, right):
    """Sides of the largest squares in the two lobes, in volts. A missing lobe comes out negative.

    The left curve is (Q, QB) = (drive, left) and the right one is (right, drive).
    """
    order = np.argsort(drive)
    drive, left, right = drive[order], left[order], right[order]
    u_left, v_left = rotate(drive, left)
    u_right, v_right = rotate(right, drive)
    u_right, v_right = u_right[::-1], v_right[::-1]
    for name, u in (("left", u_left), ("right", u_right)):
        if not np.all(np.diff(u) > 0):
            raise waveform.MeasError(f"the {name} curve does not fall monotonically, so it is no inverter's transfer curve")

    low, high = max(u_left[0], u_right[0]), min(u_left[-1], u_right[-1])
    if low >= high:
        raise waveform.MeasError("the two curves do not overlap")
    u = np.union1d(u_left, u_right)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_left, v_left) - np.interp(u, u_right, v_right)
    return gap.max() / np.sqrt(2), (-gap).max() / np.sqrt(2)


def main():
    vdd = waveform.env_float("SIGNOFF_VDD")
    waves = waveform.load(waveform.run_dir() / "snm.dat", [DRIVE, LEFT, RIGHT])
    drive = waves[DRIVE]
    if drive.min() > SPAN * vdd or drive.max() < (1 - SPAN) * vdd:
        raise waveform.MeasError(f"the sweep runs from {drive.min():.3f} to {drive.max():.3f} V, not across 0 to {vdd} V")

    first, second = lobes(drive, waves[LEFT], waves[RIGHT])
    waveform.emit("rsnm_mv", min(first, second) * 1e3)
    waveform.emit("rsnm_other_lobe_mv", max(first, second) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except waveform.MeasError as error:
        sys.exit(f"snm: {error}")
