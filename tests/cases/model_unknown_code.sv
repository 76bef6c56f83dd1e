`timescale 1ns / 1ps

// the model with an unknown code, then a known one, then a floating range pin
module model_unknown_code;

    real vdd = 1.8;
    real temp = 27.0;
    logic [4:0] code = 5'b1x010;
    logic half = 1'b0;
    logic range = 1'b1;
    real iout_a;
    real iout_b;

    rodwell_bias_model dut (
        .vdd(vdd), .temp(temp), .code(code), .half(half), .range(range), .iout_a(iout_a), .iout_b(iout_b)
    );

    initial begin
        #1 $display("unknown_code %e %e", iout_a, iout_b);
        code = 5'b10010;
        #1 $display("known_code %e %e", iout_a, iout_b);
        range = 1'bz;
        #1 $display("floating_range %e %e", iout_a, iout_b);
        $finish;
    end

endmodule
