# ----------------------------------------------------------------------------
# Makefile    sensor benches, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF  := signoff
CONFIG   := signoff/tempfreq.toml
PYTHON   := python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
RUN      := scripts/spice-run

.PHONY: all sim test unit layout extract kitrules signoff refdc refbreak refleak refloop comp div cap calibration \
        crossings ramps startcur trim-supplies trim-mismatch start-mismatch model chip reset counter flow pdleak clean

all: test

# Main job: the frequency bench at the typical corner and 27 C, without the
# mismatch samples of freq_sigma and the temperatures of freq_range
sim: layout
	$(SIGNOFF) sim $(CONFIG) freq --corner typical --samples 0 --at temp=27

# Unit tests, the drawn core, then the whole sign-off of every configuration
test: unit layout kitrules signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/tf_core.py build/gds/tf_core.gds

extract: layout
	$(SIGNOFF) extract signoff/tf_core.toml tf_core

kitrules: layout
	$(KLAYOUT_PYTHON) scripts/kit-rules build/gds/tf_core.gds

signoff: layout
	$(SIGNOFF) run signoff/tf_core.toml
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Design benches
# ----------------------------------------------------------------------------
refdc:
	$(PYTHON) benches/design/refdc.py

refbreak:
	$(PYTHON) benches/design/refbreak.py

refleak:
	$(PYTHON) benches/design/refleak.py

pdleak:
	$(PYTHON) benches/design/pdleak.py

refloop:
	for corner in "tt 1.2 27" "ss 1.08 -40" "ff 1.32 125"; do $(RUN) benches/refloop.sp $$corner || exit 1; done

comp:
	$(RUN) benches/design/comp.sp tt 1.2 27
	$(RUN) benches/design/comp_loop.sp tt 1.2 27

div:
	$(RUN) benches/design/div.sp tt 1.2 27

cap:
	$(RUN) benches/design/cap.sp tt 1.2 27
	$(RUN) benches/design/cap_leak.sp ff 1.32 125

# Model against the transistors, the counter on the transistors, the counter benches
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner typical

chip: layout
	$(SIGNOFF) sim $(CONFIG) chip --corner typical

reset:
	$(PYTHON) benches/reset.py build/counter/reset

counter:
	$(PYTHON) benches/counter.py build/counter/bench

# Counter through the kit's OpenROAD flow, slack at the slow and fast corners
flow:
	flow/run

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the corner ranges
crossings: extract
	$(PYTHON) benches/design/crossings.py --jobs 8

# Reference and macro start after supply ramps of 1 us to 10 ms, schematic and extracted
ramps: extract
	$(PYTHON) benches/design/ramps.py --jobs 6

# Start-up's own supply current once the reference is up, schematic
startcur:
	for corner in "ff 1.32 125" "tt 1.2 27" "ss 1.08 -40"; do $(RUN) benches/design/startcur.sp $$corner || exit 1; done

# Trim error at every supply, and over mismatch samples
trim-supplies: extract
	$(PYTHON) benches/design/trimsweep.py supplies

trim-mismatch: extract
	$(PYTHON) benches/design/trimsweep.py mismatch

# Reference start-up over mismatch samples at ss, 1.08 V, -40 and 125 C
start-mismatch: extract
	$(PYTHON) benches/design/startmismatch.py

# Trim curvature fitted on the sf and fs corners, committed with its runs
calibration: extract
	scripts/calibrate-curvature
