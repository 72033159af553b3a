* duivi: duivi_afe with the sequencer's gate-level netlist

.subckt duivi VDD VSS VIN IOUT IREF CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 READY
xafe VDD VSS VIN IOUT IREF ENA ENA_B RNG RNG_B PRE duivi_afe
xseq VDD VSS CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 ENA ENA_B RNG RNG_B PRE READY duivi_seq

* ESTIMATED WIRE LOADS
* Control lines from the sequencer to the core, about 300 um each.
cw_ena ENA VSS 60f
cw_ena_b ENA_B VSS 60f
cw_rng RNG VSS 60f
cw_rng_b RNG_B VSS 60f
cw_pre PRE VSS 60f
.ends
