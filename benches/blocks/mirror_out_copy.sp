* mirror_out, copy ratio T2/T1 and its offset current over the input range

* MODELS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option seed=1
* END MODELS

.include ../../build/netlist/mirror_out.spice
.include ../../build/netlist/atten.spice
.include ../../benches/surroundings.sp
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLY AND BIAS
* VBC carries the bias block's 50 nA. VCLR sits near VSS, so the clamp is
* off, and PRE is low.
Vdd vdd 0 {vdd}
Vena ena 0 {vdd}
Venab enab 0 0
Vpre pre 0 0
Icas vbc 0 50n
Rclp vclr 0 1meg
Vipre ipre 0 0

* MIRROR AND LOADS
* A servo on G sets node A, and RS of the attenuator takes T1's current.
* The attenuator's foot is open, so FB draws nothing.
Vset set 0 0.3
Eg g vg0 a set 10
.nodeset v(g)={vdd-0.45} v(a)=0.3
Vg0 vg0 0 {vdd-0.5}
Xmirror vdd 0 g a_m iout_m pre ena enab vbc vclr ipre mirror_out
Vsense a_m a 0
Xatten vdd 0 a fb nm vdd 0 ena atten
Vfb fb 0 0.3
Viout iout_m iout 0
Xload iout 0 vdd next_stage

.control
let top = (vsupply - 0.1)/2
foreach wide 1 0
  if $wide = 1
    set tag = wide
    dc vset 0.05 $&top 0.005
  else
    set tag = narrow
    dc vset 0.1 0.55 0.005
  end

  * COPY RATIO AND OFFSET CURRENT
  * IOUT = ratio I1 + I0, and I0 is referred to VIN through RS
  * (twice RS in the wide range).
  let i1 = i(vsense)
  let i2 = i(viout)
  let rs = mean(v(a)/i1)
  let xm = mean(i1)
  let ym = mean(i2)
  let ratio = mean((i1 - xm)*(i2 - ym))/mean((i1 - xm)*(i1 - xm))
  let i0 = ym - ratio*xm
  if $wide = 1
    let vin_share = -2000*rs*i0/ratio
  else
    let vin_share = -1000*rs*i0/ratio
  end
  let ratio_err = 100*(ratio - 1)
  let i0_na = 1e9*i0
  let rs_kohm = rs/1000
  echo mirror_ratio_err_{$tag}_pct = $&ratio_err
  echo mirror_i0_{$tag}_na = $&i0_na
  echo mirror_vin_share_{$tag}_mv = $&vin_share
  echo mirror_rs_{$tag}_kohm = $&rs_kohm
end
.endc

.end
