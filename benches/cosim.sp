Hantrim calibration logic in d_cosim with a stand-in comparator
* ---------------------------------------------------------------------------
* cosim.sp  Calibration FSM co-simulation testbench
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ run parameters

.param target_a    = 45
.param target_b    = 45
.param t_target    = 1
.param t_en_on     = 0.5u
.param t_en_off    = 1
.param t_en_back   = 1.1
.param t_supok     = 0.7u
.param t_supok_off = 1
.param t_supok_bk  = 1.1
.param t_done      = 1.0u
.param t_done_off  = 1
.param t_done_back = 1.1
.param nclk        = 136

* ------------------------------------------------------------ supplies and stimuli

Vclk   clk_src   0  PULSE(0 {vddd} 50n 2n 2n 60.5n 125n {nclk})
Rclk   clk_src   clk    1k
Cclk   clk       0      5f

Ven    en_src    0  PWL(0 0 {t_en_on} 0 {t_en_on+2n} {vddd} {t_en_off} {vddd}
+                       {t_en_off+2n} 0 {t_en_back} 0 {t_en_back+2n} {vddd})
Ren    en_src    en     1k
Cen    en        0      5f

Vsupok supok_src 0  PWL(0 0 {t_supok} 0 {t_supok+2n} {vdd} {t_supok_off} {vdd}
+                       {t_supok_off+2n} 0 {t_supok_bk} 0 {t_supok_bk+2n} {vdd})
Rsupok supok_src supok  1k
Csupok supok     0      5f

Vdone  done_src  0  PWL(0 0 {t_done} 0 {t_done+2n} {vdd} {t_done_off} {vdd}
+                       {t_done_off+2n} 0 {t_done_back} 0 {t_done_back+2n} {vdd})
Rdone  done_src  done   1k
Cdone  done      0      5f

* Target code as a voltage (1 V a code), so that one run can change it.
Vtarget target   0  PWL(0 {target_a} {t_target} {target_a} {t_target+1n} {target_b})

* ------------------------------------------------------------ logic under test

* Vector bits enter d_cosim MSB first: in[4:0] = {CMP, SUPOK, DONE, EN, CLK}
* and out[8:0] = {VALID, RST_CMP, CAL, TRIM[5:0]}.
Acal [cmp_d supok_d done_d en_d clk_d]
+    [valid_d rst_cmp_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_top
.model logic_top d_cosim simulation="$ROOT/build/cosim/hantrim_logic.so" delay=1n

Ain  [clk en done supok cmp] [clk_d en_d done_d supok_d cmp_d] to_logic
.model to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2}
+                 rise_delay=200p fall_delay=200p

Aout [valid_d rst_cmp_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+    [valid rst_cmp cal trim5 trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog  dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                 input_load=1f t_rise=500p t_fall=500p

* ------------------------------------------------------------ loads

Cvalid valid     0      20f
Ccal   cal       0      30f
Crst   rst_cmp   0      20f
Ctrim5 trim5     0      20f
Ctrim4 trim4     0      20f
Ctrim3 trim3     0      20f
Ctrim2 trim2     0      20f
Ctrim1 trim1     0      20f
Ctrim0 trim0     0      20f

* ------------------------------------------------------------ comparator stand-in

Bcode  code      0  V = (v(trim5) > {vddd/2} ? 32 : 0) + (v(trim4) > {vddd/2} ? 16 : 0)
+                     + (v(trim3) > {vddd/2} ?  8 : 0) + (v(trim2) > {vddd/2} ?  4 : 0)
+                     + (v(trim1) > {vddd/2} ?  2 : 0) + (v(trim0) > {vddd/2} ?  1 : 0)

* Integration timer. It rises toward 1 V with a 1 us time constant while
* RST_CMP is low and is cleared within 5 ns by RST_CMP. The stand-in gives
* the wrong answer until 180 ns of integration (0.165 V), so a sample taken
* before the fourth edge of a bit fails.
Cintg  intg      0      1p
Bintg  0 intg       I = v(rst_cmp) > {vddd/2} ? -v(intg)/1k : 1u * (1 - v(intg))

Bcmp   cmp_src   0  V = (v(intg) > 0.165) ? (v(code) > v(target) + 0.5 ? {vdd} : 0)
+                                        : (v(code) > v(target) + 0.5 ? 0 : {vdd})
Rcmp   cmp_src   cmp    1k
Ccmp   cmp       0      10f

* ------------------------------------------------------------ runs

.control
set num_threads = 1
save clk en done supok cmp valid cal rst_cmp code

* ---- codes at both ends and the middle, clock stopped after VALID
let valid_max = 0
foreach tgt 0 45 63
  alterparam target_a = $tgt
  alterparam target_b = $tgt
  alterparam nclk = 136
  reset
  tran 1n 19u 0 2n
  let h = 0.5 * vecmax(v(clk))
  let busy = (v(done) lt h) + (v(supok) lt h)
  let t_ready = vecmin(time + (busy gt 0))
  let t_valid = vecmin(time + (v(valid) lt h))
  let late = time gt 17.2u
  let code_lo = vecmin(v(code) + 100 * (1 - late))
  let code_hi = vecmax(v(code) * late)
  let held = (code_lo eq code_hi) * (vecmin(v(valid) + 10 * (1 - late)) gt h)
  let held = held * (vecmax(v(cal) * late) lt h) * (vecmax(v(rst_cmp) * late) lt h)
  let code_end = held * code_hi - (1 - held)
  echo "code_$tgt = $&code_end"
  if $tgt = 45
    let t_cal_rise = vecmin(time + (v(cal) lt h))
    let t_cal_fall = vecmin(time + (v(cal) gt h) + (time lt t_cal_rise))
    let rst_high = v(rst_cmp) gt h
    let n = length(rst_high)
    let rst_step = rst_high[1,n-1] - rst_high[0,n-2]
    let cal_clocks = floor((t_cal_fall - t_cal_rise) / 125n + 0.5)
    let hold_clocks = floor((t_valid - t_cal_fall) / 125n + 0.5)
    let rst_pulses = floor(mean(rst_step gt 0) * length(rst_step) + 0.5)
    echo "cal_clocks = $&cal_clocks"
    echo "hold_clocks = $&hold_clocks"
    echo "rst_pulses = $&rst_pulses"
  end
  let valid_us = 1e6 * (t_valid - t_ready)
  if valid_us gt valid_max
    let valid_max = valid_us
  end
  if t_valid gt 1
    let valid_max = 1000
  end
end
echo "valid_us = $&valid_max"

* ---- READY lost during the search, then again after VALID
alterparam target_a = 22
alterparam target_b = 22
alterparam t_done_off = 5u
alterparam t_done_back = 6u
alterparam t_supok_off = 22u
alterparam t_supok_bk = 23u
alterparam nclk = 312
reset
tran 1n 41u 0 2n
let h = 0.5 * vecmax(v(clk))
let ok = 1

* back to mid code with CAL low once READY is lost
let win = (time gt 5.5u) * (time lt 6u)
let ok = ok * (vecmax(v(cal) * win) lt h) * (vecmax(v(rst_cmp) * win) lt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 32) * (vecmax(v(code) * win) eq 32)

* no VALID from the interrupted search, which would have come near 13 us;
* the restarted search asserts VALID near 17.9 us
let win = (time gt 5u) * (time lt 17.5u)
let ok = ok * (vecmax(v(valid) * win) lt h)

* search restarted and locked
let win = (time gt 11u) * (time lt 11.5u)
let ok = ok * (vecmin(v(cal) + 10 * (1 - win)) gt h)
let win = (time gt 21.5u) * (time lt 22u)
let ok = ok * (vecmin(v(valid) + 10 * (1 - win)) gt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 22) * (vecmax(v(code) * win) eq 22)

* VALID dropped and mid code while SUPOK is low
let win = (time gt 22.5u) * (time lt 23u)
let ok = ok * (vecmax(v(valid) * win) lt h) * (vecmax(v(cal) * win) lt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 32)

* recalibrated at the end
let win = time gt 39.5u
let ok = ok * (vecmin(v(valid) + 10 * (1 - win)) gt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 22) * (vecmax(v(code) * win) eq 22)
echo "restarts_ok = $&ok"

* ---- EN toggled with DONE and SUPOK held high, target moved meanwhile
alterparam target_a = 13
alterparam target_b = 50
alterparam t_target = 17.5u
alterparam t_done_off = 1
alterparam t_done_back = 1.1
alterparam t_supok_off = 1
alterparam t_supok_bk = 1.1
alterparam t_en_off = 17u
alterparam t_en_back = 18u
alterparam nclk = 272
reset
tran 1n 36u 0 2n
let h = 0.5 * vecmax(v(clk))
let ok = 1
let reset_ok = 1

* reset values before EN and while EN is low
let win = (time gt 0.2u) * (time lt 0.45u)
let reset_ok = reset_ok * (vecmin(v(code) + 100 * (1 - win)) eq 32) * (vecmax(v(code) * win) eq 32)
let reset_ok = reset_ok * (vecmax((v(cal) + v(rst_cmp) + v(valid)) * win) lt h)
let win = (time gt 17.05u) * (time lt 17.95u)
let reset_ok = reset_ok * (vecmin(v(code) + 100 * (1 - win)) eq 32) * (vecmax(v(code) * win) eq 32)
let reset_ok = reset_ok * (vecmax((v(cal) + v(rst_cmp) + v(valid)) * win) lt h)
echo "reset_ok = $&reset_ok"

* first search locked on the first target
let win = (time gt 16.5u) * (time lt 17u)
let ok = ok * (vecmin(v(valid) + 10 * (1 - win)) gt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 13) * (vecmax(v(code) * win) eq 13)

* second search ran and locked on the new target
let win = (time gt 23u) * (time lt 23.5u)
let ok = ok * (vecmax(v(cal) * win) gt h)
let win = time gt 34.5u
let ok = ok * (vecmin(v(valid) + 10 * (1 - win)) gt h)
let ok = ok * (vecmin(v(code) + 100 * (1 - win)) eq 50) * (vecmax(v(code) * win) eq 50)
echo "rerun_ok = $&ok"
.endc

.end
