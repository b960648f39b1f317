// ---------------------------------------------------------------------------
// hantrim_fsm_tb.sv  Self-checking search testbench of the calibration logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hantrim_fsm_tb;

  // ------------------------------------------------------------ timing

  localparam real PERIOD_NS  = 125.0;
  localparam real STEP_UV    = 78.0;
  localparam real DECIDE_NS  = 200.0;

  // Clock edges are counted from the event that starts a search, the first
  // edge after it being edge 1. From READY the synchroniser takes two edges
  // and the sequencer leaves IDLE on the third. EN adds the two edges of the
  // reset synchroniser.
  localparam int READY_TO_CAL = 35;
  localparam int EN_TO_CAL    = 37;
  localparam int READY_LOSS   = 3;
  localparam int CAL_CLOCKS   = 29;
  localparam int HOLD_CLOCKS  = 32;
  localparam int PREP_CLOCKS  = 4;
  localparam int BIT_CLOCKS   = 4;
  localparam int IDLE_CLOCKS  = 6;

  localparam logic [5:0] MID_CODE = 6'd32;

  typedef enum int {START_READY, START_EN} start_t;
  typedef enum int {DROP_NONE, DROP_DONE, DROP_SUPOK, DROP_EN} drop_t;

  // ------------------------------------------------------------ logic and comparator

  logic       CLK = 1'b0;
  logic       EN;
  logic       DONE;
  logic       SUPOK;
  logic       CMP;
  logic [5:0] TRIM;
  logic       CAL;
  logic       RST_CMP;
  logic       VALID;

  real        offset_uv = 0.0;
  real        step_uv   = STEP_UV;

  hantrim_logic dut (
    .CLK     (CLK),
    .EN      (EN),
    .DONE    (DONE),
    .SUPOK   (SUPOK),
    .CMP     (CMP),
    .TRIM    (TRIM),
    .CAL     (CAL),
    .RST_CMP (RST_CMP),
    .VALID   (VALID)
  );

  hantrim_cmp_model #(.DECIDE_NS(DECIDE_NS)) comparator (
    .offset_uv (offset_uv),
    .step_uv   (step_uv),
    .trim      (TRIM),
    .cal       (CAL),
    .rst_cmp   (RST_CMP),
    .cmp       (CMP)
  );

  // ------------------------------------------------------------ clock

  logic clock_on = 1'b1;

  always begin
    #(PERIOD_NS / 2.0);
    if (clock_on) CLK = ~CLK;
  end

  // ------------------------------------------------------------ failure log

  int    failures = 0;
  string scenario = "power-up";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", scenario, what);
  endtask

  // ------------------------------------------------------------ output changes off the clock

  // Every output is registered, so it may only move on a rising CLK edge or
  // at once when EN falls. Reported once a search.
  realtime last_edge_ns = -1.0;
  realtime en_fall_ns   = -1.0;
  bit      off_edge_seen;

  always @(posedge CLK) last_edge_ns = $realtime;
  always @(negedge EN)  en_fall_ns   = $realtime;

  always @(TRIM or CAL or RST_CMP or VALID) begin
    if ($realtime != last_edge_ns && $realtime != en_fall_ns && !off_edge_seen) begin
      off_edge_seen = 1'b1;
      fail($sformatf("outputs moved at %0.3f ns, away from CLK and EN", $realtime));
    end
  end

  // ------------------------------------------------------------ asynchronous phase

  // DONE, SUPOK and EN change 6 to 121 ns after a CLK edge, from a fixed seed
  int seed = 20467;

  task automatic async_wait();
    real phase_ns;
    phase_ns = 5.0 + 115.0 * real'($unsigned($random(seed)) % 10000) / 10000.0;
    #(phase_ns);
  endtask

  task automatic next_edge();
    @(posedge CLK);
    #1;
  endtask

  // ------------------------------------------------------------ ideal search

  function automatic real residual(input real offset, input int code);
    return offset + STEP_UV * real'(code - 32);
  endfunction

  function automatic int ideal_code(input real offset);
    for (int code = 63; code >= 0; code--)
      if (residual(offset, code) <= 0.0) return code;
    return 0;
  endfunction

  // Trial and resolved codes of the SAR with ideal decisions, MSB first
  int trial    [6];
  int resolved [6];

  task automatic plan_search(input real offset);
    int code;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial[bit_index] = code | (1 << bit_index);
      if (residual(offset, trial[bit_index]) <= 0.0) code = trial[bit_index];
      resolved[bit_index] = code;
    end
  endtask

  // ------------------------------------------------------------ expected outputs

  // Outputs after edge k of a search whose CAL rises on edge lead
  typedef struct packed {
    logic [5:0] trim;
    logic       cal;
    logic       rst_cmp;
    logic       valid;
  } outputs_t;

  localparam outputs_t RESET_OUTPUTS = {MID_CODE, 1'b0, 1'b0, 1'b0};

  function automatic outputs_t expected(input int k, input int lead);
    outputs_t out;
    int n, bit_index, phase;
    out = RESET_OUTPUTS;
    n   = k - lead;
    if (n < 0) return out;

    if (n < CAL_CLOCKS) begin
      out.cal     = 1'b1;
      out.rst_cmp = (n <= PREP_CLOCKS) || (n % BIT_CLOCKS == 0);
      if (n >= PREP_CLOCKS && n < CAL_CLOCKS - 1) begin
        bit_index = 5 - (n - PREP_CLOCKS) / BIT_CLOCKS;
        phase     = (n - PREP_CLOCKS) % BIT_CLOCKS;
        out.trim  = (phase < 3) ? trial[bit_index] : resolved[bit_index];
      end else if (n == CAL_CLOCKS - 1) begin
        out.trim = resolved[0];
      end
      return out;
    end

    out.trim  = resolved[0];
    out.valid = (n >= CAL_CLOCKS + HOLD_CLOCKS);
    return out;
  endfunction

  function automatic outputs_t observed();
    return {TRIM, CAL, RST_CMP, VALID};
  endfunction

  // First mismatch of each output in one search
  bit mismatch_trim, mismatch_cal, mismatch_rst_cmp, mismatch_valid;

  task automatic compare(input int k, input outputs_t want, input string when);
    outputs_t got;
    got = observed();
    if (got.trim !== want.trim && !mismatch_trim) begin
      mismatch_trim = 1'b1;
      fail($sformatf("TRIM %s edge %0d read %0d, expected %0d", when, k, got.trim, want.trim));
    end
    if (got.cal !== want.cal && !mismatch_cal) begin
      mismatch_cal = 1'b1;
      fail($sformatf("CAL %s edge %0d read %b, expected %b", when, k, got.cal, want.cal));
    end
    if (got.rst_cmp !== want.rst_cmp && !mismatch_rst_cmp) begin
      mismatch_rst_cmp = 1'b1;
      fail($sformatf("RST_CMP %s edge %0d read %b, expected %b", when, k, got.rst_cmp, want.rst_cmp));
    end
    if (got.valid !== want.valid && !mismatch_valid) begin
      mismatch_valid = 1'b1;
      fail($sformatf("VALID %s edge %0d read %b, expected %b", when, k, got.valid, want.valid));
    end
  endtask

  // ------------------------------------------------------------ one search

  // Starts a search by raising READY or EN at an asynchronous time, follows
  // it edge by edge and drops DONE, SUPOK or EN after edge drop_k. With
  // DROP_NONE the search runs past VALID, is measured, and is then left by
  // dropping DONE or SUPOK, so that every search ends in reset.
  task automatic run_search(input start_t start, input real offset, input drop_t drop,
                            input int drop_k, input bit stop_clock);
    int lead, cal_rise_k, cal_fall_k, valid_k, final_code;
    outputs_t held;

    mismatch_trim    = 1'b0;
    mismatch_cal     = 1'b0;
    mismatch_rst_cmp = 1'b0;
    mismatch_valid   = 1'b0;
    off_edge_seen    = 1'b0;
    offset_uv        = offset;
    plan_search(offset);

    lead = (start == START_EN) ? EN_TO_CAL : READY_TO_CAL;
    if (drop == DROP_NONE) begin
      if ($unsigned($random(seed)) % 2) drop = DROP_DONE;
      else                               drop = DROP_SUPOK;
      drop_k = lead + CAL_CLOCKS + HOLD_CLOCKS + 3;
    end

    // start
    async_wait();
    if (start == START_EN) begin
      EN = 1'b1;
    end else begin
      DONE  = 1'b1;
      SUPOK = 1'b1;
    end

    cal_rise_k = -1;
    cal_fall_k = -1;
    valid_k    = -1;

    // follow the search
    for (int k = 1; k <= drop_k; k++) begin
      next_edge();
      compare(k, expected(k, lead), "after");
      if (CAL === 1'b1 && cal_rise_k < 0) cal_rise_k = k;
      if (CAL === 1'b0 && cal_rise_k > 0 && cal_fall_k < 0) cal_fall_k = k;
      if (VALID === 1'b1 && valid_k < 0) begin
        valid_k    = k;
        final_code = TRIM;
      end

      if (stop_clock && k == lead + CAL_CLOCKS + HOLD_CLOCKS + 1) begin
        // clock stopped low after VALID, comparator moved, outputs held
        @(negedge CLK);
        clock_on = 1'b0;
        held     = observed();
        #(2000.0);
        offset_uv = -offset;
        #(20000.0);
        if (observed() !== held) fail("outputs moved while the clock was stopped");
        offset_uv = offset;
        #(1000.0);
        clock_on = 1'b1;
        next_edge();
        if (observed() !== held) fail("outputs moved on the first edge after the clock restarted");
      end
    end

    // drop
    async_wait();
    case (drop)
      DROP_EN: begin
        EN = 1'b0;
        #0.5;
        compare(drop_k, RESET_OUTPUTS, "at once on EN falling after");
      end
      DROP_DONE:  DONE  = 1'b0;
      DROP_SUPOK: SUPOK = 1'b0;
      default: ;
    endcase

    if (drop != DROP_EN) begin
      for (int k = drop_k + 1; k < drop_k + READY_LOSS; k++) begin
        next_edge();
        compare(k, expected(k, lead), "with READY lost, before");
      end
    end

    for (int k = drop_k + READY_LOSS; k < drop_k + READY_LOSS + IDLE_CLOCKS; k++) begin
      next_edge();
      compare(k, RESET_OUTPUTS, "held in reset after");
    end

    // measure a search that reached VALID
    if (drop_k >= lead + CAL_CLOCKS + HOLD_CLOCKS) begin
      if (cal_rise_k != lead)
        fail($sformatf("CAL rose on edge %0d after the start, expected %0d", cal_rise_k, lead));
      if (cal_fall_k - cal_rise_k != CAL_CLOCKS)
        fail($sformatf("CAL high for %0d clocks, expected %0d", cal_fall_k - cal_rise_k, CAL_CLOCKS));
      if (valid_k < 0)
        fail("VALID never rose");
      else if (valid_k - cal_fall_k != HOLD_CLOCKS)
        fail($sformatf("VALID rose %0d clocks after CAL fell, expected %0d", valid_k - cal_fall_k, HOLD_CLOCKS));
      if (valid_k >= 0 && final_code != ideal_code(offset))
        fail($sformatf("final code %0d, ideal %0d", final_code, ideal_code(offset)));
    end
  endtask

  // ------------------------------------------------------------ offsets

  // Both signs, codes 0 and 63 with and without a tie, ties at 32 and 42,
  // and offsets beyond both ends of the range
  real offsets [16] = '{
    1000.0, -1000.0, 10.0, -10.0, 0.0, -780.0, 1250.0, -2000.0,
    31.5 * STEP_UV, -31.2 * STEP_UV, 32.0 * STEP_UV, -31.0 * STEP_UV,
    3000.0, -3000.0, 1.0e5, -1.0e5
  };

  function automatic string drop_name(input drop_t drop);
    case (drop)
      DROP_DONE:  return "DONE";
      DROP_SUPOK: return "SUPOK";
      DROP_EN:    return "EN";
      default:    return "nothing";
    endcase
  endfunction

  // ------------------------------------------------------------ sequence

  start_t next_start;
  drop_t  drop;
  int     last_edge;

  initial begin
    EN    = 1'bx;
    DONE  = 1'b0;
    SUPOK = 1'b0;

    // power-up with EN low, then EN high with READY low
    #1 EN = 1'b0;
    #1 compare(0, RESET_OUTPUTS, "with EN low before");
    repeat (4) next_edge();
    async_wait();
    EN = 1'b1;
    for (int k = 1; k <= 50; k++) begin
      next_edge();
      compare(k, RESET_OUTPUTS, "with READY low,");
    end

    // SUPOK ahead of DONE, so the later one starts the search
    scenario = "SUPOK ahead of DONE";
    next_edge();
    #3 SUPOK = 1'b1;
    run_search(START_READY, 1000.0, DROP_DONE, READY_TO_CAL + CAL_CLOCKS + HOLD_CLOCKS + 2, 1'b0);

    // final code over the offsets and over every code
    foreach (offsets[index]) begin
      scenario = $sformatf("offset %0.1f uV", offsets[index]);
      run_search(START_READY, offsets[index], DROP_NONE, 0, 1'b0);
    end

    for (int code = 0; code < 64; code++) begin
      scenario = $sformatf("offset %0.1f uV for code %0d", (31.5 - code) * STEP_UV, code);
      run_search(START_READY, (31.5 - code) * STEP_UV, DROP_NONE, 0, 1'b0);
    end

    // clock stopped after VALID
    scenario = "clock stopped after VALID";
    run_search(START_READY, -1000.0, DROP_NONE, 0, 1'b1);

    // READY lost after every edge of a search, then a whole search from mid code
    last_edge = READY_TO_CAL + CAL_CLOCKS + HOLD_CLOCKS + 2;
    for (int k = 1; k <= last_edge; k++) begin
      if (k % 2) drop = DROP_DONE;
      else       drop = DROP_SUPOK;
      scenario = $sformatf("%s low after edge %0d", drop_name(drop), k);
      run_search(START_READY, offsets[k % $size(offsets)], drop, k, 1'b0);
      scenario = $sformatf("search after %s returned", drop_name(drop));
      run_search(START_READY, offsets[(k + 5) % $size(offsets)], DROP_NONE, 0, 1'b0);
    end

    // EN low after every edge, then a wake by EN with READY high
    next_start = START_READY;
    for (int k = 1; k <= last_edge + 2; k++) begin
      scenario = $sformatf("EN low after edge %0d", k);
      run_search(next_start, offsets[k % $size(offsets)], DROP_EN, k, 1'b0);
      scenario = "wake by EN with READY high";
      run_search(START_EN, offsets[(k + 3) % $size(offsets)], DROP_EN,
                 EN_TO_CAL + CAL_CLOCKS + HOLD_CLOCKS + 2, 1'b0);
      next_start = START_EN;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
