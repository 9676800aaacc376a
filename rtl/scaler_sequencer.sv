// Wake-up sequencer

`timescale 1ns / 1ps

module scaler_sequencer #(
    parameter int WAKE_CYCLES = 15
) (
    input  logic clk,
    input  logic reset_n,
    input  logic power_down,
    output logic enable,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);

    logic [COUNT_WIDTH-1:0] count;

    // Release enable, count, then raise ready
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            ready  <= 1'b0;
            count  <= '0;
        end else if (power_down) begin
            // Drop ready at once and enable one clock later, so the ADC stops
            // sampling before the output is pulled down.
            ready  <= 1'b0;
            enable <= ready ? enable : 1'b0;
            count  <= '0;
        end else begin
            enable <= 1'b1;
            if (count == COUNT_WIDTH'(WAKE_CYCLES)) begin
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
