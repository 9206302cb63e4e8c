CONFIG := signoff/risefalltia.toml
BENCHES := ac psrr noise thd slew power function stability supply_step range_switch pulse
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CROSSINGS := ss_hot_high ss_hot_high_wcs ff_hot_low ff_hot_low_bcs ff_wcs ss_bcs
BLOCK_BENCHES := block_ota block_feedback block_buffer
CHANNEL_BENCHES := ac thd noise function slew stability psrr pulse
FD_CROSSING_BENCHES := cm slew stability psrr function

.PHONY: channel sim test layout merged model rules plot signoff check bias blocks crossings curves ripple range-records rejection fd

# every bench of the channel at one corner
channel: merged
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# every bench of the fully differential channel at one corner
FD_CONFIG := signoff/risefalltia_fd.toml
FD_BENCHES := ac psrr noise thd slew power function stability cm pulse supply_step range_switch
fd: build/merged/feedback.spice
	@for bench in $(FD_BENCHES); do signoff sim $(FD_CONFIG) $$bench --corner $(CORNER) || exit 1; done

# one bench at one corner
sim: merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# drawn cells, each from its own script; the top places the four blocks
CELLS := bias ota feedback buffer
TOP := risefalltia
DRAWN := $(CELLS) $(TOP)
# each drawn cell's own configuration; the top's is the channel's
config_of = signoff/$(if $(filter $(TOP),$(1)),channel,$(1)).toml

layout: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library writes a fixed file name in the temporary folder while it loads, so
# KLayout runs that overlap, as the faults' copies do, each get their own folder.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r layout/$*.py
	@test -s $@

build/gds/$(TOP).gds: $(CELLS:%=build/gds/%.gds)

# Magic's extraction of each drawn cell with its parallel fingers merged, which every bench that
# holds the cell simulates. The empty netlist variable makes signoff extract write Magic's own
# netlist, not the merged one that the configuration names.
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds circuit/%.spice layout/merge_fingers.py
	@rm -f $@
	signoff extract -D netlist= --out build/merged/extract/$* $(call config_of,$*) $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

build/merged/$(TOP).spice: $(CELLS:%=circuit/%.spice)

# the Verilog-A model, compiled from source; the model bench compiles its own copy in each run
model: build/model/risefalltia.osdi

build/model/risefalltia.osdi: model/risefalltia.va
	@mkdir -p build/model
	openvaf $< -o $@

# the project's own LU.b and wide-metal check on every drawn cell
rules: layout
	@for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds --cell $$cell || exit 1; done

# the committed layout pictures
plot: layout
	@mkdir -p build/tmp/plot
	TMPDIR=$(CURDIR)/build/tmp/plot klayout -zz -rd cell=buffer -r layout/plot.py
	TMPDIR=$(CURDIR)/build/tmp/plot klayout -zz -rd cell=$(TOP) -r layout/plot.py

signoff: merged model
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# the test command CI runs
check: test model rules signoff

# signoff sim exits 0 when a run fails and names the log on a line ending "; see LOG", so that line fails the target
DESIGN_SIM = out=$$(signoff sim bench/design.toml $$bench --corner $$corner -j 2 --out build/signoff/blocks/$$bench.$$corner) || status=1; \
	echo "$$out"; case "$$out" in *"; see "*) status=1;; esac

FD_DESIGN_SIM = out=$$(signoff sim bench/fd/design.toml $$bench --corner $$corner -j 2 --out build/signoff/fd_crossings/$$bench.$$corner) || status=1; \
	echo "$$out"; case "$$out" in *"; see "*) status=1;; esac

# bias currents and headroom against supply, slow corners
bias: merged
	@status=0; for corner in ss_cold ss_hot; do bench=bias_sweep; $(DESIGN_SIM); done; exit $$status

# block benches at the five corners
blocks: merged
	@status=0; \
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  for bench in $(BLOCK_BENCHES); do $(DESIGN_SIM); done; \
	done; \
	exit $$status

# block and channel benches at the corner crossings, then the differential channel's
crossings: merged
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES) $(CHANNEL_BENCHES); do $(DESIGN_SIM); done; \
	done; \
	for corner in $(CROSSINGS); do \
	  for bench in $(FD_CROSSING_BENCHES); do $(FD_DESIGN_SIM); done; \
	done; \
	exit $$status

# datasheet curves in doc/, from nominal runs with the buffer extracted
CURVE_SIM = out=$$(signoff sim $(CONFIG) $$bench --corner $$corners --samples 0 -j 2 --out build/curves/$$bench) || status=1; \
	echo "$$out"; case "$$out" in *"; see "*) status=1;; esac

curves: merged
	@status=0; \
	bench=ac; corners=tt,ss_cold,ss_hot,ff_cold,ff_hot; $(CURVE_SIM); \
	bench=noise; $(CURVE_SIM); \
	bench=slew; corners=tt,ss_cold,ff_cold; $(CURVE_SIM); \
	bench=pulse; corners=tt,ss_cold,ss_hot,ff_cold,ff_hot; $(CURVE_SIM); \
	test $$status -eq 0 && $(PYTHON) doc/plots.py

# the model fitted at the five corners, and the transistors' own rejection beside it
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORD_SIM = out=$$(signoff sim $(CONFIG) $$bench --corner $(RECORD_CORNERS) $$options -j 2 --out build/records/$$bench) || status=1; \
	echo "$$out"; case "$$out" in *"; see "*) status=1;; esac

# model supply rejection from 10 kHz to 10 MHz, beside the transistors' 100 kHz points
ripple: merged
	@status=0; \
	bench=model; options=; $(RECORD_SIM); \
	bench=psrr; options="--samples 0"; $(RECORD_SIM); \
	$(PYTHON) model/ripple.py || status=1; \
	exit $$status

# long range-switch records and an overload case on the model
range-records: merged
	@status=0; \
	bench=model; options=; $(RECORD_SIM); \
	$(PYTHON) model/range_records.py || status=1; \
	exit $$status

# supply rejection of the fully differential channel beside the single-ended channel and a pair of
# single-ended channels subtracted, nominal and with mismatch, schematic
COMPARE_VERSIONS := differential single pair
COMPARE_SIM = out=$$(signoff sim bench/compare/compare.toml $$version --corner tt,ss_cold $$options -j 2 --out build/compare/$$folder/$$version) || status=1; \
	echo "$$out"; case "$$out" in *"; see "*) status=1;; esac

rejection:
	@status=0; \
	for version in $(COMPARE_VERSIONS); do \
	  folder=nominal; options="--samples 0"; $(COMPARE_SIM); \
	  folder=samples; options="--samples 16"; $(COMPARE_SIM); \
	done; \
	test $$status -eq 0 && $(PYTHON) bench/compare/table.py
