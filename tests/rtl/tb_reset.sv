// ==========================================================================================
// tb_reset.sv  reset test of the search logic in Icarus
// ==========================================================================================

`timescale 1ns / 1ps

module tb_reset;

    logic       clk = 1'b0;
    logic       en;
    logic       hit;
    logic [4:0] ofs;
    logic [5:0] dac;
    logic       arm;
    logic       cal_done;
    logic [5:0] thr;

    int unknown_outputs = 0;
    int checked_cycles  = 0;

    jd_search dut (.*);

    always #10 clk = ~clk;

    // ---- outputs checked on every falling edge once reset is applied ---------------------
    task automatic check_outputs();
        if ((^{dac, arm, cal_done, thr}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("unknown output at %0t: dac=%b arm=%b cal_done=%b thr=%b",
                         $time, dac, arm, cal_done, thr);
        end
        checked_cycles++;
    endtask

    initial begin
        // inputs start unknown, as after power-up, with EN low
        hit = 1'bx;
        ofs = 5'bx;
        en  = 1'b0;
        #1;
        check_outputs();

        repeat (4) @(negedge clk) check_outputs();

        // HIT stays unknown through the reset release; it is synchronised before use
        ofs = 5'd10;
        en  = 1'b1;
        repeat (8) @(negedge clk) check_outputs();

        hit = 1'b0;
        repeat (300) @(negedge clk) check_outputs();

        // a second reset in the middle of operation
        en = 1'b0;
        #3;
        check_outputs();
        if (cal_done !== 1'b0 || dac !== 6'd16) begin
            unknown_outputs++;
            $display("EN low did not reset at once: cal_done=%b dac=%0d", cal_done, dac);
        end
        repeat (4) @(negedge clk) check_outputs();

        $display("checked_cycles = %0d", checked_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
