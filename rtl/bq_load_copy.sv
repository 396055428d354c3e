// ------------------------------------------------------------------
// bq_load_copy.sv : one group's copy of the FIFO slot loads
// ------------------------------------------------------------------
// The flow keeps this module whole (SYNTH_KEEP_MODULES), so that each
// group's copy survives synthesis and drives only its own group.
module bq_load_copy (
    input  logic       clk,
    input  logic [7:0] d,
    output logic [7:0] q
);

    always_ff @(posedge clk) q <= d;

endmodule
