// Logic bench of the wake-up sequencer

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 100.0;
    localparam real BAND_V = 2.0e-3;
    localparam int EPISODES = 48;
    localparam int KINDS = 8;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic power_down = 1'b1;
    logic enable;
    logic ready;
    real pin_v = 4.2;
    real out_v;

    integer seed = 7321;
    int wake_cycles;
    int level_index = 0;

    // The sequencer's own default count
    scaler_sequencer sequencer (
        .clk(clk),
        .reset_n(reset_n),
        .power_down(power_down),
        .enable(enable),
        .ready(ready)
    );

    // Keep the model silent, since the transistor transient has no noise and
    // white noise would push OUT out of the 2 mV band after ready
    scaler_model #(.NOISE_NV_PER_RTHZ(0.0)) model (
        .pin_v(pin_v),
        .enable(enable),
        .out_v(out_v)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Failure counts
    int settle_failures = 0;
    int drop_failures = 0;
    int order_failures = 0;
    int enable_failures = 0;
    int early_failures = 0;
    int restart_failures = 0;
    int late_failures = 0;
    int never_failures = 0;
    int hold_failures = 0;
    int edges_checked = 0;
    int rises = 0;
    int shown = 0;

    // Stimulus counts
    int releases = 0;
    int count_pulses = 0;
    int ready_pulses = 0;
    int resets = 0;
    int levels = 1;

    // Release being followed
    bit released = 1'b0;
    bit rose = 1'b0;
    bit after_release = 1'b0;
    bit after_pulse = 1'b0;
    bit enable_flagged = 1'b0;
    bit reset_seen = 1'b1;
    bit settle_flagged = 1'b0;
    int since_release = 0;
    int down_edges = 0;
    logic last_ready = 1'b0;
    logic last_enable = 1'b0;

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Take gain and offset from the model itself, so that its plusargs count too
    function automatic real final_v();
        return pin_v * (1.0 + model.gain_error_pct / 100.0) / 3.0 + model.offset_mv / 1000.0;
    endfunction

    // Count a failure and show the first few
    task automatic fail(input string what, inout int count);
        count++;
        shown++;
        if (shown <= SHOWN)
            $display("logic_bench %s failure at %0.2f us", what, $realtime / 1000.0);
    endtask

    // Close the release being followed
    task automatic finish_release();
        if (released) begin
            if (!rose && since_release >= wake_cycles)
                fail("never", never_failures);
            after_release = 1'b1;
            released = 1'b0;
        end
    endtask

    // Check OUT whenever ready is high
    always @(ready or out_v or pin_v) begin
        if (ready === 1'b1) begin
            if (!settle_flagged && (out_v - final_v() > BAND_V || final_v() - out_v > BAND_V)) begin
                fail("settle", settle_failures);
                settle_flagged = 1'b1;
            end
        end else begin
            settle_flagged = 1'b0;
        end
    end

    always @(negedge reset_n) reset_seen = 1'b1;

    // Check the outputs after every clock edge
    always @(posedge clk) begin : check
        logic sampled_power_down;
        logic sampled_reset_n;

        sampled_power_down = power_down;
        sampled_reset_n = reset_n;
        #(PERIOD_NS / 10);

        // Start afresh after a reset, also one that came in after the edge
        if (reset_seen || sampled_reset_n !== 1'b1 || reset_n !== 1'b1) begin
            finish_release();
            after_release = 1'b0;
            down_edges = 0;
            reset_seen = 1'b0;
            last_ready = 1'b0;
            last_enable = 1'b0;
        end

        if (sampled_reset_n === 1'b1 && reset_n === 1'b1) begin
            edges_checked++;

            if (sampled_power_down === 1'b1) begin
                finish_release();
                down_edges++;
                if (ready !== 1'b0)
                    fail("drop", drop_failures);
                if (down_edges >= 2 && enable !== 1'b0)
                    fail("enable", enable_failures);
            end else begin
                if (!released) begin
                    after_pulse = after_release && down_edges <= 2;
                    after_release = 1'b0;
                    released = 1'b1;
                    rose = 1'b0;
                    enable_flagged = 1'b0;
                    since_release = 0;
                end else begin
                    since_release++;
                end
                down_edges = 0;

                if (enable !== 1'b1 && !enable_flagged) begin
                    fail("enable", enable_failures);
                    enable_flagged = 1'b1;
                end

                // Ready must rise exactly wake_cycles edges after the release edge and then stay
                if (ready === 1'b1 && last_ready !== 1'b1) begin
                    rose = 1'b1;
                    rises++;
                    // An early ready after a power-down of one or two clocks means a count that did not restart
                    if (since_release < wake_cycles) begin
                        if (after_pulse)
                            fail("restart", restart_failures);
                        else
                            fail("early", early_failures);
                    end else if (since_release > wake_cycles) begin
                        fail("late", late_failures);
                    end
                end else if (ready !== 1'b1 && last_ready === 1'b1) begin
                    fail("hold", hold_failures);
                end
            end

            // Enable must never fall with ready or before it
            if ((ready === 1'b1 && enable !== 1'b1)
                    || (last_ready === 1'b1 && last_enable === 1'b1 && enable !== 1'b1))
                fail("order", order_failures);
        end

        last_ready = ready;
        last_enable = enable;
    end

    // Stimulus steps, each starting and ending on a falling clock edge
    task automatic wait_clocks(input int clocks);
        repeat (clocks) @(negedge clk);
    endtask

    // Visit both ends and the middle of the pin range first, then seeded levels
    task automatic next_level();
        level_index++;
        case (level_index)
            1: pin_v = 0.45;
            2: pin_v = 2.5;
            3: pin_v = 1.2;
            4: pin_v = 3.9;
            5: pin_v = 0.8;
            6: pin_v = 3.3;
            7: pin_v = 1.8;
            default: pin_v = 0.45 + 0.01 * pick(0, 375);
        endcase
        levels++;
    endtask

    task automatic release_for(input int clocks);
        power_down = 1'b0;
        releases++;
        wait_clocks(clocks);
    endtask

    // Change the pin only once enable is low, so that OUT never moves under ready
    task automatic power_down_for(input int clocks);
        power_down = 1'b1;
        if (clocks >= 3) begin
            wait_clocks(2);
            next_level();
            wait_clocks(clocks - 2);
        end else begin
            wait_clocks(clocks);
        end
    endtask

    // Assert reset away from the rising edge and release it on a falling edge
    task automatic reset_for(input int clocks);
        #(pick(5, 40) + 50 * pick(0, 1));
        reset_n = 1'b0;
        resets++;
        wait_clocks(clocks);
        reset_n = 1'b1;
    endtask

    function automatic int full_release();
        return wake_cycles + pick(1, 16);
    endfunction

    function automatic int rest();
        return pick(3, 8);
    endfunction

    task automatic run_episode(input int kind);
        case (kind)
            // Plain wake-up
            0: begin
                release_for(full_release());
                power_down_for(rest());
            end
            // One-clock pulses during the count
            1: begin
                repeat (pick(1, 3)) begin
                    release_for(pick(1, wake_cycles));
                    power_down_for(1);
                    count_pulses++;
                end
                release_for(full_release());
                power_down_for(rest());
            end
            // Two-clock power-down during the count
            2: begin
                release_for(pick(1, wake_cycles));
                power_down_for(2);
                count_pulses++;
                release_for(full_release());
                power_down_for(rest());
            end
            // Pulses of one and two clocks while ready is high
            3: begin
                release_for(full_release());
                power_down_for(1);
                ready_pulses++;
                release_for(full_release());
                power_down_for(2);
                ready_pulses++;
                release_for(full_release());
                power_down_for(rest());
            end
            // Reset during the count
            4: begin
                release_for(pick(1, wake_cycles));
                reset_for(pick(1, 3));
                release_for(full_release());
                power_down_for(rest());
            end
            // Reset while ready is high
            5: begin
                release_for(full_release());
                reset_for(pick(1, 3));
                release_for(full_release());
                power_down_for(rest());
            end
            // Release too short for ready
            6: begin
                release_for(pick(1, wake_cycles));
                power_down_for(rest());
            end
            // Reset during power-down
            7: begin
                reset_for(pick(1, 3));
                power_down_for(rest());
            end
        endcase
    endtask

    initial begin
        wake_cycles = sequencer.WAKE_CYCLES;

        // Reset, then every kind of episode once and a seeded mix after them
        wait_clocks(3);
        reset_n = 1'b1;
        wait_clocks(2);

        for (int episode = 0; episode < EPISODES; episode++)
            run_episode(episode < KINDS ? episode : pick(0, KINDS - 1));

        // End on a full wake-up so that the last release is judged too
        release_for(full_release());
        power_down_for(rest());
        @(posedge clk);
        #(PERIOD_NS / 5);

        $display("logic_bench failures %0d over %0d edges and %0d ready rises: settle %0d, drop %0d, order %0d, enable %0d, early %0d, restart %0d, late %0d, never %0d, hold %0d",
            settle_failures + drop_failures + order_failures + enable_failures + early_failures
                + restart_failures + late_failures + never_failures + hold_failures,
            edges_checked, rises, settle_failures, drop_failures, order_failures, enable_failures,
            early_failures, restart_failures, late_failures, never_failures, hold_failures);
        $display("logic_bench stimulus: %0d releases, %0d pulses during the count, %0d pulses while ready, %0d resets, %0d pin levels",
            releases, count_pulses, ready_pulses, resets, levels);
        $display("logic_bench end");
        $finish;
    end

endmodule
