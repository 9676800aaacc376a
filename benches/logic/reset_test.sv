// Reset test of the wake-up sequencer

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD_NS = 100.0;
    localparam int EDGES = 1000;

    // Drive reset_n low from time 0, because Icarus takes the else branch of an
    // unknown condition and would give an unreset register a known value
    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic power_down = 1'bx;
    logic enable;
    logic ready;

    integer seed = 5113;
    int wake_cycles;
    int edges = 0;
    int reset_edges = 0;
    int unknown_outputs = 0;
    int reset_outputs = 0;
    int resets = 1;

    // The sequencer's own default count
    scaler_sequencer sequencer (
        .clk(clk),
        .reset_n(reset_n),
        .power_down(power_down),
        .enable(enable),
        .ready(ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Check the outputs a tenth of a period after every clock edge
    always @(posedge clk) begin
        #(PERIOD_NS / 10);
        if (reset_n === 1'b0) begin
            reset_edges++;
            if (enable !== 1'b0 || ready !== 1'b0)
                reset_outputs++;
        end else begin
            edges++;
            if ((^{enable, ready}) === 1'bx)
                unknown_outputs++;
        end
    end

    // Hold power_down unknown through the first part of each reset
    task automatic reset_for(input int clocks);
        #(pick(5, 40) + 50 * pick(0, 1));
        reset_n = 1'b0;
        power_down = 1'bx;
        resets++;
        repeat (clocks) @(negedge clk);
        power_down = pick(0, 1);
        @(negedge clk);
        reset_n = 1'b1;
    endtask

    initial begin
        wake_cycles = sequencer.WAKE_CYCLES;

        // Leave the first reset with a known power_down
        repeat (3) @(negedge clk);
        power_down = pick(0, 1);
        @(negedge clk);
        reset_n = 1'b1;

        // Seeded power_down runs with a reset now and then
        while (edges < EDGES) begin
            case (pick(0, 5))
                0: reset_for(pick(1, 3));
                1, 2, 3: begin
                    power_down = 1'b1;
                    repeat (pick(1, 6)) @(negedge clk);
                end
                default: begin
                    power_down = 1'b0;
                    repeat (pick(1, wake_cycles + 20)) @(negedge clk);
                end
            endcase
        end

        $display("reset_test unknown_outputs %0d over %0d edges after %0d resets, unknown or high in reset %0d over %0d edges",
            unknown_outputs + reset_outputs, edges, resets, reset_outputs, reset_edges);
        $display("reset_test end");
        $finish;
    end

endmodule
