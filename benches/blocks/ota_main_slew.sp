* ota_main, slew rate at OUT into 1 pF for a 0.2 V differential input step

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* END MODELS

.include ../../build/netlist/ota_main.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLIES
Vdd1 vdd1 0 {vdd}
Vena ena 0 {vdd}
Venab enab 0 0

Iib1 0 ib1 100n
Vcm cm 0 0.6

* STEP
* INP steps from 0.1 V below INN to 0.1 V above it at 5 us and back at 25 us.
Vstep inp1 cm pwl(0 -0.1 5u -0.1 5.01u 0.1 25u 0.1 25.01u -0.1)
Cload1 out1 0 1p
X1 vdd1 0 inp1 cm out1 ib1 ena enab ota_main

.control
let low = 0.5
let high = vsupply - 0.3
foreach fraction 0 0.5 1
  let vc = 0.1 + $fraction*(vsupply - 0.2)
  alter vcm dc = $&vc
  tran 10n 45u
  meas tran t_rise_low when v(out1)=$&low rise=1
  meas tran t_rise_high when v(out1)=$&high rise=1
  meas tran t_fall_high when v(out1)=$&high fall=1
  meas tran t_fall_low when v(out1)=$&low fall=1
  meas tran vout_start find v(out1) at=4.9u
  meas tran idd_boost max i(vdd1) from=5u to=45u
  let sr_rise = 1e-6*(high - low)/(t_rise_high - t_rise_low)
  let sr_fall = 1e-6*(high - low)/(t_fall_low - t_fall_high)
  let delay_rise = 1e6*(t_rise_low - 5u)
  let delay_fall = 1e6*(t_fall_high - 25u)
  echo cm $&vc sr_rise_v_per_us $&sr_rise sr_fall_v_per_us $&sr_fall delay_rise_us $&delay_rise delay_fall_us $&delay_fall vout_start $&vout_start
end
.endc

.end
