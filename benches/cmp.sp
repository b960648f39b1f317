Hantrim comparator decisions through the first stage
* ----------------------------------------------------------------------------
* cmp.sp  Calibration comparator driven by the real op-amp
* ----------------------------------------------------------------------------

.options num_threads=1 reltol=1e-4 chgtol=1e-17
.param code1=32 code2=32 vos1=0 vos2=0 ripple=0 phase=0 calon=1

* ============================================================================
* Supplies and pins
* ============================================================================

* ripple starts at a zero crossing, delayed by the phase, so the filters see
* no step at t = 0
Vsup  vsup   0    dc {vdd}
Vrip  vdda_s vsup dc 0 sin(0 {ripple} 10meg {phase/360*100n} 0 0)
Rsup  vdda_s vdda 10
Vmeas vdda   vdda_cmp dc 0
Ven   en_s   0    {vddd}
Ren   en_s   en   1k

* trim code at the pins, code1 for the first two bits and code2 from the
* third bit on, as the search steers the DAC
Vb0 t0_s 0 pwl(0 {vddd*(code1%2)}          3.1u {vddd*(code1%2)}          3.101u {vddd*(code2%2)})
Vb1 t1_s 0 pwl(0 {vddd*(floor(code1/2)%2)}  3.1u {vddd*(floor(code1/2)%2)}  3.101u {vddd*(floor(code2/2)%2)})
Vb2 t2_s 0 pwl(0 {vddd*(floor(code1/4)%2)}  3.1u {vddd*(floor(code1/4)%2)}  3.101u {vddd*(floor(code2/4)%2)})
Vb3 t3_s 0 pwl(0 {vddd*(floor(code1/8)%2)}  3.1u {vddd*(floor(code1/8)%2)}  3.101u {vddd*(floor(code2/8)%2)})
Vb4 t4_s 0 pwl(0 {vddd*(floor(code1/16)%2)} 3.1u {vddd*(floor(code1/16)%2)} 3.101u {vddd*(floor(code2/16)%2)})
Vb5 t5_s 0 pwl(0 {vddd*(floor(code1/32)%2)} 3.1u {vddd*(floor(code1/32)%2)} 3.101u {vddd*(floor(code2/32)%2)})
Rb0 t0_s t0 1k
Rb1 t1_s t1 1k
Rb2 t2_s t2 1k
Rb3 t3_s t3 1k
Rb4 t4_s t4 1k
Rb5 t5_s t5 1k

* ============================================================================
* FSM controls, 125 ns clock
* ============================================================================

* CAL rises 2 us before the first bit, longer than the FSM's four clocks, so
* every case starts from a settled first stage
Vcal cal_s 0 pulse(0 {vddd*calon} 100n 1n 1n 3499n 100u)
Rcal cal_s cal 1k

* RST_CMP rises with CAL and holds the comparator in reset until the first
* bit's integration. Bits start at 2.1, 2.6 and 3.1 us, each with one reset
* clock.
Vrst rst_s 0 pwl(0 0 100n 0 101n {vddd} 2225n {vddd} 2226n 0
+                2600n 0 2601n {vddd} 2725n {vddd} 2726n 0
+                3100n 0 3101n {vddd} 3225n {vddd} 3226n 0)
Rrst rst_s rst 1k

* ============================================================================
* Macro from its leaves
* ============================================================================

* Vos sits in the INN-side VCM feed, so during CAL the pair sees exactly
* this input offset. It steps from vos1 to vos2 as the third bit starts.
XRES   vbg tapp x tapn y z vref 0 hantrim_res
XPNP   x z 0 hantrim_pnp
XAMP   vdda 0 tail d1 d2 inp inn tapp tapn vcm vcmn vbg g1 g2 vbn vbc idac cal
+      t0 t1 t2 t3 t4 t5 fade enb hantrim_opamp
XBIAS  vdda 0 g2 vbg vbn vbc vcm idac en enb vbl hantrim_bias
XSTART vdda 0 g2 vbg en done supok vbl fade hantrim_startup
XCMP   vdda_cmp 0 g1 vbn rst cal cmp hantrim_cmp
Vos    vcmn vcm pwl(0 {vos1} 3.1u {vos1} 3.101u {vos2})
Cload  vref 0 10p
Ccmp   cmp  0 10f
.nodeset v(g2)=1.22 v(vbg)=1.235 v(g1)=1.22 v(tapp)=0.97 v(tapn)=0.97 v(vbn)=0.61 v(vbc)=1.32 v(idac)=1.33 v(x)=0.675 v(z)=0.62

.control
set num_threads=1
set fail = 0
* Where op falls back to its transient op, that runs for 50 us instead of
* ngspice's 10 us. At ss_cold the start-up takes about 17 us to cut its
* floor, and a 10 us transient op left FADE at 0.77 V, so the loop at code
* 0 still moved by 85 uV over the settling below and the bench failed.
optran 1 1 1 100n 50u 0

* ============================================================================
* Step and balance from the closed loop
* ============================================================================

* With the loop closed, TAPN - TAPP is the input that holds G1 at G2's
* working level, so it is the offset at which CAL finds the first stage in
* balance at that code.
* The loop settles for 5 us from the operating point with CAL held low, and
* TAPN - TAPP is read over its last 0.5 us. Where op falls back to its
* transient op it can stop short of the loop's balance (at ss_cold by about
* one step), and the settling removes that. A loop still moving by more
* than 2 uV across the last 1.5 us fails the bench.
alterparam calon = 0
foreach c 0 63 32
  alterparam code1 = $c
  alterparam code2 = $c
  reset
  op
  if v(done) lt 0.5 * v(vdda)
    set fail = 1
    echo "cmp bench: error: the core is not alive (DONE low) at the operating point of code $c"
  end
  tran 10n 5u 0 10n
  linearize v(tapn) v(tapp)
  if length(time) ge 501
    let vin = mean(v(tapn)[450,500] - v(tapp)[450,500])
    let early = mean(v(tapn)[350,400] - v(tapp)[350,400])
    if abs(vin - early) gt 2e-6
      set fail = 1
      echo "cmp bench: error: the closed loop at code $c still moved by more than 2 uV"
    end
    set vin_$c = "$&vin"
  else
    set fail = 1
    echo "cmp bench: error: the closed-loop transient at code $c ended short"
    set vin_$c = 0
  end
end
alterparam calon = 1
* A higher code needs a lower INN, so the step is taken by magnitude.
let lsb = abs($vin_63 - $vin_0) / 63
let balance = $vin_32
if lsb le 0
  set fail = 1
  echo "cmp bench: error: the step read from codes 0 and 63 is not positive"
end
set lsb = "$&lsb"
set balance = "$&balance"
let scaled = lsb * 1e6
set lsb_uv = "$&scaled"
let scaled = balance * 1e6
set balance_uv = "$&scaled"

* Loop counters go in the const plot, which every later plot can see.
setplot const

* Every run is resampled at its 0.5 ns step, so sample k lies at k * 0.5 ns.
* The third bit is sampled 375 ns after it starts, at 3.475 us (sample 6950).

* ============================================================================
* Decisions on a quiet supply
* ============================================================================

* The first case runs on with CAL low for the off current, and the second
* runs to CAL's fall, so both one-step cases show their decision time.
set cases = ( 1 -1 16 -16 )
set names = ( p1 m1 p16 m16 )
set ical = -1
set ioff = -1
set settled = 1
let latest = 0
let first_lost = 748
alterparam ripple = 0
let k = 1
repeat 4
  set c = $cases[$&k]
  set n = $names[$&k]
  let val = $balance + $c * $lsb
  alterparam vos1 = $&val
  alterparam vos2 = $&val
  reset
  if k eq 1
    tran 0.5n 9u 0 1n
  else
    if k eq 2
      tran 0.5n 3.6u 0 1n
    else
      tran 0.5n 3.5u 0 1n
    end
  end
  let charge = integ(i(vmeas))
  linearize v(cmp) v(vsup) charge
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    set dec_$n = $&dec
  else
    set fail = 1
    echo "cmp bench: error: a quiet decision run ended short"
  end

  * Decision time, from the reset's release at 3.226 us (sample 6452)
  * through the sampling instant (6950) to CAL's fall at 3.6 us (7199). A
  * case wrong at the sampling instant counts from its first lasting right
  * sample after it, so a late decision shows as more than 249 ns.
  if k le 2
    if length(time) ge 7200
      let high = v(cmp)[6452,7199] gt 0.5 * v(vsup)[6452,7199]
      if $c gt 0
        let wrong = 1 - high
      else
        let wrong = high
      end
      let last = vecmax(wrong[0,498] * (vector(499) + 1))
      if last ge 499
        let last = vecmax(wrong * (vector(748) + 1))
        if last ge 748
          set settled = 0
        end
      else
        let after = vecmax(wrong[499,747] * (249 - vector(249)))
        if after gt 0
          let lost = 499 + 249 - after
          if lost lt first_lost
            let first_lost = lost
          end
        end
      end
      if last gt latest
        let latest = last
      end
    else
      set fail = 1
      echo "cmp bench: error: a quiet decision run ended short of its window"
    end
  end

  * supply current over the third bit, and over the last 0.2 us
  if k eq 1
    if length(time) ge 18001
      let ia = (charge[7200] - charge[6200]) / 0.5e-6 * 1e6
      let ib = (charge[18000] - charge[17600]) / 0.2e-6 * 1e9
      set ical = $&ia
      set ioff = $&ib
    else
      set fail = 1
      echo "cmp bench: error: the supply current run ended short"
    end
  end
  let k = k + 1
end

* ============================================================================
* Decisions with 150 mV at 10 MHz on VDDA
* ============================================================================

* A bit lasts five ripple periods, so each phase holds for every bit. The
* figure is the worst decision over four phases.
set noisy_p1 = 1
set noisy_m1 = 0
alterparam ripple = 0.15
foreach ph 0 90 180 270
  alterparam phase = $ph
  foreach sign 1 -1
    let val = $balance + $sign * $lsb
    alterparam vos1 = $&val
    alterparam vos2 = $&val
    reset
    tran 0.5n 3.5u 0 1n
    linearize v(cmp) v(vsup)
    if length(time) ge 6951
      let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
      echo "ripple phase $ph, input $sign step, decision $&dec"
      if $sign gt 0
        if dec eq 0
          set noisy_p1 = 0
        end
      else
        if dec eq 1
          set noisy_m1 = 1
        end
      end
    else
      set fail = 1
      echo "cmp bench: error: a run under ripple ended short"
    end
  end
end

* ============================================================================
* Decisions after two bits at a code 16 steps away
* ============================================================================

* The search moves the code, not the input, between bits, so the first two
* bits run at code 48 or 16 and the third at code 32 with -1 or +1 step.
alterparam ripple = 0
alterparam phase = 0
set firsts = ( 48 16 )
set nexts = ( -1 1 )
set names = ( m1_after_p16 p1_after_m16 )
let k = 1
repeat 2
  set n = $names[$&k]
  alterparam code1 = $firsts[$&k]
  let val = $balance + $nexts[$&k] * $lsb
  alterparam vos1 = $&val
  alterparam vos2 = $&val
  reset
  tran 0.5n 3.5u 0 1n
  linearize v(cmp) v(vsup)
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    set dec_$n = $&dec
  else
    set fail = 1
    echo "cmp bench: error: a run after a 16-step trial ended short"
  end
  let k = k + 1
end
alterparam code1 = 32

* ============================================================================
* Threshold, bisection between -2 and +2 steps
* ============================================================================

let lo = -2
let hi = 2
set lo = $&lo
set hi = $&hi
set bracket = 1
foreach steps $lo $hi
  let val = $balance + $steps * $lsb
  alterparam vos1 = $&val
  alterparam vos2 = $&val
  reset
  tran 0.5n 3.5u 0 1n
  linearize v(cmp) v(vsup)
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    if $steps lt 0
      if dec eq 1
        set bracket = 0
      end
    else
      if dec eq 0
        set bracket = 0
      end
    end
  else
    set fail = 1
    echo "cmp bench: error: a threshold bracket run ended short"
  end
end

* six halvings leave 1/16 step
if $bracket eq 1
  repeat 6
    let mid = 0.5 * ($lo + $hi)
    set mid = "$&mid"
    let val = $balance + $mid * $lsb
    alterparam vos1 = $&val
    alterparam vos2 = $&val
    reset
    tran 0.5n 3.5u 0 1n
    linearize v(cmp) v(vsup)
    if length(time) ge 6951
      if v(cmp)[6950] gt 0.5 * v(vsup)[6950]
        set hi = $mid
      else
        set lo = $mid
      end
    else
      set fail = 1
      echo "cmp bench: error: a threshold search run ended short"
    end
  end
  let thr = 0.5 * ($lo + $hi)
  set thr = $&thr
end

* ============================================================================
* Figures
* ============================================================================

* a failed run prints no figure, and an open bracket no threshold
if $fail eq 0
  echo "lsb_uv = $lsb_uv"
  echo "balance_uv = $balance_uv"
  echo "cmp_p1 = $dec_p1"
  echo "cmp_m1 = $dec_m1"
  echo "cmp_p16 = $dec_p16"
  echo "cmp_m16 = $dec_m16"
  echo "cmp_m1_after_p16 = $dec_m1_after_p16"
  echo "cmp_p1_after_m16 = $dec_p1_after_m16"
  echo "cmp_p1_noisy = $noisy_p1"
  echo "cmp_m1_noisy = $noisy_m1"
  echo "i_cal_ua = $ical"
  echo "i_off_na = $ioff"
  if $settled eq 1
    let dtime = latest * 0.5
    echo "decision_ns = $&dtime"
  else
    echo "a one-step case is still wrong at CAL's fall, no decision time"
  end
  if first_lost lt 748
    let ltime = first_lost * 0.5
    echo "decision_lost_ns = $&ltime"
  end
  if $bracket eq 1
    echo "threshold_steps = $thr"
  end
end
.endc
.end
