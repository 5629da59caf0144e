olexa link bench: trim, then one PRBS7 period at 100 Mb/s
* ----------------------------------------------------------------------
* link.sp  whole channel, one PRBS7 period
* ----------------------------------------------------------------------

.include $ROOT/spice/olexa_trim.spice
.include $ROOT/spice/olexa_rx.spice
.include $ROOT/bench/link_envelope.inc
.include $ROOT/bench/stimulus.inc

.param vin_mv    = 49
.param gain      = 0.49
.param offset_mv = 0
.param thr       = 6
.param t_stop    = 2520n

.include $ROOT/bench/link_channel.inc
.end
