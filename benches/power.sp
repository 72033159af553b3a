* power: whole circuit, supply current in power-down with CLK running and active at mid-scale

.include $ROOT/spice/duivi_core.sp
.include $ROOT/spice/duivi_afe.sp
.include $ROOT/spice/duivi.sp
.include $ROOT/build/seq/duivi_seq.spice
.include $ROOT/benches/surroundings.sp

.param vhigh = {vdd}
.param vtop = {vdd - 0.1}
.param vmid = {vdd / 2}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
rsrc vsrc vin 10k

* TIMING
* EN low with CLK running to 15 us, wide at VDD/2 to 40 us, then narrow at
* 0.325 V. A second sequencer on its own supply runs beside the device on the
* same inputs to give the sequencer's share.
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
xdut vdd 0 vin iout_pin iref clk en range hold0 hold1 hold2 hold3 ready duivi
vmeas iout_pin iout 0
xload iout 0 vdd next_stage
xready_load ready ready_hub vddb 0 digital_in

* SEQUENCER ALONE
vdd_seq vdd_seq 0 {vdd}
xseq vdd_seq 0 clk en range hold0 hold1 hold2 hold3 s_ena s_ena_b s_rng s_rng_b s_pre s_ready duivi_seq
cs_ena s_ena 0 60f
cs_ena_b s_ena_b 0 60f
cs_rng s_rng 0 60f
cs_rng_b s_rng_b 0 60f
cs_pre s_pre 0 60f
cs_ready s_ready 0 10f

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12 cshunt=1e-14
.control
save i(vdd) i(vdd_seq) i(vmeas)
tran 10n 65u 0 50n
meas tran idd_pd avg i(vdd) from=3u to=15u
meas tran idd_wide avg i(vdd) from=30u to=40u
meas tran idd_narrow avg i(vdd) from=55u to=65u
meas tran iseq_pd avg i(vdd_seq) from=3u to=15u
meas tran iseq_active avg i(vdd_seq) from=30u to=40u
let supply = @vdd[dc]
let ipd_na = -idd_pd * 1e9
let power_wide_uw = -idd_wide * supply * 1e6
let power_narrow_uw = -idd_narrow * supply * 1e6
let power_uw = power_wide_uw
if power_narrow_uw > power_wide_uw
  let power_uw = power_narrow_uw
end
let seq_pd_na = -iseq_pd * 1e9
let seq_active_ua = -iseq_active * 1e6
echo "ipd_na = $&ipd_na"
echo "power_wide_uw = $&power_wide_uw"
echo "power_narrow_uw = $&power_narrow_uw"
echo "power_uw = $&power_uw"
echo "seq_pd_na = $&seq_pd_na"
echo "seq_active_ua = $&seq_active_ua"
.endc

.end
