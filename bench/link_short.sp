olexa short link bench: trim, then a 29-bit pattern at 100 Mb/s
* ----------------------------------------------------------------------
* link_short.sp  whole channel, a 29-bit pattern
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/bench/link_short_envelope.inc
.include $ROOT/bench/stimulus.inc

.param vin_mv    = 49
.param gain      = 0.49
.param offset_mv = 0
.param thr       = 6
.param t_stop    = 1540n

.include $ROOT/bench/link_channel.inc
.end
