// edge_counter behind the single input and output vectors that d_cosim passes
`timescale 1ns / 1fs

module selftest_top #(
    parameter int WINDOW_CYCLES = 32,
    parameter int SLOWEST_RING_CYCLES = 2
) (
    input  logic [3:0]  in,
    output logic [17:0] out
);

    edge_counter #(.WINDOW_CYCLES(WINDOW_CYCLES), .SLOWEST_RING_CYCLES(SLOWEST_RING_CYCLES)) counter (
        .clk(in[3]), .rst_n(in[2]), .start(in[1]), .tap(in[0]),
        .count(out[17:2]), .done(out[1]), .stopped(out[0]));

endmodule
