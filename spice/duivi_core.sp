* duivi_core: ota_main, ota_aux, atten and mirror_out, drawn in layout/duivi_core.tcl

* GX (ota_main's output) and G (the mirror gates), and FBX (ota_aux's output)
* and FB (the attenuator's top), are separate pins joined in duivi_afe, so the
* loop bench can open either loop of the drawn core.
.subckt duivi_core VDD VSS VIN IOUT ENA ENA_B RNG RNG_B PRE IBM IBA VBC VCLR IPRE GX G FBX FB

* MAIN LOOP
xmain VDD VSS FB VIN GX IBM ENA ENA_B ota_main
xmirror VDD VSS G A IOUT PRE ENA ENA_B VBC VCLR IPRE mirror_out

* FEEDBACK ATTENUATION
xaux VDD VSS A NM FBX IBA ENA ENA_B ota_aux
xatten VDD VSS A FB NM RNG RNG_B ENA atten
.ends
