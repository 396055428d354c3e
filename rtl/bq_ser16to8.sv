// ------------------------------------------------------------------
// bq_ser16to8.sv : serialiser slots, word flags and PRBS7Q windows
// ------------------------------------------------------------------
module bq_ser16to8 #(
    parameter int LANES = 16
) (
    input  logic                 clk200,
    input  logic                 rst_n,

    // word clock side, launched on the word clock
    input  logic                 word_toggle,
    input  logic                 generated,        // PRBS7Q from this side's own generators
    input  logic                 restart,          // the generators start again from their seeds
    input  logic                 marker,
    input  logic                 repeat_symbols,   // half-speed data, each symbol twice
    input  logic                 wide,             // half-speed training, 32 distinct symbols

    // every lane's planes follow these
    output logic                 load,
    output logic [1:0]           out_slot,
    output logic                 held_generated,
    output logic                 held_marker,
    output logic                 held_repeat,
    output logic                 held_wide,
    output logic [LANES*16-1:0]  generated_bits
);

    // ==============================================================
    // Slots and the word's flags
    // ==============================================================

    // Each lane takes its word on the clk200 edge that coincides with the next word clock edge, a
    // declared two-cycle path. The toggle is seen on the edge half a word clock after it changed (at
    // full rate), and counts the slots from there.
    logic       toggle_seen;
    logic [1:0] slot, last_slot;

    assign last_slot = (repeat_symbols || wide) ? 2'd3 : 2'd1;
    assign load      = slot == last_slot;

    always_ff @(posedge clk200 or negedge rst_n)
        if (!rst_n) begin
            toggle_seen    <= 1'b0;
            slot           <= 2'd0;
            out_slot       <= 2'd0;
            held_generated <= 1'b1;
            held_marker    <= 1'b0;
            held_repeat    <= 1'b0;
            held_wide      <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            if (word_toggle != toggle_seen) slot <= 2'd1;
            else if (load)                  slot <= 2'd0;
            else                            slot <= slot + 2'd1;
            out_slot <= load ? 2'd0 : out_slot + 2'd1;
            if (load) begin
                held_generated <= generated;
                held_marker    <= marker;
                held_repeat    <= repeat_symbols;
                held_wide      <= wide;
            end
        end

    // ==============================================================
    // PRBS7Q of every lane
    // ==============================================================

    // The generators restart with the word that asks for it, so the ring is replaced at the load.
    bq_prbs7_ring #(.LANES(LANES), .WINDOW(16), .SHORT(8), .LONG(16)) generator_ring (
        .clk(clk200), .rst_n, .restart(load && restart), .step(held_generated), .long_step(!held_repeat),
        .windows(generated_bits));

endmodule
