// ======================================================================
// sequencer.sv: wake-up sequencer with fast-charge interval
// ======================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int COUNT = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic fc,
    output logic ready
);

    localparam int WIDTH = $clog2(COUNT + 1);

    // en low clears every flop at once, so a short power-down never
    // leaves ready set over a collapsed bias
    logic clear_n;
    assign clear_n = rst_n & en;

    logic [1:0]       sync;
    logic [WIDTH-1:0] count;
    logic             done;

    // synchroniser, count, ready
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync  <= '0;
            count <= '0;
            done  <= 1'b0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], en};
            if (sync[1] && !done) begin
                count <= count + 1'b1;
                if (count == WIDTH'(COUNT - 1))
                    done <= 1'b1;
            end
            ready <= done;
        end
    end

    assign fc = en & ~done;

endmodule
