// Conversions of the real-number front end under mt_ctrl, for the model's figures.
`timescale 1ns / 1ps

// Plusargs: +afe_params=PATH (the model's parameters), +mode=0|1 (fast or precise), and optionally
// +count_log=PATH (the counts, as the d_cosim wrapper logs them) and +vc_log=PATH (vc at every
// clock edge, time in ns). The first conversion after reset is printed as "mu = MU/65536" and
// "t_valid_us"; a FAULT, or no VALID within the clock count of two precise conversions, ends the
// run with an error.
module model_conversion;

    localparam real HALF_PERIOD = 25.0;
    localparam int  CLOCK_LIMIT = 50000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        mode;
    logic        cmp;
    logic        pm;
    logic [3:0]  sel;
    logic        xj;
    logic        swap;
    logic [15:0] mu;
    logic        valid;
    logic        fault;
    int          mode_arg;
    string       vc_path;
    integer      vc_file = 0;
    logic        finished;
    logic        counting;

    mt_ctrl control (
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

    mt_afe_model front_end (
        .pm   (pm),
        .s0   (sel[0]),
        .s1   (sel[1]),
        .s2   (sel[2]),
        .s3   (sel[3]),
        .x    (xj),
        .swap (swap),
        .cmp  (cmp)
    );

    // COUNT AND VC LOGS
    mt_ctrl_log count_log (
        .clk             (clk),
        .reset_n         (control.reset_n),
        .pm              (pm),
        .opening         (control.charge_start && (control.state_end || control.sequencer.restart)),
        .opening_state   (control.sequencer.restart ? 2'd0 : control.sequencer.next_state),
        .opening_counted (!control.sequencer.restart && (control.counted || control.conversion_start)),
        .closing         (control.state_end && control.counted),
        .dem_state       (control.dem_state),
        .charge_total    (control.charge_total),
        .discharge_total (control.discharge_total),
        .mu              (mu),
        .valid           (valid),
        .fault           (fault),
        .finished        (finished),
        .counting        (counting)
    );

    initial
        if ($value$plusargs("vc_log=%s", vc_path)) begin
            vc_file = $fopen(vc_path, "w");
            if (vc_file == 0)
                $fatal(1, "model_conversion: cannot write %s", vc_path);
        end

    always @(posedge clk)
        if (vc_file != 0)
            $fdisplay(vc_file, "%0.3f %0.9f", $realtime, front_end.vc_now());

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        if (!$value$plusargs("mode=%d", mode_arg) || (mode_arg != 0 && mode_arg != 1))
            $fatal(1, "model_conversion: give +mode=0 or +mode=1");
        mode = mode_arg[0];

        // Reset is released a few clocks in, as the converter's benches do after the supplies
        repeat (4) @(posedge clk);
        rst_n = 1'b1;

        for (int count = 0; count < CLOCK_LIMIT; count++) begin
            @(posedge clk);
            if (fault)
                $fatal(1, "model_conversion: FAULT at %0.3f us", $realtime / 1000.0);
            if (valid) begin
                $display("mu = %0.8f", mu / 65536.0);
                $display("t_valid_us = %0.3f", $realtime / 1000.0);
                $finish;
            end
        end
        $fatal(1, "model_conversion: no VALID within %0d clocks", CLOCK_LIMIT);
    end

endmodule
