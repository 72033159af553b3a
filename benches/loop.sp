* loop: phase margin of the main loop and of ota_aux's own loop by Tian's method

.include $ROOT/spice/duivi_core.sp
.include $ROOT/benches/surroundings.sp

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 0.6
rsrc vsrc vin 10k
xiref iref 0 iref_source

* MAIN LOOP
* duivi_core with its loop opened between GX and G
xcore vdd 0 vin iout ena ena_b rng rng_b pre ibm iba vbc vclr ipre gx g duivi_core
xbias vdd 0 iref ena ena_b rng_b ibm iba vbc vclr ipre bias
cw_ibm ibm 0 40f
cw_iba iba 0 40f
cw_ipre ipre 0 40f
cw_vclr vclr 0 40f
xload iout 0 vdd next_stage
vprobe g gx dc 0 ac 1
iprobe 0 g dc 0 ac 0

* OTA_AUX LOOP WITH ITS ATTENUATOR
* Node A is held by a source, so only ota_aux's own loop closes.
xiref_aux iref_aux 0 iref_source
xbias_aux vdd 0 iref_aux ena ena_b rng_b ibm_aux iba_aux vbc_aux vclr_aux ipre_aux bias
xaux vdd 0 a_aux nm_aux fbx_aux iba_aux ena ena_b ota_aux
xatten vdd 0 a_aux fb_aux nm_aux rng rng_b ena atten
xmain_load vdd 0 fb_aux vin_aux gx_aux ibm_aux ena ena_b ota_main
vin_aux vin_aux 0 0.3
cw_fb_aux fb_aux 0 30f
cw_nm_aux nm_aux 0 10f
va_aux a_aux 0 0.3
vprobe_aux fb_aux fbx_aux dc 0 ac 1
iprobe_aux 0 fb_aux dc 0 ac 0
rvbc_aux vbc_aux vdd 10meg
rvclr_aux vclr_aux vdd 10meg
rgx_aux gx_aux vdd 10meg

* CONTROLS, ENABLED
vena_in ena_in 0 {vdd}
vena_b_in ena_b_in 0 0
vrng_in rng_in 0 0
vrng_b_in rng_b_in 0 {vdd}
vpre_in pre_in 0 0
xena ena_in ena vddb 0 digital_in
xena_b ena_b_in ena_b vddb 0 digital_in
xrng rng_in rng vddb 0 digital_in
xrng_b rng_b_in rng_b vddb 0 digital_in
xpre pre_in pre vddb 0 digital_in

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let vin_wide = vector(3)
let vin_wide[0] = 0.1
let vin_wide[1] = supply / 2
let vin_wide[2] = supply - 0.1
let vin_narrow = vector(3)
let vin_narrow[0] = 0.1
let vin_narrow[1] = 0.325
let vin_narrow[2] = 0.55
let point = 0
foreach iswide 1 0
  set range = wide
  if $iswide = 0
    set range = narrow
    alter vrng_in = $&supply
    alter vrng_b_in = 0
  end
  let point = 0
  foreach level low mid full
    if $iswide = 1
      let vin_now = vin_wide[point]
      let va_now = vin_now / 2
    else
      let vin_now = vin_narrow[point]
      let va_now = vin_now
    end
    alter vsrc = $&vin_now
    alter vin_aux = $&vin_now
    alter va_aux = $&va_now
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    alter @vprobe_aux[acmag] = 1
    alter @iprobe_aux[acmag] = 0
    ac dec 20 100 100meg
    wrdata loop_{$range}_{$level}_v.txt v(gx) v(g) v(fbx_aux) v(fb_aux)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    alter @vprobe_aux[acmag] = 0
    alter @iprobe_aux[acmag] = 1
    ac dec 20 100 100meg
    wrdata loop_{$range}_{$level}_i.txt i(vprobe) i(vprobe_aux)
    let point = point + 1
  end
end
.endc

.end
