IVERILOG ?= iverilog

# A whole-macro ngspice run holds about 5.5 GB of model copies. glibc marks its heap for transparent huge pages
# with this setting (where the kernel offers them on request), which cut a search run's CPU by about a tenth
# with the same figures.
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
BUILD    := build

RTL_SOURCES  := rtl/sapcam_ctrl.sv rtl/sapcam_bist.sv
SLICE_CONTROLLER := benches/logic/sapcam_ctrl_slice.sv
RTL_PERIODS  := 1250 1600
RTL_IMAGES   := $(foreach period,$(RTL_PERIODS),$(BUILD)/rtl/sapcam_ctrl_p$(period).vvp)
RTL_IMAGES   += $(BUILD)/rtl/sapcam_ctrl_bench.vvp $(BUILD)/rtl/offset_host.vvp

.PHONY: all python rtl bench netlists layout extracted flow controller-netlist test search retention stopped crossings training tester strobe-path plots bist replica-case training-case mirror-caps offset-traffic decision-point logic-bench clean

all: python rtl bench

# PYTHON PACKAGES
python: $(BUILD)/python.stamp

$(BUILD)/python.stamp: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# CONTROLLER
rtl: $(RTL_IMAGES) $(BUILD)/rtl/sapcam_ctrl.vvp

# The slice decks wire the controller by hand and return no match vector, so their images take a
# wrapper that ties MATCH low and keeps the port list those decks were written for.
$(BUILD)/rtl/sapcam_ctrl_p%.vvp: $(RTL_SOURCES) $(SLICE_CONTROLLER)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sapcam_ctrl_slice -o $@ -P sapcam_ctrl_slice.PERIOD=$* $(SLICE_CONTROLLER) $(RTL_SOURCES)

# Whole-macro benches: a short period and one step a phase keep each training to 4 cycles; the offset bench
# runs the full 20 steps a phase.
$(BUILD)/rtl/sapcam_ctrl_bench.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sapcam_ctrl -o $@ -P sapcam_ctrl.PERIOD=35 -P sapcam_ctrl.PHASE_CYCLES=1 $(RTL_SOURCES)

# The training run keeps the product's 20-step phases and shortens the period, so that a periodic training
# falls inside a run of about a hundred cycles.
$(BUILD)/rtl/sapcam_ctrl_training.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sapcam_ctrl -o $@ -P sapcam_ctrl.PERIOD=50 -P sapcam_ctrl.PHASE_CYCLES=20 $(RTL_SOURCES)

# The offset bench's host: the controller in test mode and the tester's trip search. The second image searches
# in normal mode before the trip search, for benches/offset_traffic.sp.
$(BUILD)/rtl/offset_host.vvp: $(RTL_SOURCES) benches/trip_search.sv benches/offset_host.sv benches/offset_traffic_host.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s offset_host $(RTL_SOURCES) benches/trip_search.sv benches/offset_host.sv
	$(IVERILOG) -g2012 -o $(@D)/offset_traffic_host.vvp -s offset_traffic_host $(RTL_SOURCES) benches/trip_search.sv \
	  benches/offset_host.sv benches/offset_traffic_host.sv

# The tester procedure's build: the product's phases, and a period that puts a training inside a sweep.
$(BUILD)/rtl/sapcam_ctrl_tester.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sapcam_ctrl -o $@ -P sapcam_ctrl.PERIOD=108 -P sapcam_ctrl.PHASE_CYCLES=20 $(RTL_SOURCES)

$(BUILD)/rtl/sapcam_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sapcam_ctrl -o $@ $(RTL_SOURCES)

# LOGIC BENCH
# The bench and the reset test run at short training periods, which put trainings inside every
# self-test (one of them the whole-macro benches' build), and at the product's. Both are rebuilt on every call, so a patched copy is tested as it is.
LOGIC := $(BUILD)/logic
LOGIC_SOURCES := benches/logic/tcam_model.sv $(RTL_SOURCES)
LOGIC_BUILDS := short:40:3 bench:35:1 product:1250:20

logic-bench:
	@mkdir -p $(LOGIC)
	@failures=0; unknown=0; \
	for entry in $(LOGIC_BUILDS); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  for bench in sapcam_tb sapcam_reset_tb; do \
	    image=$(LOGIC)/$${bench}_$$1.vvp; log=$(LOGIC)/$${bench}_$$1.log; \
	    rm -f $$image $$log; \
	    $(IVERILOG) -g2012 -s $$bench -P $$bench.PERIOD=$$2 -P $$bench.PHASE_CYCLES=$$3 -o $$image \
	      $(LOGIC_SOURCES) benches/logic/$$bench.sv || { echo "logic: $$bench does not build"; exit 1; }; \
	    vvp -n $$image > $$log 2>&1 || { tail -n 20 $$log; echo "logic: $$bench $$1 did not run"; exit 1; }; \
	  done; \
	  count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(LOGIC)/sapcam_tb_$$1.log); \
	  test $$(echo "$$count" | grep -c .) -eq 1 || { tail -n 20 $(LOGIC)/sapcam_tb_$$1.log; echo "logic: no failure count at $$1"; exit 1; }; \
	  grep '^FAIL' $(LOGIC)/sapcam_tb_$$1.log | head -n 20; \
	  failures=$$((failures + count)); \
	  count=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(LOGIC)/sapcam_reset_tb_$$1.log); \
	  samples=$$(sed -n 's/^reset samples = \([0-9][0-9]*\)$$/\1/p' $(LOGIC)/sapcam_reset_tb_$$1.log); \
	  test $$(echo "$$count" | grep -c .) -eq 1 && test "$$samples" -gt 0 2>/dev/null \
	    || { tail -n 20 $(LOGIC)/sapcam_reset_tb_$$1.log; echo "logic: no reset result at $$1"; exit 1; }; \
	  grep '^unknown output bits' $(LOGIC)/sapcam_reset_tb_$$1.log | head -n 5; \
	  unknown=$$((unknown + count)); \
	done; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"

# BENCH STIMULI
bench: $(BUILD)/bench/search_expected.json

$(BUILD)/bench/search_expected.json: $(wildcard sapcam/*.py) $(BUILD)/python.stamp
	python3 -m sapcam.pattern --out $(BUILD)/bench

# GENERATED NETLISTS (committed)
netlists:
	python3 spice/gen_array.py
	python3 spice/gen_top.py

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/sense_slice.gds

$(BUILD)/layout/sense_slice.gds: layout/sense_slice.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_slice.tcl > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	@grep -q '^sense_slice: ' $(BUILD)/layout/magic.log || { tail -n 20 $(BUILD)/layout/magic.log; rm -f $@; exit 1; }
	@grep '^sense_slice: ' $(BUILD)/layout/magic.log

# EXTRACTION
# Magic's capacitance extraction of the flat slice, and the same netlist with each body's p-well junction,
# which signoff and the runs outside CI simulate. `make layout` alone stays the build step of the layout fault,
# so LVS reads the faulty drawing while this netlist is not rebuilt from it.
EXTRACTED_SLICE := $(BUILD)/extracted/sense_slice_wells.spice
MAGIC_SLICE := $(BUILD)/extracted/magic/sense_slice.spice

extracted: $(EXTRACTED_SLICE)

$(MAGIC_SLICE): $(BUILD)/layout/sense_slice.gds layout/extract.tcl spice/sense_slice.spice
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/extracted/magic.log 2>&1 \
	  || { tail -n 20 $(BUILD)/extracted/magic.log; exit 1; }
	@grep -q '^sense_slice extracted: ' $(BUILD)/extracted/magic.log && test -s $@ \
	  || { tail -n 20 $(BUILD)/extracted/magic.log; rm -f $@; exit 1; }

$(EXTRACTED_SLICE): $(MAGIC_SLICE) $(BUILD)/layout/sense_slice.gds spice/sense_slice.spice sapcam/well_junction.py
	python3 -m sapcam.well_junction --extraction $(MAGIC_SLICE) --gds $(BUILD)/layout/sense_slice.gds \
	  --schematic spice/sense_slice.spice --out $@

# The extracted capacitance of each REF-side node against its ML-side mirror.
mirror-caps: $(MAGIC_SLICE)
	python3 -m sapcam.mirror_caps --extraction $(MAGIC_SLICE)

# LOGIC FLOW
# The routed controller is built once from its sources; `make flow` then times it, and its transistor netlist with
# the routed wiring goes into the energy bench.
FLOW_TOP     := sapcam_ctrl
FLOW_BUILD   := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/$(FLOW_TOP)/base
FLOW_INPUTS  := $(RTL_SOURCES) flow/config.mk flow/constraints.sdc flow/post_cts.tcl flow/run.sh
CONTROLLER_NETLIST := $(FLOW_BUILD)/sapcam_ctrl_routed.spice
KIT_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

$(FLOW_RESULTS)/6_final.spef: $(FLOW_INPUTS)
	@flow/run.sh route $(FLOW_BUILD) $(FLOW_TOP) $(RTL_SOURCES)
	@test -s $(FLOW_RESULTS)/6_final.v && test -s $@ || { echo "flow: no routed netlist or SPEF"; exit 1; }

flow: $(FLOW_RESULTS)/6_final.spef
	@flow/run.sh timing $(FLOW_BUILD) $(FLOW_TOP) $(RTL_SOURCES)

controller-netlist: $(CONTROLLER_NETLIST)

$(CONTROLLER_NETLIST): $(FLOW_RESULTS)/6_final.spef sapcam/controller_netlist.py
	python3 -m sapcam.controller_netlist --verilog $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --cells $(KIT_CELLS) --out $@

# RUNS
# The search run at typical, then the match vector of every search beside the behavioural TCAM's.
search: all layout extracted
	signoff sim signoff/sapcam.toml search --corner tt
	cat $(BUILD)/signoff/sapcam.sim.search/spec/search/tt/post.log

# The retention run sits outside CI, so it loads the kit's ff models itself; res and cap stay nominal.
RETENTION := $(BUILD)/retention
retention: rtl
	@mkdir -p $(RETENTION)
	printf 'set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n' > $(RETENTION)/.spiceinit
	{ head -n 1 benches/retention.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff'; \
	  echo '.temp 85'; echo '.param vdd=1.98'; \
	  for block in sense_slice step_pulse; do echo ".include $(CURDIR)/spice/$$block.spice"; done; \
	  tail -n +2 benches/retention.sp | sed 's#\$$ROOT#$(CURDIR)#g'; } > $(RETENTION)/run.sp
	cd $(RETENTION) && ngspice -b run.sp | tee run.log | grep -E '^body_(ref|ml)_(start|10us|end)_v'

# The stopped-slice operating point at the five corners of the specification; the shift is from gmin 1e-21
# to 1e-24. It loads the kit's process libs itself; res and cap stay nominal, which this DC point does not
# see (no resistors, capacitors open).
STOPPED := $(BUILD)/stopped
STOPPED_CORNERS := tt:tt:1.80:27 ss_cold:ss:1.62:-40 ff_hot:ff:1.98:85 sf_hot:sf:1.98:85 fs_hot:fs:1.62:85
stopped:
	@mkdir -p $(STOPPED)
	printf 'set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n' > $(STOPPED)/.spiceinit
	@for entry in $(STOPPED_CORNERS); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  { head -n 1 benches/stopped_op.sp; \
	    echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$2"; \
	    echo ".temp $$4"; echo ".param vdd=$$3"; \
	    echo ".include $(CURDIR)/spice/sense_slice.spice"; \
	    tail -n +2 benches/stopped_op.sp; } > $(STOPPED)/$$1.sp; \
	  (cd $(STOPPED) && ngspice -b $$1.sp > $$1.log 2>&1) || { echo "stopped: ngspice failed at $$1"; exit 1; }; \
	  figures=$$(grep -E '^body_(ref|ml)_(v_gmin_(15|18|21|24)|shift_mv) += ' $(STOPPED)/$$1.log); \
	  test $$(echo "$$figures" | grep -c .) -eq 10 || { echo "stopped: no operating point at $$1"; exit 1; }; \
	  echo "$$figures" | sed "s/^/$$1 /"; \
	done

# The whole macro through two trainings with the product's phases at typical, outside CI.
TRAINING := $(BUILD)/training
training: all $(BUILD)/rtl/sapcam_ctrl_training.vvp $(EXTRACTED_SLICE)
	python3 -m sapcam.pattern --out $(TRAINING) --training
	printf 'set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n' > $(TRAINING)/.spiceinit
	{ head -n 1 benches/training.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt'; \
	  echo '.temp 27'; echo '.param vdd=1.8'; \
	  for block in tcam_cell sl_driver replica step_pulse; do echo ".include $(CURDIR)/spice/$$block.spice"; done; \
	  echo '.include $(CURDIR)/$(EXTRACTED_SLICE)'; \
	  tail -n +2 benches/training.sp | sed 's#\$$ROOT#$(CURDIR)#g'; } > $(TRAINING)/run.sp
	cd $(TRAINING) && ngspice -b run.sp > run.log 2>&1
	python3 -m sapcam.training_check --raw $(TRAINING)/search.raw --expected $(TRAINING)/search_expected.json \
	  | tee $(TRAINING)/check.log

# The self-test on the whole macro at one corner (CORNER=tt, ss_cold, ff_hot, sf_hot or fs_hot, or a crossing's
# name), outside CI, with the bench build's 35-cycle training period, so that four trainings fall inside it.
CORNER ?= tt
BIST_RUN := $(BUILD)/bist/$(CORNER)
bist: rtl $(EXTRACTED_SLICE)
	@mkdir -p $(BIST_RUN)
	python3 -m sapcam.corner_run --deck benches/bist.sp --corner $(CORNER) --out $(BIST_RUN) \
	  --slice $(EXTRACTED_SLICE) > $(BIST_RUN).log || { tail -n 20 $(BIST_RUN)/run.log; exit 1; }
	@test $$(grep -cE '^(bist_done_end|bist_pass_end) += ' $(BIST_RUN).log) -eq 2 \
	  || { tail -n 20 $(BIST_RUN)/run.log; echo "bist: no result"; exit 1; }
	@grep -E '^\* |^(bist_done_end|bist_pass_end|ready_end|bist_done_at) += ' $(BIST_RUN).log

# The replica's enable over back-to-back searches and after a write, with 16 extracted slices on REF and SEN,
# at one corner (CORNER as above).
REPLICA_CASE := $(BUILD)/cases/replica_enable/$(CORNER)
replica-case: $(EXTRACTED_SLICE)
	python3 -m sapcam.corner_run --deck tests/cases/replica_enable.sp --corner $(CORNER) --out $(REPLICA_CASE) \
	  --slice $(EXTRACTED_SLICE) | grep -E '^\* |_search[0-9]+ = '

# The power-up training through the product's replica and step pulse generator, one slice and the mirrored
# load of the other 15, at one corner (CORNER as above).
TRAINING_CASE := $(BUILD)/cases/train_strobe/$(CORNER)
training-case: $(EXTRACTED_SLICE)
	python3 -m sapcam.corner_run --deck tests/cases/train_strobe.sp --corner $(CORNER) --out $(TRAINING_CASE) \
	  --slice $(EXTRACTED_SLICE) | grep -E '^\* |^(steps_ref|steps_ml|lost_without_step|step_max_mv|body_[a-z_]+_v|sen_rise_ps) = '

# The crossing runs: each block's shortest bench at the process, supply and passive combinations that the
# corners leave out, judged against the specification's rows.
crossings: all $(EXTRACTED_SLICE)
	python3 -m sapcam.crossings --out $(BUILD)/crossings --slice $(EXTRACTED_SLICE)

# The tester procedure on the whole macro at typical: trip sweeps of every row in test mode, with training on,
# across a training and with TRAIN_OFF, each row's offset after the mean trip is removed. The kit's mismatch
# is on, with one fixed seed.
TESTER := $(BUILD)/tester
tester: all $(BUILD)/rtl/sapcam_ctrl_tester.vvp $(EXTRACTED_SLICE)
	python3 -m sapcam.tester --out $(TESTER) --slice $(EXTRACTED_SLICE)
	printf 'set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n' > $(TESTER)/.spiceinit
	cd $(TESTER) && ngspice -b run.sp > run.log 2>&1
	python3 -m sapcam.tester --raw $(TESTER)/tester.raw --description $(TESTER)/tester.json | tee $(TESTER)/report.log

# The datasheet's plots, from the last `make test` (its signoff folder of the macro) and a sense run at tt that
# keeps its waves.
plots: all layout extracted
	signoff sim signoff/sapcam.toml sense --corner tt
	PYTHONPATH=. python3 doc/plots.py --signoff $(BUILD)/signoff/sapcam \
	  --sense-raw $(BUILD)/signoff/sapcam.sim.sense/spec/sense/tt/sense.raw --out doc

# The offset bench against the same bench on the product's replica, key gate, clock buffer, test gate and
# output buffers, without mismatch at the three offset corners.
strobe-path: all $(EXTRACTED_SLICE)
	python3 -m sapcam.strobe_path --out $(BUILD)/strobe_path --slice $(EXTRACTED_SLICE)

# The offset rows judged on benches/offset_traffic.sp, the slice on the product's strobe, step pulse and test gate
# with search traffic in the hold, at one corner (CORNER as above) on SAMPLES mismatch samples (0 for none), two
# runs at a time. It takes about twice the CI bench's CPU, so it runs outside CI.
SAMPLES ?= 0
offset-traffic: all layout extracted
	signoff sim signoff/sapcam.toml offset -D offset_deck=offset_traffic --corner $(CORNER) --samples $(SAMPLES) -j 2 \
	  --out $(BUILD)/offset_traffic/$(CORNER)

# The trained and untrained trips where the product decides: normal-mode trip searches after a hold of search
# traffic, on the offset bench's 30 mismatch seeds at tt and without mismatch at the three offset corners.
$(BUILD)/rtl/decision_point_host.vvp: $(RTL_SOURCES) benches/trip_search.sv benches/decision_point_host.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s decision_point_host $(RTL_SOURCES) benches/trip_search.sv benches/decision_point_host.sv

decision-point: $(BUILD)/rtl/decision_point_host.vvp $(EXTRACTED_SLICE)
	python3 -m sapcam.decision_point --out $(BUILD)/decision_point --slice $(EXTRACTED_SLICE)

test: all layout extracted controller-netlist
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
