* power: whole circuit, supply current in power-down with CLK running and active at mid-scale

.include $ROOT/spice/duivi_core.sp
.include $ROOT/spice/duivi_afe.sp
.include $ROOT/cosim/duivi_cosim.sp
.include $ROOT/cosim/duivi_seq_cosim.sp
.include $ROOT/build/seq/duivi_seq.spice
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdd_seq vdd_seq 0 {vdd}
xiref iref 0 iref_source
rsrc vsrc vin 10k

* TIMING
* EN low with CLK running to 15 us, wide at VDD/2 to 40 us, then narrow at
* 0.325 V. The device runs its logic in d_cosim, so the sequencer's own
* supply comes from the transistor-level sequencer beside it, on vdd_seq and
* the same inputs. That one sees EN only from 15 us to 20 us, and its clock
* stops after 20 pulses, because the kit's flip-flops can stop the transient
* at a clock edge (doc/simulation.md) and every edge costs run time.
vsrc vsrc 0 pwl(0 {vmid} 40u {vmid} 40.1u 0.325)
ven_in en_in 0 pwl(0 0 15u 0 15.002u {vhigh})
ven_seq_in en_seq_in 0 pwl(0 0 15u 0 15.002u {vhigh} 20u {vhigh} 20.002u 0)
vrange_in range_in 0 pwl(0 0 40u 0 40.002u {vhigh})
vclk_in clk_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u)
vclk_seq_in clk_seq_in 0 pulse(0 {vhigh} 0.5u 2n 2n 498n 1u 20)
vhold_in hold_in 0 0
xen en_in en vddb 0 digital_in
xen_seq en_seq_in en_seq vddb 0 digital_in
xrange range_in range vddb 0 digital_in
xclk clk_in clk vddb 0 digital_in
xclk_seq clk_seq_in clk_seq vddb 0 digital_in
xhold0 hold_in hold0 vddb 0 digital_in
xhold1 hold_in hold1 vddb 0 digital_in
xhold2 hold_in hold2 vddb 0 digital_in
xhold3 hold_in hold3 vddb 0 digital_in

* DEVICE AND LOADS
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi_cosim
vmeas iout_pin iout 0
* The copy in the next stage draws from the bench supply, because its
* current is the oscillator's and not part of duivi's supply.
xload iout 0 vddb next_stage
xready_load ready ready_hub vddb 0 digital_in

* SEQUENCER ON TRANSISTORS
xseq vdd_seq 0 clk_seq en_seq range hold0 hold1 hold2 hold3 s_ena s_ena_b s_rng s_rng_b s_pre s_ready duivi_seq
cs_ena s_ena 0 60f
cs_ena_b s_ena_b 0 60f
cs_rng s_rng 0 60f
cs_rng_b s_rng_b 0 60f
cs_pre s_pre 0 60f
cs_ready s_ready 0 10f

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save i(vdd) i(vdd_seq) i(vmeas) v(s_ready) v(s_pre)
tran 10n 65u 0 50n
meas tran idd_pd avg i(vdd) from=3u to=15u
meas tran idd_wide avg i(vdd) from=30u to=40u
meas tran idd_narrow avg i(vdd) from=55u to=65u
meas tran iseq_pd avg i(vdd_seq) from=3u to=15u
meas tran iseq_active avg i(vdd_seq) from=16.6u to=19.6u
let supply = @vdd[dc]
let half = supply / 2
meas tran seq_pre_fall when v(s_pre)=$&half fall=1
let seq_pd_na = -iseq_pd * 1e9
let seq_active_ua = -iseq_active * 1e6
let analog_pd_na = -idd_pd * 1e9
let ipd_na = analog_pd_na + seq_pd_na
let power_wide_uw = (-idd_wide - iseq_active) * supply * 1e6
let power_narrow_uw = (-idd_narrow - iseq_active) * supply * 1e6
let power_uw = power_wide_uw
if power_narrow_uw > power_wide_uw
  let power_uw = power_narrow_uw
end
echo "ipd_na = $&ipd_na"
echo "analog_pd_na = $&analog_pd_na"
echo "seq_pd_na = $&seq_pd_na"
echo "power_wide_uw = $&power_wide_uw"
echo "power_narrow_uw = $&power_narrow_uw"
echo "power_uw = $&power_uw"
echo "seq_active_ua = $&seq_active_ua"
let seq_release_us = seq_pre_fall * 1e6
echo "seq_release_us = $&seq_release_us"
.endc

.end
