`timescale 1ns / 1ps

module rodwell_reset_tb;

  logic clk = 1'b0, trim_en = 1'b0, range_pin = 1'b0, comp_out = 1'b0;
  logic rst_n;
  logic [4:0] trim = 5'd0;
  logic [3:0] en = 4'b0000, src = 4'b0000;
  logic [4:0] code, trim_code;
  logic [3:0] sink, source;
  logic half, comp_clk, comp_en, range, trim_done;

  rodwell_trim dut (.*);

  integer unknowns = 0, samples = 0, passed_on = 0;
  bit running = 0;

  always #10000 if (running) clk = ~clk;

  // comparator stand-in: a threshold on the code, cleared while disabled
  always @(posedge comp_clk or negedge comp_en)
    if (!comp_en) comp_out <= 1'b0;
    else comp_out <= code <= 5'd13;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // every output bit that is not 0 or 1 counts, except a sink or source line in normal mode whose
  // own en or src pin leaves its mode unknown, since the logic passes that pin on as it should
  task automatic count(input string where);
    logic [22:0] outputs;
    int found = 0;
    outputs = {code, half, comp_clk, comp_en, range, trim_code, trim_done, sink, source};
    for (int i = 8; i < 23; i++) if (!known(outputs[i])) found++;
    for (int i = 0; i < 4; i++)
      if (trim_en === 1'b0 && (!known(en[i]) || en[i] === 1'b1 && !known(src[i]))) begin
        if (!known(sink[i]) || !known(source[i])) passed_on++;
      end else begin
        found += !known(sink[i]) + !known(source[i]);
      end
    samples++;
    unknowns += found;
    if (found > 0)
      $display("UNKNOWN %s: code %b, half %b, comp_clk %b, comp_en %b, range %b, trim_code %b, trim_done %b, sink %b, source %b with en %b, src %b",
               where, code, half, comp_clk, comp_en, range, trim_code, trim_done, sink, source, en, src);
  endtask

  // en and src known, wholly unknown, or unknown in some outputs only
  task automatic drive_modes(input int pattern);
    case (pattern % 4)
      0: {en, src} = 8'b0101_0011;
      1: {en, src} = 8'b1010_1100;
      2: {en, src} = 8'bxxxx_xxxx;
      default: {en, src} = 8'b10x1_x10x;
    endcase
  endtask

  task automatic drive(input int pattern);
    trim_en   = pattern[0];
    range_pin = pattern[1];
    trim      = pattern[2] ? 5'b10101 : 5'b01010;
    drive_modes(pattern[4:3]);
  endtask

  initial begin
    // rst_n starts unknown, so its fall is an edge that the reset sees
    #1 rst_n = 1'b0;

    // before any clock edge, every input level
    for (int pattern = 0; pattern < 32; pattern++) begin
      drive(pattern);
      #100 count($sformatf("before any clock edge, inputs %b", pattern[4:0]));
    end

    // clock running, reset held
    running = 1;
    repeat (3) @(negedge clk);
    for (int pattern = 0; pattern < 32; pattern++) begin
      drive(pattern);
      @(negedge clk) count($sformatf("clocked in reset, inputs %b", pattern[4:0]));
    end
    drive(0);
    #3000 rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // in the middle of a search: settle, wait, compare and done, with trim_en held or dropped
    for (int cycles = 2; cycles < 18; cycles++)
      for (int hold = 0; hold < 2; hold++) begin
        trim_en = 1'b1;
        range_pin = hold;
        drive_modes(cycles + hold);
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

    $display("%0d samples of 23 output bits", samples);
    $display("%0d sink and source lines followed an unknown en or src in normal mode", passed_on);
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
