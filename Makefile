# ----------------------------------------------------------------------
# Makefile  Olexa receive channel builds, benches and checks
# ----------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
RES    ?= typical
CAP    ?= typical
SEED   ?= 1
MISMATCH ?= 0
SCHEMATIC ?= 0

# NumPy's BLAS would start a thread a core in every measurement script,
# which spin and burn CPU beside the one-thread simulator runs.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS      := 1

PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS  := build/gds/olexa_core.gds
CORE_NET  := build/extracted/olexa_core_merged.spice
COSIM_DIR := build/cosim
COSIM_SRC := rtl/olexa_trim_cosim.sv rtl/olexa_trim.sv
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS   := tt ss ff sf fs

.PHONY: all cosim check-corner check-model-corner sim trim loop startup dacref noise logic test unit signoff \
        layout model cmti sweep flow clean

all: cosim

# ======================================================================
# Trim sequencer cosimulation
# ======================================================================

cosim: $(COSIM_DIR)/olexa_trim.so $(COSIM_DIR)/olexa_trim_logic.spice

# vlnggen names its output after the first source ending in .v, so
# with .sv sources alone it writes a bare .so, which is renamed here.
$(COSIM_DIR)/olexa_trim.so: $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix ../../,$(COSIM_SRC)) < /dev/null > vlnggen.log 2>&1
	mv $(COSIM_DIR)/.so $@

# d_cosim opens a relative path from the working directory, so the card
# carries the absolute path of the shared object.
$(COSIM_DIR)/olexa_trim_logic.spice: $(COSIM_DIR)/olexa_trim.so
	echo '.model olexa_trim_logic d_cosim simulation="$(abspath $<)" delay=100p' > $@

# ======================================================================
# Benches at one corner
# ======================================================================

CORNER_ARGS = --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --res $(RES) --cap $(CAP) --seed $(SEED) \
              $(if $(filter 1,$(MISMATCH)),--mismatch) $(if $(filter 1,$(SCHEMATIC)),--schematic)

# sim.py takes the extracted core whenever it has been built, and the
# link and trim runs build it first unless SCHEMATIC=1.
SIM_CORE := $(if $(filter 1,$(SCHEMATIC)),,$(CORE_NET))

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: no process corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

sim: check-corner cosim $(SIM_CORE)
	$(PYTHON) bench/sim.py link $(CORNER_ARGS)

trim: check-corner cosim $(SIM_CORE)
	$(PYTHON) bench/sim.py trim $(CORNER_ARGS)

loop startup dacref noise: check-corner
	$(PYTHON) bench/sim.py $@ $(CORNER_ARGS)

logic:
	bash bench/logic.sh

# ======================================================================
# Continuous integration
# ======================================================================

test: unit signoff

unit: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim $(CORE_NET)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ======================================================================
# Drawn core
# ======================================================================

layout:
	$(KLAYOUT_PYTHON) layout/olexa_core.py
	signoff run signoff/olexa_core.toml

$(CORE_GDS): layout/olexa_core.py layout/primitives.py
	$(KLAYOUT_PYTHON) layout/olexa_core.py

# The channel's benches simulate Magic's extraction with each transistor's
# fingers joined, which runs 2.5 times faster and keeps every capacitor.
$(CORE_NET): $(CORE_GDS) layout/merge_fingers.py
	signoff extract signoff/olexa_core.toml olexa_core
	$(PYTHON) layout/merge_fingers.py build/extracted/olexa_core.spice $@

# ======================================================================
# Characterisation sweep
# ======================================================================

SWEEP_JOBS ?= $(shell nproc)

# A failed point is written into its row, so the plots are drawn before
# the sweep's exit status is passed on.
sweep: cosim $(CORE_NET)
	$(PYTHON) bench/sweep.py -j $(SWEEP_JOBS); status=$$?; \
	$(PYTHON) doc/sweep_plots.py && exit $$status

# ======================================================================
# OpenROAD flow of the sequencer
# ======================================================================

flow:
	bash flow/run.sh

# ======================================================================
# Real-number model against the transistors
# ======================================================================

# Sign-off supplies the kit's corner and the extracted core to the model
# bench, so each process runs at the sign-off corner of that process,
# with its resistor and capacitor corner, at TEMP and VDD.
MODEL_CORNER_tt := tt
MODEL_CORNER_ss := ss_hot
MODEL_CORNER_ff := ff_cold

check-model-corner:
	@case " tt ss ff " in *" $(CORNER) "*) ;; \
	  *) echo "make: no corner '$(CORNER)'; the model and cmti runs take tt, ss (resistors" \
	       "and capacitors high) or ff (low)" >&2; exit 2;; esac

model: check-model-corner cosim $(CORE_NET)
	signoff sim signoff/olexa.toml model --corner $(MODEL_CORNER_$(CORNER)) \
	  --at temp=$(TEMP) --at vdd=$(VDD) --out build/model/$(CORNER)_$(TEMP)C_$(VDD)V

# ======================================================================
# Common-mode transient immunity
# ======================================================================

# The four searches (output low and high, each step sign) run at once,
# each one run at a time, at the model's corner of CORNER.
CMTI_JOBS ?= 4

cmti: check-model-corner cosim $(CORE_NET)
	$(PYTHON) bench/cmti_search.py --corner $(MODEL_CORNER_$(CORNER)) --temp $(TEMP) --vdd $(VDD) \
	  -j $(CMTI_JOBS)

clean:
	rm -rf build
