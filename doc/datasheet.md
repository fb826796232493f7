# HAUST datasheet

HAUST is a 16-word by 16-bit single-port SRAM macro for SKY130, built from 6T cells of
`nfet_01v8` and `pfet_01v8` under ordinary logic rules. Each accepted rising edge of CLK starts one
self-timed access. The wordline, the replica wordlines and the precharge release follow CLK through
one controller gate. A column of replica cells discharges a replica bitline (RBL), and its detector
both fires the sense amplifiers and closes the wordline, so the bitline split at sense-enable tracks
the cells over process, supply and temperature. SPD sets how many replica cells pull RBL on a read:
8 in fast mode, 4 in safe mode. A write's wordline is timed by a write timer, a drawn copy of the bit cell
written as a cell is, so it tracks the cell's write time at every corner, whatever the replica does.

PD switches the periphery supply VDDP off through a pfet header, discharges it, and clamps every
wordline low. The array, the replica storage, the output latches and the DONE driver stay on VDD,
so the data and Q survive power-down.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | a rising edge starts an access while DONE is high |
| A[3:0] | in | word address |
| WE | in | 1 writes D to the addressed word, 0 reads it to Q |
| D[15:0] | in | write data |
| SPD | in | 1 fast mode, 0 safe mode |
| PD | in | 1 powers the periphery down and resets the controller; high at power-up |
| Q[15:0] | out | the last word read; holds through writes and power-down |
| DONE | out | high when the macro is powered and idle |
| VDD | supply | array, replica storage and always-on cells |
| VDDC | supply | the access controller, at the same voltage as VDD |
| VSS | ground | |

A, WE, D and SPD pass through latches that are transparent while the macro is idle and CLK is low.
The rising edge of CLK closes them.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDC | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Load on each Q and on DONE | | 10 | | fF |

## Host rules

- CLK rises only while DONE is high. DONE falls once the edge is accepted and rises again when Q
  has settled (reads) or the word is written (writes), and the bitlines, the replica bitline and
  the sense path are restored. A host can raise CLK as soon as DONE rises.
- A, WE, D and SPD are stable 0.5 ns before CLK rises and are held 0.1 ns after it.
- PD rises only while DONE is high, and after a CLK rise PD stays low until DONE has fallen and
  risen again. CLK never rises together with PD or while PD is high.
- CLK is low when PD falls. The host gives a first CLK after every PD, at any moment from 0.5 ns
  after PD falls, also before the periphery is up. The macro captures it whatever the wake-up's
  progress and serves it once the periphery is up. DONE stays low from PD until that access has
  completed, and the next CLK waits for DONE.
- CLK may stay high for any time from 1 ns to 9 ns of a 10 ns cycle. DONE falls once for each
  accepted edge and rises once for each completed access, whatever the CLK level does.
- A PD that breaks these rules still clamps every wordline at once; the word being written is then
  undefined, and every other word holds.

## Cycle

1. CLK rises. The input latches close, WLEN rises through one controller gate and its VDDP buffer,
   precharge lets go and DONE falls.
2. The selected wordline and the replica wordlines rise. On a write the write drivers pull one
   bitline of each column to 0 V.
3. On a read RBL falls. At the detector's trip SAE fires all 16 sense amplifiers and STOP closes
   the wordlines: the isolation pfets turn off with SAE, and the latch tails turn on two stages
   later, so each latch resolves on its own nodes. RBL is then pulled to ground. On a write the
   write timer closes the wordline, and the latches stay isolated from the bitlines with their
   outputs low.
4. On a read each sense amplifier sets or resets its output latch, and Q moves. The done event
   rises when every latch agrees with its amplifier. On a write it follows STOP.
5. The controller drops WLEN, precharge returns, RBL and the sense amplifiers reset, and DONE
   rises.

## Characteristics

Figures from the CI run of 2026-12-25 at commit 2c340c6 (`signoff run signoff/haust.toml` in a
fresh clone). The core (replica column, SAE driver and the 16 SAs) is drawn and extracted; the rest
of the macro is its schematic. No figure comes from the model, which is not built yet. Corners: tt
1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V 85 C, fs 1.62 V -40 C.

| Parameter | Conditions | Value | Limit |
|---|---|---|---|
| Read access, CLK 50% to last Q 50% | fast mode, ss | 2.22 ns | at most 4.0 ns |
| Read access | safe mode, ss | 2.47 ns | at most 6.5 ns |
| Read access, fastest corner | fast mode, ff | 1.20 ns | |
| CLK to WLEN at the wordline drivers | ss | 0.57 ns | |
| Bitline split at SAE | fast mode, five corners, mismatch samples | 466 mV worst (fs) | at least 90 mV |
| Safe split over fast split | five corners | 1.47 to 1.58 | project target 1.6, not met |
| SA offset sigma | 30 mismatch samples at each of five corners | 6.80 to 7.07 mV | at most 12 mV |
| Write wordline over the cell's write time | fs and ss, 20 samples each | 5.60 worst (fs) | project row: at least 2 |
| Wake-up, PD 50% to first correct read | ss, -40 C / 85 C, from an empty VDDP | 8.96 / 10.18 ns | at most 15 ns |
| Power-down current, VDD and VDDC | ff, 1.98 V, 85 C | 0.22 uA | at most 10 uA |
| Average VDD current, alternating checkerboard writes and reads at 100 MHz | fast mode, tt | 0.435 mA | at most 0.30 mA: not met |
| Read static noise margin | ff, 1.62 V, 85 C | 504 mV | stretch: at least 180 mV |
| Function: checkerboard, inverse and one PD cycle at 100 MHz | five corners, both speeds | 0 of 768 bits wrong, 0 DONE glitches in each run | 0 |
| Core area | bounding box of the drawn haust_core | 4157 um2 | reported |

The average current is over its limit; the design failure note "Average current over its limit"
gives the charge of each block. In the same run three mismatch samples of the split bench and one
of the offset bench at ss did not complete; the fixes of commit 95124c9 are described in the README.

## Curves

![Fast read of row 15 at tt](plots/read_split_tt.png)

Bitlines, RBL and SAE in a fast read (split bench, tt, nominal, schematic; `make plots`).

![Read butterfly at ff, 1.62 V](plots/read_butterfly_ff.png)

Read butterfly of haust_bitcell (snm bench, ff, 1.62 V, 85 C, schematic; `make plots`).

![Wake-up at ss](plots/wake_ss.png)

VDDP and Q0 through PD and the first read after it (wake bench, ss, -40 C and 85 C, schematic;
`make plots`).

## Power-down and wake-up

PD rising clamps the wordlines and drops PGOOD within about 0.2 ns, turns the header off and
discharges VDDP below 0.1 V within about 5 ns. PD falling turns a current-limited ramp header on.
When a detector sees VDDP near VDD, the main header turns on, PGOOD rises, the clamps release and a
pending CLK is served.
