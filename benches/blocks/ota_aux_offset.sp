* ota_aux, offset as a follower and as a gain of two over the attenuator

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option seed=1
* END MODELS

.include ../../build/netlist/ota_aux.spice
.include ../../build/netlist/atten.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Iib vdd ib 100n
Vena ena 0 {vdd}
Venab enab 0 0
Vrng rng 0 {vdd}
Vrngb rngb 0 0

* STAGE UNDER TEST
* One instance in both ranges, so the follower and the gain of two share
* the same draw. The mux closes the follower at FB, and the gain of two
* holds the ratio of R1 and R2 as well.
Va a 0 0.3
Xatten vdd 0 a fb nm rng rngb ena atten
Xaux vdd 0 a nm fb ib ena enab ota_aux

.control
let high = (vsupply - 0.1)/2
foreach follower 1 0
  if $follower = 1
    set tag = follower
    let gain = 1
    dc va 0.1 0.55 0.005
  else
    set tag = gain2
    let gain = 2
    alter vrng dc = 0
    alter vrngb dc = $&vsupply
    dc va 0.05 $&high 0.005
  end

  * BEST FIT
  * The intercept of FB against node A is the share of VIN at zero IOUT,
  * because the main loop holds FB at VIN.
  let x = v(a)
  let y = v(fb)
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
  let icpt = ym - slope*xm
  let vin_share = 1000*icpt
  let vos = 1000*icpt/slope
  let gain_err = 100*(slope/gain - 1)
  echo aux_vos_{$tag}_mv = $&vos
  echo aux_vin_share_{$tag}_mv = $&vin_share
  echo aux_gain_err_{$tag}_pct = $&gain_err
end
.endc

.end
