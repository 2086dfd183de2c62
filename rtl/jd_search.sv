// ==========================================================================================
// jd_search.sv  baseline search and threshold trim
// ==========================================================================================

`timescale 1ns / 1ps

module jd_search #(
    parameter int SETTLE_CYCLES = 64,
    parameter int WAIT_CYCLES   = 8,
    parameter int COUNT_CYCLES  = 16,
    parameter int ARM_CYCLES    = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic       hit,
    input  logic [4:0] ofs,
    output logic [5:0] dac,
    output logic       arm,
    output logic       cal_done,
    output logic [5:0] thr
);

    // ---- reset synchroniser -------------------------------------------------------------
    // EN low resets at once; the release is taken through two flops.
    logic [1:0] en_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    assign rst_n = en_sync[1];

    // ---- hit synchroniser ---------------------------------------------------------------
    logic [1:0] hit_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hit_sync <= 2'b00;
        else        hit_sync <= {hit_sync[0], hit};
    end

    // ---- search state -------------------------------------------------------------------
    typedef enum logic [2:0] {
        SETTLE,
        TRIAL_WAIT,
        TRIAL_COUNT,
        APPLY,
        ARMING,
        DONE
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [4:0] result;

    logic       keep;
    logic [4:0] kept;
    logic [5:0] baseline;
    logic [6:0] sum;

    assign keep     = (count + 5'(hit_sync[1])) >= 5'(COUNT_CYCLES / 2);
    assign kept     = keep ? (result | (5'd1 << bit_index)) : result;
    assign baseline = {1'b0, result} + 6'd1;
    assign sum      = {1'b0, baseline} + {2'b00, ofs};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            timer     <= '0;
            count     <= '0;
            bit_index <= 3'd4;
            result    <= '0;
            dac       <= 6'd16;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        dac   <= 6'd16;
                        state <= TRIAL_WAIT;
                    end else begin
                        timer <= timer + 7'd1;
                    end
                end

                TRIAL_WAIT: begin
                    if (timer == 7'(WAIT_CYCLES - 1)) begin
                        timer <= '0;
                        count <= '0;
                        state <= TRIAL_COUNT;
                    end else begin
                        timer <= timer + 7'd1;
                    end
                end

                // majority of COUNT_CYCLES samples keeps the trial bit
                TRIAL_COUNT: begin
                    if (timer == 7'(COUNT_CYCLES - 1)) begin
                        timer  <= '0;
                        result <= kept;
                        if (bit_index == 3'd0) begin
                            state <= APPLY;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            dac       <= {1'b0, kept | (5'd1 << (bit_index - 3'd1))};
                            state     <= TRIAL_WAIT;
                        end
                    end else begin
                        timer <= timer + 7'd1;
                        count <= count + 5'(hit_sync[1]);
                    end
                end

                APPLY: begin
                    dac   <= (sum > 7'd63) ? 6'd63 : sum[5:0];
                    state <= ARMING;
                end

                // REF needs several R_th C_ref to cross back after the last trial
                ARMING: begin
                    if (timer == 7'(ARM_CYCLES - 1)) begin
                        timer    <= '0;
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end else begin
                        timer <= timer + 7'd1;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

    assign arm = cal_done;
    assign thr = dac;

endmodule
