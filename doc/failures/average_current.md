# Average current over its limit

The specification allows 0.30 mA of VDD current at 100 MHz of alternating checkerboard writes and
reads (tt, fast mode), which is 6.0 pC for a write and a read. The first cut drew 0.349 mA with the
controller's loads on VDDC, where the row does not count them. With those loads moved onto VDDP
buffers the macro draws 0.370 mA (avgcur bench at tt, schematic).

## Where the charge goes

`make charge` runs benches/charge.sp, a copy of the avgcur bench generated from the top netlist in
which each block's supply feed passes a 0.1 ohm meter, and prints the charge of each block in the
average write and the average read of the measured window. Run of commit 8b4d77b, tt, schematic:

| Block | Write (pC) | Read (pC) | What switches |
|---|---|---|---|
| precharge | 0.92 | 0.84 | a write's 16 bitlines from 0 V; a read's swing and the SA latch nodes, which rejoin the bitlines when ISO opens |
| SAE driver | 0.48 | 1.05 | STOP into 150 fF of wordline rows on every access; DETB, SAE, ISO and SAET in a read; the detector's fight until RWL falls |
| wordline drivers | 0.57 | 0.67 | a WL of 16 cells with 1.2 um access devices (151 fF), the replica wordlines, the STOP pull-down's fight |
| output latches and Q | 0 | 0.70 | 16 Q pins of 10 fF (0.29 pC) and the latches and AGREE gates |
| controller buffers | 0.30 | 0.48 | WLEN (about 130 fF), AL, WEL, FAST and DL |
| write drivers | 0.33 | 0.11 | the sink enable and the steering gates |
| SAs | 0.01 | 0.28 | 16 latches |
| done stage | 0.10 | 0.21 | |
| replica | 0.13 | 0.13 | RBL restored from ground |
| array, decoder, power block | 0.08 | 0.02 | |
| total from VDD | 2.91 | 4.49 | 7.40 pC, 0.370 mA |

The controller itself drew 0.61 and 0.62 pC from VDDC, which the row leaves out.

The drawn core cannot carry meters inside it, so benches/charge_extracted.sp, from the same
generator, meters the extracted core at its pins and every other block as above. `make charge` runs
both, tt, fast mode. Run of commit fea2f75, whose circuits are those of the CI run of 1102d67, with
the write driver's bitline hold:

| Block | Schematic core, write / read (pC) | Extracted core, write / read (pC) |
|---|---|---|
| core: SAE driver, 16 SAs, replica | 0.56 / 1.33 | 0.85 / 2.03 |
| precharge | 0.74 / 0.90 | 0.75 / 1.21 |
| wordline drivers | 0.55 / 0.62 | 0.59 / 0.68 |
| output latches and Q | 0 / 0.70 | 0 / 0.70 |
| write drivers | 0.62 / 0.15 | 0.61 / 0.15 |
| controller buffers | 0.30 / 0.48 | 0.32 / 0.53 |
| done stage | 0.10 / 0.21 | 0.10 / 0.21 |
| array, decoder, power block | 0.08 / 0.03 | 0.08 / 0.03 |
| total from VDD | 2.94 / 4.43 (7.36 pC, 0.368 mA) | 3.30 / 5.53 (8.83 pC, 0.442 mA) |

With the cell's 0.5 um pull-ups (`make charge` on the circuits of 4785e8b) the totals are 7.35 pC
(0.367 mA) with the schematic core and 8.85 pC (0.443 mA) with the extracted core, and no block
moved by more than 0.02 pC; the avg_current row gave 0.440 mA in the CI runs of 4785e8b and 1439bc8.
With the core's taps drawn inside their implants it gave 0.442 mA (CI runs of f198f3e and 2e78211):
the extracted core differs only in one VDDP-VSS capacitance, by 0.01 fF, and `signoff sim
signoff/haust.toml avgcur --corner tt` on both cores gave 0.440098 and 0.442167 mA, so the bench's
figure carries about 0.5% of numerical spread. The charge benches were not rerun on this core.

Extraction adds 1.47 pC a pair: 1.00 in the core itself (0.30 in a write, 0.70 in a read, on the
drawn DETB, SAE, ISO, SAET and SA nodes) and 0.31 in the precharge's read, which restores the drawn
SA latch nodes and the core's share of the bitlines.

## Attempts

Each was run on the avgcur bench at tt and measured per block on the charge bench.

1. Lower read current (1.2 um access devices) with C_RBL cut to match, half-width precharge, the
   write timer, RBL released after STOP: 0.459 mA. The split no longer runs to the rail, but each
   WL now carries 141 fF of cell gates instead of about 22, and the replica wordlines were matched
   to it with MIM capacitors, so the wordlines cost 2.1 pC a pair.
2. A detector half as wide, read by a single DETB inverter that drives the SAE groups, with its
   pull-up enabled from RWL instead of WLEN: 0.441 mA.
3. Replica wordline rows scaled to their 4 cells in place of the match capacitors, and the RBL
   release let go as WLEN falls, so the RBL precharge no longer fights it: 0.367 mA.
4. STOP gate widened to 22 um for the 150 fF of wordline rows, which brought the read swing within
   1.5 splits and so cut the precharge's read charge: 0.370 mA, the STOP gate's own charge taking
   back what the swing saved.

## Status

The row stays open at 0.370 mA on the schematic. With the core extracted the macro draws 0.435 mA
(CI run of commit 2c340c6), and 0.441 mA in the CI run of ba07cd8, after the write driver's bitline
hold added 0.14 pC a write-read pair (charge bench; note 'Writes lost bits: the unwritten bitline
floated'). The drawn sense-enable, ISO, SAET and STOP nets carry several times
their wire estimates, and each switches on every read. The remaining charge sits in loads that the present blocks need:
the 16 bitlines of a write, the SA latch nodes of a read, 16 Q pins, a STOP net that reaches every
wordline row, and wordlines made heavy by the long access devices that the split rows ask for.
Reaching 6.0 pC would need a lighter wordline (a shorter access device with another way to cut the
read current), a STOP that reaches only the selected row, and a smaller output latch.
