Hantrim wake from a supply ramp with the calibration FSM
* ---------------------------------------------------------------------------
* wake.sp  Supply ramp, start-up, calibration and settling
* ---------------------------------------------------------------------------
.param tramp=5u
.param ripple=0
.param fin=1e7
.param tmax=5n
.options num_threads=1

.include include/wake_body.spi
.include include/wake_measure.spi
.end
