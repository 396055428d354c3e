// ------------------------------------------------------------------
// bq_regs.sv : register map, codes and counters
// ------------------------------------------------------------------
module bq_regs #(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // register port
    input  logic                 reg_we,
    input  logic [7:0]           reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]          reg_wdata,      // the widest field is a bank's three trims, 15 bits
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0]          reg_rdata,

    // sequencer writes, which win over the port
    input  logic                 busy,
    input  logic                 strobe_load,
    input  logic [1:0]           coarse_value,
    input  logic [5:0]           fine_value,
    input  logic                 slip_load,
    input  logic                 bank_slip_value,
    input  logic [3:0]           word_slip_value,
    input  logic                 train_cycles_load,
    input  logic                 wake_cycles_load,
    input  logic [15:0]          cycles,

    // lanes' own fields, reached through the address
    output logic [LANES-1:0]     host_write,
    output logic [LANES-1:0]     host_read,
    output logic [1:0]           host_field,
    input  logic [LANES*16-1:0]  lane_read_data,

    // status
    input  logic                 trained,
    input  logic                 error_flag,
    input  logic                 mode_half,
    input  logic                 tx_ready,
    input  logic [2:0]           phase,
    input  logic [3:0]           error_lane,
    input  logic [2:0]           error_slicer,
    input  logic [2:0]           error_phase,
    input  logic [4:0]           latency,
    input  logic [15:0]          words_accepted,
    input  logic [15:0]          words_delivered,
    input  logic [2:0]           occupancy,
    input  logic                 clocks_gated,
    input  logic                 underflow,
    input  logic [4:0]           fewest_counted,
    input  logic [7:0]           crossing_code,
    input  logic [7:0]           unit_measured,

    // codes
    output logic [3:0]           zcode,
    output logic [1:0]           strobe_coarse,
    output logic [5:0]           strobe_fine,
    output logic [5:0]           coarse_step,
    output logic                 mode_request,
    output logic                 bank_slip,
    output logic [3:0]           word_slip
);

    // ==============================================================
    // Map
    // ==============================================================

    localparam logic [7:0] ADDR_STATUS      = 8'h00;
    localparam logic [7:0] ADDR_ERROR       = 8'h01;
    localparam logic [7:0] ADDR_MODE        = 8'h02;
    localparam logic [7:0] ADDR_COARSE_STEP = 8'h03;
    localparam logic [7:0] ADDR_STROBE      = 8'h04;
    localparam logic [7:0] ADDR_IMPEDANCE   = 8'h05;
    localparam logic [7:0] ADDR_SLIP        = 8'h06;
    localparam logic [7:0] ADDR_TRAIN_TIME  = 8'h07;
    localparam logic [7:0] ADDR_WAKE_TIME   = 8'h08;
    localparam logic [7:0] ADDR_ACCEPTED    = 8'h09;
    localparam logic [7:0] ADDR_DELIVERED   = 8'h0a;
    localparam logic [7:0] ADDR_UNIT        = 8'h0b;
    localparam logic [7:0] ADDR_COUNTED     = 8'h0c;
    localparam logic [7:0] ADDR_CROSSING    = 8'h0d;
    // 0x10 to 0x1f tap a lane, 0x20 to 0x3f trims of bank E then O a lane, 0x40 to 0x4f error count a lane

    localparam logic [1:0] FIELD_TAP    = 2'd0;
    localparam logic [1:0] FIELD_TRIM_E = 2'd1;
    localparam logic [1:0] FIELD_TRIM_O = 2'd2;
    localparam logic [1:0] FIELD_ERRORS = 2'd3;

    logic [15:0] train_time, wake_time;
    logic        override;

    logic        gated_override;

    // ==============================================================
    // Lane fields
    // ==============================================================

    logic       lane_field;
    logic [3:0] lane_index;

    always_comb begin
        lane_field = 1'b0;
        lane_index = '0;
        host_field = FIELD_TAP;
        if (reg_addr[7:4] == 4'h1) begin
            lane_field = 1'b1;
            lane_index = reg_addr[3:0];
        end else if (reg_addr[7:5] == 3'b001) begin
            lane_field = 1'b1;
            lane_index = reg_addr[4:1];
            host_field = reg_addr[0] ? FIELD_TRIM_O : FIELD_TRIM_E;
        end else if (reg_addr[7:4] == 4'h4) begin
            lane_field = 1'b1;
            lane_index = reg_addr[3:0];
            host_field = FIELD_ERRORS;
        end
    end

    // Codes are written only while no training runs, and an error count is cleared at any time.
    always_comb
        for (int lane = 0; lane < LANES; lane++) begin
            host_read[lane]  = lane_field && lane_index == 4'(lane);
            host_write[lane] = reg_we && host_read[lane] && (host_field == FIELD_ERRORS || !busy);
        end

    // Only the addressed lane drives its read data.
    logic [15:0] lane_data;
    always_comb begin
        lane_data = '0;
        for (int lane = 0; lane < LANES; lane++) lane_data = lane_data | lane_read_data[lane*16 +: 16];
    end

    assign override = reg_we && !busy;

    // Strobe codes and slips move only while the slicer clocks, and with them the strobe-side divider,
    // stand still.
    assign gated_override = override && clocks_gated;

    // ==============================================================
    // Writes
    // ==============================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            zcode         <= 4'd8;
            strobe_coarse <= 2'd0;
            strobe_fine   <= 6'd32;
            coarse_step   <= 6'd30;
            mode_request  <= 1'b0;
            bank_slip     <= 1'b0;
            word_slip     <= 4'd0;
            train_time    <= '0;
            wake_time     <= '0;
        end else begin
            // port
            if (reg_we && reg_addr == ADDR_MODE)        mode_request <= reg_wdata[0];
            if (reg_we && reg_addr == ADDR_COARSE_STEP) coarse_step  <= reg_wdata[5:0];
            if (override && reg_addr == ADDR_IMPEDANCE) zcode        <= reg_wdata[3:0];
            if (gated_override && reg_addr == ADDR_STROBE) begin
                strobe_fine   <= reg_wdata[5:0];
                strobe_coarse <= reg_wdata[7:6];
            end
            if (gated_override && reg_addr == ADDR_SLIP) begin
                bank_slip <= reg_wdata[0];
                word_slip <= reg_wdata[4:1];
            end

            // sequencer
            if (strobe_load) begin
                strobe_coarse <= coarse_value;
                strobe_fine   <= fine_value;
            end
            if (slip_load) begin
                bank_slip <= bank_slip_value;
                word_slip <= word_slip_value;
            end
            if (train_cycles_load) train_time <= cycles;
            if (wake_cycles_load)  wake_time  <= cycles;
        end

    // ==============================================================
    // Reads
    // ==============================================================

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_STATUS:      reg_rdata = {4'd0, underflow, occupancy, phase, tx_ready, mode_half,
                                           error_flag, busy, trained};
            ADDR_ERROR:       reg_rdata = {6'd0, error_phase, error_slicer, error_lane};
            ADDR_MODE:        reg_rdata = {15'd0, mode_request};
            ADDR_COARSE_STEP: reg_rdata = {10'd0, coarse_step};
            ADDR_STROBE:      reg_rdata = {8'd0, strobe_coarse, strobe_fine};
            ADDR_IMPEDANCE:   reg_rdata = {12'd0, zcode};
            ADDR_SLIP:        reg_rdata = {6'd0, latency, word_slip, bank_slip};
            ADDR_TRAIN_TIME:  reg_rdata = train_time;
            ADDR_WAKE_TIME:   reg_rdata = wake_time;
            ADDR_ACCEPTED:    reg_rdata = words_accepted;
            ADDR_DELIVERED:   reg_rdata = words_delivered;
            ADDR_UNIT:        reg_rdata = {8'd0, unit_measured};
            ADDR_COUNTED:     reg_rdata = {11'd0, fewest_counted};
            ADDR_CROSSING:    reg_rdata = {8'd0, crossing_code};
            default:          if (lane_field) reg_rdata = lane_data;
        endcase
    end

endmodule
