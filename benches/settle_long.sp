* settle_long: whole circuit, wide-range wakes after long power-downs

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/cosim/duivi_cosim.sp
.include $ROOT/cosim/duivi_seq_cosim.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vtop = {vdd - 0.1}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
rsrc vsrc vin 10k

* START IN POWER-DOWN
* At the operating point d_cosim has not yet driven its output bridges, so
* every control line would sit at VSS. The operating point holds the lines
* that are high in power-down (ENA_B, RNG_B) at VDD, so the run starts from
* the levels that leakage sets in a power-down of any length.
.ic v(xdut.ena_b)={vdd} v(xdut.rng_b)={vdd}

* EVENTS
* HOLD = 10, wide range. Each wake comes 0.25 us before a CLK rise, so PRE
* falls 1.25 us after EN. EN rises at 3.25 us from the operating point in
* power-down (VDD - 0.1 V), at 1018.25 us after 1 ms of power-down (0.1 V),
* at 2033.25 us after 1 ms more (VDD - 0.1 V), and at 2051.25 us after 3 us
* (0.1 V). Each power-down begins 15 us after its wake, and VIN changes only
* while EN is low.
vsrc vsrc 0 pwl(0 {vtop} 19u {vtop} 19.1u 0.1 1034u 0.1 1034.1u {vtop}
+ 2049u {vtop} 2049.1u 0.1)
ven_in en_in 0 pwl(0 0 3.25u 0 3.252u {vhigh} 18.25u {vhigh} 18.252u 0
+ 1018.25u 0 1018.252u {vhigh} 1033.25u {vhigh} 1033.252u 0
+ 2033.25u 0 2033.252u {vhigh} 2048.25u {vhigh} 2048.252u 0
+ 2051.25u 0 2051.252u {vhigh})
* CLK 1 MHz runs from the start to 11.75 us into the first power-down, from
* 7.75 us before the wake at 1018.25 us to 1033 us, just before EN falls, and from
* 7.75 us before the wake at 2033.25 us to the end, through the power-down of
* 3 us: three pulse trains in series, each zero outside its window. In this
* view CLK reaches only the logic in d_cosim, whose clock is gated off while
* EN is low, and its edges would take most of the run's time steps in each
* millisecond of power-down.
vclk1_in clk_in clk_a pulse(0 {vhigh} 0.5u 2n 2n 498n 1u 30)
vclk2_in clk_a clk_b pulse(0 {vhigh} 1010.5u 2n 2n 498n 1u 23)
vclk3_in clk_b 0 pulse(0 {vhigh} 2025.5u 2n 2n 498n 1u 41)
vrange_in range_in 0 0
vhold_low hold_low 0 0
vhold_high hold_high 0 {vhigh}
xen en_in en vddb 0 digital_in
xrange range_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xhold0 hold_low hold0 vddb 0 digital_in
xhold1 hold_high hold1 vddb 0 digital_in
xhold2 hold_low hold2 vddb 0 digital_in
xhold3 hold_high hold3 vddb 0 digital_in

* DEVICE AND LOADS
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi_cosim
vmeas iout_pin iout 0
xload iout 0 vdd next_stage
xready_load ready ready_hub vddb 0 digital_in

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

save i(vmeas) v(ready) v(en) v(range) v(vsrc) v(xdut.rng)
tran 10n 2066.25u 0 50n
wrdata settle_long.txt i(vmeas) v(ready) v(en) v(range) v(vsrc) v(xdut.rng)
.endc

.end
