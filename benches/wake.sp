* wake: the transistor-level sequencer waking with VSEQ from 0 V and RANGE high through power-down

.include $ROOT/build/seq/duivi_seq_core.spice
.include $ROOT/spice/duivi_seq.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* TIMING
* CLK rises at 0.5 us and every 1 us after. EN rises at 1.1 us in the low
* phase, so the flops are read at 1.45 us, before their first clock edge.
* The run ends at 1.9 us, after the first edge has set enable_sync[0],
* because the kit's flops can stop ngspice at the next CLK edges
* (doc/simulation.md).
vrange_in range_in 0 {vhigh}
ven_in en_in 0 pwl(0 0 1.1u 0 1.102u {vhigh})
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
xseq vdd 0 clk en range hold0 hold1 hold2 hold3 ena ena_b rng rng_b pre ready duivi_seq
cena ena 0 60f
cena_b ena_b 0 60f
crng rng 0 60f
crng_b rng_b 0 60f
cpre pre 0 60f
cready ready 0 10f
.ic v(xseq.vseq)=0

* Steps of 0.5 ns and more stopped this deck in the VSEQ ramp or at the
* first clock edge at tt and ff_hot (doc/simulation.md).
.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save v(en) v(rng) v(pre) v(xseq.vseq) v(xseq.en_ok) v(xseq.pok_b)
+ v(xseq.xcore.done) v(xseq.xcore.count_0_) v(xseq.xcore.count_1_) v(xseq.xcore.count_2_)
+ v(xseq.xcore.count_3_) v(xseq.xcore.owned) v(xseq.xcore.range_sync_0_)
+ v(xseq.xcore.range_sync_1_) v(xseq.xcore.enable_sync_0_) v(xseq.xcore.released)
tran 1n 1.9u 0 0.2n
let supply = @vdd[dc]
let half = supply / 2

* EN TO EN_OK
* 0.59 V is the highest VSEQ at which the flops' reset was seen to take hold.
meas tran en_rise when v(en)=$&half rise=1
meas tran en_ok_rise when v(xseq.en_ok)=$&half rise=1
meas tran vseq_at_en_ok find v(xseq.vseq) when v(xseq.en_ok)=$&half rise=1
meas tran vseq_late find v(xseq.vseq) at=1.45u
meas tran reset_level when v(xseq.vseq)=0.59 rise=1
let en_ok_us = (en_ok_rise - en_rise) * 1e6
let reset_margin_ns = (en_ok_rise - reset_level) * 1e9
let vseq_at_en_ok_v = vseq_at_en_ok
let vseq_ratio = vseq_late / supply

* FLOPS BEFORE THEIR FIRST EDGE
* Every flop resets to 0. A flop above half of VSEQ counts as wrong.
let line = vseq_late / 2
meas tran q_done find v(xseq.xcore.done) at=1.45u
meas tran q_count_0 find v(xseq.xcore.count_0_) at=1.45u
meas tran q_count_1 find v(xseq.xcore.count_1_) at=1.45u
meas tran q_count_2 find v(xseq.xcore.count_2_) at=1.45u
meas tran q_count_3 find v(xseq.xcore.count_3_) at=1.45u
meas tran q_owned find v(xseq.xcore.owned) at=1.45u
meas tran q_range_sync_0 find v(xseq.xcore.range_sync_0_) at=1.45u
meas tran q_range_sync_1 find v(xseq.xcore.range_sync_1_) at=1.45u
meas tran q_enable_sync_0 find v(xseq.xcore.enable_sync_0_) at=1.45u
meas tran q_released find v(xseq.xcore.released) at=1.45u
let flops_not_reset = (q_done gt line) + (q_count_0 gt line) + (q_count_1 gt line)
+ + (q_count_2 gt line) + (q_count_3 gt line) + (q_owned gt line) + (q_range_sync_0 gt line)
+ + (q_range_sync_1 gt line) + (q_enable_sync_0 gt line) + (q_released gt line)

* RNG WITH RANGE HIGH
* RNG must hold its high level through the whole wake.
meas tran rng_low min v(rng) from=0.2u to=1.9u
let rng_dips = rng_low lt half

* FIRST EDGE
meas tran q_first_edge find v(xseq.xcore.enable_sync_0_) at=1.9u
let first_edge_taken = q_first_edge gt line

echo "en_ok_us = $&en_ok_us"
echo "vseq_at_en_ok_v = $&vseq_at_en_ok_v"
echo "vseq_ratio = $&vseq_ratio"
echo "reset_margin_ns = $&reset_margin_ns"
echo "flops_not_reset = $&flops_not_reset"
echo "rng_dips = $&rng_dips"
echo "first_edge_taken = $&first_edge_taken"
.endc

.end
