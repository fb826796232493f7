# DONE glitch at the CLK fall after an access

In the first controller READY was `!PD & PGOOD & !start & !DONE_EV & (armed | CLK)`. When an
access ended while CLK was still high, READY rose through the CLK term, and when CLK fell it
dropped until the armed latch had opened again: DONE went low for 0.51 ns at ss (design review,
case R17).

## Fix

READY is now `idle & !start`, with idle the powered, woken macro whose done event is low
(`!PD & PGOOD & woken & !DONE_EV`). It depends on state alone, rises once the cycle has closed
and falls when the start flop takes an edge. The start flop's input (`start | idle | !woken`) is
high whenever READY is, so an edge raised at READY is always taken, and a flop cannot take a
second edge while CLK stays high. The only CLK-level term left is the fast path of WLEN,
`CLK & idle & low_seen`, where the latch low_seen (set while CLK is low, cleared while CLK is high
during an access) keeps WLEN from rising again when a cycle closes with CLK still high.

## Attempts that failed

- A latch that recorded whether the cycle had closed while CLK was high, so that READY could
  rise at once in that case and wait for an armed latch otherwise. It samples the close against
  the CLK fall, so a close at the CLK fall could leave it metastable and DONE with a runt. It was
  replaced before its runs were complete.
- READY as `idle & low_seen & !start`, with the start flop's input gated by low_seen as well. At
  ss an access that ended with CLK high raised READY 1.06 ns after CLK fell, through the latch
  and two gates, which is after the next CLK edge of a cycle with CLK high 9 ns. The duty bench at
  ss read 106 of 288 bits wrong, with one DONE missing and 13 DONE edges too many (signoff sim
  duty, ss, schematic). With the latch out of READY and out of the flop's input, that path no
  longer limits the CLK low time.

Each latch input is written so that it holds the stored value across every gate transition
that can race it (CLK rising on an idle macro, start or the done event falling while CLK is
high), so no latch samples a changing input.

## Runs

All with `signoff sim` on the schematic, at commit a6718b7 or later:

| Bench | Corner | Bits wrong | DONE glitches |
|---|---|---|---|
| duty | tt | 0 of 288 | 0 |
| duty | ss | 0 of 288 | 0 |
| checker | tt, both speeds | 0 of 768 each | 0 each |
| handshake | tt | 0 | 0 |
| access | ss, both speeds | all four measured reads right | 0 each |
| checker | ss, ff and fs in fast mode, sf in safe mode | 0 of 768 each | 0 each |
| checker | ss, safe mode | 136 of 768 (8 read, 128 held), 16 DONE missing | 28 |

The safe-mode checkerboard at ss fails because every write there takes about 11.4 ns from CLK to
DONE, longer than the 10 ns period: in a copy of the duty bench at ss in safe mode, STOP rose
4.9 ns after WLEN in a write, against 2.2 ns in fast mode. DONE of each write then rises after
the next CLK, which the fixed 100 MHz host gives anyway, so that edge is lost and its DONE edges
are counted as glitches. The write timing is the replica's, not the controller's.
