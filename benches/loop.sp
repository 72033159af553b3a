* loop: phase margin of the main loop and of ota_aux's own loop by Tian's method

.include $ROOT/benches/surroundings.sp

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc vsrc 0 0.6
rsrc vsrc vin 10k
xiref iref 0 iref_source

* MAIN LOOP
* duivi_core with its main loop opened between GX and G
xcore vdd 0 vin iout ena ena_b rng rng_b pre ibm iba vbc vclr ipre gx g fb fb duivi_core
xbias vdd 0 iref ena ena_b rng_b ibm iba vbc vclr ipre bias
cw_ibm ibm 0 40f
cw_iba iba 0 40f
cw_ipre ipre 0 40f
cw_vclr vclr 0 40f
xload iout 0 vdd next_stage
vprobe g gx dc 0 ac 1
iprobe 0 g dc 0 ac 0

* OTA_AUX LOOP WITH ITS ATTENUATOR
* A second duivi_core with ota_aux's loop opened between FBX and FB. Its main
* loop closes through 1 MH at DC only, so node A sits at its operating point
* and only ota_aux's own loop closes at the probe's frequencies.
vsrc_aux vsrc_aux 0 0.6
rsrc_aux vsrc_aux vin_aux 10k
xiref_aux iref_aux 0 iref_source
xcore_aux vdd 0 vin_aux iout_aux ena ena_b rng rng_b pre ibm_aux iba_aux vbc_aux vclr_aux ipre_aux
+ gx_aux g_aux fbx_aux fb_aux duivi_core
xbias_aux vdd 0 iref_aux ena ena_b rng_b ibm_aux iba_aux vbc_aux vclr_aux ipre_aux bias
cw_ibm_aux ibm_aux 0 40f
cw_iba_aux iba_aux 0 40f
cw_ipre_aux ipre_aux 0 40f
cw_vclr_aux vclr_aux 0 40f
xload_aux iout_aux 0 vdd next_stage
lbreak_aux gx_aux g_aux 1meg
cbreak_aux g_aux vdd 1
vprobe_aux fb_aux fbx_aux dc 0 ac 1
iprobe_aux 0 fb_aux dc 0 ac 0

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
    else
      let vin_now = vin_narrow[point]
    end
    alter vsrc = $&vin_now
    alter vsrc_aux = $&vin_now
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
