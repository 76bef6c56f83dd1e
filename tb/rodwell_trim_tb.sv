`timescale 1ns/1ps
module tb;
  logic rst_n;
  logic clk = 0, trim_en = 0, range_pin = 0, comp_out;
  logic [4:0] trim = 5'd7;
  logic [3:0] en = 4'b1011, src = 4'b0110;
  logic [4:0] code, trim_code;
  logic [3:0] sink, source;
  logic half, comp_clk, comp_en, range, trim_done;
  integer failures = 0, threshold = 0, pulses = 0, stable = 0;
  logic [4:0] last_code;

  rodwell_trim dut (.*);

  always #10000 clk = ~clk;  // 50 kHz

  // model comparator: decides on the rising comp_clk, holds, cleared while disabled
  always @(posedge comp_clk or negedge comp_en)
    if (!comp_en) comp_out <= 0;
    else comp_out <= (code <= threshold);
  initial comp_out = 0;

  // code must be stable for a cycle before each decision and during it
  realtime changed = 0;
  always @(code) changed = $realtime;
  always @(posedge comp_clk) begin
    pulses++;
    if (!comp_en) begin failures++; $display("FAIL comp_clk without comp_en"); end
    if ($realtime - changed < 19999) begin failures++; $display("FAIL code changed right before comp_clk"); end
  end
  always @(code) if (comp_clk && trim_en) begin failures++; $display("FAIL code moved during comp_clk"); end

  task automatic check(input string what, input logic ok);
    if (!ok) begin failures++; $display("FAIL %s at %0t", what, $time); end
  endtask

  task automatic no_x(input string what);
    logic [22:0] seen;
    seen = {code, half, comp_clk, comp_en, range, trim_code, trim_done, sink, source};
    check({what, " unknown output"}, (^seen) !== 1'bx);
    $display("%s outputs %b", what, seen);
  endtask

  task automatic trim_run(input integer value);
    integer cycles;
    threshold = value;
    pulses = 0;
    @(negedge clk) trim_en = 1;
    #1 check("trim_done low at once", trim_done == 0);
    check("half follows trim_en", half == 1);
    check("range forced in trim", range == 1);
    check("iout_a alone sinks in trim", sink == 4'b0001 && source == 4'b0000);
    cycles = 0;
    while (!trim_done && cycles < 40) begin
      @(negedge clk) cycles++;
      if (!trim_done && cycles > 3) check("comp_en during search", comp_en == 1);
    end
    check($sformatf("trim finished (%0d cycles)", cycles), trim_done == 1);
    check($sformatf("trim_code %0d for threshold %0d", trim_code, value), trim_code == value);
    check("code holds the result", code == value);
    check("comp_en drops at done", comp_en == 0);
    check("five decisions", pulses == 5);
    $display("threshold %2d -> trim_code %2d in %0d cycles", value, trim_code, cycles);
    repeat (3) @(negedge clk);
    trim_en = 0;
    #1 check("code back to trim", code == trim);
    check("modes back to the pins", sink == (en & ~src) && source == (en & src));
    repeat (4) @(negedge clk);
    check("trim_done held after trim_en falls", trim_done == 1);
    check("trim_code held after trim_en falls", trim_code == value);
    check("comp_en low in normal mode", comp_en == 0);
    check("half low in normal mode", half == 0);
  endtask

  initial begin
    // reset with inputs driven, before any clock
    rst_n = 0;
    #1 no_x("in reset");
    check("trim_done low in reset", trim_done == 0);
    check("trim_code zero in reset", trim_code == 0);
    check("range follows range_pin", range == 0);
    #30000 rst_n = 1;
    repeat (2) @(negedge clk);
    no_x("after reset");

    trim_run(0);
    trim_run(31);
    trim_run(13);
    trim_run(21);
    trim_run(1);
    trim_run(30);
    trim_run(16);
    trim_run(15);

    // second trim with a new answer, old result hidden at once
    trim_run(9);

    // abort part way
    threshold = 25;
    @(negedge clk) trim_en = 1;
    #1 check("trim_done hidden on abort start", trim_done == 0);
    repeat (8) @(negedge clk);
    check("comp_en up mid search", comp_en == 1);
    trim_en = 0;
    repeat (3) @(negedge clk);
    check("abort drops comp_en", comp_en == 0);
    check("abort keeps comp_clk low", comp_clk == 0);
    check("abort reports no result", trim_done == 0);
    repeat (20) @(negedge clk);
    check("abort still not done", trim_done == 0 && comp_en == 0);
    no_x("after abort");

    // a full trim after the abort
    trim_run(4);

    // range pin
    range_pin = 0; #1 check("range low", range == 0);
    range_pin = 1; #1 check("range high", range == 1);
    range_pin = 0;

    // every output mode, inside one low half of the clock
    @(negedge clk);
    for (int pattern = 0; pattern < 256; pattern++) begin
      {src, en} = pattern;
      #1 check($sformatf("modes with en %b, src %b", en, src), sink == (en & ~src) && source == (en & src));
      trim_en = 1;
      #1 check("modes overridden in trim", sink == 4'b0001 && source == 4'b0000 && range == 1);
      trim_en = 0;
    end
    repeat (25) @(negedge clk);

    // fused code path
    trim = 5'd22; #1 check("code follows trim", code == 22);

    // reset mid search clears everything
    threshold = 31;
    @(negedge clk) trim_en = 1;
    repeat (8) @(negedge clk);
    rst_n = 0;
    #1 no_x("reset mid search");
    check("reset clears comp_en", comp_en == 0 && comp_clk == 0 && trim_done == 0 && trim_code == 0);
    #1 rst_n = 1;
    trim_en = 0;
    repeat (4) @(negedge clk);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
