// Log of the conversion control's counts and results, shared by the d_cosim wrapper and the model's bench.
`timescale 1ns / 1ps

// Lines: reset_release T | pm_rise T | state_start T K | done T K N_C N_D | valid T MU | fault T,
// with T in ns. +count_log=PATH names the file; without it the log goes to DEFAULT_PATH, and an
// empty DEFAULT_PATH writes none. Every line is flushed at once, because ngspice may stop the run
// at any point.
module mt_ctrl_log #(
    parameter string DEFAULT_PATH = ""
) (
    input  logic        clk,
    input  logic        reset_n,        // the logic's synchronised reset
    input  logic        pm,
    input  logic        opening,        // this clock's charge start opens a state
    input  logic [1:0]  opening_state,
    input  logic        opening_counted, // the opened state belongs to the first conversion
    input  logic        closing,        // a counted state closes on this clock
    input  logic [1:0]  dem_state,
    input  logic [8:0]  charge_total,
    input  logic [8:0]  discharge_total,
    input  logic [15:0] mu,
    input  logic        valid,
    input  logic        fault,
    output logic        finished,       // high from the first VALID
    output logic        counting        // high from the start of the first counted state to the first VALID
);

    string  path;
    integer log_file = 0;
    logic   report_due = 1'b0;
    logic   [1:0] report_state;

    initial begin
        finished = 1'b0;
        counting = 1'b0;
        if (!$value$plusargs("count_log=%s", path))
            path = DEFAULT_PATH;
        if (path != "") begin
            log_file = $fopen(path, "w");
            if (log_file == 0)
                $fatal(1, "mt_ctrl_log: cannot write %s", path);
        end
        @(posedge reset_n);
        write_line($sformatf("reset_release %0.3f", $realtime));
    end

    task automatic write_line(input string line);
        if (log_file != 0) begin
            $fdisplay(log_file, "%s", line);
            $fflush(log_file);
        end
    endtask

    // pm comes out of reset high, which is no charge start
    always @(posedge pm)
        if (reset_n)
            write_line($sformatf("pm_rise %0.3f", $realtime));

    always @(posedge clk)
        if (reset_n && opening) begin
            write_line($sformatf("state_start %0.3f %0d", $realtime, opening_state));
            if (opening_counted && !finished)
                counting = 1'b1;
        end

    // The totals of a counted state are final one clock after it closes, when the divider loads them
    always @(posedge clk) begin
        if (report_due)
            write_line($sformatf("done %0.3f %0d %0d %0d", $realtime, report_state, charge_total,
                                 discharge_total));
        report_due   <= reset_n && closing;
        report_state <= dem_state;
    end

    // MU settles a clock before VALID rises
    always @(posedge valid) begin
        write_line($sformatf("valid %0.3f %0d", $realtime, mu));
        finished = 1'b1;
        counting = 1'b0;
    end

    always @(posedge fault)
        write_line($sformatf("fault %0.3f", $realtime));

endmodule
