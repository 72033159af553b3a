* duivi_afe: duivi_core with its bias

.subckt duivi_afe VDD VSS VIN IOUT IREF ENA ENA_B RNG RNG_B PRE
xcore VDD VSS VIN IOUT ENA ENA_B RNG RNG_B PRE IBM IBA VBC VCLR IPRE G G FB FB duivi_core
xbias VDD VSS IREF ENA ENA_B RNG_B IBM IBA VBC VCLR IPRE bias

* ESTIMATED WIRE LOADS
* Bias lines cross the core, about 200 um each.
cw_ibm IBM VSS 40f
cw_iba IBA VSS 40f
cw_ipre IPRE VSS 40f
cw_vclr VCLR VSS 40f
cw_iref IREF VSS 40f
.ends
