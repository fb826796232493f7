// Reset test of the access controller from unknown inputs and state, alone and inside the model.
`timescale 1ns/1ps

module ctrl_reset_tb;

    // Every input starts unknown, as does every latch and flop behind it.
    logic        CLK;
    logic        PD;
    logic        SPD;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic        done_ev;
    logic        pgood;
    wire  [15:0] Q;
    wire         DONE;

    haust_model dut (.CLK(CLK), .PD(PD), .SPD(SPD), .WE(WE), .A(A), .D(D), .Q(Q), .DONE(DONE));

    wire         wlen;
    wire  [3:0]  al;
    wire         wel;
    wire         fast;
    wire  [15:0] dl;
    wire         ready;

    haust_ctrl xctrl (
        .CLK(CLK), .PD(PD), .A(A), .WE(WE), .SPD(SPD), .D(D),
        .DONE_EV(done_ev), .PGOOD(pgood),
        .WLEN(wlen), .AL(al), .WEL(wel), .FAST(fast), .DL(dl), .READY(ready)
    );

    int failures = 0;
    int checks   = 0;
    int unknowns = 0;

    task automatic fail(input string what);
        failures++;
        $display("failure at %.3f ns: %s", $realtime, what);
    endtask

    // Narrower outputs are zero-extended into value, so only their own bits can be unknown.
    task automatic defined(input string name, input logic [15:0] value, input string when);
        if (^value === 1'bx) begin
            unknowns++;
            fail($sformatf("%s is unknown %s (%h)", name, when, value));
        end else
            checks++;
    endtask

    task automatic outputs(input string when);
        defined("WLEN", wlen, when);
        defined("AL", al, when);
        defined("WEL", wel, when);
        defined("FAST", fast, when);
        defined("DL", dl, when);
        defined("READY", ready, when);
        defined("model WLEN", dut.wlen, when);
        defined("model AL", dut.al, when);
        defined("model WEL", dut.wel, when);
        defined("model FAST", dut.fast, when);
        defined("model DL", dut.dl, when);
        defined("model READY", dut.ready, when);
        defined("DONE", DONE, when);
    endtask

    initial begin
        bit got;

        #(5.0);

        // RESET
        // PD goes high with CLK low and the other inputs defined. The power-good and done-event
        // inputs of the lone controller are low, as the power block and done stage hold them in PD.
        CLK     = 1'b0;
        PD      = 1'b1;
        SPD     = 1'b1;
        WE      = 1'b0;
        A       = 4'd5;
        D       = 16'hc3a5;
        done_ev = 1'b0;
        pgood   = 1'b0;
        #(5.0);
        outputs("in PD after a start from unknowns");

        // WAKE
        // After PD falls and before the first CLK every output must stay defined, and DONE low.
        PD = 1'b0;
        #(0.5 * dut.t_wake);
        outputs("after PD fell, before PGOOD");
        pgood = 1'b1;
        #(dut.t_wake);
        outputs("after PGOOD, before the first CLK");
        if (DONE === 1'b0)
            checks++;
        else
            fail($sformatf("DONE is %b after PD fell and before the first CLK", DONE));

        // FIRST ACCESS
        // A write of word 5 through the model and a read of it, to show that the macro leaves
        // reset working.
        WE = 1'b1;
        CLK = 1'b1;
        #(2.0);
        CLK = 1'b0;
        wait_done(got);
        outputs("after the first access");
        WE = 1'b0;
        #(1.0);
        CLK = 1'b1;
        #(2.0);
        CLK = 1'b0;
        wait_done(got);
        if (got) begin
            if (Q === 16'hc3a5)
                checks++;
            else
                fail($sformatf("read of word 5 after reset gave Q %h, expected c3a5", Q));
        end

        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

    task automatic wait_done(output bit got);
        got = 0;
        fork
            wait (DONE === 1'b1) got = 1;
            #(40.0);
        join_any
        disable fork;
        if (!got)
            fail("DONE did not rise within 40 ns of the edge");
    endtask

endmodule
