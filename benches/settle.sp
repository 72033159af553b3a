* settle: whole circuit, EN and RANGE events, settling of IOUT and READY order

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/cosim/duivi_cosim.sp
.include $ROOT/cosim/duivi_seq_cosim.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vtop = {vdd - 0.1}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
rsrc vsrc vin 10k

* EVENTS
* HOLD = 10, the shortest count, so READY comes as early as it can. EN rises
* at 3, 21 and 39 us in the wide range (VIN 0.1 V, VDD/2, VDD - 0.1 V), at 57,
* 75 and 93 us with RANGE high through power-down (0.1, 0.325, 0.55 V), at
* 111 us together with RANGE (0.45 V), then RANGE falls at 126 us and rises at
* 141 us with EN high. VIN and RANGE change only while EN is low.
vsrc vsrc 0 pwl(0 0.1 19.5u 0.1 19.6u {vmid} 37.5u {vmid} 37.6u {vtop} 55.5u {vtop} 55.6u 0.1
+ 73.5u 0.1 73.6u 0.325 91.5u 0.325 91.6u 0.55 109.5u 0.55 109.6u 0.45)
ven_in en_in 0 pwl(0 0 3u 0 3.002u {vhigh} 18u {vhigh} 18.002u 0
+ 21u 0 21.002u {vhigh} 36u {vhigh} 36.002u 0 39u 0 39.002u {vhigh} 54u {vhigh} 54.002u 0
+ 57u 0 57.002u {vhigh} 72u {vhigh} 72.002u 0 75u 0 75.002u {vhigh} 90u {vhigh} 90.002u 0
+ 93u 0 93.002u {vhigh} 108u {vhigh} 108.002u 0 111u 0 111.002u {vhigh})
vrange_in range_in 0 pwl(0 0 55u 0 55.002u {vhigh} 109u {vhigh} 109.002u 0
+ 111u 0 111.002u {vhigh} 126u {vhigh} 126.002u 0 141u 0 141.002u {vhigh})
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u)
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
save i(vmeas) v(ready) v(en) v(range) v(xdut.rng)
tran 10n 156u 0 50n
wrdata settle.txt i(vmeas) v(ready) v(en) v(range) v(xdut.rng)
.endc

.end
