Hantrim wake from a slow supply ramp
* ---------------------------------------------------------------------------
* wake_slow.sp  Wake from a 1 ms ramp of VDDA and VDDD
* ---------------------------------------------------------------------------
.param tramp=1m
.param ripple=0
.param fin=1e5
* Edges come from the sources as breakpoints, so a 25 ns step limit is
* enough over the millisecond ramp.
.param tmax=25n
.options num_threads=1

.include include/wake_body.spi
.include include/wake_measure.spi
.end
