`timescale 1ns / 1ps

module rodwell_logic_part #(
    parameter int  INDEX  = 0,
    parameter real R_BODY = 200.0e3,
    parameter real R_STEP = 0.0,  // 0 keeps the model's own step and copy ratio
    parameter real K      = 1.0
) (
    input logic   clk,
    input logic   rst_n,
    input logic   trim_en,
    input logic   range_pin,
    input logic   [3:0] en,
    input logic   [3:0] src,
    input logic   measure,
    input integer round
);

  localparam real VTESTER = 1.8;
  localparam real R_LOAD = 200.0e3;
  localparam real TAU = 2000.0;  // ns, 200 kohm and 10 pF
  localparam real TRIM_REF = 0.8;
  localparam real SETTLE_LIMIT = 0.1e-3;
  localparam real NEAR = 0.25e-3;  // a fraction of a millivolt
  localparam real PERIOD = 20000.0;
  localparam real K_P = 0.93;  // away from 1, so that a sourcing output never reads as a sink negated

  logic [4:0] code, trim_code, fuse = 5'd16;
  logic half, comp_clk, comp_en, range, trim_done;
  logic [3:0] sink, source;
  logic comp_out = 1'b0;
  real  vdd = 1.8, temp = 27.0;
  real  iout_a, iout_b, iout_c, iout_d;

  logic [4:0] probe_code;
  logic probe_half, probe_range;
  logic [3:0] probe_sink = 4'b0001, probe_source = 4'b0000;
  real  probe_a, probe_b, probe_c, probe_d;

  rodwell_trim trim (
      .clk,
      .rst_n,
      .trim_en,
      .range_pin,
      .en,
      .src,
      .trim(fuse),
      .comp_out,
      .code,
      .half,
      .comp_clk,
      .comp_en,
      .range,
      .sink,
      .source,
      .trim_code,
      .trim_done
  );

  // part under trim, and a copy that is swept over every code
  if (R_STEP > 0.0) begin : own_step
    rodwell_bias_model #(.R_BODY0(R_BODY), .R_STEP0(R_STEP), .K_COPY(K), .K_P(K_P)) model (
        .vdd, .temp, .code, .half, .range, .sink, .source, .iout_a, .iout_b, .iout_c, .iout_d);
    rodwell_bias_model #(.R_BODY0(R_BODY), .R_STEP0(R_STEP), .K_COPY(K), .K_P(K_P)) probe (
        .vdd, .temp, .code(probe_code), .half(probe_half), .range(probe_range), .sink(probe_sink),
        .source(probe_source), .iout_a(probe_a), .iout_b(probe_b), .iout_c(probe_c), .iout_d(probe_d));
  end else begin : model_step
    rodwell_bias_model #(.R_BODY0(R_BODY), .K_P(K_P)) model (
        .vdd, .temp, .code, .half, .range, .sink, .source, .iout_a, .iout_b, .iout_c, .iout_d);
    rodwell_bias_model #(.R_BODY0(R_BODY), .K_P(K_P)) probe (
        .vdd, .temp, .code(probe_code), .half(probe_half), .range(probe_range), .sink(probe_sink),
        .source(probe_source), .iout_a(probe_a), .iout_b(probe_b), .iout_c(probe_c), .iout_d(probe_d));
  end

  task automatic fail(input string check, input string message);
    rodwell_logic_tb.fail(check, $sformatf("part %0d round %0d at %0.1f us: %s", INDEX, round, $realtime / 1000.0,
                                           message));
  endtask

  // sweep: trim mode, then normal mode in both ranges
  real current_trim[32], current_high[32], current_low[32];
  bit  swept = 0;

  initial begin
    for (int c = 0; c < 32; c++) begin
      probe_code = c;
      {probe_half, probe_range} = 2'b11;
      #0.001 current_trim[c] = probe_a;
      {probe_half, probe_range} = 2'b01;
      #0.001 current_high[c] = probe_a;
      {probe_half, probe_range} = 2'b00;
      #0.001 current_low[c] = probe_a;
    end
    for (int c = 1; c < 32; c++)
      if (!(current_trim[c] < current_trim[c-1]))
        fail("model sweep", $sformatf("current does not fall from code %0d to %0d", c - 1, c));
    swept = 1;
  end

  function automatic real pin_at(input int c);
    return VTESTER - current_trim[c] * R_LOAD;
  endfunction

  // tester pin, first-order lag solved exactly between changes of the current
  real pin_start = VTESTER, pin_target = VTESTER, changed_at = 0.0;

  function automatic real pin_now();
    return pin_target + (pin_start - pin_target) * $exp(-($realtime - changed_at) / TAU);
  endfunction

  // an unknown current (NaN) restarts the pin from the tester rail
  always @(iout_a) begin
    pin_start  = pin_now();
    if (pin_start != pin_start) pin_start = VTESTER;
    changed_at = $realtime;
    pin_target = VTESTER - iout_a * R_LOAD;
  end

  // comparator: decides on the rising comp_clk, holds, cleared while disabled;
  // high for a pin below trim_ref plus offset, that is a current too high
  real offset = 0.0;

  always @(posedge comp_clk or negedge comp_en)
    if (!comp_en) comp_out <= 1'b0;
    else comp_out <= pin_now() < TRIM_REF + offset;

  // offset and best code of each round
  function automatic real magnitude(input int step);
    case (step % 6)
      0: return 0.05e-3;
      1: return 0.2e-3;
      2: return 0.5e-3;
      3: return 1.0e-3;
      4: return 2.0e-3;
      default: return 4.5e-3;
    endcase
  endfunction

  int  expected = 0;
  bit  in_range = 0;

  function automatic int best_code(input real threshold);
    int best = 0;
    for (int c = 0; c < 32; c++) if (pin_at(c) < threshold) best = c;
    return best;
  endfunction

  always @(round) begin
    wait (swept);
    offset = round == 0 ? 0.0 : (round % 2 ? 1.0 : -1.0) * magnitude(INDEX + round);
    expected = best_code(TRIM_REF + offset);
    in_range = pin_at(expected) < TRIM_REF + offset &&
        (expected < 31 || VTESTER - current_high[31] * R_LOAD >= TRIM_REF + offset);
  end

  function automatic real nearest(input real level);
    real distance = 1.0;
    for (int c = 0; c < 32; c++)
      if (magnitude_of(pin_at(c) - level) < distance) distance = magnitude_of(pin_at(c) - level);
    return distance;
  endfunction

  // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so unknowns are found by reduction
  function automatic bit unknown(input logic [22:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real magnitude_of(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // output modes: the pins' own in normal mode, iout_a alone sinking in trim
  typedef enum {OFF, SINKS, SOURCES} mode_t;
  string mode_names[3] = '{"off", "sinking", "sourcing"};

  function automatic mode_t wanted_mode(input int i);
    if (trim_en) begin
      if (i == 0) return SINKS;
      return OFF;
    end
    if (!en[i]) return OFF;
    if (src[i]) return SOURCES;
    return SINKS;
  endfunction

  function automatic real output_current(input int i);
    case (i)
      0: return iout_a;
      1: return iout_b;
      2: return iout_c;
      default: return iout_d;
    endcase
  endfunction

  // the model's current for a mode, at the code and range that trim_en selects
  function automatic real mode_current(input mode_t mode);
    real unit;
    if (mode == OFF) return 0.0;
    if (trim_en) unit = current_trim[code];
    else unit = range_pin ? current_high[fuse] : current_low[fuse];
    return mode == SOURCES ? -K_P * unit : unit;
  endfunction

  function automatic string lines();
    return $sformatf("sink %b, source %b with trim_en %b, en %b, src %b", sink, source, trim_en, en, src);
  endfunction

  // lines and currents against the pins, first fault or an empty string
  function automatic string mode_fault();
    mode_t mode;
    real current, wanted;
    string fault = "";
    if ((^{sink, source, range}) === 1'bx) return {"unknown line: ", lines()};
    if ((sink & source) != 4'b0000) return {"sink and source high together: ", lines()};
    if (range !== (trim_en | range_pin))
      return $sformatf("range %b with trim_en %b, range_pin %b", range, trim_en, range_pin);
    for (int i = 0; i < 4; i++) begin
      mode = wanted_mode(i);
      if ({sink[i], source[i]} !== {mode == SINKS, mode == SOURCES}) begin
        if (fault == "") fault = $sformatf("output %0d not %s: %s", i, mode_names[mode], lines());
        continue;
      end
      if (trim_en && unknown(code)) continue;
      current = output_current(i);
      wanted = mode_current(mode);
      if (current != current || magnitude_of(current - wanted) > 1e-9 * magnitude_of(wanted)) begin
        if (fault == "") fault = $sformatf("output %0d %s reads %0.6f uA, the model gives %0.6f uA (%s)", i,
                                           mode_names[mode], 1e6 * current, 1e6 * wanted, lines());
        continue;
      end
      rodwell_logic_tb.note_mode(mode, trim_en ? 2 : range_pin);
    end
    return fault;
  endfunction

  task automatic check_mode(input string check);
    string fault = mode_fault();
    if (fault != "") fail(check, fault);
  endtask

  // the lines follow the pins at once, and trim_en overrides them at once
  always @(posedge trim_en) #0.001 check_mode("override when trim_en rises");
  always @(negedge trim_en) #0.001 check_mode("pins' mode when trim_en falls");
  always @(en or src or range_pin) #0.001 check_mode(trim_en ? "override through a mode change"
                                                             : "mode after a pin change");

  // search state as the tester sees it
  bit  searching = 0, holding = 0, aborted = 0, flipped = 0;
  int  decisions = 0, last_result = -1;
  logic [4:0] held_code = 5'd0;
  real ended_at = -1.0e12;
  bit [7:0] reported = 0;
  string names[8] = '{"unknown output", "range against trim_en and range_pin", "half against trim_en",
                      "normal-mode code against trim", "trim_done without a result", "trim_code moved while done",
                      "comp_en outside a search", "sink and source high together"};

  task automatic start_search();
    searching = 1;
    holding   = 0;
    aborted   = 0;
    flipped   = 0;
    decisions = 0;
    reported  = 0;
  endtask

  // checks made at every clock edge report once a search
  task automatic fail_once(input int kind, input string message);
    if (!reported[kind]) fail(names[kind], message);
    reported[kind] = 1;
  endtask

  always @(posedge trim_en)
    if (rst_n === 1'b1) begin
      start_search();
      #0.001 if (trim_done !== 1'b0) fail("trim_done at the rising trim_en", "trim_done high after trim_en rose");
    end

  // the synchroniser is cleared too, so an enable held through reset starts a new search
  always @(posedge rst_n) if (trim_en === 1'b1) start_search();

  always @(negedge trim_en)
    if (searching) begin
      searching = 0;
      aborted   = 1;
      ended_at  = $realtime;
    end

  always @(negedge rst_n) begin
    searching = 0;
    holding   = 0;
    ended_at  = $realtime;
    #0.001;
    if ({comp_en, comp_clk, trim_done} !== 3'b000 || trim_code !== 5'd0)
      fail("outputs in reset", $sformatf("comp_en %b, comp_clk %b, trim_done %b, trim_code %b",
                                         comp_en, comp_clk, trim_done, trim_code));
  end

  // the synchroniser lets an aborted search run on for up to three cycles, and those decisions are dropped
  always @(posedge comp_clk) begin
    real seen, settled;
    decisions++;
    if (comp_en !== 1'b1) fail("comp_clk without comp_en", "comp_clk rose with comp_en low");
    if (!searching && !(aborted && $realtime - ended_at <= 3 * PERIOD))
      fail("comp_clk outside a search", "comparator clocked with no search running");
    if (!searching) ;
    else if (half !== 1'b1 || range !== 1'b1 || unknown(code))
      fail("decision outside trim mode", $sformatf("half %b, range %b, code %b", half, range, code));
    else begin
      seen = pin_now();
      settled = pin_at(code);
      if (magnitude_of(seen - settled) > SETTLE_LIMIT)
        fail("pin settled at the decision", $sformatf("pin %0.3f mV from its settled level on code %0d",
                                                      1e3 * (seen - settled), code));
      if ((seen < TRIM_REF + offset) != (settled < TRIM_REF + offset)) flipped = 1;
    end
  end

  // result
  always @(posedge trim_done) begin
    fuse <= trim_code;
    if (rst_n !== 1'b1) ;
    else if (!searching && aborted)
      fail("result after an aborted trim", $sformatf("trim_done rose with trim_code %0d", trim_code));
    else if (!searching) fail("trim_done without a result", "trim_done rose with no search running");
    else begin
      if (decisions != 5) fail("five decisions a trim", $sformatf("trim_done after %0d decisions", decisions));
      // a decision that the settling error alone turned may move the result by one code
      if (trim_code !== expected[4:0]) begin
        if (flipped && (trim_code == expected + 1 || trim_code + 1 == expected))
          $display("note: part %0d round %0d decided within the settling error, code %0d for %0d",
                   INDEX, round, trim_code, expected);
        else fail("trim_code against the best code", $sformatf("trim_code %0d, best code %0d at offset %0.2f mV",
                                                               trim_code, expected, 1e3 * offset));
      end
      rodwell_logic_tb.note_trim(expected, in_range, offset, nearest(TRIM_REF),
                                 nearest(TRIM_REF) < NEAR && nearest(TRIM_REF + offset) < 2 * NEAR,
                                 last_result >= 0 && trim_code != last_result);
      last_result = trim_code;
      searching = 0;
      holding   = 1;
      held_code = trim_code;
      ended_at  = $realtime;
      #1 if (comp_en !== 1'b0) fail("comp_en outside a search", "comp_en still high with the result");
    end
  end

  // outputs at every clock edge, after the logic has moved
  always @(clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (unknown({code, half, comp_clk, comp_en, range, trim_code, trim_done, sink, source}))
        fail_once(0, $sformatf("code %b, half %b, comp_clk %b, comp_en %b, range %b, trim_code %b, trim_done %b, %s",
                               code, half, comp_clk, comp_en, range, trim_code, trim_done, lines()));
      if (range !== (trim_en | range_pin))
        fail_once(1, $sformatf("range %b with trim_en %b, range_pin %b", range, trim_en, range_pin));
      if (half !== trim_en) fail_once(2, $sformatf("half %b with trim_en %b", half, trim_en));
      if (!trim_en && code !== fuse) fail_once(3, $sformatf("code %0d in normal mode with trim %0d", code, fuse));
      if (trim_done === 1'b1 && !holding)
        fail_once(4, aborted ? "trim_done high after an aborted trim" : "trim_done high before the new result");
      if (trim_done === 1'b1 && holding && trim_code !== held_code)
        fail_once(5, $sformatf("trim_code moved from %0d to %0d while done", held_code, trim_code));
      if (comp_en === 1'b1 && !searching && $realtime - ended_at > 3 * PERIOD)
        fail_once(6, "comp_en high with no search running");
    end
    if ((sink & source) != 4'b0000) fail_once(7, {"sink and source high together: ", lines()});
  end

  // normal mode after a trim, fused code through trim[4:0]
  always @(posedge measure) begin
    int  c;
    real target, half_step, tolerance, error;
    string fault;
    c = fuse;
    if (!holding || trim_done !== 1'b1 || trim_code !== held_code)
      fail("result held after the trim", $sformatf("trim_done %b, trim_code %0d", trim_done, trim_code));
    if (code !== fuse || half !== 1'b0 || range !== range_pin)
      fail("normal-mode drive", $sformatf("code %0d, half %b, range %b with trim %0d, range_pin %b",
                                          code, half, range, fuse, range_pin));
    else begin
      target = range_pin ? 5.0e-6 : 1.0e-6;
      fault = mode_fault();
      if (fault != "") fail("model outputs at the fused code", $sformatf("code %0d: %s", c, fault));
      if (in_range && c == expected && wanted_mode(0) == SINKS) begin
        half_step = c < 31 ? (current_trim[c] - current_high[c] > current_high[c] - current_trim[c+1] ?
                              current_trim[c] - current_high[c] : current_high[c] - current_trim[c+1])
                           : current_trim[31] - current_high[31];
        tolerance = 1.02 * half_step / 5.0e-6 + magnitude_of(offset) / (VTESTER - TRIM_REF);
        error = iout_a / target - 1.0;
        if (magnitude_of(error) > tolerance)
          fail("trimmed output against target", $sformatf("%0.3f%% at code %0d in the %0d uA range, allowed %0.3f%%",
                                                          100 * error, c, range_pin ? 5 : 1, 100 * tolerance));
        rodwell_logic_tb.note_error(error, tolerance);
      end
    end
  end

endmodule


module rodwell_logic_tb;

  localparam int COARSE = 96;
  localparam int FINE = 48;
  localparam int PARTS = COARSE + FINE + 4;

  logic   clk = 1'b0, rst_n, trim_en = 1'b0, range_pin = 1'b0, measure = 1'b0;
  logic   [3:0] en = 4'b0001, src = 4'b0000;
  integer round = 0;
  integer failures = 0;

  always #10000 clk = ~clk;

  // failures by check, the first three of each printed
  string checks[40];
  int    counts[40];
  int    kinds = 0;

  task automatic fail(input string check, input string message);
    int kind = 0;
    failures++;
    while (kind < kinds && checks[kind] != check) kind++;
    if (kind == kinds && kinds < 40) begin
      checks[kind] = check;
      counts[kind] = 0;
      kinds++;
    end
    if (kind < kinds) begin
      counts[kind]++;
      if (counts[kind] <= 3) $display("FAIL %s: %s", check, message);
    end
  endtask

  // what the parts cover
  int  in_range_low = 0, in_range_high = 0, middle = 0, out_of_range = 0, changed = 0;
  int  near_positive = 0, near_negative = 0, trims = 0;
  real closest = 1.0, worst_margin = 1.0;
  bit  codes_seen[32];

  task automatic note_trim(input int code, input bit in_range, input real offset, input real from_ref,
                           input bit near, input bit moved);
    trims++;
    codes_seen[code] = 1;
    if (!in_range) out_of_range++;
    else if (code == 0) in_range_low++;
    else if (code == 31) in_range_high++;
    else middle++;
    if (moved) changed++;
    if (from_ref < closest) closest = from_ref;
    if (near) begin
      if (offset > 0.0) near_positive++;
      if (offset < 0.0) near_negative++;
    end
  endtask

  // outputs checked against the model, by mode and by range (2 is trim)
  int  modes_seen[3][3];

  task automatic note_mode(input int mode, input int range_index);
    modes_seen[mode][range_index]++;
  endtask

  task automatic note_error(input real error, input real tolerance);
    real margin = tolerance - (error < 0.0 ? -error : error);
    if (margin < worst_margin) worst_margin = margin;
  endtask

  // parts: a coarse spread over the whole range and beyond, finer than the half step that code 31 needs,
  // a fine one across one code step, and four with their own step and copy ratio
  for (genvar i = 0; i < COARSE; i++) begin : coarse
    rodwell_logic_part #(.INDEX(i), .R_BODY(70.0e3 + i * 2.0e3)) part (.*);
  end
  for (genvar i = 0; i < FINE; i++) begin : fine
    rodwell_logic_part #(.INDEX(COARSE + i), .R_BODY(160.0e3 + i * 100.0)) part (.*);
  end
  rodwell_logic_part #(.INDEX(PARTS - 4), .R_BODY(150.0e3), .R_STEP(3.0e3), .K(1.0)) short_step (.*);
  rodwell_logic_part #(.INDEX(PARTS - 3), .R_BODY(120.0e3), .R_STEP(6.0e3), .K(1.0)) long_step (.*);
  rodwell_logic_part #(.INDEX(PARTS - 2), .R_BODY(180.0e3), .R_STEP(4.44e3), .K(0.92)) low_copy (.*);
  rodwell_logic_part #(.INDEX(PARTS - 1), .R_BODY(190.0e3), .R_STEP(4.44e3), .K(1.08)) high_copy (.*);

  // a spread of en and src patterns from one number
  task automatic set_modes(input int seed);
    {src, en} = 8'((seed * 157 + 91) % 256);
  endtask

  // iout_a sinks for the trimmed target, the other outputs in any mode
  task automatic check_normal_mode();
    repeat (3) @(negedge clk);
    range_pin = 1'b0;
    en[0] = 1'b1;
    src[0] = 1'b0;
    #5000 measure = 1'b1;
    #1000 measure = 1'b0;
    range_pin = 1'b1;
    #5000 measure = 1'b1;
    #1000 measure = 1'b0;
  endtask

  // every combination of en and src in both ranges, on the held result
  task automatic check_every_mode();
    for (int high = 0; high < 2; high++)
      for (int pattern = 0; pattern < 256; pattern++) begin
        range_pin = high;
        {src, en} = 8'(pattern);
        #500 measure = 1'b1;
        #500 measure = 1'b0;
      end
  endtask

  // range_pin, en and src during the search: 0 range low, 1 range high, 2 all changed after each clock edge
  task automatic trim_round(input int number, input int range_mode);
    round = number;
    @(negedge clk);
    range_pin = range_mode == 1;
    set_modes(number);
    trim_en = 1'b1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      if (range_mode == 2) @(posedge clk) #1000 set_modes(number + 2 * cycle + 1);
      @(negedge clk);
      if (range_mode == 2) begin
        range_pin = ~range_pin;
        set_modes(number + 2 * cycle);
      end
    end
    #3000 trim_en = 1'b0;
    check_normal_mode();
  endtask

  initial begin
    // reset before any clock edge, every input driven; rst_n starts unknown, so its fall is an edge
    #1 rst_n = 1'b0;
    #45000 rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // first trim, then a second one on the held result, with offsets of both signs
    trim_round(1, 0);
    trim_round(2, 1);
    trim_round(3, 2);
    trim_round(4, 0);

    // aborts at every cycle of the search and two phases of the clock, each after a held result;
    // trim_en is high across at least one rising clock edge, since the logic cannot see a shorter pulse
    for (int cycles = 1; cycles < 18; cycles++)
      for (int phase = 0; phase < 2; phase++) begin
        round = 5 + phase;
        @(negedge clk);
        set_modes(cycles + 17 * phase);
        trim_en = 1'b1;
        repeat (20) @(negedge clk);
        trim_en = 1'b0;
        repeat (3) @(negedge clk);
        trim_en = 1'b1;
        repeat (cycles) @(negedge clk);
        #(phase ? 7000 : 1000) trim_en = 1'b0;
        repeat (25) @(negedge clk);
      end
    trim_round(7, 0);

    // reset in the middle of a search, trim_en dropped in reset
    for (int cycles = 3; cycles < 15; cycles += 2) begin
      round = 8 + cycles % 3;
      @(negedge clk);
      set_modes(cycles);
      trim_en = 1'b1;
      repeat (cycles) @(negedge clk);
      #4000 rst_n = 1'b0;
      #6000 trim_en = 1'b0;
      #23000 rst_n = 1'b1;
      repeat (25) @(negedge clk);
    end
    trim_round(11, 1);

    // reset in the middle of a search with trim_en held
    round = 12;
    @(negedge clk);
    trim_en = 1'b1;
    repeat (9) @(negedge clk);
    #4000 rst_n = 1'b0;
    #23000 rst_n = 1'b1;
    repeat (22) @(negedge clk);
    trim_en = 1'b0;
    repeat (5) @(negedge clk);
    trim_round(13, 2);
    trim_round(14, 0);

    // every output mode on the held result, then a trim with the pins changing throughout
    check_every_mode();
    trim_round(15, 2);

    // what the parts covered
    if (in_range_low == 0) fail("coverage", "no part trimmed to code 0 within the range");
    if (in_range_high == 0) fail("coverage", "no part trimmed to code 31 within the range");
    if (middle == 0) fail("coverage", "no part trimmed to a middle code");
    if (out_of_range == 0) fail("coverage", "no part beyond either end of the range");
    if (near_positive == 0 || near_negative == 0)
      fail("coverage", "no part near a code boundary with offsets of both signs");
    if (changed == 0) fail("coverage", "no second trim moved a result");
    for (int c = 0; c < 32; c++) if (!codes_seen[c]) fail("coverage", $sformatf("no part trimmed to code %0d", c));
    for (int range_index = 0; range_index < 2; range_index++) begin
      if (modes_seen[0][range_index] == 0 || modes_seen[1][range_index] == 0 || modes_seen[2][range_index] == 0)
        fail("coverage", $sformatf("an output mode never checked in the %0d uA range", range_index ? 5 : 1));
    end
    if (modes_seen[0][2] == 0 || modes_seen[1][2] == 0) fail("coverage", "no output checked in trim");
    $display("%0d parts, %0d trims checked: %0d to code 0, %0d to 31, %0d between, %0d beyond the range",
             PARTS, trims, in_range_low, in_range_high, middle, out_of_range);
    $display("closest pin to trim_ref %0.1f uV; near a boundary with positive offset %0d, negative %0d; %0d moved",
             1e6 * closest, near_positive, near_negative, changed);
    $display("smallest margin of the normal-mode output %0.3f%%", 100 * worst_margin);
    $display("outputs checked against the model: off %0d, sinking %0d, sourcing %0d (1 uA range), %0d, %0d, %0d (5 uA), %0d off and %0d sinking in trim",
             modes_seen[0][0], modes_seen[1][0], modes_seen[2][0], modes_seen[0][1], modes_seen[1][1],
             modes_seen[2][1], modes_seen[0][2], modes_seen[1][2]);
    for (int kind = 0; kind < kinds; kind++) $display("FAIL %0d in all: %s", counts[kind], checks[kind]);
    $display("failures = %0d", failures);
    $display("end of logic bench");
    $finish;
  end

  initial begin
    #200ms;
    $display("logic bench still running at 200 ms");
    $fatal(1, "logic bench did not finish");
  end

endmodule
