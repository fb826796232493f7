# Crossings of the operating ranges

The sign-off corners pair slow transistors with cold and low supply, and fast ones with hot and high
supply. The blocks' shortest benches were run once more at the crossings that those corners leave
out, from `crossings/haust.toml` by `make crossings` (no mismatch). CI does not run them.
Slow transistors at 1.98 V and 85 C, where a write is slowest, are judged in CI by the
write_pattern and static_write rows, which run tt, ss and ff at both supply ends and both
temperature ends, and by write_margin_hot.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ss_rc_low | ss | 1.62 V | -40 C | low R and C |
| ff_rc_high | ff | 1.98 V | 85 C | high R and C |

## Results

Runs of 2026-12-25, `signoff sim crossings/haust.toml`: split on the netlists of commit 8b4d77b,
access and the other block benches on those of 2d3cf65, all with the core's schematic. The STOP
gate, the write driver's bitline hold and the cell's pull-ups have changed since, and those runs
were not repeated. The snm and wmargin rows come from a run of 2026-12-27 on the netlists of
4785e8b, with the core extracted, which the configuration now asks for, as the sign-off does. A
run of 2026-12-26 on the core's schematic, with the cell's earlier 0.3 um pull-ups, gave 1.86
write times at ff_rc_high, because the schematic's write timer lacks the drawn capacitance that
gives its margin.

| Bench | Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | Row limit |
|---|---|---|---|---|---|---|
| snm | read SNM (mV) | 502 | 483 | 502 | 553 | at least 180 |
| wmargin | pulse over write time | 7.61 | 5.10 | 7.61 | 4.34 | at least 2 |
| wmargin | held bitline's drop in the write (mV) | 213 | 150 | 213 | 203 | |
| wmargin | restore (ps) | 611 | 427 | 611 | 347 | |
| offset | nominal offset (mV) | -0.06 | -0.06 | -0.06 | -0.06 | |
| wldrv | WL rise 10-90% (ns) | 0.131 | 0.101 | 0.131 | 0.082 | at most 0.2 |
| wldrv | PD to every WL below 0.1 V (ns) | 0.388 | 0.297 | 0.388 | 0.236 | at most 0.5 |
| outlatch | SAO to Q (ps) | 371 | 240 | 371 | 175 | |
| pwr | PD falling to PGOOD (ns) | 5.65 | 5.18 | 5.64 | 3.80 | at most 8 |
| pwr | peak VDD current (mA) | 0.81 | 0.91 | 0.81 | 1.59 | at most 2 |
| split | fast split (mV) | 550 | 431 | 527 | 595 | at least 90 |
| split | replica over driver term | 2.14 | 3.22 | 2.06 | 4.26 | at least 2 |
| split | swing over split | 1.44 | 1.47 | 1.46 | 1.46 | at most 1.5 |
| split | safe over fast | 1.49 | 1.51 | 1.45 | 1.56 | at least 1.6 |
| access | fast access (ns) | 1.83 | 1.34 | 1.82 | 1.04 | at most 4.0 |
| ctrlwake | lost edges and READY glitches in 41 wake-ups | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |

Every block works at every crossing, and the rows that hold at the sign-off corners hold here too.
The replica term's margin is thinnest with slow transistors and fast passives (2.06 against 2), where
the bitline and RBL wires are light and the detector and SAE path slow. Safe over fast stays under
its row as it does at the sign-off corners, and stands in the pending list.

The ctrlwake bench first stopped with a time step too small at ss_cold and ss_rc_low, as it did at
the sign-off corner ss. The cause was the kit's delay cell in the bench's stand-in for the macro's
done event, whose pfet model ngspice could not step at ss; a chain of kit buffers took its place,
and the bench then ran through at every crossing.
