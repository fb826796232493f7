// Self-checking testbench of the access controller inside the macro's real-number model.
`timescale 1ns/1ps

module ctrl_tb;

    localparam real HOLD    = 0.3;    // ns, CLK rise to the next access's inputs on the pins
    localparam real LOW_MIN = 1.0;    // ns, shortest CLK low phase
    localparam real LIMIT   = 40.0;   // ns, CLK edge to DONE rise before an access counts as lost
    localparam real PERIOD  = 10.0;   // ns, the host's cycle in the duty cases
    localparam int  RANDOM_OPS = 400;

    logic        CLK;
    logic        PD;
    logic        SPD;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    wire  [15:0] Q;
    wire         DONE;

    haust_model dut (.CLK(CLK), .PD(PD), .SPD(SPD), .WE(WE), .A(A), .D(D), .Q(Q), .DONE(DONE));

    // FIGURES
    int failures = 0;
    int checks   = 0;
    bit checking = 0;   // set once the reset has given DONE a level

    task automatic fail(input string what);
        failures++;
        $display("failure at %.3f ns: %s", $realtime, what);
    endtask

    task automatic pass;
        checks++;
    endtask

    // RANDOM NUMBERS
    // A fixed xorshift, so every simulator and every run draws the same sequence.
    int unsigned rng = 32'h2545f491;

    function automatic int unsigned draw;
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (draw() / 4294967296.0);
    endfunction

    function automatic real latest(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // HOST RULE MONITOR
    localparam int RULES            = 6;
    localparam int CLK_WHILE_BUSY   = 0;
    localparam int NO_FIRST_CLK     = 1;
    localparam int CLK_HIGH_AT_WAKE = 2;
    localparam int CLK_WITH_PD      = 3;
    localparam int PD_IN_ACCESS     = 4;
    localparam int FIRST_CLK_EARLY  = 5;
    localparam int NO_RULE          = -1;

    function automatic string rule_name(input int rule);
        case (rule)
            CLK_WHILE_BUSY:   return "clk_while_busy";
            NO_FIRST_CLK:     return "no_first_clk";
            CLK_HIGH_AT_WAKE: return "clk_high_at_wake";
            CLK_WITH_PD:      return "clk_with_pd";
            PD_IN_ACCESS:     return "pd_in_access";
            FIRST_CLK_EARLY:  return "first_clk_early";
            default:          return "none";
        endcase
    endfunction

    int    raised [RULES];      // flags raised per rule
    int    seen [RULES];        // flags already judged by expect_rules
    string last_raise [RULES];
    int    rule_passes = 0;

    bit  powered       = 0;     // PD has fallen at least once
    bit  awaiting_first = 0;    // PD has fallen and CLK has not risen since
    int  phase         = 0;     // 0 free, 1 CLK risen and DONE not yet fallen, 2 DONE not yet risen
    real t_pd_fall     = 0.0;
    real t_clk_rise    = -1.0;

    task automatic raise(input int rule, input string what);
        raised[rule]++;
        last_raise[rule] = $sformatf("%s at %.3f ns", what, $realtime);
    endtask

    // The phase moves 1 to 2 on DONE falling and 2 to 0 on DONE rising, so the order in which a CLK
    // raised straight from DONE and DONE's own rise are seen in one timestep does not matter.
    // One process takes both monitors' view of a CLK edge, so neither sees the other half-updated.
    always @(posedge CLK) begin
        t_clk_rise = $realtime;
        if (PD !== 1'b0)
            raise(CLK_WITH_PD, "CLK rose while PD was high");
        else begin
            rule_passes++;
            if (awaiting_first) begin
                if ($realtime - t_pd_fall < 0.5 - 1e-6)
                    raise(FIRST_CLK_EARLY, $sformatf("first CLK %.3f ns after PD fell", $realtime - t_pd_fall));
                else
                    rule_passes++;
                phase = 2;
                accept(0);
            end else if (DONE !== 1'b1)
                raise(CLK_WHILE_BUSY, "CLK rose while DONE was low");
            else begin
                rule_passes++;
                phase = 1;
                accept(1);
            end
        end
        awaiting_first = 0;
    end

    always @(negedge DONE)
        if (phase == 1)
            phase = 2;

    always @(posedge DONE)
        if (phase == 2)
            phase = 0;

    always @(posedge PD) begin
        if (powered) begin
            if (t_clk_rise == $realtime)
                raise(CLK_WITH_PD, "PD rose in the timestep of a CLK rise");
            else
                rule_passes++;
            if (awaiting_first)
                raise(NO_FIRST_CLK, "PD rose again with no CLK since it fell");
            else
                rule_passes++;
            if (phase != 0)
                raise(PD_IN_ACCESS, "PD rose before DONE had fallen and risen after a CLK");
            else
                rule_passes++;
        end
        awaiting_first = 0;
        phase = 0;
    end

    always @(negedge PD)
        if (PD === 1'b0) begin
            if (CLK !== 1'b0)
                raise(CLK_HIGH_AT_WAKE, "PD fell with CLK high");
            else
                rule_passes++;
            powered = 1;
            awaiting_first = 1;
            t_pd_fall = $realtime;
        end

    // Each planted break must raise its own flag exactly once, and nothing else may be raised.
    task automatic expect_rules(input string what, input int rule);
        int count;
        for (int r = 0; r < RULES; r++) begin
            count = raised[r] - seen[r];
            if (r == rule) begin
                if (count == 1)
                    pass();
                else
                    fail($sformatf("%s: host rule %s flagged %0d times, expected once", what, rule_name(r), count));
            end else if (count != 0)
                fail($sformatf("%s: host rule %s flagged %0d times, last %s", what, rule_name(r), count, last_raise[r]));
            seen[r] = raised[r];
        end
    endtask

    // MACRO MONITOR
    // DONE falls once per accepted edge or at PD, rises once per access, and Q moves at most once,
    // only inside a read's access.
    bit busy      = 0;      // an accepted access has not completed
    bit fall_due  = 0;      // an accepted edge whose DONE fall has not been seen
    bit reading   = 0;
    int q_moves   = 0;      // in the current access
    int q_changes = 0;
    int done_falls = 0;
    int done_rises = 0;
    int wlen_rises = 0;

    task automatic accept(input bit falls);
        if (!checking)
            return;
        reading = (WE === 1'b0);
        q_moves = 0;
        if (falls)
            fall_due = 1;
        else
            busy = 1;
    endtask

    always @(posedge PD) begin
        busy = 0;
        fall_due = 0;
    end

    always @(negedge DONE)
        if (checking && DONE === 1'b0) begin
            done_falls++;
            if (fall_due) begin
                fall_due = 0;
                busy = 1;
            end else if (PD !== 1'b1)
                fail("DONE fell with no accepted CLK edge and no PD");
        end

    always @(posedge DONE)
        if (checking && DONE === 1'b1) begin
            done_rises++;
            if (busy)
                busy = 0;
            else
                fail("DONE rose with no access in progress");
        end

    always @(Q)
        if (checking) begin
            q_changes++;
            if (!busy)
                fail($sformatf("Q moved to %h with no access in progress", Q));
            else if (!reading)
                fail($sformatf("Q moved to %h during a write", Q));
            else if (++q_moves > 1)
                fail($sformatf("Q moved a second time in one read, to %h", Q));
        end

    always @(posedge dut.wlen)
        if (checking) begin
            wlen_rises++;
            if (dut.pgood !== 1'b1)
                fail("WLEN rose before PGOOD");
        end

    // REFERENCE MEMORY
    logic [15:0] expected [16];
    bit          known [16];

    // ACCESSES
    // The next access's inputs go onto the pins HOLD after an edge, while the latches are closed,
    // so that a CLK raised in the timestep of DONE's rise finds them settled.
    bit          next_valid = 0;
    bit          next_write;
    logic [3:0]  next_addr;
    logic [15:0] next_data;
    bit          next_fast;

    real t_done_rise = 0.0;
    real t_clk_fall  = 0.0;

    task automatic preload(input bit write, input logic [3:0] addr, input logic [15:0] data, input bit fast);
        next_valid = 1;
        next_write = write;
        next_addr  = addr;
        next_data  = data;
        next_fast  = fast;
    endtask

    task automatic drive(input bit write, input logic [3:0] addr, input logic [15:0] data, input bit fast);
        WE  = write;
        A   = addr;
        D   = data;
        SPD = fast;
    endtask

    // earliest next edge, gap after the last DONE rise
    function automatic real after_done(input real gap);
        return latest(t_done_rise + gap, t_clk_fall + LOW_MIN);
    endfunction

    function automatic string describe(input bit write, input logic [3:0] addr, input logic [15:0] data, input bit fast);
        if (write)
            return $sformatf("write of %h to word %0d", data, addr);
        return $sformatf("%s read of word %0d", fast ? "fast" : "safe", addr);
    endfunction

    task automatic check_read(input logic [3:0] addr, input string what);
        if (!known[addr])
            return;
        if (Q === expected[addr])
            pass();
        else
            fail($sformatf("%s: Q was %h, expected %h", what, Q, expected[addr]));
    endtask

    task automatic access(input bit write, input logic [3:0] addr, input logic [15:0] data, input bit fast,
                          input real t_rise, input real high, input string what);
        bit    first;
        bit    got;
        real   wait_limit;
        string name;

        name = $sformatf("%s, %s", what, describe(write, addr, data, fast));
        if (!(WE === write && A === addr && D === data && SPD === fast)) begin
            if (t_rise <= $realtime)
                fail($sformatf("%s: the inputs were not on the pins before an edge in this timestep", name));
            drive(write, addr, data, fast);
        end
        if (t_rise > $realtime)
            #(t_rise - $realtime);

        first = awaiting_first;
        CLK = 1'b1;
        wait_limit = first ? LIMIT + dut.t_wake : LIMIT;
        got = 0;
        fork
            begin
                #(HOLD);
                if (!first) begin
                    if (DONE === 1'b0)
                        pass();
                    else
                        fail($sformatf("%s: DONE did not fall at the accepted edge", name));
                end
                if (next_valid) begin
                    drive(next_write, next_addr, next_data, next_fast);
                    next_valid = 0;
                end
                #(high - HOLD);
                CLK = 1'b0;
                t_clk_fall = $realtime;
            end
            begin
                fork
                    begin
                        @(posedge DONE);
                        got = 1;
                        t_done_rise = $realtime;
                    end
                    #(wait_limit);
                join_any
                disable fork;
            end
        join

        if (!got) begin
            fail($sformatf("%s: DONE did not rise within %.1f ns of the edge", name, wait_limit));
            t_done_rise = $realtime;
        end
        else if (write) begin
            expected[addr] = data;
            known[addr] = 1;
        end else
            check_read(addr, name);
    endtask

    // a read compared straight away, inputs driven at DONE
    task automatic read_word(input logic [3:0] addr, input real gap, input string what);
        access(0, addr, 16'h0000, draw() % 2, after_done(gap), 1.5, what);
    endtask

    task automatic read_back(input string what, input int skip);
        for (int word = 0; word < 16; word++)
            if (word != skip)
                read_word(word, 0.5, what);
    endtask

    // POWER
    task automatic power_down(input real length);
        PD = 1'b1;
        #(length);
    endtask

    // RANDOM SEQUENCE
    task automatic random_ops(input int count, input string what);
        bit          write;
        logic [3:0]  addr;
        logic [15:0] data;
        bit          fast;
        real         gap;
        real         high;
        int          kind;

        write = draw() % 2;
        addr  = draw() % 16;
        data  = draw();
        fast  = draw() % 2;
        for (int step = 0; step < count; step++) begin
            bit          n_write;
            logic [3:0]  n_addr;
            logic [15:0] n_data;
            bit          n_fast;

            n_write = draw() % 2;
            n_addr  = draw() % 16;
            n_data  = draw();
            n_fast  = draw() % 2;
            if (step + 1 < count)
                preload(n_write, n_addr, n_data, n_fast);

            // a quarter of the edges in DONE's own timestep, a quarter within 50 ps of it
            kind = draw() % 4;
            gap  = kind == 0 ? 0.0 : kind == 1 ? uniform(0.001, 0.05) : uniform(0.05, 3.0);
            high = draw() % 2 ? uniform(1.0, 2.0) : uniform(1.0, 9.0);
            access(write, addr, data, fast, step == 0 ? $realtime + 1.0 : after_done(gap), high,
                   $sformatf("%s %0d", what, step));

            write = n_write;
            addr  = n_addr;
            data  = n_data;
            fast  = n_fast;
        end
    endtask

    // CLK HIGH 1 NS AND 9 NS IN A 10 NS CYCLE
    // Each word is written and then read, so every read moves Q.
    task automatic duty(input real high, input int cycles);
        real         start;
        int          falls;
        int          rises;
        int          edges;
        logic [3:0]  addr;
        logic [15:0] data;
        logic [15:0] later;
        bit          fast;
        string       what;

        what  = $sformatf("CLK high %.0f ns of %.0f ns", high, PERIOD);
        falls = done_falls;
        rises = done_rises;
        edges = 0;
        start = after_done(1.0);
        addr  = draw() % 16;
        data  = draw();
        fast  = draw() % 2;
        drive(1, addr, data, fast);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            later = draw();
            if (cycle % 2 == 0) begin
                if (cycle + 1 < cycles)
                    preload(0, addr, 16'h0000, fast);
                access(1, addr, data, fast, start + cycle * PERIOD, high, what);
            end else begin
                if (cycle + 1 < cycles)
                    preload(1, addr + 4'd5, later, !fast);
                access(0, addr, 16'h0000, fast, start + cycle * PERIOD, high, what);
                addr = addr + 4'd5;
                data = later;
                fast = !fast;
            end
            edges++;
        end
        #(PERIOD - high + 0.5);

        if (done_falls - falls == edges)
            pass();
        else
            fail($sformatf("%s: %0d DONE falls for %0d accepted edges", what, done_falls - falls, edges));
        if (done_rises - rises == edges)
            pass();
        else
            fail($sformatf("%s: %0d DONE rises for %0d completed accesses", what, done_rises - rises, edges));
    endtask

    // FIRST CLK ACROSS THE PGOOD RISE
    // Half the wake-ups start with a read, half with a write that the next access reads back.
    task automatic wake_sweep;
        real offsets [$];
        real offset;
        bit  write;
        int  addr;

        for (offset = 0.5; offset < dut.t_wake + 1.5; offset += 0.25)
            offsets.push_back(offset);
        offsets.push_back(dut.t_wake - 0.001);
        offsets.push_back(dut.t_wake);
        offsets.push_back(dut.t_wake + 0.001);

        foreach (offsets[n]) begin
            string what;
            logic [15:0] data;

            offset = offsets[n];
            write  = n % 2;
            addr   = draw() % 16;
            data   = draw();
            what   = $sformatf("first CLK %.3f ns after PD fell", offset);
            #(1.0);
            power_down(5.0);
            drive(write, addr, data, draw() % 2);
            PD = 1'b0;
            access(write, addr, data, SPD, $realtime + offset, 2.0, what);
            if (write)
                read_word(addr, 0.2, what);
        end
    endtask

    // CLK HELD HIGH INTO PD
    // A read leaves CLK high, PD rises after DONE and falls with CLK still high. CLK then falls
    // long after PGOOD, and nothing may happen before the real first edge.
    task automatic clk_through_pd;
        string what;
        int    falls;
        int    rises;
        int    moves;
        int    wordlines;
        bit    got;

        what = "CLK held high into PD";
        drive(0, 4'd6, 16'h0000, 1);
        #(latest(after_done(1.0) - $realtime, 0.001));
        CLK = 1'b1;
        got = 0;
        fork
            begin @(posedge DONE); got = 1; end
            #(LIMIT);
        join_any
        disable fork;
        if (got)
            check_read(4'd6, what);
        else
            fail($sformatf("%s: DONE did not rise after the read", what));

        #(1.0);
        power_down(10.0);
        PD = 1'b0;
        falls = done_falls;
        rises = done_rises;
        moves = q_changes;
        wordlines = wlen_rises;
        #(dut.t_wake + 3.0);
        CLK = 1'b0;
        t_clk_fall = $realtime;
        #(2.0);

        if (done_falls == falls && done_rises == rises)
            pass();
        else
            fail($sformatf("%s: DONE moved before the first real edge", what));
        if (q_changes == moves)
            pass();
        else
            fail($sformatf("%s: Q moved before the first real edge", what));
        if (wlen_rises == wordlines)
            pass();
        else
            fail($sformatf("%s: WLEN rose before the first real edge", what));

        access(0, 4'd9, 16'h0000, 0, $realtime + 1.0, 2.0, what);
        expect_rules(what, CLK_HIGH_AT_WAKE);
        read_back(what, -1);
    endtask

    // PD 0.9 NS AFTER A WRITE'S CLK
    // The word being written is left undefined, so it is dropped from the reference and written
    // again once the other 15 have been read back.
    task automatic pd_during_write;
        string what;
        logic [15:0] data;

        what = "PD 0.9 ns after a write's CLK";
        data = ~expected[11];
        drive(1, 4'd11, data, 1);
        #(latest(after_done(1.0) - $realtime, 0.001));
        CLK = 1'b1;
        #(0.9);
        PD = 1'b1;
        known[11] = 0;
        #(1.1);
        CLK = 1'b0;
        t_clk_fall = $realtime;
        #(10.0);
        drive(0, 4'd2, 16'h0000, 1);
        PD = 1'b0;
        access(0, 4'd2, 16'h0000, 1, $realtime + 1.0, 2.0, what);
        expect_rules(what, PD_IN_ACCESS);
        read_back(what, 11);
        access(1, 4'd11, data, 0, after_done(0.5), 1.5, what);
        read_word(11, 0.5, what);
    endtask

    // RUN
    initial begin
        string what;

        if ($value$plusargs("seed=%d", rng)) ;
        CLK = 1'b0;
        PD  = 1'b1;
        drive(1, 4'd0, 16'h0000, 1);
        #(20.0);
        checking = 1;

        // wake from power-up, fill every word and read it back
        what = "fill";
        PD = 1'b0;
        for (int word = 0; word < 16; word++)
            access(1, word, draw(), word % 2,
                   word == 0 ? $realtime + 1.0 : after_done(0.5), 2.0, what);
        read_back(what, -1);
        expect_rules(what, NO_RULE);

        // CLK straight from DONE after a write, in DONE's timestep and 50 ps after it
        what = "CLK straight from DONE";
        for (int trial = 0; trial < 4; trial++) begin
            logic [3:0]  addr;
            logic [15:0] data;
            bit          fast;
            real         gap;

            addr = draw() % 16;
            data = draw();
            fast = trial % 2;
            gap  = trial < 2 ? 0.0 : 0.05;
            drive(1, addr, data, fast);
            preload(0, addr, 16'h0000, fast);
            access(1, addr, data, fast, after_done(1.0), 1.0, what);
            preload(1, addr, ~data, fast);
            access(0, addr, 16'h0000, fast, after_done(gap), 1.0, what);
            preload(0, addr, 16'h0000, fast);
            access(1, addr, ~data, fast, after_done(gap), 1.0, what);
            access(0, addr, 16'h0000, fast, after_done(gap), 1.0, what);
        end
        expect_rules(what, NO_RULE);

        duty(1.0, 20);
        duty(9.0, 20);
        expect_rules("duty cycle", NO_RULE);

        random_ops(RANDOM_OPS, "random");
        expect_rules("random", NO_RULE);

        wake_sweep();
        expect_rules("first CLK swept across PGOOD", NO_RULE);

        clk_through_pd();
        expect_rules("after CLK held high into PD", NO_RULE);

        pd_during_write();
        expect_rules("after PD during a write", NO_RULE);

        random_ops(50, "closing random");
        #(2.0);
        if (awaiting_first)
            raise(NO_FIRST_CLK, "the run ended with no CLK since PD fell");
        expect_rules("end of run", NO_RULE);

        report();
    end

    task automatic report;
        for (int r = 0; r < RULES; r++)
            $display("host rule %s: flagged %0d times", rule_name(r), raised[r]);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks + rule_passes);
        $finish(0);
    endtask

    // A hung bench still reports, and the time-out counts as a failure.
    initial begin
        #(200000.0);
        fail("the bench did not finish within 200 us");
        report();
    end

endmodule
