Hantrim start-up from a supply ramp at a fixed trim code
* ---------------------------------------------------------------------------
* startup.sp  Core, bias, start-up and op-amp at mid code
* ---------------------------------------------------------------------------
.param tramp=5u
.options num_threads=1

Vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
Rdda vdda_s vdda 10
Ven  en_s 0 pwl(0 0 {tramp} {vddd})
Ren  en_s en 1k
Rcal cal 0 1k
Rrst rst 0 1k
Rb0 t0 0 1k
Rb1 t1 0 1k
Rb2 t2 0 1k
Rb3 t3 0 1k
Rb4 t4 0 1k
Vb5 t5_s 0 pwl(0 0 {tramp} {vddd})
Rb5 t5_s t5 1k

XDUT vdda 0 en vref done supok cmp cal rst t0 t1 t2 t3 t4 t5 hantrim_core
Cload vref 0 10p
.include ../circuits/hantrim_core.spice

.tran 5n {tramp + 20u} 0 {max(5n, tramp/2000)}

.meas tran vref_v avg v(vref) from={tramp + 18u} to={tramp + 20u}
.meas tran done_s when v(done)=0.9 rise=1
.csparam tsettle = {tramp + 18u}
.csparam tend = {tramp + 20u}
.csparam tramp_s = {tramp}

.control
save vref done vdda
save @m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xstart.xmsink1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xstart.xmsink2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xstart.xmtie.msky130_fd_pr__pfet_01v8_lvt[gds] xdut.xstart.pd
run

* tail current, peak over the whole wake against the settled value
let itail = @m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_settled_a = -1
meas tran tail_settled_a avg itail from=$&tsettle to=$&tend
if tail_settled_a gt 0
  let tail_peak_ratio = vecmax(itail)/tail_settled_a
  echo "tail_peak_ratio = $&tail_peak_ratio"
else
  echo "tail_peak_ratio: no settled tail current, no figure"
end

* floor current when DONE rises, as a logic level of VDDA above 0.6 V
* On the 1 ms ramp DONE passes 0.9 V only after the floor has been cut.
let ifloor = @m.xdut.xstart.xmsink1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xstart.xmsink2.msky130_fd_pr__nfet_01v8_lvt[id]
let done_level = v(done)/(v(vdda)+1m) * (v(vdda) gt 0.6)
let done_at = -1
meas tran done_at when done_level=0.5 rise=1
if done_at gt 0
  let floor_at_done = -1
  meas tran floor_at_done find ifloor at=$&done_at
  let floor_ua = floor_at_done*1e6
  echo "floor_ua = $&floor_ua"
else
  echo "floor_ua: DONE never rose, no figure"
end

* fade of the floor, 90 % to 10 % of XMtie's conductance at DONE
* Measured on the 5 us ramp only. On the 1 ms ramp DONE rises before the
* multiplier runs and there is no floor to fade. The figure is withheld
* when the conductance is still above 10 % at the cut, since the lift of
* FADE would end the fade there.
let gtie = @m.xdut.xstart.xmtie.msky130_fd_pr__pfet_01v8_lvt[gds]
let fade_ramp = done_at gt 0
if tramp_s gt 10u
  let fade_ramp = 0
end
if fade_ramp gt 0
  let cut_at = -1
  let pd_level = v(xdut.xstart.pd)/(v(vdda)+1m)
  meas tran cut_at when pd_level=0.5 fall=1 td=$&done_at
  let g_done = -1
  meas tran g_done find gtie at=$&done_at
  let g90 = 0.9*g_done
  let g10 = 0.1*g_done
  let fade_start = -1
  let fade_end = -1
  meas tran fade_start when gtie=$&g90 fall=1 td=$&done_at
  meas tran fade_end when gtie=$&g10 fall=1 td=$&done_at
  let fade_ok = 0
  if fade_start gt 0
    if fade_end gt fade_start
      if cut_at gt fade_end
        let fade_ok = 1
      end
    end
  end
  if fade_ok gt 0
    let fade_us = (fade_end - fade_start)*1e6
    let cut_margin_us = (cut_at - fade_end)*1e6
    echo "fade_us = $&fade_us"
    echo "cut_margin_us = $&cut_margin_us"
  else
    echo "fade_us: the floor did not fade to 10 % before the cut, no figure"
  end
end
.endc
.end
