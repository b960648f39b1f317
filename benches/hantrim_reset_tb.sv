// ---------------------------------------------------------------------------
// hantrim_reset_tb.sv  Unknown outputs of the calibration logic after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hantrim_reset_tb;

  // ------------------------------------------------------------ timing

  localparam real PERIOD_NS   = 125.0;
  localparam int  VALID_LIMIT = 200;

  // ------------------------------------------------------------ logic and comparator

  logic       CLK;
  logic       EN;
  logic       DONE;
  logic       SUPOK;
  logic       CMP;
  logic [5:0] TRIM;
  logic       CAL;
  logic       RST_CMP;
  logic       VALID;

  real        offset_uv = -430.0;
  real        step_uv   = 78.0;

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

  hantrim_cmp_model comparator (
    .offset_uv (offset_uv),
    .step_uv   (step_uv),
    .trim      (TRIM),
    .cal       (CAL),
    .rst_cmp   (RST_CMP),
    .cmp       (CMP)
  );

  // ------------------------------------------------------------ clock

  // CLK is unknown for the first 20 ns, as at power-up
  initial begin
    CLK = 1'bx;
    #20 CLK = 1'b0;
    forever #(PERIOD_NS / 2.0) CLK = ~CLK;
  end

  // ------------------------------------------------------------ unknown outputs

  int unknown_outputs = 0;

  // Counts the edges from the first after EN rises to the one that raises
  // VALID at which any output is X or Z.
  task automatic count_to_valid(input string name);
    int edges;
    edges = 0;
    do begin
      @(posedge CLK);
      #1;
      edges++;
      if ($isunknown({TRIM, CAL, RST_CMP, VALID})) begin
        unknown_outputs++;
        $display("unknown output in %s, edge %0d: TRIM %b CAL %b RST_CMP %b VALID %b",
                 name, edges, TRIM, CAL, RST_CMP, VALID);
      end
      if (edges > VALID_LIMIT) $fatal(1, "%s: VALID not high %0d edges after EN rose", name, VALID_LIMIT);
    end while (VALID !== 1'b1);
  endtask

  // ------------------------------------------------------------ sequence

  initial begin
    EN    = 1'bx;
    DONE  = 1'bx;
    SUPOK = 1'bx;

    // power-up, READY after EN
    #7   EN    = 1'b0;
    #23  DONE  = 1'b0;
         SUPOK = 1'b0;
    #517 EN    = 1'b1;
    fork
      #1381 SUPOK = 1'b1;
      #1402 DONE  = 1'b1;
      count_to_valid("power-up");
    join

    // EN low during a search, back with READY high
    #731 DONE = 1'b0;
    #913 DONE = 1'b1;
    #5300 if (CAL !== 1'b1) $fatal(1, "EN low meant during a search, CAL %b", CAL);
    EN = 1'b0;
    #263  EN  = 1'b1;
    count_to_valid("EN low during a search");

    // EN low for less than a clock after VALID
    #731 EN = 1'b0;
    #41  EN = 1'b1;
    count_to_valid("short EN low after VALID");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
