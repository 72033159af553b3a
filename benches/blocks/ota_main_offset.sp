* ota_main, input offset in a DC servo over the input range of both ranges

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option seed=1
* END MODELS

.include ../../build/netlist/ota_main.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vena ena 0 {vdd}
Venab enab 0 0
Iib 0 ib 100n

* SERVO
* INN is VIN and INP is FB, as in duivi_core. The servo moves FB until OUT
* sits at VDD - 0.5 V, near the gate voltage of T1, so FB - VIN is the offset.
Vvin vin 0 0.6
Efb fb vin target out 1
Vtarget target 0 {vdd-0.5}
X1 vdd 0 fb vin out ib ena enab ota_main

.control
let top = vsupply - 0.1
foreach wide 1 0
  if $wide = 1
    set tag = wide
    dc vvin 0.1 $&top 0.01
  else
    set tag = narrow
    dc vvin 0.1 0.55 0.01
  end

  * VIN AT ZERO IOUT
  * The fit of FB against VIN is what the converter's own fit sees.
  let x = v(vin)
  let y = v(fb)
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
  let icpt = ym - slope*xm
  let vin_zero = -1000*icpt/slope
  let vos_min = 1000*vecmin(y - x)
  let vos_max = 1000*vecmax(y - x)
  echo main_vin_zero_{$tag}_mv = $&vin_zero
  echo main_vos_min_{$tag}_mv = $&vos_min
  echo main_vos_max_{$tag}_mv = $&vos_max
end
.endc

.end
