* ota_main, gm and open-loop gain over input common mode, supply current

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
* Each copy has its own supply and IB, so I(Vdd1) is the current of one block.
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vena ena 0 {vdd}
Venab enab 0 0
Iib1 0 ib1 100n
Iib2 0 ib2 100n
Vcm cm 0 0.6

* OPEN-LOOP GAIN
* A DC servo through 1e14 ohm and 1 F holds OUT at VDD - 0.5 V and opens at 10 Hz.
Vinp1 inp1 cm dc 0 ac 1
Rservo out1 servo 1e14
Cservo servo 0 1
Eservo inn1 cm servo outref 1
Voutref outref 0 {vdd-0.5}
Cload1 out1 vdd1 1p
X1 vdd1 0 inp1 inn1 out1 ib1 ena enab ota_main

* TRANSCONDUCTANCE
* OUT is held at VDD - 0.5 V and its short-circuit current is read.
Vinp2 inp2 cm dc 0 ac 1
Vout2 out2 0 {vdd-0.5}
X2 vdd2 0 inp2 cm out2 ib2 ena enab ota_main

* POWER-DOWN
* IB is off and OUT is held at VDD, as the mirror pull-up does.
Voff off 0 0
Voffb offb 0 {vdd}
Vout3 out3 0 {vdd}
X3 vdd3 0 cm cm out3 0 off offb ota_main

.control
setplot const
let npoint = 11
let vcm_list = vector(npoint)*0
let gm_list = vector(npoint)*0
let a0_list = vector(npoint)*0
let k = 0
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  setplot const
  let vc = 0.05 + $fraction*(vsupply - 0.1)
  let vcm_list[k] = vc
  alter vcm dc = $&vc
  ac lin 1 10 10
  let gm_point = mag(i(vout2))
  let a0_point = db(mag(v(out1)))
  set gm_text = "$&gm_point"
  set a0_text = "$&a0_point"
  setplot const
  let gm_list[k] = $gm_text
  let a0_list[k] = $a0_text
  let k = k + 1
end

* GM AND GAIN FIGURES
let gm_max = vecmax(gm_list)
let gm_min = vecmin(gm_list)
let gm_mid = (gm_max + gm_min)/2
let gm_spread = 100*(gm_max - gm_min)/(gm_max + gm_min)
let a0_min = vecmin(a0_list)
let gm_low = 1e6*gm_list[0]
let gm_high = 1e6*gm_list[npoint - 1]
let gm_center = 1e6*gm_list[5]
let gm_max_us = 1e6*gm_max
let gm_min_us = 1e6*gm_min
echo ota_main_gm_min_us = $&gm_min_us
echo ota_main_gm_max_us = $&gm_max_us
echo ota_main_gm_low_cm_us = $&gm_low
echo ota_main_gm_mid_cm_us = $&gm_center
echo ota_main_gm_high_cm_us = $&gm_high
echo ota_main_gm_spread_pct = $&gm_spread
echo ota_main_a0_min_db = $&a0_min
let k = 0
while k < npoint
  let vc_point = vcm_list[k]
  let gm_point = 1e6*gm_list[k]
  let a0_point = a0_list[k]
  echo cm $&vc_point gm_us $&gm_point a0_db $&a0_point
  let k = k + 1
end

* SUPPLY CURRENT
* Taken from a transient, because a failed operating point would pass silently.
* The copy with OUT held by a source is used: the servo of the gain copy is
* weaker than gmin, and at ss_cold its operating point can latch the booster on.
alter vcm dc = 0.6
tran 20n 10u
meas tran idd_on avg i(vdd2) from=5u to=10u
meas tran idd_off avg i(vdd3) from=5u to=10u
meas tran iout_off avg i(vout3) from=5u to=10u
meas tran vout_on avg v(out1) from=5u to=10u
let iq = -1e6*idd_on
let ipd = -1e9*idd_off
let iout_pd = -1e9*iout_off
echo ota_main_idd_ua = $&iq
echo ota_main_ipd_na = $&ipd
echo ota_main_iout_pd_na = $&iout_pd
echo ota_main_vout_servo_v = $&vout_on
.endc

.end
