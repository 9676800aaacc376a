// Stand-in sequencer with ready one clock late

`timescale 1ns / 1ps

module scaler_sequencer #(
    parameter int WAKE_CYCLES = 45
) (
    input  logic clk,
    input  logic reset_n,
    input  logic power_down,
    output logic enable,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);

    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            ready  <= 1'b0;
            count  <= '0;
        end else if (power_down) begin
            ready  <= 1'b0;
            enable <= ready ? enable : 1'b0;
            count  <= '0;
        end else begin
            enable <= 1'b1;
            if (count == COUNT_WIDTH'(WAKE_CYCLES + 1)) begin
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
