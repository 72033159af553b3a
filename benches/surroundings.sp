* surroundings of duivi in every bench

* IOUT load: the oscillator's input mirror
.subckt next_stage IOUT VSS VDD
xdiode IOUT IOUT VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xcopy VDD IOUT VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends

* IREF from the hub: 250 nA with 50 MOhm across it
* Written as its Thevenin equivalent (12.5 V behind 50 MOhm), which gives the
* same current at every pin voltage.
.subckt iref_source IREF VSS
vthevenin open VSS 12.5
rout open IREF 50meg
.ends

* digital input: a PWL edge of 2 ns through a buffer on the bench supply
.subckt digital_in A X VDDB VSS
xbuf X A VDDB VSS sg13g2_buf_1
.ends
