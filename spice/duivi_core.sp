* duivi_core: ota_main, ota_aux, atten and mirror_out with estimated wire loads

* GX (ota_main's output) and G (the mirror gates) are separate pins, joined
* in duivi_afe, so the loop bench can open the main loop between them.
.subckt duivi_core VDD VSS VIN IOUT ENA ENA_B RNG RNG_B PRE IBM IBA VBC VCLR IPRE GX G

* MAIN LOOP
xmain VDD VSS FB VIN GX IBM ENA ENA_B ota_main
xmirror VDD VSS G A IOUT PRE ENA ENA_B VBC VCLR IPRE mirror_out

* FEEDBACK ATTENUATION
xaux VDD VSS A NM FB IBA ENA ENA_B ota_aux
xatten VDD VSS A FB NM RNG RNG_B ENA atten

* ESTIMATED WIRE LOADS
* Routes of 50 um to 150 um at about 0.2 fF/um, before the core is drawn.
cw_vin VIN VSS 20f
cw_g G VSS 30f
cw_a A VSS 30f
cw_fb FB VSS 30f
cw_nm NM VSS 10f
cw_iout IOUT VSS 20f
cw_vbc VBC VSS 10f
.ends
