// Reset test of the wake-up sequencer

`timescale 1ns / 1ps

module reset_test;

    localparam int WAKE_CYCLES = 45;
    localparam real PERIOD_NS = 100.0;
    localparam int EDGES = 1000;

    logic clk = 1'b0;
    logic reset_n;
    logic power_down;
    logic enable;
    logic ready;

    integer seed = 5113;
    bit counting = 1'b0;
    int edges = 0;
    int unknown_outputs = 0;
    int resets = 0;

    scaler_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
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

    // Count edges from the first assertion of reset
    always @(negedge reset_n) counting = 1'b1;

    always @(posedge clk) begin
        if (counting) begin
            #(PERIOD_NS / 10);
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
        // Start with every input unknown
        reset_n = 1'bx;
        power_down = 1'bx;
        repeat (3) @(negedge clk);
        reset_for(2);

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
                    repeat (pick(1, WAKE_CYCLES + 20)) @(negedge clk);
                end
            endcase
        end

        $display("reset_test unknown_outputs %0d over %0d edges after %0d resets", unknown_outputs, edges, resets);
        $display("reset_test end");
        $finish;
    end

endmodule
