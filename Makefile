# ikatrim build and checks
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout layout-png plots test top flow records signoff crossings check clean

all: logic

logic: build/logic/ikatrim_decode.spice

build/logic/ikatrim_decode.spice: rtl/ikatrim_decode.sv rtl/ikatrim_ctrl.sv scripts/synth_logic.tcl scripts/spice_from_json.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_logic.tcl

layout: build/layout/ikatrim_core.gds

build/layout/ikatrim_core.gds: layout/ikatrim_core.tcl
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ikatrim_core.tcl

# picture for the documents, committed as doc/ikatrim_core_layout.png
layout-png: build/layout/ikatrim_core.gds
	klayout -zz -rd gds=build/layout/ikatrim_core.gds -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/ikatrim_core_layout.png -r layout/plot.py

# the worst settle step (256 to 768 at ss_cold, nominal sample) with its nodes, for the
# design notes: doc/plots/settle_256_768_ss_cold.png
plots: logic layout
	signoff sim signoff/plots/ikatrim_plots.toml settle_nodes --corner ss_cold --samples 0 -j 1 --out build/plots
	gnuplot -e "datafile='build/plots/spec/settle_nodes/ss_cold/settle_nodes.dat'; outfile='doc/plots/settle_256_768_ss_cold.png'; t0=1.5; t1=5.5; title='256 to 768 at ss\\_cold, nominal sample'" doc/plots/settle_step.gp

test: logic
	tclsh tests/run.tcl

# the whole circuit at tt, pin current at each loaded code
top: logic
	signoff sim signoff/ikatrim.toml top --corner tt --samples 0

# the logic's stock OpenROAD flow on one core, work folder build/flow
flow:
	tclsh scripts/flow.tcl

# DNL and INL of the model over 100 seeds at each corner, from block benches in place
# (about 300 runs); the distributions go to doc/linearity_records.rst
RECORDS_CORNERS := tt ss_cold ff_hot
RECORDS_SAMPLES := 100
RECORDS_JOBS := 8

records: logic layout
	for corner in $(RECORDS_CORNERS); do \
		signoff sim signoff/records/ikatrim_records.toml model_records --corner $$corner \
			--samples $(RECORDS_SAMPLES) -j $(RECORDS_JOBS) --out build/records/$$corner || exit 1; \
	done
	tclsh scripts/records.tcl --commit $$(git rev-parse --short HEAD) doc/linearity_records.rst \
		$(foreach corner,$(RECORDS_CORNERS),$(corner)=build/records/$(corner))

# each block's shortest bench once at every crossing of the ranges, nominal sample, two cores;
# the table goes to build/crossings/figures.md and figures.csv
CROSSINGS_CONFIG := signoff/crossings/ikatrim_crossings.toml
CROSSING_BENCHES := top servo_ac settle startup compliance offset
CROSSING_CORNERS :=

crossings: logic layout
	tclsh scripts/crossings.tcl $(CROSSINGS_CONFIG) build/crossings -j 2 \
		$(if $(CROSSING_CORNERS),--corners $(CROSSING_CORNERS)) $(CROSSING_BENCHES)

signoff: logic layout
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check:
	bash .ci/run

clean:
	rm -rf build
