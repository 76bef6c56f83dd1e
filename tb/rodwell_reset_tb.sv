`timescale 1ns / 1ps

module rodwell_reset_tb;

  logic clk = 1'b0, trim_en = 1'b0, range_pin = 1'b0, comp_out = 1'b0;
  logic rst_n;
  logic [4:0] trim = 5'd0;
  logic [4:0] code, trim_code;
  logic half, comp_clk, comp_en, range, trim_done;

  rodwell_trim dut (.*);

  integer unknowns = 0, samples = 0;
  bit running = 0;

  always #10000 if (running) clk = ~clk;

  // comparator stand-in: a threshold on the code, cleared while disabled
  always @(posedge comp_clk or negedge comp_en)
    if (!comp_en) comp_out <= 1'b0;
    else comp_out <= code <= 5'd13;

  // every output bit that is not 0 or 1 counts
  task automatic count(input string where);
    logic [14:0] outputs;
    int found = 0;
    outputs = {code, half, comp_clk, comp_en, range, trim_code, trim_done};
    for (int i = 0; i < 15; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    samples++;
    unknowns += found;
    if (found > 0)
      $display("UNKNOWN %s: code %b, half %b, comp_clk %b, comp_en %b, range %b, trim_code %b, trim_done %b",
               where, code, half, comp_clk, comp_en, range, trim_code, trim_done);
  endtask

  task automatic drive(input int pattern);
    trim_en   = pattern[0];
    range_pin = pattern[1];
    trim      = pattern[2] ? 5'b10101 : 5'b01010;
  endtask

  initial begin
    // rst_n starts unknown, so its fall is an edge that the reset sees
    #1 rst_n = 1'b0;

    // before any clock edge, every input level
    for (int pattern = 0; pattern < 8; pattern++) begin
      drive(pattern);
      #100 count($sformatf("before any clock edge, inputs %b", pattern[2:0]));
    end

    // clock running, reset held
    running = 1;
    repeat (3) @(negedge clk);
    for (int pattern = 0; pattern < 8; pattern++) begin
      drive(pattern);
      @(negedge clk) count($sformatf("clocked in reset, inputs %b", pattern[2:0]));
    end
    drive(0);
    #3000 rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // in the middle of a search: settle, wait, compare and done, with trim_en held or dropped
    for (int cycles = 2; cycles < 18; cycles++)
      for (int hold = 0; hold < 2; hold++) begin
        trim_en = 1'b1;
        range_pin = hold;
        repeat (cycles) @(negedge clk);
        #(hold ? 13000 : 4000) rst_n = 1'b0;
        #1 count($sformatf("reset %0d cycles into a search, trim_en %b", cycles, trim_en));
        if (!hold) trim_en = 1'b0;
        repeat (2) @(negedge clk);
        count($sformatf("two cycles into reset, %0d cycles into a search", cycles));
        trim_en = 1'b0;
        #3000 rst_n = 1'b1;
        repeat (4) @(negedge clk);
      end

    $display("%0d samples of 15 output bits", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("end of reset test");
    $finish;
  end

  initial begin
    #100ms;
    $display("reset test still running at 100 ms");
    $fatal(1, "reset test did not finish");
  end

endmodule
