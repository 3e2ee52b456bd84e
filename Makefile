# dill-phasor: build, simulate, test.
#   make build    compile the mapper for ngspice's d_cosim (Icarus), the LUT builder and the model
#   make sim      the function bench at typical (signoff sim, schematic)
#   make test     pytest, then signoff run on every configuration in signoff/
#   make tables   regenerate the sizing tables (ngspice, four corners)
#   make r1       static phase per code on transistors over a segment's codes, at typical (R1)
#   make function-seeds  the function bench under four mismatch seeds at typical, with a summary
#   make mismatch-whole  the unit-mismatch row's 40 seeds a range on the whole circuit clocked
#                 (tb/mismatch_whole.sp, about 51 CPU-min) in place of CI's DC deck
#   make mismatch-draws  the DC measurement on the whole-circuit deck's draws (tb/mismatch_draws.sp)
#   make carrier-seeds   the carrier-state bench under 20 fixed mismatch seeds at typical, and a summary
#   make carrier-sens    theta_rot per 10 mV and per 10 K, quadrature per 1 % of clock duty, each corner
#   make junction-verify RUN=FOLDER  a junction run's picks read in quadrant 0 on the whole circuit
#   make crossings       each block's shortest bench once at six points outside CI's corners
#   make noise-contrib   the noise bench at ss_hot, high range, by hand, with its ten largest contributors
#   make lo-jitter       the LO chain's jitter per stage at ss_hot (tb/blocks/lo_gen_jitter_tb.sp, T13)
#   make drift           one word held for 42 ns at ss_hot, the slow bias nodes probed (start-up drift)
#   make gds      draw the DAC unit array alone (build/gds/dac_array.gds)
#   make layout   draw the DAC unit array (layout/dac_array.py, KLayout and the kit's PCells): build/gds;
#                 extract it (Magic, signoff extract) and merge its fingers (layout/extracted.py):
#                 build/layout/dac_array.spice, the netlist that every bench holding dac_array simulates
#   make layout-png      doc/dac_array.png from the drawn array
#   make gradient        bit-weight error under a 1 mV threshold gradient, common-centroid against row-by-row
#   make model-runs      the model bench at each corner (build/m_<corner>) and 4 mismatch samples at tt
#   make plots           the model's datasheet plots (doc/model_*.png) from those runs
#   make logic           the mapper's self-checking Icarus bench and reset test (signoff sim, about 2 CPU-s)
#   make flow            the mapper through the stock OpenROAD flow, slack, routing and power (signoff sim)
#   make sff-timing      sample_ff's setup, hold, tree delay and input load at tt, ss_hot, ff_cold (for flow/constraint.sdc)
PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIGNOFF ?= signoff
JOBS ?= 3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/phase_mapper.sv
SEQ := tb/cosim/mapper_seq.sv
COSIM := $(patsubst tb/cosim/%.svh,build/cosim/%.vvp,$(wildcard tb/cosim/*.svh))

.PHONY: all build gds layout layout-png gradient sim test pytest signoff tables r1 drift function-seeds mismatch-whole mismatch-draws carrier-seeds carrier-sens junction-verify crossings noise-contrib lo-jitter clean model-runs plots logic flow sff-timing
all: build

build: $(COSIM) build/model/lut_build.vvp build/model/phasor_model.vvp

build/cosim/%.vvp: tb/cosim/%.svh $(RTL) $(SEQ)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I tb/cosim -DSEQ_FILE='"$*.svh"' -o $@ $(RTL) $(SEQ)

build/model/lut_build.vvp: model/lut_build.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

build/model/phasor_model.vvp: model/phasor_model.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

sim: build
	$(SIGNOFF) sim signoff/dill_phasor.toml function --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: pytest signoff

# The array is drawn (gds, about 5 s: a layout fault's build, so that its patch reaches the GDS) and
# extracted (layout, about 20 s) every time. `signoff extract` runs with the merged netlist's path
# empty, so that it writes Magic's own (and refuses a layout that does not match the schematic);
# layout/extracted.py merges that.
gds:
	@mkdir -p build/gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd out=build/gds/dac_array.gds -r layout/dac_array.py

layout: gds
	$(SIGNOFF) extract -D merged= signoff/dac_array.toml dac_array
	$(PYTHON) layout/extracted.py build/extracted/dac_array.spice build/layout/dac_array.spice

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=build/gds/dac_array.gds -rd png=doc/dac_array.png -r layout/plot.py

gradient:
	$(PYTHON) layout/gradient.py

tables:
	$(PYTHON) -m phasor.tables --jobs 4

logic:
	$(SIGNOFF) sim signoff/dill_phasor.toml logic --corner tt --out build/s_logic

flow:
	$(SIGNOFF) sim signoff/dill_phasor.toml flow -D flow_runs=yes --corner tt --out build/s_flow

# sample_ff's figures typed into flow/constraint.sdc, one run a corner (about 2.7 CPU-min each)
SFF_CORNERS := tt ss_hot ff_cold
sff-timing:
	@for c in $(SFF_CORNERS); do \
	  $(PYTHON) -m phasor.kit tb/blocks/sff_timing_tb.sp --corner $$c --stdcells --cells \
	    --out build/runs/sff_timing_$$c || exit 1; done

# The noise bench by hand (build/runs/noise_r1_ss_hot; every signoff run of it also leaves its
# contributors.txt in its own folder). About 2.4 CPU-min.
NOISE_CORNER ?= ss_hot
noise-contrib:
	$(PYTHON) tb/noise.py --corner $(NOISE_CORNER) --range-hi 1 --contributors 10

MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-runs: build
	@set -e; for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/dill_phasor.toml model -D model_runs=yes --corner $$c --samples 0 --out build/m_$$c; done
	$(SIGNOFF) sim signoff/dill_phasor.toml model -D model_runs=yes --corner tt --samples 4 -j 2 --out build/m_tt4

plots:
	$(PYTHON) model/plots.py --out doc --label "signoff sim model, build/m_<corner>" \
	  $(foreach c,$(MODEL_CORNERS),--run $(c)=build/m_$(c)/spec/model/$(c)) \
	  --samples $(wildcard build/m_tt4/spec/model/tt_sample_*) --samples-label "tt mismatch samples"

lo-jitter:
	$(PYTHON) -m phasor.kit tb/blocks/lo_gen_jitter_tb.sp --corner $(NOISE_CORNER) --out build/runs/lo_gen_jit_$(NOISE_CORNER)

r1: build
	$(PYTHON) tb/r1_sweep.py --corner tt

function-seeds: build
	$(SIGNOFF) sim signoff/dill_phasor.toml function --corner tt --samples 4
	$(PYTHON) tb/function_seeds.py --samples 4

mismatch-whole: build
	$(SIGNOFF) sim signoff/dill_phasor.toml mismatch -D mismatch=mismatch_whole --corner tt --samples 40 -j $(JOBS) \
	  --out build/signoff/mismatch_whole

mismatch-draws: build
	$(SIGNOFF) sim signoff/dill_phasor.toml mismatch -D mismatch=mismatch_draws --corner tt --samples 40 -j $(JOBS) \
	  --out build/signoff/mismatch_draws

# Carrier-state bench (tb/blocks/carrier_tb.sp, phasor/carrier.py). Two simulations at a time.
CARRIER_SEEDS ?= 20
SENS_CORNERS ?= tt ss_hot ss_cold ff_cold
# signoff's verdict on the rows is not the point here (they stand in signoff/pending while lo_gen
# misses them); the summary fails on any run that gave no figure.
carrier-seeds:
	-$(SIGNOFF) sim signoff/dill_phasor.toml carrier --corner tt --samples $(CARRIER_SEEDS) -j 2 --out build/carrier/seeds
	$(PYTHON) -m phasor.carrier summary build/carrier/seeds/spec/carrier/tt_sample_*

# Each corner's vdd +-10 mV, temp +-10 K and clock duty 49 / 51 % (phasor.carrier at), one run a
# point in its own folder; `make -j2 carrier-sens` runs two at a time. A point's folder is emptied
# and rerun on every call.
SENS_POINTS := vdd_lo vdd_hi temp_lo temp_hi duty_lo duty_hi
SENS_RUNS := $(foreach c,$(SENS_CORNERS),$(foreach p,$(SENS_POINTS),sens/$(c)/$(p)))
carrier-sens: $(SENS_RUNS)
	@for c in $(SENS_CORNERS); do $(PYTHON) -m phasor.carrier sens build/carrier/sens/$$c || exit 1; done

.PHONY: $(SENS_RUNS)
$(SENS_RUNS): sens/%:
	-$(SIGNOFF) sim signoff/dill_phasor.toml carrier --corner $(word 1,$(subst /, ,$*)) --samples 0 -j 1 \
	  --at $$($(PYTHON) -m phasor.carrier at $(word 1,$(subst /, ,$*)) $(word 2,$(subst /, ,$*))) --out build/carrier/sens/$*

clean:
	rm -rf build

# The junction bench's ten picks read in quadrant 0, where they were calibrated, on the whole circuit
# (one transient, about 14 CPU-min; outside CI): RUN is a finished run's folder, e.g.
# build/signoff/dill_phasor.sim.junction/spec/junction/tt after signoff sim ... junction --corner tt.
junction-verify: build
	@test -n "$(RUN)" || { echo "junction-verify: give RUN=<the junction run's folder>"; exit 1; }
	$(PYTHON) tb/junction.py --verify $(RUN)

# Crossings outside CI (tb/crossings.py, doc/crossings.md): lo_gen, quad_phase, carrier, dac and the
# mismatch DC deck once at six points that CI's corners do not cross, two simulations at a time
# (about an hour of CPU). Not for every change: once a block's design has settled.
crossings:
	$(PYTHON) tb/crossings.py -j 2

# One word held for eight SCLK periods at ss_hot, the slow bias nodes probed (tb/drift.sp: the
# whole circuit's start-up drift, notes/failures.md); about 9 CPU-min, outside CI.
drift: build
	$(PYTHON) -m phasor.kit tb/drift.sp --corner ss_hot --stdcells --cells --out build/runs/drift_ss_hot
