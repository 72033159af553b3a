* ota_main, slew booster dead zone over input common mode, wake and large steps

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
Venaw enaw 0 pwl(0 0 1u 0 1.01u {vdd})
Venawb enawb 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Iib1 0 ib1 100n
Iib2 0 ib2 pwl(0 0 1u 0 1.01u 100n)
Iib3 0 ib3 100n
Vcm cm 0 0.6

* DC DEAD ZONE
* The differential input is split evenly around the common mode. OUT is held at
* 0.85 V, the DC limit of a servo, and the booster currents are read in MBU and MSD.
Vd d 0 0
Einp1 inp1 cm d 0 0.5
Einn1 inn1 cm d 0 -0.5
Vout1 out1 0 0.85
X1 vdd1 0 inp1 inn1 out1 ib1 ena enab ota_main

* WAKE
* Zero differential input, OUT held at 0.85 V, ENA and IB rise at 1 us.
Vout2 out2 0 0.85
X2 vdd1 0 cm cm out2 ib2 enaw enawb ota_main

* LARGE STEPS
* G load, and a differential input of 0, +100 mV, 0, -100 mV and 0 in turn.
Vstep step 0 pwl(0 0 10u 0 10.01u 0.1 20u 0.1 20.01u 0 30u 0 30.01u -0.1 40u -0.1 40.01u 0)
Einp3 inp3 cm step 0 0.5
Einn3 inn3 cm step 0 -0.5
Cload3 out3 0 1p
Rcomp3 out3 comp3 150k
Ccomp3 comp3 vdd1 2p
X3 vdd1 0 inp3 inn3 out3 ib3 ena enab ota_main

.control
let vcm_list = vector(6)
let vcm_list[0] = 0.05
let vcm_list[1] = 0.1
let vcm_list[2] = 0.3
let vcm_list[3] = 0.6
let vcm_list[4] = vsupply - 0.3
let vcm_list[5] = vsupply - 0.05
save v(inp1) v(inn1) @n.x1.xmbu.nsg13_lv_pmos[ids] @n.x1.xmsd.nsg13_lv_nmos[ids]
save v(x2.cu) v(x2.cd) @n.x2.xmbu.nsg13_lv_pmos[ids] @n.x2.xmsd.nsg13_lv_nmos[ids]
save v(out3) v(x3.cu) v(x3.cd) @n.x3.xmbu.nsg13_lv_pmos[ids] @n.x3.xmsd.nsg13_lv_nmos[ids]

foreach index 0 1 2 3 4 5
  let vc = vcm_list[$index]
  alter vcm dc = $&vc

  * DEAD ZONE
  * A trip value of 1 means that booster never reaches 50 nA.
  dc vd -0.1 0.1 1m
  let vdiff = v(inp1) - v(inn1)
  let iup = abs(@n.x1.xmbu.nsg13_lv_pmos[ids])
  let idown = abs(@n.x1.xmsd.nsg13_lv_nmos[ids])
  let up_on = iup gt 50e-9
  let down_on = idown gt 50e-9
  let trip_up = 1e3*vecmin(abs(vdiff) + 1 - up_on)
  let trip_down = 1e3*vecmin(abs(vdiff) + 1 - down_on)
  let both_dc = vecmax(up_on*down_on)
  let small = abs(vdiff) lt 0.0151
  let leak_up = 1e9*vecmax(small*iup)
  let leak_down = 1e9*vecmax(small*idown)
  let high = vdiff gt 0.0799
  let low = vdiff lt -0.0799
  let on_up = 1e6*vecmin(iup + 1 - high)
  let on_down = 1e6*vecmin(idown + 1 - low)
  echo cm $&vc trip_up_mv $&trip_up trip_down_mv $&trip_down leak15_up_na $&leak_up leak15_down_na $&leak_down on80_up_ua $&on_up on80_down_ua $&on_down both_dc $&both_dc

  * WAKE AND STEPS
  tran 20n 50u
  meas tran wake_up max @n.x2.xmbu.nsg13_lv_pmos[ids] from=2u to=50u
  meas tran wake_down max @n.x2.xmsd.nsg13_lv_nmos[ids] from=2u to=50u
  meas tran wake_cu max v(x2.cu) from=2u to=50u
  meas tran wake_cd max v(x2.cd) from=2u to=50u
  let step_up = abs(@n.x3.xmbu.nsg13_lv_pmos[ids])
  let step_down = abs(@n.x3.xmsd.nsg13_lv_nmos[ids])
  let both_tran = vecmax((step_up gt 50e-9)*(step_down gt 50e-9))
  meas tran step_up_max max step_up from=10u to=20u
  meas tran step_down_max max step_down from=30u to=40u
  meas tran rest_up max step_up from=28u to=30u
  meas tran rest_down max step_down from=48u to=50u
  let wake_up_na = 1e9*abs(wake_up)
  let wake_down_na = 1e9*abs(wake_down)
  let step_up_ua = 1e6*step_up_max
  let step_down_ua = 1e6*step_down_max
  let rest_na = 1e9*(rest_up + rest_down)

  echo cm $&vc wake_up_na $&wake_up_na wake_down_na $&wake_down_na wake_cu_max $&wake_cu wake_cd_max $&wake_cd step_up_ua $&step_up_ua step_down_ua $&step_down_ua rest_na $&rest_na both_tran $&both_tran
end
.endc

.end
