# ota_main

ota_main compares VIN (INN) with the feedback voltage VFB (INP) and drives the common gate G of the output mirror. OUT rises when INP is above INN. The amplifier has three parts. A class-A rail-to-rail folded cascode sets the small-signal behaviour (gm, gain, offset). A slew booster adds pull-up or pull-down current at the output in proportion to how far the input error is beyond about 48 mV, up to about 0.15 uA at IB = 100 nA. An output switch connects the internal output OI to OUT while ENA is high.

| Port | Direction | Function |
|------|-----------|----------|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP | input | non-inverting input, VFB |
| INN | input | inverting input, VIN |
| OUT | output | mirror gate G |
| IB | input | 100 nA (wide range) or 200 nA (narrow range) sourced into the pin while ENA is high |
| ENA, ENA_B | input | enable and its complement |

In power-down IB carries nothing. VBP, VBPC, VREF and O1 are pulled to VDD, and IB, VBNC, NS, NSS, CU and CD are pulled to VSS, so every current path has a source device with its gate at a rail, and no bias line or mirror gate is left to leakage. PFS is pulled to VDD, so the fold sources of the booster are off as well. The output switch is open, and OUT is left to the pull-up of the mirror.

## Core

The complementary pairs (MP1/MP2, MN1/MN2) share one tail MT through the steering device MSW at VREF and the 1:0.8 mirror MS1/MS2. The pMOS pair folds into NF1/NF2 at about 0.14 V, and the nMOS pair folds into PF1/PF2 at about VDD - 0.12 V. The load mirror is on the pMOS side. M3/M4 take their gate from O1, the drain of the cascode M5, and M9/M10 are fixed sinks on the IB line.

The nMOS tail is 0.8 of the steered current because the nMOS pair has about 30 % more gm per ampere than the pMOS pair. The bulks of MP1, MP2 and MSW are at VDD. With the bulks on TP, the gate-to-bulk capacitance of the off devices (up to 2.7 pF) loaded TP, and after a large common-mode step the 48 nA tail needed about 3 us to lift TP to the steering level. During that time the active pair had no tail current.

| Device | W/L | Current (tt) | Reason |
|--------|-----|--------------|--------|
| MT | 0.75u/8u | 48 nA | 1.5 units, gm near 0.7 uS |
| MP1, MP2, MSW | 8u/8u, bulk at VDD | 24 nA | 64 um2 for offset. W/L of 1 raises VSG, so the pair stays saturated at 0.05 V input |
| MN1, MN2 | 4u/16u | 24 nA at high input | 64 um2 for offset. W/L of 1/4 raises VGS, so the pair stays saturated at VDD - 0.05 V input |
| MS1, MS2 | 2u/8u, 1.6u/8u | | steering mirror, 0.8 evens gm |
| M3, M4 | 8u/8u | 42 nA to 110 nA | load mirror, 64 um2, W/L of 1 stays saturated at 0.12 V VSD |
| M5, M6 | 4u/4u | | pMOS cascodes |
| M7, M8 | 4u/8u | | nMOS cascodes, a quarter of the earlier gate area for a fast VBNC |
| M9, M10 | 5u/8u on IB | 80 nA | fold sinks, above the 48 nA tail |
| MB6 | 0.25u/30u | 33 nA | lifts VBNC, so NF1/NF2 sit near 0.14 V and M9/M10 stay saturated |
| MB4 | 1u/32u | 33 nA | about 0.12 V across M3/M4 |
| MB8 | 1u/40u | 33 nA | VREF 0.55 V below VDD |

## Wake

The bias lines of the core are diodes fed by 25 nA units. A diode line wakes fast from the side where the diode carries more than its current (below its level for a pMOS diode, above for an nMOS diode) and slowly from the other side, where the unit current alone must move the gate capacitance. In the earlier circuit every line was parked in power-down on its slow side, and VBN, VBNC, VBPC and O1 took 5 us to 10 us and VREF more than 10 us to settle after ENA (afe_wake.sp, tt, schematic).

- VBPC, VREF and O1 are parked at VDD (MD12, MD13, MD14), and CKC, CKR and CKO take them down from ENA_B at wake, so every wake starts from the same levels whatever the length of the power-down. The switches MS4 and MS8 in the drains of the VBPC and VREF diodes open with ENA_B. At ss_cold the kicks leave VBPC 63 mV, VREF 100 mV and O1 60 mV above their working levels, from where they settle within about 3 us: VBPC's kick stops where the channels of M5, M6 and of the fold cascodes form, and O1's where those of M3 and M4 form (deck of one wake at VIN = 0.1 V with the nodes saved, extracted netlist of attempt 23 below, which differs from the drawn core only in MFK). These lines used to float in power-down so as to hold their working levels, and leakage moved them in a long power-down (see failures).
- The fold sinks M9 and M10 now hang on the IB line, which carries 100 nA, instead of their own diode on 25 nA. Their gate area went from 336 um2 at L = 24u to 80 um2 at L = 8u, which raises their share of the offset (see open points).
- IB, VBP and VBNC are parked at their rails, and capacitors from ENA and ENA_B (CKI, CKP, CKN) carry them to or past their levels at wake, to the fast side of their diodes.
- RKA and RKB (about 30 kOhm) delay the kicks by a few ns, so that at power-down they act after the output switch has opened.

| Device | Size | Reason |
|--------|------|--------|
| CKI | 12.5u x 8u MIM, KA to IB | 0.15 pF, IB line above its level at wake |
| CKP | 15.1u x 8u MIM, KB to VBP | 0.18 pF, VBP to about its level at wake |
| CKN | 15.1u x 8u MIM, KA to VBNC | 0.18 pF, VBNC above its level at wake |
| CKO | 12u x 8u MIM, KB to O1 | 0.14 pF, O1 from VDD to near its level at wake |
| CKC | 16u x 8u MIM, KB to VBPC | 0.19 pF, VBPC from VDD to near its level at wake |
| CKR | 20u x 8u MIM, KB to VREF | 0.24 pF, VREF from VDD to near its level at wake |
| RKA, RKB | 28u rhigh, ENA to KA, ENA_B to KB | kicks follow the edge by a few ns |
| MS4, MS8 | 0.5u/0.5u pMOS, gate ENA_B | diode switches at the drain |
| MD5 | 0.5u/0.13u | VBNC to VSS in power-down |
| MD11 | 0.5u/0.13u pMOS | PFS to VDD in power-down |
| MD12, MD13, MD14 | 0.5u/0.13u pMOS, gate ENA | VBPC, VREF and O1 to VDD in power-down |

The MIM capacitors are 8u tall, the height of the row they stand in, so that the six kicks fit in ota_main's rows without a taller cell; CKI, CKP and CKN kept their areas when they went from squares to 8u-tall rectangles.

## Slew booster

The booster has its own small rail-to-rail sense pairs (MPS1/MPS2, MNS1/MNS2) with a 2-unit tail MTS and the same steering at VREF. It compares two sums of sense currents with each other, not with a fixed threshold.

- The up sum is the INN-side pMOS current plus the INP-side nMOS current. It flows into the diode MDA (node DA).
- The down sum is the INP-side pMOS current plus the INN-side nMOS current. It flows into the diode MDD (node DD).

The nMOS pair cannot drive a diode directly, because at VDD - 0.05 V input its tail node TNS sits only about 0.2 V below VDD. Its drains are folded. MFU and MFD each source 1.2 times the nMOS sense tail (a copy through MSS3 and MFS) into the fold nodes FU and FD, and the cascodes MCFU and MCFD pass the rest to DA and DD. The extra 0.2 of the tail is common to both sums and keeps the folded current from clipping at zero. MFK, a 0.25u/16u nMOS on the IB line, adds about 1.6 nA to the fold source diode (W/L of 1/64 against the 1/4 of an IB unit), so that MFU and MFD still source a few nA into FU and FD while the nMOS sense pair and its tail are off at low input. Without it FU and FD floated there and drifted by leakage, and the sums, and IOUT with them, crept for about 10 us after a wake at ff_hot (see failures). The few nA that MCFU and MCFD then pass are common to both sums.

Node CU is sourced by half of the up sum (MDA2, MPU, MPU2) and sunk by twice the down sum (MDD3). Where the half up sum exceeds the sink, the excess flows into the diode MEU, and MSU copies twice that excess into the pull-up mirror MPBU/MBU at OI. CD is built the same way for the pull-down MSD. In weak inversion the ratio of the sums is exp(Vd/(n Ut)), so the booster starts where that ratio is four, near n Ut ln 4, about 48 mV, whatever the common mode. Beyond that its current rises with the error and saturates near 100 mV. At balance CU and CD sit at about 15 mV, the pull-up and the pull-down cannot both carry current, and the booster changes neither gm nor offset. The booster scales with IB through VBP.

MPBK, a 0.5u/15u pMOS on VBP, sources a copy of the VBP diode's 25 nA unit into PBU, scaled by W/L (1/30 against the diode's 1/16), so about half a unit in the wide range and a unit in the narrow range. While MSU pulls PBU down it changes nothing. Once the error is back inside the dead zone and MSU stops, it charges PBU up at about 0.15 V/us (ss_cold, wake at VIN = 0.1 V, deck of the settle run edited to save the nodes), and at balance it holds PBU at VDD, so the pull-up half adds nothing to OI. Without it only MPBU's own current, which falls exponentially as PBU nears its level, charged PBU back: PBU stayed tens of millivolts low for more than 10 us, and MBU's remaining current shifted ota_main's offset by up to 0.8 mV, which IOUT followed out of its 0.5 % band (see failures). The keeper widens the pull-up's dead zone by its own current, about a tenth of the boost of up to 0.15 uA. At 0.25u/30u (about 3.5 nA at tt) it charged PBU at about 0.05 V/us, and the pull-up's tail after the low-input wakes left IOUT 0.56 % low 9.5 us after EN with ss at 1.32 V and 0 C once VBPC, VREF and O1 were parked (see failures).

The booster is weak on purpose. A booster engaged beyond a dead zone d with a maximum current I_max has a describing-function gain of at most about 2 I_max/(pi d). The loop bench data give 8.4 dB (ss_cold) to 12.6 dB (ff_hot) of gain margin at full scale in the wide range, so the booster and the class-A stage together must stay well below 2.6 to 4 times the class-A gm. With twice the excess (0.15 uA at IB = 100 nA, at most 2.3 times the class-A gm in ota_main_transfer.sp) the loop recovers from kicks at G of 1 uA for 0.3 us without a limit cycle (afe_steps.sp). With four times the excess in the pull-up and three or six times in both directions, the wide range at full scale rang or went into a limit cycle of about 1 us period (see failures). The limit cycle is held up by ota_aux: its output, 2 VA = VDD - 0.1 V at full scale, saturates near VDD when IOUT overshoots by about 8 %, and the loop opens until it recovers.

| Device | W/L | Reason |
|--------|-----|--------|
| MTS | 1u/8u | sense tail, two units |
| MPS1, MPS2, MSWS | 4u/1u | small, their mismatch only moves the trip point |
| MNS1, MNS2 | 2u/8u | W/L of 1/4 as in the core pair, so they stay saturated below the fold nodes |
| MSS1, MSS2 | 2u/8u | nMOS sense tail, 1:1 |
| MSS3 | 1u/8u | half of the nMOS sense tail into the fold source diode |
| MFS | 0.5u/2u | fold source diode, short so PFS follows the nMOS sense tail |
| MFU, MFD | 1.2u/2u | fold sources, 1.2 times the nMOS sense tail |
| MCFU, MCFD | 1u/4u | fold cascodes at VBPC |
| MFK | 0.25u/16u on IB | about 1.6 nA into PFS, so that FU and FD do not float while the nMOS sense pair is off |
| MDA, MDD | 1u/2u | sum diodes, small for speed |
| MDA2, MDD2 | 0.5u/2u | half of each sum to the pMOS side |
| MDA3, MDD3 | 2u/2u | twice the opposite sum at the comparison node |
| MPU, MPU2, MPD, MPD2 | 1u/1u | pMOS diodes and sources of the halved sums |
| MEU, MED | 0.25u/8u | take the excess, W/L of 1/32 keeps them below 1 nA at balance at ff_hot |
| MSU, MSD | 0.5u/8u | twice the excess |
| MPBU, MBU | 4u/1u | pull-up mirror |
| MPBK | 0.5u/15u on VBP | keeper, about half a VBP unit into PBU, ends the pull-up boost |

## Output switch

MON and MOP (1u/0.13u each, gates ENA and ENA_B) connect OI to OUT. In power-down they open at the edge of ENA, so that neither the dying core nor ota_aux, which pulls INP to VSS at the same edge, can pull G down while mirror_out lifts it slowly (doc/mirror_out.md). The switch sits in series with a current source, so it does not change the loop: the loop bench gave 54.1 deg and 54.2 deg at full scale in the wide range at tt without and with it, on an intermediate version of the circuit.

## Figures

All figures are from the schematic netlist (build/netlist/ota_main.spice), with IB = 100 nA unless noted. Benches are in benches/blocks. The corner decks are the benches with the model block, VDD and temperature replaced (ss_cold is ss, 1.08 V, 0 C, ss_hot is ss, 1.08 V, 70 C, ff_hot is ff, 1.32 V, 70 C).

### Gain, transconductance and supply current

From ota_main_dc.sp. The input common mode runs from 0.05 V to VDD - 0.05 V, A0 is taken with OUT at VDD - 0.5 V, and IDD at 0.6 V input with OUT held at VDD - 0.5 V.

| Corner | IB | gm min / max (uS) | gm spread | A0 min (dB) | IDD (uA) | IDD power-down (nA) |
|--------|----|-------------------|-----------|-------------|----------|---------------------|
| tt | 100 nA | 0.67 / 0.72 | 3.7 % | 56.6 | 0.487 | 2.3 |
| tt | 200 nA | 1.14 / 1.26 | 5.1 % | 56.0 | 1.021 | 2.3 |
| ss_cold | 100 nA | 0.60 / 0.72 | 9.4 % | 54.1 | 0.655 | 0.2 |
| ss_hot | 100 nA | 0.54 / 0.61 | 6.1 % | 52.3 | 0.657 | 4.4 |
| ss_hot | 200 nA | 0.91 / 1.06 | 7.7 % | 51.9 | 1.357 | 4.4 |
| ff_hot | 100 nA | 0.79 / 0.82 | 2.0 % | 53.9 | 0.554 | 36.9 |
| ff_hot | 200 nA | 1.23 / 1.32 | 3.7 % | 54.5 | 1.006 | 36.9 |

From ota_main_range.sp, with a servo on INN holding OUT at three levels over the input common mode:

| Corner | Systematic offset, max (mV) | A0 at OUT = 0.4 V (dB) | A0 at OUT = 0.75 V (dB) | A0 at OUT = VDD - 0.2 V (dB) |
|--------|-----------------------------|------------------------|-------------------------|------------------------------|
| tt | 0.13 | 54.0 | 56.8 | 41.2 |
| ss_hot | 0.07 | 50.9 | 52.7 | 33.0 |

### Booster

From ota_main_transfer.sp. OUT is held at 0.72 V, the differential input is split around the common mode, and the table gives the output current of the whole amplifier over the six common-mode points (0.05 V, 0.1 V, 0.3 V, 0.6 V, VDD - 0.3 V, VDD - 0.05 V). The largest ratio of output current to input error is taken over errors above 10 mV.

| Corner | at 20 mV (nA) | at 50 mV (nA) | at 100 mV (nA) | at 300 mV (nA) | at balance (nA) | largest ratio (uS) |
|--------|---------------|---------------|----------------|----------------|-----------------|--------------------|
| tt | 13 to 14 | 47 to 64 | 120 to 146 | 142 to 161 | 0.1 | 1.27 to 1.54 |
| ss_hot | 11 to 12 | 24 to 31 | 85 to 111 | 134 to 143 | 0.03 | 0.86 to 1.11 |
| ff_hot | 16 to 18 | 63 to 75 | 125 to 153 | 154 to 184 | 0.7 | 1.45 to 1.64 |

From ota_main_booster.sp (OUT held at 0.85 V, booster currents read in MBU and MSD):

| Figure | tt | ss_hot | ff_hot |
|--------|----|--------|--------|
| Differential where MBU or MSD passes 50 nA (mV) | 59 to 71 | 81 to 88, never at 0.6 V and VDD - 0.3 V | 54 to 61 |
| Booster current below 15 mV, max (nA) | 0.16 | 0.18 | 4.4 |
| Booster current at 80 mV, min (uA) | 0.062 | 0.027 | 0.069 |
| Both on together (DC sweep and steps) | never | never | never |
| Booster current from 1 us after ENA, max (nA) | 0.11 | 0.15 | 2.6 |
| Booster current in a 100 mV step, peak (uA) | 0.08 to 0.10 | 0.05 to 0.07 | 0.09 to 0.10 |

Below 15 mV at ff_hot both halves leak about 4 nA, and they cancel to 0.7 nA at balance.

### Slew

From ota_main_slew.sp: OUT into 1 pF, between 0.5 V and VDD - 0.3 V, for a step of INP from 0.1 V below INN to 0.1 V above and back. The delay runs from the step to the window edge and includes the travel from the rail.

| Corner | Input common mode | Slew up (V/us) | Slew down (V/us) | Delay up (us) | Delay down (us) |
|--------|-------------------|----------------|------------------|---------------|-----------------|
| tt | 0.1 / 0.6 / 1.1 V | 0.12 / 0.12 / 0.14 | 0.12 / 0.12 / 0.13 | 4.3 / 4.4 / 3.8 | 2.8 / 2.8 / 2.4 |
| ss_hot | 0.1 / 0.54 / 0.98 V | 0.10 / 0.09 / 0.11 | 0.10 / 0.10 / 0.10 | 5.2 / 6.0 / 4.8 | 3.3 / 3.4 / 3.0 |
| ff_hot | 0.1 / 0.66 / 1.22 V | 0.13 / 0.13 / 0.15 | 0.12 / 0.12 / 0.14 | 4.0 / 4.1 / 3.6 | 2.7 / 2.6 / 2.2 |

### Wake and steps in the analog core

afe_wake.sp runs duivi_afe with the sequencer's lines as ideal sources: ENA at 2 us, PRE released at 3.5 us, EN low at 20 us. The settle time is the last exit from 0.5 % of the value at 19.9 us, counted from ENA. The precharge and power-down figures of this bench are in doc/mirror_out.md.

| Corner | wide 0.1 V | wide VDD/2 | wide VDD - 0.1 V | narrow 0.1 V | narrow 0.325 V | narrow 0.55 V |
|--------|------------|------------|------------------|--------------|----------------|---------------|
| tt | 7.45 us | 3.31 us | 4.47 us | 5.09 us | 2.85 us | 2.39 us |
| ss_cold | 9.53 us | 4.51 us | 3.05 us | 7.00 us | 3.71 us | 3.19 us |
| ss_hot | 11.01 us | 2.79 us | 3.75 us | 7.89 us | 2.85 us | 2.71 us |
| ff_hot | 6.82 us | 3.29 us | 4.21 us | 5.47 us | 3.31 us | 3.45 us |

afe_steps.sp keeps ENA high and steps VIN between mid-scale and both ends of the range every 15 us, and it kicks G with 1 uA for 0.3 us in each direction at full scale after the loop has settled. At every corner the loop returns without a limit cycle. The fastest movement of G, over 0.2 us, is 0.05 V/us to 0.19 V/us after the input steps (0.45 V/us to 0.81 V/us right after the kicks, which move G themselves). The kick out of G at full scale in the wide range drives IOUT 60 % high, ota_aux saturates near VDD, and the loop needs 5.0 us (tt) to 6.4 us (ss_cold) to settle again.

### In the whole circuit

The main loop's crossover and margin are set by the compensation across T1 in
mirror_out; doc/mirror_out.md gives the loop bench on the extracted core.

Settle bench (`signoff run signoff/duivi.toml -j 7` on the present circuit,
extracted core), each event timed from its pin edge to the last exit from
0.5 % of the operating point of its final state. The rows with 1.08 V and
70 C or 1.32 V and 0 C run each corner's process and passives there, so ss
at 1.08 V and 70 C is ss_hot. "Long wakes" is the slowest of the four wakes
in the wide range from the operating point in power-down or after 1 ms:

| Corner | settle_en | slowest event | long wakes | settle_range | ready_order |
|--------|-----------|---------------|------------|--------------|-------------|
| tt | 8.32 us | wake, wide, 0.1 V, from power-down | 8.32 us | 6.74 us | +3.01 us |
| ss_cold | 10.02 us | wake, wide, 0.1 V, 3 us after full scale | 9.91 us | 6.67 us | +1.23 us |
| ss_hot | 8.45 us | wake, wide, 0.1 V, from power-down | 8.45 us | 7.18 us | +2.80 us |
| ff_hot | 10.77 us | wake, wide, 0.1 V, 3 us after full scale | 6.86 us | 6.81 us | +0.49 us |
| tt, 1.08 V, 70 C | 9.12 us | wake, wide, 0.1 V, 3 us after full scale | 7.25 us | 6.41 us | +2.13 us |
| ff, 1.08 V, 70 C | 9.57 us | wake, wide, 0.1 V, 3 us after full scale | 7.93 us | 6.77 us | +1.69 us |
| tt, 1.32 V, 0 C | 7.37 us | wake, wide, 0.1 V, from power-down | 7.37 us | 6.12 us | +3.98 us |
| ss, 1.32 V, 0 C | 8.79 us | wake, wide, 0.1 V, from power-down | 8.79 us | 6.23 us | +2.65 us |
| ff, 1.32 V, 0 C | 7.62 us | wake, wide, 0.1 V, from power-down | 7.62 us | 6.24 us | +3.71 us |

settle_en misses at ff_hot and ss_cold in the wake at VIN = 0.1 V that
comes 3 us after EN fell from full scale, which gave 10.05 us and 9.56 us on
e40f2b1. At ff_hot IOUT comes within 0.5 % after about 7 us and then rises
back to about 0.5 % above its final value around 10 us after EN (deck of
that wake with the nodes saved, extracted core, 10.77 us as in the run), and in
decks of that wake small changes moved the figure between 7.1 us and
11.6 us (attempts below). Every wake after a long power-down settles within
9.91 us. READY rises 0.49 us or more after IOUT has settled.

## Low-input settling

The wake at VIN = 0.1 V in the wide range is the slowest event at every
corner. The precharge leaves IOUT at about four times its final value
there. ota_aux's kick brings FB up about 1.5 us after EN (doc/ota_aux.md),
PRE is released, and the booster slews G up. G is lighter at this input
than at full scale, because CG across T1 counts only 1 + gm(T1) RS times,
about two at 100 nA, so G runs past its final level and IOUT undershoots.
It then returns from below at the loop's pace at the bottom of the range,
whose crossover is lowest there (93 kHz at ss_hot, doc/mirror_out.md).
MPBK ends the pull-up boost once the error is inside the dead zone, so
IOUT no longer drifts out of its band after it has come in. At ss_cold FB is
up 1.5 us after EN, IOUT undershoots by 51 % 6 us after EN and stays inside
its band from 9.6 us after EN (a deck of the settle run of e40f2b1 with the
inner nodes saved).

At full scale (VIN = VDD - 0.1 V) the precharge leaves IOUT low, and G must
fall into a Miller load of CG (1 + gm(T1) RS), about 3.5 pF on top of G's
own 1 pF, on the tail and the booster. CKP takes VBP to about its level at wake,
so the tails carry their current when FB comes up. At ss_cold G then falls
at about 11 mV/us, and IOUT settled 9.58 us after EN on e40f2b1, as late as
at the bottom of the range. A faster fall needs more slew current than the
booster may give (see the booster above).

## Open points

- settle_en misses at ff_hot (10.77 us) and ss_cold (10.02 us) in the wide-range wake at VIN = 0.1 V that comes 3 us after EN fell from full scale, and holds 0.4 us at 1.08 V and 70 C (ff, 9.57 us). The wakes after a long power-down are met (9.91 us at worst). See low-input settling and the attempts above.
- G moves at 0.05 V/us to 0.19 V/us in the steps, not the 0.3 V/us of the plan. The booster current is bounded by the loop's gain margin at full scale, and a stronger booster rang or went into a limit cycle there (failures). The precharge takes most of the distance; at ss_cold the wake at full scale still needs 9.58 us in the whole circuit, because G falls into the Miller load of CG at about 11 mV/us.
- A0 is 56.6 dB at tt and 52.3 dB at ss_hot (62.2 dB and 58.5 dB before), and 41 dB at OUT = VDD - 0.2 V. M7/M8 and M9/M10 now have L = 8u for a fast wake. The dc bench still gives gm_ratio 1.998 and INL below 0.04 % at every corner.
- sigma(Vos) of ota_main is 3.06 mV (ota_main_offset.sp, 30 seeds, tt, schematic) against its budget of 2.0 mV, and the fold sinks M9/M10 (40 um2 each, at 80 nA against 24 nA in a pair device) give 2.88 mV of it (doc/offset.md). ota_main therefore sets offset_wide, whose 30-sample sigma on the extracted core scatters around its 4 mV limit with the draw. Degenerated or larger sinks would cut it, against the wake of the IB line that the short sinks were chosen for.
- TP, TPS, the folding nodes and the booster's inner nodes still float in power-down. The settle bench wakes the circuit from the operating point in power-down, after 1 ms and after 3 us (settle_long.sp); power-downs between 3 us and 1 ms other than those were not simulated on the present circuit.
- Until ota_aux is awake, about 1.1 us after ENA, INP sits near VSS and the booster pulls G down against the replica, so IOUT runs about 10 % above the precharge level for part of PRE at tt.
- IDD at ss_hot is 0.657 uA at IB = 100 nA, 6 % above the earlier block, from the higher sense currents of the booster there. The supply current at input common modes above VREF was not rerun.
- At ff_hot the booster leaked about 4 nA in each half below 15 mV (net 0.7 nA at balance) in ota_main_booster.sp before the keeper. With MPBK the pull-up half sits at VDD at balance, so only the pull-down half's leakage is left; the booster benches were not run again, and the dc bench without mismatch at ff_hot gives an offset of 0.38 mV (wide) and 0.41 mV (narrow), against 2.76 mV and 1.97 mV on the circuit of 416a440 (`signoff sim ... dc --corner ff_hot --samples 0`, extracted core), so the pull-up half leaked more than the pull-down half there.

## Failures met

Rows that name MCU, MCD, MCU2, MCD2, CU2 or CD2 concern the earlier booster with a fixed threshold, which the ratio comparator has replaced.

| Failure | Bench, corner | Cause | Fix |
|---------|---------------|-------|-----|
| A0 of 57 dB at low common mode | ota_main_dc.sp, tt | nMOS mirror with O1 = VGS(M9) left M10 in triode | moved the mirror to the pMOS side, sinks biased from VBN |
| gm of 0.32 uS at 1.15 V input | ota_main_dc.sp, tt | nMOS pair VGS of 0.16 V put its drains below saturation | MN1/MN2 at 4u/16u |
| gm 0.51 uS (pMOS) against 0.70 uS (nMOS) | ota_main_dc.sp, tt | higher gm per ampere of the nMOS pair | MS2 at 0.8 of MS1 |
| fold sinks drew 108 nA instead of 29 nA | operating point, ss_cold | sinks at L=24u gated from the L=8u IB diode, and threshold voltage depends on L | own diode MB10 at L=24u |
| A0 of 49 dB | ota_main_dc.sp, ss_cold | M3/M4 at 2u/32u carried up to 130 nA and left saturation | M3/M4 at 8u/8u |
| booster on at balance | operating point, tt | pMOS sense copies at L=2u gave 1.5 times their diode current (VDS 0.85 V against 0.2 V) | cascoded copies MDA3/MDD3, L=4u |
| 108 uA in power-down | ota_main_dc.sp, tt | CU/CD floated low and MCU2/MCD2 fought the pull-downs | pull-ups MD9/MD10 on CU/CD |
| A0 cut by 0.4 nA leakage at OUT | operating point, tt | 2u/0.5u switch at OUT with zero VGS | switches at 1u/4u |
| comparator took over 1 us | ota_main_slew.sp, tt | MCU in triode put about 0.6 pF of gate on CU | cascodes MCU3/MCD3 |
| booster current of 4 uA | ota_main_slew.sp, tt | 40u/8u limiter does not scale from the 2u/8u unit, and its gate coupled into IB | limiters at 14u/8u |
| gm up to 1.9 uS and A0 of 22 dB at high common mode | ota_main_dc.sp, ff_hot | MSS2 gave 35 % more than MSS1 at its higher VDS, so the sense sum passed the threshold at balance | MSS2 at 7/8, threshold at 2.75 units |
| operating point failed at mid common mode | ota_main_dc.sp, ss_cold | same comparator margin | same fix, all points converge |
| both boosters on together, up to 0.6 uA each, for up to 15 us after wake at zero differential input (CU2 and CD2 at VDD) | ota_main_booster.sp, tt at VDD - 0.05 V input, ss_hot and ff_hot at every common mode | the fixed thresholds MCU/MCD follow VBP, which settles over about 40 us, while sense currents and leakage into CU/CD come up at once. CU and CD idled high and had to be held there by the threshold | ratio comparator whose nodes idle at VSS, where the sink is three times the source at balance, and which is pulled to VSS in power-down |
| trip at 21 mV and 5.4 nA at 15 mV | ota_main_booster.sp, ff_hot | threshold of 2.75 against 2 units at balance, and MCU at a VSD of about 50 mV behind the cascode MCU3, so the real threshold sat close to the balance sum | same ratio comparator, trip at n Ut ln 3 |
| trip at 54 mV at VDD - 0.05 V input | ota_main_booster.sp, ss_hot | CU could only fall to the sense tail node TNS, so MCU2 barely switched | nMOS sense drains folded to 0.1 V to 0.2 V below VDD, sums taken in nMOS diodes |
| up booster never on at VDD - 0.05 V input | DC sweep of the booster, tt | first cut of the ratio comparator put the nMOS sense drains on pMOS diodes at VDD - 0.25 V, below the nMOS tail node | folded nMOS sense drains (MFU, MFD, MCFU, MCFD) |
| 10 nA booster leakage at balance, both switches together | DC sweep of the booster, ff_hot | 1u/4u switches at 70 C in the fast corner | switches at 0.5u/8u |
| supply current 0.96 uA at high input common mode | operating-point sweep, tt | fold sources at twice the nMOS sense tail plus full-size sum copies | fold source diode fed with half the tail, halved sum copies with the comparator ratio kept at three |
| tail 39 % above 48 nA, crossover 40 % higher, PM 49.7 deg at full scale | ota_main_dc.sp and loop bench, tt | MB1 as one 4u/8u device and MB2 at 1u/8u for twice the VBP current: the narrow-width effect made 4u/8u carry 2.5 units, not 2 | MB1, MB2 back to one unit, VBP kicked instead (CKP) |
| limit cycle, IOUT 0.22 uA to 0.86 uA, and 40 % ripple at mid and full scale in the wide range | afe_wake.sp, tt | booster at six times, then three times the excess, with a trip ratio of three | twice the excess, trip ratio of four |
| booster dead at full scale in the wide range for 2 us after wake | afe_wake.sp, tt | PFS (43 um2 at L = 8u) lagged the nMOS sense tail as the common mode rose with FB, so MFU/MFD passed less than the tail, FU and FD fell to TNS and MCFU/MCFD turned off | MFS, MFU, MFD at L = 2u, fold ratio 1.2 |
| 7.8 nA out of the booster at balance, about 10 mV of offset | ota_main_transfer.sp, ff_hot | excess diodes 0.5u/4u and mirrors 2u/4u: at CU = 26 mV the diode took 3 nA of the balance current | MEU/MED at 0.25u/8u, MSU/MSD at L = 8u: 0.7 nA |
| limit cycle of about 1 us period, IOUT 0.90 uA to 1.19 uA, on the wake at VDD - 0.1 V in the wide range | settle bench, tt | pull-up at four times and pull-down at twice the excess. Each overshoot saturated ota_aux at FB near VDD, which opened the loop | twice the excess in both halves |
| PM at full scale in the wide range 54.2 deg (tt) and 50.2 deg (ss_cold) | loop bench | MSW at 4u/4u, tried against the kick of VREF below | MSW back at 8u/8u |
| 10 mV input error held for 3 us at full scale in the wide range after wake, VREF kicked 0.12 V high | afe_wake.sp, tt | the bulks of MP1, MP2 and MSW on TP: the gate-to-bulk capacitance of the off devices loaded TP, which the 48 nA tail lifted at about 20 mV/us after FB came up, so the nMOS pair had no tail | bulks at VDD, which also raised the full-scale margin in the wide range from 60 deg to 65.5 deg at tt |
| G down by 0.9 mV and IOUT up by 3 % at VIN = 0.1 V when EN fell | afe_wake.sp, tt | the kick capacitors moved OI within the edge of ENA, before MOP had opened | RKA, RKB |
| 17 nA more supply current in power-down at ff_hot | operating point of the core in power-down | with VBPC floating low the fold cascodes conducted the leakage of the fold sources, and the off devices MK4/MK8 that were to let VBPC and VREF drift down fought MS4/MS8 | PFS to VDD (MD11), MK4/MK8 removed, MS4/MS8 at L = 0.5u |
| IDD at ss_cold from a latched operating point, booster on | ota_main_dc.sp, ss_cold | the servo resistor of the gain copy (1e14 Ohm) is weaker than gmin, so the transient operating point found OUT at VDD | IDD taken from the copy with OUT held by a source |
| IOUT drifted out of its 0.5 % band for about 4 us after the wake at VIN = 0.1 V, wide (14.69 us) | settle bench, ss_cold, extracted core of 416a440 | after a pull-up boost only MPBU's own current, which falls exponentially near its level, charged PBU back, and MBU kept feeding OI | keeper MPBK on VBP: 10.67 us at 0.1 V in the deck edited, with ota_aux's kick |
| G flat for about 2 us after FB came up in the wake at VDD - 0.1 V, wide (11.03 us) | settle bench, ss_cold, extracted core of 416a440 with ota_aux's kick | VBP was still at 0.72 V to 0.63 V in those 2 us against its level of 0.61 V, so the tails and the booster ran below their current | CKP from 0.1 pF to 0.18 pF: 8.54 us in the deck edited |
| settle_en 10.62 us at ss_cold for the wake at VDD - 0.1 V from the operating point in power-down (10.08 us after 1 ms), and 10.27 us with ss at 1.08 V and 70 C for the wake at 0.1 V (9.99 us after 1 ms) | settle bench with settle_long.sp, extracted core of e40f2b1 | VBPC, VREF and O1 floated in power-down so as to hold their levels, and leakage moved them: at 70 C VBPC and VREF fell to 0.16 V and came back over about 3 us, and with VBPC low M5 joined O1 to PF1, so that CKO's kick missed O1. At 0 C FU and FD fell from 0.83 V to 0.17 V and the pull-down boost came about 1 us late at full scale | VBPC, VREF and O1 parked at VDD and kicked down at wake (MD12 to MD14, CKC, CKR, CKO at 0.14 pF), and MFK (next row) |
| IOUT crept by up to 0.5 % from 5 us to 15 us after the wake at VIN = 0.1 V that follows 3 us of power-down after full scale, wide (10.05 us on e40f2b1, 11.64 us with VBPC, VREF and O1 parked) | settle bench (settle_long.sp), ff_hot, extracted core | below about VDD/2 the nMOS sense pair and its tail are off, so MFU and MFD carried nothing and FU and FD floated and drifted by leakage, moving the booster's sums | MFK, about 1.6 nA into the fold source diode: 7.06 us in a deck of that wake, extracted netlist edited, with MPBK at 0.5u/8u; the drawn circuit with MFK still gave 10.77 us, where the tail of IOUT returns to the edge of its band (attempts 25 and 26) |
| IOUT rang back to 0.56 % below its final value 9.5 us after the wake at VIN = 0.1 V with ss at 1.32 V and 0 C (9.77 us), against 0.42 % on e40f2b1 | deck of one wake after 3 us of power-down, extracted netlist edited | after the pull-up boost the keeper, at 0.25u/30u, charged PBU at about 0.05 V/us, and the parked lines' wake made the boost a little stronger | MPBK at 0.5u/15u: 8.48 us in the same deck |

## In the whole circuit

Two faults showed only in the mission run at tt (schematic), after the block
benches had passed:

- **Slow bias wake.** VBP took more than 25 us to settle after ENA, so the core
  tail was not up when the loop had to act, and the mission run tracked with
  a slope of 0.2 uS. The pMOS sources on VBP were L = 32u. They carry no
  offset, so we cut them to L = 8u at the same W/L (MB2, MB5, MB9 at 0.5u/8u,
  MT at 0.75u/8u, MTS at 1u/8u), which takes their gate area from 416 um2 to
  26 um2. The mission run then tracked in the narrow range within a few
  microseconds of each step.
- **Booster chatter.** With the limiters at 14u/8u (0.6 uA) and then 5u/8u
  (0.2 uA), the loop settled in the narrow range but chattered in the wide
  range at VIN = 0.85 V and VDD - 0.1 V: the comparators alternated every
  1 us to 2 us, and IOUT moved between 0.85 uA and 1.26 uA. A boost that lasts
  as long as the comparator delay (about 1 us) moves G by 0.2 V, more than the
  140 mV that spans the whole wide range, so it overshoots into the other
  comparator. We cut the limiters to 0.5u/8u (about 20 nA at IB = 100 nA),
  which leaves the booster little more than the class-A slew.

With those two changes, settle_en was 14.3 us (ff_hot) to 15.0 us (ss_cold).
The wake was then limited by the parked bias lines of this block and of
mirror_out (see wake above and doc/mirror_out.md), by the precharge, and by the
class-A slew of about 0.02 V/us at G. The attempts since, each measured with
`signoff sim signoff/duivi.toml settle --corner C` on the schematic:

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---------|--------|----|---------|--------|--------|
| 3 | lines of ota_main and VBC wake from their fast sides, precharge at 2.4 uA with the RZG bypass, output switch, proportional booster at four (up) and two (down) times the excess | 14.95 us, limit cycle at VDD - 0.1 V | not run | 12.70 us | not run |
| 4 | booster at twice the excess in both halves with the excess diodes at 0.25u/8u, faster fold sources, MSW at 4u/4u, replica at 16u/3.5u | 9.74 us | 11.79 us | 13.01 us | 7.79 us |
| 5 | input pair bulks at VDD, MSW back at 8u/8u | 9.59 us | 11.96 us | 12.94 us | not run |
| 6 | CG 1.6 pF, CX 73 fF | 7.71 us | 10.15 us | 11.19 us | not run |
| 7 | replica at 22u/3.5u, MPSP, MD11, MS4/MS8 at L = 0.5u | 7.54 us | 9.82 us | 10.97 us | 6.74 us |
| 9 | CG across T1 (doc/mirror_out.md), extracted core, timed against the operating point | 12.42 us | 14.69 us | 13.79 us | 7.71 us |
| 10 | ota_aux's IB kicked at wake (0.3 pF from ENA) and its CC at 8u (doc/ota_aux.md), extracted deck edited | not run | 14.02 us | not run | not run |
| 11 | 10 with CKP at 0.18 pF, extracted deck edited | not run | 12.51 us | not run | not run |
| 12 | 10 with the keeper MPBK, extracted deck edited | not run | 11.48 us | not run | not run |
| 13 | 10, 11 and 12 together, RKX in series with ota_aux's kick, drawn and extracted | 8.14 us | 9.60 us | 9.12 us | 6.69 us |

Attempts 3 to 7 were timed against IOUT at the end of each event's window, which reads early while IOUT still drifts, and attempt 9 against the operating point of the final state, so the two are not comparable. Attempt 8, the tail of ota_main following T1, was reviewed and not built (doc/design_review.rst, T1 to T8). Attempt 4 was not kept because of its phase margin. In every attempt the worst event was the wake at VIN = 0.1 V in the wide range, except the limit cycle of attempt 3 and attempts 11 and 12, where it was the wake at VDD - 0.1 V (attempt 11: 8.54 us at full scale, 12.51 us at 0.1 V; attempt 12: 11.48 us at full scale, 10.67 us at 0.1 V). Attempts 10 to 12 ran the settle deck of the ss_cold run of 416a440 with its extracted netlist edited, and attempt 10 also at ss with 1.32 V and 0 C (13.59 us to 11.38 us) and at tt with 1.08 V and 70 C (10.00 us to 8.73 us). Attempt 13 is `signoff run signoff/duivi.toml -j 6` on the drawn circuit. With HOLD = 10 READY rises 11.5 us after EN, so ready_order follows settle_en.

### Wakes after a long power-down

The settle bench woke the circuit only 3 us after EN fell, or from an operating point that no power-down gives, until settle_long.sp added wakes from the operating point in power-down and after 1 ms (doc/simulation.md). On the extracted core of e40f2b1 that gave 10.62 us at ss_cold for the wake at VDD - 0.1 V from the power-down operating point (10.08 us after 1 ms) and 10.27 us with ss at 1.08 V and 70 C for the wake at 0.1 V (9.99 us after 1 ms). The nodes that floated in power-down drifted by leakage, and the kicks and the precharge had been tuned for their levels after a short power-down. Forcing one group of nodes to its level after 3 us in an otherwise long power-down (.ic in a deck of one wake) found the groups that mattered: VBPC and VREF at 70 C (10.13 us down to 9.13 us at 0.1 V), and at 0 C the fold nodes FU and FD of the booster's nMOS sense pair (10.62 us down to 9.38 us at VDD - 0.1 V), which had fallen from 0.83 V to 0.17 V and delayed the pull-down boost by about 1.5 us.

The attempts, each measured in that deck of one wake from the operating point in power-down, with the extracted netlist of e40f2b1 edited: ss_cold at VDD - 0.1 V, and ss (wcs) at 1.08 V and 70 C at 0.1 V. Before any change the two gave 10.62 us and 10.13 us.

| Attempt | Change | ss_cold, VDD - 0.1 V | ss, 1.08 V, 70 C, 0.1 V |
|---------|--------|----------------------|--------------------------|
| 14 | VBPC and VREF to VSS in power-down, kicked up from ENA by 0.3 pF and 0.4 pF | 12.17 us | 10.38 us |
| 15 | TP and TPS to VSS in power-down, kicked up from ENA | 10.88 us | 10.44 us |
| 16 | FU and FD kicked up from ENA by 37 fF each | 11.26 us | 10.13 us |
| 17 | VBPC and VREF lines at 100 nA, their diodes at a quarter of their lengths | 11.45 us | 10.65 us |
| 18 | VBPC and VREF to VDD in power-down, kicked down from ENA_B by 0.15 pF and 0.2 pF | 10.63 us | 11.70 us |
| 19 | 17 and 18 | 10.44 us | 8.71 us |
| 20 | 18 with O1 to VDD in power-down (MD14) | 8.97 us | 8.69 us |

In attempt 14 the kicks left VBPC at 0.32 V: its gates need about 0.7 pF of kick at that level. In attempt 15 TP followed INP, which ota_aux holds at VSS until it wakes, so its kick was gone within 0.5 us. In attempt 18 O1, cut off from PF1 by the cascode at VDD, drifted to 0.32 V at 70 C, and M3 and M4 drove G up until IOUT reached zero. Attempt 20 starts VBPC, VREF and O1 from the same level after any power-down.

From attempt 21 on, each was measured with the three decks of the settle bench (benches/post/settle.py on copies of signoff's run folders with each corner's models, `ngspice -b`), the last with `signoff run signoff/duivi.toml -j 7`:

| Attempt | Change | worst at ss_cold | ss_hot | ss, 1.32 V, 0 C |
|---------|--------|------------------|--------|-----------------|
| 21 | 20 drawn (CKC 12.5u x 8u, CKR 16.5u x 8u, CKO 6u x 6u) | 10.30 us, wake at 0.1 V 3 us after full scale (VDD/2: 10.06 us) | 9.12 us | not run |
| 22 | 21 with CKO 12u x 8u, CKC 16u x 8u, CKR 20u x 8u, extracted netlist edited | 9.97 us | 8.68 us | 9.97 us |
| 23 | 22 with MPBK at 0.5u/15u, extracted netlist edited | 9.98 us | not run | 8.77 us |
| 24 | 23 drawn | not run | 8.43 us | not run |
| 25 | 24 with MFK, drawn and extracted | 10.02 us, wake at 0.1 V 3 us after full scale (long wakes: 9.91 us) | 8.45 us | 8.79 us |
| 26 | 25 with MSK, a 0.25u/16u pMOS from VBP into NSS that keeps a few nA in the nMOS sense tail at low input, drawn and extracted | 10.37 us, wake at 0.1 V 3 us after full scale (long wakes: 10.33 us) | not run | not run |

In attempt 21 CKO, sized for an O1 that had held its level, left O1 at 0.93 V at ss_cold, 0.25 V above its level, and the wakes at low and mid-scale input slowed. In attempt 22 the wakes at 0.1 V with ss at 1.32 V and 0 C rang back to 0.56 % below their final value 9.5 us after EN, against 0.42 % on e40f2b1: the pull-up boost's tail, which the keeper at 0.25u/30u ended at 0.05 V/us. Attempt 24 missed at ff_hot, 11.64 us for the wake at 0.1 V after 3 us of power-down that follows full scale (10.05 us on e40f2b1): FU and FD floated while the nMOS sense pair was off (failures). MFK keeps them up; in a deck of that wake it gave 7.06 us, and in the deck of one wake at ss_cold 8.28 us (0.1 V) and 8.57 us (VDD - 0.1 V) from the operating point in power-down, with MPBK at 0.5u/8u in those edited decks. The keeper stays at 0.5u/15u, the size that the drawn core of attempt 25 holds. Attempt 25 gave 10.77 us at ff_hot in the same wake after full scale, 10.68 us with MPBK at 0.5u/8u in its extracted netlist: the wake that misses is the one whose IOUT returns to the edge of its band about 10 us after EN, and no attempt moved it reliably inside. In a deck of that wake at ff_hot the nMOS sense tail node TNS was still falling by leakage 14 us after EN, and attempt 26 kept the sense tail alive with MSK: 7.45 us there (extracted netlist of attempt 25 edited), but at ss_cold the wake at 0.1 V from the power-down operating point took 10.18 us and the wake at VDD - 0.1 V after 1 ms 10.33 us in the signoff run, which was stopped after its tt and ss_cold settle runs. Attempt 26 was left out, and the circuit is that of attempt 25.
