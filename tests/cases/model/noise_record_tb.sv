// Model noise record for its density

`timescale 1ns / 1ps

module noise_record_tb;

    real pin_v = 2.325;
    logic enable = 1'b0;
    real out_v;
    real window_ns;
    real sum_v;
    integer windows;
    integer points;
    integer record;
    string record_name;

    // The model takes its noise and step from plusargs
    scaler_model model (.pin_v(pin_v), .enable(enable), .out_v(out_v));

    // Write the mean of OUT over each window, which keeps the white noise above the
    // window rate from folding into the record
    initial begin
        if (!$value$plusargs("record=%s", record_name))
            $fatal(1, "noise_record_tb: no +record");
        if (!$value$plusargs("window_ns=%f", window_ns))
            $fatal(1, "noise_record_tb: no +window_ns");
        if (!$value$plusargs("points=%d", points))
            $fatal(1, "noise_record_tb: no +points");
        record = $fopen(record_name, "w");
        if (record == 0)
            $fatal(1, "noise_record_tb: can't write %s", record_name);

        #100 enable = 1'b1;
        #5000;
        repeat (points) begin
            sum_v = 0.0;
            windows = 0;
            repeat (int'(window_ns / model.step_ns)) begin
                #(model.step_ns);
                sum_v += out_v;
                windows++;
            end
            $fdisplay(record, "%.9e", sum_v / windows);
        end
        $fclose(record);
        $display("noise_record_tb: %0d points of %.1f ns", points, window_ns);
        $finish;
    end

endmodule
