# Trim DAC not settled when the search starts

**Failure.** With the gate share added, a tt trim run read a detector offset of -28 mV before the search, where an operating point at the same code gives -1.3 mV, and ct moved by 4 mV between 250 and 600 ns after enable while the code stayed at 32.

**Cause.** Every current cell's gate hangs on the PMOS diode (pref) or on the NMOS diode of the sinks (nref). After enable pref has to fall about 0.9 V and nref to rise about 0.6 V, each slewed by its diode current, and the NMOS copy starts only once pref is there. With 10 uA in pref and 4.5 uA in nref the second one was still moving when the search began.

**Fix.** pref carries 40 uA on 314 unit fingers and nref 9 uA on 64, so both settle within about 300 ns of enable at every corner. The tt offset before the search then reads -1.30 mV, as the operating point does, and -0.41 mV at ss_cold. The cost is about 30 uA of supply current.
