# CI ran past its time limit

The project's CI stops at 7200 s. The CI run of e6933ad finished in 3619 s. The CI run of
74461e2, which added the write-pattern bench (18 whole-macro runs) and the bitline hold, did not
finish within the limit. A local CI run of 762c6ef, with the same benches, spent 141 minutes on the
macro's spec checks alone, on a machine that ran every whole-macro bench 1.5 to 2 times slower than
the CI run of e6933ad.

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
minutes in the CI run of ba07cd8. That run still spent 142 minutes on the macro's spec checks, six
runs at once on 8 cores: the checkerboard runs took 27 to 35 minutes each (15 to 17 in the CI run of
e6933ad, seven at once), and the transient of the benches that the specification asks for is most
of it. That time, against the 30 minutes that CI aims at, stands in the pending list
(checker_cpu_time).
