// ==========================================================================================
// tb_search.sv  search logic against an ideal comparator
// ==========================================================================================

`timescale 1ns / 1ps

module tb_search;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       hit;
    logic [4:0] ofs;
    logic [5:0] dac;
    logic       arm;
    logic       cal_done;
    logic [5:0] thr;

    int edge_code;
    int failures = 0;
    int cases    = 0;

    jd_search dut (.*);

    always #10 clk = ~clk;

    // HIT is high for every code below the baseline edge
    always_comb hit = (int'(dac) < edge_code);

    task automatic run_case(input int edge_value, input int offset);
        int expected;
        int cycles;
        int last_change;
        logic [5:0] previous;

        edge_code = edge_value;
        ofs       = 5'(offset);
        en        = 1'b0;
        repeat (3) @(negedge clk);
        en = 1'b1;

        cycles      = 0;
        last_change = 0;
        previous    = dac;
        while (!cal_done && cycles < 400) begin
            @(negedge clk);
            cycles++;
            if (dac !== previous) last_change = cycles;
            previous = dac;
        end

        expected = (edge_value > 32 ? 32 : (edge_value < 1 ? 1 : edge_value)) + offset;
        if (expected > 63) expected = 63;
        cases++;

        if (!cal_done) begin
            failures++;
            $display("FAIL edge %0d ofs %0d: no cal_done after %0d cycles", edge_value, offset, cycles);
        end else if (thr != expected || dac != expected) begin
            failures++;
            $display("FAIL edge %0d ofs %0d: thr %0d dac %0d, expected %0d",
                     edge_value, offset, thr, dac, expected);
        end else if (cycles - last_change < 16) begin
            failures++;
            $display("FAIL edge %0d ofs %0d: armed %0d cycles after the final code",
                     edge_value, offset, cycles - last_change);
        end else if (cycles < 200 || cycles > 210) begin
            failures++;
            $display("FAIL edge %0d ofs %0d: search took %0d cycles", edge_value, offset, cycles);
        end
    endtask

    initial begin
        for (int edge_value = 0; edge_value <= 33; edge_value++)
            run_case(edge_value, 10);
        for (int offset = 0; offset <= 31; offset++)
            run_case(17, offset);
        run_case(32, 31);
        run_case(1, 0);

        $display("search cases = %0d", cases);
        $display("%0d passed, %0d failed", cases - failures, failures);
        $finish;
    end

endmodule
