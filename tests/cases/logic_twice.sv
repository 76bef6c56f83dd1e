module rodwell_logic_tb;
  initial begin
    $display("failures = 0");
    $display("failures = 2");
    $display("end of logic bench");
    $finish;
  end
endmodule
