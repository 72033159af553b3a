PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := ota_main ota_aux atten mirror_out bias
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(BLOCKS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists check test demo clean ota-main-schematic noise-breakdown crossings layout kit-rules layout-png

all: netlists seq-netlist seq-cosim layout

netlists: $(NETLISTS)

# LEAF NETLISTS FROM XSCHEM
# xschem exits 0 on some errors, so the netlist must exist and hold its subcircuit.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@" >&2; exit 1; }

# OTA_MAIN SCHEMATIC
# xschem/ota_main.sch is written from its size table and committed.
ota-main-schematic:
	python3 flow/ota_main_schematic.py xschem/ota_main.sch

include flow/seq.mk

# LAYOUT
# Each script draws one cell with the kit's Magic generators and writes its
# GDS; duivi_core.tcl sources the block scripts. A Tcl error must stop Magic
# with a failing status, which a sourced script alone does not give.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/duivi_core.gds

# The wide-metal spacing rules, which signoff's drc does not flag here
# (doc/layout.md).
kit-rules: build/layout/duivi_core.gds
	$(PYTHON_EXE) flow/kit_rules.py $<

layout-png: build/layout/duivi_core.gds
	$(PYTHON_EXE) flow/layout_png.py $< doc/layout_duivi_core.png

build/layout/%.gds: layout/%.tcl layout/draw.tcl $(wildcard layout/*.tcl) flow/gds_rhigh.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && printf 'if {[catch {source $(CURDIR)/layout/$*.tcl} message]} {puts stderr $$message; exit 1}\nquit -noprompt\n' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC)
	test -s $@
	$(PYTHON_EXE) flow/gds_rhigh.py $@

# SIGN-OFF AND MEASUREMENT TESTS
check: all
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	if $(MAKE) --no-print-directory kit-rules; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	if python3 -m pytest -q tests; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

test:
	python3 -m pytest -q tests

# MISSION PLOT AT TT
# The plot needs matplotlib, which a fresh machine lacks. signoff sim exits
# non-zero when a row of the bench is missed, which make check judges, so
# the demo only requires a fresh plot: the post script draws it after every
# figure of the run has been measured.
DEMO_PLOT ?= $(CURDIR)/doc/mission_tt.png

demo: all
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	rm -f $(DEMO_PLOT)
	-DUIVI_PLOT=$(DEMO_PLOT) signoff sim signoff/duivi.toml mission --corner tt --samples 0 --out build/demo
	test -s $(DEMO_PLOT)

# NOISE BREAKDOWN AT TT
noise-breakdown: all
	signoff sim signoff/duivi.toml noise --corner tt --out build/noise
	python3 flow/noise_breakdown.py build/noise/spec/noise/tt

# CROSSINGS OUTSIDE CI
# dc, loop and headroom at the corners of the ranges that no CI corner holds.
CROSS_BENCHES := dc loop headroom
CROSS_FIGURES_dc := gm_ratio,inl_wide_pct,inl_narrow_pct,gm_wide_us,gm_narrow_us
CROSS_FIGURES_loop := pm_wide_deg,pm_narrow_deg,pm_aux_wide_deg,pm_aux_narrow_deg
CROSS_FIGURES_headroom := copy_spread_pct

crossings: all
	@for bench in $(CROSS_BENCHES); do \
	  signoff sim signoff/duivi.toml $$bench --corner tt --out build/crossings/base_$$bench > /dev/null || exit 1; \
	done
	@status=0; for bench in $(CROSS_BENCHES); do \
	  echo "$$bench"; \
	  case $$bench in dc) figures=$(CROSS_FIGURES_dc);; loop) figures=$(CROSS_FIGURES_loop);; *) figures=$(CROSS_FIGURES_headroom);; esac; \
	  python3 flow/crossings.py build/crossings/base_$$bench/spec/$$bench/tt --post "python3 benches/post/$$bench.py" \
	    --out build/crossings/$$bench --figures $$figures || status=1; \
	done; exit $$status

clean:
	rm -rf build
