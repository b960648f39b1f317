* ---------------------------------------------------------------------------
* wake_body.spi  Wake testbench body shared by wake and wake_noisy
* ---------------------------------------------------------------------------
* ------------------------------------------------------------ supplies
Vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
Vrip vdda_r vdda_s sin(0 {ripple} {fin} 0 0 0)
Rdda vdda_r vdda 10
Vddd vddd_s 0 pwl(0 0 {tramp} {vddd})
Rddd vddd_s vddd 10
Cddd vddd 0 1p

* ------------------------------------------------------------ enable and clock
* EN is tied high in the always-on domain, so it follows VDDD. The clock
* stops once VALID is seen, as the system would stop it.
Ven en_s 0 pwl(0 0 {tramp} {vddd})
Ren en_s en 1k
Vclk clk_raw 0 pulse(0 {vddd} 100n 1n 1n 61.5n 125n)
Bclk clk_s 0 v = v(clk_raw) * (v(valid) < 0.9 ? 1 : 0)
Rclk clk_s clk 200
Cclk clk 0 20f

* ------------------------------------------------------------ macro and logic
XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
XLOG vddd 0 clk en done supok cmp t0 t1 t2 t3 t4 t5 cal rst valid hantrim_logic_io
Cload vref 0 10p

.include ../../circuits/hantrim_core.spice
.include logic.spi
