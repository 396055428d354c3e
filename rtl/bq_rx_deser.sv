// ------------------------------------------------------------------
// bq_rx_deser.sv : one lane's capture, 1:8 per bank, FIFO, line
// ------------------------------------------------------------------
module bq_rx_deser (
    // the lane's own bank clocks: bank E on the rising edge, bank O on the falling one
    input  logic        lane_clk,
    input  logic        lane_rst_n,
    input  logic [5:0]  rx_q,
    input  logic        run,              // divider release, from the strobe lane on its own clock

    // held while the divider stands
    input  logic        bank_slip,
    input  logic [3:0]  word_slip,        // {entry of a half-speed pair, strobe periods}
    input  logic        half,
    input  logic        wide,             // half-speed training: 16 consecutive symbols of 32

    // word clock
    input  logic        wclk,
    input  logic        wclk_rst_n,
    input  logic        read,             // the read pointer moves on
    input  logic        take,             // the entry at the read pointer goes to the line
    output logic [47:0] line,             // 16 symbols {t2,t1,t0}
    output logic [31:0] data_word
);

    // ==============================================================
    // Bank captures and 1:8
    // ==============================================================

    // Each q is taken by its bank's next edge, a whole bank period after its sample, which leaves the
    // slicer's clock-to-q a period. No reset on the shifts and holds, whose contents are written only
    // after a load. Bank O keeps a ninth stage for the symbol that starts an entry under the bank slip.
    logic [2:0] shift_e [0:7];
    logic [2:0] shift_o [0:8];

    always_ff @(posedge lane_clk) begin
        shift_e[0] <= rx_q[2:0];
        for (int i = 1; i < 8; i++) shift_e[i] <= shift_e[i-1];
    end

    always_ff @(negedge lane_clk) begin
        shift_o[0] <= rx_q[5:3];
        for (int i = 1; i < 9; i++) shift_o[i] <= shift_o[i-1];
    end

    // ==============================================================
    // Divider and hold registers
    // ==============================================================

    logic [3:0] divider, preset;         // [2:0] strobe period of an entry, [3] entry of a pair
    logic [2:0] divider_o;
    logic       counting, due, due_o, loaded;

    assign preset = {word_slip[3], 3'd7 - word_slip[2:0]};

    // The divider stands at the preset while run is low, so the slips set where the first hold load
    // falls after the release. loaded falls a strobe period before the preset, so the entry_clock edge
    // that the preset can make writes nothing.
    always_ff @(posedge lane_clk or negedge lane_rst_n)
        if (!lane_rst_n) begin
            divider  <= '0;
            counting <= 1'b0;
            due      <= 1'b0;
            loaded   <= 1'b0;
        end else begin
            counting <= run;
            if (!run) begin
                if (!loaded) divider <= preset;
                due    <= 1'b0;
                loaded <= 1'b0;
            end else begin
                divider <= divider + 4'd1;
                due     <= divider[2:0] == 3'd6;
                if (due) loaded <= 1'b1;
            end
        end

    // Bank O counts on its own edge half a period behind bank E, so its load is a whole-period path
    // rather than a copy of due across half a period.
    always_ff @(negedge lane_clk or negedge lane_rst_n)
        if (!lane_rst_n) begin
            divider_o <= '0;
            due_o     <= 1'b0;
        end else if (!counting) begin
            divider_o <= preset[2:0];
            due_o     <= 1'b0;
        end else begin
            divider_o <= divider_o + 3'd1;
            due_o     <= divider_o == 3'd6;
        end

    // Symbol 0 is the oldest. Bank O's hold loads half a period after bank E's, from the same periods.
    logic [2:0] hold_e [0:7];
    logic [2:0] hold_o [0:7];
    logic [2:0] hold_o_before;

    always_ff @(posedge lane_clk)
        if (due) for (int i = 0; i < 8; i++) hold_e[i] <= shift_e[7-i];

    always_ff @(negedge lane_clk)
        if (due_o) begin
            for (int i = 0; i < 8; i++) hold_o[i] <= shift_o[7-i];
            hold_o_before <= shift_o[8];
        end

    // ==============================================================
    // Divided clock: the entry and the FIFO's write side
    // ==============================================================

    // entry_clock falls at the hold load and rises four strobe periods later, in the middle of the
    // holds' eight stable periods. In synthesis it leaves through a kit buffer, where the generated
    // clock is declared, because the tree builder crashes on a generated clock at a register's output.
    logic entry_clock;
`ifdef SYNTHESIS
    sg13g2_buf_1 entry_driver (.A(divider[2]), .X(entry_clock));
`else
    assign entry_clock = divider[2];
`endif

    // Bank slip 1 starts the entry one symbol earlier, on bank O. In half speed the later sample of
    // each repeated pair is kept, which is bank O without the slip and bank E with it.
    logic [23:0] first_later;            // later samples of the first entry of a pair
    logic [47:0] entry, entry_straight, entry_slipped, entry_later;
    logic        second, write;

    always_comb
        for (int i = 0; i < 8; i++) begin
            entry_straight[6*i     +: 3] = hold_e[i];
            entry_straight[6*i + 3 +: 3] = hold_o[i];
            entry_slipped[6*i      +: 3] = i == 0 ? hold_o_before : hold_o[i-1];
            entry_slipped[6*i + 3  +: 3] = hold_e[i];
            entry_later[3*i        +: 3] = first_later[3*i +: 3];
            entry_later[3*(i+8)    +: 3] = bank_slip ? hold_e[i] : hold_o[i];
        end

    assign entry = (half && !wide) ? entry_later : bank_slip ? entry_slipped : entry_straight;

    // In half speed one entry is written a pair of holds, on the second.
    assign second = divider[3];
    assign write  = loaded && (!half || second);

    always_ff @(posedge entry_clock)
        if (!second)
            for (int i = 0; i < 8; i++)
                first_later[3*i +: 3] <= bank_slip ? hold_e[i] : hold_o[i];

    // ==============================================================
    // FIFO into the word clock
    // ==============================================================

    // Pointers only: the strobe lane keeps the same write pointer with its synchroniser and decides
    // for every lane when an entry is read. No reset on the memory, whose entries are read only after
    // their pointer has passed.
    logic [47:0] memory [0:3];
    logic [1:0]  write_pointer, read_pointer;

    always_ff @(posedge entry_clock)
        if (write) memory[write_pointer] <= entry;

    always_ff @(posedge entry_clock or negedge lane_rst_n)
        if (!lane_rst_n) write_pointer <= '0;
        else if (write)  write_pointer <= write_pointer + 2'd1;

    always_ff @(posedge wclk or negedge wclk_rst_n)
        if (!wclk_rst_n) begin
            read_pointer <= '0;
            line         <= '0;
        end else begin
            if (read) read_pointer <= read_pointer + 2'd1;
            if (take) line <= memory[read_pointer];
        end

    // ==============================================================
    // Data word: Gray from thermometer
    // ==============================================================

    always_comb
        for (int i = 0; i < 16; i++)
            data_word[2*i +: 2] = {line[3*i + 1], line[3*i + 1] ? ~line[3*i + 2] : line[3*i]};

endmodule
