// ------------------------------------------------------------------
// bq_fifo.sv : 8-deep Gray-pointer FIFO, two read ports
// ------------------------------------------------------------------
module bq_fifo #(
    parameter int WIDTH = 8
) (
    // strobe domain
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write,
    input  logic [WIDTH-1:0] write_data,

    // word clock domain
    input  logic             read_clk,
    input  logic             read_rst_n,
    input  logic [1:0]       read_count,       // entries taken at this edge, 0 to 2
    output logic [WIDTH-1:0] first,            // entry at the read pointer
    output logic [WIDTH-1:0] second,           // entry after it
    output logic [3:0]       occupancy         // as seen through the synchroniser
);

    logic [WIDTH-1:0] memory [0:7];

    // ==============================================================
    // Write side
    // ==============================================================

    logic [7:0] write_ring;
    logic [3:0] write_binary, write_gray;

    always_ff @(posedge write_clk or negedge write_rst_n)
        if (!write_rst_n) begin
            write_ring   <= 8'b0000_0001;
            write_binary <= '0;
            write_gray   <= '0;
            for (int i = 0; i < 8; i++) memory[i] <= '0;
        end else if (write) begin
            for (int i = 0; i < 8; i++)
                if (write_ring[i]) memory[i] <= write_data;
            write_ring   <= {write_ring[6:0], write_ring[7]};
            write_binary <= write_binary + 4'd1;
            write_gray   <= (write_binary + 4'd1) ^ ((write_binary + 4'd1) >> 1);
        end

    // ==============================================================
    // Read side
    // ==============================================================

    logic [3:0] write_gray_seen, write_seen, read_binary;
    logic [1:0] even_address, odd_address;
    logic [WIDTH-1:0] even_entry, odd_entry;

    bq_sync #(.WIDTH(4)) write_pointer_sync (
        .clk(read_clk), .rst_n(read_rst_n), .d(write_gray), .q(write_gray_seen));

    assign write_seen = write_gray_seen ^ (write_gray_seen >> 1) ^ (write_gray_seen >> 2)
                        ^ (write_gray_seen >> 3);

    assign occupancy = write_seen - read_binary;

    // Even and odd entries sit in separate banks, so the two ports cost one 8:1 mux between them.
    assign odd_address  = read_binary[2:1];
    assign even_address = read_binary[2:1] + {1'b0, read_binary[0]};
    assign even_entry   = memory[{even_address, 1'b0}];
    assign odd_entry    = memory[{odd_address, 1'b1}];
    assign first        = read_binary[0] ? odd_entry  : even_entry;
    assign second       = read_binary[0] ? even_entry : odd_entry;

    always_ff @(posedge read_clk or negedge read_rst_n)
        if (!read_rst_n) read_binary <= '0;
        else             read_binary <= read_binary + {2'b00, read_count};

endmodule
