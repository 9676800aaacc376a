// Analog path model

`timescale 1ns / 1ps

// Defaults are the tt characterisation of the model testbench. Noise is off by
// default, as in the transistor transients (30.4 nV/rtHz white at tt).
module scaler_model #(
    parameter real GAIN_ERROR_PCT = 0.03,
    parameter real OFFSET_MV = 0.06,
    parameter real START_NS = 287.3,
    parameter real SLEW_RISE_V_PER_US = 6.83,
    parameter real SLEW_FALL_V_PER_US = 7.40,
    parameter real TAU_NS = 29.4,
    parameter real NOISE_NV_PER_RTHZ = 0.0,
    parameter real STEP_NS = 1.0,
    parameter int SEED = 1
) (
    input  real  pin_v,
    input  logic enable,
    output real  out_v
);

    real gain_error_pct;
    real offset_mv;
    real start_ns;
    real slew_rise_v_per_us;
    real slew_fall_v_per_us;
    real tau_ns;
    real noise_nv_per_rthz;
    real step_ns;
    integer seed;

    real target_v;
    real settled_v;
    real noise_v;
    real awake_at_ns;
    real error_v;
    real slew_v_per_ns;
    real decay;
    real noise_rms_v;

    // Take parameters, then any plusarg that overrides one
    initial begin
        gain_error_pct     = GAIN_ERROR_PCT;
        offset_mv          = OFFSET_MV;
        start_ns           = START_NS;
        slew_rise_v_per_us = SLEW_RISE_V_PER_US;
        slew_fall_v_per_us = SLEW_FALL_V_PER_US;
        tau_ns             = TAU_NS;
        noise_nv_per_rthz  = NOISE_NV_PER_RTHZ;
        step_ns            = STEP_NS;
        seed               = SEED;
        void'($value$plusargs("gain_error_pct=%f", gain_error_pct));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("start_ns=%f", start_ns));
        void'($value$plusargs("slew_rise_v_per_us=%f", slew_rise_v_per_us));
        void'($value$plusargs("slew_fall_v_per_us=%f", slew_fall_v_per_us));
        void'($value$plusargs("tau_ns=%f", tau_ns));
        void'($value$plusargs("noise_nv_per_rthz=%f", noise_nv_per_rthz));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("seed=%d", seed));

        settled_v   = 0.0;
        noise_v     = 0.0;
        awake_at_ns = 0.0;
        out_v       = 0.0;
    end

    // Start the dead time at each release
    always @(posedge enable) awake_at_ns = $realtime + start_ns;

    // Advance one fixed step
    always begin
        #(step_ns);
        target_v = pin_v * (1.0 + gain_error_pct / 100.0) / 3.0 + offset_mv / 1000.0;

        if (enable !== 1'b1 || $realtime < awake_at_ns) begin
            settled_v = 0.0;
            noise_v   = 0.0;
        end else begin
            // Slew while the error is larger than slew times tau, then decay
            error_v = target_v - settled_v;
            slew_v_per_ns = (error_v > 0.0 ? slew_rise_v_per_us : slew_fall_v_per_us) / 1000.0;
            if ((error_v > 0.0 ? error_v : -error_v) > slew_v_per_ns * tau_ns)
                settled_v = settled_v + (error_v > 0.0 ? 1.0 : -1.0) * slew_v_per_ns * step_ns;
            else
                settled_v = target_v - error_v * $exp(-step_ns / tau_ns);

            // Pass white noise through the output pole, so its rms is density over 2 sqrt(tau)
            decay = $exp(-step_ns / tau_ns);
            noise_rms_v = noise_nv_per_rthz * 1e-9 / (2.0 * $sqrt(tau_ns * 1e-9));
            noise_v = decay * noise_v
                    + $sqrt(1.0 - decay * decay) * noise_rms_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end

        out_v = settled_v + noise_v;
    end

endmodule
