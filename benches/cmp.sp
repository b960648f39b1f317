hantrim_cmp testbench, decisions, threshold and supply current
* ----------------------------------------------------------------------------
* cmp.sp  Unit testbench of the calibration comparator
* ----------------------------------------------------------------------------

.options num_threads=1 reltol=1e-4 chgtol=1e-17
.param iin=0 ripple=0 phase=0 tfirst=2100n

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

* bits start at 2.1, 2.6 and 3.1 us, RST_CMP high for the first clock
Vrst rst_s 0 pwl(0 0 100n 0 101n {vddd} {tfirst+125n} {vddd} {tfirst+126n} 0 {tfirst+500n} 0 {tfirst+501n} {vddd} {tfirst+625n} {vddd} {tfirst+626n} 0)
Rrst rst_s rst 1k

* ============================================================================
* Bias and first-stage stand-in
* ============================================================================

Ibn 0 vbn dc 1u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage output, a current into G1 and its cascode and mirror drains
Iin 0 g1 dc {iin}
Cg1 g1 0 50f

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
save v(cmp) v(vsup)
foreach tf 225 600 1100 2100
  alterparam tfirst = {$tf}n
  let ks = ($tf + 375) * 2
  set lo = -6e-9
  set hi = 6e-9
  repeat 9
    let val = 0.5 * ($lo + $hi)
    alterparam iin = $&val
    reset
    tran 0.5n 2.5u 0 1n
    linearize v(cmp) v(vsup)
    if v(cmp)[ks] gt 0.5 * v(vsup)[ks]
      set hi = $&val
    else
      set lo = $&val
    end
  end
  let thr = 0.5 * ($lo + $hi) * 1e9
  echo "firstbit_held_{$tf} = $&thr"
end
.endc
.end
