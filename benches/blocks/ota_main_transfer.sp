* ota_main, output current against differential input with the slew booster, over input common mode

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
.param ib_level=100n

* SUPPLIES
Vdd1 vdd1 0 {vdd}
Vena ena 0 {vdd}
Venab enab 0 0
Iib1 0 ib1 {ib_level}
Vcm cm 0 0.6

* TRANSFER
* The differential input is split evenly around the common mode, and OUT is
* held at 0.72 V, near G at full scale, where the output current is read.
Vd d 0 0
Einp1 inp1 cm d 0 0.5
Einn1 inn1 cm d 0 -0.5
Vout1 out1 0 0.72
X1 vdd1 0 inp1 inn1 out1 ib1 ena enab ota_main

.control
let vcm_list = vector(6)
let vcm_list[0] = 0.05
let vcm_list[1] = 0.1
let vcm_list[2] = 0.3
let vcm_list[3] = 0.6
let vcm_list[4] = vsupply - 0.3
let vcm_list[5] = vsupply - 0.05
foreach index 0 1 2 3 4 5
  let vc = vcm_list[$index]
  alter vcm dc = $&vc
  dc vd -0.5 0.5 2m
  * current into OUT, positive when OUT is pulled up
  let iout = i(vout1)
  let vdiff = v(d)
  meas dc i_m300 find iout at=-0.3
  meas dc i_m100 find iout at=-0.1
  meas dc i_m50 find iout at=-0.05
  meas dc i_m20 find iout at=-0.02
  meas dc i_0 find iout at=0
  meas dc i_p20 find iout at=0.02
  meas dc i_p50 find iout at=0.05
  meas dc i_p100 find iout at=0.1
  meas dc i_p300 find iout at=0.3
  let away = abs(vdiff) gt 0.0101
  let secant = away*iout/(vdiff + 1 - away)
  let secant_max = 1e6*vecmax(secant)
  let n300 = 1e9*i_m300
  let n100 = 1e9*i_m100
  let n50 = 1e9*i_m50
  let n20 = 1e9*i_m20
  let z0 = 1e9*i_0
  let p20 = 1e9*i_p20
  let p50 = 1e9*i_p50
  let p100 = 1e9*i_p100
  let p300 = 1e9*i_p300
  echo cm $&vc iout_na at -300 -100 -50 -20 0 20 50 100 300 mV: $&n300 $&n100 $&n50 $&n20 $&z0 $&p20 $&p50 $&p100 $&p300 secant_max_us $&secant_max
end
.endc

.end
