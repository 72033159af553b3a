* ota_main, systematic offset and open-loop gain over input common mode at three output levels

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
Iib2 0 ib2 100n
Iib3 0 ib3 100n
Vcm cm 0 0.6

* SERVOED COPIES
* Each servo moves INN until OUT sits at its target, through 1e14 ohm and 1 F,
* so it is closed at DC and open above a few microhertz.
Vinp1 inp1 cm dc 0 ac 1
Rservo1 out1 servo1 1e14
Cservo1 servo1 0 1
Eservo1 inn1 cm servo1 target1 1
Vtarget1 target1 0 0.4
Cload1 out1 0 1p
X1 vdd1 0 inp1 inn1 out1 ib1 ena enab ota_main

Vinp2 inp2 cm dc 0 ac 1
Rservo2 out2 servo2 1e14
Cservo2 servo2 0 1
Eservo2 inn2 cm servo2 target2 1
Vtarget2 target2 0 0.75
Cload2 out2 0 1p
X2 vdd1 0 inp2 inn2 out2 ib2 ena enab ota_main

Vinp3 inp3 cm dc 0 ac 1
Rservo3 out3 servo3 1e14
Cservo3 servo3 0 1
Eservo3 inn3 cm servo3 target3 1
Vtarget3 target3 0 {vdd-0.2}
Cload3 out3 0 1p
X3 vdd1 0 inp3 inn3 out3 ib3 ena enab ota_main

.control
let npoint = 11
let vos_list = vector(npoint)*0
let a0_low = vector(npoint)*0
let a0_mid = vector(npoint)*0
let a0_high = vector(npoint)*0
let k = 0
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  setplot const
  let vc = 0.05 + $fraction*(vsupply - 0.1)
  alter vcm dc = $&vc
  op
  let vos_point = 1e3*(v(inp2) - v(inn2))
  set vos_text = "$&vos_point"
  ac lin 1 10 10
  let g1 = db(mag(v(out1)))
  let g2 = db(mag(v(out2)))
  let g3 = db(mag(v(out3)))
  set g1_text = "$&g1"
  set g2_text = "$&g2"
  set g3_text = "$&g3"
  setplot const
  let vos_list[k] = $vos_text
  let a0_low[k] = $g1_text
  let a0_mid[k] = $g2_text
  let a0_high[k] = $g3_text
  echo cm $&vc vos_mv $vos_text a0_out_0v4_db $g1_text a0_out_0v75_db $g2_text a0_out_vdd_0v2_db $g3_text
  let k = k + 1
end

* FIGURES
let vos_max = vecmax(abs(vos_list))
let a0_low_min = vecmin(a0_low)
let a0_mid_min = vecmin(a0_mid)
let a0_high_min = vecmin(a0_high)
echo ota_main_vos_sys_max_mv = $&vos_max
echo ota_main_a0_out_0v4_min_db = $&a0_low_min
echo ota_main_a0_out_0v75_min_db = $&a0_mid_min
echo ota_main_a0_out_vdd_0v2_min_db = $&a0_high_min
.endc

.end
