* duivi_cosim: duivi with the sequencer's logic in d_cosim

* The same top as duivi, for the long whole-circuit transients, where the
* kit's flip-flops stop ngspice with "timestep too small". The analog is
* unchanged and its control lines come from kit buffers.
.subckt duivi_cosim VDD VSS VIN IOUT IREF CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 READY
xafe VDD VSS VIN IOUT IREF ENA ENA_B RNG RNG_B PRE duivi_afe
xseq VDD VSS CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 ENA ENA_B RNG RNG_B PRE READY duivi_seq_cosim

* ESTIMATED WIRE LOADS
* As in duivi.
cw_ena ENA VSS 60f
cw_ena_b ENA_B VSS 60f
cw_rng RNG VSS 60f
cw_rng_b RNG_B VSS 60f
cw_pre PRE VSS 60f
.ends
