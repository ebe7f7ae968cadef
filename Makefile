# ikatrim build and checks
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout layout-png plots datasheet-plots supply-rejection-plot shared-vref test top flow records zero-code contributions signoff crossings check clean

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

# curves for the datasheet, nominal sample, into doc/plots (needs gnuplot): transfer, DNL and
# INL from the model bench at three corners, compliance at ff_hot at its own and the lowest
# supply, both servo loops at ff_hot and the pin's noise at tt
DATASHEET := build/datasheet
DATASHEET_SIM := signoff sim signoff/plots/ikatrim_plots.toml
DATASHEET_CORNERS := tt ss_cold ff_hot

datasheet-plots: logic layout
	for corner in $(DATASHEET_CORNERS); do \
		$(DATASHEET_SIM) model --corner $$corner --samples 0 -j 1 --out $(DATASHEET)/model_$$corner || exit 1; \
	done
	$(DATASHEET_SIM) compliance_curve --corner ff_hot --samples 0 -j 1 --out $(DATASHEET)/compliance
	$(DATASHEET_SIM) compliance_curve --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out $(DATASHEET)/compliance_low
	$(DATASHEET_SIM) servo_ac --corner ff_hot --samples 0 -j 1 --out $(DATASHEET)/servo_ac
	$(DATASHEET_SIM) noise --corner tt --samples 0 -j 1 --out $(DATASHEET)/noise
	mkdir -p $(DATASHEET)/tables
	for corner in $(DATASHEET_CORNERS); do \
		run=$(DATASHEET)/model_$$corner/spec/model/$$corner; \
		tclsh scripts/plot_tables.tcl linearity --model $$run/model.txt --sweep $$run/linearity.dat \
			--out $(DATASHEET)/tables/linearity_$$corner.dat > $(DATASHEET)/tables/linearity_$$corner.gp || exit 1; \
		gnuplot -e "datafile='$(DATASHEET)/tables/linearity_$$corner.dat'; figures='$(DATASHEET)/tables/linearity_$$corner.gp'; outfile='doc/plots/linearity_$$corner.png'; corner='$$corner'" doc/plots/linearity.gp || exit 1; \
	done
	gnuplot -e "datafile='$(DATASHEET)/tables/linearity_tt.dat'; outfile='doc/plots/transfer_tt.png'; corner='tt'" doc/plots/transfer.gp
	gnuplot -e "datafile='$(DATASHEET)/compliance/spec/compliance_curve/ff_hot/compliance_curve.dat'; lowfile='$(DATASHEET)/compliance_low/spec/compliance_curve/ff_hot_vdd_1.62/compliance_curve.dat'; vdd='1.98'; lowvdd='1.62'; outfile='doc/plots/compliance_ff_hot.png'; corner='ff_hot'" doc/plots/compliance.gp
	for code in 0 1023; do for loop in a b; do \
		tclsh scripts/plot_tables.tcl loopgain --label gate_$$loop$$code --out $(DATASHEET)/tables/loop_g$$loop$$code.dat \
			$(DATASHEET)/servo_ac/spec/servo_ac/ff_hot/loop_g$$loop$$code.dat || exit 1; \
	done; done > $(DATASHEET)/tables/loopgain.gp
	gnuplot -e "dir='$(DATASHEET)/tables'; figures='$(DATASHEET)/tables/loopgain.gp'; outfile='doc/plots/loopgain_ff_hot.png'; corner='ff_hot'" doc/plots/loopgain.gp
	gnuplot -e "datafile='$(DATASHEET)/noise/spec/noise/tt/noise.dat'; outfile='doc/plots/noise_tt.png'; corner='tt'" doc/plots/noise.gp
	$(MAKE) supply-rejection-plot

# the response from VDD to the pin current at tt, nominal sample, into
# doc/plots/supply_rejection_tt.png (needs gnuplot)
supply-rejection-plot: logic layout
	signoff sim signoff/ikatrim.toml supply_rejection --corner tt --samples 0 -j 1 --out $(DATASHEET)/supply_rejection
	gnuplot -e "datafile='$(DATASHEET)/supply_rejection/spec/supply_rejection/tt/supply_rejection_ac.dat'; outfile='doc/plots/supply_rejection_tt.png'; corner='tt'" doc/plots/supply_rejection.gp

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

# the converter's current at code 0 over the same 100 seeds at each corner (about 300
# operating points); the spread goes to doc/zero_code_records.rst
zero-code: logic layout
	for corner in $(RECORDS_CORNERS); do \
		signoff sim signoff/records/ikatrim_records.toml zero_code --corner $$corner \
			--samples $(RECORDS_SAMPLES) -j $(RECORDS_JOBS) --out build/zero_code/$$corner || exit 1; \
	done
	tclsh scripts/zero_code.tcl --commit $$(git rev-parse --short HEAD) doc/zero_code_records.rst \
		$(foreach corner,$(RECORDS_CORNERS),$(corner)=build/zero_code/$(corner))

# each device group's share of the mismatch at tt: 16 seeds, one group drawn at a time on the
# schematics (about 220 model and offset runs); the table goes to build/contributions/table.rst
CONTRIBUTION_SAMPLES := 16

contributions: logic
	signoff sim signoff/records/ikatrim_records.toml contributions --corner tt --schematic \
		--samples $(CONTRIBUTION_SAMPLES) -j $(RECORDS_JOBS) --out build/contributions
	tclsh scripts/contributions_table.tcl --commit $$(git rev-parse --short HEAD) build/contributions \
		> build/contributions/table.rst

# two copies on one VREF, one asleep, with ripple on VDD, at each corner, nominal sample;
# printed only and too long for CI. Figures in build/shared_vref/CORNER/spec/table.md
shared-vref: logic layout
	for corner in $(RECORDS_CORNERS); do \
		signoff sim signoff/records/ikatrim_records.toml shared_vref --corner $$corner \
			--samples 0 -j 1 --out build/shared_vref/$$corner || exit 1; \
	done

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
