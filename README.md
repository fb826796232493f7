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

The figures come from the CI run of 2026-12-28 at commit f198f3e (`.ci/run` in a fresh clone with an
empty HOME, `signoff run` on the three configurations), read from its run folders. haust_core is drawn
and extracted (parasitics "c"), so every row on the core's benches (access, split, offset, wmargin,
model and the macro benches) is judged on the extracted core, and the rest of the macro, with the
controller's kit cells, on its schematic. The macro's configuration ended SIGNOFF OPEN with the two
rows of `signoff/pending` missed, signoff/haust_blocks.toml (the project's block benches) ended
SIGNOFF PASS, and signoff/haust_core.toml ended SIGNOFF PASS (zero DRC errors in the kit's KLayout
deck and in Magic, an LVS match, the layout fault caught). That deck does not hold the implants'
enclosure of diffusion and tap (nsd.5a, psd.5a); layout/core.py stops, with the places, where one is
under 0.125 um. The four planted faults were each caught by their row. Against the CI run of 1439bc8,
whose extracted core differs from this one only in one VDDP-VSS capacitance, by 0.01 fF, avg_current
moved from 0.440 to 0.442 mA and model_error from 2.08 to 2.13%; every other row is the same to the
digits shown.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| access_fast | at most 4.0 ns | 2.23 ns (1.20 at ff) | ss, fast mode | extracted core |
| access_safe | at most 6.5 ns | 2.48 ns | ss, safe mode | extracted core |
| split_fast | at least 90 mV | 472 mV (worst of 100 samples) | sf | extracted core |
| sa_offset_sigma, core_offset_sigma | at most 12 mV | 7.24 mV (7.09 to 7.24 over the five corners) | fs, 30 samples | extracted core |
| wake | at most 15 ns | 10.26 ns (9.03 at -40 C) | ss, 85 C | schematic, extracted core |
| pd_current | at most 10 uA | 0.24 uA | ff | schematic, extracted core |
| avg_current | at most 0.30 mA | 0.442 mA: **missed** | tt, fast mode | schematic, extracted core |
| model_error | at most 10% | 2.13% (0.32 to 2.13) | fs, safe mode | model against extracted core |
| function_tt, function | 0 bits | 0 bits in each of 10 runs | five corners, both speeds | schematic, extracted core |
| function_reads | at least 768 bits | 768 bits | each run | |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 200, 0 | 0, 6895, 0 | RTL | controller and model in Icarus |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, at least 0 ns, 0 | 0.00 ns, 0.00 ns, 0 | Liberty ss -40 C 1.60 V, ff 100 C 1.95 V | routed controller |
| access_fast_stretch (stretch) | at most 3.0 ns | 2.23 ns | ss | extracted core |
| read_snm (stretch) | at least 180 mV | 483 mV | ff, 1.62 V | schematic |
| core_area (reported) | none | 4254.5 um2 | bounding box of haust_core | layout |
| split_terms (project) | at least 2 | 2.06 | ss (2.06 to 3.65) | extracted core |
| safe_over_fast (project) | at least 1.6 | 1.46: **missed** | fs (1.46 to 1.57) | extracted core |
| swing_over_split (project) | at most 1.5 | 1.44 | ff (1.33 to 1.44) | extracted core |
| write_margin (project) | at least 2 | 6.41 (worst of 20 samples) | fs (fs and ss, 1.62 V, -40 C) | extracted core |
| write_margin_hot (project) | at least 2 | 4.21 (worst of 20 samples) | ss (ss and ff, 1.98 V, 85 C) | extracted core |
| static_write (project) | at least 0 mV | 305 mV (worst cell of 32, 20 samples) | ss, 1.98 V, 85 C (tt, ss and ff at 1.62 and 1.98 V, 85 C) | schematic cells and write drivers |
| static_write_cold (project) | at least 0 mV | 470 mV (worst cell of 32, 5 samples) | ss, 1.62 V (tt, ss and ff at 1.62 and 1.98 V, -40 C) | schematic cells and write drivers |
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
0.4 ns, and low_seen set before CLK rises with CLK high 9 ns, 0.06 ns. The model is within 0.32 to
2.1% of the transistors at every corner and speed; its edge charge on RBL is the figure that moves
most between runs (datasheet, Timing model). The datasheet gives the characteristics at
every corner and the model's parameters.

The SA offset sigma of this run is 7.09 to 7.24 mV, against 8.54 to 8.75 mV in the CI run of
1102d67 and 6.8 to 7.1 mV in that of 2c340c6, with the same 30 seeds. Nothing in the SA changed
between them. Each seed's draws follow the extracted core's devices in order, and the wider STOP
pfet (three more devices) and now the redrawn replica cells changed what precedes the SAs; the
order itself was not compared here. A run of 120 samples at tt on the core of commit e6933ad
(`signoff sim signoff/haust.toml offset --corner tt --samples 120`, seeds 1 to 120) gave 7.60 mV,
against the plan's 7 mV target and the specification's 12 mV.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and each was caught in
the same CI run.

| Patch | Block | Slip | Caught by |
|---|---|---|---|
| tests/faults/wl_clamp_ungated.patch | haust_wldrv (schematic) | one driver row without its CLAMP gating | wl_clamp_ns |
| tests/faults/wl_driver_narrow.patch | haust_wldrv (schematic) | wordline pull-up 6 um in place of 12 um; the model bench on a patched copy, run while the fault was built, moved t_wl from 0.509 to 0.528 ns at tt | wl_rise_ns (0.233 ns at ss in CI) |
| tests/faults/core_centroid_swap.patch | haust_core (drawn) | one cross-quad unit's gate on the wrong side | LVS of signoff/haust_core.toml |
| tests/faults/ready_early.patch | rtl/haust_ctrl.sv | READY no longer waits for the done event to fall | logic_failures |

### Run times

Wall time of each run in the CI run of 1439bc8, one ngspice thread a run: the macro's configuration
six runs at once on 8 cores (the runs at once are capped by memory, about 3.1 GB a whole-macro run),
and the block benches' and then the drawn core's configurations on the two cores left over, beside
it. Each bench ran about twice as fast as in the CI run of 1102d67. The macro's spec
checks took 42 minutes, the two configurations beside it 28, and the whole of CI 42, against the 30
minutes that CI aims at, which stands in the pending list. Whole-macro benches start the operating
point with gmin stepping and the array's cells from a gated conductance rather than .ic, and every
configuration runs ngspice with bypass; what remains is the transient (design failure note 'CI ran
past its time limit'). In the CI run of f198f3e the same benches ran about half as fast again
(a checkerboard run 22.1 to 26.1 minutes): the macro's spec checks took 98 minutes and the whole of
CI 99.

| Configuration | Bench | Runs | Minutes a run |
|---|---|---|---|
| macro | checker | 10 | 9.4 to 10.8 |
| macro | wake | 2 | 5.3 to 5.6 |
| macro | decode | 1 | 4.1 |
| macro | duty | 2 | 3.8 |
| macro | avgcur | 1 | 3.0 |
| macro | model | 10 | 2.4 to 2.9 |
| macro | wpattern | 18 | 1.7 to 3.1 |
| macro | access | 6 | 2.0 to 2.3 |
| macro | handshake | 1 | 2.1 |
| macro | pdcur | 1 | 1.0 |
| macro | flow | 1 | 0.9 |
| macro | split, offset | 105, 150 | 0.1 to 0.3 |
| macro | ctrl, snm | 1, 1 | under 0.1 |
| block benches | ctrlwake | 4 | 1.2 to 2.1 |
| block benches | pwr, wldrv | 3, 2 | 0.6 to 0.8 |
| block benches | wmargin, swrite, avt | 80, 150, 10 | under 0.1 to 0.2 |
| drawn core | offset | 150 | 0.1 to 0.2 |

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
| `make` | builds the controller netlist and the core's GDS into build/ and runs `signoff run` on every configuration in signoff/, the block benches' and then the drawn core's on the cores that the macro's jobs leave over, beside the macro's |
| `make test` | installs pytest if it is missing and runs the measurement code's tests |
| `make stimulus` | regenerates the bench stimulus in benches/stim/, the static-write deck and the test cases in tests/cases/ |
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
| benches/ | ngspice decks, the model's block decks (benches/model/), the SystemVerilog testbenches of the controller and the model, the stimulus generated by meas/stimulus.py, and the generators of the avt, charge and static-write decks |
| meas/ | the measurement code that turns each bench's record into figures, and the model and controller bench commands |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro, the project's block benches, and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| doc/ | design review, datasheet, crossings, notes on design failures and plots |
