// ------------------------------------------------------------------
// bq_ser16to8.sv : word to MSB and LSB planes at 200 MHz
// ------------------------------------------------------------------
module bq_ser16to8 #(
    parameter int LANES = 16
) (
    input  logic                 clk200,
    input  logic                 rst_n,

    // word clock side, launched on the word clock
    input  logic [LANES*32-1:0]  word,
    input  logic                 word_toggle,
    input  logic                 generated,        // PRBS7Q from this side's own generators
    input  logic                 restart,          // the generators start again from their seeds
    input  logic                 marker,
    input  logic                 repeat_symbols,   // half-speed data, each symbol twice
    input  logic                 wide,             // half-speed training, 32 distinct symbols

    output logic [LANES*8-1:0]   tx_msb,
    output logic [LANES*8-1:0]   tx_lsb
);

    // ==============================================================
    // Word register
    // ==============================================================

    // The word is taken on the clk200 edge that coincides with the next word clock edge, a declared
    // two-cycle path. The toggle is seen on the edge half a word clock after it changed (at full rate),
    // and counts the slots from there.
    logic                toggle_seen, load;
    logic [1:0]          slot, out_slot, last_slot;
    logic [LANES*32-1:0] held;                 // turns on by the symbols of each slot
    logic                held_generated, held_marker, held_repeat, held_wide;

    assign last_slot = (repeat_symbols || wide) ? 2'd3 : 2'd1;
    assign load      = slot == last_slot;

    always_ff @(posedge clk200 or negedge rst_n)
        if (!rst_n) begin
            toggle_seen    <= 1'b0;
            slot           <= 2'd0;
            out_slot       <= 2'd0;
            held           <= '0;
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
                held           <= word;
                held_generated <= generated;
                held_marker    <= marker;
                held_repeat    <= repeat_symbols;
                held_wide      <= wide;
            end else
                for (int lane = 0; lane < LANES; lane++) begin
                    logic [31:0] word_now;
                    word_now = held[lane*32 +: 32];
                    // a wide marker word is sent twice, so the symbols turn round rather than shift out
                    held[lane*32 +: 32] <= held_repeat ? {word_now[7:0], word_now[31:8]}
                                                       : {word_now[15:0], word_now[31:16]};
                end
        end

    // ==============================================================
    // Planes of the slot
    // ==============================================================

    logic [LANES*8-1:0]  msb_next, lsb_next;
    logic [LANES*16-1:0] generated_bits;

    // The generators restart with the word that asks for it, so the ring is replaced at the load.
    bq_prbs7_ring #(.LANES(LANES), .WINDOW(16), .SHORT(8), .LONG(16)) generator_ring (
        .clk(clk200), .rst_n, .restart(load && restart), .step(held_generated), .long_step(!held_repeat),
        .windows(generated_bits));

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [15:0] prbs;

        // two bits a symbol, first bit as g1
        always_comb
            for (int j = 0; j < 8; j++)
                prbs[2*j +: 2] = {generated_bits[lane*16 + 2*j], generated_bits[lane*16 + 2*j + 1]};

        always_comb
            for (int j = 0; j < 8; j++) begin
                logic [1:0] symbol;
                int         index;
                index = held_repeat ? j/2 : j;
                symbol = held_generated ? prbs[2*index +: 2] : held[lane*32 + 2*index +: 2];
                // The first half of a wide marker word ends on level 2, the second on level 3
                if (held_marker && held_wide && out_slot == 2'd1 && j == 7) symbol = 2'b11;
                msb_next[lane*8 + j] = symbol[1];
                lsb_next[lane*8 + j] = symbol[1] ^ symbol[0];
            end
    end

    always_ff @(posedge clk200 or negedge rst_n)
        if (!rst_n) begin
            tx_msb <= '0;
            tx_lsb <= '0;
        end else begin
            tx_msb <= msb_next;
            tx_lsb <= lsb_next;
        end

endmodule
