Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
requirements and the plan alone. A second review of the plan added cases 11 to 15. The first cut
was then reviewed as built (R16 to R26), and the changed plan once more (R27 to R31). Each row gives
the failing case, its severity, the fix taken into the design, and the run here that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's sf section makes the nfet faster and the pfet slower, the reverse of its header. A
       write sized at "sf, cold" meets its easiest case and fails at fs.
     - serious
     - Corners follow the parameter files: sf is taken at 1.62 V and 85 C (read stability), fs at
       1.62 V and -40 C (writes). The cell and write driver are sized for a write at fs cold.
     - checker rows ``function`` and ``function_reads`` at fs and sf; wmargin bench, row
       ``write_margin`` (20 mismatch samples at fs and ss).
   * - R2
     - With a 16-row bitline the sense-enable driver's delay, not the replica, sets the split, and SPD
       moves the split by 1.2x instead of 2x.
     - serious
     - Two local driver stages after the RBL detector, and a read current low enough (1.2 um access
       devices) that the replica term dominates with a moderate C_RBL.
     - split bench, which prints both terms; row ``split_terms``.
   * - R3
     - A flip-flop clock-to-Q on the CLK to WLEN path takes about 1.4 ns at ss, three times its budget.
     - serious
     - Inputs are held in latches that are transparent while the macro is idle and CLK is low. CLK
       reaches WLEN through one AND-OR gate.
     - access bench at ss (rows ``access_fast``, ``access_safe`` and the stretch row).
   * - R4
     - VDDP floats mid-rail in power-down, the power-good detector draws crowbar current, and at cold
       VDDP holds for milliseconds, so no wake-up bench starts from an empty domain.
     - serious
     - A PD-driven nfet discharges VDDP. The detector's input stage is gated off by PD. The wake and
       PD-current benches give no figure unless VDDP is below 0.1 V.
     - wake and pdcur benches (rows ``wake`` and ``pd_current``).
   * - R5
     - PD during an access either cuts a write short, leaves a wordline high against the clamp rule,
       or stalls the controller.
     - serious
     - Host rule: PD rises only while DONE is high. PD clamps at once and resets the controller.
     - ctrl bench (benches/ctrl_tb.sv, row ``logic_failures``): PD 0.9 ns after a write's CLK
       raises exactly the rule's own flag, and the other 15 words read back unchanged.
       wldrv bench (row ``wl_clamp_ns``): every WL below 0.1 V within 0.5 ns of PD at ss and ff.
   * - R6
     - The first access after wake-up ends near 12 ns at ss, so the next 100 MHz edge meets a busy
       macro.
     - serious
     - DONE means powered and idle, and CLK rises only while DONE is high, except for the first CLK
       after PD.
     - checker bench, which samples every read on DONE and counts a missing DONE as 16 wrong bits.
   * - R7
     - The model's wordline delay leaves out CLK to WLEN, about 40% of the access at ss.
     - serious
     - The model's t_wl runs from CLK to WL through the controller's netlist.
     - model bench (meas/model.py, row ``model_error``), which measures t_wl on the controller's
       netlist, its VDDP buffer, the decoder and a wordline row at each corner.
   * - R8
     - Q takes the write data on every write, because SAE fires on writes too.
     - serious
     - SAE fires only on reads, and the output latches are set only on reads. The SA latch
       nodes also stay isolated from the bitlines through a write, so the SA outputs, which set
       the latches, stay low; a scratch checkerboard run of the first cut at ff, with 0.5 ns
       steps, moved 128 bits of Q during writes.
     - checker bench: every write compares Q with the last word read (figure ``hold_errors``).
   * - R9
     - Nothing orders DONE after Q.
     - minor
     - DONE_EV is the AND of the output latches agreeing with their SAs, and DONE rises only after
       the cycle has closed.
     - access bench prints ``q_to_done_ns``; the checker samples Q on DONE.
   * - R10
     - About 280 runs leave little margin in 30 minutes of CI.
     - minor
     - Per-run budgets (checkerboard under 8 minutes, mismatch sample under 15 s).
     - CPU time of each bench, recorded in the README.
   * - 11
     - After a write, DONE rises with the bitlines still low. A host that raises CLK at once opens
       the next wordline on unrestored bitlines, can be closed at once by the old done event, and
       can meet a decoder still on the old address.
     - serious
     - The controller's READY, and so DONE, rises only after the done event has fallen, which needs
       RBL restored, SAE low and every SA output back low, and only while the armed latch is open.
       The input latches open as the cycle closes, so the decoder settles during the restore.
     - handshake bench: CLK raised straight from DONE by a registered host, with reads straight
       after writes (rows ``handshake_tt`` and ``handshake_reads``).
   * - 12
     - A checkerboard holds two different words, so a decoder that ignores A[3] passes every
       function row.
     - serious
     - A different word at every address.
     - decode bench (rows ``decode_tt`` and ``decode_reads``).
   * - 13
     - PD raised on the host's clock right after an accepted CLK, while DONE is still high, cuts a
       write that the host believes accepted.
     - serious
     - Host rule: after a CLK rise, PD stays low until DONE has fallen and risen again, and CLK
       never rises with or after PD.
     - ctrl bench (row ``logic_failures``): the host-rule monitor flags a PD that comes after a CLK
       before DONE has fallen and risen, and a CLK with or after PD; the planted case of PD 0.9 ns
       after a write's CLK must raise exactly that flag.
   * - 14
     - A first CLK right after PD falls can land inside the controller's reset, and a CLK left high
       through PD could start an access that nobody asked for.
     - serious
     - The start flop takes a CLK edge while PGOOD is low and serves it when the periphery is up. A
       CLK that rose before PD fell is no edge for it, so nothing starts. Host rules: CLK low when
       PD falls, and the first CLK at least 0.5 ns after PD falls.
     - wake bench at ss, both temperature ends, with CLK 0.5 ns after PD; ctrlwake bench with the
       first CLK swept across the PGOOD rise on transistors; ctrl bench (row ``logic_failures``)
       with CLK held high through PD, which must raise exactly its own flag and start no access.
   * - 15
     - The split limit is met on driver delay alone, without the replica ratio.
     - serious
     - The ratio of the replica term to the driver term is a row of its own, measured at the
       detector's switching point; a low read current keeps it above 2 with a small C_RBL.
     - split bench, row ``split_terms`` (at least 2 at every corner).
   * - R16
     - The first CLK after PD is lost when it rises 0.2 to 0.55 ns after PGOOD at ss, and DONE rises
       with the old word in Q.
     - serious
     - The start flop takes the first edge after PD from a state (``woken``) that does not depend on
       PGOOD; only WLEN waits for PGOOD. Note 'First CLK after PD lost near the PGOOD rise'.
     - ctrlwake bench, first CLK swept from 1 ns before to 1 ns after PGOOD in 41 wake-ups at ss -40
       C, ss 85 C and ff (rows ``ctrl_lost_edges``, ``ctrl_done_glitches``); wake bench with six
       first-CLK times (row ``wake_errors``); ctrl bench, first CLK swept across the PGOOD rise of
       the model in 0.25 ns steps and within 1 ps of it, each read compared (row ``logic_failures``).
   * - R17
     - DONE drops for 0.51 ns at ss at each CLK fall that follows an access ended with CLK high.
     - serious
     - READY comes from state alone (``idle & !start``). Note 'DONE glitch at the CLK fall after an
       access'.
     - DONE edges counted in every checker run (row ``done_glitches``); duty bench with CLK high 1
       ns and 9 ns at tt and ss (rows ``duty_errors``, ``duty_glitches``, ``duty_reads``); ctrl
       bench, CLK high 1 ns and 9 ns with every DONE edge counted (row ``logic_failures``).
   * - R18
     - The read swing is set by the rail, not by C_RBL/C_BL, so SPD moves the split by 1.06 to 1.23
       times.
     - serious
     - Access devices 1.2 um long, C_RBL cut with the read current, detector output closes the
       wordlines. The safe split is now 1.45 to 1.50 times the fast one, still short of 1.6. Note
       'Read split and SPD'.
     - split bench, reads fast then safe in one run (rows ``safe_over_fast``, ``swing_over_split``;
       both listed as unmet).
   * - R19
     - The controller's outputs charge the macro's loads from VDDC, so the average current leaves
       them out.
     - serious
     - The outputs enter the macro through buffers on VDDP (haust_ctlbuf).
     - avgcur bench (row ``avg_current``); the charge bench prints the buffers' share.
   * - R20
     - A wordline clamp cannot hold a wordline whose driver is on.
     - serious
     - CLAMP gates each driver row's select (GO = NOR3(STOP, CLAMP, SELB)).
     - wldrv bench with PD through the power block (row ``wl_clamp_ns`` at ss and ff) and the
       planted fault of one ungated row.
   * - R21
     - The controller is simulated without junction areas.
     - minor
     - flow/ctrl_netlist.py writes ad, as, pd and ps on the kit cells' transistors.
     - every bench that includes the controller's netlist.
   * - R22
     - split_terms was measured at RBL = VDD/2, not where the detector switches.
     - minor
     - The split bench saves DETA and takes the replica term at DETA 50%.
     - split bench (row ``split_terms``).
   * - R23
     - Sizing comments cite runs that are not in the repository, and some disagree with the macro.
     - minor
     - Block benches for the wordline drivers, output latches, power block and column write;
       comments name them.
     - wldrv, outlatch, pwr and wmargin benches run by ``signoff sim``.
   * - R24
     - Latches start from the operating point.
     - minor
     - Every whole-macro bench starts the controller's latches and the Q latches from .ic on one
       node each, and the array's cells from a conductance to 0 V that only the operating point
       and the first 20 ps see.
     - benches/stim/state.inc, included by benches/macro.inc.
   * - R25
     - The measurement code accepts repeated time stamps and a truncated record.
     - minor
     - waveform.load refuses time that is not strictly increasing and records cut short; every
       script ends a failed measurement with a one-line error.
     - pytest cases for each script.
   * - R26
     - Seven whole-macro runs at once hold about 19 GB.
     - minor
     - The number of runs at once follows the free memory as well as the cores.
     - CI run recorded in the README.
   * - R27
     - The charge table had targets without mechanisms, and the buffered controller loads add
       charge.
     - serious
     - Charge measured per block by the ammeter copy of the avgcur bench; attempts recorded in the
       note 'Average current over its limit'. The row is still missed.
     - charge bench (``make charge``); row ``avg_current``.
   * - R28
     - A lower read current or a smaller C_RBL shortens the write wordline when the read replica
       times writes.
     - serious
     - Writes are closed by a write timer, a drawn copy of the bit cell written as a cell is, not by
       the replica.
     - wmargin bench, row ``write_margin`` (pulse over write time at least 2 in 20 samples at fs and
       ss).
   * - R29
     - A read wordline underdrive cuts the current by a different factor at each corner.
     - serious
     - No underdrive: the read current is cut by the access devices' length, which scales alike at
       every corner.
     - split bench at the five corners (rows ``split_terms``, ``split_fast``).
   * - R30
     - DONE could rise before the cycle has closed.
     - serious
     - READY waits for the done event to fall (RBL above the trip, SAE low, bitlines restored).
     - handshake bench (rows ``handshake_tt``, ``handshake_reads``); duty bench; ctrl bench, CLK
       raised straight from DONE, with the planted fault ready_early (READY no longer waiting for the
       done event to fall) caught by row ``logic_failures``.
   * - R31
     - A first CLK within picoseconds of power-good races the wake-up DONE.
     - serious
     - The host gives a first CLK after every PD; the controller captures it whatever PGOOD does and
       starts on PGOOD; DONE stays low until that access completes.
     - ctrlwake bench (rows ``ctrl_lost_edges``, ``ctrl_done_glitches``); ctrl bench, first CLK
       swept across the PGOOD rise and within 1 ps of it (row ``logic_failures``).
   * - R32
     - The written cell drains the floating unwritten bitline: 48 bits lost at ss, 1.98 V, 85 C.
     - serious
     - A pfet per bitline, gated by the opposite select, holds it at VDDP.
     - wpattern rows ``write_pattern``, ``write_pattern_mismatch``.
   * - R33
     - Hot at 1.98 V the 0.42/0.3 um pull-up held a cell against its access device.
     - serious
     - Pull-up 0.42/0.5 um in the cell, replica and write timer.
     - swrite bench (row ``static_write``); row ``write_margin_hot``.
