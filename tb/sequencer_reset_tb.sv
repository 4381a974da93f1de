// ======================================================================
// sequencer_reset_tb.sv: unknown outputs of the sequencer after reset
// ======================================================================

`timescale 1ns / 1ps

// Run once with +en_at_reset=0 and once with +en_at_reset=1. Inputs,
// flops and the clock-gate latch start unknown. rst_n falls first, with
// en and clk still unknown, so only ready is checked until en is driven,
// and the gated clock only from the first clock low phase.

module sequencer_reset_tb;

    localparam realtime PERIOD = 31.25;
    localparam realtime HALF   = PERIOD / 2;
    localparam realtime STEP   = 0.5;
    localparam realtime SETTLE = 0.01;

    logic clk;
    logic rst_n;
    logic en;
    bit   en_at_reset;

    // ------------------------------------------------------------------
    // Sequencers under test
    // ------------------------------------------------------------------

    logic clk_gated;
    logic fc_macro, ready_macro;
    logic fc_rtl, ready_rtl;

    sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(clk_gated), .GATE(en), .CLK(clk));

    sequencer macro_seq (
        .clk(clk_gated), .rst_n(rst_n), .en(en), .fc(fc_macro), .ready(ready_macro)
    );
    sequencer rtl_seq (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_rtl), .ready(ready_rtl)
    );

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------

    string phase      = "start";
    bit    check_fc   = 1'b0;
    bit    check_gate = 1'b0;
    bit    checking   = 1'b0;
    int    samples    = 0;
    int    unknown    = 0;
    int    phase_samples;
    int    phase_unknown;

    function automatic bit known(input logic value);
        return !$isunknown(value);
    endfunction

    task automatic sample();
        if (!checking)
            return;
        samples++;
        phase_samples++;
        if (!known(ready_macro) || !known(ready_rtl)
            || (check_fc && (!known(fc_macro) || !known(fc_rtl)))
            || (check_gate && !known(clk_gated))) begin
            unknown++;
            phase_unknown++;
            if (unknown <= 20)
                $display("logic: unknown phase %s time %0.3f ns fc %b %b ready %b %b gated clock %b",
                         phase, $realtime, fc_macro, fc_rtl, ready_macro, ready_rtl, clk_gated);
        end
    endtask

    always @(clk or en or rst_n) begin
        #(SETTLE);
        sample();
    end

    initial begin
        #(SETTLE);
        forever begin
            #(STEP);
            sample();
        end
    end

    task automatic begin_phase(input string name);
        phase         = name;
        phase_samples = 0;
        phase_unknown = 0;
    endtask

    task automatic end_phase();
        $display("logic: phase %s samples %0d unknown %0d", phase, phase_samples, phase_unknown);
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("en_at_reset=%d", en_at_reset))
            $fatal(1, "logic: +en_at_reset is not given");

        // everything unknown, which the checks rely on
        #(5.0);
        if (!$isunknown(ready_macro) || !$isunknown(ready_rtl) || !$isunknown(clk_gated))
            $fatal(1, "logic: the sequencer did not start unknown");

        // rst_n low, en and clk unknown
        #(5.0);
        begin_phase("reset_inputs_unknown");
        checking = 1'b1;
        rst_n    = 1'b0;
        #(20.0);
        end_phase();

        // en driven, clock still unknown
        begin_phase("reset_clock_unknown");
        en       = en_at_reset;
        check_fc = 1'b1;
        #(10.0);
        end_phase();

        // clock running, rst_n low for three cycles, then released
        begin_phase("reset_clock_running");
        clk = 1'b0;
        fork
            forever #(HALF) clk = ~clk;
        join_none
        #(HALF + SETTLE);
        check_gate = 1'b1;
        repeat (3) @(posedge clk);
        #(5.0);
        rst_n = 1'b1;
        end_phase();

        // after reset with en as it was, then a wake, a power-down and
        // a second reset with en high
        begin_phase("after_reset");
        repeat (12) @(posedge clk);
        #(3.0);
        en = 1'b1;
        repeat (8) @(posedge clk);
        #(9.0);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(2.0);
        en = 1'b1;
        repeat (2) @(posedge clk);
        #(4.0);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(6.0);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #(1.0);
        end_phase();

        $display("logic: result unknown_outputs %0d samples %0d en_at_reset %0d", unknown, samples, en_at_reset);
        $display("logic: end");
        $finish;
    end

endmodule
