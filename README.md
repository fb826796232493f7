# HAUST

HAUST is a 16-word by 16-bit single-port 6T SRAM macro in SKY130 (sky130A, `nfet_01v8` and
`pfet_01v8` at transistor level). It is the wake-up scratchpad of a duty-cycled microcontroller.
Every accepted rising CLK edge starts one self-timed access. A replica bitline fires the sense
amplifiers, SPD selects one of two replica strengths (8 or 4 pulling cells), and PD switches the
periphery off while the array keeps its data. DONE tells the host that the macro is idle again.

```
            CLK A[3:0] WE D[15:0] SPD PD
                 |                   |
          +------v-------+     +-----v------+
  VDDC -->| haust_ctrl   |     | haust_pwr  |--> VDDP (gated), PGOOD, CLAMP
          | latches, WLEN|     | header,    |
          +--+---+---+---+     | detector   |
             |   |   |  haust_ctlbuf on VDDP    +------------+
   AL[3:0]   |   |   | DL[15:0], WEL
  +----------v+  |  +v------------------------+
  | rowdec    |  |  | precharge, write drivers |
  | wldrv     |--+  +------------+-------------+
  +-----+-----+ WLEN             | BL/BLB x 16
        | WL[15:0]   +-----------v-------------+      +--------------+
        +----------->| haust_array 16 x 16 6T  |      | haust_core   |
        | RWL, RWLF  +-----------+-------------+      | replica RBL, |
        +------------------------------------------->| SAE driver,  |
                                 +------------------->| 16 SAs       |
                                                      +------+-------+
                                                             | SAO/SAOB
                                  +--------------------------v-------+
                                  | haust_outlatch (Q), haust_done   |--> Q[15:0], DONE
                                  +----------------------------------+
```

## Results

The figures come from the CI run of 2026-12-25 at commit 2c340c6 (`.ci/run` in a fresh clone,
`signoff run signoff/haust.toml`), read from its run folders. haust_core is drawn and extracted
(parasitics "c"), so every row on the core's benches (access, split, offset, wmargin and the
macro benches) is judged on the extracted core, and the rest of the macro on its schematic. That
run found two failures, both at ss: three of 20 mismatch samples of the split bench found the
bitlines more than 20 mV apart when the second read began, and one of 30 offset samples had not
resolved when it was read. Commit 95124c9 widened the equalizer and gave the offset bench 8 ns
to decide; the split bench then ran all 12 first samples at ss and the offset bench all 24 first
samples at ss (`signoff sim`, extracted core), but no whole CI run of 95124c9 was made. The model
is not built. A row that is missed or not built stands in `signoff/pending` with its reason.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| access_fast | at most 4.0 ns | 2.22 ns | ss, fast mode | extracted core |
| access_safe | at most 6.5 ns | 2.47 ns | ss, safe mode | extracted core |
| split_fast | at least 90 mV | 466 mV (worst of the samples that ran) | fs | extracted core; 3 ss samples failed, see above |
| sa_offset_sigma | at most 12 mV | 7.07 mV | ss (6.80 to 7.07 over the five corners) | extracted core; 1 ss sample failed, see above |
| wake | at most 15 ns | 10.18 ns (8.96 at -40 C) | ss, 85 C | schematic, extracted core |
| pd_current | at most 10 uA | 0.22 uA | ff | schematic, extracted core |
| avg_current | at most 0.30 mA | 0.435 mA: **missed** | tt, fast mode | schematic, extracted core |
| model_error | at most 10% | not built | | model |
| function_tt, function | 0 bits | 0 bits in each of 10 runs | five corners, both speeds | schematic, extracted core |
| function_reads | at least 768 bits | 768 bits | each run | |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 200, 0 | not built | | |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, at least 0 ns, 0 | not built | | |
| access_fast_stretch (stretch) | at most 3.0 ns | 2.22 ns (1.20 at the fastest) | ss | extracted core |
| read_snm (stretch) | at least 180 mV | 504 mV | ff, 1.62 V | schematic |
| core_area (reported) | none | 4157 um2 | bounding box of haust_core | layout |
| split_terms (project) | at least 2 | 2.06 | ss (2.06 to 3.73) | extracted core |
| safe_over_fast (project) | at least 1.6 | 1.47: **missed** | fs (1.47 to 1.58) | extracted core |
| swing_over_split (project) | at most 1.5 | 1.55: **missed** | ff (1.44 to 1.55) | extracted core |
| write_margin (project) | at least 2 | 5.60 (worst of 20 samples) | fs | extracted core |
| done_glitches (project) | 0 | 0 in each of 10 runs | five corners, both speeds | schematic, extracted core |
| clk_to_wlen (project) | at most 0.8 ns | 0.57 ns | ss | schematic, extracted core |
| wl_clamp_ns, wl_rise_ns (project) | at most 0.5 ns, 0.2 ns | 0.36 ns, 0.13 ns | ss (clamp 0.23 ns at ff) | schematic |
| decode_tt, decode_reads (project) | 0 bits, at least 256 | 0, 256 | tt | schematic, extracted core |
| handshake_tt, handshake_reads (project) | 0 bits, at least 2 | 0, 2 | tt | schematic, extracted core |
| avt (project) | at most 6.5 mV um | 6.16 mV um (highest of 10 samples) | tt | Monte Carlo of kit transistor pairs |

In the same run the controller's bench gave 0 lost edges and 0 READY glitches in 41 wake-ups at
ss and ff, each at -40 C and 85 C; the duty bench 0 of 288 bits wrong and 0 DONE glitches at tt;
the power block PD to PGOOD in 7.51 ns at ss 85 C (pwr_wake_ns, at most 8 ns) and a peak current of
1.66 mA at ff (pwr_inrush_ma, at most 2 mA); and the wake bench 0 wrong bits in its six wake-ups at
both temperatures (wake_errors). The duty bench also read 0 of 288 bits wrong at ss. The SA offset sigma is at or just over the plan's 7 mV target at
ss and fs on the extracted core, well inside the specification's 12 mV.

A checkerboard run took about 15 minutes of CPU in that run (plan: under 8 minutes), which stands
in the pending list, and the whole `signoff run` of the macro took over 40 minutes on 8 cores with
seven runs at once (45 minutes), past the 30 minutes that CI aims at. That run stopped after the
macro's configuration failed, so signoff/haust_core.toml did not run in it. A fresh clone of
commit b116151 then ran `make build` and `signoff run signoff/haust_core.toml` whole: SIGNOFF PASS,
with zero DRC errors in KLayout and Magic, an LVS match, the layout fault caught, and
core_offset_sigma 6.80 to 7.03 mV over the five corners (30 samples each, extracted, at most 12).
At the same commit the split bench ran all 20 samples at ss (worst 573 mV) and the offset bench
all 30 (sigma 7.11 mV) on the extracted core (`signoff sim`). The crossings of the operating ranges are in doc/crossings.md.

## Pins and host rules

The HAUST datasheet gives the pins, the operating conditions, the host rules and the cycle. In
short: CLK rises only while DONE is high, the host gives a first CLK after every PD (from 0.5 ns
after PD falls, at any moment of the wake-up), PD rises only while DONE is high, and A, WE, D and
SPD are set up 0.5 ns before CLK and held 0.1 ns after it.

## Using the project

The project needs the `signoff` command, the project's sign-off tool, with ngspice, Yosys, Magic,
netgen, KLayout (its Python module in `$PYTHON_EXE`) and the sky130A kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the controller netlist and the core's GDS into build/ and runs `signoff run` on every configuration in signoff/ |
| `make test` | installs pytest if it is missing and runs the measurement code's tests |
| `make stimulus` | regenerates the bench stimulus in benches/stim/ and the test cases in tests/cases/ |
| `make plots` | reruns the benches behind the datasheet's plots and redraws them into doc/plots/ |
| `make charge` | prints the charge of each block per write and per read at tt (benches/charge.sp) |
| `make crossings` | runs each block's shortest bench at the crossings of crossings/haust.toml (doc/crossings.md) |

CI (`.ci/run`) installs what it uses, runs `make test`, then `make`, and prints the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device; `gen_*.py` type out the regular ones |
| rtl/ | the access controller in SystemVerilog |
| flow/ | the Yosys script and the writer of the controller's SPICE netlist |
| layout/ | `core.py`, the klayout.db script that draws haust_core, and the script of its picture |
| benches/ | ngspice decks, the stimulus generated by meas/stimulus.py, and the generators of the avt and charge decks |
| meas/ | the measurement code that turns each bench's record into figures |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| doc/ | design review, datasheet, crossings, notes on design failures and plots |
