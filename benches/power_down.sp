* power_down: whole circuit with the transistor-level sequencer, supply current in power-down with CLK running

.include $ROOT/spice/duivi_afe.sp
.include $ROOT/build/seq/duivi_seq_core.spice
.include $ROOT/spice/duivi_seq.sp
.include $ROOT/spice/duivi.sp
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
vsrc vsrc 0 {vmid}
rsrc vsrc vin 10k

* EN LOW, CLK RUNNING
vlow_in low_in 0 0
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u)
xen low_in en vddb 0 digital_in
xrange low_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xhold0 low_in hold0 vddb 0 digital_in
xhold1 low_in hold1 vddb 0 digital_in
xhold2 low_in hold2 vddb 0 digital_in
xhold3 low_in hold3 vddb 0 digital_in

* DEVICE AND LOADS
* The copy in the next stage draws from the bench supply, because its
* current is the oscillator's and not part of duivi's supply.
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi
vmeas iout_pin iout 0
xload iout 0 vddb next_stage
xready_load ready ready_hub vddb 0 digital_in

* The operating point in power-down, where most nodes hang on leakage, needs
* more iterations than the default with the extracted core at ss_cold.
.options method=gear maxord=2 reltol=1e-4 rshunt=1e12 itl1=1000 itl6=1000
.control
save i(vdd) v(xdut.xseq.vseq)
tran 10n 15u 0 50n
meas tran idd_down avg i(vdd) from=3u to=15u
meas tran vseq_down max v(xdut.xseq.vseq) from=3u to=15u
let whole_pd_na = -idd_down * 1e9
let vseq_down_mv = vseq_down * 1e3
echo "whole_pd_na = $&whole_pd_na"
echo "vseq_down_mv = $&vseq_down_mv"
.endc

.end
