# First CLK after PD lost near the PGOOD rise

In the first controller the start flop took `armed | !PGOOD` on each CLK edge, and the armed latch
followed PGOOD only while CLK was low, about 1.05 ns late at ss. A first CLK that rose in that gap
saw both terms low, so no access started and DONE rose with the previous word in Q (design review,
case R16: lost for CLK 0.20 to 0.55 ns after PGOOD at ss, 0.10 to 0.25 ns at tt).

## Fix

The start flop now takes `start | armed | !woken`. woken is a latch that is cleared by PD and set
by start itself, so the first edge after PD is taken from a state that does not depend on PGOOD at
all, and only WLEN (`start & PGOOD`) waits for the periphery. woken cannot disagree with the start
flop about an edge near the end of PD, because it is set from start and not from CLK.

The first mapping of woken had a race of its own, seen in the netlist before any run: Yosys
built it as a plain latch with gate `PD | start` and input `!PD`, and when PD fell the input rose
through one gate while the gate closed through two, which would have set woken with no edge. The
latch input now holds its own value (`!PD & (start | woken)`), so it is low whenever PD falls.

DONE stays low from PD until the first access completes, so a host that raises CLK only from DONE
never gives that first edge. The handshake bench stalled this way with the new controller (no CLK
edge in the record) until its host was given a first CLK of its own after PD.

## Runs

All with `signoff sim` on the schematic, at commit a6718b7 or later:

| Bench | Corner | Result |
|---|---|---|
| ctrlwake (41 wake-ups, first CLK 1 ns before to 1 ns after PGOOD) | ss -40 C, ss 85 C, ff -40 C, ff 85 C | 0 lost edges, 0 extra or early starts, 0 READY glitches in each run |
| wake (six wake-ups, first CLK 0.5 to 10 ns after PD falls) | ss -40 C | t_wake 7.82 ns, 0 of 208 bits wrong, 0 DONE glitches |
| wake | ss 85 C | t_wake 8.86 ns, 0 of 208 bits wrong, 0 DONE glitches |
| checker | tt, both speeds | 0 of 768 bits wrong, 0 DONE glitches each |
| handshake | tt | 0 bits wrong, 0 DONE glitches |
