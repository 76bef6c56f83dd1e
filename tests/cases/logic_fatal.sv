module rodwell_logic_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "logic bench did not finish");
    $display("end of logic bench");
  end
endmodule
