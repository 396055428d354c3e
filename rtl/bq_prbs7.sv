// ------------------------------------------------------------------
// bq_prbs7.sv : PRBS7Q lockstep checker of one lane
// ------------------------------------------------------------------
module bq_prbs7 (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [31:0] reference,      // this entry's expected bits from the shared ring, first bit lowest
    input  logic        check,
    input  logic        repeated,       // half-speed data: the later sample of each pair
    input  logic        first_bank,     // bank of line symbol 0 (1 = O)
    input  logic [47:0] line,           // 16 thermometer symbols {t2,t1,t0}
    output logic [5:0]  mismatch        // qe0 qe1 qe2 qo0 qo1 qo2
);

    // ==============================================================
    // Expected line word and per-slicer comparison
    // ==============================================================

    logic [5:0] mismatch_now;

    always_comb begin
        mismatch_now = '0;
        for (int k = 0; k < 16; k++) begin
            logic       g1, g0, bank_o;
            logic [2:0] expected, differs;
            // two bits a symbol, first bit as g1
            {g1, g0} = {reference[2*k], reference[2*k + 1]};
            expected = {g1 & ~g0, g1, g1 | g0};
            differs  = expected ^ line[3*k +: 3];
            // bank E holds line symbol 0 unless the bank slip is set; a repeated pair keeps the later
            bank_o = repeated ? !first_bank : ((k % 2 == 1) != first_bank);
            if (bank_o) mismatch_now[5:3] = mismatch_now[5:3] | differs;
            else        mismatch_now[2:0] = mismatch_now[2:0] | differs;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mismatch <= '0;
        else        mismatch <= check ? mismatch_now : 6'd0;

endmodule
