// Real-number model of the HAUST macro around its own access controller.
`timescale 1ns/1ps

module haust_model (
    input  logic        CLK,
    input  logic        PD,
    input  logic        SPD,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        DONE
);

    // PARAMETERS
    // Defaults are the typical corner at 1.8 V, with the core extracted. The access terms come from
    // the model bench, which measures each one on the transistors at its corner and passes it as a
    // plusarg of the same name. The rest of the cycle is read from the access bench and the wake-up
    // from the pwr bench, both at tt.
    localparam int N_FAST = 8;  // replica cells on RBL, fast reads
    localparam int N_SAFE = 4;  // safe reads

    real vdd         = 1.8;     // V
    real t_wl        = 0.51;    // ns, CLK 50% to WL 50%
    real c_rbl       = 88.0;    // fF, replica bitline in a read
    real q_edge_fast = 40.0;    // fC, put on RBL by the precharge release and the replica wordline edges
    real q_edge_safe = 27.0;    // fC, the same with RWLF held low
    real vtrip       = 1.12;    // V, RBL at the detector's trip
    real i_rcell     = 42.4;    // uA, one replica cell, harmonic mean over the swing
    real t_sense     = 0.76;    // ns, detector trip to the last Q 50%
    real t_event     = 0.50;    // ns, last Q 50% to the done event
    real t_restore   = 3.07;    // ns, done event to DONE 50% rising, through READY and the DONE driver
    real t_write     = 1.8;     // ns, WL 50% to a write's done event
    real t_wake      = 5.0;     // ns, PD 50% falling to PGOOD

    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("t_wl_ns=%f", t_wl)) ;
        if ($value$plusargs("c_rbl_ff=%f", c_rbl)) ;
        if ($value$plusargs("q_edge_fast_fc=%f", q_edge_fast)) ;
        if ($value$plusargs("q_edge_safe_fc=%f", q_edge_safe)) ;
        if ($value$plusargs("vtrip_v=%f", vtrip)) ;
        if ($value$plusargs("i_rcell_ua=%f", i_rcell)) ;
        if ($value$plusargs("t_sense_ns=%f", t_sense)) ;
        if ($value$plusargs("t_event_ns=%f", t_event)) ;
        if ($value$plusargs("t_restore_ns=%f", t_restore)) ;
        if ($value$plusargs("t_write_ns=%f", t_write)) ;
        if ($value$plusargs("t_wake_ns=%f", t_wake)) ;
    end

    // REPLICA DISCHARGE
    // N cells remove the edge charge and then pull C_RBL from VDD to the detector's trip. The edge
    // charge comes while RBL is still held at VDD, so it adds to C dV. fC / uA gives ns.
    function automatic real t_rbl(input int n);
        real q_edge;
        q_edge = (n == N_FAST) ? q_edge_fast : q_edge_safe;
        return (c_rbl * (vdd - vtrip) + q_edge) / (n * i_rcell);
    endfunction

    // CONTROLLER
    // PD is high at power-up. It must rise from an unknown level, as it does from a real supply
    // ramp, for the controller's asynchronous clear to see an edge.
    logic        done_ev = 1'b0;
    logic        pgood   = 1'b0;
    logic        wlen;
    logic [3:0]  al;
    logic        wel;
    logic        fast;
    logic [15:0] dl;
    logic        ready;

    haust_ctrl xctrl (
        .CLK(CLK), .PD(PD), .A(A), .WE(WE), .SPD(SPD), .D(D),
        .DONE_EV(done_ev), .PGOOD(pgood),
        .WLEN(wlen), .AL(al), .WEL(wel), .FAST(fast), .DL(dl), .READY(ready)
    );

    assign DONE = ready;

    // POWER
    // PD empties VDDP at once. PGOOD rises t_wake after PD falls unless PD has risen again.
    always @(PD) begin : wake
        pgood = 1'b0;
        if (PD === 1'b0) begin
            #(t_wake);
            pgood = 1'b1;
        end
    end

    // ARRAY AND ACCESS
    logic [15:0] mem [0:15];
    logic [3:0]  address;
    logic [15:0] word;
    logic        writing = 1'b0;
    logic        busy    = 1'b0;  // WLEN rise to the done event
    logic        moved   = 1'b0;  // an input latch moved while busy
    real         t_rbl_last;    // ns, middle term of the last read
    int          replicas;

    initial Q = 'x;

    always @(posedge wlen) begin : access
        address  = al;
        word     = dl;
        replicas = fast ? N_FAST : N_SAFE;
        busy     = 1'b1;
        moved    = 1'b0;
        #(t_wl);

        if (wel) begin
            writing = 1'b1;
            #(t_write);
            mem[address] = moved ? 'x : word;
            if (moved)
                mem[al] = 'x;
            writing = 1'b0;
        end else begin
            t_rbl_last = t_rbl(replicas);
            #(t_rbl_last + t_sense);
            Q = moved ? 'x : mem[address];
            #(t_event);
        end

        busy    = 1'b0;
        done_ev = 1'b1;
        #(t_restore);
        done_ev = 1'b0;
    end

    // OPEN LATCHES
    // The decoder, the write drivers and the replica select follow the latches directly, so an
    // input latch that opens during an access moves the wordline or the data: the word read or
    // written is then undefined. WE must also hold through the restore, or the SAs stay isolated
    // and keep the word just read.
    always @(al or dl or fast)
        if (busy)
            moved = 1'b1;

    always @(wel)
        if (busy)
            moved = 1'b1;
        else if (done_ev)
            Q = 'x;

    // PD DURING AN ACCESS
    // Every wordline drops at once, so a word being written is left undefined. Q holds.
    always @(posedge PD) begin
        disable access;
        disable wake;
        pgood = 1'b0;
        if (writing)
            mem[address] = 'x;
        writing = 1'b0;
        busy    = 1'b0;
        done_ev = 1'b0;
    end

endmodule
