// ==========================================================================================
// tb_delay.sv  model trigger delay and ETOT width at a fixed code
// ==========================================================================================

`timescale 1ns / 1ps

module tb_delay;

    logic [5:0] dac;
    logic       arm = 1'b1;
    logic       hit;
    logic       trig;
    logic       etot;
    int         code;
    real        npe;
    real        event_npe;
    real        rise_time;
    real        etot_rise;

    localparam real EVENT_RISE_NS  = 0.4;
    localparam real EVENT_DECAY_NS = 40.0;

    jd_channel_model channel (.dac(dac), .arm(arm), .hit(hit), .trig(trig), .etot(etot));

    initial begin
        if (!$value$plusargs("code=%d", code)) begin
            $display("tb_delay: no +code given");
            $finish;
        end
        if (!$value$plusargs("npe=%f", npe)) npe = 1.0;
        `include "params.svh"
        channel.noise_mv = 0.0;
        channel.calibrate();
        dac = 6'(code);

        #15;

        // ---- one scintillation event from 20 ns: ETOT width and its start after TRIG -------
        if ($value$plusargs("event=%f", event_npe)) begin
            channel.inject_event(event_npe, EVENT_RISE_NS, EVENT_DECAY_NS, 5.0);
            fork
                begin
                    @(posedge trig);
                    rise_time = $realtime;
                    @(posedge etot);
                    etot_rise = $realtime;
                    @(negedge etot);
                    $display("model_etot_ns = %0.6f", $realtime - etot_rise);
                    $display("model_etot_start_ns = %0.6f", etot_rise - rise_time);
                end
                begin
                    #5000;
                    $display("tb_delay: no ETOT pulse within 5 us");
                end
            join_any
            $finish;
        end

        channel.inject(npe, 5.0);
        #5;
        fork
            begin
                @(posedge trig);
                rise_time = $realtime;
                $display("model_delay_ns = %0.6f", rise_time - 20.0);
            end
            begin
                #60;
                $display("tb_delay: no trigger within 60 ns");
            end
        join_any
        $finish;
    end

endmodule
