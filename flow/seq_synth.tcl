yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "build/seq"}]

# READ
# Only the core on VSEQ is synthesised. The always-on level around it is
# written by hand in kit cells (spice/duivi_seq.sp, cosim/duivi_seq.v).
read_liberty -lib $liberty
read_slang rtl/duivi_seq.sv --top duivi_seq_core
hierarchy -check -top duivi_seq_core

# SYNTHESIS
synth -top duivi_seq_core
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# CLEAN-UP
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
check -assert
select -assert-none {t:$*}
select -assert-count 1 t:sg13g2_dlhq_1 t:sg13g2_dlhrq_1 t:sg13g2_dllrq_1 t:sg13g2_dllr_1 t:sg13g2_dlhr_1
stat -liberty $liberty

write_verilog -noattr -noexpr $build/duivi_seq_core.v
