// ---------------------------------------------------------------------------
// hantrim_model_tb.sv  Model runs at fixed codes and through the search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hantrim_model_tb;

  // ------------------------------------------------------------ model

  real        temperature_c = 27.0;
  real        vdda          = 1.8;
  real        wake_us       = 0.0;
  logic [5:0] trim;
  logic       cal, rst_cmp;
  real        vref;
  logic       cmp, valid;

  hantrim_model #(
`include "hantrim_model_params.svh"
  ) model (
    .temperature_c (temperature_c),
    .vdda          (vdda),
    .wake_us       (wake_us),
    .trim          (trim),
    .cal           (cal),
    .rst_cmp       (rst_cmp),
    .vref          (vref),
    .cmp           (cmp),
    .valid         (valid)
  );

  // ------------------------------------------------------------ logic

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       ready;
  logic [5:0] logic_trim;
  logic       logic_cal, logic_rst_cmp, logic_valid;
  logic       search_mode = 1'b0;
  logic [5:0] fixed_code  = 6'd32;

  always #62.5 clk = ~clk;

  assign ready = wake_us >= model.READY_US;

  hantrim_logic fsm (
    .CLK     (clk),
    .EN      (en),
    .DONE    (ready),
    .SUPOK   (ready),
    .CMP     (cmp),
    .TRIM    (logic_trim),
    .CAL     (logic_cal),
    .RST_CMP (logic_rst_cmp),
    .VALID   (logic_valid)
  );

  assign trim    = search_mode ? logic_trim    : fixed_code;
  assign cal     = search_mode ? logic_cal     : 1'b0;
  assign rst_cmp = search_mode ? logic_rst_cmp : 1'b0;

  // ------------------------------------------------------------ points

  // Each line of the points file is: mode (0 fixed code, 1 search),
  // temperature in C, VDDA in V and the code for mode 0.
  integer points_file, fields, mode, code, count;
  real    celsius, supply, valid_model_us, valid_logic_us;
  string  points_name;

  initial begin
    if (!$value$plusargs("points=%s", points_name)) begin
      $display("error: no +points= file");
      $fatal(1);
    end
    points_file = $fopen(points_name, "r");
    if (points_file == 0) begin
      $display("error: cannot open %s", points_name);
      $fatal(1);
    end

    count = 0;
    while (!$feof(points_file)) begin
      fields = $fscanf(points_file, "%d %f %f %d\n", mode, celsius, supply, code);
      if (fields != 4) begin
        $display("error: points line %0d has %0d fields", count + 1, fields);
        $fatal(1);
      end
      temperature_c = celsius;
      vdda          = supply;

      if (mode == 0) begin
        // settled, long after the wake
        search_mode = 1'b0;
        fixed_code  = code[5:0];
        wake_us     = 1000.0;
        #1;
        $display("point fixed %0.2f %0.4f %0d %0.7f", celsius, supply, code, vref);
      end else begin
        run_search();
        $display("point search %0.2f %0.4f %0d %0.7f %0.3f %0.3f", celsius, supply,
                 logic_trim, vref, valid_model_us, valid_logic_us);
      end
      count = count + 1;
    end
    $fclose(points_file);
    $display("points = %0d", count);
    $finish;
  end

  // ------------------------------------------------------------ search

  // The wake clock starts at zero, the logic is enabled and the model's
  // READY comes at READY_US. VREF is read 20 time constants after VALID.
  task automatic run_search();
    real start_ns;
    search_mode    = 1'b1;
    en             = 1'b0;
    wake_us        = 0.0;
    valid_model_us = -1.0;
    valid_logic_us = -1.0;
    @(negedge clk);
    start_ns = $realtime;
    en       = 1'b1;

    while (valid_logic_us < 0.0 || valid_model_us < 0.0) begin
      #5;
      wake_us = ($realtime - start_ns) * 1.0e-3;
      if (valid && valid_model_us < 0.0)       valid_model_us = wake_us;
      if (logic_valid && valid_logic_us < 0.0) valid_logic_us = wake_us;
      if (wake_us > 200.0) begin
        $display("error: no VALID within 200 us at %0.2f C", temperature_c);
        $fatal(1);
      end
    end

    wake_us = wake_us + 20.0 * model.TAU_US;
    #1;
  endtask

endmodule
