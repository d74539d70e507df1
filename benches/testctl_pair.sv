// Two test-mode controllers in one Icarus run, for the testmode bench: one on the
// test-mode modulator and one on the normal-mode modulator with its input shorted
// outside the chip. A d_cosim run cannot be restarted, so both counts come from one
// transient with the same supply ramp, clock and enable.

`timescale 1ns / 1ps

module testctl_pair (
    input  logic       clk,
    input  logic       bit_stream,
    input  logic       test_en,
    input  logic       rst_n,
    input  logic       clk_normal,
    input  logic       bit_normal,
    output logic [8:0] count,
    output logic       done,
    output logic [8:0] count_normal,
    output logic       done_normal
);

    testctl test_mode (
        .clk        (clk),
        .bit_stream (bit_stream),
        .test_en    (test_en),
        .rst_n      (rst_n),
        .count      (count),
        .done       (done)
    );

    testctl normal_mode (
        .clk        (clk_normal),
        .bit_stream (bit_normal),
        .test_en    (test_en),
        .rst_n      (rst_n),
        .count      (count_normal),
        .done       (done_normal)
    );

endmodule
