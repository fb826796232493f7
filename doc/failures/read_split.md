# Read split and SPD

The first cut fired SAE with the bitlines already split by 1.3 to 1.6 V in fast mode and 1.6 to
1.9 V in safe mode, so SPD moved the split by only 1.06 to 1.23 times and the wordline closed with
the low bitline at 0 V. The replica could not set the split because the cell current was high
enough that the 80 to 110 ps from the detector's trip to SAE alone moved a bitline by 0.3 to 0.5 V,
and the project row on the two terms of the split then forced C_RBL up until both reads ran to the
rail.

## Fix

- The bit cell's access devices are 1.2 um long and its pull-ups 0.3 um. The read current drops
  about four times, so the bitline falls at about 1.7 mV/ps at tt instead of 4 to 6, and the pull-ups
  are weakened so that the cell still writes at ff and fs. The pull-ups are now 0.5 um (design
  failure note 'Cells that could not be written hot at 1.98 V').
- C_RBL is cut with the current (a 4.6 by 4.6 um MIM load in place of 10 by 10 um), which keeps the
  replica's discharge time and so the access time about where it was.
- The detector drives the SAE and ISO stages through separate inverters, its pull-up and pull-down
  are 1.5 times the first cut's, and STOP comes from the same detector output through a wider gate.
- RBL is pulled to ground once STOP has risen, so the ratioed detector stops drawing current.
- Writes are closed by a write timer (a copy of the bit cell written as a cell is), not by the
  read replica, so that the smaller C_RBL does not shorten the write pulse.

## What is still missed

The split bench reads row 15 in fast mode and then in safe mode in one run. The common part of both
reads (the wordline ramp, the detector's own switching and the two stages to SAE) adds the same
split to each, and a safe read's low bitline leaves saturation after about 0.5 V, so the safe split
is less than twice the fast one's replica part. The ratio stays under the project row's 1.6.

| Attempt | Cell access L, pull-up L | C_R (MIM) | Other change | Safe over fast, five corners | Fast split | Notes |
|---|---|---|---|---|---|---|
| first cut | 0.15, 0.15 um | 10 x 10 um | | 1.06 to 1.23 | 1302 to 1593 mV | both reads at the rail |
| 1 | 0.6, 0.15 um | 5 x 5 um | | 1.44 to 1.50 | 605 to 791 mV | term ratio 1.94 at ss |
| 2 | 0.6, 0.15 um | 4 x 4 um | separate ISO stage, detector 1.5 times, STOP from DETA | 1.41 to 1.48 | 541 to 698 mV | fast split 0.43 VDD at ss |
| 3 | 1.2, 0.3 um | 5 x 5 um | as 2, wordline drivers scaled for the longer gates | 1.48 to 1.52 | 531 to 683 mV | write pulse 3.5 to 6.2 write times |
| 4 | 2.0, 0.5 um | 5 x 5 um | as 2 | 1.51 to 1.67 | 432 to 531 mV | the write timer never fired, so writes did not close |

Each attempt was run on the split bench (`signoff sim signoff/haust.toml split`) at the five
corners on the schematic, with the write-margin bench beside it. The design keeps the sizes of
attempt 3 with a 4.6 um load, which meets split_fast, split_terms and write_margin. The row
safe_over_fast stays in the pending list with the figures of the latest CI run.
