// ---------------------------------------------------------------------------
// hantrim_cal.sv  Offset calibration SAR sequencer
// ---------------------------------------------------------------------------

module hantrim_cal (
  input  logic       CLK,
  input  logic       EN,
  input  logic       READY,
  input  logic       CMP,
  output logic [5:0] TRIM,
  output logic       CAL,
  output logic       RST_CMP,
  output logic       VALID
);

  // ------------------------------------------------------------ constants

  localparam logic [5:0] MID_CODE     = 6'b100000;
  localparam logic [4:0] SETTLE_LAST  = 5'd31;
  localparam logic [4:0] PREP_LAST    = 5'd3;
  localparam logic [6:0] HOLD_LAST    = 7'd31;
  localparam logic [2:0] BIT_MSB      = 3'd5;
  localparam logic [1:0] PHASE_SAMPLE = 2'd2;
  localparam logic [1:0] PHASE_LAST   = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PREP,
    SEARCH,
    CLOSE,
    HOLD,
    LOCKED
  } state_t;

  // ------------------------------------------------------------ registers

  state_t     state,        state_next;
  logic [4:0] settle_count, settle_next;
  logic [6:0] hold_count,   hold_next;
  logic [2:0] bit_index,    bit_next;
  logic [1:0] phase,        phase_next;
  logic [5:0] code,         code_next;
  logic       cal,          cal_next;
  logic       rst_cmp,      rst_cmp_next;
  logic       valid,        valid_next;

  logic [5:0] bit_mask;

  assign bit_mask = 6'b000001 << bit_index;

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      state        <= IDLE;
      settle_count <= '0;
      hold_count   <= '0;
      bit_index    <= BIT_MSB;
      phase        <= '0;
      code         <= MID_CODE;
      cal          <= 1'b0;
      rst_cmp      <= 1'b0;
      valid        <= 1'b0;
    end else begin
      state        <= state_next;
      settle_count <= settle_next;
      hold_count   <= hold_next;
      bit_index    <= bit_next;
      phase        <= phase_next;
      code         <= code_next;
      cal          <= cal_next;
      rst_cmp      <= rst_cmp_next;
      valid        <= valid_next;
    end
  end

  // ------------------------------------------------------------ next state

  // Outputs are registered so that the analog switches never see a decode
  // glitch. Each branch therefore sets the values for the clock that follows.
  always_comb begin
    state_next   = state;
    settle_next  = settle_count;
    hold_next    = hold_count;
    bit_next     = bit_index;
    phase_next   = phase;
    code_next    = code;
    cal_next     = cal;
    rst_cmp_next = rst_cmp;
    valid_next   = valid;

    if (!READY) begin
      // READY lost at any point restarts from mid code
      state_next   = IDLE;
      settle_next  = '0;
      hold_next    = '0;
      bit_next     = BIT_MSB;
      phase_next   = '0;
      code_next    = MID_CODE;
      cal_next     = 1'b0;
      rst_cmp_next = 1'b0;
      valid_next   = 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state_next   = SETTLE;
          settle_next  = '0;
          code_next    = MID_CODE;
        end

        // The loop stays closed while it settles, so that the hold
        // capacitor captures G2 at its working point when CAL rises. At
        // ff_hot READY comes near the start-up peak, and 8 clocks held G2
        // 23 mV off its working point. The longer settle is paid for by a
        // 32-clock HOLD instead of 72, since the loop now closes near its
        // working point.
        SETTLE: begin
          settle_next = settle_count + 5'd1;
          if (settle_count == SETTLE_LAST) begin
            state_next   = PREP;
            settle_next  = '0;
            cal_next     = 1'b1;
            rst_cmp_next = 1'b1;
          end
        end

        // inputs to VCM, comparator in reset
        PREP: begin
          settle_next = settle_count + 5'd1;
          if (settle_count == PREP_LAST) begin
            // first trial is bit 5 alone, which is the mid code
            state_next = SEARCH;
            bit_next   = BIT_MSB;
            phase_next = '0;
            code_next  = MID_CODE;
          end
        end

        SEARCH: begin
          phase_next   = phase + 2'd1;
          rst_cmp_next = 1'b0;
          if (phase == PHASE_SAMPLE && CMP) begin
            // trial code too high
            code_next = code & ~bit_mask;
          end
          if (phase == PHASE_LAST) begin
            rst_cmp_next = 1'b1;
            if (bit_index == 3'd0) begin
              state_next = CLOSE;
            end else begin
              bit_next  = bit_index - 3'd1;
              code_next = code | (bit_mask >> 1);
            end
          end
        end

        CLOSE: begin
          state_next   = HOLD;
          hold_next    = '0;
          cal_next     = 1'b0;
          rst_cmp_next = 1'b0;
        end

        HOLD: begin
          hold_next = hold_count + 7'd1;
          if (hold_count == HOLD_LAST) begin
            state_next = LOCKED;
            valid_next = 1'b1;
          end
        end

        LOCKED: begin
          valid_next = 1'b1;
        end

        default: begin
          state_next   = IDLE;
          code_next    = MID_CODE;
          cal_next     = 1'b0;
          rst_cmp_next = 1'b0;
          valid_next   = 1'b0;
        end
      endcase
    end
  end

  // ------------------------------------------------------------ outputs

  assign TRIM    = code;
  assign CAL     = cal;
  assign RST_CMP = rst_cmp;
  assign VALID   = valid;

endmodule
