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

* START IN POWER-DOWN
* At the operating point d_cosim has not yet driven its output bridges, so
* every control line would sit at VSS. The operating point holds the lines
* that are high in power-down (ENA_B, RNG_B) at VDD, so the first wake comes
* from the levels that leakage sets in a power-down of any length.
.ic v(xdut.ena_b)={vdd} v(xdut.rng_b)={vdd}

* EVENTS
* HOLD = 10, the shortest count, so READY comes as early as it can. EN rises
* at 3, 21 and 39 us in the wide range (VIN 0.1 V, VDD/2, VDD - 0.1 V) and at
* 57 us with RANGE high through power-down (0.1 V). With EN still high RANGE
* falls at 72 us and rises at 87 us, at 0.1 V, where the loop is slowest.
* EN rises again at 105 and 123 us in the narrow range (0.325 V, 0.55 V), at
* 141 us together with RANGE (0.45 V), then RANGE falls at 156 us and rises
* at 171 us with EN high. VIN changes only while EN is low.
vsrc vsrc 0 pwl(0 0.1 19.5u 0.1 19.6u {vmid} 37.5u {vmid} 37.6u {vtop} 55.5u {vtop} 55.6u 0.1
+ 103.5u 0.1 103.6u 0.325 121.5u 0.325 121.6u 0.55 139.5u 0.55 139.6u 0.45)
ven_in en_in 0 pwl(0 0 3u 0 3.002u {vhigh} 18u {vhigh} 18.002u 0
+ 21u 0 21.002u {vhigh} 36u {vhigh} 36.002u 0 39u 0 39.002u {vhigh} 54u {vhigh} 54.002u 0
+ 57u 0 57.002u {vhigh} 102u {vhigh} 102.002u 0 105u 0 105.002u {vhigh} 120u {vhigh} 120.002u 0
+ 123u 0 123.002u {vhigh} 138u {vhigh} 138.002u 0 141u 0 141.002u {vhigh})
vrange_in range_in 0 pwl(0 0 55u 0 55.002u {vhigh} 72u {vhigh} 72.002u 0 87u 0 87.002u {vhigh}
+ 139u {vhigh} 139.002u 0 141u 0 141.002u {vhigh} 156u {vhigh} 156.002u 0 171u 0 171.002u {vhigh})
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

save i(vmeas) v(ready) v(en) v(range) v(vsrc) v(xdut.rng)
tran 10n 186u 0 50n
wrdata settle.txt i(vmeas) v(ready) v(en) v(range) v(vsrc) v(xdut.rng)
.endc

.end
