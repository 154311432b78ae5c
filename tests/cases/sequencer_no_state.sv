module mt_dem_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic [1:0] dem_state,
    output logic [3:0] sel,
    output logic       last_state
);

endmodule
