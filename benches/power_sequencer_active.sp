* power_sequencer_active: the transistor-level sequencer alone for five active cycles

.include $ROOT/build/seq/duivi_seq_core.spice
.include $ROOT/spice/duivi_seq.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}

* SUPPLIES
vdd_seq vdd_seq 0 {vdd}
vddb vddb 0 {vdd}

* TIMING
* EN rises at 1 us and falls at 6 us, and CLK stops after 6 pulses.
vrange_in range_in 0 0
ven_in en_in 0 pwl(0 0 1u 0 1.002u {vhigh} 6u {vhigh} 6.002u 0)
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u 6)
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

* The step is held to 0.2 ns. With the flops on VSEQ, steps of 0.5 ns and
* more stopped this deck at a clock edge at tt and ff_hot (doc/simulation.md).
.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save i(vdd_seq) v(pre)
tran 1n 7u 0 0.2n
meas tran iseq_active avg i(vdd_seq) from=2.6u to=5.6u
let supply = @vdd_seq[dc]
let half = supply / 2
meas tran pre_fall when v(pre)=$&half fall=1
let seq_active_ua = -iseq_active * 1e6
let seq_release_us = pre_fall * 1e6
echo "seq_active_ua = $&seq_active_ua"
echo "seq_release_us = $&seq_release_us"
.endc

.end
