# Whole-channel runs slow on the extracted core

**Failure.** The first link run on the extracted core took 17 minutes of one core at tt, against about 4 minutes on the schematic, which would have put CI far over its CPU budget.

**Cause.** Magic writes every finger as its own transistor, so the core has about 190 BSIM4 instances (with three body nodes each) where the schematic has 22. A run to 1400 ns took 135 s on the extraction and 59 s on the schematic.

**Fix.** `layout/merge_fingers.py` joins fingers that share gate, bulk, model, length and the pair of source and drain nets into one device with nf fingers and keeps every wiring capacitor. The channel's configuration simulates that netlist (its `extracted` key), and the core's own configuration keeps Magic's netlist as written. The same run took 53 s. The kit's corner threshold shift then sees the joined width, which moves it by about 5% on the detector and cascode devices, equally on the main and replica sides.
