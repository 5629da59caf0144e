* ----------------------------------------------------------------------
* olexa_link.spice  transmitter, coupler and receiver of one channel
* ----------------------------------------------------------------------

* gnd_tx is the transmitter die's ground and vss the receiver's. The
* coupler's primary belongs to the transmitter and its centre tap to the
* receiver, so a step between the two grounds crosses the barrier.
.subckt olexa_link din en_tx ibias_tx vdd_tx gnd_tx ibias vref clk en thr0 thr1 thr2 thr3
+ dout ready dp_test vdd vss

xtx     din en_tx ibias_tx pp pn vdd_tx gnd_tx olexa_tx
xcoup   pp pn gp gn ct coupler
xrx     gp gn ct ibias vref clk en thr0 thr1 thr2 thr3 dout ready dp_test vdd vss olexa_rx

.ends olexa_link
