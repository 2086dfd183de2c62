// ==========================================================================================
// jd_search_cosim.sv  one-vector wrapper for ngspice d_cosim
// ==========================================================================================

`timescale 1ns / 1ps

// d_cosim under Icarus fills each port from its node list most significant bit first, so
// the deck lists ofs[4] first and clk last, and thr[5] first and dac[0] last.
module jd_search_cosim (
    input  logic [7:0]  pins_in,
    output logic [12:0] pins_out
);

    logic [5:0] dac;
    logic [5:0] thr;
    logic       arm;
    logic       cal_done;

    jd_search search (
        .clk      (pins_in[0]),
        .en       (pins_in[1]),
        .hit      (pins_in[2]),
        .ofs      (pins_in[7:3]),
        .dac      (dac),
        .arm      (arm),
        .cal_done (cal_done),
        .thr      (thr)
    );

    assign pins_out = {thr, cal_done, dac};

endmodule
