* power_sequencer_pd: the transistor-level sequencer alone in power-down with CLK running

.include $ROOT/build/seq/duivi_seq_core.spice
.include $ROOT/spice/duivi_seq.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}

* SUPPLIES
vdd_seq vdd_seq 0 {vdd}
vddb vddb 0 {vdd}

* TIMING
vrange_in range_in 0 0
ven_in en_in 0 0
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u)
vhold_in hold_in 0 0
xen en_in en vddb 0 digital_in
xrange range_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xhold0 hold_in hold0 vddb 0 digital_in
xhold1 hold_in hold1 vddb 0 digital_in
xhold2 hold_in hold2 vddb 0 digital_in
xhold3 hold_in hold3 vddb 0 digital_in

* SEQUENCER AND ITS LOADS
xseq vdd_seq 0 clk en range hold0 hold1 hold2 hold3 ena ena_b rng rng_b pre ready duivi_seq
cena ena 0 60f
cena_b ena_b 0 60f
crng rng 0 60f
crng_b rng_b 0 60f
cpre pre 0 60f
cready ready 0 10f

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save i(vdd_seq)
tran 10n 15u 0 50n
meas tran iseq_pd avg i(vdd_seq) from=3u to=15u
let seq_pd_na = -iseq_pd * 1e9
echo "seq_pd_na = $&seq_pd_na"
.endc

.end
