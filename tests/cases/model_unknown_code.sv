`timescale 1ns / 1ps

// the model at its default parameters: a sinks, b sources, c is off, then d with both lines high,
// then an unknown code, a floating range pin and an unknown sink line
module model_unknown_code;

    real vdd = 1.8;
    real temp = 27.0;
    logic [4:0] code = 5'b10010;
    logic half = 1'b0;
    logic range = 1'b1;
    logic [3:0] sink = 4'b0001;
    logic [3:0] source = 4'b0010;
    real iout_a;
    real iout_b;
    real iout_c;
    real iout_d;

    rodwell_bias_model dut (
        .vdd(vdd), .temp(temp), .code(code), .half(half), .range(range), .sink(sink), .source(source),
        .iout_a(iout_a), .iout_b(iout_b), .iout_c(iout_c), .iout_d(iout_d)
    );

    task automatic show(input string label);
        $display("%0s %e %e %e %e", label, iout_a, iout_b, iout_c, iout_d);
    endtask

    initial begin
        #1 show("known_code");
        sink[3] = 1'b1;
        source[3] = 1'b1;
        #1 show("both_lines");
        code = 5'b1x010;
        #1 show("unknown_code");
        code = 5'b10010;
        range = 1'bz;
        #1 show("floating_range");
        range = 1'b1;
        sink[0] = 1'bx;
        #1 show("unknown_sink");
        $finish;
    end

endmodule
