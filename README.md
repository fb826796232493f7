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

The figures come from the CI run of 2026-12-27 at commit 1102d67 (`.ci/run` in a fresh clone with an
empty HOME, `signoff run` on the three configurations), read from its run folders. haust_core is drawn
and extracted (parasitics "c"), so every row on the core's benches (access, split, offset, wmargin,
model and the macro benches) is judged on the extracted core, and the rest of the macro, with the
controller's kit cells, on its schematic. The macro's configuration ended SIGNOFF OPEN with the two
rows of `signoff/pending` missed, signoff/haust_blocks.toml (the project's block benches) ended
SIGNOFF PASS, and signoff/haust_core.toml ended SIGNOFF PASS (zero DRC errors in KLayout and Magic,
an LVS match, the layout fault caught). The four planted faults were each caught
by their row.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| access_fast | at most 4.0 ns | 2.23 ns (1.20 at ff) | ss, fast mode | extracted core |
| access_safe | at most 6.5 ns | 2.48 ns | ss, safe mode | extracted core |
| split_fast | at least 90 mV | 476 mV (worst of 100 samples) | fs | extracted core |
| sa_offset_sigma, core_offset_sigma | at most 12 mV | 8.75 mV (8.54 to 8.75 over the five corners) | tt, 30 samples | extracted core |
| wake | at most 15 ns | 10.26 ns (9.03 at -40 C) | ss, 85 C | schematic, extracted core |
| pd_current | at most 10 uA | 0.22 uA | ff | schematic, extracted core |
| avg_current | at most 0.30 mA | 0.441 mA: **missed** | tt, fast mode | schematic, extracted core |
| model_error | at most 10% | 3.47% (0.15 to 3.47) | ff, safe mode | model against extracted core |
| function_tt, function | 0 bits | 0 bits in each of 10 runs | five corners, both speeds | schematic, extracted core |
| function_reads | at least 768 bits | 768 bits | each run | |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 200, 0 | 0, 6895, 0 | RTL | controller and model in Icarus |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, at least 0 ns, 0 | 0.00 ns, 0.00 ns, 0 | Liberty ss -40 C 1.60 V, ff 100 C 1.95 V | routed controller |
| access_fast_stretch (stretch) | at most 3.0 ns | 2.23 ns | ss | extracted core |
| read_snm (stretch) | at least 180 mV | 504 mV | ff, 1.62 V | schematic |
| core_area (reported) | none | 4198 um2 | bounding box of haust_core | layout |
| split_terms (project) | at least 2 | 2.05 | ss (2.05 to 3.62) | extracted core |
| safe_over_fast (project) | at least 1.6 | 1.46: **missed** | fs (1.46 to 1.57) | extracted core |
| swing_over_split (project) | at most 1.5 | 1.43 | ff (1.33 to 1.43) | extracted core |
| write_margin (project) | at least 2 | 5.65 (worst of 20 samples) | fs | extracted core |
| write_pattern (project) | 0 bits | 0 bits in each of 12 runs | tt, ss and ff, each at 1.62 and 1.98 V and at -40 and 85 C | schematic, extracted core |
| write_pattern_mismatch (project) | 0 bits | 0 bits in each of 6 samples | ff | schematic, extracted core |
| write_pattern_reads (project) | at least 96 bits | 96 bits | each of the 12 runs | |
| done_glitches (project) | 0 | 0 in each of 10 runs | five corners, both speeds | schematic, extracted core |
| clk_to_wlen (project) | at most 0.8 ns | 0.56 ns | ss | schematic, extracted core |
| wl_clamp_ns, wl_rise_ns (project) | at most 0.5 ns, 0.2 ns | 0.36 ns, 0.13 ns | ss (clamp 0.23 ns at ff) | schematic |
| decode_tt, decode_reads (project) | 0 bits, at least 256 | 0, 256 | tt | schematic, extracted core |
| handshake_tt, handshake_reads (project) | 0 bits, at least 2 | 0, 2 | tt | schematic, extracted core |
| duty_errors, duty_glitches (project) | 0, 0 | 0 of 288 bits, 0 | tt and ss | schematic, extracted core |
| ctrl_lost_edges, ctrl_done_glitches (project) | 0, 0 | 0, 0 in 41 wake-ups each | ss and ff, -40 C and 85 C | controller netlist with the macro's loads |
| wake_errors (project) | 0 | 0 in six wake-ups | ss, -40 C and 85 C | schematic, extracted core |
| pwr_wake_ns, pwr_inrush_ma (project) | at most 8 ns, 2 mA | 7.58 ns, 1.72 mA | ss 85 C, ff | schematic |
| avt (project) | at most 6.5 mV um | 6.16 mV um (highest of 10 samples) | tt | Monte Carlo of kit transistor pairs |

The routed controller's slack is exactly zero at both corners because data reaches the input
latches while they are open. Its binding paths at the slow corner are CLK to WLEN, 0.39 ns against
0.4 ns, and low_seen set before CLK rises with CLK high 9 ns, 0.06 ns. The model is within 0.15 to
3.5% of the transistors at every corner and speed; its edge charge on RBL is the one figure that
ngspice's bypass moved (datasheet, Timing model). The datasheet gives the characteristics at
every corner and the model's parameters.

The SA offset sigma of this run is 8.54 to 8.75 mV, against 6.8 to 7.1 mV in the CI run of 2c340c6,
with the same seeds. Nothing in the SA changed between the two. The wider STOP pfet gives the
extracted core three more devices, so every device after them takes a different draw of each seed;
the earlier core gives 7.10 mV at tt with the same 30 seeds. A run of 120 samples of the present
core at tt (`signoff sim signoff/haust.toml offset --corner tt --samples 120`, seeds 1 to 120) gives
7.60 mV, so the 30 samples of CI sit on the high side of the plan's 7 mV target, and well inside
the specification's 12 mV.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and each was caught in
the same CI run.

| Patch | Block | Slip | Caught by |
|---|---|---|---|
| tests/faults/wl_clamp_ungated.patch | haust_wldrv (schematic) | one driver row without its CLAMP gating | wl_clamp_ns |
| tests/faults/wl_driver_narrow.patch | haust_wldrv (schematic) | wordline pull-up 6 um in place of 12 um; the model bench on a patched copy, run while the fault was built, moved t_wl from 0.509 to 0.528 ns at tt | wl_rise_ns (0.234 ns at ss in CI) |
| tests/faults/core_centroid_swap.patch | haust_core (drawn) | one cross-quad unit's gate on the wrong side | LVS of signoff/haust_core.toml |
| tests/faults/ready_early.patch | rtl/haust_ctrl.sv | READY no longer waits for the done event to fall | logic_failures |

### Run times

Wall time of each run in the CI run of 1102d67, one ngspice thread a run: the macro's configuration
six runs at once on 8 cores (the runs at once are capped by memory, about 3.1 GB a whole-macro run),
and the block benches' and the drawn core's configurations on one core each beside it. The macro's
spec checks took 91 minutes and the whole of CI 92, against the 30 minutes that CI aims at, which
stands in the pending list. Whole-macro benches start the operating point with gmin stepping and
the array's cells from a gated conductance rather than .ic, and every configuration runs ngspice
with bypass; what remains is the transient, about 24 ms an iteration for the 4,100 kit transistors
run alone (design failure note 'CI ran past its time limit').

| Configuration | Bench | Runs | Minutes a run |
|---|---|---|---|
| macro | checker | 10 | 19.4 to 22.4 |
| macro | wake | 2 | 13.0 to 13.4 |
| macro | decode | 1 | 8.4 |
| macro | duty | 2 | 7.3 to 7.6 |
| macro | avgcur | 1 | 7.3 |
| macro | model | 10 | 6.1 to 7.3 |
| macro | wpattern | 18 | 3.4 to 6.4 |
| macro | access | 6 | 3.8 to 5.8 |
| macro | handshake | 1 | 4.0 |
| macro | pdcur | 1 | 2.6 |
| macro | flow | 1 | 1.6 |
| macro | split, offset | 105, 150 | 0.2 to 0.8 |
| macro | ctrl, snm | 1, 1 | under 0.1 |
| block benches | ctrlwake | 4 | 8.3 to 9.5 |
| block benches | pwr, wldrv | 3, 2 | 1.2 to 2.4 |
| block benches | wmargin, avt | 40, 10 | 0.1 to 1.1 |
| drawn core | offset | 150 | 0.3 to 2.0 |

## Pins and host rules

The HAUST datasheet gives the pins, the operating conditions, the host rules and the cycle. In
short: CLK rises only while DONE is high, the host gives a first CLK after every PD (from 0.5 ns
after PD falls, at any moment of the wake-up), PD rises only while DONE is high, and A, WE, D and
SPD are set up 0.5 ns before CLK and held after it. The 0.1 ns hold is met by the hold buffers of
the routed controller (STA at both corners). The Yosys netlist that the transistor benches simulate
has none, and with a 0.1 ns hold it fails at ss, 1.62 V, -40 C, so those benches hold the inputs
1 ns after CLK.

## Using the project

The project needs the `signoff` command, the project's sign-off tool, with ngspice, Yosys, Magic,
netgen, KLayout (its Python module in `$PYTHON_EXE`), Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the controller netlist and the core's GDS into build/ and runs `signoff run` on every configuration in signoff/, the drawn core's and the block benches' on one core each beside the macro's where the cores allow |
| `make test` | installs pytest if it is missing and runs the measurement code's tests |
| `make stimulus` | regenerates the bench stimulus in benches/stim/ and the test cases in tests/cases/ |
| `make plots` | reruns the benches behind the datasheet's plots and redraws them into doc/plots/ |
| `make charge` | prints the charge of each block per write and per read at tt, with the schematic core (benches/charge.sp) and with the extracted core metered at its pins (benches/charge_extracted.sp) |
| `make crossings` | runs each block's shortest bench at the crossings of crossings/haust.toml (doc/crossings.md) |

CI (`.ci/run`) installs what it uses, runs `make test`, then `make`, and prints the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device; `gen_*.py` type out the regular ones |
| rtl/ | the access controller and the macro's real-number model, in SystemVerilog |
| flow/ | the Yosys script and the writer of the controller's SPICE netlist; the controller's OpenROAD flow script, its SDC and flow hooks |
| layout/ | `core.py`, the klayout.db script that draws haust_core, and the script of its picture |
| benches/ | ngspice decks, the model's block decks (benches/model/), the SystemVerilog testbenches of the controller and the model, the stimulus generated by meas/stimulus.py, and the generators of the avt and charge decks |
| meas/ | the measurement code that turns each bench's record into figures, and the model and controller bench commands |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro, the project's block benches, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| doc/ | design review, datasheet, crossings, notes on design failures and plots |
