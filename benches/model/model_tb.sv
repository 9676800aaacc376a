// Analog path model under a recorded stimulus

`timescale 1ns / 1ps

module model_tb;

    real    pin_v;
    logic   enable;
    real    out_v;
    real    stop_ns;
    real    at_ns;
    real    next_pin_v;
    integer next_enable;
    string  stimulus_name;
    string  record_name;
    integer stimulus;
    integer record;
    integer fields;

    scaler_model dut (
        .pin_v(pin_v),
        .enable(enable),
        .out_v(out_v)
    );

    // Open the stimulus and the record
    initial begin
        pin_v  = 0.0;
        enable = 1'b0;
        if (!$value$plusargs("stimulus=%s", stimulus_name))
            $fatal(1, "model_tb: no +stimulus");
        if (!$value$plusargs("record=%s", record_name))
            $fatal(1, "model_tb: no +record");
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "model_tb: no +stop_ns");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0)
            $fatal(1, "model_tb: can't read %s", stimulus_name);
        record = $fopen(record_name, "w");
        if (record == 0)
            $fatal(1, "model_tb: can't write %s", record_name);
        $fdisplay(record, "time_ns out_v enable");
        $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);

        // Apply each line of time in ns, pin voltage and enable at its time
        forever begin
            fields = $fscanf(stimulus, "%f %f %d\n", at_ns, next_pin_v, next_enable);
            if (fields != 3) break;
            if (at_ns < $realtime)
                $fatal(1, "model_tb: stimulus at %.3f ns runs backwards", at_ns);
            #(at_ns - $realtime);
            pin_v  = next_pin_v;
            enable = next_enable != 0;
        end
        if (!$feof(stimulus))
            $fatal(1, "model_tb: unreadable stimulus line before %.3f ns", $realtime);
        $fclose(stimulus);
    end

    // Record every change; the output holds its value between changes
    always @(out_v or enable)
        if (record != 0) $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);

    initial begin
        #(stop_ns);
        $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);
        $fclose(record);
        record = 0;
        $display("model_tb: done at %.1f ns", $realtime);
        $finish;
    end

endmodule
