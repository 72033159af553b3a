* dc: IOUT against VIN in both ranges

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/build/netlist/bias.spice
.include $ROOT/benches/surroundings.sp

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 0.6
rsrc vsrc vin 10k
xiref iref 0 iref_source

* DEVICE AND LOAD
xdut vdd 0 vin iout_pin iref ena ena_b rng rng_b pre duivi_afe
vmeas iout_pin iout 0
xload iout 0 vdd next_stage

* CONTROLS, ENABLED, WIDE
vena_in ena_in 0 {vdd}
vena_b_in ena_b_in 0 0
vrng_in rng_in 0 0
vrng_b_in rng_b_in 0 {vdd}
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng rng_in rng vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let top = @vdd[dc] - 0.1
dc vsrc 0.1 $&top 0.01
wrdata dc_wide.txt i(vmeas)
let supply = @vdd[dc]
alter vrng_in = $&supply
alter vrng_b_in = 0
dc vsrc 0.1 0.55 0.01
wrdata dc_narrow.txt i(vmeas)
.endc

.end
