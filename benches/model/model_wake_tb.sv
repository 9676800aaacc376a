// Wake-up of the analog path model, with the wake deck's stimulus

`timescale 1ns / 1ps

module model_wake_tb;

    real  pin_v;
    logic enable;
    real  out_v;
    real  release_ns;
    real  stop_ns;
    integer record;

    scaler_model dut (
        .pin_v(pin_v),
        .enable(enable),
        .out_v(out_v)
    );

    // Pin at 4.2 V, enable rising when the transistor run's ENABLE crosses half of VDD
    initial begin
        pin_v  = 4.2;
        enable = 1'b0;
        if (!$value$plusargs("release_ns=%f", release_ns))
            $fatal(1, "model_wake_tb: no +release_ns");
        stop_ns = 10000.0;
        void'($value$plusargs("stop_ns=%f", stop_ns));
        record = $fopen("model_wake.txt", "w");
        if (record == 0)
            $fatal(1, "model_wake_tb: can't write model_wake.txt");
        $fdisplay(record, "time_ns out_v enable");
        $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);
        #(release_ns) enable = 1'b1;
    end

    // Record every change; the output holds its value between changes
    always @(out_v or enable)
        if (record != 0) $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);

    initial begin
        #(stop_ns);
        $fdisplay(record, "%.6f %.12e %0d", $realtime, out_v, enable);
        $fclose(record);
        $display("model_wake_tb: done at %.1f ns", $realtime);
        $finish;
    end

endmodule
