hantrim_cmp testbench, decisions, threshold and supply current
* ----------------------------------------------------------------------------
* cmp.sp  Unit testbench of the calibration comparator
* ----------------------------------------------------------------------------

.options num_threads=1 reltol=1e-4 chgtol=1e-17
.param iin=0 inext=0 ripple=0 phase=0

* ============================================================================
* Supplies
* ============================================================================

* ripple starts at a zero crossing, delayed by the phase, so the filters see
* no step at t = 0
Vsup  vsup   0    dc {vdd}
Vrip  vdda_s vsup dc 0 sin(0 {ripple} 10meg {phase/360*100n} 0 0)
Rsup  vdda_s vdda 10
Vmeas vdda   vdda_dut dc 0

* ============================================================================
* FSM controls, 125 ns clock
* ============================================================================

* CAL rises 16 clocks before the first bit and falls after the third
Vcal cal_s 0 pulse(0 {vddd} 100n 1n 1n 3499n 100u)
Rcal cal_s cal 1k

* RST_CMP rises with CAL and holds the comparator in reset until the first
* bit's integration. Bits start at 2.1, 2.6 and 3.1 us, each with one reset
* clock.
Vrst rst_s 0 pwl(0 0 100n 0 101n {vddd} 2225n {vddd} 2226n 0
+                2600n 0 2601n {vddd} 2725n {vddd} 2726n 0
+                3100n 0 3101n {vddd} 3225n {vddd} 3226n 0)
Rrst rst_s rst 1k

* ============================================================================
* Bias and first-stage stand-in
* ============================================================================

Ibn 0 vbn dc 1u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage output, a current into G1 and its cascode and mirror drains
* The current steps from iin to inext as the third bit starts. The four
* mirror output units put about 16 fF each on G1 against their well and
* their gate, both at VDDA (tt operating point of one w=10 l=10 unit: 4.4 fF
* junction, 11.8 fF drain charge), and the op-amp's G1 wire estimate of
* 10 fF runs over the VDDA well. The cascode drain and the G1-G2 switch put
* about 5 fF on G1 against VSSA.
Iin 0 g1 pwl(0 {iin} 3.1u {iin} 3.101u {inext})
Cg1v g1 vdda_dut 75f
Cg1 g1 0 5f

* G2 is one MP_OUT unit at 0.93 uA, and G1 is tied to it while CAL is low
Ig2 g2 0 dc 0.93u
Xg2 g2 g2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Sg1 g1 g2 0 cal swg1
.model swg1 sw vt={-vddd/2} vh=0.05 ron=10k roff=1e15

* ============================================================================
* Comparator and the FSM input
* ============================================================================

Xdut vdda_dut 0 g1 vbn rst cal cmp hantrim_cmp
Ccmp cmp 0 10f

.control
set num_threads=1
save v(cmp) v(vsup) i(vmeas)

* Results are kept in variables, because each tran opens a new plot. Every
* run is resampled at its 0.5 ns step, so sample k lies at k * 0.5 ns. The
* third bit is sampled 375 ns after it starts, at 3.475 us (sample 6950).
set lsb = 2.4e-9
set fail = 0

* ============================================================================
* Decisions on a quiet supply
* ============================================================================

* the first case runs on with CAL low for the off current
set cases = ( 1 -1 16 -16 )
set names = ( p1 m1 p16 m16 )
set ical = -1
set ioff = -1
alterparam ripple = 0
let k = 1
repeat 4
  set c = $cases[$&k]
  set n = $names[$&k]
  let val = $c * $lsb
  alterparam iin = $&val
  alterparam inext = $&val
  reset
  if k eq 1
    tran 0.5n 9u 0 1n
  else
    tran 0.5n 3.5u 0 1n
  end
  let charge = integ(i(vmeas))
  linearize v(cmp) v(vsup) charge
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    set dec_$n = $&dec
  else
    set fail = 1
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
    let val = $sign * $lsb
    alterparam iin = $&val
    alterparam inext = $&val
    reset
    tran 0.5n 3.5u 0 1n
    linearize v(cmp) v(vsup)
    if length(time) ge 6951
      let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
      echo "ripple phase $ph, input $sign LSB, decision $&dec"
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
    end
  end
end

* ============================================================================
* Decisions after two bits of the opposite sign at 16 LSB
* ============================================================================

alterparam ripple = 0
set firsts = ( 16 -16 )
set nexts = ( -1 1 )
set names = ( m1_after_p16 p1_after_m16 )
let k = 1
repeat 2
  set n = $names[$&k]
  let val = $firsts[$&k] * $lsb
  alterparam iin = $&val
  let val = $nexts[$&k] * $lsb
  alterparam inext = $&val
  reset
  tran 0.5n 3.5u 0 1n
  linearize v(cmp) v(vsup)
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    set dec_$n = $&dec
  else
    set fail = 1
  end
  let k = k + 1
end

* ============================================================================
* Threshold, bisection between -2 and +2 LSB
* ============================================================================

alterparam ripple = 0
alterparam phase = 0
let lo = -2 * $lsb
let hi = 2 * $lsb
set lo = $&lo
set hi = $&hi
set bracket = 1
foreach val $lo $hi
  alterparam iin = $val
  alterparam inext = $val
  reset
  tran 0.5n 3.5u 0 1n
  linearize v(cmp) v(vsup)
  if length(time) ge 6951
    let dec = v(cmp)[6950] gt 0.5 * v(vsup)[6950]
    if $val lt 0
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
  end
end

* ten halvings leave 4.7 pA
if $bracket eq 1
  repeat 10
    let val = 0.5 * ($lo + $hi)
    alterparam iin = $&val
    alterparam inext = $&val
    reset
    tran 0.5n 3.5u 0 1n
    linearize v(cmp) v(vsup)
    if length(time) ge 6951
      if v(cmp)[6950] gt 0.5 * v(vsup)[6950]
        set hi = $&val
      else
        set lo = $&val
      end
    else
      set fail = 1
    end
  end
  let thr = 0.5 * ($lo + $hi) * 1e9
  set thr = $&thr
end

* ============================================================================
* Figures
* ============================================================================

* a failed run prints no figure, and an open bracket no threshold
if $fail eq 0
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
  if $bracket eq 1
    echo "threshold_na = $thr"
  end
end
.endc
.end
