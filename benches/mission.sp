* mission: whole circuit from power-up through both ranges and back to power-down

.include $ROOT/spice/duivi_core.sp
.include $ROOT/spice/duivi_afe.sp
.include $ROOT/spice/duivi.sp
.include $ROOT/build/seq/duivi_seq.spice
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vtop = {vdd - 0.1}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})
xiref iref 0 iref_source
rsrc vsrc vin 10k

* MISSION
* VDD ramps to 10 us with EN low. EN rises at 20 us in the wide range and VIN
* steps 0.1, 0.35, 0.6, 0.85 V and VDD - 0.1 V. RANGE rises at 105 us and
* VIN steps 0.1, 0.2, 0.3, 0.4 and 0.55 V. RANGE falls at 190 us with VIN at
* 0.6 V, and EN falls at 215 us.
vsrc vsrc 0 pwl(0 0.1 45u 0.1 45.1u 0.35 60u 0.35 60.1u {vmid} 75u {vmid} 75.1u 0.85
+ 90u 0.85 90.1u {vtop} 105u {vtop} 105.1u 0.1 130u 0.1 130.1u 0.2 145u 0.2 145.1u 0.3
+ 160u 0.3 160.1u 0.4 175u 0.4 175.1u 0.55 190u 0.55 190.1u {vmid})
ven_in en_in 0 pwl(0 0 20u 0 20.002u {vhigh} 215u {vhigh} 215.002u 0)
vrange_in range_in 0 pwl(0 0 105u 0 105.002u {vhigh} 190u {vhigh} 190.002u 0)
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
save i(vmeas) v(ready) v(en) v(range) v(vsrc) v(vdd)
tran 10n 225u
wrdata mission.txt i(vmeas) v(ready) v(en) v(range) v(vsrc) v(vdd)
.endc

.end
