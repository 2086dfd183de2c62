// ==========================================================================================
// jd_channel_model.sv  real-number model of the analog channel
// ==========================================================================================

`timescale 1ns / 1ps

module jd_channel_model (
    input  logic [5:0] dac,
    input  logic       arm,
    output logic       hit,
    output logic       trig
);

    // ---- parameters, set by the testbench from a fitted corner ----------------------------
    real pe_mv        = 67.0;   // 1 pe peak at PA
    real tau_rise_ns  = 0.5;    // amplifier pole
    real tau_decay_ns = 6.5;    // input node, Zin C_d
    real swing_mv     = 600.0;  // largest drop of PA
    real tau_slow_ns  = 100.0;  // input node beyond the swing, Rf C_d
    real clamp_mv     = 1.0e6;  // input node held by the IN clamp, as a drop at PA
    real lsb_mv       = 3.37;   // threshold step at PA
    real balance_code = 16.0;   // code where the comparator balances at rest
    real half_step    = 0.5;    // threshold rise while ARM is low, in codes
    real noise_mv     = 0.0;    // rms at PA, comparator input referred
    real noise_tau_ns = 0.5;    // noise correlation time
    real od_mv[0:5];            // overdrive at PA
    real delay_ns[0:5];         // comparator delay from the threshold crossing
    real fall_delay_ns = 0.5;
    int  seed          = 1;

    localparam real SIGMA_NS = 0.4247;   // 1 ns FWHM
    localparam real STEP_NS  = 0.01;

    // ---- state ----------------------------------------------------------------------------
    real pulse_time[$];
    real pulse_npe[$];
    real event_time[$];
    real event_npe[$];
    real event_rise[$];
    real event_decay[$];
    real stage_one = 0.0;       // after the amplifier pole
    real level     = 0.0;       // input node as the drop at PA it would give, mV
    real scale     = 1.0;       // sets the 1 pe peak to pe_mv
    real noise     = 0.0;
    real pa_dev    = 0.0;       // PA minus its rest level, mV
    real last_npe  = 0.0;
    logic above;

    initial begin
        hit   = 1'b0;
        above = 1'b0;
    end

    // ---- pulses ---------------------------------------------------------------------------
    // A pulse must be injected at least 2.2 ns (five sigma) before its centre, because the
    // current before the call is lost.
    task automatic inject(input real npe, input real delay_from_now_ns);
        pulse_time.push_back($realtime + delay_from_now_ns);
        pulse_npe.push_back(npe);
        last_npe = npe;
    endtask

    // A scintillation event: npe spread over a rise and a decay time, from its start.
    task automatic inject_event(input real npe, input real rise_ns, input real decay_ns,
                                input real delay_from_now_ns);
        event_time.push_back($realtime + delay_from_now_ns);
        event_npe.push_back(npe);
        event_rise.push_back(rise_ns);
        event_decay.push_back(decay_ns);
        last_npe = npe;
    endtask

    function automatic real input_current(input real now);
        real sum;
        real offset;
        sum = 0.0;
        foreach (pulse_time[index]) begin
            offset = now - pulse_time[index];
            if (offset > -5.0 * SIGMA_NS && offset < 5.0 * SIGMA_NS)
                sum += pulse_npe[index] / (SIGMA_NS * $sqrt(2.0 * 3.141592653589793))
                       * $exp(-offset * offset / (2.0 * SIGMA_NS * SIGMA_NS));
        end
        foreach (event_time[index]) begin
            offset = now - event_time[index];
            if (offset > 0.0)
                sum += event_npe[index] * ($exp(-offset / event_decay[index]) - $exp(-offset / event_rise[index]))
                       / (event_decay[index] - event_rise[index]);
        end
        return sum;
    endfunction

    // Drops pulses that ended long ago, so the sum above stays short.
    task automatic prune(input real now);
        while (pulse_time.size() > 0 && now - pulse_time[0] > 10.0 * tau_decay_ns + 10.0) begin
            void'(pulse_time.pop_front());
            void'(pulse_npe.pop_front());
        end
        while (event_time.size() > 0 && now - event_time[0] > 20.0 * event_decay[0]) begin
            void'(event_time.pop_front());
            void'(event_npe.pop_front());
            void'(event_rise.pop_front());
            void'(event_decay.pop_front());
        end
    endtask

    // ---- unit response, for the scale ------------------------------------------------------
    // Integrates the same equations for 1 pe with no noise and no swing limit, and keeps
    // the peak.
    task automatic calibrate();
        real one = 0.0;
        real two = 0.0;
        real peak = 0.0;
        for (real now = -5.0; now < 60.0; now += STEP_NS) begin
            real current = $exp(-now * now / (2.0 * SIGMA_NS * SIGMA_NS))
                           / (SIGMA_NS * $sqrt(2.0 * 3.141592653589793));
            one += STEP_NS * (current - one) / tau_rise_ns;
            two += STEP_NS * (one - two / tau_decay_ns);
            if (two > peak) peak = two;
        end
        scale = pe_mv / peak;
    endtask

    // The input node discharges through the feedback, which stops following it once PA has
    // run out of swing, so the excess beyond the swing decays with the slower tau_slow_ns.
    function automatic real leak(input real drop);
        if (drop > swing_mv) return swing_mv / tau_decay_ns + (drop - swing_mv) / tau_slow_ns;
        return drop / tau_decay_ns;
    endfunction

    // ---- comparator delay against overdrive --------------------------------------------------
    function automatic real delay_for(input real overdrive_mv);
        real fraction;
        int  index;
        if (overdrive_mv <= od_mv[0]) return delay_ns[0];
        if (overdrive_mv >= od_mv[5]) return delay_ns[5];
        index = 1;
        while (overdrive_mv > od_mv[index]) index = index + 1;
        fraction = ($ln(overdrive_mv) - $ln(od_mv[index - 1]))
                 / ($ln(od_mv[index]) - $ln(od_mv[index - 1]));
        return delay_ns[index - 1] + fraction * (delay_ns[index] - delay_ns[index - 1]);
    endfunction

    // ---- time stepping ---------------------------------------------------------------------
    real threshold_mv;
    real now;
    real overdrive;
    real due_time  = 0.0;
    logic due_value = 1'b0;

    always begin
        #(STEP_NS);
        now = $realtime;
        prune(now);

        stage_one += STEP_NS * (input_current(now) - stage_one) / tau_rise_ns;
        level     += STEP_NS * (scale * stage_one - leak(level));
        if (level > clamp_mv) level = clamp_mv;

        // first-order noise with correlation time noise_tau_ns and rms noise_mv
        if (noise_mv > 0.0)
            noise = noise * (1.0 - STEP_NS / noise_tau_ns)
                  + noise_mv * $sqrt(2.0 * STEP_NS / noise_tau_ns) * $dist_normal(seed, 0, 1000) / 1000.0;

        pa_dev       = -(level < swing_mv ? level : swing_mv) + noise;
        threshold_mv = (real'(dac) + (arm ? 0.0 : half_step) - balance_code) * lsb_mv;

        // HIT follows PA below the threshold, each edge after the comparator delay. A new
        // crossing replaces the pending edge, so a flicker shorter than the delay is lost as
        // in the comparator, and HIT never ends against the comparator state.
        if (!above && pa_dev < -threshold_mv) begin
            overdrive = (last_npe * pe_mv < swing_mv ? last_npe * pe_mv : swing_mv) - threshold_mv;
            above     = 1'b1;
            due_value = 1'b1;
            due_time  = now + delay_for(overdrive > od_mv[0] ? overdrive : od_mv[0]);
        end else if (above && pa_dev >= -threshold_mv) begin
            above     = 1'b0;
            due_value = 1'b0;
            due_time  = now + fall_delay_ns;
        end
        if (hit !== due_value && now >= due_time) hit = due_value;
    end

    assign trig = hit & arm;

endmodule
