// ------------------------------------------------------------------
// bq_fifo.sv : 8-deep Gray-pointer FIFO, two read ports
// ------------------------------------------------------------------
module bq_fifo #(
    parameter int WIDTH  = 8,
    parameter int GROUPS = 1
) (
    // strobe domain
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write,            // write_data is taken three edges later
    input  logic [WIDTH-1:0] write_data,

    // word clock domain
    input  logic             read_clk,
    input  logic             read_rst_n,
    input  logic [1:0]       read_count,       // entries taken at this edge, 0 to 2
    output logic [WIDTH-1:0] first,            // entry at the read pointer
    output logic [WIDTH-1:0] second,           // entry after it
    output logic [3:0]       occupancy         // as seen through the synchroniser
);

    localparam int GROUP_WIDTH = WIDTH / GROUPS;     // the last group takes the remainder

    // ==============================================================
    // Write side
    // ==============================================================

    logic [7:0] write_ring, armed;
    logic [3:0] write_binary, write_gray;
    logic       written, relayed, landed;
    logic [1:0]       even_address, odd_address;
    logic [WIDTH-1:0] even_entry, odd_entry;

    // The request comes three edges ahead. The slot is armed at the first, relayed to each eighth
    // of the groups at the second, and taken by every group's own copy at the third, so no load at
    // the strobe rate passes a gate or drives more than eight flops or its own group.
    localparam int RELAYS = (GROUPS + 7) / 8;

    logic [7:0] relay [0:RELAYS-1];

    for (genvar r = 0; r < RELAYS; r++) begin : relays
        bq_load_copy copy (.clk(write_clk), .d(armed), .q(relay[r]));
    end

    for (genvar g = 0; g < GROUPS; g++) begin : group
        localparam int LOW  = g * GROUP_WIDTH;
        localparam int HIGH = g == GROUPS - 1 ? WIDTH : LOW + GROUP_WIDTH;

        logic [7:0]          load;
        logic [HIGH-LOW-1:0] memory [0:7];

        bq_load_copy copy (.clk(write_clk), .d(relay[g / 8]), .q(load));

        // No reset on the memory. An entry is read only after its pointer has passed, and the
        // reset tree of the strobe domain stays a few flops wide.
        always_ff @(posedge write_clk)
            for (int i = 0; i < 8; i++)
                if (load[i]) memory[i] <= write_data[HIGH-1:LOW];

        // Even and odd entries sit in separate banks, so the two ports cost one 8:1 mux between them.
        assign even_entry[HIGH-1:LOW] = memory[{even_address, 1'b0}];
        assign odd_entry[HIGH-1:LOW]  = memory[{odd_address, 1'b1}];
    end

    always_ff @(posedge write_clk or negedge write_rst_n)
        if (!write_rst_n) begin
            written      <= 1'b0;
            relayed      <= 1'b0;
            landed       <= 1'b0;
            armed        <= '0;
            write_ring   <= 8'b0000_0001;
            write_binary <= '0;
            write_gray   <= '0;
        end else begin
            written <= write;
            relayed <= written;
            landed  <= relayed;
            armed   <= write ? write_ring : 8'b0;
            if (write) write_ring <= {write_ring[6:0], write_ring[7]};
            if (landed) begin
                write_binary <= write_binary + 4'd1;
                write_gray   <= (write_binary + 4'd1) ^ ((write_binary + 4'd1) >> 1);
            end
        end

    // ==============================================================
    // Read side
    // ==============================================================

    logic [3:0] write_gray_seen, write_seen, read_binary;

    bq_sync #(.WIDTH(4)) write_pointer_sync (
        .clk(read_clk), .rst_n(read_rst_n), .d(write_gray), .q(write_gray_seen));

    assign write_seen = write_gray_seen ^ (write_gray_seen >> 1) ^ (write_gray_seen >> 2)
                        ^ (write_gray_seen >> 3);

    assign occupancy = write_seen - read_binary;

    assign odd_address  = read_binary[2:1];
    assign even_address = read_binary[2:1] + {1'b0, read_binary[0]};
    assign first        = read_binary[0] ? odd_entry  : even_entry;
    assign second       = read_binary[0] ? even_entry : odd_entry;

    always_ff @(posedge read_clk or negedge read_rst_n)
        if (!read_rst_n) read_binary <= '0;
        else             read_binary <= read_binary + {2'b00, read_count};

endmodule
