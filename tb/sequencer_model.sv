// ======================================================================
// sequencer_model.sv: behavioural reference of the wake-up sequencer
// ======================================================================

`timescale 1ns / 1ps

// The model counts the clock's rising edges since the sequencer last left
// its cleared state (en and rst_n both high). Two edges bring en through
// the synchroniser, COUNT more end the fast charge, and one more raises
// ready. A wake that starts exactly on a rising edge may or may not see
// that edge, so EARLY chooses which outcome this copy predicts, and the
// checker keeps both.

module sequencer_model #(
    parameter int COUNT = 2,
    parameter bit EARLY = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic fc,
    output logic ready
);

    localparam int SYNC_EDGES = 2;

    realtime wake_time      = -1.0;
    realtime last_edge_time = -1.0;
    int      edges_after    = 0;
    bit      edge_at_wake   = 1'b0;
    bit      awake          = 1'b0;

    // wake start and clear
    always @(en or rst_n) begin
        if (en === 1'b1 && rst_n === 1'b1) begin
            if (!awake) begin
                awake        = 1'b1;
                wake_time    = $realtime;
                edges_after  = 0;
                edge_at_wake = (last_edge_time == $realtime);
            end
        end else begin
            awake = 1'b0;
        end
    end

    // edges seen while awake, in whichever order the same instant runs
    always @(posedge clk) begin
        last_edge_time = $realtime;
        if (awake) begin
            if ($realtime > wake_time)
                edges_after = edges_after + 1;
            else
                edge_at_wake = 1'b1;
        end
    end

    // outputs
    int edges;
    assign edges = awake ? edges_after + ((EARLY && edge_at_wake) ? 1 : 0) : 0;
    assign fc    = (en === 1'b1) && (edges < SYNC_EDGES + COUNT);
    assign ready = awake && (edges >= SYNC_EDGES + COUNT + 1);

endmodule
