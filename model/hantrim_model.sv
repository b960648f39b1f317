// ---------------------------------------------------------------------------
// hantrim_model.sv  Real-number model of the Hantrim reference
// ---------------------------------------------------------------------------

module hantrim_model #(
  // pnp array, fitted at the corner
  parameter real T0_C        = 27.0,
  parameter real LN_IS0      = -39.5,
  parameter real XTI         = 5.0,
  parameter real EG          = 1.125,
  parameter real N0          = 1.0,
  parameter real N1          = 0.0,
  parameter real AREA_RATIO  = 8.0,

  // resistor array
  parameter real R3_0        = 18.0e3,
  parameter real R3_TC1      = 0.0,
  parameter real R3_TC2      = 0.0,
  parameter real RATIO       = 9.67,
  parameter real KDIV        = 0.9722,

  // offset path and trim
  parameter real GAIN        = -27.0,
  parameter real VIN_CODE0   = -2.4e-3,
  parameter real VIN_CODE32  = 0.0,
  parameter real VIN_CODE63  = 2.4e-3,

  // supply
  parameter real VDD0        = 1.8,
  parameter real SUPPLY_GAIN = 0.0,

  // wake timeline
  parameter real READY_US    = 8.0,
  parameter real TAU_US      = 1.0,
  parameter real CLOCK_NS    = 125.0
) (
  input  real        temperature_c,
  input  real        vdda,
  input  real        wake_us,
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       rst_cmp,
  output real        vref,
  output logic       cmp,
  output logic       valid
);

  // ------------------------------------------------------------ constants

  localparam real BOLTZMANN_Q = 8.617333e-5;  // k/q in V/K
  localparam real KELVIN      = 273.15;

  // Clocks from READY to VALID: two synchroniser flops, IDLE, 32 of
  // settle, 4 of preparation, six bits of four, CLOSE and 32 of hold.
  localparam int  CLOSE_CLOCKS = 2 + 1 + 32 + 4 + 24 + 1;
  localparam int  VALID_CLOCKS = CLOSE_CLOCKS + 32;

  // ------------------------------------------------------------ core

  function automatic real ideality(input real kelvin);
    return N0 + N1 * (kelvin - (T0_C + KELVIN));
  endfunction

  function automatic real ln_saturation(input real kelvin);
    real t0;
    t0 = T0_C + KELVIN;
    return LN_IS0 + XTI * $ln(kelvin / t0) - EG / BOLTZMANN_Q * (1.0 / kelvin - 1.0 / t0);
  endfunction

  function automatic real r3_at(input real kelvin);
    real delta;
    delta = kelvin - (T0_C + KELVIN);
    return R3_0 * (1.0 + R3_TC1 * delta + R3_TC2 * delta * delta);
  endfunction

  // VBG with the taps balanced: VEB1 at the loop current plus the PTAT
  // term of the design's area ratio, scaled by R/R3
  function automatic real vbg_balanced(input real celsius);
    real kelvin, thermal, n, delta_veb, current, veb1;
    kelvin    = celsius + KELVIN;
    thermal   = BOLTZMANN_Q * kelvin;
    n         = ideality(kelvin);
    delta_veb = n * thermal * $ln(AREA_RATIO);
    current   = delta_veb / r3_at(kelvin);
    veb1      = n * thermal * ($ln(current) - ln_saturation(kelvin));
    return veb1 + RATIO * delta_veb;
  endfunction

  // ------------------------------------------------------------ trim

  // tap difference that the loop settles at for a code, piecewise linear
  // through the codes 0, 32 and 63
  function automatic real vin_at(input int code);
    if (code <= 32)
      return VIN_CODE0 + (VIN_CODE32 - VIN_CODE0) * code / 32.0;
    else
      return VIN_CODE32 + (VIN_CODE63 - VIN_CODE32) * (code - 32) / 31.0;
  endfunction

  function automatic real vref_settled(input real celsius, input real supply, input int code);
    return KDIV * (vbg_balanced(celsius) + GAIN * vin_at(code))
           + SUPPLY_GAIN * (supply - VDD0);
  endfunction

  // ------------------------------------------------------------ comparator

  // During CAL the comparator sees the residual offset at the trial code.
  real offset_uv, step_uv;

  assign offset_uv = VIN_CODE32 * 1.0e6;
  assign step_uv   = (VIN_CODE63 - VIN_CODE0) / 63.0 * 1.0e6;

  hantrim_cmp_model comparator (
    .offset_uv (offset_uv),
    .step_uv   (step_uv),
    .trim      (trim),
    .cal       (cal),
    .rst_cmp   (rst_cmp),
    .cmp       (cmp)
  );

  // ------------------------------------------------------------ wake

  // Start-up brings VREF to its mid-code value by READY. CAL holds G2, so
  // VREF keeps that value through the search, and the loop then settles to
  // the final code with the closed-loop time constant. The trim input is
  // read as the final code once the search has closed.
  real close_us, valid_us, mid_v, final_v;

  assign close_us = READY_US + CLOSE_CLOCKS * CLOCK_NS * 1.0e-3;
  assign valid_us = READY_US + VALID_CLOCKS * CLOCK_NS * 1.0e-3;

  always @* begin
    mid_v   = vref_settled(temperature_c, vdda, 32);
    final_v = vref_settled(temperature_c, vdda, int'(trim));

    if (wake_us < READY_US)
      vref = mid_v * wake_us / READY_US;
    else if (wake_us < close_us)
      vref = mid_v;
    else
      vref = final_v + (mid_v - final_v) * $exp(-(wake_us - close_us) / TAU_US);

    valid = wake_us >= valid_us;
  end

endmodule
