# ikatrim build and checks
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decode layout layout-png plots test top signoff crossings check clean

all: decode

decode: build/decode/ikatrim_decode.spice

build/decode/ikatrim_decode.spice: rtl/ikatrim_decode.sv scripts/synth_decode.tcl scripts/spice_from_json.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_decode.tcl

layout: build/layout/ikatrim_core.gds

build/layout/ikatrim_core.gds: layout/ikatrim_core.tcl
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ikatrim_core.tcl

# picture for the documents, committed as doc/ikatrim_core_layout.png
layout-png: build/layout/ikatrim_core.gds
	klayout -zz -rd gds=build/layout/ikatrim_core.gds -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/ikatrim_core_layout.png -r layout/plot.py

# the worst settle step (256 to 768 at ss_cold, nominal sample) with its nodes, for the
# design notes: doc/plots/settle_256_768_ss_cold.png
plots: decode layout
	signoff sim signoff/plots/ikatrim_plots.toml settle_nodes --corner ss_cold --samples 0 -j 1 --out build/plots
	gnuplot -e "datafile='build/plots/spec/settle_nodes/ss_cold/settle_nodes.dat'; outfile='doc/plots/settle_256_768_ss_cold.png'; t0=1.5; t1=5.5; title='256 to 768 at ss\\_cold, nominal sample'" doc/plots/settle_step.gp

test: decode
	tclsh tests/run.tcl

# the whole circuit at tt, pin current at each loaded code
top: decode
	signoff sim signoff/ikatrim.toml top --corner tt --samples 0

# each block's shortest bench once at every crossing of the ranges, nominal sample, two cores;
# the table goes to build/crossings/figures.md and figures.csv
CROSSINGS_CONFIG := signoff/crossings/ikatrim_crossings.toml
CROSSING_BENCHES := top servo_ac settle startup compliance offset
CROSSING_CORNERS :=

crossings: decode layout
	tclsh scripts/crossings.tcl $(CROSSINGS_CONFIG) build/crossings -j 2 \
		$(if $(CROSSING_CORNERS),--corners $(CROSSING_CORNERS)) $(CROSSING_BENCHES)

signoff: decode layout
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check:
	bash .ci/run

clean:
	rm -rf build
