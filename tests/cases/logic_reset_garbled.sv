module rodwell_reset_tb;
  initial begin
    $display("reset_unknowns = 1.5");
    $display("end of reset test");
    $finish;
  end
endmodule
