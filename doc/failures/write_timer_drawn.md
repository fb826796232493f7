# Write timer too slow once drawn

The write timer closes a write's wordline when a copy of the bit cell, written through copies of
the access device and the write driver's stack, flips. On the schematic two copies in series gave
a wordline pulse of 2.3 to 2.4 ns at ss, 6.4 times the cell's write time (wmargin bench, ss).

Once the core was drawn, each copy's nodes carried 6 to 11 fF of wiring and junctions with the
drawn diffusion, several times a cell's. The two copies in series took about 4.9 ns after WLEN at
ss, so a write ran from CLK to DONE for about 11.4 ns, past the 10 ns period, and the safe-mode
checkerboard at ss lost the next CLK after each write. The wmargin bench on the extracted core saw
the wordline fall with WLEN at every corner, never from the timer.

## Fix

One drawn copy in place of two. On the extracted core it gives a pulse of 2.46 ns at ss, 6.7 times
the cell's write time, and 3.3 times at ff, the lowest of tt, ss, ff and fs (wmargin bench,
extracted core, nominal).
