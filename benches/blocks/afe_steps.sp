* duivi_afe, input steps and kicks at G with the loop closed, for slew and limit cycles

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* END MODELS

.include ../../build/netlist/ota_main.spice
.include ../../build/netlist/ota_aux.spice
.include ../../build/netlist/atten.spice
.include ../../build/netlist/mirror_out.spice
.include ../../build/netlist/bias.spice
.include ../../spice/duivi_core.sp
.include ../../spice/duivi_afe.sp
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vsupply={vdd}
.param range_high=0
* The doc figures use vmid=vdd/2, vtop=vdd-0.1 with range_high=0, and
* vmid=0.325, vtop=0.55 with range_high=1.
.param vlow=0.1
.param vmid={vdd/2}
.param vtop={vdd-0.1}

* SURROUNDINGS
* IREF as in benches/surroundings.sp, IOUT into the next stage's diode.
Vdd vdd 0 {vdd}
Vthevenin iref_open 0 12.5
Riref iref_open iref 50meg
Vsrc vsrc 0 pwl(0 {vmid} 10u {vmid} 10.01u {vtop} 25u {vtop} 25.01u {vlow} 40u {vlow} 40.01u {vtop} 55u {vtop} 55.01u {vmid})
Rsrc vsrc vin 10k
Xdiode iout iout 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xcopy vdd iout 0 0 sg13_lv_nmos w=4u l=1u ng=1
Vmeas iout_pin iout 0

* CONTROL LINES
* ENA rises at 1 us, PRE is high from 1 us to 2.5 us. VIN steps every 15 us
* between mid-scale and the ends of the range.
Vena ena 0 pwl(0 0 1u 0 1.001u {vdd})
Venab enab 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpre pre 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0)
Vrng rng 0 {range_high*vdd}
Vrngb rngb 0 {(1-range_high)*vdd}

Xafe vdd 0 vin iout_pin iref ena enab rng rngb pre duivi_afe

* KICKS
* 1 uA for 0.3 us into G, then out of G, each near full scale after settling,
* so the booster engages in both directions from a settled loop.
Ikick 0 xafe.xcore.g pwl(0 0 18u 0 18.01u 1u 18.3u 1u 18.31u 0 48u 0 48.01u -1u 48.3u -1u 48.31u 0)

.control
save i(vmeas) v(xafe.xcore.g)
tran 5n 70u 0 20n

* SETTLING OF EACH SEGMENT
* Last exit from 0.5 % of the value just before the next event, and the
* peak-to-peak of IOUT over the last 2 us of the segment.
compose starts values 2.5u 10u 18u 25u 40u 48u 55u
compose stops values 10u 18u 25u 40u 48u 55u 70u
let k = 0
while k < 7
  let t_start = starts[k]
  let t_end = stops[k] - 50n
  let t_late = stops[k] - 2u
  meas tran i_end find i(vmeas) at=$&t_end
  let band_high = 1.005*i_end
  let band_low = 0.995*i_end
  * a band edge that IOUT never crosses leaves the segment start
  let t_high = t_start
  let t_low = t_start
  meas tran t_high when i(vmeas)=band_high cross=last from=$&t_start to=$&t_end
  meas tran t_low when i(vmeas)=band_low cross=last from=$&t_start to=$&t_end
  meas tran i_top max i(vmeas) from=$&t_late to=$&t_end
  meas tran i_bottom min i(vmeas) from=$&t_late to=$&t_end
  let settle = 1e6*(max(t_high, t_low) - t_start)
  let ripple = 100*(i_top - i_bottom)/i_end
  let final_ua = 1e6*i_end
  echo afe_steps segment $&k final_ua $&final_ua settle_us $&settle ripple_pct $&ripple
  let k = k + 1
end

* SLEW OF G
* Largest change of G over 0.2 us in each segment, on the 5 ns grid of the
* transient. Segments 2 and 5 start with the kicks, which move G themselves.
linearize v(xafe.xcore.g)
let points = length(time)
let window = 40
let ga = v(xafe.xcore.g)[window, points - 1]
let gb = v(xafe.xcore.g)[0, points - 1 - window]
let slew = 1e-6*abs(ga - gb)/(time[window] - time[0])
let tt = time[0, points - 1 - window]
compose seg_starts values 2.5u 10u 18u 25u 40u 48u 55u
compose seg_stops values 10u 18u 25u 40u 48u 55u 70u
let k = 0
while k < 7
  let inside = (tt ge seg_starts[k])*(tt lt seg_stops[k] - 0.2u)
  let slew_max = vecmax(inside*slew)
  echo afe_steps segment $&k g_slew_max_v_per_us $&slew_max
  let k = k + 1
end
.endc

.end
