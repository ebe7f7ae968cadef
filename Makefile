# ikatrim build and checks
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decode layout layout-png test top signoff check clean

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

test: decode
	tclsh tests/run.tcl

# the whole circuit at tt, pin current at each loaded code
top: decode
	signoff sim signoff/ikatrim.toml top --corner tt --samples 0

signoff: decode layout
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check:
	bash .ci/run

clean:
	rm -rf build
