// Two-flop synchroniser with an asynchronous clear
`timescale 1ns / 1fs

module synchroniser (
    input  logic clock,
    input  logic clear_n,
    input  logic d,
    output logic q
);

    logic first;

    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) begin
            first <= 1'b0;
            q <= 1'b0;
        end else begin
            first <= d;
            q <= first;
        end

endmodule
