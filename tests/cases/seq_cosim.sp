* seq_cosim: known-answer run of the sequencer's d_cosim view at tt

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @ROOT@/benches/surroundings.sp
.include @SEQ@

* STIMULUS
* HOLD = 11 (1011), whose reversed bit order reads 13. EN rises at 3 us and
* RANGE at 20 us, CLK rises at 0.5 us and every 1 us after.
vdd vdd 0 1.2
vddb vddb 0 1.2
ven_in en_in 0 pwl(0 0 3u 0 3.002u 1.2)
vrange_in range_in 0 pwl(0 0 20u 0 20.002u 1.2)
vclk_in clk_in 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)
vlow low 0 0
vhigh high 0 1.2
xen en_in en vddb 0 digital_in
xrange range_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xhold0 high hold0 vddb 0 digital_in
xhold1 high hold1 vddb 0 digital_in
xhold2 low hold2 vddb 0 digital_in
xhold3 high hold3 vddb 0 digital_in

* SEQUENCER AND LOADS
xseq vdd 0 clk en range hold0 hold1 hold2 hold3 ena ena_b rng rng_b pre ready duivi_seq_cosim
cena ena 0 60f
cena_b ena_b 0 60f
crng rng 0 60f
crng_b rng_b 0 60f
cpre pre 0 60f

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
tran 10n 40u 0 50n
meas tran ena_rise when v(ena)=0.6 rise=1
meas tran ena_b_fall when v(ena_b)=0.6 fall=1
meas tran pre_rise when v(pre)=0.6 rise=1
meas tran pre_fall when v(pre)=0.6 fall=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran ready_fall when v(ready)=0.6 fall=1
meas tran rng_rise when v(rng)=0.6 rise=1
meas tran rng_b_fall when v(rng_b)=0.6 fall=1
meas tran ready_rise_again when v(ready)=0.6 rise=2
meas tran rng_before avg v(rng) from=5u to=19u
.endc

.end
