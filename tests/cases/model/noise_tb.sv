// Model noise against the time step

`timescale 1ns / 1ps

module noise_tb;

    real pin_v = 4.2;
    logic enable = 1'b0;
    real out_v;
    real sum_v;
    real sum_squares_v2;
    real mean_v;
    integer samples;

    scaler_model #(.NOISE_NV_PER_RTHZ(40.0), .TAU_RISE_NS(40.0), .TAU_FALL_NS(40.0)) model (
        .pin_v(pin_v), .enable(enable), .out_v(out_v));

    // Wake the model, let it settle, then take the rms every 5 ns for 0.2 ms
    initial begin
        #100 enable = 1'b1;
        #3000;
        sum_v = 0.0;
        sum_squares_v2 = 0.0;
        samples = 0;
        repeat (40000) begin
            #5;
            sum_v += out_v;
            sum_squares_v2 += out_v * out_v;
            samples += 1;
        end
        mean_v = sum_v / samples;
        $display("noise_rms_uv = %0.3f", $sqrt(sum_squares_v2 / samples - mean_v * mean_v) * 1e6);
        $finish;
    end

endmodule
