# Trim DAC steps uneven at the slow corner

**Failure.** An operating-point sweep of the code at ss, -40 C, 1.62 V gave steps of 3.5 mV at the major carries (15 to 16, 31 to 32) against a mean of 2.4 mV, and the 20-sample trim run missed the residual row once (2.06 mV at ss_cold). At tt the steps were even.

**Cause.** The kit shifts the threshold of a corner by a factor that depends on the instance width W, and with the kit's init file W is the total width of all fingers. A cell written as one device with nf = 16 therefore gets a smaller threshold shift at ss than the one-finger cell of bit 0, although every finger is the same, so the high bits come out strong at ss and weak at ff.

**Fix.** Every current cell and both diodes are written as m copies of one finger, with mult set to the same count. The corner shift then sees the finger's width, and the kit's mismatch term divides by the square root of mult, so the shared draw of the copies has the spread of m independent fingers (checked on ten seeds: 0.5% for sixteen copies against 1.5% for one finger). The worst step error over the code range is now 0.09 of a step at tt, ss_hot, ss_cold and ff with high resistors.
