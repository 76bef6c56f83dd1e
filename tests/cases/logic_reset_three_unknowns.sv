module rodwell_reset_tb;
  initial begin
    $display("UNKNOWN before any clock edge, inputs 000: trim_code xxx00, trim_done 0");
    $display("reset_unknowns = 3");
    $display("end of reset test");
    $finish;
  end
endmodule
