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
- A, WE, D and SPD are stable 0.5 ns before CLK rises and are held after it. The 0.1 ns hold is
  met by the hold buffers of the routed controller (STA at both corners). The Yosys netlist that
  the transistor benches simulate has none, and with a 0.1 ns hold it fails at ss, 1.62 V, -40 C,
  so those benches hold the inputs 1 ns after CLK.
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
   bitline of each column to 0 V and hold the other at VDDP.
3. On a read RBL falls. At the detector's trip SAE fires all 16 sense amplifiers and STOP closes
   the wordlines: the isolation pfets turn off with SAE, and the latch tails turn on two stages
   later, so each latch resolves on its own nodes. RBL is then pulled to ground. On a write the
   write timer closes the wordline, and the latches stay isolated from the bitlines with their
   outputs low.
4. On a read each sense amplifier sets or resets its output latch, and Q moves. The done event
   rises when every latch agrees with its amplifier. On a write it follows STOP.
5. The controller drops WLEN, precharge returns, RBL and the sense amplifiers reset, and DONE
   rises.

![Two reads at tt](plots/cycle_tt.png)

Two reads of words that differ in every bit, fast mode, CLK high 5 ns in a 10 ns cycle (access bench,
tt, extracted core; `make plots`). DONE falls with WLEN, Q moves 1.5 ns after CLK, and DONE rises
once the cycle has closed, about 5 ns after CLK at tt.

## Characteristics

Figures from the CI runs of 2026-12-27 at commits 4785e8b and 1439bc8 (`.ci/run` in a fresh clone,
the same circuits and the same figures), unless a row says otherwise. The core (replica column, SAE driver and the 16 SAs) is drawn and extracted, and the
rest of the macro, with the controller's kit cells, is its schematic. Corners: tt 1.8 V 27 C, ss
1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V 85 C, fs 1.62 V -40 C. Mismatch rows give the worst sample.

| Parameter | Conditions | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|---|
| Read access, CLK 50% to last Q 50% (ns) | fast mode | 1.51 | 2.23 | 1.20 | 1.89 | 1.76 | at most 4.0 |
| Read access (ns) | safe mode | 1.75 | 2.49 | 1.41 | 2.19 | 1.97 | at most 6.5 |
| Read access of the model (ns) | fast / safe | 1.55 / 1.83 | 2.31 / 2.59 | 1.21 / 1.42 | 1.94 / 2.24 | 1.79 / 1.99 | within 10% |
| Bitline split at SAE (mV) | fast mode, 20 samples | 517 | 586 | 527 | 472 | 473 | at least 90 |
| SA offset sigma (mV) | 30 samples | 7.17 | 7.16 | 7.10 | 7.09 | 7.24 | at most 12 |
| Safe split over fast split | nominal | 1.50 | 1.57 | 1.50 | 1.54 | 1.46 | project target 1.6, not met |
| Read swing over the split at SAE | nominal | 1.39 | 1.33 | 1.44 | 1.40 | 1.36 | project row: at most 1.5 |
| Bits wrong, checkerboard, inverse and PD at 100 MHz | both speeds | 0 | 0 | 0 | 0 | 0 | 0 |
| DONE glitches in the same runs | both speeds | 0 | 0 | 0 | 0 | 0 | 0 |

CI runs the safe mode at ss alone. The safe-mode access at the other corners comes from `signoff sim
signoff/haust.toml access` on the circuits of 4785e8b (`make plots`), which gives the same fast-mode
access as the CI run.

| Parameter | Conditions | Value | Limit |
|---|---|---|---|
| CLK to WLEN at the wordline drivers | ss, fast mode | 0.56 ns | project row: at most 0.8 ns |
| Write wordline over the cell's write time | fs and ss, -40 C, 1.62 V, 20 samples each | 6.41 worst (fs) | project row: at least 2 |
| Write wordline over the cell's write time, hot | ss and ff, 1.98 V, 85 C, 20 samples each | 4.21 worst (ss) | project row: at least 2 |
| Static write: VDD less the wordline level at which a cell flips | tt, ss and ff at 1.62 and 1.98 V, 85 C, 20 samples of 32 cells each; the same at -40 C, 5 samples | 305 mV worst (ss, 1.98 V, 85 C); 470 mV cold (ss, 1.62 V; 5 samples from the CI run of 1439bc8) | project rows: at least 0 mV |
| Bits wrong, 0x16F4 and 0xE90B written over 0x0000, 0xFFFF and their inverse, read back | tt, ss and ff at 1.62 and 1.98 V, -40 and 85 C; 6 mismatch samples at ff | 0 in each of 18 runs (96 bits a run) | project row: 0 |
| Wake-up, PD 50% to first correct read | ss, -40 C / 85 C, from an empty VDDP | 9.03 / 10.26 ns | at most 15 ns |
| Power-down current, VDD and VDDC | ff, 1.98 V, 85 C | 0.24 uA | at most 10 uA |
| Average VDD current, alternating checkerboard writes and reads at 100 MHz | fast mode, tt | 0.442 mA (CI run of f198f3e; 0.440 in those of 4785e8b and 1439bc8) | at most 0.30 mA: not met |
| Read static noise margin | ff, 1.62 V, 85 C | 483 mV | stretch: at least 180 mV |
| Core area | bounding box of the drawn haust_core | 4254.5 um2 | reported |

Writes were also run with fs transistors at 1.98 V and 85 C, which no row names (`signoff sim`, the
circuits of 4785e8b): the static write is at least 217 mV and the write wordline at least 4.0 of
the cell's write times in 20 samples each, and the write pattern reads back 0 wrong bits of 96.

The average current is over its limit; the design failure note "Average current over its limit"
gives the charge of each block.

The SA offset sigma above comes from the 30 samples that CI runs. The same bench with 120 samples
at tt (`signoff sim`, seeds 1 to 120, commit e6933ad's circuits) gives 7.60 mV.

## Timing model

rtl/haust_model.sv is a real-number SystemVerilog model of the macro. It instantiates the access
controller's RTL unchanged and models the rest of the cycle with measured delays. A read's access is

    t_access = t_wl + (C_RBL (VDD - Vtrip) + Q_edge) / (N I_rcell) + t_sense

where t_wl runs from CLK 50% to WL 50% through the controller's netlist, its VDDP buffer, the
decoder and a wordline row, C_RBL is the replica bitline's capacitance in a read, Q_edge the charge
that the precharge release and the replica wordline edges put on RBL while it is still at VDD, Vtrip
the RBL level at the detector's trip, N the replica cells that pull RBL (8 fast, 4 safe), I_rcell one
cell's current (harmonic mean over the swing), and t_sense the time from the trip to the last Q 50%.
The model bench (`meas/model.py`) measures each term on small decks at the corner, runs the model in
Icarus with them, and compares it with a write-read run of the whole macro. Every parameter takes a
plusarg of its own name (for example `+t_wl_ns=0.82`), and the defaults are those of tt.

| Corner | t_wl (ns) | C_RBL (fF) | Q_edge fast / safe (fC) | Vtrip (V) | I_rcell (uA) | t_sense fast (ns) | Model, fast / safe (ns) | Transistors, fast / safe (ns) | Error, worst (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.509 | 88.7 | 41.7 / 34.0 | 1.123 | 42.4 | 0.746 | 1.554 / 1.825 | 1.564 / 1.795 | 1.65 |
| ss | 0.824 | 96.4 | 43.7 / 32.0 | 1.049 | 35.3 | 1.139 | 2.312 / 2.587 | 2.323 / 2.575 | 0.47 |
| ff | 0.379 | 81.4 | 40.2 / 28.4 | 1.158 | 51.4 | 0.568 | 1.208 / 1.421 | 1.232 / 1.435 | 1.93 |
| sf | 0.623 | 88.2 | 37.4 / 24.5 | 0.986 | 29.9 | 0.927 | 1.940 / 2.240 | 1.946 / 2.251 | 0.49 |
| fs | 0.623 | 89.8 | 34.6 / 23.3 | 1.111 | 37.3 | 0.895 | 1.787 / 1.987 | 1.824 / 2.029 | 2.08 |

Figures from the model bench in the CI run of 4785e8b, extracted core; the row model_error allows 10%. Its sense
deck resolves 12 to 21 ps sooner than the macro's own read, and at ff and fs its wordline deck is 6
to 12 ps sooner too. Q_edge is the figure that moves most between runs: against the CI run of
1102d67, before the cell's longer pull-ups, it moved by -4.9 to +7.3 fC, while C_RBL grew by about
0.6 fF with the wider replica cells and the other parameters moved by less than 0.1%. The detector trips at 0.58 to 0.69 of
VDD, above the plan's VDD/2, because its ratioed pull-up is fully on through the read.

## Controller

The access controller (rtl/haust_ctrl.sv) is mapped to sky130_fd_sc_hd cells by Yosys for the
transistor benches, and taken separately through the kit's stock OpenROAD flow (`flow/run_flow.sh`)
for its timing and routing. The flow's netlist is not the one simulated on transistors: the flow
sizes the CLK gates and adds hold buffers on the inputs, so its figures show that the constraints
can be met, and the transistor benches judge the simulated netlist.

| Check | Result | Limit |
|---|---|---|
| Controller's bench, failed checks | 0 of 6895 | 0 |
| Unknown outputs after reset, Icarus | 0 | 0 |
| Worst slack, Liberty ss -40 C 1.60 V, 5% derate | 0.00 ns (CLK to WLEN 0.39 ns against 0.4) | at least 0 |
| Worst slack, Liberty ff 100 C 1.95 V, 5% derate | 0.00 ns | at least 0 |
| Routing DRC and antenna violations | 0 | 0 |

The SDC states CLK at 10 ns with a high time of 1 ns and of 9 ns, the host inputs set up 0.5 ns
before CLK and held 0.1 ns after it (a hold met by the routed controller's hold buffers, not by the
simulated Yosys netlist), CLK to WLEN within 0.4 ns (the controller's share of the 0.8 ns
budget at ss), and the done event, PGOOD and PD as asynchronous inputs. The controller's bench runs
random reads and writes against a reference memory around the model, asserts the host rules from the
CLK, PD and DONE edges, and runs the directed cases of the host rules, two of which break a rule on
purpose and must raise exactly their own flag.

## Curves

The plots are drawn by `make plots` from `signoff sim` runs on the circuits of commit 4785e8b, with
the cell's 0.5 um pull-ups and the write driver's bitline hold.

![Read access across corners](plots/access_corners.png)

Read access in both speeds at the five corners (access bench, extracted core).

![Split across corners](plots/split_corners.png)

Bitline split at SAE of a fast and then a safe read of row 15 at the five corners (split bench,
nominal, extracted core).

![Fast read of row 15 at tt](plots/read_split_tt.png)

Bitlines, RBL and SAE in a fast and then a safe read (split bench, tt, nominal, extracted core).

![Read butterfly at ff, 1.62 V](plots/read_butterfly_ff.png)

Read butterfly of haust_bitcell (snm bench, ff, 1.62 V, 85 C, schematic).

![Wake-up at ss](plots/wake_ss.png)

VDDP and Q0 through PD and the first read after it (wake bench, ss, -40 C and 85 C, extracted core).

![Drawn core](plots/core_layout.png)

The drawn haust_core (layout/core.py): replica column with its MIM load, the SAE driver and the 16
SAs, each pair in common centroid with dummies.

## Power-down and wake-up

PD rising clamps the wordlines and drops PGOOD within about 0.2 ns, turns the header off and
discharges VDDP below 0.1 V within about 5 ns. PD falling turns a current-limited ramp header on.
When a detector sees VDDP near VDD, the main header turns on, PGOOD rises, the clamps release and a
pending CLK is served.
