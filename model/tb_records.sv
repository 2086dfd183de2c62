// ==========================================================================================
// tb_records.sv  S-curve, pulses, jitter, recovery and spectrum of the model
// ==========================================================================================

`timescale 1ns / 1ps

module tb_records;

    logic [5:0] dac;
    logic       arm = 1'b1;
    logic       hit;
    logic       trig;
    logic       etot;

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
    real energy_sizes[8] = '{1.0, 10.0, 500.0, 1000.0, 2000.0, 3000.0, 4000.0, 5000.0};

    // 511 keV in 4000 pe; the Compton continuum is flat in energy from about 100 keV to its
    // edge at 340.7 keV. The photopeak's share of the events is assumed, not simulated.
    localparam int  SPECTRUM_EVENTS     = 2000;
    localparam int  PHOTOPEAK_PER_MILLE = 350;
    localparam real PHOTOPEAK_PE        = 4000.0;
    localparam real EDGE_PE             = 2667.0;
    localparam real LOW_PE              = 800.0;
    localparam real BIN_NS              = 5.0;
    localparam int  BINS                = 240;

    int  spectrum[0:BINS-1];
    int  photopeak;
    int  missed;
    int  lowest;
    int  highest;
    bit  is_photopeak;
    real event_pe;
    real width;
    real peak_sum;
    real peak_squares;

    jd_channel_model channel (.dac(dac), .arm(arm), .hit(hit), .trig(trig), .etot(etot));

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

    // ---- one pulse or event once the converter is idle, its ETOT width or -1 ---------------
    task automatic etot_width(input real npe, output real width_ns);
        real start;
        while (channel.level > 0.001 || hit || channel.busy) #10;
        #100;
        width_ns = -1.0;
        if (npe > 50.0) channel.inject_event(npe, EVENT_RISE_NS, EVENT_DECAY_NS, 5.0);
        else            channel.inject(npe, 5.0);
        fork
            begin
                @(posedge etot);
                start = $realtime;
                @(negedge etot);
                width_ns = $realtime - start;
            end
            #(LONGEST_NS);
        join_any
        disable fork;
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

        // ---- energy spectrum at the 0.5 pe code, one event at a time, noise-free ---------------
        // No TRIG edge is timed here, so the model runs at a 0.1 ns step, which moves an ETOT
        // width by about 0.1 ns against the 10 ps step and takes a tenth of the time. A size
        // of a few hundred pe or more is Gaussian to well within a bin, so it stands in for
        // the Poisson spread.
        dac = 6'(baseline + 10);
        channel.step_ns = 0.1;
        channel.calibrate();

        // widths of the energy bench's sizes: pulses to 10 pe, events beyond
        $display("# etot: pe, ETOT width in ns, -1 for no pulse");
        foreach (energy_sizes[index]) begin
            etot_width(energy_sizes[index], width);
            $display("etot %0.0f %0.2f", energy_sizes[index], width);
        end

        channel.seed = 23;
        foreach (spectrum[bin]) spectrum[bin] = 0;
        photopeak    = 0;
        missed       = 0;
        peak_sum     = 0.0;
        peak_squares = 0.0;
        for (int count = 0; count < SPECTRUM_EVENTS; count++) begin
            is_photopeak = $dist_uniform(channel.seed, 0, 999) < PHOTOPEAK_PER_MILLE;
            event_pe = is_photopeak ? PHOTOPEAK_PE
                                    : LOW_PE + (EDGE_PE - LOW_PE) * $dist_uniform(channel.seed, 0, 100000) / 100000.0;
            event_pe = event_pe + $sqrt(event_pe) * $dist_normal(channel.seed, 0, 1000) / 1000.0;
            etot_width(event_pe, width);
            if (width < 0.0) begin
                missed++;
            end else begin
                bin_index = $rtoi($floor(width / BIN_NS));
                if (bin_index >= 0 && bin_index < BINS) spectrum[bin_index]++;
                else missed++;
                if (is_photopeak) begin
                    photopeak++;
                    peak_sum     += width;
                    peak_squares += width * width;
                end
            end
        end
        lowest  = 0;
        highest = BINS - 1;
        while (lowest < highest && spectrum[lowest] == 0) lowest++;
        while (highest > lowest && spectrum[highest] == 0) highest--;
        $display("# energy: ETOT width histogram in %0.0f ns bins, %0d events, %0d in the photopeak (%0d per mille assumed)",
                 BIN_NS, SPECTRUM_EVENTS, photopeak, PHOTOPEAK_PER_MILLE);
        for (int bin = lowest; bin <= highest; bin++)
            $display("energy %0.1f %0d", BIN_NS * (bin + 0.5), spectrum[bin]);
        $display("photopeak_etot_ns = %0.2f", peak_sum / photopeak);
        $display("photopeak_sigma_ns = %0.2f", $sqrt(peak_squares / photopeak - (peak_sum / photopeak) ** 2));
        $display("spectrum_missed = %0d", missed);
        $finish;
    end

endmodule
