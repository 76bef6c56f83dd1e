`timescale 1ns / 1ps

// every parameter is passed by iverilog -P; the zero defaults make a missing one visible
module model_tb;

    parameter real VBG = 0.0;
    parameter real T0 = 0.0;
    parameter real A_HIGH = 0.0;
    parameter real B_HIGH = 0.0;
    parameter real A_GENERIC = 0.0;
    parameter real B_GENERIC = 0.0;
    parameter real R_BODY0 = 0.0;
    parameter real R_STEP0 = 0.0;
    parameter real K_COPY = 0.0;
    parameter real R_REF_HIGH0 = 0.0;
    parameter real R_REF_GENERIC0 = 0.0;
    parameter real R_UNIT0 = 0.0;
    parameter real D0 = 0.0;
    parameter real D1 = 0.0;
    parameter real D2 = 0.0;
    parameter real S_LINE = 0.0;
    parameter real K_P = 0.0;

    real vdd;
    real temp;
    logic [4:0] code;
    logic half;
    logic range;
    logic [3:0] sink;
    logic [3:0] source;
    real iout_a;
    real iout_b;
    real iout_c;
    real iout_d;

    rodwell_bias_model #(
        .VBG(VBG), .T0(T0), .A_HIGH(A_HIGH), .B_HIGH(B_HIGH), .A_GENERIC(A_GENERIC), .B_GENERIC(B_GENERIC),
        .R_BODY0(R_BODY0), .R_STEP0(R_STEP0), .K_COPY(K_COPY), .R_REF_HIGH0(R_REF_HIGH0),
        .R_REF_GENERIC0(R_REF_GENERIC0), .R_UNIT0(R_UNIT0), .D0(D0), .D1(D1), .D2(D2), .S_LINE(S_LINE), .K_P(K_P)
    ) dut (
        .vdd(vdd), .temp(temp), .code(code), .half(half), .range(range), .sink(sink), .source(source),
        .iout_a(iout_a), .iout_b(iout_b), .iout_c(iout_c), .iout_d(iout_d)
    );

    // one case a line: vdd, temp, code, half, range, sink lines, source lines
    string path;
    integer file;
    integer index;
    integer code_value;
    integer half_value;
    integer range_value;
    integer sink_value;
    integer source_value;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);

        index = 0;
        while ($fscanf(file, "%f %f %d %d %d %d %d", vdd, temp, code_value, half_value, range_value, sink_value,
                       source_value) == 7) begin
            code = code_value;
            half = half_value;
            range = range_value;
            sink = sink_value;
            source = source_value;
            #1;
            $display("iout_a_%0d = %.12e", index, iout_a);
            $display("iout_b_%0d = %.12e", index, iout_b);
            $display("iout_c_%0d = %.12e", index, iout_c);
            $display("iout_d_%0d = %.12e", index, iout_d);
            index = index + 1;
        end
        $display("cases = %0d", index);
        $finish;
    end

endmodule
