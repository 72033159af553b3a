* noise: input-referred noise in the narrow range at mid-scale, a .noise estimate

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/benches/surroundings.sp

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 dc 0.325 ac 1
rsrc vsrc vin 10k
xiref iref 0 iref_source

* DEVICE AND LOAD
xdut vdd 0 vin iout_pin iref ena ena_b rng rng_b pre duivi_afe
vmeas iout_pin iout 0
xload iout 0 vdd next_stage

* CURRENT SENSE
* The noise is taken on the current into the next stage, not on its diode's
* voltage, because the diode's own noise belongs to the next stage. The
* noiseless CCVS turns I(vmeas) into a voltage at 1 V/uA.
hsense sense 0 vmeas 1meg

* CONTROLS, ENABLED, NARROW
vena_in ena_in 0 {vdd}
vena_b_in ena_b_in 0 0
vrng_in rng_in 0 {vdd}
vrng_b_in rng_b_in 0 0
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng rng_in rng vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

* The 10 kOhm source resistor is part of the input noise printed here, and
* adds 12.9 nV/rtHz at 27 C.
.options method=gear reltol=1e-4 rshunt=1e12
.control
noise v(sense) vsrc dec 10 100 100k
setplot noise1
* dec 10 from 100 Hz puts a point at 1 kHz exactly
let at_1k = abs(frequency - 1000) lt 1
let points_1k = mean(at_1k) * length(at_1k)
if points_1k = 1
  let vn_1k_nv = vecmax(inoise_spectrum * at_1k) * 1e9
  echo "vn_1k_nv = $&vn_1k_nv"
else
  echo "noise: no point at 1 kHz"
end
.endc

.end
