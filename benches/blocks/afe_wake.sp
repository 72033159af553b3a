* duivi_afe, wake and power-down with the sequencer's control lines as sources

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* END MODELS

.include ../../build/netlist/ota_main.spice
.include ../../build/netlist/ota_aux.spice
.include ../../build/netlist/atten.spice
.include ../../build/netlist/mirror_out.spice
.include ../../build/netlist/bias.spice
.include ../../spice/duivi_core.sp
.include ../../spice/duivi_afe.sp
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vsupply={vdd}
.param vin_level={vdd/2}
.param range_high=0
* The doc figures set vin_level to 0.1, vdd/2 and vdd - 0.1 with range_high=0,
* and to 0.1, 0.325 and 0.55 with range_high=1.

* SURROUNDINGS
* IREF as in benches/surroundings.sp, IOUT into the next stage's diode.
Vdd vdd 0 {vdd}
Vthevenin iref_open 0 12.5
Riref iref_open iref 50meg
Vsrc vsrc 0 {vin_level}
Rsrc vsrc vin 10k
Xdiode iout iout 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xcopy vdd iout 0 0 sg13_lv_nmos w=4u l=1u ng=1
Vmeas iout_pin iout 0

* CONTROL LINES
* ENA rises at 2 us, PRE is high from 2 us to 3.5 us (released at the second
* enabled CLK edge), ENA falls at 20 us. Edges of 1 ns.
Vena ena 0 pwl(0 0 2u 0 2.001u {vdd} 20u {vdd} 20.001u 0)
Venab enab 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 20u 0 20.001u {vdd})
Vpre pre 0 pwl(0 0 2u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0)
Vrng rng 0 {range_high*vdd}
Vrngb rngb 0 {(1-range_high)*vdd}

Xafe vdd 0 vin iout_pin iref ena enab rng rngb pre duivi_afe

.control
save i(vmeas) v(xafe.xcore.g)
tran 1n 24u 0 20n

* PRECHARGE
* IOUT 0.5 us, 0.75 us, 1 us and 1.5 us after ENA, the last at the release.
meas tran i_050 find i(vmeas) at=2.5u
meas tran i_075 find i(vmeas) at=2.75u
meas tran i_100 find i(vmeas) at=3u
meas tran i_150 find i(vmeas) at=3.5u
let pre_050 = 1e6*i_050
let pre_075 = 1e6*i_075
let pre_100 = 1e6*i_100
let pre_150 = 1e6*i_150
echo afe_wake_iout_050_ua = $&pre_050
echo afe_wake_iout_075_ua = $&pre_075
echo afe_wake_iout_100_ua = $&pre_100
echo afe_wake_iout_150_ua = $&pre_150

* SETTLING
* Last exit from 0.5 % of the value at 19.9 us, counted from ENA.
meas tran i_final find i(vmeas) at=19.9u
let band_high = 1.005*i_final
let band_low = 0.995*i_final
meas tran t_high when i(vmeas)=band_high cross=last from=2u to=19.9u
meas tran t_low when i(vmeas)=band_low cross=last from=2u to=19.9u
let settle = 1e6*(max(t_high, t_low) - 2u)
let final_ua = 1e6*i_final
echo afe_wake_final_ua = $&final_ua
echo afe_wake_settle_us = $&settle

* POWER-DOWN
* Peak of IOUT after ENA falls against its settled value, raw and averaged
* over 20 ns on a 1 ns grid (the step of the transient).
meas tran i_before avg i(vmeas) from=19.9u to=20u
meas tran i_peak max i(vmeas) from=20u to=24u
let raw_ratio = i_peak/i_before
echo afe_wake_pd_raw_ratio = $&raw_ratio
set before_text = "$&i_before"
linearize i(vmeas)
let grid = time
let q = integ(i(vmeas))
let points = length(q)
let late = grid ge 20u
let window = 20
let qa = q[window, points - 1]
let qb = q[0, points - 1 - window]
let average = (qa - qb)/(grid[window] - grid[0])
let mask = late[0, points - 1 - window]
let average_peak = vecmax(mask*average)
let average_ratio = average_peak/$before_text
echo afe_wake_pd_20ns_ratio = $&average_ratio
.endc

.end
