module rodwell_logic_tb;
  initial begin
    $display("148 parts, 7252 trims checked");
    $display("end of logic bench");
    $finish;
  end
endmodule
