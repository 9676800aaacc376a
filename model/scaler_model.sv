// Analog path model

`timescale 1ns / 1ps

// Defaults are the tt characterisation of the model testbench. Noise is off by
// default, as in the transistor transients.
module scaler_model #(
    parameter real GAIN_ERROR_PCT = 0.02998,
    parameter real OFFSET_MV = -0.133,
    parameter real START_NS = 505.2,
    parameter real WAKE_SLEW_V_PER_US = 13.97,
    parameter real WAKE_PEAK_V = 0.8665,
    parameter real WAKE_LOW_PEAK_V = 0.3580,
    parameter real WAKE_PEAK_V_PER_V = 0.6562,
    parameter real WAKE_TAU_NS = 20.18,
    parameter real WAKE_KICK_MV = 61.41,
    parameter real PGATE_RELEASE_NS = 659.5,
    parameter real WAKE_OVERSHOOT_MV = 91.65,
    parameter real TAP_TAU_NS = 43.67,
    parameter real SLEW_RISE_V_PER_US = 9.889,
    parameter real SLEW_FALL_V_PER_US = 9.550,
    parameter real TAU_RISE_NS = 28.48,
    parameter real TAU_FALL_NS = 34.45,
    parameter real NOISE_NV_PER_RTHZ = 0.0,
    parameter real FLICKER_NV_PER_RTHZ_1KHZ = 0.0,
    parameter real STEP_NS = 1.0,
    parameter int SEED = 1
) (
    input  real  pin_v,
    input  logic enable,
    output real  out_v
);

    // Flicker noise as a sum of first-order processes, two poles a decade from 100 Hz to 1 MHz
    localparam int FLICKER_POLES = 9;
    localparam real FLICKER_LOWEST_HZ = 100.0;
    localparam real FLICKER_POLE_RATIO = 3.1622776601683795;
    localparam real PI = 3.141592653589793;

    real gain_error_pct;
    real offset_mv;
    real start_ns;
    real wake_slew_v_per_us;
    real wake_peak_v;
    real wake_low_peak_v;
    real wake_peak_v_per_v;
    real wake_tau_ns;
    real wake_kick_mv;
    real pgate_release_ns;
    real wake_overshoot_mv;
    real tap_tau_ns;
    real slew_rise_v_per_us;
    real slew_fall_v_per_us;
    real tau_rise_ns;
    real tau_fall_ns;
    real noise_nv_per_rthz;
    real flicker_nv_per_rthz_1khz;
    real step_ns;
    integer seed;

    real target_v;
    real settled_v;
    real kick_v;
    real awake_at_ns;
    real release_at_ns;
    real peak_v;
    real woken_target_v;
    bit  head_start;
    bit  waking;
    bit  kicked;
    bit  sinking;
    bit  released;
    real error_v;
    real slew_v_per_ns;
    real tau_ns;
    real noise_v;
    real noise_decay;
    real noise_rms_v;
    real flicker_v [FLICKER_POLES];
    real flicker_decay [FLICKER_POLES];
    real flicker_rms_v;

    // Take parameters, then any plusarg that overrides one
    initial begin
        gain_error_pct           = GAIN_ERROR_PCT;
        offset_mv                = OFFSET_MV;
        start_ns                 = START_NS;
        wake_slew_v_per_us       = WAKE_SLEW_V_PER_US;
        wake_peak_v              = WAKE_PEAK_V;
        wake_low_peak_v          = WAKE_LOW_PEAK_V;
        wake_peak_v_per_v        = WAKE_PEAK_V_PER_V;
        wake_tau_ns              = WAKE_TAU_NS;
        wake_kick_mv             = WAKE_KICK_MV;
        pgate_release_ns         = PGATE_RELEASE_NS;
        wake_overshoot_mv        = WAKE_OVERSHOOT_MV;
        tap_tau_ns               = TAP_TAU_NS;
        slew_rise_v_per_us       = SLEW_RISE_V_PER_US;
        slew_fall_v_per_us       = SLEW_FALL_V_PER_US;
        tau_rise_ns              = TAU_RISE_NS;
        tau_fall_ns              = TAU_FALL_NS;
        noise_nv_per_rthz        = NOISE_NV_PER_RTHZ;
        flicker_nv_per_rthz_1khz = FLICKER_NV_PER_RTHZ_1KHZ;
        step_ns                  = STEP_NS;
        seed                     = SEED;
        void'($value$plusargs("gain_error_pct=%f", gain_error_pct));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("start_ns=%f", start_ns));
        void'($value$plusargs("wake_slew_v_per_us=%f", wake_slew_v_per_us));
        void'($value$plusargs("wake_peak_v=%f", wake_peak_v));
        void'($value$plusargs("wake_low_peak_v=%f", wake_low_peak_v));
        void'($value$plusargs("wake_peak_v_per_v=%f", wake_peak_v_per_v));
        void'($value$plusargs("wake_tau_ns=%f", wake_tau_ns));
        void'($value$plusargs("wake_kick_mv=%f", wake_kick_mv));
        void'($value$plusargs("pgate_release_ns=%f", pgate_release_ns));
        void'($value$plusargs("wake_overshoot_mv=%f", wake_overshoot_mv));
        void'($value$plusargs("tap_tau_ns=%f", tap_tau_ns));
        void'($value$plusargs("slew_rise_v_per_us=%f", slew_rise_v_per_us));
        void'($value$plusargs("slew_fall_v_per_us=%f", slew_fall_v_per_us));
        void'($value$plusargs("tau_rise_ns=%f", tau_rise_ns));
        void'($value$plusargs("tau_fall_ns=%f", tau_fall_ns));
        void'($value$plusargs("noise_nv_per_rthz=%f", noise_nv_per_rthz));
        void'($value$plusargs("flicker_nv_per_rthz_1khz=%f", flicker_nv_per_rthz_1khz));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("seed=%d", seed));

        settled_v     = 0.0;
        kick_v        = 0.0;
        noise_v       = 0.0;
        awake_at_ns   = 0.0;
        release_at_ns = 0.0;
        head_start    = 1'b0;
        waking        = 1'b0;
        kicked        = 1'b0;
        sinking       = 1'b0;
        released      = 1'b0;
        out_v         = 0.0;

        // White noise passes the output pole, the mean of the two tails, so its rms is
        // density over 2 sqrt(tau) whatever the step
        noise_decay = $exp(-2.0 * step_ns / (tau_rise_ns + tau_fall_ns));
        noise_rms_v = noise_nv_per_rthz * 1e-9 / (2.0 * $sqrt((tau_rise_ns + tau_fall_ns) / 2.0 * 1e-9));

        // Each flicker pole carries k ln(ratio) of variance, so that the sum has a density of k / f
        flicker_rms_v = flicker_nv_per_rthz_1khz * 1e-9 * $sqrt(1000.0 * $ln(FLICKER_POLE_RATIO));
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            flicker_decay[pole] = $exp(-step_ns * 2.0 * PI * FLICKER_LOWEST_HZ * FLICKER_POLE_RATIO ** pole / 1e9);
            flicker_v[pole] = 0.0;
        end
    end

    // Start the dead time, the head start and the wait for pgate at each release
    always @(posedge enable) begin
        awake_at_ns   = $realtime + start_ns;
        release_at_ns = $realtime + pgate_release_ns;
        head_start    = 1'b1;
        waking        = 1'b1;
        kicked        = 1'b0;
        sinking       = 1'b0;
        released      = 1'b0;
        kick_v        = 0.0;
    end

    // Advance one fixed step
    always begin
        #(step_ns);
        target_v = pin_v * (1.0 + gain_error_pct / 100.0) / 3.0 + offset_mv / 1000.0;

        if (enable !== 1'b1 || $realtime < awake_at_ns) begin
            settled_v      = 0.0;
            kick_v         = 0.0;
            woken_target_v = target_v;
        end else begin
            // Use the buffer's own tail until the pin moves, since at release the tap has settled
            // before OUT starts, while a pin step drags the tap through the divider's pole as well
            if (waking && (target_v - woken_target_v > 0.01 || woken_target_v - target_v > 0.01))
                waking = 1'b0;

            // Rise at the output stage's own rate until the sink takes over at the peak, or with
            // no peak until the rise hands over to its tail. At a low pin the input pair turns the
            // first stage round soon after OUT passes the tap, so the peak falls with the target.
            // A rise that starts once pgate is released overshoots as the fit pin's wake-up does.
            peak_v = wake_low_peak_v + wake_peak_v_per_v * target_v;
            if (wake_peak_v_per_v <= 0.0 || peak_v > wake_peak_v)
                peak_v = wake_peak_v;
            if (released)
                peak_v = target_v + wake_overshoot_mv / 1000.0;

            // Kick the tap where OUT's first large-signal move hands over to its tail, since the
            // input pair's tail current then shares out again, and let the tap recover. The pair's
            // tail follows OUT up through the head start, so its kick scales with the peak.
            error_v = target_v - settled_v;
            slew_v_per_ns = (error_v > 0.0 ? slew_rise_v_per_us : slew_fall_v_per_us) / 1000.0;
            tau_ns = waking ? wake_tau_ns : error_v > 0.0 ? tau_rise_ns : tau_fall_ns;
            if (!kicked && !sinking && (error_v > 0.0 ? error_v : -error_v) <= slew_v_per_ns * tau_ns) begin
                kicked = 1'b1;
                kick_v = wake_kick_mv / 1000.0;
                if (head_start && wake_peak_v > 0.0)
                    kick_v = kick_v * peak_v / wake_peak_v;
            end
            kick_v = tap_tau_ns > 0.0 ? kick_v * $exp(-step_ns / tap_tau_ns) : 0.0;

            if (head_start) begin
                settled_v = settled_v + wake_slew_v_per_us / 1000.0 * step_ns;
                if (wake_peak_v > 0.0 && settled_v >= peak_v) begin
                    settled_v  = peak_v;
                    head_start = 1'b0;

                    // Sink OUT to ground while pgate is held up, where the head start has carried
                    // OUT to twice its target or more. XMCONTROL_N has then not yet brought pgate
                    // down, and the first stage, turned high, starves it, so the output PMOS waits
                    // for the PMOS diode pair and for XMCONTROL_P to pull pgate down from AVDD
                    // through the coupling capacitor. Every start-up at or above the low fit pin
                    // peaks below twice its target.
                    sinking = peak_v >= 2.0 * target_v && $realtime < release_at_ns;
                end else if (wake_peak_v <= 0.0 && settled_v >= target_v - slew_rise_v_per_us / 1000.0 * tau_ns) begin
                    head_start = 1'b0;
                end
            end else if (sinking && $realtime < release_at_ns) begin
                settled_v = settled_v - slew_fall_v_per_us / 1000.0 * step_ns;
                if (settled_v < 0.0)
                    settled_v = 0.0;
            end else if (sinking) begin
                // Rise again from ground once pgate is released, with a kick of its own
                sinking    = 1'b0;
                kicked     = 1'b0;
                released   = 1'b1;
                head_start = 1'b1;
            end else begin
                // Slew while the error is larger than slew times tau, then decay
                error_v = target_v + kick_v - settled_v;
                slew_v_per_ns = (error_v > 0.0 ? slew_rise_v_per_us : slew_fall_v_per_us) / 1000.0;
                tau_ns = waking ? wake_tau_ns : error_v > 0.0 ? tau_rise_ns : tau_fall_ns;
                if ((error_v > 0.0 ? error_v : -error_v) > slew_v_per_ns * tau_ns)
                    settled_v = settled_v + (error_v > 0.0 ? 1.0 : -1.0) * slew_v_per_ns * step_ns;
                else
                    settled_v = target_v + kick_v - error_v * $exp(-step_ns / tau_ns);
            end
        end

        // Advance the noise by one step, exactly for any step
        if (enable !== 1'b1 || $realtime < awake_at_ns) begin
            noise_v = 0.0;
            foreach (flicker_v[pole]) flicker_v[pole] = 0.0;
        end else begin
            noise_v = noise_decay * noise_v + $sqrt(1.0 - noise_decay * noise_decay) * noise_rms_v
                    * $dist_normal(seed, 0, 1000000) / 1.0e6;
            if (flicker_rms_v > 0.0)
                foreach (flicker_v[pole])
                    flicker_v[pole] = flicker_decay[pole] * flicker_v[pole]
                        + $sqrt(1.0 - flicker_decay[pole] * flicker_decay[pole]) * flicker_rms_v
                        * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end

        out_v = settled_v + noise_v;
        foreach (flicker_v[pole]) out_v += flicker_v[pole];
    end

endmodule
