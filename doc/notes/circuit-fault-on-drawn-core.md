# Circuit fault lost its effect once the core was drawn

**Failure.** The planted circuit fault enlarged the loop compensation MIM in spice/olexa_core.spice. Once the channel's configuration simulates the extracted core, a patch to the core's schematic changes no simulation, and the fault would only have been caught by LVS.

**Cause.** A fault in a drawn cell has to be planted in its layout, and the layout has its own fault (the main pair's drain strap on the replica's drain line, caught by LVS).

**Fix.** The circuit fault is now in the bias block, which stays a schematic: the DAC reference loop's compensation MIM drawn 1.6 um square instead of 16 um. Its phase margin falls to between -28 and -20 degrees at the five corners, so the dac_reference_phase_margin row fails.
