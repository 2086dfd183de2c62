// ==========================================================================================
// tb_delay.sv  model trigger delay at a fixed code
// ==========================================================================================

`timescale 1ns / 1ps

module tb_delay;

    logic [5:0] dac;
    logic       arm = 1'b1;
    logic       hit;
    logic       trig;
    int         code;
    real        npe;
    real        rise_time;

    jd_channel_model channel (.dac(dac), .arm(arm), .hit(hit), .trig(trig));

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
