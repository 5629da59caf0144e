# Held channel's output moved by the transmitter's enable

**Failure.** The first run of the model_e2e bench with its transistor reference taken from the transmitter's run into the held channel counted 2 bit errors at tt (`signoff sim signoff/olexa.toml model_e2e --corner tt`, outside CI), where the end-to-end run with the trim counts none.

**Cause.** The held channel starts from its enabled operating point, so its output is live, not held by a trim, when en_tx rises at 20 ns and the transmitter's common mode falls from vdd_tx to about 0.7 V. That step crosses the barrier into the centre tap, and dout pulsed from 44 to 54 ns. The link measurement counts any output edge between its window's opening and the first carrier as an error, and the window opened with en_tx. In the end-to-end run the receiver is still trimming at 20 ns.

**Fix.** The deck writes the measurement's enable as a step at 1200 ns, where ready has risen in the end-to-end run, 30 ns before the pattern. The same run then counts 0 errors at every corner (CI run of commit 744abbc).
