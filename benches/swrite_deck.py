#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "meas"))
from swrite import CELLS  # noqa: E402

COLUMNS = 16                     # columns of one haust_wdrv


def main():
    lines = [f"Static write, {CELLS} cells written from 1 to 0 while the wordline rises past VDD",
             "* typed by benches/swrite_deck.py",
             ".include cells/haust_bitcell.spice",
             ".include cells/haust_wdrv.spice",
             "",
             ".param t_ramp=400n",
             "",
             "* SUPPLIES",
             "vddp VDDP 0 {vdd}",
             "vdda VDD 0 {vdd}",
             "",
             "* CONTROLS",
             "* Both write drivers pull every BL low from the start, with the hold on every BLB. The wordline",
             "* rises at 6 mV/ns, slowly enough that each cell flips within about 10 mV of its static trip, and",
             "* runs on 0.4 V past VDD so that a cell that does not flip at the full level still gives a figure.",
             "vwe WE 0 {vdd}",
             "vwlen WLEN 0 {vdd}",
             "vwl WL 0 pwl(0 0 1n 0 {1n+t_ramp} {vdd+0.4})",
             "",
             "* WRITE DRIVERS"]
    for driver in range(CELLS // COLUMNS):
        bitlines = " ".join(f"BL{column} BLB{column}" for column in range(driver * COLUMNS, (driver + 1) * COLUMNS))
        lines.append(f"xwdrv{driver} {' '.join(['0'] * COLUMNS)} WE WLEN {bitlines} VDDP 0 haust_wdrv")
    lines += ["", "* CELLS", "* One cell on each column, each with its own mismatch, all on the one wordline."]
    lines += [f"xcell{cell} BL{cell} BLB{cell} WL VDD 0 haust_bitcell" for cell in range(CELLS)]
    states = [f"v(xcell{cell}.Q)={{vdd}} v(xcell{cell}.QB)=0" for cell in range(CELLS)]
    for start in range(0, CELLS, 3):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(states[start:start + 3]))
    lines += ["", ".tran 0.5n {t_ramp+2n}", "", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata swrite.dat v(WL)"]
    lines += [f"+ v(xcell{cell}.Q) v(xcell{cell}.QB)" for cell in range(CELLS)]
    lines += [".endc", ".end"]
    pathlib.Path(sys.argv[1]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
