SEQ_BUILD := build/seq
SEQ_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: seq-netlist seq-cosim seq-bench

# The core is synthesised; the always-on level around it is hand-written
# (spice/duivi_seq.sp for ngspice, cosim/duivi_seq.v for d_cosim).
seq-netlist: $(SEQ_BUILD)/duivi_seq_core.spice

seq-cosim: $(SEQ_BUILD)/duivi_seq_cosim.vvp

seq-bench:
	tb/seq/run.sh

# SYNTHESIS
$(SEQ_BUILD)/duivi_seq_core.v: rtl/duivi_seq.sv flow/seq_synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(SEQ_BUILD)
	SEQ_BUILD=$(SEQ_BUILD) TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -c flow/seq_synth.tcl

# CDL FROM OPENROAD
$(SEQ_BUILD)/duivi_seq_core.cdl: $(SEQ_BUILD)/duivi_seq_core.v flow/seq_cdl.tcl
	rm -f $@
	SEQ_BUILD=$(SEQ_BUILD) openroad -no_init -no_splash -exit flow/seq_cdl.tcl > $(SEQ_BUILD)/openroad.log 2>&1
	@test -s $@ || { echo "openroad wrote no $@, see $(SEQ_BUILD)/openroad.log" >&2; exit 1; }

# NGSPICE NETLIST
$(SEQ_BUILD)/duivi_seq_core.spice: $(SEQ_BUILD)/duivi_seq_core.cdl flow/seq_cdl_to_spice.py
	python3 flow/seq_cdl_to_spice.py $< $(SEQ_CELLS)/cdl/sg13g2_stdcell.cdl $(SEQ_CELLS)/spice/sg13g2_stdcell.spice $@

# ICARUS VIEW FOR D_COSIM
# Icarus 13 rejects the kit's state-dependent edge paths (ifnone lines), so it
# compiles a copy without them. The cells' functions are untouched.
$(SEQ_BUILD)/sg13g2_stdcell_icarus.v: $(SEQ_CELLS)/verilog/sg13g2_stdcell.v
	mkdir -p $(SEQ_BUILD)
	sed '/ifnone/d' $< > $@

$(SEQ_BUILD)/duivi_seq_cosim.vvp: $(SEQ_BUILD)/duivi_seq_core.v $(SEQ_BUILD)/sg13g2_stdcell_icarus.v cosim/duivi_seq.v cosim/duivi_seq_cosim.v
	iverilog -o $@ -s duivi_seq_cosim $(SEQ_CELLS)/verilog/sg13g2_udp.v \
	  $(SEQ_BUILD)/sg13g2_stdcell_icarus.v $(SEQ_BUILD)/duivi_seq_core.v cosim/duivi_seq.v cosim/duivi_seq_cosim.v
