* duivi_seq: the synthesised core on its switched supply VSEQ, with the always-on cells on VDD

.subckt duivi_seq VDD VSS CLK EN RANGE HOLD0 HOLD1 HOLD2 HOLD3 ENA ENA_B RNG RNG_B PRE READY

* HEADER AND SUPPLY CAPACITOR
* Thick oxide keeps the header's off current in the picoamperes at ff_hot.
* MHS has 6.3 kOhm at ss_cold, under 10 mV of drop at the active average.
xmhs VSEQ ENA_B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* CSEQ (2 pF) carries the clock edges, which droop VSEQ by 40 mV to 57 mV.
xcseq VSEQ VSS cap_cmim w=36.5u l=36.5u

* CORE ON VSEQ
xcore VSEQ VSS GCLK EN_OK RANGE HOLD0 HOLD1 HOLD2 HOLD3 CORE_RNG CORE_PRE CORE_READY duivi_seq_core

* POWER-GOOD DETECTOR
* POK_B falls once VSEQ is within about a pMOS threshold of VDD. The weak
* nMOS stack and CPOK then add a delay of some tens of nanoseconds, so the
* flops' reset has long taken hold when EN_OK rises. The stack also keeps the
* detector's off current low while VSEQ is down.
xmpok POK_B VSEQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnpok1 POK_B VSEQ NPOK VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmnpok2 NPOK VSEQ VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xcpok POK_B VSS cap_cmim w=8u l=8u

* ALWAYS-ON CELLS
* Every input from VSEQ enters a cell whose other input is low in
* power-down, so a floating core output opens a series nMOS stack.
xena ENA EN VDD VSS sg13g2_buf_1
xena_b ENA_B EN VDD VSS sg13g2_inv_1
xen_ok EN_OK ENA_B POK_B VDD VSS sg13g2_nor2_1
xen_ok_b EN_OK_B EN_OK VDD VSS sg13g2_inv_1
xgclk GCLK CLK EN_OK VDD VSS sg13g2_and2_1
xpre PRE EN_OK CORE_PRE VDD VSS sg13g2_and2_1
xready READY EN_OK CORE_READY VDD VSS sg13g2_and2_1
xrng_b RNG_B EN_OK CORE_RNG EN_OK_B RANGE VDD VSS sg13g2_a22oi_1
xrng RNG RNG_B VDD VSS sg13g2_inv_1
.ends
