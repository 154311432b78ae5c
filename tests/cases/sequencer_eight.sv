module mt_dem_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] sel,
    output logic [2:0] state,
    output logic       last_state
);

    logic [2:0] next_state;

endmodule
