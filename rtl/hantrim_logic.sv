// ---------------------------------------------------------------------------
// hantrim_logic.sv  Calibration logic top with synchronisers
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

  // ------------------------------------------------------------ reset synchroniser

  // EN low clears both flops at once. The release is taken through them on
  // CLK, so every flop of the sequencer leaves reset on the same edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) reset_sync <= '0;
    else     reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ------------------------------------------------------------ READY synchroniser

  // DONE and SUPOK come from the analog domain with no relation to CLK. They
  // are combined ahead of the first flop so that one synchroniser serves
  // both, and a skew between them costs at most one clock.
  logic [1:0] ready_sync;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) ready_sync <= '0;
    else          ready_sync <= {ready_sync[0], DONE & SUPOK};
  end

  // ------------------------------------------------------------ sequencer

  hantrim_cal cal_fsm (
    .CLK     (CLK),
    .EN      (reset_n),
    .READY   (ready_sync[1]),
    .CMP     (CMP),
    .TRIM    (TRIM),
    .CAL     (CAL),
    .RST_CMP (RST_CMP),
    .VALID   (VALID)
  );

endmodule
