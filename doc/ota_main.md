# ota_main

ota_main compares VIN (INN) with the feedback voltage VFB (INP) and drives the common gate G of the output mirror, about 1 pF in all. OUT rises when INP is above INN. The amplifier has two parts. A class-A rail-to-rail folded cascode sets the small-signal behaviour (gm, gain, offset). A slew booster adds about 0.6 uA of pull-up or pull-down current at OUT, but only while the differential input is larger than roughly 40 mV. The booster is off at balance, so it does not change gm, gain or offset.

| Port | Direction | Function |
|------|-----------|----------|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP | input | non-inverting input, VFB |
| INN | input | inverting input, VIN |
| OUT | output | mirror gate G |
| IB | input | 100 nA (wide range) or 200 nA (narrow range) sourced into the pin while ENA is high |
| ENA, ENA_B | input | enable and its complement |

In power-down IB carries nothing. VBP, VBPC, VREF, O1 and the comparator nodes CU and CD are pulled to VDD, and IB, VBNC, VBN, NS, NSS, CU2 and CD2 are pulled to VSS. Every current path then has a gate at a rail, and OUT is left to the pull-up of the mirror.

## Core

The complementary pairs (MP1/MP2, MN1/MN2) share one tail MT through the steering device MSW at VREF and the 1:0.8 mirror MS1/MS2. The pMOS pair folds into NF1/NF2 at about 0.17 V, and the nMOS pair folds into PF1/PF2 at about VDD - 0.12 V. The load mirror is on the pMOS side. M3/M4 take their gate from O1, the drain of the cascode M5, and M9/M10 are fixed sinks biased from their own diode MB10.

The first cut had the mirror on the nMOS side (M9/M10 gated by O1). With the low nMOS VGS of this process (0.16 V to 0.27 V in weak inversion), O1 = VGS(M9) cannot hold both M9 and M7 saturated. M10 sat at a VDS of 0.13 V with gm/gds of 10, and A0 was 57 dB at low common mode (tt). The pMOS mirror has VSG near 0.45 V and room for both devices.

The nMOS tail is 0.8 of the steered current because the nMOS pair has about 30 % more gm per ampere than the pMOS pair. This brings the gm spread over common mode from 38 % to 4 % (tt).

| Device | W/L | Current (tt) | Reason |
|--------|-----|--------------|--------|
| MT | 3u/32u | 48 nA | 1.5 units, gm near 0.7 uS |
| MP1, MP2, MSW | 8u/8u | 24 nA | 64 um2 for offset. W/L of 1 raises VSG, so the pair stays saturated at 0.05 V input |
| MN1, MN2 | 4u/16u | 25 nA at high input | 64 um2 for offset. W/L of 1/4 raises VGS, so the pair stays saturated at VDD - 0.05 V input |
| MS1, MS2 | 2u/8u, 1.6u/8u | | steering mirror, 0.8 evens gm |
| M3, M4 | 8u/8u | 55 nA to 105 nA | load mirror, 64 um2, W/L of 1 stays saturated at 0.12 V VSD, also at ss_cold |
| M5, M6 | 4u/4u | | pMOS cascodes |
| M7, M8 | 8u/16u | | nMOS cascodes |
| M9, M10 | 7u/24u | 78 nA | fold sinks, above the 48 nA tail. 168 um2 for offset |
| MB10 | 4u/24u | 33 nA | VBN diode at the same L as M9/M10 |
| MB6 | 0.5u/60u | 33 nA | lifts VBNC, so NF1/NF2 sit near 0.17 V and M9/M10 stay saturated |
| MB4 | 1u/32u | 33 nA | about 0.12 V across M3/M4 |

## Slew booster

The booster has its own small rail-to-rail sense pairs (MPS1/MPS2, MNS1/MNS2) with a 4-unit tail MTS and the same steering at VREF. Each current is routed to the comparator of its direction.

- CU (up) is pulled down by MNS1 and by a cascoded copy (MDA2, MDA3) of MPS2, and pulled up by a 2.75-unit source (MCU behind the cascode MCU3).
- CD (down) is built the same way from MNS2 and MPS1.

The sum on each node is half the sense tail at balance, and the whole tail for a large input. That holds at any common mode because the steering conserves the tail. CU falls once the sum passes 2.75/4 of the tail. MCU2 then lifts CU2 to VDD, and the switch MSU passes the limited current of MLU through the diode MPBU into the pull-up MBU at OUT. CD drives the pull-down MSD/MLD the same way. The limiters are IB-gated, so the boost follows the range (about 0.6 uA at 100 nA, 1.2 uA at 200 nA).

A push-pull second stage was ruled out. Its output pole with 1 pF above 3 MHz needs about 19 uS, which is 0.65 uA in weak inversion. Boosting the tail of the folded cascode was also ruled out, because every fold device would have to carry the boosted current too. The separate booster leaves the core at its class-A currents.

| Device | W/L | Reason |
|--------|-----|--------|
| MTS | 8u/32u | sense tail, 4 units |
| MPS1, MPS2, MSWS | 4u/1u | small, their mismatch only moves the trip point |
| MNS1, MNS2 | 2u/1u | drains on the comparator nodes, which idle near VDD, so they have room at high common mode |
| MSS1, MSS2 | 2u/8u, 1.75u/8u | 7/8 offsets the DIBL gain of MSS2 at its higher VDS |
| MDA..MDD2 | 1u/4u | pMOS sense diodes and copies |
| MDA3, MDD3 | 1u/1u | cascodes at VBNC, so each copy has the VDS of its diode |
| MCU, MCD | 5.5u/32u | threshold, 2.75 units |
| MCU3, MCD3 | 1u/1u | cascodes at VBPC, hide the 176 um2 threshold device from the comparator node |
| MCU2, MCD2 | 1u/0.5u | second stage gives a full swing also at high common mode, where CU only falls to the sense tail node |
| MKU, MKD | 2u/8u | one-unit loads |
| MSU, MSD | 1u/4u | switches, L=4u keeps the off leakage at OUT in the picoamperes |
| MLU, MLD | 14u/8u | limiters, about 0.6 uA |
| MPBU, MBU | 8u/1u | pull-up mirror |

## Figures

All figures are from the schematic netlist (build/netlist/ota_main.spice), with IB = 100 nA unless noted. Benches are in benches/blocks. The corner decks are the benches with the model block, VDD and temperature replaced (ss_cold is ss, 1.08 V, 0 C, ss_hot is ss, 1.08 V, 70 C, ff_hot is ff, 1.32 V, 70 C).

Slew is measured at OUT into 1 pF to ground between 0.5 V and VDD - 0.3 V, for a step of INP from 0.1 V below INN to 0.1 V above it and back (ota_main_slew.sp). Delay is from the step to the first crossing of the window edge (0.5 V rising, VDD - 0.3 V falling). OUT starts from the rail, so the delay includes the travel from the rail to the window.

| Corner | Input common mode | Slew up (V/us) | Slew down (V/us) | Delay up (us) | Delay down (us) |
|--------|-------------------|----------------|------------------|---------------|-----------------|
| tt | 0.1 / 0.6 / 1.1 V | 0.65 / 0.64 / 0.64 | 0.61 / 0.60 / 0.58 | 2.1 / 2.1 / 1.9 | 1.3 / 1.2 / 0.9 |
| ss_hot | 0.1 / 0.54 / 0.98 V | 0.60 / 0.60 / 0.60 | 0.59 / 0.58 / 0.56 | 2.1 / 2.1 / 1.9 | 1.4 / 1.2 / 1.1 |
| ff_hot | 0.1 / 0.66 / 1.22 V | 0.59 / 0.59 / 0.59 | 0.52 / 0.52 / 0.51 | 2.3 / 2.2 / 2.0 | 1.2 / 1.1 / 0.9 |

Transconductance, A0 with OUT at VDD - 0.5 V, and supply current are from ota_main_dc.sp. The input common mode runs from 0.05 V to VDD - 0.05 V.

| Corner | IB | gm min / max (uS) | gm spread | A0 min (dB) | IDD (uA) | IDD power-down (nA) |
|--------|----|-------------------|-----------|-------------|----------|---------------------|
| tt | 100 nA | 0.67 / 0.72 | 3.7 % | 61.6 | 0.563 | 1.9 |
| tt | 200 nA | 1.15 / 1.26 | 4.7 % | 62.0 | 1.094 | 1.9 |
| ss_cold | 100 nA | 0.60 / 0.70 | 7.6 % | 61.1 | 0.580 | 0.2 |
| ss_hot | 100 nA | 0.54 / 0.59 | 4.3 % | 57.4 | 0.597 | 4.0 |
| ff_hot | 100 nA | 0.63 / 0.76 | 9.4 % | 47.8 | 0.628 | 26.1 |

Offset and gain at the ends of the output range are from ota_main_range.sp. A servo on INN holds OUT at 0.4 V, 0.75 V and VDD - 0.2 V, and the input common mode runs from 0.05 V to VDD - 0.05 V.

| Corner | Systematic offset, max (mV) | A0 at OUT = 0.4 V (dB) | A0 at OUT = 0.75 V (dB) | A0 at OUT = VDD - 0.2 V (dB) |
|--------|-----------------------------|------------------------|-------------------------|------------------------------|
| tt | 0.083 | 59.4 | 61.9 | 42.9 |
| ss_cold | 0.077 | 59.7 | 61.6 | 48.7 |

We did not run a mismatch simulation. From the device areas we expect sigma(Vos) near 2 mV, with the input pairs (64 um2), the load mirror M3/M4 (64 um2) and the sinks M9/M10 (168 um2) contributing about equally. This estimate has not been checked.

## Open points

- At VDD - 0.2 V, M4 and M6 share 0.2 V and both leave saturation. A0 falls to 43 dB (tt) and 49 dB (ss_cold). At 0.4 V, A0 is 0.3 dB to 0.6 dB short of 60 dB. We measured 60 dB or more only with OUT at 0.75 V and at VDD - 0.5 V.
- A0 at ff_hot is 48 dB, and power-down current at ff_hot is 26 nA. Both come from leakage and output conductance at 70 C in the fast corner. Neither corner is in the targets for these figures.
- The comparators need about 0.5 us to 1 us to switch after a step, because each node is driven by only about 30 nA. The booster is a switch with a dead zone of about 40 mV at the input. Whether it overshoots or chatters in the closed loop, where the rest of the loop adds delay, must be checked with the loop benches.

## Failures met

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
