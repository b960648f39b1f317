// ---------------------------------------------------------------------------
// hantrim_logic_cosim.sv  Vector-port wrapper for d_cosim
// ---------------------------------------------------------------------------

module hantrim_logic_cosim (
  input  logic [4:0] in,
  output logic [8:0] out
);

  hantrim_logic logic_top (
    .CLK     (in[0]),
    .EN      (in[1]),
    .DONE    (in[2]),
    .SUPOK   (in[3]),
    .CMP     (in[4]),
    .TRIM    (out[5:0]),
    .CAL     (out[6]),
    .RST_CMP (out[7]),
    .VALID   (out[8])
  );

endmodule
