// ======================================================================
// sequencer_tb.sv: self-checking wake testbench of the sequencer
// ======================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // 32 MHz clock, 50 ps beside an edge, 2 ms watchdog
    localparam realtime PERIOD       = 31.25;
    localparam realtime HALF         = PERIOD / 2;
    localparam realtime NEAR         = 0.05;
    localparam realtime LIMIT        = 2.0e6;
    localparam int      SEED         = 32'h5eed_0001;
    localparam int      RANDOM_STEPS = 600;

    logic  clk = 1'b0;
    logic  rst_n;
    logic  en;
    int    seed = SEED;

    string case_name  = "start";
    int    case_count = 0;

    // ------------------------------------------------------------------
    // Sequencers under test
    // ------------------------------------------------------------------
    // macro: as in the macro top, the kit clock gate stops the clock with
    // en low. rtl: free-running clock. COUNT 1 and 3 cover the parameter.

    logic clk_gated;
    logic fc_macro, ready_macro;
    logic fc_rtl, ready_rtl;
    logic fc_count1, ready_count1;
    logic fc_count3, ready_count3;

    sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(clk_gated), .GATE(en), .CLK(clk));

    sequencer macro_seq (
        .clk(clk_gated), .rst_n(rst_n), .en(en), .fc(fc_macro), .ready(ready_macro)
    );
    sequencer rtl_seq (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_rtl), .ready(ready_rtl)
    );
    sequencer #(.COUNT(1)) count1_seq (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_count1), .ready(ready_count1)
    );
    sequencer #(.COUNT(3)) count3_seq (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_count3), .ready(ready_count3)
    );

    // ------------------------------------------------------------------
    // Checkers
    // ------------------------------------------------------------------

    sequencer_check #(.COUNT(2), .NAME("macro")) macro_check (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_macro), .ready(ready_macro)
    );
    sequencer_check #(.COUNT(2), .NAME("rtl")) rtl_check (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_rtl), .ready(ready_rtl)
    );
    sequencer_check #(.COUNT(1), .NAME("rtl_count1")) count1_check (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_count1), .ready(ready_count1)
    );
    sequencer_check #(.COUNT(3), .NAME("rtl_count3")) count3_check (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_count3), .ready(ready_count3)
    );

    // ------------------------------------------------------------------
    // Clock and watchdog
    // ------------------------------------------------------------------

    initial forever #(HALF) clk = ~clk;

    initial begin
        #(LIMIT);
        $fatal(1, "logic: watchdog at %0.0f ns in case %s", $realtime, case_name);
    end

    // ------------------------------------------------------------------
    // Timing helpers
    // ------------------------------------------------------------------
    // at_edge(offset) returns offset ns after a rising edge, or before
    // the next one when offset is negative. An offset of 0 returns in the
    // edge's own time step, after the clock has toggled. on_edge returns
    // in the next edge's time step from a delay, so the scheduler decides
    // whether the clock or the caller goes first.

    task automatic at_edge(input realtime offset);
        @(posedge clk);
        if (offset > 0)
            #(offset);
        else if (offset < 0)
            #(PERIOD + offset);
    endtask

    task automatic on_edge();
        @(posedge clk);
        #(PERIOD);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // ------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------

    int checks_before[4];
    int failures_before[4];

    task automatic begin_case(input string name);
        case_name          = name;
        checks_before[0]   = macro_check.checks;
        checks_before[1]   = rtl_check.checks;
        checks_before[2]   = count1_check.checks;
        checks_before[3]   = count3_check.checks;
        failures_before[0] = macro_check.failures;
        failures_before[1] = rtl_check.failures;
        failures_before[2] = count1_check.failures;
        failures_before[3] = count3_check.failures;
    endtask

    task automatic end_case();
        en    = 1'b0;
        #(7.0);
        rst_n = 1'b1;
        edges(3);
        #(1.0);
        report("macro", macro_check.checks - checks_before[0], macro_check.failures - failures_before[0]);
        report("rtl", rtl_check.checks - checks_before[1], rtl_check.failures - failures_before[1]);
        report("rtl_count1", count1_check.checks - checks_before[2], count1_check.failures - failures_before[2]);
        report("rtl_count3", count3_check.checks - checks_before[3], count3_check.failures - failures_before[3]);
        case_count++;
    endtask

    task automatic report(input string dut, input int checks, input int failures);
        $display("logic: case %s dut %s checks %0d failures %0d", case_name, dut, checks, failures);
    endtask

    // wakes on an edge that took the edge, and that left it
    task automatic outcomes(input string dut, input int early, input int late);
        $display("logic: edge wakes dut %s counted %0d missed %0d", dut, early, late);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    // en and rst_n start unknown and fall at 1 ns, because a clear that
    // is already active at time 0 gives the flops no edge to clear on
    task automatic power_up();
        begin_case("power_up");
        #(1.0);
        rst_n = 1'b0;
        en    = 1'b0;
        edges(2);
        #(3.0);
        rst_n = 1'b1;
        edges(2);
        end_case();
    endtask

    // en 10 ns after an edge, held well past ready
    task automatic normal_wake();
        begin_case("normal_wake");
        at_edge(10.0);
        en = 1'b1;
        edges(8);
        #(12.0);
        en = 1'b0;
        end_case();
    endtask

    // each wake runs to ready, then en drops for one or two clocks, for
    // less than a clock, or for 5 ns
    task automatic back_to_back();
        realtime gaps[4] = '{PERIOD, 2 * PERIOD, 0.4 * PERIOD, 5.0};
        begin_case("back_to_back");
        at_edge(7.0);
        en = 1'b1;
        foreach (gaps[index]) begin
            edges(7);
            #(3.0);
            en = 1'b0;
            #(gaps[index]);
            en = 1'b1;
        end
        edges(7);
        end_case();
    endtask

    // en high for less than a clock, away from and across an edge
    task automatic short_pulse();
        realtime widths[5] = '{0.5, 5.0, 15.0, 25.0, 31.0};
        realtime phases[5] = '{2.0, 10.0, 20.0, 30.0, -NEAR};
        begin_case("short_pulse");
        foreach (widths[width]) begin
            foreach (phases[phase]) begin
                at_edge(phases[phase]);
                en = 1'b1;
                #(widths[width]);
                en = 1'b0;
                edges(2);
            end
        end
        end_case();
    endtask

    // en high for one to three clocks, and for 1.5 and 2.5
    task automatic clock_pulse();
        realtime widths[5] = '{PERIOD, 1.5 * PERIOD, 2 * PERIOD, 2.5 * PERIOD, 3 * PERIOD};
        realtime phases[3] = '{5.0, 20.0, -1.0};
        begin_case("clock_pulse");
        foreach (widths[width]) begin
            foreach (phases[phase]) begin
                at_edge(phases[phase]);
                en = 1'b1;
                #(widths[width]);
                en = 1'b0;
                edges(2);
            end
        end
        end_case();
    endtask

    // rst_n released with en high, then pulsed low after 1 to 5 edges
    // of a wake, and released on and beside an edge
    task automatic reset_mid_count();
        realtime offsets[5] = '{0.0, NEAR, -NEAR, 1.0, -1.0};
        begin_case("reset_mid_count");
        rst_n = 1'b0;
        at_edge(5.0);
        en = 1'b1;
        edges(3);
        #(4.0);
        rst_n = 1'b1;
        edges(7);
        en = 1'b0;
        edges(2);
        for (int count = 1; count <= 5; count++) begin
            at_edge(4.0);
            en = 1'b1;
            edges(count);
            #(6.0);
            rst_n = 1'b0;
            #(8.0);
            rst_n = 1'b1;
            edges(7);
            en = 1'b0;
            edges(2);
        end
        foreach (offsets[index]) begin
            rst_n = 1'b0;
            at_edge(8.0);
            en = 1'b1;
            at_edge(offsets[index]);
            rst_n = 1'b1;
            edges(7);
            en = 1'b0;
            edges(2);
        end
        rst_n = 1'b0;
        at_edge(8.0);
        en = 1'b1;
        on_edge();
        rst_n = 1'b1;
        edges(7);
        end_case();
    endtask

    // en rising and falling exactly on rising edges, and on a falling edge
    task automatic enable_on_edge();
        begin_case("enable_on_edge");
        at_edge(0.0);
        en = 1'b1;
        edges(7);
        en = 1'b0;
        edges(2);
        on_edge();
        en = 1'b1;
        edges(6);
        on_edge();
        en = 1'b0;
        edges(2);
        at_edge(HALF);
        en = 1'b1;
        edges(6);
        at_edge(HALF);
        en = 1'b0;
        edges(2);
        // en falls on the edges that release fc and raise ready
        for (int count = 3; count <= 5; count++) begin
            at_edge(0.0);
            en = 1'b1;
            edges(count);
            en = 1'b0;
            edges(2);
            on_edge();
            en = 1'b1;
            edges(count - 1);
            on_edge();
            en = 1'b0;
            edges(2);
        end
        end_case();
    endtask

    // en rising and falling 1 ns and 50 ps either side of an edge
    task automatic enable_beside_edge();
        realtime offsets[4] = '{-1.0, -NEAR, NEAR, 1.0};
        begin_case("enable_beside_edge");
        foreach (offsets[rise]) begin
            at_edge(offsets[rise]);
            en = 1'b1;
            edges(7);
            en = 1'b0;
            edges(2);
            for (int count = 3; count <= 5; count++) begin
                foreach (offsets[fall]) begin
                    at_edge(offsets[rise]);
                    en = 1'b1;
                    edges(offsets[fall] < 0 ? count - 1 : count);
                    if (offsets[fall] < 0)
                        #(PERIOD + offsets[fall]);
                    else
                        #(offsets[fall]);
                    en = 1'b0;
                    edges(2);
                end
            end
        end
        end_case();
    endtask

    // en low after 1 to 7 edges of a wake, for two clocks or for 10 ns,
    // then a full wake
    task automatic power_down_in_count();
        realtime lows[2] = '{2 * PERIOD, 10.0};
        begin_case("power_down_in_count");
        foreach (lows[low]) begin
            for (int count = 1; count <= 7; count++) begin
                at_edge(6.0);
                en = 1'b1;
                edges(count);
                #(8.0);
                en = 1'b0;
                #(lows[low]);
                en = 1'b1;
                edges(7);
                en = 1'b0;
                edges(2);
            end
        end
        end_case();
    endtask

    // en and rst_n toggled at random, some on an edge, from a fixed seed
    task automatic random_toggles();
        int pick;
        realtime wait_time;
        begin_case("random");
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            pick = $unsigned($random(seed)) % 8;
            case (pick)
                0: at_edge(0.0);
                1: on_edge();
                2: at_edge(($unsigned($random(seed)) % 2) ? NEAR : -NEAR);
                default: begin
                    wait_time = 0.1 + ($unsigned($random(seed)) % 200000) / 1000.0;
                    #(wait_time);
                end
            endcase
            if ($unsigned($random(seed)) % 6 == 0)
                rst_n = ~rst_n;
            else
                en = ~en;
        end
        end_case();
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        power_up();
        normal_wake();
        back_to_back();
        short_pulse();
        clock_pulse();
        reset_mid_count();
        enable_on_edge();
        enable_beside_edge();
        power_down_in_count();
        random_toggles();

        outcomes("macro", macro_check.took_early, macro_check.took_late);
        outcomes("rtl", rtl_check.took_early, rtl_check.took_late);
        outcomes("rtl_count1", count1_check.took_early, count1_check.took_late);
        outcomes("rtl_count3", count3_check.took_early, count3_check.took_late);
        $display("logic: result failures %0d checks %0d cases %0d duts 4",
                 macro_check.failures + rtl_check.failures + count1_check.failures + count3_check.failures,
                 macro_check.checks + rtl_check.checks + count1_check.checks + count3_check.checks,
                 case_count);
        $display("logic: end");
        $finish;
    end

endmodule
