// ------------------------------------------------------------------
// bq_ser16to8.sv : word to MSB and LSB planes at 200 MHz
// ------------------------------------------------------------------
module bq_ser16to8 #(
    parameter int LANES = 16
) (
    input  logic                 clk200,
    input  logic                 rst_n,

    // word clock side, stable between word clock edges
    input  logic [LANES*64-1:0]  word,
    input  logic                 word_toggle,
    input  logic                 repeat_symbols,

    output logic [LANES*8-1:0]   tx_msb,
    output logic [LANES*8-1:0]   tx_lsb
);

    logic       toggle_seen;
    logic [1:0] slot;
    logic [1:0] slot_now;

    // The word register is read straight across from the word clock. clk200's rising edges coincide
    // with the word clock's, so the slot that falls on a word clock edge still reads the old word,
    // and a toggle seen one clk200 edge early only moves every slot of the word together.
    assign slot_now = (word_toggle != toggle_seen) ? 2'd0 : slot;

    logic [LANES*8-1:0] msb_next, lsb_next;

    always_comb
        for (int lane = 0; lane < LANES; lane++)
            for (int j = 0; j < 8; j++) begin
                logic [1:0] symbol;
                symbol = repeat_symbols ? word[lane*64 + 2*(j/2) +: 2] : word[lane*64 + 2*j +: 2];
                for (int s = 1; s < 4; s++)
                    if (slot_now == 2'(s))
                        symbol = repeat_symbols ? word[lane*64 + 2*(4*s + j/2) +: 2]
                                                : word[lane*64 + 2*(8*s + j) +: 2];
                msb_next[lane*8 + j] = symbol[1];
                lsb_next[lane*8 + j] = symbol[1] ^ symbol[0];
            end

    always_ff @(posedge clk200 or negedge rst_n)
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            slot        <= 2'd0;
            tx_msb      <= '0;
            tx_lsb      <= '0;
        end else begin
            toggle_seen <= word_toggle;
            slot        <= slot_now + 2'd1;
            tx_msb      <= msb_next;
            tx_lsb      <= lsb_next;
        end

endmodule
