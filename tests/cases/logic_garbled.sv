module rodwell_logic_tb;
  initial begin
    $display("failures = two");
    $display("end of logic bench");
    $finish;
  end
endmodule
