# Input latches opened at the wrong time

The input latches hold A, D, WE and SPD through an access. Both failures below were found by the
duty bench (CLK high 1 ns, then 9 ns, in 10 ns cycles, every read compared).

## WE moved while the SAs were closing

At tt the bench read 144 of 288 bits wrong, with 44 DONE edges too many. The latches opened when
start fell, which is the moment the done event rises. After a read whose next access is a write,
WE therefore rose while the SAs were still closing. ISO is held high through a write
(`NAND(ISOB, WEB)`), so it never fell at that read's close, the isolated SA latch nodes kept the
read's word, and SAO and SAOB stayed resolved through every write that followed. When WE fell for
the next read, the done stage saw each Q latch agree with its SA and raised the done event before
the read's CLK, which held the start flop in reset. A copy of the bench that also saved the SA and
done-stage nodes showed SAO0 high from 153.56 ns (read of word 2) to 202.69 ns, ISO high from
153.40 to 202.36 ns, and the done event rising at 202.47 ns, 80 ps before the read's CLK (tt,
schematic). The checkerboard never shows it, because its reads after writes come after a write
of the opposite word.

Holding every latch until the done event fell cured the duty bench but broke the handshake bench
(16 bits wrong at tt): a host that raises CLK at DONE then left the decoder only the time from the
done event to its CLK. Only the WE latch now waits for the done event.

## Address late after a 1 ns CLK low phase

At ss the bench read 72 bits wrong in the 9 ns phase. The latches opened only when CLK fell, and
the new address took about 1.06 ns through the latch, its VDDP buffer and the decoder, so the
write that followed a write with CLK high 9 ns could still find the previous row selected when
WLEN rose (WEL itself fell 60 ps after the next CLK edge). The latches now reopen at the close of
an access whatever the CLK level (`input_hold = (CLK & low_seen) | start`), and close again at the
next accepted edge, where low_seen is already set.

## Runs

After both fixes the duty bench reads 0 of 288 bits wrong with 0 DONE glitches at tt and at ss,
the handshake bench 0 bits at tt, and the checkerboard 0 of 768 bits at tt in both speeds
(`signoff sim`, schematic, commit a6718b7).
