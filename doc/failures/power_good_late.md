# Power-good late at the slow corner

The ramp of the power block was sized with 300 fF of periphery on VDDP. The pwr bench loads VDDP
with the blocks of the top netlist that sit on it (controller buffers, decoder, wordline drivers,
precharge, write drivers and the core, with the array's side of each bitline), and they draw the
charge of 1.10 to 1.35 pF over the corners, on top of the 1.06 pF MIM in the block.

With that load the wake-up misses the plan's budget of 8 ns from an empty VDDP to PGOOD at the
slow corner:

| Corner | PD to PGOOD | Peak VDD current | VDDP below 0.1 V after PD |
|---|---|---|---|
| ss, 85 C | 9.40 ns | 0.82 mA | 8.48 ns |
| ss, -40 C | 8.11 ns | 0.95 mA | 6.34 ns |
| ff, 85 C | 5.03 ns | 2.04 mA | 5.15 ns |

The mirror ramps VDDP at about 0.6 mA at ss, 85 C, so the ramp to the detector's trip takes about
7 ns. After the trip the main header's gate is pulled down slowly, so that the header's step stays
small at ff, and PGOOD waits for that gate, which costs about 1.8 ns at ss. At ff the step already
takes the peak VDD current to 2.04 mA, over the plan's 2 mA, so neither the ramp current nor the
gate's pull-down can simply be raised.

The rows pwr_wake_ns and pwr_inrush_ma hold the block to both bounds and stand in the pending
list until the block meets them.
