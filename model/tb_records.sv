// ==========================================================================================
// tb_records.sv  S-curve, pulse heights, jitter and recovery of the model
// ==========================================================================================

`timescale 1ns / 1ps

module tb_records;

    logic [5:0] dac;
    logic       arm = 1'b1;
    logic       hit;
    logic       trig;

    int  baseline;
    int  fired;
    int  samples;
    real trigger_time;
    real sum;
    real sum_squares;
    real delay;
    int  histogram[0:19];
    real delays[1000];
    real mean;
    int  bin_index;
    real early;
    real late;
    real middle;
    bit  alone;

    localparam real EVENT_RISE_NS  = 0.4;
    localparam real EVENT_DECAY_NS = 40.0;
    localparam real LONGEST_NS     = 2000.0;
    real sizes[5] = '{1.0, 10.0, 100.0, 1000.0, 5000.0};

    jd_channel_model channel (.dac(dac), .arm(arm), .hit(hit), .trig(trig));

    always @(posedge trig) begin
        fired++;
        trigger_time = $realtime;
    end

    // ---- one large pulse or event, then 1 pe after_ns later -------------------------------
    // The 1 pe pulse counts as recovered when it gives a TRIG edge of its own.
    task automatic recovery_trial(input real npe, input real after_ns, output bit fired_alone);
        fired = 0;
        if (npe >= 1000.0) channel.inject_event(npe, EVENT_RISE_NS, EVENT_DECAY_NS, 5.0);
        else               channel.inject(npe, 5.0);
        channel.inject(1.0, 5.0 + after_ns);
        #(after_ns + 105.0);
        fired_alone = (fired == 2);
        while (channel.level > 0.001 || hit) #10;
        #100;
    endtask

    initial begin
        channel.seed = 11;
        `include "params.svh"
        channel.calibrate();
        baseline = $rtoi($floor(channel.balance_code - channel.half_step)) + 1;

        // ---- noisy S-curve at DC: share of 400 samples, 20 ns apart, with HIT high -----------
        $display("# s-curve: code, share of samples with HIT high");
        for (int code = baseline - 3; code <= baseline + 2; code++) begin
            dac = 6'(code);
            #200;
            samples = 0;
            for (int sample = 0; sample < 400; sample++) begin
                #20;
                if (hit) samples++;
            end
            $display("scurve %0d %0.3f", code, samples / 400.0);
        end

        // ---- pulse-height sweep at the 0.5 pe code: share of 100 pulses that fire -------------
        $display("# pulse height: pe, share of pulses that fire");
        dac = 6'(baseline + 10);
        #200;
        for (int step = 4; step <= 24; step++) begin
            fired = 0;
            for (int pulse = 0; pulse < 100; pulse++) begin
                channel.inject(0.05 * step, 5.0);
                #50;
            end
            $display("height %0.2f %0.2f", 0.05 * step, fired / 100.0);
        end

        // ---- jitter histogram: 1 pe at the 0.5 pe code, 1000 pulses, about the mean -------------
        sum = 0.0;
        sum_squares = 0.0;
        samples = 0;
        foreach (histogram[bin]) histogram[bin] = 0;
        for (int pulse = 0; pulse < 1000; pulse++) begin
            fired = 0;
            channel.inject(1.0, 5.0);
            #50;
            delays[pulse] = (fired == 1) ? trigger_time - ($realtime - 45.0) : -1.0;
            if (fired == 1) begin
                sum += delays[pulse];
                sum_squares += delays[pulse] * delays[pulse];
                samples++;
            end
        end
        mean = sum / samples;
        foreach (delays[pulse]) begin
            if (delays[pulse] >= 0.0) begin
                bin_index = $rtoi($floor((delays[pulse] - mean) / 0.01 + 10.0));
                if (bin_index >= 0 && bin_index < 20) histogram[bin_index]++;
            end
        end
        $display("# jitter: delay histogram in 10 ps bins about the mean, %0d of 1000 pulses fired once", samples);
        foreach (histogram[bin]) $display("bin %0.3f %0d", mean + 0.01 * (bin - 10) + 0.005, histogram[bin]);
        $display("mean_delay_ns = %0.4f", mean);
        $display("jitter_ps = %0.2f", 1000.0 * $sqrt(sum_squares / samples - mean ** 2));

        // ---- recovery after large pulses and events, noise-free, to 1 ns ---------------------
        $display("# recovery: pe, start of the first following 1 pe pulse that fires, ns");
        channel.noise_mv = 0.0;
        foreach (sizes[index]) begin
            recovery_trial(sizes[index], LONGEST_NS, alone);
            if (!alone) begin
                $display("recovery %0.0f not_found", sizes[index]);
                continue;
            end
            early = 0.0;
            late  = LONGEST_NS;
            while (late - early > 1.0) begin
                middle = 0.5 * (early + late);
                recovery_trial(sizes[index], middle, alone);
                if (alone) late = middle;
                else       early = middle;
            end
            $display("recovery %0.0f %0.1f", sizes[index], late);
        end
        $finish;
    end

endmodule
