// Bench wrapper of mt_ctrl for ngspice's d_cosim, with a log of the counts and results.
`timescale 1ns / 1ps

// d_cosim takes the top module's ports in declaration order, all inputs as the instance's first
// list and all outputs as its second, and a vector port gives its bits MSB first. Every port here
// is one bit, so the deck lists [clk rst_n mode cmp] [pm sel0 sel1 sel2 sel3 xj swap finished
// counting].
// Icarus runs in the units of this timescale, so $realtime is the analog time in ns.
module mt_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic mode,
    input  logic cmp,
    output logic pm,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic xj,
    output logic swap,
    output logic finished,  // high from the first VALID
    output logic counting   // high from the start of the first counted state to the first VALID
);

    logic [3:0]  sel;
    logic [15:0] mu;
    logic        valid;
    logic        fault;

    mt_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .mode  (mode),
        .cmp   (cmp),
        .pm    (pm),
        .sel   (sel),
        .xj    (xj),
        .swap  (swap),
        .mu    (mu),
        .valid (valid),
        .fault (fault)
    );

    assign {sel3, sel2, sel1, sel0} = sel;

    // COUNT LOG
    // ngspice runs in the run folder, so the log lands there. A state opens on the charge start
    // that ends the last one or restarts after a fault.
    mt_ctrl_log #(.DEFAULT_PATH("ctrl_counts.log")) count_log (
        .clk             (clk),
        .reset_n         (dut.reset_n),
        .pm              (pm),
        .opening         (dut.charge_start && (dut.state_end || dut.sequencer.restart)),
        .opening_state   (dut.sequencer.restart ? 2'd0 : dut.sequencer.next_state),
        .opening_counted (!dut.sequencer.restart && (dut.counted || dut.conversion_start)),
        .closing         (dut.state_end && dut.counted),
        .dem_state       (dut.dem_state),
        .charge_total    (dut.charge_total),
        .discharge_total (dut.discharge_total),
        .mu              (mu),
        .valid           (valid),
        .fault           (fault),
        .finished        (finished),
        .counting        (counting)
    );

endmodule
