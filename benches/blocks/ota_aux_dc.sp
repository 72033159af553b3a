* ota_aux and atten, DC transfer and supply current of the auxiliary stage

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
* IB comes from its own source, so I(Vdd) is the stage's own current.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iib vbias ib 100n
Vena ena 0 {vdd}
Venab enab 0 0
Vrng rng 0 0
Vrngb rngb 0 {vdd}

* STAGE UNDER TEST
Va a 0 0.3
Xatten vdd 0 a fb nm rng rngb ena atten
Xaux vdd 0 a nm fb ib ena enab ota_aux
Cmain fb 0 250f
Cnm nm 0 50f

.control

* WIDE TRANSFER
let vhigh = (vsupply - 0.1)/2
dc va 0.05 $&vhigh 0.005
let x = v(a)
let y = v(fb)
let xm = mean(x)
let ym = mean(y)
let slope_wide = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let icpt = ym - slope_wide*xm
let fit = slope_wide*x + icpt
let inl_wide = 100*vecmax(abs(y - fit))/(vecmax(y) - vecmin(y))
let err_wide = 100*vecmax(abs(y/(2*x) - 1))
let slope_err_wide = 100*(slope_wide/2 - 1)
let vos_wide = 1000*icpt/slope_wide
let div_ratio = mean(v(fb)/v(xatten.x))
set slope_w = $&slope_wide
echo aux_gain_wide = $&slope_wide
echo aux_gain_err_wide_pct = $&err_wide
echo aux_slope_err_wide_pct = $&slope_err_wide
echo aux_inl_wide_pct = $&inl_wide
echo aux_vos_wide_mv = $&vos_wide
echo aux_div_ratio = $&div_ratio

* NARROW TRANSFER
alter vrng dc = $&vsupply
alter vrngb dc = 0
dc va 0.1 0.55 0.005
let x = v(a)
let y = v(fb)
let xm = mean(x)
let ym = mean(y)
let slope_narrow = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let icpt = ym - slope_narrow*xm
let fit = slope_narrow*x + icpt
let inl_narrow = 100*vecmax(abs(y - fit))/(vecmax(y) - vecmin(y))
let err_narrow = 100*vecmax(abs(y/x - 1))
let slope_err_narrow = 100*(slope_narrow - 1)
let vos_narrow = 1000*icpt/slope_narrow
let gain_ratio = $slope_w/slope_narrow
let ratio_err = 100*(gain_ratio/2 - 1)

echo aux_gain_narrow = $&slope_narrow
echo aux_gain_err_narrow_pct = $&err_narrow
echo aux_slope_err_narrow_pct = $&slope_err_narrow
echo aux_inl_narrow_pct = $&inl_narrow
echo aux_vos_narrow_mv = $&vos_narrow
echo aux_gain_ratio = $&gain_ratio
echo aux_ratio_err_pct = $&ratio_err

* SUPPLY CURRENT
* Taken from transients, because a failed operating point would pass silently.
alter va dc = 0.3
tran 50n 20u
meas tran idd_narrow avg i(vdd) from=15u to=20u
let iq_narrow = -1e6*idd_narrow
echo aux_idd_narrow_ua = $&iq_narrow

alter vrng dc = 0
alter vrngb dc = $&vsupply
tran 50n 20u
meas tran idd_wide avg i(vdd) from=15u to=20u
meas tran vfb_wide avg v(fb) from=15u to=20u
let iq_wide = -1e6*idd_wide
echo aux_idd_wide_ua = $&iq_wide

alter vena dc = 0
alter venab dc = $&vsupply
alter iib dc = 0
tran 50n 20u
meas tran idd_off avg i(vdd) from=15u to=20u
meas tran vfb_off avg v(fb) from=15u to=20u

let ipd = -1e9*idd_off
let vout_off = 1000*vfb_off
echo aux_ipd_na = $&ipd
echo aux_vout_off_mv = $&vout_off
.endc

.end
