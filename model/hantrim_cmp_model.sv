// ---------------------------------------------------------------------------
// hantrim_cmp_model.sv  Behavioural model of the trim comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hantrim_cmp_model #(
  parameter real DECIDE_NS = 200.0
) (
  input  real        offset_uv,   // op-amp input offset that the trim cancels
  input  real        step_uv,     // input-referred trim step
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       rst_cmp,
  output logic       cmp
);

  // ------------------------------------------------------------ residual offset

  real  residual_uv;
  logic too_high;

  assign residual_uv = offset_uv + step_uv * (real'(trim) - 32.0);
  assign too_high    = residual_uv > 0.0;

  // ------------------------------------------------------------ decision window

  // The window opens DECIDE_NS after RST_CMP falls with CAL high, and any
  // change of either closes it at once.
  logic decided;

  always begin : window
    decided = 1'b0;
    wait (cal === 1'b1 && rst_cmp === 1'b0);
    fork : integrate
      #(DECIDE_NS) decided = 1'b1;
    join_none
    @(cal or rst_cmp);
    disable integrate;
  end

  // ------------------------------------------------------------ output

  // Outside the window the model answers the inverted decision. An X would
  // read as false in the sequencer's if, so an early sample would keep every
  // bit and pass whenever keeping was right. The inverted answer makes every
  // early sample wrong.
  assign cmp = $isunknown(trim) ? 1'bx : (decided ? too_high : !too_high);

endmodule
