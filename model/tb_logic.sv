// ==========================================================================================
// tb_logic.sv  search logic around the channel model at one corner
// ==========================================================================================

`timescale 1ns / 1ps

module tb_logic;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic [4:0] ofs = 5'd10;
    logic [5:0] dac;
    logic       arm;
    logic       cal_done;
    logic [5:0] thr;
    logic       hit;
    logic       trig;

    int failures = 0;
    int edges;
    int final_code;
    int baseline;
    int dac_changes;
    real last_dac_change;
    real cal_time;

    jd_search search (
        .clk(clk), .en(en), .hit(hit), .ofs(ofs),
        .dac(dac), .arm(arm), .cal_done(cal_done), .thr(thr)
    );

    jd_channel_model channel (.dac(dac), .arm(arm), .hit(hit), .trig(trig));

    always #10 clk = ~clk;

    always @(posedge trig) edges++;
    always @(dac) last_dac_change = $realtime;

    task automatic check(input bit condition, input string text);
        if (!condition) begin
            failures++;
            $display("FAIL %s", text);
        end
    endtask

    // ---- 10 pulses of one height, counted on TRIG --------------------------------------------
    task automatic pulse_group(input string corner, input real npe, input int expected);
        edges = 0;
        for (int pulse = 0; pulse < 10; pulse++) begin
            #45;
            channel.inject(npe, 5.0);
            #50;
        end
        check(edges == expected, $sformatf("%s: %0d edges for 10 pulses of %0.2f pe", corner, edges, npe));
    endtask

    // ---- one corner: search from reset, then 10 pulses of 0.25 pe and 10 of 0.8 pe ---------
    task automatic run_corner(input string corner);
        en = 1'b0;
        channel.calibrate();
        repeat (4) @(negedge clk);
        en = 1'b1;

        fork
            @(posedge cal_done);
            #10000;
        join_any
        disable fork;
        check(cal_done === 1'b1, {corner, ": the search did not complete"});
        cal_time = $realtime;

        // CAL_DONE must follow the final code by at least 16 clock cycles
        check(cal_time - last_dac_change >= 16 * 20 - 1, {corner, ": armed too soon after the final code"});

        final_code = thr;
        baseline   = final_code - ofs;
        check(dac === thr, {corner, ": DAC code and THR differ"});
        check(real'(baseline) > channel.balance_code - 1.5 && real'(baseline) < channel.balance_code + 2.5,
              $sformatf("%s: baseline code %0d far from the balance %0.2f", corner, baseline, channel.balance_code));

        pulse_group(corner, 0.25, 0);
        pulse_group(corner, 0.8, 10);

        $display("%s: baseline %0d, code %0d, balance %0.2f, lsb %0.3f mV, pe %0.2f mV",
                 corner, baseline, final_code, channel.balance_code, channel.lsb_mv, channel.pe_mv);
    endtask

    string corner;

    initial begin
        if (!$value$plusargs("corner=%s", corner)) corner = "params";
        channel.seed = 7;
        `include "params.svh"
        run_corner(corner);

        // EN low must reset the logic and drop ARM at once
        en = 1'b0;
        #1;
        check(arm === 1'b0 && cal_done === 1'b0, "EN low did not drop ARM");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
