* settle_final: operating point of the analog core in the final state of each settle event

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 0.1
rsrc vsrc vin 10k
xiref iref 0 iref_source

* CONTROLS, ENABLED AFTER THE PRECHARGE
vena_in ena_in 0 {vhigh}
vena_b_in ena_b_in 0 0
vrng_in rng_in 0 0
vrng_b_in rng_b_in 0 {vhigh}
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng rng_in rng vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

* DEVICE AND LOADS
xafe vdd 0 vin iout_pin iref ena ena_b rng rng_b pre duivi_afe
vmeas iout_pin iout 0
xload iout 0 vdd next_stage

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* the settle events' final VIN in each range
let supply = @vdd[dc]
let levels = vector(4)
let levels[0] = 0.1
let levels[1] = supply / 2
let levels[2] = supply - 0.1
let levels[3] = 0.45
let final_vin = vector(8)
let final_narrow = vector(8)
let final_iout = vector(8)
let row = 0
foreach narrow 0 1
  if $narrow = 1
    alter vrng_in = $&supply
    alter vrng_b_in = 0
    let levels[1] = 0.325
    let levels[2] = 0.55
  end
  let point = 0
  while point < 4
    let vin_now = levels[point]
    alter vsrc = $&vin_now
    op
    let final_vin[row] = vin_now
    let final_narrow[row] = $narrow
    let final_iout[row] = i(vmeas)
    let row = row + 1
    let point = point + 1
  end
end

setplot new
let vin = const.final_vin
let narrow = const.final_narrow
let iout = const.final_iout
setscale vin
wrdata settle_final.txt narrow iout
.endc

.end
