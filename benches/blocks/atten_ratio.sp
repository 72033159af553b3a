* atten, divider ratio 1 + R1/R2 in the wide range

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option seed=1
* END MODELS

.include ../../build/netlist/atten.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vena ena 0 {vdd}
Vrng rng 0 0
Vrngb rngb 0 {vdd}

* DIVIDER
* FB is driven as ota_aux drives it, and NM is the tap X through the mux.
Vfb fb 0 0.6
Va a 0 0.3
Xatten vdd 0 a fb nm rng rngb ena atten

.control
let top = vsupply - 0.1
dc vfb 0.1 $&top 0.01
let x = v(nm)
let y = v(fb)
let xm = mean(x)
let ym = mean(y)
let ratio = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let icpt = ym - ratio*xm
let ratio_err = 100*(ratio/2 - 1)
let vin_share = 1000*icpt
let rdiv = mean(v(fb)/(-i(vfb)))/1e6
echo atten_ratio = $&ratio
echo atten_ratio_err_pct = $&ratio_err
echo atten_vin_share_mv = $&vin_share
echo atten_r1_r2_mohm = $&rdiv
.endc

.end
