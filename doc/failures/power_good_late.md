# Power-good late at the slow corner

The ramp of the power block was sized with 300 fF of periphery on VDDP. The pwr bench loads VDDP
with the blocks of the top netlist that sit on it (controller buffers, decoder, wordline drivers,
precharge, write drivers and the core, with the array's side of each bitline), and they draw the
charge of 1.1 to 1.4 pF over the corners (1.1 to 1.3 pF once the replica lost its match capacitors). With that load and the block's two MIM capacitors
(1.06 pF) the wake-up missed the plan's budget of 8 ns from an empty VDDP to PGOOD, and the peak
VDD current at ff was over the plan's 2 mA:

| Corner | PD to PGOOD | Peak VDD current | VDDP below 0.1 V after PD |
|---|---|---|---|
| ss, 85 C | 9.40 ns | 0.82 mA | 8.48 ns |
| ss, -40 C | 8.11 ns | 0.95 mA | 6.34 ns |
| ff, 85 C | 5.03 ns | 2.04 mA | 5.15 ns |

The mirror ramps VDDP at about 0.6 mA at ss, 85 C, and after the detector trips the main header's
gate is pulled down slowly, which sets the step at ff. Neither could be made faster without raising
the peak current at ff.

The MIM capacitors were removed. The periphery's own capacitance takes the edges of an access: the
bench's write of row 0 droops VDDP by at most 2.6% (ff), inside the plan's 5%. The same bench now
gives, on the schematic:

| Corner | PD to PGOOD | Peak VDD current | VDDP below 0.1 V after PD | Droop in a write |
|---|---|---|---|---|
| ss, 85 C | 6.59 ns | 0.76 mA | 4.73 ns | 2.1% |
| ss, -40 C | 5.67 ns | 0.81 mA | 3.41 ns | 1.9% |
| ff, 85 C | 3.78 ns | 1.58 mA | 3.19 ns | 2.6% |

The clamps used to release 0.4 ns after PGOOD at ss, 85 C, so the first access after a wake-up
waited for its wordline. HGB now switches earlier in the header gate's fall and the CLAMP pull-down
is stronger, so CLAMP falls about 0.1 ns before PGOOD rises at every corner above. The rows
pwr_wake_ns and pwr_inrush_ma hold the block to the plan's two bounds.
