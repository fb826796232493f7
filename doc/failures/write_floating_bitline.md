# Writes lost bits: the unwritten bitline floated

The write driver pulls one bitline of each column to 0 V through its steering nfets and the shared
sink, and precharge is off while the wordline is up. Nothing held the other bitline at VDDP. The
written cell's low node reaches that floating bitline through its own access device, so the cell
drains it as in a read. Once it is low, the node that must rise has nothing to pull it up, and the
cell falls back to its old state when the wordline closes.

No sign-off corner paired slow transistors with 1.98 V and 85 C, where a write is slowest (0.90 ns
from the wordline against 0.37 ns at ss, 1.62 V, -40 C, wmargin bench with the hold below), so the
cell has longest to drain the floating bitline. No bench wrote a word with mismatch at ff. The
checkerboard passed at every corner, and the write-margin bench runs at 1.62 V and -40 C.

## Found

The write-pattern bench writes 0x16F4 and 0xE90B over 0x0000, over 0xFFFF and over their inverse
on the whole macro and reads them back (`signoff sim signoff/haust.toml wpattern`, extracted core,
commit f27b45c):

| Conditions | Bits read wrong, of 96 |
|---|---|
| tt, ss and ff, each at 1.62 and 1.98 V and at -40 and 85 C, except the case below | 0 |
| ss, 1.98 V, 85 C | 48 |
| ff, fixed-seed mismatch samples 1 to 6 | 5, 13, 9, 9, 6, 4 |

A copy of the ss run at 1.98 V and 85 C that saved the bitlines and the cells of row 5 showed the
first write (0xFFFF over 0x0000) failing in columns 1, 4, 8, 11 and 15, every probed column but
column 0 at the array's edge. BLB was pulled to 0.04 V within 0.2 ns, and the wordline stayed open
3.16 ns, so neither the pull-down nor the pulse was short. BL, held by nothing, fell to 0.48 V
within 1 ns of the wordline and below 0 V by the close. The cell nodes got no further than Q 0.18 V
and QB 0.88 V and fell back.

The one-column write-margin bench shows the same at ss, 1.98 V, 85 C (`signoff sim
signoff/haust.toml wmargin --corner ss --at vdd=1.98 --at temp=85`, run while the bench was in the
macro's configuration; it is now in signoff/haust_blocks.toml): BLB0 falls to 0 V, Q stops
between 1.0 and 1.2 V, and the cell never flips. At ff the same bench still wrote, with BLB0
drained to 0.72 V.

## Fix

Each column now has a pfet from each bitline to VDDP, gated through a small inverter by the select
of the opposite bitline. The pfet is on exactly while the opposite bitline is being pulled, so it
never fights its own pull-down, and it is off in reads, where both selects are low. The selects
settle from WE and D while the macro is idle, so the holds are on before the wordline rises.

The hold's width sets how far the written cell can still pull its bitline down (wmargin bench,
`held_drop_mv`, extracted core, nominal):

| Hold pfet | ff | ss, 1.98 V, 85 C | fs | ss | Write time at ss, 1.98 V, 85 C |
|---|---|---|---|---|---|
| none | 1260 mV | all of VDD, no write | not run | not run | none |
| 0.5 um | 296 mV | 294 mV | 234 mV | 277 mV | 911 ps |
| 0.75 um | 203 mV | 191 mV | 175 mV | 212 mV | 901 ps |

The write time hardly depends on the hold, because the long access device on the low side sets it.
We took 0.75 um, which keeps the bitline within 0.22 V of VDDP at these corners. It adds one pfet
drain to each bitline, and the read figures of the CI run of 762c6ef (access and split at the five
corners) are within 0.01 ns and 1 mV of those before the hold. A first trial with two series pfets gated by WEB and the opposite data held the
bitline as well in the wmargin bench, but put 32 more gates on WEB.

The hold adds 0.14 pC to a write and a read at tt (charge bench, `make charge`, extracted core,
7.23 pC a pair before and 7.36 pC after). The write drivers draw 0.33 pC more, the cell's drain
and the hold gates, and the precharge 0.20 pC less, because it no longer restores a drained
bitline in every column.
