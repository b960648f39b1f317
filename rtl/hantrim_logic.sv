// ---------------------------------------------------------------------------
// hantrim_logic.sv  Calibration logic top with READY synchroniser
// ---------------------------------------------------------------------------

module hantrim_logic (
  input  logic       CLK,
  input  logic       EN,
  input  logic       DONE,
  input  logic       SUPOK,
  input  logic       CMP,
  output logic [5:0] TRIM,
  output logic       CAL,
  output logic       RST_CMP,
  output logic       VALID
);

  // ------------------------------------------------------------ READY synchroniser

  // DONE and SUPOK come from the analog domain with no relation to CLK. They
  // are combined ahead of the first flop so that one synchroniser serves
  // both, and a skew between them costs at most one clock.
  logic [1:0] ready_sync;

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) ready_sync <= '0;
    else     ready_sync <= {ready_sync[0], DONE & SUPOK};
  end

  // ------------------------------------------------------------ sequencer

  hantrim_cal cal_fsm (
    .CLK     (CLK),
    .EN      (EN),
    .READY   (ready_sync[1]),
    .CMP     (CMP),
    .TRIM    (TRIM),
    .CAL     (CAL),
    .RST_CMP (RST_CMP),
    .VALID   (VALID)
  );

endmodule
