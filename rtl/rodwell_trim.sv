module rodwell_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       range_pin,
    input  logic [3:0] en,
    input  logic [3:0] src,
    input  logic [4:0] trim,
    input  logic       comp_out,
    output logic [4:0] code,
    output logic       half,
    output logic       comp_clk,
    output logic       comp_en,
    output logic       range,
    output logic [3:0] sink,
    output logic [3:0] source,
    output logic [4:0] trim_code,
    output logic       trim_done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WAIT,
    COMPARE
  } state_t;

  state_t     state;
  logic [1:0] enable_sync;
  logic       enable_last;
  logic       settle_count;
  logic [2:0] bit_index;
  logic [4:0] sar;
  logic [4:0] result;
  logic       done;

  wire enable = enable_sync[1];
  wire start = enable & ~enable_last;

  // trim_en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      enable_last <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], trim_en};
      enable_last <= enable;
    end
  end

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= 1'b0;
      bit_index    <= 3'd0;
      sar          <= 5'd0;
      result       <= 5'd0;
      done         <= 1'b0;
      comp_en      <= 1'b0;
      comp_clk     <= 1'b0;
    end else if (start) begin
      state        <= SETTLE;
      settle_count <= 1'b1;
      bit_index    <= 3'd4;
      sar          <= 5'd0;
      result       <= 5'd0;
      done         <= 1'b0;
      comp_en      <= 1'b1;
      comp_clk     <= 1'b0;
    end else if (!(enable && trim_en) && state != IDLE) begin
      // the raw trim_en stops the search in the cycle it falls, since the string already
      // follows trim[4:0] and a decision taken then would be on the fused code
      state    <= IDLE;
      sar      <= 5'd0;
      comp_en  <= 1'b0;
      comp_clk <= 1'b0;
    end else begin
      // an old result is withdrawn at the first edge of a new trim_en, before the synchroniser sees it
      if (trim_en && !enable_last) done <= 1'b0;
      case (state)
        SETTLE: begin
          settle_count <= 1'b0;
          if (!settle_count) begin
            sar[bit_index] <= 1'b1;
            state          <= WAIT;
          end
        end

        WAIT: begin
          comp_clk <= 1'b1;
          state    <= COMPARE;
        end

        COMPARE: begin
          comp_clk       <= 1'b0;
          sar[bit_index] <= comp_out;
          if (bit_index == 3'd0) begin
            result  <= {sar[4:1], comp_out};
            done    <= 1'b1;
            comp_en <= 1'b0;
            state   <= IDLE;
          end else begin
            sar[bit_index-1] <= 1'b1;
            bit_index        <= bit_index - 3'd1;
            state            <= WAIT;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // outputs
  assign code      = trim_en ? sar : trim;
  assign half      = trim_en;
  assign range     = range_pin | trim_en;
  assign trim_code = result;

  // output modes, overridden in trim so that iout_a alone sinks into the tester load
  assign sink   = trim_en ? 4'b0001 : en & ~src;
  assign source = trim_en ? 4'b0000 : en & src;

  // a raw trim_en hides the old result until the synchroniser has seen it and the search has restarted
  assign trim_done = done & (enable_last | ~trim_en);

endmodule
