PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/ilitra.toml

.PHONY: deps layout lef extract lock test signoff datasheet crossings drive pending clean

BLOCKS = ilitra_core cml_buffer bias trim_decoder
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# the drawn blocks, then the macro that places them
# The kit's PCell library writes and removes one file in /tmp as it loads, so two drawings at
# once (the faults check builds its patched copies side by side) take turns on a lock.
PCELL_LOCK = flock /tmp/sg13g2_pycell.lock

layout:
	mkdir -p build/gds
	for block in $(BLOCKS); do $(PCELL_LOCK) $(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done
	$(PCELL_LOCK) $(KLAYOUT_PYTHON) layout/ilitra.py build/gds/ilitra.gds

# the macro's abstract, written by Magic from its GDS
lef: layout
	mkdir -p build/lef
	GDS=build/gds/ilitra.gds CELL=ilitra LEF=build/lef/ilitra.lef magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl

# Magic's netlists, then one device per finger group, which simulates about three times faster
extract: layout
	signoff extract signoff/ilitra_core.toml -D merged= ilitra_core
	$(PYTHON) -m ilitra.fingers build/extracted/ilitra_core.spice build/extracted/ilitra_core_merged.spice
	signoff extract signoff/ilitra_macro.toml -D merged= ilitra
	$(PYTHON) -m ilitra.fingers build/extracted/ilitra.spice build/extracted/ilitra_merged.spice cells/ilitra.spice ilitra

lock: deps extract
	signoff sim $(CONFIG) lock --corner tt --samples 0 --at fin=5e9

test: deps
	$(PYTHON) -m pytest -q tests

# the drawn cells' own checks first; the IP's run prints the last line either way
signoff: deps extract lef
	status=0; for config in ilitra_core cml_buffer bias trim_decoder ilitra_macro; do \
	  signoff run signoff/$$config.toml || status=1; done; \
	signoff run $(CONFIG) && exit $$status

# doc/datasheet.rst and its plots from the last sign-off run of signoff/ilitra.toml, with the macro's
# picture from its GDS and its pins from its LEF
datasheet: deps
	$(KLAYOUT_PYTHON) layout/render.py build/gds/ilitra.gds doc/ilitra.png
	$(PYTHON) -m ilitra.datasheet build/signoff/ilitra/spec doc/datasheet.rst

# each block's shortest bench at the crossed corners, outside CI; logs in build/crossings
CROSSINGS = slow_cold_high fast_hot_low fast_passives_slow slow_passives_fast
CROSSING_BENCHES = bias doubler_block buffer_block trim startup lock lockrange

crossings: deps extract
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim sweeps/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 at $$1 failed"'
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  head -n 1 build/crossings/$$bench.$$corner.log; done; done

DRIVE_CORNERS = tt ss ff
DRIVE_AMPS = 0.125 0.175 0.25 0.375
JOBS ?= 4

# each run in its own folder, JOBS at a time; a failed run is reported and the others go on
drive: deps extract
	mkdir -p build/drive
	for corner in $(DRIVE_CORNERS); do for amp in $(DRIVE_AMPS); do echo "$$corner $$amp"; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'run=build/drive/$$0_$$1; \
	    signoff sim $(CONFIG) lockrange --corner $$0 --at amp=$$1 --out $$run > $$run.log 2>&1 \
	      || echo "lockrange at $$0, $$1 V a side failed"'
	for corner in $(DRIVE_CORNERS); do for amp in $(DRIVE_AMPS); do run=build/drive/$${corner}_$$amp; \
	  grep -h "^lockrange" $$run.log || grep -hs "^f_low_ghz\|^f_high_ghz" $$run/spec/lockrange/*/command.log | tr '\n' ' '; \
	  echo; done; done

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
