* ota_aux and atten, small-step response of the auxiliary stage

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
Vdd vdd 0 {vdd}
Iib vdd ib 100n
Vena ena 0 {vdd}
Venab enab 0 0
Vrng rng 0 0
Vrngb rngb 0 {vdd}

* STAGE UNDER TEST
* A 10 mV step at node A with a 5 ns edge.
Va a 0 pwl(0 0.3 2u 0.3 2.005u 0.31)
Xatten vdd 0 a fb nm rng rngb ena atten
Xaux vdd 0 a nm fb ib ena enab ota_aux
Cmain fb 0 250f
Cnm nm 0 50f

.control
foreach mode 1 0
  if $mode = 1
    let gain = 2
    alter vrng dc = 0
    alter vrngb dc = $&vsupply
  else
    let gain = 1
    alter vrng dc = $&vsupply
    alter vrngb dc = 0
  end
  tran 1n 6u

  * Settling is the last exit from a band of 1 % of the step.
  meas tran v_start find v(fb) at=1.9u
  meas tran v_end find v(fb) at=6u
  meas tran v_peak max v(fb) from=2u to=6u
  let step = v_end - v_start
  let band_high = v_end + 0.01*step
  let band_low = v_end - 0.01*step
  let t_high = 0
  let t_low = 0
  meas tran t_high when v(fb)=band_high cross=last
  meas tran t_low when v(fb)=band_low cross=last
  let settle = 1e9*(max(t_high, t_low) - 2u)
  let overshoot = 100*(v_peak - v_end)/step
  let step_gain = step/0.01
  if $mode = 1
    echo aux_step_gain_wide = $&step_gain
    echo aux_overshoot_wide_pct = $&overshoot
    echo aux_settle_wide_ns = $&settle
  else
    echo aux_step_gain_narrow = $&step_gain
    echo aux_overshoot_narrow_pct = $&overshoot
    echo aux_settle_narrow_ns = $&settle
  end
end
.endc

.end
