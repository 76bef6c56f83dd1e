`timescale 1ns / 1ps

// bit order of the d_cosim instance
//   in:  17:14 src[3:0], 13:10 en[3:0], 9 comp_out, 8:4 trim[4:0], 3 range_pin, 2 trim_en, 1 rst_n, 0 clk
//   out: 22:19 source[3:0], 18:15 sink[3:0], 14 trim_done, 13:9 trim_code[4:0], 8 range, 7 comp_en,
//        6 comp_clk, 5 half, 4:0 code[4:0]
module rodwell_trim_cosim (
    input  logic [17:0] in,
    output logic [22:0] out
);

  rodwell_trim trim (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .trim_en  (in[2]),
      .range_pin(in[3]),
      .trim     (in[8:4]),
      .comp_out (in[9]),
      .en       (in[13:10]),
      .src      (in[17:14]),
      .code     (out[4:0]),
      .half     (out[5]),
      .comp_clk (out[6]),
      .comp_en  (out[7]),
      .range    (out[8]),
      .trim_code(out[13:9]),
      .trim_done(out[14]),
      .sink     (out[18:15]),
      .source   (out[22:19])
  );

endmodule
