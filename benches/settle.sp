* settle: whole circuit, EN and RANGE events, settling of IOUT and READY order

.include $ROOT/spice/duivi_core.sp
.include $ROOT/spice/duivi_afe.sp
.include $ROOT/spice/duivi.sp
.include $ROOT/build/seq/duivi_seq.spice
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
* EN rises at 10, 50, 90 us (wide; VIN 0.1 V, VDD/2, VDD - 0.1 V), at 130,
* 170, 210 us with RANGE high through power-down (narrow; 0.1, 0.325,
* 0.55 V), at 250 us together with RANGE (wide to narrow on wake, 0.45 V),
* then RANGE falls at 290 us and rises at 330 us with EN high.
vsrc vsrc 0 pwl(0 0.1 45u 0.1 45.1u {vmid} 85u {vmid} 85.1u {vtop} 125u {vtop} 125.1u 0.1
+ 165u 0.1 165.1u 0.325 205u 0.325 205.1u 0.55 245u 0.55 245.1u 0.45)
ven_in en_in 0 pwl(0 0 10u 0 10.002u {vhigh} 44u {vhigh} 44.002u 0
+ 50u 0 50.002u {vhigh} 84u {vhigh} 84.002u 0 90u 0 90.002u {vhigh} 124u {vhigh} 124.002u 0
+ 130u 0 130.002u {vhigh} 164u {vhigh} 164.002u 0 170u 0 170.002u {vhigh} 204u {vhigh} 204.002u 0
+ 210u 0 210.002u {vhigh} 244u {vhigh} 244.002u 0 250u 0 250.002u {vhigh})
vrange_in range_in 0 pwl(0 0 125u 0 125.002u {vhigh} 245u {vhigh} 245.002u 0
+ 250u 0 250.002u {vhigh} 290u {vhigh} 290.002u 0 330u 0 330.002u {vhigh})
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u)
vhold_in hold_in 0 0
xen en_in en vddb 0 digital_in
xrange range_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xhold0 hold_in hold0 vddb 0 digital_in
xhold1 hold_in hold1 vddb 0 digital_in
xhold2 hold_in hold2 vddb 0 digital_in
xhold3 hold_in hold3 vddb 0 digital_in

* DEVICE AND LOADS
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi
vmeas iout_pin iout 0
xload iout 0 vdd next_stage
xready_load ready ready_hub vddb 0 digital_in

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vmeas) v(ready) v(en) v(range) v(xdut.rng)
tran 10n 370u
wrdata settle.txt i(vmeas) v(ready) v(en) v(range) v(xdut.rng)
.endc

.end
