# Common-mode return amplifier at the centre tap

**Failure.** A ground step of 10 V/us to 0.1 kV/us (2.5 to 25 uA into ct) upset the output at tt, because the current returned through the 500 Ohm centre-tap resistor and moved the main gates against the replica's by i times 500 Ohm. A return amplifier at ct, referenced to the replica gates less the trim's gate share (ctref), was tried in three forms on the schematic at tt, 1.8 V, 27 C, each with ct loaded by the coupler and the core.

| attempt | return | what the operating point and a current sweep at ct showed |
|---|---|---|
| 1 | PMOS pair (W = 20 um, L = 0.3 um) on ct and ctref, NMOS mirror load with a 40k gain resistor, NMOS sink and a 20 uA PMOS source off the OTA's diode (L = 0.15 um) | the PMOS pair left its 20 uA tail 0.22 V, and the short PMOS source carried 44 uA, not 20 uA; ct settled 118 mV above ctref with the stage saturated and the event stuck on |
| 2 | NMOS pair on ct and ctref, PMOS mirror load, PMOS output, NMOS bias sink | the pair's sources sat at 0.03 V with ct at 0.6 V, so the tail ran in triode; ct 18 mV off ctref |
| 3 | NMOS followers at 1 uA shift ct and ctref down, then a PMOS pair with a 60k gain resistor, NMOS sink, 10 uA PMOS source, a switched source boost and half-size sense copies | headroom held (pair sources 0.97 V), but the return's impedance was 2.5 kOhm and its systematic offset 2.8 mV at the gates (about 34 mV at dp, which uses most of the trim range); the event window sat at +0.5 and -2 uA |

**Cause.** ct sits at 0.56 to 0.73 V, below what a PMOS pair needs and too low for an NMOS tail, and the level shift costs a fifth of the gain. With ct as the dominant pole the return's transconductance G_m is bounded by about sqrt(gm1 gm2 C_ct / (2 C_a)), where C_a is the load at the stage-1 output; with 12 pF at ct and 20 fF at that node this is about 2 mS, so the return holds ct only to i times 500 Ohm or worse, and the current comparators of the event detector need 10% matching at a few microamperes.

**Fix.** Not built. The return was set aside for a clamp and an output hold that cover the fast steps (doc/notes/cmti-clamp-and-hold.md), and the slow steps stay open in `signoff/pending`.
