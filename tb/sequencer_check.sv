// ======================================================================
// sequencer_check.sv: sequencer outputs against the reference model
// ======================================================================

`timescale 1ns / 1ps

// A check runs 10 ps after every clock edge and every change of en or
// rst_n, once the zero-delay logic has settled. Where a wake starts on a
// clock edge, either outcome passes, and the first check that tells them
// apart keeps the one that the sequencer took.

module sequencer_check #(
    parameter int    COUNT = 2,
    parameter string NAME  = "rtl"
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic fc,
    input logic ready
);

    localparam realtime SETTLE     = 0.01;
    localparam int      MAX_REPORT = 20;

    // reference outcomes
    logic fc_early, ready_early, fc_late, ready_late;

    sequencer_model #(.COUNT(COUNT), .EARLY(1'b1)) early (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_early), .ready(ready_early)
    );
    sequencer_model #(.COUNT(COUNT), .EARLY(1'b0)) late (
        .clk(clk), .rst_n(rst_n), .en(en), .fc(fc_late), .ready(ready_late)
    );

    int checks     = 0;
    int failures   = 0;
    int took_early = 0;
    int took_late  = 0;
    bit early_open = 1'b1;
    bit late_open  = 1'b1;

    // each wake opens both outcomes again
    always @(posedge late.awake) begin
        early_open = 1'b1;
        late_open  = 1'b1;
    end

    // compare
    always @(clk or en or rst_n) begin
        #(SETTLE);
        compare();
    end

    task automatic compare();
        bit early_match;
        bit late_match;
        early_match = early_open && fc === fc_early && ready === ready_early;
        late_match  = late_open && fc === fc_late && ready === ready_late;
        checks++;
        if (early_match || late_match) begin
            if (early_open && late_open && early_match != late_match) begin
                if (early_match)
                    took_early++;
                else
                    took_late++;
            end
            early_open = early_match;
            late_open  = late_match;
        end else begin
            failures++;
            if (failures <= MAX_REPORT)
                $display("logic: mismatch dut %s case %s time %0.3f ns en %b rst_n %b fc %b expected %b ready %b expected %b",
                         NAME, sequencer_tb.case_name, $realtime, en, rst_n, fc,
                         late_open ? fc_late : fc_early, ready, late_open ? ready_late : ready_early);
            early_open = 1'b1;
            late_open  = 1'b1;
        end
    endtask

endmodule
