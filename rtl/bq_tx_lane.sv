// ------------------------------------------------------------------
// bq_tx_lane.sv : one lane's 16:8 planes on the serialiser clock
// ------------------------------------------------------------------
module bq_tx_lane (
    input  logic        clk200,
    input  logic        rst_n,

    // the lane's word from the word clock's register in bq_top
    input  logic [31:0] line_word,

    // slots and flags of the shared serialiser
    input  logic        load,
    input  logic [1:0]  out_slot,
    input  logic        held_generated,
    input  logic        held_marker,
    input  logic        held_repeat,
    input  logic        held_wide,
    input  logic [15:0] generated_bits,     // this lane's PRBS7Q window, first bit lowest
    output logic [7:0]  tx_msb,
    output logic [7:0]  tx_lsb
);

    // ==============================================================
    // Word register
    // ==============================================================

    // The word is taken on the clk200 edge that coincides with the next word clock edge, a declared
    // two-cycle path timed in bq_top, and then turns on by the symbols of each slot. A wide marker
    // word is sent twice, so its symbols turn round rather than shift out.
    logic [31:0] held;

    always_ff @(posedge clk200 or negedge rst_n)
        if (!rst_n)           held <= '0;
        else if (load)        held <= line_word;
        else if (held_repeat) held <= {held[7:0], held[31:8]};
        else                  held <= {held[15:0], held[31:16]};

    // ==============================================================
    // Planes of the slot
    // ==============================================================

    logic [7:0]  msb_next, lsb_next;
    logic [15:0] prbs;

    // two bits a symbol, first bit as g1
    always_comb
        for (int j = 0; j < 8; j++)
            prbs[2*j +: 2] = {generated_bits[2*j], generated_bits[2*j + 1]};

    always_comb
        for (int j = 0; j < 8; j++) begin
            logic [1:0] symbol;
            int         index;
            index = held_repeat ? j/2 : j;
            symbol = held_generated ? prbs[2*index +: 2] : held[2*index +: 2];
            // The first half of a wide marker word ends on level 2, the second on level 3
            if (held_marker && held_wide && out_slot == 2'd1 && j == 7) symbol = 2'b11;
            msb_next[j] = symbol[1];
            lsb_next[j] = symbol[1] ^ symbol[0];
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
