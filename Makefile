PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC ?= magic
TCLSH ?= tclsh
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

PARAMETERS := blocks/buck/parameters.tcl
LIBRARY := $(wildcard lib/*.tcl lib/*/*.tcl)
CELLS := $(shell echo 'source lib/parameters.tcl; puts [vietile::parameters::cells [vietile::parameters::load $(PARAMETERS)]]' | $(TCLSH))
ifeq ($(strip $(CELLS)),)
$(error $(PARAMETERS) names no cell or can't be read)
endif
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/schematic/$(cell).spice)

.PHONY: all
all: $(VIEWS)

.DELETE_ON_ERROR:

# one magic run draws every cell of the parameter file
$(VIEWS) &: $(PARAMETERS) blocks/buck/build.tcl $(LIBRARY)
	@mkdir -p build/run
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) blocks/buck/build.tcl > build/run/build.log 2>&1 \
		|| { tail -n 30 build/run/build.log; exit 1; }
	@grep -a '^build: ' build/run/build.log | sed 's/^build: //'
	@grep -aq '^build: failed' build/run/build.log && exit 1 || touch $(VIEWS)

PAIRED := $(shell echo 'source lib/parameters.tcl; set p [vietile::parameters::load $(PARAMETERS)]; foreach c [vietile::parameters::cells $$p] { if {[llength [vietile::parameters::entries [vietile::parameters::cell $$p $$c] pair]]} { puts $$c } }' | $(TCLSH))
RINGED := $(shell echo 'source lib/parameters.tcl; set p [vietile::parameters::load $(PARAMETERS)]; foreach c [vietile::parameters::cells $$p] { if {[llength [vietile::parameters::entries [vietile::parameters::cell $$p $$c] ring]]} { puts $$c } }' | $(TCLSH))

.PHONY: test checks unit
test: checks unit
	signoff run signoff/buck.toml
	python3 tests/lock_compare.py

# own checks on the built cells
checks: all
	@for cell in $(PAIRED); do \
		lib/check/run.sh centroid build/gds/$$cell.gds $$cell $(PARAMETERS) || exit 1; \
	done
	@for cell in $(RINGED); do \
		lib/check/run.sh ring build/gds/$$cell.gds $$cell $(PARAMETERS) || exit 1; \
	done

# tests of the project's own checks, benches and studies, each timed
TIMED := tests/timed.sh
unit: all
	@rm -f build/test_times.txt
	@$(TIMED) centroid tests/centroid.sh
	@$(TIMED) ring tests/ring.sh
	@$(TIMED) offset_shift_cases python3 tests/offset_shift_cases.py
	@$(TIMED) offset_shift python3 tests/offset_shift.py
	@$(TIMED) offset_bench python3 tests/offset_bench.py
	@$(TIMED) comparator_vx python3 tests/comparator_vx.py
	@$(TIMED) decision_energy python3 tests/decision_energy.py
	@$(TIMED) transfer_test python3 tests/transfer_test.py
	@$(TIMED) dac_test python3 tests/dac_test.py
	@$(TIMED) mirror_order tclsh tests/mirror_order.tcl
	@$(TIMED) capacitor_order tclsh tests/capacitor_order.tcl
	@$(TIMED) transfer_step python3 tests/transfer_step.py
	@$(TIMED) study_test python3 tests/study_test.py
	@$(TIMED) inductor python3 study/inductor.py
	@$(TIMED) inductor_test python3 tests/inductor_test.py
	@$(TIMED) crossings_test python3 tests/crossings_test.py
	@$(TIMED) count_test python3 tests/count_test.py
	@$(TIMED) counter_logic tclsh tests/counter_logic.tcl
	@$(TIMED) lock_test python3 tests/lock_test.py
	@$(TIMED) lock_compare_cases python3 tests/lock_compare.py --cases
	@$(TIMED) lock_logic tclsh tests/lock_logic.tcl

# shortest benches of every built cell at the crossings, outside make test
.PHONY: crossings
crossings: all
	python3 study/crossings.py

# transfers with mismatch at tt, outside make test
MONTE_CARLO_JOBS ?= 3
.PHONY: monte-carlo
monte-carlo: all
	signoff sim signoff/buck.toml transfer_off --corner tt --samples 10 -j $(MONTE_CARLO_JOBS) --out build/monte_carlo/off
	signoff sim signoff/buck.toml transfer_dead --corner tt --samples 5 -j $(MONTE_CARLO_JOBS) --out build/monte_carlo/dead
	@grep -H -E '^(dnl_max_lsb|dnl_min_lsb|monotonic|dnl_major_6_lsb|dnl_boundary_max_lsb) ' \
		build/monte_carlo/*/spec/transfer_*/*/post.log

# bias DAC current at every code, on the schematic, at three corners and
# with mismatch at tt, outside make test
DAC_SAMPLES ?= 20
.PHONY: dac
dac: all
	signoff sim signoff/buck.toml dac_off --schematic --corner tt,ss,ff -j $(MONTE_CARLO_JOBS) --out build/dac/corners
	signoff sim signoff/buck.toml dac_off --schematic --corner tt --samples $(DAC_SAMPLES) -j $(MONTE_CARLO_JOBS) --out build/dac/mismatch
	@grep -H -E '^(lsb_na|pedestal_lsb|dnl_max_lsb|dnl_min_lsb|monotonic|step_3pct_from) ' \
		build/dac/*/spec/dac_off/*/post.log

# the TON line against the lock's replica with mismatch, on the
# schematics, outside make test
.PHONY: ton-match
ton-match: all
	python3 study/ton_match.py

# step control of both delay lines over more codes, outside make test
.PHONY: step-control
step-control: all
	python3 tests/transfer_step.py --full
