* ota_aux and atten, loop gain of the auxiliary stage by Tian's method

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
* Node A is forced here, so RS only loads the source.
Va a 0 dc 0.3 ac 0
Xatten vdd 0 a fb nm rng rngb ena atten
Xaux vdd 0 a nm out ib ena enab ota_aux

* LOOP BREAK
Vprobe fb out dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

* LOADS
Cmain fb 0 250f
Cnm nm 0 50f

.control
set pm_wide = 1000
set pm_narrow = 1000
set bw_wide = 1e12
set bw_narrow = 1e12
set fc_max = 0
set a0_min = 1000
set done = 0

foreach mode 1 0
  if $mode = 1
    alter vrng dc = 0
    alter vrngb dc = $&vsupply
    let low = 0.05
    let mid = vsupply/4
    let high = (vsupply - 0.1)/2
  else
    alter vrng dc = $&vsupply
    alter vrngb dc = 0
    let low = 0.1
    let mid = 0.3
    let high = 0.55
  end
  set vlist = ( $&low $&mid $&high )

  foreach vin $vlist
    alter va dc = $vin

    * voltage injection
    alter va acmag = 0
    alter iprobe acmag = 0
    alter vprobe acmag = 1
    ac dec 20 1 1g
    set run1 = $curplot

    * current injection
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1 1g
    let tv = -{$run1}.v(out)/{$run1}.v(fb)
    let ti = i(vprobe)/(1 - i(vprobe))
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let beta = {$run1}.v(nm)/{$run1}.v(fb)
    let tphase = 180/pi*cph(tloop)
    if real(tloop[0]) le 0
      echo ERROR loop gain not positive at 1 Hz, wide=$mode va=$vin
      quit 1
    end
    let a0 = db(tloop[0]/beta[0])
    let fc = -1
    let phase_fc = 1000
    meas ac fc when vdb(tloop)=0 fall=last
    meas ac phase_fc find tphase at=fc
    if fc < 0 or phase_fc > 999
      echo ERROR no crossover, wide=$mode va=$vin
      quit 1
    end
    let pm = 180 + phase_fc
    echo point wide=$mode va=$vin fc_hz=$&fc pm_deg=$&pm a0_db=$&a0
    if $mode = 1
      if pm < $pm_wide
        set pm_wide = $&pm
      end
    else
      if pm < $pm_narrow
        set pm_narrow = $&pm
      end
    end
    if fc > $fc_max
      set fc_max = $&fc
    end
    if a0 < $a0_min
      set a0_min = $&a0
    end

    * closed loop
    alter iprobe acmag = 0
    alter va acmag = 1
    ac dec 20 1 1g
    let gain_db = vdb(out)
    let gain_dc = gain_db[0]
    let bw = -1
    meas ac bw when vdb(out)=gain_dc-3 fall=1
    if bw < 0
      echo ERROR no closed-loop corner, wide=$mode va=$vin
      quit 1
    end
    let count = $done + 1
    set done = $&count

    if $mode = 1
      if bw < $bw_wide
        set bw_wide = $&bw
      end
    else
      if bw < $bw_narrow
        set bw_narrow = $&bw
      end
    end
  end
end

if $done ne 6
  echo ERROR only $done of 6 points ran
  quit 1
end
let bw_wide_mhz = $bw_wide/1e6
let bw_narrow_mhz = $bw_narrow/1e6
let fc_max_mhz = $fc_max/1e6
echo pm_aux_wide_deg = $pm_wide
echo pm_aux_narrow_deg = $pm_narrow
echo aux_bw_wide_mhz = $&bw_wide_mhz
echo aux_bw_narrow_mhz = $&bw_narrow_mhz
echo aux_fc_max_mhz = $&fc_max_mhz
echo aux_a0_min_db = $a0_min
.endc

.end
