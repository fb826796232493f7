# CI ran past its time limit

The project's CI stops at 7200 s. The CI run of e6933ad finished in 3619 s. The CI run of
74461e2, which added the write-pattern bench (18 whole-macro runs) and the bitline hold, did not
finish within the limit. A local CI run of 762c6ef, with the same benches, spent 141 minutes on the
macro's spec checks alone, on a machine that ran every whole-macro bench 1.5 to 2 times slower than
the CI run of e6933ad. The project's CI of 6cea191, with the fixes below, stopped at 7200 s as
well, before the macro's spec checks had ended.

## Cause

Read from ngspice's own timing (`rusage all`) on a copy of the access deck at tt, run alone:

- Each whole-macro bench held 594 nodes with .ic: both nodes of the 256 cells and of the 16 Q
  latches, and two nodes of each of the controller's flops. In every iteration of the operating
  point, ngspice clears the matrix row of each of those nodes with a scan over all 22,080
  equations. The operating point's matrix loads took 217 s, against 172 s for the loads of all
  10,677 iterations of the deck's transient.
- The plain Newton start of the operating point fails after its 100 iterations at this size, and
  ngspice only then falls back to gmin stepping. A copy of the deck that stops 0.1 ns after the
  operating point took 491 s of analysis with the plain start, and 220 s starting with gmin
  stepping.
- The controller's wake-up bench stepped at 20 ps throughout, because its step was also its largest
  step.

The transient itself costs about 24 ms an iteration for the 4,100 kit transistors, one thread a
run (10,677 iterations for the 112 ns of the access deck).

## Fix

- Whole-macro benches start the operating point with gmin stepping (`.option noopiter`).
- The array's cells start from a 1 mS conductance to 0 V that only the operating point and the
  first 20 ps see, in place of .ic; the Q latches and the controller's flops keep .ic on one node
  each. The operating point of the access deck at tt then took 19 s, and the initial solution and
  the access record matched the old ones within 1 mV.
- The controller's wake-up bench lets the step grow to 0.1 ns between edges and keeps its record on
  the 20 ps grid; its figures at ss and ff, -40 C, were unchanged.
- glibc's allocator takes huge pages and a larger heap step (Makefile), which shortened the
  expansion of the kit's binned model cards.

The access deck at tt, run alone, went from 514 s to 352 s, and a write-pattern run took 4.6 to 12
minutes in the CI run of ba07cd8. That run still spent 142 minutes on the macro's spec checks and
159 on the whole of CI, six runs at once on 8 cores.

## The transient

Read from `rusage all` on copies of the CI decks at tt, extracted core:

- The first 30 ns of the access deck: 24 s of subcircuit expansion and 8 s of parsing with the
  sign-off's `ngbehavior=hsa`, then 2,395 transient iterations for 647 accepted time points, 26 ms
  of device load an iteration. Nearly every point is set by the deck's 0.05 ns largest step.
- The first 250 ns of the checkerboard deck: 16,885 iterations for 2,549 accepted and 449 rejected
  time points, 479 s of analysis. Of the whole run's 8,973 points, 2,170 are at the 0.2 ns largest
  step, and the rest are set by the truncation error around each access.

What we tried, and did not take:

| Change | Seen | Why not |
|---|---|---|
| Gear integration | 24,637 iterations for the same 250 ns, 46% more | slower |
| `chgtol=1e-13` | 25% fewer iterations over the first 100 ns of the checkerboard, 8 rejected points in place of 128 | the rising DONE edges moved by 54 to 244 ps |
| `newtrunc`, `itl4=20`, `abstol=1e-10` | the same iteration count within 0.3% | no gain |
| largest step 0.2 ns in the access deck | 7,115 iterations in place of 10,718 | Q edges moved by up to 44 ps, WLEN by 83 ps and DONE by 192 ps |
| largest step 0.5 ns in the offset search | 2,282 iterations in place of 5,942 | the last decision of the search changed |

## Fix, second round

- Both configurations, and the new one below, run ngspice with bypass (`bypass=1`): a transistor
  whose terminal voltages and currents moved less than the tolerances keeps its last evaluation.
  The access deck at tt took 281 s in place of 332 s (two runs at once) with the same 10,718
  iterations and every Q edge within 0.25 ps, and an offset sample at tt took 15 s of analysis in
  place of 21 s with the same ten decisions.
- The drawn core's configuration and a new one with the project's block benches (write margin,
  wordline drivers, power block, controller wake-up, A_VT) hold no whole-macro run, at most 1.1 GB
  a run. The Makefile runs each on one of the two cores that the macro's six jobs leave over,
  beside the macro's sign-off, in place of after it.

In the CI run of 1102d67 (a fresh clone, 8 cores) the macro's spec checks took 91 minutes, 525
job-minutes against 837 in the CI run of ba07cd8 (of which 63 are now in the block benches'
configuration), and the whole of CI 92 minutes. A checkerboard run took 19 to 22 minutes, a
write-pattern run 3.4 to 6.4. The two configurations beside it ended after 42 and 60 minutes. Every
row and fault kept its result. The figures moved by at most 1.5% (the worst split 471 to 476 mV,
the power-down current 0.221 to 0.224 uA, the inrush 1.70 to 1.72 mA), except the model's edge
charge on RBL, which moved by -7.2 to +6.5 fC, and with it the worst model error, from 1.74% to
3.47% (datasheet, Timing model).

CI still takes three times the 30 minutes it aims at (pending item checker_cpu_time). The
checkerboard's ten runs are 40% of the macro's job-minutes. The write-pattern rows are 18
whole-macro runs, where the plan gives a four-column block bench; that bench is not built.

## Static-write rows

The static-write and hot write-margin rows added 270 block runs. In the CI run of 4785e8b the block
benches' configuration, still on one core, took 50 minutes (swrite 34 job-minutes, wmargin 20)
against the macro's 47, so it set the CI time of 52 minutes. The Makefile now runs the block
benches' and then the drawn core's configuration on the two spare cores, each with both, and the
cold static write takes 5 samples in place of 20, since its worst cell of 20 samples was 469 mV
against a limit of 0. In the CI run of 1439bc8 the two side configurations ended after 28
minutes, the macro's spec checks after 42 and the whole of CI after 42. Each bench ran about twice
as fast as in the CI run of 1102d67 (a checkerboard run 9.4 to 10.8 minutes against 19.4 to 22.4).
