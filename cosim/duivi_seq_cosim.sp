* duivi_seq_cosim: the sequencer's cell-level netlist in Icarus, with kit output buffers

* The synthesised core inside the always-on cells (kit cells, zero delay,
* power-good tied high) runs in d_cosim. Its outputs
* leave through sg13g2_buf_1 cells on VDD, so the core's control lines have
* transistor edges and the buffers' supply current lands on VDD. The cells'
* own supply current is not simulated in this view.
.subckt duivi_seq_cosim VDD VSS CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 ENA ENA_B RNG RNG_B PRE READY

* INPUT BRIDGES
* The bridges' default delay of 1 ns is cut to 0.1 ns, near one kit gate.
ain [CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3] [dclk den drange dhold0 dhold1 dhold2 dhold3] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* LOGIC
alogic [dclk den drange dhold0 dhold1 dhold2 dhold3] [dena dena_b drng drng_b dpre dready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/duivi_seq_cosim.vvp"]

* OUTPUT BRIDGES AND BUFFERS
* The bridges drive only the buffer inputs, at the nominal supply.
aout [dena dena_b drng drng_b dpre dready] [bena bena_b brng brng_b bpre bready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
xena ENA bena VDD VSS sg13g2_buf_1
xena_b ENA_B bena_b VDD VSS sg13g2_buf_1
xrng RNG brng VDD VSS sg13g2_buf_1
xrng_b RNG_B brng_b VDD VSS sg13g2_buf_1
xpre PRE bpre VDD VSS sg13g2_buf_1
xready READY bready VDD VSS sg13g2_buf_1
.ends
