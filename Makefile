CELLS   := bias pdac ota_p ncore nsteer ota_n comp lshift vddl_sense emon
CONFIG  := signoff/lilstimtrim.toml
BENCH   ?= residual
CORNER  ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/seq_cosim.vvp build/seq4_cosim.vvp
LAYOUT   := build/layout/ncore.gds
RTL      := rtl/seq.sv rtl/seq_cosim.sv

.PHONY: all netlists cosim layout model model-ideal logic sim flow flow4 test test-logic test-seq4 test-tcl check reviews crossings \
        noise crossing crossing-worst fullscale figures clean

all: netlists cosim layout model logic

netlists: $(NETLISTS)

# xschem needs its user folder, and starts only a few runs a second reliably.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no netlist of $*: see $@.log"; exit 1; }

layout: $(LAYOUT)

# Magic exits cleanly after a script error, so an old GDS must not survive a failed run.
$(LAYOUT): layout/ncore.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $@.log 2>&1
	@test -s $@ || { echo "no layout of ncore: see $@.log"; exit 1; }

cosim: $(COSIM)

build/seq_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

build/seq4_cosim.vvp: rtl/seq.sv rtl/seq4_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Real-number model of the channel, and its run on the ideal parameters
MODEL := build/model_run.vvp

model: $(MODEL)

$(MODEL): model/channel_model.sv model/lilstimtrim_model.sv model/model_run.sv rtl/seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

model-ideal: $(MODEL)
	vvp -n $< +params=tests/cases/model_ideal.txt +out=build/model_ideal.txt

# Logic testbenches around the model, on the ideal parameters: one channel, and
# four channel models around the sequencer with four channels
logic: build/logic_tb.vvp build/logic4_tb.vvp

build/logic_tb.vvp: rtl/seq.sv model/channel_model.sv model/lilstimtrim_model.sv tests/logic_tb.sv \
                    tests/bench_common.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tests -o $@ rtl/seq.sv model/channel_model.sv model/lilstimtrim_model.sv tests/logic_tb.sv

build/logic4_tb.vvp: rtl/seq.sv model/channel_model.sv model/lilstimtrim_model.sv tests/logic4_tb.sv \
                     tests/bench_common.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tests -o $@ rtl/seq.sv model/channel_model.sv model/lilstimtrim_model.sv tests/logic4_tb.sv

tests/cases/model_ideal.txt: scripts/model.tcl
	tclsh scripts/model.tcl ideal $@

# One bench at one corner, while designing
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The sequencer through the stock OpenROAD flow, into build/flow, and with four
# channels into build/flow4
flow:
	tclsh flow/flow.tcl

flow4:
	tclsh flow/flow.tcl 4

test: test-logic test-seq4 test-tcl

test-logic: build/seq_tb.vvp
	vvp -n $< | tee build/seq_tb.log
	@grep -q '^seq_tb: [0-9]* checks, 0 failures' build/seq_tb.log

build/seq_tb.vvp: rtl/seq.sv tests/seq_tb.sv tests/monitor_check.sv tests/bench_common.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tests -o $@ rtl/seq.sv tests/monitor_check.sv tests/seq_tb.sv

# The sequencer with four channels: elaborated and synthesised alone, and its
# READY times and shared comparator in a short directed testbench.
test-seq4: build/seq4_tb.vvp
	iverilog -g2012 -P seq.CHANNELS=4 -s seq -o build/seq4.vvp rtl/seq.sv
	yosys -q -l build/seq4_synth.log -p 'read_slang -G CHANNELS=4 --top seq rtl/seq.sv; synth -top seq; check -assert'
	vvp -n $< | tee build/seq4_tb.log
	@grep -q '^seq4_tb: [0-9]* checks, 0 failures' build/seq4_tb.log

build/seq4_tb.vvp: rtl/seq.sv tests/seq4_tb.sv tests/monitor_check.sv tests/bench_common.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -I tests -o $@ rtl/seq.sv tests/monitor_check.sv tests/seq4_tb.sv

test-tcl:
	tclsh tests/all.tcl

check: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Runs behind the design review items R1, R3, R5 and R7, outside CI
reviews: all
	signoff sim $(CONFIG) cal_loop --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) power_up --corner tt,ss_cold,ff_hot --at vdd_late=0,1
	signoff sim $(CONFIG) power_up --corner tt,ss_cold,ff_hot --at vdd_ramp=1 --out build/signoff/power_up_ramp
	signoff sim $(CONFIG) hold --corner tt,ff_hot

# The code-31 anodic current over 30 fixed-seed mismatch samples at each corner, outside CI
fullscale: all
	signoff sim $(CONFIG) fullscale --corner tt,ss_cold,ff_hot --samples 30 --out build/signoff/fullscale -j 2

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_lowv,ss_lowrc,ff_highrc,ss_hot,ff_cold

crossings: all
	signoff sim reviews/crossings.toml dac_dc compliance loop cal_loop quiescent residual31 settling \
	  --corner $(CROSSINGS) --samples 0 -j 3

# Noise that S5 freezes on Cs in ACAL at codes 4 and 31, an estimate from .noise, outside CI
noise: all
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot -j 3

# CAL at each S5 opening and the code-31 residual over fixed-seed samples at
# the ss_lowrc crossing, outside CI. CROSSING_SAMPLES=3 gives a short run.
CROSSING_RUN := build/signoff/crossing
CROSSING_SAMPLES ?= 30

crossing: all
	signoff sim reviews/crossings.toml residual31 --corner ss_lowrc --samples $(CROSSING_SAMPLES) \
	  --out $(CROSSING_RUN) -j 2
	@$(MAKE) -s crossing-worst

# Highest CAL at an S5 opening and largest residual over the samples, from the
# figures in each sample's post.log and the supply in its deck's first line
crossing-worst:
	@set -- $(CROSSING_RUN)/spec/residual31/*/post.log; \
	test -f "$$1" || { echo "no residual31 readings in $(CROSSING_RUN)"; exit 1; }; \
	test $$# -eq $(CROSSING_SAMPLES) || { echo "$$# residual31 readings in $(CROSSING_RUN), not $(CROSSING_SAMPLES)"; exit 1; }; \
	for log in "$$@"; do \
	  folder=$$(dirname "$$log"); \
	  echo $$(basename "$$folder") $$(head -n 1 "$$folder/run.sp" | awk '$$6 == "V," {print $$5}') \
	    $$(awk '$$1 == "cal_v" {print $$3}' "$$log") $$(awk '$$1 == "residual_na" {print $$3}' "$$log"); \
	done | awk 'NF != 4 { print "unreadable sample: " $$0; bad = 1; next } \
	  NR == 1 || $$3 > cal { cal = $$3; cal_sample = $$1; vdd = $$2 } \
	  NR == 1 || $$4 > residual { residual = $$4; residual_sample = $$1 } \
	  END { if (bad || NR == 0) exit 1; \
	        printf "highest CAL at an S5 opening: %.4f V (%s), %.1f mV below VDD - 0.5 V\n", cal, cal_sample, 1000 * (vdd - 0.5 - cal); \
	        printf "largest residual: %.2f nA (%s)\n", residual, residual_sample }'

# Plots for the documents, committed with their generators
PLOTS := doc/figures/ncore_layout.png doc/figures/dac_codes.png doc/figures/loop_p.png \
         doc/figures/loop_n.png doc/figures/pulse_31.png doc/figures/model_residual.png

figures: $(PLOTS)

doc/figures/ncore_layout.png: $(LAYOUT) scripts/plot_layout.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# The datasheet's plots read the files that the benches leave in their run
# folders. By default the three benches are run once at tt into FIGURE_RUN.
# RUNS=build/signoff/lilstimtrim/spec takes them from a whole signoff run instead.
FIGURE_RUN := build/signoff/figures/spec
RUNS ?= $(FIGURE_RUN)
FIGURE_DATA := $(FIGURE_RUN)/dac_dc/tt/dac_codes.txt $(FIGURE_RUN)/loop/tt/loop_p_1.txt \
               $(FIGURE_RUN)/loop/tt/loop_p_31.txt $(FIGURE_RUN)/loop/tt/loop_n_1.txt \
               $(FIGURE_RUN)/loop/tt/loop_n_31.txt $(FIGURE_RUN)/pulse_charge/tt/pulses.txt

# One run for all three, because each signoff sim empties its output folder first.
FIGURE_BENCHES := benches/dac_dc.sp benches/loop.sp benches/pulse_charge.sp \
                  benches/core_fixture.spice benches/channel_fixture.spice spice/lilstimtrim.spice

$(FIGURE_DATA) &: $(FIGURE_BENCHES) $(NETLISTS) $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) dac_dc loop pulse_charge --corner tt --out $(dir $(FIGURE_RUN)) -j 2

doc/figures/dac_codes.png: $(RUNS)/dac_dc/tt/dac_codes.txt scripts/plot_datasheet.tcl
	tclsh scripts/plot_datasheet.tcl dac $(dir $<) $@

doc/figures/loop_%.png: $(RUNS)/loop/tt/loop_%_1.txt $(RUNS)/loop/tt/loop_%_31.txt scripts/plot_datasheet.tcl
	tclsh scripts/plot_datasheet.tcl loop $* $(dir $<) $@

# The code-31 window runs from the CODE change at 420 us to the end of the run.
doc/figures/pulse_31.png: $(RUNS)/pulse_charge/tt/pulses.txt scripts/plot_datasheet.tcl
	tclsh scripts/plot_datasheet.tcl pulse $(dir $<) 415e-6 810e-6 $@

# The model at the three corners, in its own run folder.
MODEL_RUN := build/signoff/figures_model/spec
MODEL_RUNS ?= $(MODEL_RUN)
MODEL_DATA := $(foreach corner,tt ss_cold ff_hot,$(MODEL_RUN)/model/$(corner)/residual.txt)

$(MODEL_DATA) &: $(MODEL) model/benches/*.sp scripts/model.tcl $(NETLISTS) $(LAYOUT)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(dir $(MODEL_RUN)) -j 3

doc/figures/model_residual.png: $(foreach corner,tt ss_cold ff_hot,$(MODEL_RUNS)/model/$(corner)/residual.txt) \
                                scripts/plot_datasheet.tcl
	tclsh scripts/plot_datasheet.tcl residual $(MODEL_RUNS)/model $@
