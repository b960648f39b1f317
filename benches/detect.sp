Hantrim start-up and supply-good detectors on the macro
* ----------------------------------------------------------------------------
* detect.sp  Start-up and supply-good detector testbench
* ----------------------------------------------------------------------------
.options num_threads=1

* ============================================================================
* Stimulus parameters
* ============================================================================
* The wake run uses the first set, the threshold run (alterparam run=1) the
* second. The supply is one PWL on fixed time points with values by run.
.param run      = 0
.param fin      = 10e6
.param vlow     = 1.35
.param vhigh    = 1.70
.param v5       = {run == 0 ? vdd : vlow}
.param v185     = {run == 0 ? vdd : vhigh}
.param v370     = {run == 0 ? vdd : vlow}
.param ripple   = {run == 0 ? 0.15 : 0}
.param toff1    = {run == 0 ? 40u : 1}
.param ton1     = {run == 0 ? 42u : 1}
.param toff2    = {run == 0 ? 60u : 1}

* ============================================================================
* Supplies
* ============================================================================
* 10 Ohm source impedance. The two sines cancel exactly after 10 us because
* the window holds a whole number of periods at 10 MHz, 100 MHz and 1 GHz.
Vramp   SRC  0    PWL(0 0 5u {v5} 10u {v5} 185u {v185} 195u {v185} 370u {v370})
Vrip1   SRC  SR1  SIN(0 {ripple} {fin} 20u)
Vrip2   SR1  SR2  SIN(0 {-ripple} {fin} 30u)
Rsrc    SR2  VDDA 10
Vblk    VDDA VDDAB 0

* Rfin carries fin into the control block as its resistance.
Rfin    FIN  0    {fin}

Vdrmp   SRCD 0    PWL(0 0 5u {v5} 10u {v5} 185u {v185} 195u {v185} 370u {v370})
Rsrcd   SRCD VDDD 10

* enable from a VDDD inverter, control active low
Vencl   ENCS 0    PWL(0 0 {toff1} 0 {toff1+10n} {vddd} {ton1} {vddd} {ton1+10n} 0 {toff2} 0 {toff2+10n} {vddd})
Rencl   ENCS ENC  1k
XMen_p  ENR  ENC  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n  ENR  ENC  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ren     ENR  EN   1k
Cwire_en EN  0    10f  $ wire estimate

* ============================================================================
* Device under test
* ============================================================================
* The whole macro at a fixed mid code with CAL low, so the detector sees the
* real core, bias and op-amp on VBG and G2.
Rcal    CAL   0  1k
Rrst    RST   0  1k
Rb0     T0    0  1k
Rb1     T1    0  1k
Rb2     T2    0  1k
Rb3     T3    0  1k
Rb4     T4    0  1k
Rb5     T5    EN 1k
XDUT    VDDAB 0 EN VREF DONE SUPOK CMP CAL RST T0 T1 T2 T3 T4 T5 hantrim_core
Cload   VREF  0 10p
Cld     DONE  0 10f
Cls     SUPOK 0 10f
.include ../circuits/hantrim_core.spice

* ============================================================================
* Threshold probe
* ============================================================================
* A second copy with VBG forced by a slow triangle, to read the core-alive
* thresholds. Active in the threshold run only.
Vtp     TPS  0    PWL(0 0 5u {vdd})
Rtp     TPS  TVDD 10
Vtpb    TVDD TVDDB 0
Rtpen   TVDD TEN  1k
Vtvbg   TVBS 0    PWL(0 0 10u 0.3 180u 1.3 190u 1.3 360u 0.3)
Rtvbg   TVBS TVBG 10k
XRtpu   TVDD TG2  0 sky130_fd_pr__res_high_po w=0.35 l=1000
XTP     TVDDB 0 TG2 TVBG TEN TDONE TSUPOK TVBL TFADE hantrim_startup
Ctd     TDONE  0 10f
Cts     TSUPOK 0 10f

.control
set num_threads=1
save v(VDDAB) v(EN) v(XDUT.VBG) v(DONE) v(SUPOK) i(Vblk) v(XDUT.XSTART.PD) v(TVDDB) v(TVBG) v(TDONE)

* ============================================================================
* Wake run
* ============================================================================
* 25 points a ripple period
let tmaxw = 1/(25*@rfin[resistance])
alterparam run=0
reset
tran 2n 80u 0 $&tmaxw
* logic levels as a fraction of VDDA, read only above 0.9 V of supply
let vdn   = v(DONE)/(v(VDDAB)+1m) * (v(VDDAB) gt 0.9)
let vsk   = v(SUPOK)/(v(VDDAB)+1m) * (v(VDDAB) gt 0.9)

* time to DONE and SUPOK from the ramp start
let done_us = 999
let supok_us = 999
if vecmax(vdn) gt 0.5
  meas tran tdone when vdn=0.5 rise=1
  let done_us = tdone*1e6
end
if vecmax(vsk) gt 0.5
  meas tran tsupok when vsk=0.5 rise=1
  let supok_us = tsupok*1e6
end
echo "done_us = $&done_us"
echo "supok_us = $&supok_us"

* macro current after DONE
meas tran ion avg i(Vblk) from=16u to=19u
let idd_on_ua = ion*1e6
echo "idd_on_ua = $&idd_on_ua"
meas tran vbgon avg v(XDUT.VBG) from=16u to=19u
let vbg_v = vbgon
echo "vbg_v = $&vbg_v"

* ripple, falls of DONE and rises of PD from 20 to 32 us
let n = length(time)
let win = (time ge 20u) and (time le 32u)
let dhi = vdn gt 0.5
let phi = v(XDUT.XSTART.PD) gt 0.5
let dfall = dhi[0,n-2] - dhi[1,n-1]
let prise = phi[1,n-1] - phi[0,n-2]
let wcut  = win[1,n-1]
let nfall = (dfall gt 0.5) * wcut
let nrise = (prise gt 0.5) * wcut
let done_refires = mean(nfall)*length(nfall) + mean(nrise)*length(nrise)
echo "done_refires = $&done_refires"
let rwin = (time ge 20u) and (time le 30u)
let ripple_vdda_min = vecmin(v(VDDAB) + 10*(1-rwin))
let ripple_vdda_max = vecmax(v(VDDAB) * rwin)
echo "ripple_vdda_min = $&ripple_vdda_min"
echo "ripple_vdda_max = $&ripple_vdda_max"

* EN low from 40 to 42 us
let lwin = (time ge 41u) and (time le 42u)
let en_low_done_mv  = vecmax(v(DONE) * lwin)*1e3
let en_low_supok_mv = vecmax(v(SUPOK) * lwin)*1e3
echo "en_low_done_mv = $&en_low_done_mv"
echo "en_low_supok_mv = $&en_low_supok_mv"
let fwin = (time ge 42u) and (time le 50u)
let restart_fired = vecmax(phi * fwin)
echo "restart_fired = $&restart_fired"
let en_restart_us = 999
let dlate = vdn * (time ge 42u)
let enlate = v(EN) * (time ge 41u)
if (vecmax(dlate) gt 0.5) and (vecmax(enlate) gt 0.9) and (vecmin(v(EN) + 2*(1-lwin)) lt 0.9)
  meas tran ten when v(EN)=0.9 rise=1 from=41u
  meas tran tre when dlate=0.5 rise=1
  let en_restart_us = (tre - ten)*1e6
end
echo "en_restart_us = $&en_restart_us"

* power-down current at the end
meas tran ipd avg i(Vblk) from=75u to=80u
let ipd_na = ipd*1e9
echo "ipd_na = $&ipd_na"

* ============================================================================
* Threshold run
* ============================================================================
alterparam run=1
reset
tran 10n 370u 0 50n
let vsk = v(SUPOK)/(v(VDDAB)+1m) * (v(VDDAB) gt 0.9)
let supok_up_v = 0
let supok_down_v = 0
let sup = vsk * (time ge 10u) * (time le 190u)
let sdn = vsk * (time ge 190u)
if vecmax(sup) gt 0.5
  meas tran supok_up find v(VDDAB) when sup=0.5 rise=1
  let supok_up_v = supok_up
end
if (vecmax(sdn) gt 0.5) and (vecmin(sdn + (time lt 200u)) lt 0.5)
  meas tran supok_down find v(VDDAB) when sdn=0.5 fall=1
  let supok_down_v = supok_down
end
echo "supok_up_v = $&supok_up_v"
echo "supok_down_v = $&supok_down_v"

let tdn = v(TDONE)/(v(TVDDB)+1m)
let tup = tdn * (time ge 10u) * (time le 190u)
let tdw = tdn * (time ge 190u)
let done_up_vbg = 0
let done_down_vbg = 0
if vecmax(tup) gt 0.5
  meas tran dup find v(TVBG) when tup=0.5 rise=1
  let done_up_vbg = dup
end
if (vecmax(tdw) gt 0.5) and (vecmin(tdw + (time lt 200u)) lt 0.5)
  meas tran ddn find v(TVBG) when tdw=0.5 fall=1
  let done_down_vbg = ddn
end
echo "done_up_vbg = $&done_up_vbg"
echo "done_down_vbg = $&done_down_vbg"
.endc
.end
