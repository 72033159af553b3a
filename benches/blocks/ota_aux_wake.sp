* ota_aux and atten, wake from power-down in the wide range

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* END MODELS

.include ../../build/netlist/ota_aux.spice
.include ../../build/netlist/atten.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLY AND CONTROLS
* IB and ENA step together at 2 us with 2 ns edges.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iib vbias ib pwl(0 0 2u 0 2.002u 100n)
Vena ena 0 pwl(0 0 2u 0 2.002u {vdd})
Venab enab 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vrng rng 0 0
Vrngb rngb 0 {vdd}

* STAGE UNDER TEST
Va a 0 0.3
Xatten vdd 0 a fb nm rng rngb ena atten
Xaux vdd 0 a nm fb ib ena enab ota_aux
Cmain fb 0 250f
Cnm nm 0 50f

.control
tran 1n 12u

* POWER-DOWN STATE
meas tran idd_off avg i(vdd) from=1u to=1.9u
meas tran vfb_off avg v(fb) from=1u to=1.9u
let ipd = -1e9*idd_off
let vout_off = 1000*vfb_off
echo aux_wake_ipd_na = $&ipd
echo aux_wake_vout_off_mv = $&vout_off

* WAKE TIME
* Settling is the last exit from a band of 1 % of the final value.
meas tran v_end find v(fb) at=12u
let band_high = 1.01*v_end
let band_low = 0.99*v_end
let t_high = 2u
let t_low = 2u
meas tran t_high when v(fb)=band_high cross=last
meas tran t_low when v(fb)=band_low cross=last
let wake = 1e9*(max(t_high, t_low) - 2u)
echo aux_wake_vout_final_v = $&v_end
echo aux_wake_ns = $&wake
.endc

.end
