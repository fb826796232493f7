# Cells that could not be written hot at 1.98 V

In a write the cell's pull-up pfet holds up the node that must fall, while the access device and
the write driver pull it towards the low bitline. The pull-up was 0.42/0.3 um and the access device
0.42/1.2 um, long so that a read moves the bitline slowly (design failure note 'Read split and
SPD'). The access device is weakest against the pull-up with slow transistors, hot, at the high
supply, and there a cell could stop with its falling node above the other inverter's trip.

The fault was reported from a whole-macro write with fixed-seed mismatch at ss, 1.98 V, 85 C, which
was not repeated here: in one of seven samples one bit of 32 stayed at its old value, its falling
node held near 1.1 V for the whole 3.4 ns wordline. The same report has the write timer's copy of
the cell stalling nominally with fs transistors at 1.98 V and 85 C, so STOP never rose.

No bench wrote with mismatch there. write_margin took its samples at fs and ss at 1.62 V and
-40 C, write_pattern ran ss at 1.98 V and 85 C only nominally, and its mismatch samples were at
ff. The pull-up's sizing reason rested on the wmargin bench at fs and ff.

## Found

The static-write bench (benches/swrite.sp) writes 32 cells from 1 to 0 through two write drivers,
with the bitline hold on, while the wordline rises at 6 mV/ns to 0.4 V past VDD. Its figure is VDD
less the wordline level at which a cell flips, the worst of the 32. On the landed cell (`signoff sim
signoff/haust_blocks.toml swrite`, commit 22f030e, 20 samples at each corner):

| Corner, 1.98 V, 85 C | Worst cell of each sample | Samples below 0 mV | Cells not flipped at VDD, a sample |
|---|---|---|---|
| ss | -20.8 to 20.0 mV | 9 of 20 | 0 to 2 |
| tt | 24.5 to 60.1 mV | 0 | 0 |
| ff | 42.6 to 78.2 mV | 0 | 0 |

On the landed cell the margin falls steeply from cold to hot, and at nominal fs transistors,
1.98 V and 85 C no cell flips at all. The pull-up's length was swept on the same bench, nominal, on
the tree of 4785e8b with only the cell's pull-ups changed (`signoff sim signoff/haust_blocks.toml
swrite --samples 0`):

| Pull-up L | ss, 1.62 V, -40 C | ss, 1.62 V, 85 C | ss, 1.98 V, 85 C | tt, 1.98 V, 85 C | ff, 1.98 V, 85 C | fs, 1.98 V, 85 C |
|---|---|---|---|---|---|---|
| 0.3 um | 389 mV | 145 mV | 59 mV | 98 mV | 116 mV | -48 mV |
| 0.4 um | 457 mV | 265 mV | 234 mV | 264 mV | 279 mV | 139 mV |
| 0.5 um | 504 mV | 351 mV | 356 mV | 380 mV | 395 mV | 267 mV |
| 0.7 um | 563 mV | 469 mV | 544 mV | 553 mV | 566 mV | 452 mV |
| 1.0 um | 614 mV | 576 mV | 714 mV | 705 mV | 716 mV | 618 mV |

The worst of 32 cells in a mismatch sample lies about 50 mV below the nominal figure at 0.5 um and
up to 80 mV below it at 0.3 um.

## Fix

We took 0.5 um, the shortest length that leaves more than 250 mV nominally at every corner,
fs included. A longer pull-up widens each drawn replica cell further for margin that no row needs.

The pull-up is 0.42/0.5 um in haust_bitcell, in the replica cells (generated from it) and in the
write timer's copy in haust_saedrv. layout/core.py draws the replica cells from the cell's sizes, so
each is 0.3 um wider and the drawn core grows from 4198 to 4254.5 um2.

In `signoff run signoff/haust_blocks.toml` on commit 4785e8b the static write is at least 304.7 mV
at tt, ss and ff over both supply ends and both temperature ends (20 samples of 32 cells at each of
the 12 crossings, worst at ss, 1.98 V, 85 C; CI now takes 5 samples at -40 C, 470 mV worst). With fs and sf transistors over the same crossings (`signoff sim`, 20 samples
each, no row) it is at least 212.7 mV (fs, 1.62 V, 85 C). The wordline pulse is at least 4.21 times
the cell's write time at ss and ff at 1.98 V and 85 C in 20 samples each (row write_margin_hot;
2.19 on the landed cell at ss), and 6.41 at fs and ss at 1.62 V and -40 C (row write_margin; 5.65
in the CI run of 1102d67). The write timer's copy flips sooner too, so the write wordline is
shorter (2.21 ns against 3.13 ns at ss, 1.98 V, 85 C, wmargin bench, nominal). The weaker pull-up
lowers the inverters' trip, and the read SNM at ff, 1.62 V, 85 C falls from 504 to 483 mV (snm
bench, CI runs of 1102d67 and 4785e8b).

In the CI run of 4785e8b (`.ci/run` in a fresh clone, rc 0) every row of the macro's
configuration held where it held before: the write pattern read 0 wrong bits in each of its 12
runs and 6 mismatch samples, the checkerboard 0 in each of 10 runs, and only avg_current (0.440
mA) and safe_over_fast (1.46 to 1.57) stay missed, as in the pending list. Against the CI run of
1102d67 the access times moved by at most 0.01 ns, the worst fast split from 476 to 472 mV and the
average current from 0.441 to 0.440 mA.
