`timescale 1ns/1ps
// Wrapper of test_counter for ngspice d_cosim (Icarus, simulation="ivlng"): one
// input vector, one output vector. ivlng maps the first node of a d_cosim port
// list to the MSB, so the SPICE order is the order written here, left to right:
// din = {clk_div, ref_clk, rst_n, test_en, win[1], win[0]}, dout = {done, code[11:0]}.
module test_counter_cosim (
    input  logic [5:0]  din,
    output logic [12:0] dout
);
    test_counter u_tc (
        .clk_div (din[5]),
        .ref_clk (din[4]),
        .rst_n   (din[3]),
        .test_en (din[2]),
        .win     (din[1:0]),
        .code    (dout[11:0]),
        .done    (dout[12])
    );
endmodule
