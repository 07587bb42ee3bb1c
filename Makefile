IVERILOG ?= iverilog
BUILD    := build

RTL_SOURCES  := rtl/sapcam_ctrl.sv
RTL_PERIODS  := 1250 1600
RTL_IMAGES   := $(foreach period,$(RTL_PERIODS),$(BUILD)/rtl/sapcam_ctrl_p$(period).vvp)
RTL_IMAGES   += $(BUILD)/rtl/sapcam_ctrl_bench.vvp

.PHONY: all python rtl bench netlists test search retention clean

all: python rtl bench

# PYTHON PACKAGES
python: $(BUILD)/python.stamp

$(BUILD)/python.stamp: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# CONTROLLER
rtl: $(RTL_IMAGES) $(BUILD)/rtl/sapcam_ctrl.vvp

$(BUILD)/rtl/sapcam_ctrl_p%.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -P sapcam_ctrl.PERIOD=$* $(RTL_SOURCES)

# Whole-macro benches: a short period and one step a phase keep each training to 4 cycles; the offset bench
# runs the full 20 steps a phase.
$(BUILD)/rtl/sapcam_ctrl_bench.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -P sapcam_ctrl.PERIOD=35 -P sapcam_ctrl.PHASE_CYCLES=1 $(RTL_SOURCES)

$(BUILD)/rtl/sapcam_ctrl.vvp: $(BUILD)/rtl/sapcam_ctrl_p1250.vvp
	cp $< $@

# BENCH STIMULI
bench: $(BUILD)/bench/search_expected.json

$(BUILD)/bench/search_expected.json: $(wildcard sapcam/*.py) $(BUILD)/python.stamp
	python3 -m sapcam.pattern --out $(BUILD)/bench

# GENERATED NETLISTS (committed)
netlists:
	python3 spice/gen_array.py
	python3 spice/gen_top.py

# RUNS
# The search run at typical, then the match vector of every search beside the behavioural TCAM's.
search: all
	signoff sim signoff/sapcam.toml search --corner tt
	cat $(BUILD)/signoff/sapcam.sim.search/spec/search/tt/post.log

# The retention run sits outside CI, so it loads the kit's ff models itself; res and cap stay nominal.
RETENTION := $(BUILD)/retention
retention: rtl
	@mkdir -p $(RETENTION)
	printf 'set ng_nomodcheck\nset num_threads=1\n' > $(RETENTION)/.spiceinit
	{ head -n 1 benches/retention.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff'; \
	  echo '.temp 85'; echo '.param vdd=1.98'; \
	  for block in sense_slice step_pulse; do echo ".include $(CURDIR)/spice/$$block.spice"; done; \
	  tail -n +2 benches/retention.sp | sed 's#\$$ROOT#$(CURDIR)#g'; } > $(RETENTION)/run.sp
	cd $(RETENTION) && ngspice -b run.sp | tee run.log | grep -E '^body_(ref|ml)_(start|end)_v'

test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
