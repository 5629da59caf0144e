# Transmitter carrier read low and slow at the default time step

**Failure.** The first burst after arming read 156 mV at the gates in the model's transmitter run (held receiver) and 281 mV in the end-to-end run (trimmed receiver) at tt, with the same precharge, the same kick and a first half-cycle of 69 mV in both. The tx bench gave the carrier as 2.46 GHz at tt.

**Cause.** Gear integration damps an oscillation by an amount that grows steeply with the time step against the period, and it also slows it. Decks with the cosimulated sequencer run at trtol 1, which ngspice sets for XSPICE devices; the tx bench and the model's transmitter run have none and ran at the default trtol of 7, with steps of 31 ps (median) against 11 ps in the carrier. The tank's Q is about 3 and the carrier moves steeply with the oscillator's net gain, so the damping the integrator adds moved it by a third. The tx bench at tt (the design of commit ee67bf4 with the restart and the 24 um limiter, tank 13 by 13 um; one run of `signoff sim signoff/olexa.toml tx --corner tt`, then its run.sp rerun by hand with each setting, outside CI) read:

| integration | carrier (mV at the gates) | frequency (GHz) | current (mA) | CPU (s) |
|---|---|---|---|---|
| trtol 7 (default) | 67.1 to 80.7 | 2.458 | 0.664 | 47 |
| trtol 7, breakpoints every 5 ps from the burst | 66.8 to 80.8 | 2.457 | 0.664 | 47 |
| trtol 7, maxord 4 | 67.5 to 80.7 | 2.458 | 0.664 | 45 |
| trtol 1 | 79.8 to 108.5 | 2.614 | 0.534 | 125 |
| trtol 0.25 | 81.8 to 112.6 | 2.639 | 0.528 | 154 |
| trtol 1, step at most 5 ps | 82.0 to 113.8 | 2.650 | 0.526 | 371 |

A breakpoint source does not hold the step, and maxord changes nothing.

**Fix.** The tx bench runs at trtol 0.25, within 1% of the 5 ps run; the model's transmitter run at trtol 1, as the end-to-end run it is compared with. The end-to-end and cmti_tx runs stay at trtol 1, which reads the carrier about 5% and the frequency about 1.4% low at tt; their rows are delays and crossings. The tank MIM was 13 by 13 um for 2.4 GHz as read at trtol 7; the carrier was at 2.65 GHz, and the MIM is now 15.5 by 15.5 um (at trtol 1: 2.43 GHz with 15 um and 2.34 GHz with 16 um). Every transmitter figure before this note was read at trtol 7 in the tx bench.
