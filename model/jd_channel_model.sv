// ==========================================================================================
// jd_channel_model.sv  real-number model of the analog channel
// ==========================================================================================

`timescale 1ns / 1ps

module jd_channel_model (
    input  logic [5:0] dac,
    input  logic       arm,
    output logic       hit,
    output logic       trig,
    output logic       etot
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
    real step_ns       = 0.01;  // time step; long runs that time no TRIG edge may coarsen it

    // energy converter: copy charge against event size, ETOT width against copy charge
    real share_pe[0:9]      = '{200.0, 300.0, 500.0, 700.0, 1000.0, 1500.0, 2000.0, 3000.0, 4000.0, 5000.0};
    real share_pc[0:9]      = '{0.05, 0.22, 0.63, 1.08, 1.78, 2.98, 4.19, 6.62, 9.05, 11.46};
    real tot_charge_pc[0:7] = '{0.0, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 13.0};
    real tot_width_ns[0:7]  = '{146.2, 198.1, 247.0, 341.8, 434.6, 526.3, 616.9, 751.2};
    real tot_hit_ns    = 300.0; // HIT length of the conversion run
    real hit_slope     = 0.07;  // ETOT width per ns of HIT
    real etot_delay_ns = 19.7;  // HIT fall to ETOT rise

    localparam real SIGMA_NS   = 0.4247;   // 1 ns FWHM
    localparam int  SHARE_LAST = 9;
    localparam int  TOT_LAST   = 7;
    localparam real PENDING_NS = 20.0;     // copy of an event that raised no HIT is lost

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
    real copy_time[$];
    real copy_pc[$];
    logic above;

    initial begin
        hit   = 1'b0;
        etot  = 1'b0;
        above = 1'b0;
    end

    // ---- pulses ---------------------------------------------------------------------------
    // A pulse must be injected at least 2.2 ns (five sigma) before its centre, because the
    // current before the call is lost.
    task automatic inject(input real npe, input real delay_from_now_ns);
        pulse_time.push_back($realtime + delay_from_now_ns);
        pulse_npe.push_back(npe);
        last_npe = npe;
        copy_time.push_back($realtime + delay_from_now_ns);
        copy_pc.push_back(copy_charge(npe));
    endtask

    // A scintillation event: npe spread over a rise and a decay time, from its start.
    task automatic inject_event(input real npe, input real rise_ns, input real decay_ns,
                                input real delay_from_now_ns);
        event_time.push_back($realtime + delay_from_now_ns);
        event_npe.push_back(npe);
        event_rise.push_back(rise_ns);
        event_decay.push_back(decay_ns);
        last_npe = npe;
        copy_time.push_back($realtime + delay_from_now_ns);
        copy_pc.push_back(copy_charge(npe));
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
        for (real now = -5.0; now < 60.0; now += step_ns) begin
            real current = $exp(-now * now / (2.0 * SIGMA_NS * SIGMA_NS))
                           / (SIGMA_NS * $sqrt(2.0 * 3.141592653589793));
            one += step_ns * (current - one) / tau_rise_ns;
            two += step_ns * (one - two / tau_decay_ns);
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

    // ---- energy converter tables --------------------------------------------------------------
    // Copy charge in pC, interpolated in log pe. Below the table it falls in proportion to
    // the size; above it, it follows the last segment in pe, as the clamp's share has
    // settled by then.
    function automatic real copy_charge(input real npe);
        real fraction;
        int  index;
        if (npe <= 0.0) return 0.0;
        if (npe <= share_pe[0]) return share_pc[0] * npe / share_pe[0];
        if (npe >= share_pe[SHARE_LAST])
            return share_pc[SHARE_LAST] + (npe - share_pe[SHARE_LAST])
                 * (share_pc[SHARE_LAST] - share_pc[SHARE_LAST - 1]) / (share_pe[SHARE_LAST] - share_pe[SHARE_LAST - 1]);
        index = 1;
        while (npe > share_pe[index]) index = index + 1;
        fraction = ($ln(npe) - $ln(share_pe[index - 1])) / ($ln(share_pe[index]) - $ln(share_pe[index - 1]));
        return share_pc[index - 1] + fraction * (share_pc[index] - share_pc[index - 1]);
    endfunction

    // ETOT width that a copy charge adds to the pedestal, linear between the table's points
    // and along the last segment beyond them
    function automatic real charge_width(input real charge);
        real fraction;
        int  index;
        if (charge <= 0.0) return 0.0;
        index = 1;
        while (index < TOT_LAST && charge > tot_charge_pc[index]) index = index + 1;
        fraction = (charge - tot_charge_pc[index - 1]) / (tot_charge_pc[index] - tot_charge_pc[index - 1]);
        return tot_width_ns[index - 1] + fraction * (tot_width_ns[index] - tot_width_ns[index - 1]) - tot_width_ns[0];
    endfunction

    // ---- time stepping ---------------------------------------------------------------------
    real threshold_mv;
    real now;
    real overdrive;
    real due_time  = 0.0;
    logic due_value = 1'b0;

    // ---- energy converter state ---------------------------------------------------------------
    // etot_left_ns is C_int above vth as ETOT width still to run. copy_sum_pc is the charge
    // taken since the converter went busy, so that a second event's copy adds along the
    // table from the first's, not from zero.
    real  etot_left_ns   = 0.0;
    real  copy_sum_pc    = 0.0;
    real  pending_pc     = 0.0;
    real  pending_time   = 0.0;
    real  hit_fall_time  = -1.0e9;
    logic busy           = 1'b0;
    logic hit_before     = 1'b0;

    always begin
        #(step_ns);
        now = $realtime;
        prune(now);

        stage_one += step_ns * (input_current(now) - stage_one) / tau_rise_ns;
        level     += step_ns * (scale * stage_one - leak(level));
        if (level > clamp_mv) level = clamp_mv;

        // first-order noise with correlation time noise_tau_ns and rms noise_mv
        if (noise_mv > 0.0)
            noise = noise * (1.0 - step_ns / noise_tau_ns)
                  + noise_mv * $sqrt(2.0 * step_ns / noise_tau_ns) * $dist_normal(seed, 0, 1000) / 1000.0;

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

        // ---- energy converter ----------------------------------------------------------------
        // Each event's copy arrives at its start. HIT's rise lifts C_int by the pedestal
        // unless the converter is still busy, and the run-down and ETOT wait etot_delay_ns
        // after HIT's fall. While HIT is high the mirror's standing remainder integrates.
        if (copy_time.size() > 0) begin
            for (int index = copy_time.size() - 1; index >= 0; index--) begin
                if (copy_time[index] <= now) begin
                    if (pending_pc == 0.0) pending_time = copy_time[index];
                    pending_pc += copy_pc[index];
                    copy_time.delete(index);
                    copy_pc.delete(index);
                end
            end
        end

        if (hit !== hit_before) begin
            if (hit && !busy) begin
                busy         = 1'b1;
                etot_left_ns = tot_width_ns[0] - hit_slope * tot_hit_ns;
                copy_sum_pc  = 0.0;
            end
            if (!hit) hit_fall_time = now;
            hit_before = hit;
        end

        if (busy) begin
            if (pending_pc > 0.0) begin
                etot_left_ns += charge_width(copy_sum_pc + pending_pc) - charge_width(copy_sum_pc);
                copy_sum_pc  += pending_pc;
                pending_pc    = 0.0;
            end
            if (hit) begin
                etot_left_ns += hit_slope * step_ns;
            end else if (now - hit_fall_time >= etot_delay_ns) begin
                etot_left_ns -= step_ns;
                if (etot_left_ns <= 0.0) begin
                    busy         = 1'b0;
                    etot_left_ns = 0.0;
                end
            end
            etot = busy && !hit && now - hit_fall_time >= etot_delay_ns && arm;
        end else if (pending_pc > 0.0 && now - pending_time > PENDING_NS) begin
            pending_pc = 0.0;
        end
    end

    assign trig = hit & arm;

endmodule
