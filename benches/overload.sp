* overload: VIN from 0 V to VDD in both ranges, peak IOUT and recovery into range

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/benches/surroundings.sp

* VIN leaves the range to 0 V at 5 us and to VDD at 45 us (wide), then at
* 105 us and 145 us (narrow), each time for 20 us.
.param vhigh = {vdd}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 pwl(0 {vmid} 5u {vmid} 5.1u 0 25u 0 25.1u {vmid} 45u {vmid} 45.1u {vhigh} 65u {vhigh} 65.1u {vmid}
+ 85u {vmid} 85.1u 0.3 105u 0.3 105.1u 0 125u 0 125.1u 0.3 145u 0.3 145.1u {vhigh} 165u {vhigh} 165.1u 0.3)
rsrc vsrc vin 10k
xiref iref 0 iref_source

* DEVICE AND LOAD
xdut vdd 0 vin iout_pin iref ena ena_b rng rng_b pre duivi_afe
vmeas iout_pin iout 0
xload iout 0 vdd next_stage

* CONTROLS, ENABLED
vena_in ena_in 0 {vdd}
vena_b_in ena_b_in 0 0
vrng_in rng_in 0 dc 0 pwl(0 0 85u 0 85.002u {vhigh})
vrng_b_in rng_b_in 0 dc {vhigh} pwl(0 {vhigh} 85u {vhigh} 85.002u 0)
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng rng_in rng vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
save i(vmeas) v(vsrc) v(rng)
tran 10n 185u 0 50n
wrdata overload_tran.txt i(vmeas) v(vsrc) v(rng)
dc vsrc 0 $&supply 0.01
wrdata overload_wide.txt i(vmeas)
alter vrng_in dc = $&supply
alter vrng_b_in dc = 0
dc vsrc 0 $&supply 0.01
wrdata overload_narrow.txt i(vmeas)
.endc

.end
