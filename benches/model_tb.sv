// Drives the real-number model through the model bench's write, write and two reads.
`timescale 1ns/1ps

module model_tb;

    logic        CLK = 1'b0;
    logic        PD;
    logic        SPD = 1'b0;
    logic        WE  = 1'b0;
    logic [3:0]  A   = 4'd0;
    logic [15:0] D   = 16'h0000;
    logic [15:0] Q;
    logic        DONE;

    haust_model dut (.CLK(CLK), .PD(PD), .SPD(SPD), .WE(WE), .A(A), .D(D), .Q(Q), .DONE(DONE));

    // SCHEDULE
    // The 50% points of the transistor deck's edges: PD falls at 2.05 ns, the first CLK follows
    // 0.5 ns later, the second after 20 ns of wake-up, then one every 10 ns, each high for 5 ns.
    // The inputs of the next cycle move 1 ns after each CLK rise.
    localparam int  CYCLES = 4;
    localparam real PD_FALL = 2.05;
    localparam real HIGH = 5.0;
    localparam real HOLD = 1.0;

    real         clk_at     [0:CYCLES-1];
    logic        write_of   [0:CYCLES-1];
    logic [3:0]  address_of [0:CYCLES-1];
    logic [15:0] word_of    [0:CYCLES-1];

    initial begin
        clk_at[0] = 2.55;  write_of[0] = 1'b1; address_of[0] = 4'd0;  word_of[0] = 16'h0000;
        clk_at[1] = 22.55; write_of[1] = 1'b1; address_of[1] = 4'd15; word_of[1] = 16'hFFFF;
        clk_at[2] = 32.55; write_of[2] = 1'b0; address_of[2] = 4'd15; word_of[2] = 16'hFFFF;
        clk_at[3] = 42.55; write_of[3] = 1'b0; address_of[3] = 4'd0;  word_of[3] = 16'h0000;
    end

    // Q WATCH
    int  changes = 0;
    real change_time = 0.0;

    always @(Q) begin
        changes = changes + 1;
        change_time = $realtime;
    end

    // CHECKS
    int failures = 0;

    task automatic check_cycle(input int index, input real started);
        if (write_of[index]) begin
            if (changes != 0) begin
                $display("error: Q moved during the write at %0.3f ns", started);
                failures = failures + 1;
            end
        end else if (changes != 1) begin
            $display("error: Q moved %0d times in the read at %0.3f ns, not once", changes, started);
            failures = failures + 1;
        end else if (Q !== word_of[index]) begin
            $display("error: the read at %0.3f ns returned %h, not %h", started, Q, word_of[index]);
            failures = failures + 1;
        end else begin
            $display("read address=%0d clk_ns=%0.4f t_access_ns=%0.6f q=%h",
                     address_of[index], started, change_time - started, Q);
        end
    endtask

    // STIMULUS
    int  speed;
    real started;

    initial begin
        if (!$value$plusargs("spd=%d", speed)) begin
            $display("error: no +spd=0 or +spd=1 given");
            $fatal(1);
        end
        SPD = speed[0];
        WE = write_of[0];
        A = address_of[0];
        D = word_of[0];

        // PD rises just after time 0, so that the controller's reset sees an edge as the
        // transistors see a level.
        #0.01 PD = 1'b1;
        #(PD_FALL - $realtime) PD = 1'b0;

        for (int index = 0; index < CYCLES; index++) begin
            #(clk_at[index] - $realtime);
            if (index > 0 && DONE !== 1'b1) begin
                $display("error: DONE is %b when CLK rises at %0.3f ns", DONE, $realtime);
                failures = failures + 1;
            end
            changes = 0;
            started = $realtime;
            CLK = 1'b1;
            #(HOLD);
            if (index + 1 < CYCLES) begin
                WE = write_of[index + 1];
                A = address_of[index + 1];
                D = write_of[index + 1] ? word_of[index + 1] : 16'h0000;
            end
            #(HIGH - HOLD) CLK = 1'b0;
            if (index + 1 < CYCLES)
                #(clk_at[index + 1] - $realtime - 0.001);
            else
                #(10.0 - HIGH);
            check_cycle(index, started);
        end

        if (failures != 0) begin
            $display("error: %0d failed checks", failures);
            $fatal(1);
        end
        $display("cycles done");
        $finish;
    end

endmodule
