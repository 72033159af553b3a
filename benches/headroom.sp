* headroom: output mirror copy at the top of the narrow range with low resistors

.include $ROOT/benches/surroundings.sp

* mirror_out alone, from its schematic: inside the drawn core node A is not a
* pin, so this block row is judged on the schematic.
.include $ROOT/build/netlist/mirror_out.spice

* At ss and 1.08 V with rhigh at its low corner and 70 C, RS is 340 kOhm and
* narrow full scale is 0.55 V / 340 kOhm = 1.62 uA. The corner's own RS is not
* used: node A is held at 0.55 V and G is swept through that current.
.param va_top = 0.55

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
xbias vdd 0 iref ena ena_b rng_b ibm iba vbc vclr ipre bias
xm vdd 0 g a iout_pin pre ena ena_b vbc vclr ipre mirror_out
vg g 0 {vdd - 0.5}
va a 0 {va_top}
vmeas iout_pin iout 0
xload iout 0 vdd next_stage
ribm ibm 0 1meg
riba iba 0 1meg

* CONTROLS, ENABLED
vena_in ena_in 0 {vdd}
vena_b_in ena_b_in 0 0
vrng_b_in rng_b_in 0 0
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let g_high = supply - 0.3
let g_low = supply - 0.85
dc vg $&g_low $&g_high 0.002
wrdata headroom.txt i(va) i(vmeas) v(xm.n1) v(a)
.endc

.end
