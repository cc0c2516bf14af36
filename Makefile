# ragcell: layouts, netlists and sign-off

PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic
PYTHON   ?= $(or $(PYTHON_EXE),python3)
KITS     := sky130
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

magicrc_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
sources        := $(wildcard ragcell/*.tcl ragcell/kit/*.tcl design/iv/*.tcl) cells/build.tcl

.PHONY: all cells check test signoff signoff-all layout-checks analysis clean

all: signoff

cells: $(KITS:%=build/%/cells.done)

build/%/cells.done: cells/%.tcl $(sources)
	rm -rf build/$* && mkdir -p build/$*
	RAGCELL_KIT=$* RAGCELL_OUT=build/$* $(MAGIC) -dnull -noconsole \
	    -rcfile $(magicrc_$*) cells/build.tcl > build/$*/build.log 2>&1 \
	    || { tail -20 build/$*/build.log; exit 1; }
	touch $@

layout-checks: cells
	@status=0; for kit in $(KITS); do \
	    $(PYTHON) checks/layout_checks.py build/$$kit || status=1; \
	done; exit $$status

signoff: cells layout-checks
	signoff run signoff/prims_sky130.toml

test:
	tclsh tests/run.tcl

signoff-all: cells layout-checks
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: cells test signoff-all

analysis: cells
	PDK_ROOT=$(PDK_ROOT) tclsh design/iv/analysis/req_model.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh design/iv/analysis/req.tcl
	tclsh design/iv/analysis/loop_gm.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh design/iv/analysis/tf_values.tcl
	tclsh design/iv/analysis/tf.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh design/iv/analysis/noise_sum.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh design/iv/analysis/dc_sweep.tcl
	signoff run signoff/prims_sky130.toml --only spec > build/prims_spec.txt
	PDK_ROOT=$(PDK_ROOT) tclsh benches/mismatch_hand.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh benches/caps_hand.tcl build/signoff/prims_sky130

clean:
	rm -rf build
