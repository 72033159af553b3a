* mission: whole circuit from power-up through both ranges and back to power-down

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/cosim/duivi_cosim.sp
.include $ROOT/cosim/duivi_seq_cosim.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vtop = {vdd - 0.1}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 pwl(0 0 5u {vdd})
vddb vddb 0 pwl(0 0 5u {vdd})
xiref iref 0 iref_source
rsrc vsrc vin 10k

* MISSION
* VDD ramps to 5 us with EN low. EN rises at 8 us in the wide range and VIN
* steps 0.1, 0.35, 0.6, 0.85 V and VDD - 0.1 V. RANGE rises at 76 us and VIN
* steps 0.1, 0.2, 0.3, 0.4 and 0.55 V. RANGE falls at 144 us with VIN at
* VDD/2, and EN falls at 164 us. The first step after EN and after each RANGE
* edge lasts 20 us, so READY (16 cycles) rises inside it.
vsrc vsrc 0 pwl(0 0.1 28u 0.1 28.1u 0.35 40u 0.35 40.1u 0.6 52u 0.6 52.1u 0.85
+ 64u 0.85 64.1u {vtop} 76u {vtop} 76.1u 0.1 96u 0.1 96.1u 0.2 108u 0.2 108.1u 0.3
+ 120u 0.3 120.1u 0.4 132u 0.4 132.1u 0.55 144u 0.55 144.1u {vmid})
ven_in en_in 0 pwl(0 0 8u 0 8.002u {vhigh} 164u {vhigh} 164.002u 0)
vrange_in range_in 0 pwl(0 0 76u 0 76.002u {vhigh} 144u {vhigh} 144.002u 0)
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
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi_cosim
vmeas iout_pin iout 0
xload iout 0 vdd next_stage
xready_load ready ready_hub vddb 0 digital_in

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save i(vmeas) v(ready) v(en) v(range) v(vsrc) v(vdd)
tran 10n 168u 0 50n
wrdata mission.txt i(vmeas) v(ready) v(en) v(range) v(vsrc) v(vdd)
.endc

.end
