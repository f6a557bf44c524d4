# ----------------------------------------------------------------------------
# Makefile    sensor benches, tests and sign-off
# ----------------------------------------------------------------------------
SIGNOFF  := signoff
CONFIG   := signoff/tempfreq.toml
PYTHON   := python3
RUN      := scripts/spice-run

.PHONY: all sim test unit signoff refdc refbreak refloop comp div cap calibration clean

all: test

# Main job: the frequency bench at the typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) freq --corner typical

# Unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Design benches
# ----------------------------------------------------------------------------
refdc:
	for corner in "tt 1.2 27" "ss 1.08 -40" "ff 1.32 125"; do \
	  $(RUN) benches/design/refdc.sp $$corner > /dev/null || exit 1; \
	done
	grep -h "^temp_c\|^row" build/design/refdc/*/run.log

refbreak:
	$(PYTHON) benches/design/refbreak.py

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

clean:
	rm -rf build

# Trim curvature fitted on the sf and fs corners, committed with its runs
calibration:
	scripts/calibrate-curvature
