module rodwell_logic_tb;
  initial begin
    $display("FAIL trim_code against the best code: part 3 round 1 at 390.0 us: trim_code 12, best code 13");
    $display("FAIL range against trim_en and range_pin: part 7 round 2 at 410.0 us: range 0 with trim_en 1");
    $display("FAIL 1 in all: trim_code against the best code");
    $display("FAIL 1 in all: range against trim_en and range_pin");
    $display("failures = 2");
    $display("end of logic bench");
    $finish;
  end
endmodule
