// Access controller of the HAUST macro: input latches, access start, cycle close and wake hand-off.
module haust_ctrl (
    input  logic        CLK,
    input  logic        PD,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic        SPD,
    input  logic [15:0] D,
    input  logic        DONE_EV,
    input  logic        PGOOD,
    output logic        WLEN,
    output logic [3:0]  AL,
    output logic        WEL,
    output logic        FAST,
    output logic [15:0] DL,
    output logic        READY
);

    logic start;        // access in progress, held until the done event
    logic woken;        // an edge has been taken since PD
    logic low_seen;     // CLK has been low since the last accepted edge
    logic idle;         // powered, woken and the done event low
    logic start_clear;

    // ACCESS START
    // For the first edge after PD the flop's input is held high by !woken, which does not depend
    // on PGOOD, so that edge is taken wherever it falls against the PGOOD rise. Only WLEN waits.
    assign start_clear = PD | DONE_EV;

    always_ff @(posedge CLK or posedge start_clear)
        if (start_clear)
            start <= 1'b0;
        else
            start <= start | idle | !woken;

    // woken follows start rather than CLK, so it can never disagree with the start flop about an
    // edge that came close to the end of PD. Its input holds its own value, because a plain !PD
    // would race the latch's gate when PD falls and set woken with no edge at all.
    always_latch
        if (PD | start)
            woken = !PD & (start | woken);

    // CYCLE STATE
    // low_seen is set while CLK is low and cleared while CLK is high during an access or its done
    // event. Its input keeps the stored value across the gate transitions that can race it: CLK
    // rising on an idle macro, and start or the done event falling while CLK is still high.
    always_latch
        if (!CLK | start | DONE_EV)
            low_seen = !CLK | (low_seen & !start & !DONE_EV);

    assign idle = !PD & PGOOD & woken & !DONE_EV;

    // WORDLINE ENABLE
    // CLK reaches WLEN through this one AND-OR term. The flop only holds WLEN once the CLK term has
    // gone, so its clock-to-Q is never on the path. low_seen keeps the CLK term from firing when a
    // cycle closes with CLK still high, and it falls only after start has risen, so WLEN does not
    // dip at the hand-over. Should low_seen come late after a short CLK low phase, the start flop
    // still takes the edge and WLEN rises from its term.
    assign WLEN = (CLK & idle & low_seen) | (start & PGOOD);

    // INPUT LATCHES
    // The latches close at an accepted CLK edge (CLK & low_seen) and stay closed through the
    // access. They reopen at its close even if CLK is still high, because a CLK low phase of 1 ns
    // is too short at ss for a new address to pass the latch, its buffer and the decoder.
    // WE also waits for the done event to fall. When it followed start, a read followed by a write
    // raised WE while the SAs were still closing, ISO stayed high, and the SAs kept the read's word
    // through the writes that followed.
    (* keep *) logic input_hold;   // closes the input latches, one net for the flow to size
    (* keep *) logic write_hold;   // closes the WE latch

    assign input_hold = (CLK & low_seen) | start;
    assign write_hold = (CLK & low_seen) | start | DONE_EV;

    always_latch
        if (!input_hold) begin
            AL  = A;
            DL  = D;
        end

    always_latch
        if (!write_hold)
            WEL = WE;

    logic spd_latched;

    always_latch
        if (!input_hold)
            spd_latched = SPD;

    assign FAST = spd_latched & !WEL;

    // HANDSHAKE
    // READY is a function of state alone and never of CLK: it rises once the done event has fallen
    // and falls when the start flop takes an edge. The flop's input is high whenever READY is, so a
    // host edge raised at READY is always taken.
    assign READY = idle & !start;

endmodule
