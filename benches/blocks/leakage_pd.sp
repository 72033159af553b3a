* leakage_pd: supply current of each block in power-down, EN low and CLK running

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.param vdd=1.32
.temp 70
* END MODELS

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/ota_main.spice
.include ../../build/netlist/ota_aux.spice
.include ../../build/netlist/atten.spice
.include ../../build/netlist/mirror_out.spice
.include ../../build/netlist/bias.spice
.include ../../build/seq/duivi_seq_core.spice
.include ../../spice/duivi_seq.sp
.include ../surroundings.sp

* SUPPLIES
* Every block has its own VDD source at the same voltage, wired as in
* duivi_core and duivi_afe, so each source carries one block's current.
vdd_main vdd_main 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vdd_atten vdd_atten 0 {vdd}
vdd_mirror vdd_mirror 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_seq vdd_seq 0 {vdd}
vddb vddb 0 {vdd}
xiref iref 0 iref_source
vsrc vsrc 0 {vdd / 2}
rsrc vsrc vin 10k

* SEQUENCER, EN LOW, CLK RUNNING
vclk_in clk_in 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vlow_in low_in 0 0
xclk clk_in clk vddb 0 digital_in
xen low_in en vddb 0 digital_in
xrange low_in range vddb 0 digital_in
xhold low_in hold vddb 0 digital_in
xseq vdd_seq 0 clk en range hold hold hold hold ena ena_b rng rng_b pre ready duivi_seq

* CORE AND BIAS
xmain vdd_main 0 fb vin g ibm ena ena_b ota_main
xmirror vdd_mirror 0 g a iout_pin pre ena ena_b vbc vclr ipre mirror_out
xaux vdd_aux 0 a nm fb iba ena ena_b ota_aux
xatten vdd_atten 0 a fb nm rng rng_b ena atten
xbias vdd_bias 0 iref ena ena_b rng_b ibm iba vbc vclr ipre bias
vmeas iout_pin iout 0
xload iout 0 vddb next_stage

.options method=gear maxord=2 reltol=1e-4 rshunt=1e12
.control
save i(vdd_main) i(vdd_aux) i(vdd_atten) i(vdd_mirror) i(vdd_bias) i(vdd_seq) i(vmeas)
tran 10n 12u 0 50n
meas tran main avg i(vdd_main) from=4u to=12u
meas tran aux avg i(vdd_aux) from=4u to=12u
meas tran atten avg i(vdd_atten) from=4u to=12u
meas tran mirror avg i(vdd_mirror) from=4u to=12u
meas tran bias avg i(vdd_bias) from=4u to=12u
meas tran seq avg i(vdd_seq) from=4u to=12u
meas tran iout avg i(vmeas) from=4u to=12u
let main_na = -main * 1e9
let aux_na = -aux * 1e9
let atten_na = -atten * 1e9
let mirror_na = -mirror * 1e9
let bias_na = -bias * 1e9
let seq_na = -seq * 1e9
let iout_na = iout * 1e9
let total_na = main_na + aux_na + atten_na + mirror_na + bias_na + seq_na
echo "main_na = $&main_na"
echo "aux_na = $&aux_na"
echo "atten_na = $&atten_na"
echo "mirror_na = $&mirror_na"
echo "bias_na = $&bias_na"
echo "seq_na = $&seq_na"
echo "iout_na = $&iout_na"
echo "total_na = $&total_na"
.endc

.end
