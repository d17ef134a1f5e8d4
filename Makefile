KIT ?= ihp-sg13g2
PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
ROOT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

short_ihp-sg13g2 := sg13g2
short_sky130 := sky130
SHORT := $(short_$(KIT))
ifeq ($(SHORT),)
$(error unknown kit $(KIT); the kits are ihp-sg13g2 and sky130)
endif

ifneq ($(filter crossings,$(MAKECMDGOALS)),)
ifneq ($(KIT),ihp-sg13g2)
$(error the crossings are defined on ihp-sg13g2 only, not on $(KIT))
endif
endif

SIZING ?= designs/comparator/$(SHORT).json
BUILD := build/$(SHORT)
LAYOUT_SOURCES := $(wildcard $(ROOT)/dibso/*.py $(ROOT)/dibso/layout/*.py)
# sky130 cells are drawn from the project's own primitives, without the kit's PCells
klayout_path_ihp-sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
klayout_path_sky130 :=

.PHONY: install test build cells check-structure check-char check-latch signoff crossings views clean
CELLS := cmp_pair_n cmp_pair_p cmp_latch cmp_mirror

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'

test: install
	$(PYTHON) -m pytest -q

build: install cells

# no install here, because fault copies rebuild with this target
cells:
	$(PYTHON) -m dibso.cli build --kit $(KIT) $(BUILD)

# one length of one device per kit, one set of output curves and one of capacitances, rerun and
# held to the committed tables
check-char:
	$(PYTHON) -m dibso.cli char --kit ihp-sg13g2 --device sg13_lv_nmos --L 1 --out build/char-check --hold-to data
	$(PYTHON) -m dibso.cli char --kit sky130 --device nfet_01v8 --L 1 --out build/char-check --hold-to data
	$(PYTHON) -m dibso.cli char --kit ihp-sg13g2 --device sg13_lv_nmos --L 4 --curves 0.5 --out build/char-check --hold-to data
	$(PYTHON) -m dibso.cli char --kit ihp-sg13g2 --device sg13_lv_nmos --L 4 --capacitance 0.5 --out build/char-check --hold-to data

check-structure:
	$(PYTHON) -m dibso.checks.structure --kit $(KIT) --netlists $(BUILD) $(CELLS:%=$(BUILD)/%.gds)

# the model's effective ratio against the latch-alone bench on the extracted decision stage
check-latch:
	$(PYTHON) -m dibso.checks.latch --kit $(KIT)

signoff: build
	signoff run signoff/comparator_$(SHORT).toml

# corner crossings outside CI, one run at a time
CROSSINGS := ss_cold_low ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot

# every run goes ahead after a failed one, and the target fails at the end naming the failed runs
crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	@failed=; \
	for corner in $(CROSSINGS); do for bench in supply trip; do \
	    signoff sim signoff/crossings_sg13g2.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out build/crossings/$$corner.$$bench > build/crossings/$$corner.$$bench.log 2>&1 || failed="$$failed $$corner.$$bench"; \
	    head -n 1 build/crossings/$$corner.$$bench.log; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossing runs failed:$$failed (logs in build/crossings)" >&2; exit 1; fi

# refresh the committed netlists and abstracts from the last build
views:
	cp $(BUILD)/*.spice $(BUILD)/*.lef designs/comparator/$(SHORT)/

# the kit's PCell library writes a fixed file name in TMPDIR, so every drawing gets its own
define draw
	rm -rf $@.tmp && mkdir -p $@.tmp
	TMPDIR=$(abspath $@.tmp) KLAYOUT_PATH=$(klayout_path_$(KIT)) $(KLAYOUT) -zz -rd kit=$(KIT) -rd sizing=$(SIZING) \
	    -rd cell=$(basename $(notdir $@)) -rd output=$@ -r $(ROOT)/dibso/layout/draw.py
	rm -rf $@.tmp
endef

%.gds: $(SIZING) $(LAYOUT_SOURCES)
	$(draw)

# the top cell places the drawn cells beside it, which must be named as targets too
TOP_PARTS := cmp_bias cmp_pair_n cmp_pair_p cmp_mirror cmp_latch cmp_buffer
%/comparator.gds: $(SIZING) $(LAYOUT_SOURCES) $(TOP_PARTS:%=\%/%.gds)
	$(draw)

# make would remove a drawing it made only on the way to its LEF
.NOTINTERMEDIATE: %.gds
%.lef: %.gds $(LAYOUT_SOURCES)
	$(KLAYOUT) -zz -rd kit=$(KIT) -rd cell=$(notdir $*) -rd gds=$< -rd output=$@ -r $(ROOT)/dibso/layout/lef.py

clean:
	rm -rf build
