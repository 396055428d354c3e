// ------------------------------------------------------------------
// bq_prbs7.sv : PRBS7Q generator and lockstep checker of one lane
// ------------------------------------------------------------------
module bq_prbs7 #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,

    // generator
    input  logic        wide,           // 32 symbols a word, else 16
    input  logic        tx_load,        // next word starts again from SEED
    output logic [63:0] tx_symbols,     // next word, symbol i at [2i+1:2i] = {g1,g0}

    // lockstep checker on the received line word
    input  logic        ref_load,       // expected word of the next cycle starts from SEED
    input  logic        check,
    input  logic        repeated,       // half-speed data: only the later sample of a pair counts
    input  logic        first_bank,     // bank of line symbol 0 (1 = O)
    input  logic [95:0] line,           // 32 thermometer symbols {t2,t1,t0}
    output logic        checked,
    output logic [5:0]  mismatch        // qe0 qe1 qe2 qo0 qo1 qo2
);

    // ==============================================================
    // x^7 + x^6 + 1, two bits a symbol, first bit as g1
    // ==============================================================

    function automatic logic [63:0] symbols_from(input logic [6:0] state);
        logic [6:0]  s;
        logic        bit_out;
        logic [63:0] symbols;
        s = state;
        symbols = '0;
        for (int k = 0; k < 64; k++) begin
            bit_out = s[6] ^ s[5];
            s = {s[5:0], bit_out};
            symbols[2*(k/2) + ((k % 2 == 0) ? 1 : 0)] = bit_out;
        end
        return symbols;
    endfunction

    function automatic logic [6:0] advance(input logic [6:0] state, input logic two_words);
        logic [6:0] s;
        s = state;
        for (int k = 0; k < 64; k++)
            if (k < 32 || two_words) s = {s[5:0], s[6] ^ s[5]};
        return s;
    endfunction

    logic [6:0] tx_state, tx_start;
    logic [6:0] ref_state;

    assign tx_start   = tx_load ? SEED : tx_state;
    assign tx_symbols = symbols_from(tx_start);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tx_state <= SEED;
        else        tx_state <= advance(tx_start, wide);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        ref_state <= SEED;
        else if (ref_load) ref_state <= SEED;
        else               ref_state <= advance(ref_state, wide);

    // ==============================================================
    // Expected line word and per-slicer comparison
    // ==============================================================

    logic [63:0] expected_symbols;
    logic [5:0]  mismatch_now;

    assign expected_symbols = symbols_from(ref_state);

    always_comb begin
        mismatch_now = '0;
        for (int k = 0; k < 32; k++) begin
            logic       g1, g0, used;
            logic [2:0] expected, differs;
            used = repeated ? (k % 2 == 1) : (wide || k < 16);
            {g1, g0} = repeated ? expected_symbols[2*(k/2) +: 2] : expected_symbols[2*k +: 2];
            expected = {g1 & ~g0, g1, g1 | g0};
            differs  = used ? expected ^ line[3*k +: 3] : 3'b000;
            // bank E holds line symbol 0 unless the bank slip is set
            if ((k % 2 == 1) == first_bank) mismatch_now[2:0] = mismatch_now[2:0] | differs;
            else                            mismatch_now[5:3] = mismatch_now[5:3] | differs;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            checked  <= 1'b0;
            mismatch <= '0;
        end else begin
            checked  <= check;
            mismatch <= check ? mismatch_now : 6'd0;
        end

endmodule
