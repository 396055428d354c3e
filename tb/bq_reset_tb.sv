// ------------------------------------------------------------------
// bq_reset_tb.sv : unknown outputs of bq_top after reset
// ------------------------------------------------------------------
`timescale 1ps / 1ps

module bq_reset_tb;

    localparam int LANES         = 16;
    localparam int RESET_WORDS   = 16;
    localparam int CHECKED_WORDS = 600;
    localparam int OUTPUT_BITS   = 1 + 16 + 2*LANES*8 + 3 + 4 + LANES*3 + LANES*30 + 2 + 6 + 1
                                   + LANES*32 + 1 + 4 + 4 + 3 + 3 + 16 + 3;

    // ==============================================================
    // Stimulus
    // ==============================================================

    logic                rst_n = 1'b0;
    logic                wclk = 1'b0, clk200 = 1'b0, sclk = 1'b0;
    logic [LANES*32-1:0] tx_word = '0;
    logic                tx_valid = 1'b0, train_req = 1'b0, idle_req = 1'b0, wake_req = 1'b0;
    logic                reg_we = 1'b0;
    logic [7:0]          reg_addr = '0;
    logic [15:0]         reg_wdata = '0;
    logic [LANES*6-1:0]  rx_q = '0;
    logic [31:0]         noise = 32'h1234_5678;
    logic [LANES-1:0]    lane_clk;

    // 100 MHz word clock with clk200 rising on its edges, 800 MHz strobe
    always #5000 wclk   = ~wclk;
    always #2500 clk200 = ~clk200;
    always #625  sclk   = ~sclk;
    assign lane_clk = {LANES{sclk}};

    // slicer decisions from a fixed-seed generator, so every input is known
    always @(posedge sclk) begin
        noise <= {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
        rx_q  <= {LANES{noise[5:0]}};
    end

    // ==============================================================
    // Device
    // ==============================================================

    logic                tx_ready, tx_en, tx_bal, rx_zero, clk_en, rx_valid;
    logic                mode_half, trained, busy, error_flag;
    logic [15:0]         reg_rdata, cycles;
    logic [LANES*8-1:0]  tx_msb, tx_lsb;
    logic [3:0]          rx_zcode, error_lane;
    logic [LANES*3-1:0]  rx_tap;
    logic [LANES*30-1:0] rx_trim;
    logic [1:0]          strobe_coarse;
    logic [5:0]          strobe_fine;
    logic [LANES*32-1:0] rx_word;
    logic [2:0]          error_slicer, error_phase, phase;

    bq_top #(.LANES(LANES)) dut (
        .rst_n, .wclk, .clk200, .sclk, .lane_clk,
        .tx_word, .tx_valid, .tx_ready, .train_req, .idle_req, .wake_req,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .tx_msb, .tx_lsb, .tx_en, .tx_bal,
        .rx_zero, .rx_zcode, .rx_tap, .rx_trim, .strobe_coarse, .strobe_fine, .clk_en, .rx_q,
        .rx_word, .rx_valid, .mode_half, .trained, .busy, .error_flag,
        .error_lane, .error_slicer, .error_phase, .cycles, .phase);

    // ==============================================================
    // Check
    // ==============================================================

    logic [OUTPUT_BITS-1:0] outputs, ever_unknown;
    int                     unknown_bits;

    assign outputs = {tx_ready, reg_rdata, tx_msb, tx_lsb, tx_en, tx_bal, rx_zero, rx_zcode, rx_tap,
                      rx_trim, strobe_coarse, strobe_fine, clk_en, rx_word, rx_valid, mode_half,
                      trained, busy, error_flag, error_lane, error_slicer, error_phase, cycles, phase};

    initial begin
        ever_unknown = '0;
        repeat (RESET_WORDS) @(posedge wclk);
        @(negedge wclk) rst_n = 1'b1;

        // Training is started and every register address read, so the whole design runs.
        for (int word = 0; word < CHECKED_WORDS; word++) begin
            @(posedge wclk);
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
            #1000;
            train_req = word == 8;
            reg_addr  = 8'(word);
        end

        unknown_bits = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits += int'(ever_unknown[i]);
        $display("unknown_outputs_after_reset = %0d", unknown_bits);
        if (unknown_bits != 0) $fatal(1, "outputs of bq_top were unknown after reset");
        $finish;
    end

endmodule
