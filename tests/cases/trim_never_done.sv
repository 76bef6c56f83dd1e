// behavioural stand-in of the trim logic for the bench tests, the real search with trim_done held low

`timescale 1ns / 1ps

module trim_never_done (
    input  logic [9:0]  in,
    output logic [14:0] out
);

  logic [14:0] search;

  rodwell_trim_cosim logic_under_test (.in(in), .out(search));

  assign out = {1'b0, search[13:0]};

endmodule
