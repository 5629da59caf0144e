# Residual offset skewed at the cold corners

**Failure.** In the first gate-share design the 20-sample trim runs gave residuals of -0.8 to +2.06 mV at ss_cold, one sample over the 2 mV row, while tt was centred.

**Cause.** The half step was three dp cells only, a fixed 0.93 mV, while the step grows with the detector gain to 2.5 mV at the cold corners, so the half step no longer centred the quantisation. The uneven steps of the multi-finger cells added to it at the major carries.

**Fix.** The half step is one cell of each kind at twice the length (half a unit), so it follows the step: 0.49 to 0.52 of a step at tt, ss_hot, ss_cold and ff with high resistors.
