// ------------------------------------------------------------------
// bq_prbs7_ring.sv : one PRBS7 period, every lane's window of it
// ------------------------------------------------------------------
module bq_prbs7_ring #(
    parameter int LANES  = 16,
    parameter int WINDOW = 64,          // bits a lane sees at once
    parameter int SHORT  = 32,          // bits a step moves on
    parameter int LONG   = 64,
    parameter int SKIP   = 0            // bits a long restart skips
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     restart,      // every lane from its seed again, before a step
    input  logic                     step,
    input  logic                     long_step,
    output logic [LANES*WINDOW-1:0]  windows       // lane L's next bits, first bit lowest
);

    // ==============================================================
    // x^7 + x^6 + 1 from state 7f, and where each lane's seed lies on it
    // ==============================================================

    // Lane L's seed 7f ^ L is a state of the same maximal sequence, so its stream is the shared
    // period read from the seed's position on.
    function automatic logic [126:0] period();
        logic [6:0]   s;
        logic [126:0] bits;
        s = 7'h7f;
        for (int k = 0; k < 127; k++) begin
            bits[k] = s[6] ^ s[5];
            s = {s[5:0], bits[k]};
        end
        return bits;
    endfunction

    function automatic int position(input logic [6:0] seed);
        logic [6:0] s;
        int         found;
        s = 7'h7f;
        found = 0;
        for (int k = 0; k < 127; k++) begin
            if (s == seed) found = k;
            s = {s[5:0], s[6] ^ s[5]};
        end
        return found;
    endfunction

    function automatic logic [126:0] rotated(input logic [126:0] bits, input int by);
        logic [126:0] turned;
        for (int k = 0; k < 127; k++) turned[k] = bits[(k + by) % 127];
        return turned;
    endfunction

    localparam logic [126:0] PERIOD  = period();
    localparam logic [126:0] SKIPPED = rotated(PERIOD, SKIP);

    // ==============================================================
    // The period, turned as the lanes read on
    // ==============================================================

    logic [126:0] ring;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       ring <= PERIOD;
        else if (restart) ring <= long_step ? SKIPPED : PERIOD;
        else if (step)    ring <= long_step ? {ring[LONG-1:0], ring[126:LONG]}
                                            : {ring[SHORT-1:0], ring[126:SHORT]};

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        localparam int START = position(7'h7f ^ 7'(lane));

        for (genvar j = 0; j < WINDOW; j++) begin : bits
            assign windows[lane*WINDOW + j] = ring[(START + j) % 127];
        end
    end

endmodule
