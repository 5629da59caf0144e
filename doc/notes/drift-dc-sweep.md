# Drift bench too slow with a DC sweep

**Failure.** The first drift bench found the trip point by a DC sweep of the test current (1000 points) and ran for over ten minutes a sample.

**Cause.** At every sweep point ngspice failed to converge from the previous solution and fell back on gmin stepping, about 0.5 s a point for the whole channel, whatever the iteration limits.

**Fix.** The trip point is found by bisection of the test current, eleven operating points over 3 uA either way, to 3 nA (about 15 uV at dp), at the trim temperature and at the far end, and one more back at the trim temperature shows that the draw is the same. The search itself uses seven operating points. A sample takes about 30 s.
