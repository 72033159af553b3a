* power_device: whole circuit in d_cosim, supply current in power-down with CLK running and active at mid-scale

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/cosim/duivi_cosim.sp
.include $ROOT/cosim/duivi_seq_cosim.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
rsrc vsrc vin 10k

* TIMING
* EN low with CLK running to 15 us, wide at VDD/2 to 40 us, then narrow at
* 0.325 V.
vsrc vsrc 0 pwl(0 {vmid} 40u {vmid} 40.1u 0.325)
ven_in en_in 0 pwl(0 0 15u 0 15.002u {vhigh})
vrange_in range_in 0 pwl(0 0 40u 0 40.002u {vhigh})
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
* The copy in the next stage draws from the bench supply, because its
* current is the oscillator's and not part of duivi's supply.
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi_cosim
vmeas iout_pin iout 0
xload iout 0 vddb next_stage
xready_load ready ready_hub vddb 0 digital_in

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save i(vdd) v(ready)
tran 10n 65u 0 50n
meas tran idd_pd avg i(vdd) from=3u to=15u
meas tran idd_wide avg i(vdd) from=30u to=40u
meas tran idd_narrow avg i(vdd) from=55u to=65u
let supply = @vdd[dc]
let half = supply / 2
meas tran ready_rise when v(ready)=$&half rise=1
let device_pd_na = -idd_pd * 1e9
let device_wide_ua = -idd_wide * 1e6
let device_narrow_ua = -idd_narrow * 1e6
let ready_us = ready_rise * 1e6
echo "device_pd_na = $&device_pd_na"
echo "device_wide_ua = $&device_wide_ua"
echo "device_narrow_ua = $&device_narrow_ua"
echo "ready_us = $&ready_us"
.endc

.end
