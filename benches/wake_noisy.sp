Hantrim wake with supply injection throughout
* ---------------------------------------------------------------------------
* wake_noisy.sp  Wake and calibration under 150 mV on VDDA
* ---------------------------------------------------------------------------
* The sine sits on VDDA from the first instant, so the search runs under
* it. Only VREF is judged; the other figures are printed for reference.
.param tramp=5u
.param ripple=0.15
.param fin=1e7
.param tmax=5n
.options num_threads=1

.include include/wake_body.spi
.end
