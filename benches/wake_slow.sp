Hantrim wake from a slow supply ramp
* ---------------------------------------------------------------------------
* wake_slow.sp  Wake from a 1 ms ramp of VDDA and VDDD
* ---------------------------------------------------------------------------
.param tramp=1m
.param ripple=0
.param fin=1e7
.options num_threads=1

.include include/wake_body.spi
.end
