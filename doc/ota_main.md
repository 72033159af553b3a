# ota_main

ota_main compares VIN (INN) with the feedback voltage VFB (INP) and drives the common gate G of the output mirror, about 1 pF in all. OUT rises when INP is above INN. The amplifier has two parts. A class-A rail-to-rail folded cascode sets the small-signal behaviour (gm, gain, offset). A slew booster adds about 0.6 uA of pull-up or pull-down current at OUT, but only while the differential input is larger than roughly 35 mV. The booster is off at balance, so it does not change gm, gain or offset.

| Port | Direction | Function |
|------|-----------|----------|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP | input | non-inverting input, VFB |
| INN | input | inverting input, VIN |
| OUT | output | mirror gate G |
| IB | input | 100 nA (wide range) or 200 nA (narrow range) sourced into the pin while ENA is high |
| ENA, ENA_B | input | enable and its complement |

In power-down IB carries nothing. VBP, VBPC, VREF and O1 are pulled to VDD, and IB, VBNC, VBN, NS, NSS and the comparator nodes CU and CD are pulled to VSS. Every current path then has a gate at a rail, and OUT is left to the pull-up of the mirror.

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

The booster has its own small rail-to-rail sense pairs (MPS1/MPS2, MNS1/MNS2) with a 2-unit tail MTS and the same steering at VREF. It compares two sums of sense currents with each other, not with a fixed threshold.

- The up sum is the INN-side pMOS current plus the INP-side nMOS current. It flows into the diode MDA (node DA).
- The down sum is the INP-side pMOS current plus the INN-side nMOS current. It flows into the diode MDD (node DD).

The nMOS pair cannot drive a diode directly, because at VDD - 0.05 V input its tail node TNS sits only about 0.2 V below VDD. Its drains are therefore folded. MFU and MFD each source 1.1 times the nMOS sense tail (a copy through MSS3 and MFS) into the fold nodes FU and FD, which sit 0.1 V to 0.2 V below VDD. The cascodes MCFU and MCFD pass the rest to DA and DD. Because FU carries the INN-side nMOS current, the current left for DA is the INP-side current plus 0.1 of the nMOS tail, and the same holds for DD. The extra 0.1 is common to both sums. It keeps the folded current from clipping at zero, which would make one sum vanish and trip a comparator at balance.

Each comparator node sees half of one sum against 1.5 times the other.

- CU is sourced by MPU2 with half of the up sum (MDA2, MPU) and sunk by MDD3 with 1.5 times the down sum.
- CD is built the same way from MDD2, MPD, MPD2 and MDA3.

CU rises only where the up sum is three times the down sum. In weak inversion the ratio of the sums is exp(Vd/(n Ut)), so the trip point is near n Ut ln 3, about 35 mV, whatever the common mode, the split between the pairs or the absolute sense current. At balance the sink is three times the source, so CU and CD sit at about 20 mV. The two conditions exclude each other, so the pull-up and the pull-down can never be on together. CU drives the switch MSU directly, which passes the limited current of MLU through the diode MPBU into the pull-up MBU at OUT. CD drives the pull-down MSD/MLD the same way. The limiters are IB-gated, so the boost follows the range (about 0.6 uA at 100 nA, 1.2 uA at 200 nA).

In power-down CU and CD are pulled to VSS, which is their idle level, so the booster starts off. During wake every sense current grows with VBP, and the ratio comparison does not depend on that level.

A push-pull second stage was ruled out. Its output pole with 1 pF above 3 MHz needs about 19 uS, which is 0.65 uA in weak inversion. Boosting the tail of the folded cascode was also ruled out, because every fold device would have to carry the boosted current too. The separate booster leaves the core at its class-A currents.

| Device | W/L | Reason |
|--------|-----|--------|
| MTS | 4u/32u | sense tail, two units |
| MPS1, MPS2, MSWS | 4u/1u | small, their mismatch only moves the trip point |
| MNS1, MNS2 | 2u/8u | W/L of 1/4 as in the core pair, so they stay saturated below the fold nodes |
| MSS1, MSS2 | 2u/8u | nMOS sense tail, 1:1 |
| MSS3, MFS | 1u/8u | half of the nMOS sense tail into the fold source diode |
| MFU, MFD | 2.2u/8u | fold sources, 1.1 times the nMOS sense tail |
| MCFU, MCFD | 1u/4u | fold cascodes at VBPC |
| MDA, MDD | 2u/4u | sum diodes |
| MDA2, MDD2 | 1u/4u | half of each sum to the pMOS side |
| MDA3, MDD3 | 3u/4u | 1.5 times the opposite sum at the comparator node |
| MPU, MPU2, MPD, MPD2 | 2u/2u | pMOS diodes and sources of the halved sums |
| MSU, MSD | 0.5u/8u | switches, W/L of 1/16 keeps the off leakage at OUT below 3 nA at ff_hot |
| MLU, MLD | 14u/8u | limiters, about 0.6 uA |
| MPBU, MBU | 8u/1u | pull-up mirror |

## Figures

All figures are from the schematic netlist (build/netlist/ota_main.spice), with IB = 100 nA unless noted. Benches are in benches/blocks. The corner decks are the benches with the model block, VDD and temperature replaced (ss_hot is ss, 1.08 V, 70 C, ff_hot is ff, 1.32 V, 70 C). The ss_cold corner (ss, 1.08 V, 0 C) has not been rerun with the present booster.

### Booster

The booster figures are from ota_main_booster.sp. The differential input is split evenly around the common mode (0.05 V, 0.1 V, 0.3 V, 0.6 V, VDD - 0.3 V and VDD - 0.05 V), and OUT is held at 0.85 V. The trip point is the smallest differential at which MBU or MSD carries more than 50 nA, in a DC sweep from -100 mV to +100 mV. The wake test holds the differential at zero and raises ENA and IB at 1 us. The step test loads OUT with 1 pF to ground and 2 pF to VDD behind 150 kOhm and applies +100 mV and -100 mV for 10 us each. Each cell gives the range over the six common-mode points.

| Figure | Target | tt | ss_hot | ff_hot |
|--------|--------|----|--------|--------|
| Trip point, up and down (mV) | | 30 to 34 | 35 to 45 | 32 to 37 |
| Booster current below 15 mV, max (nA) | 5 | 0.19 | 0.25 | 4.1 |
| Booster current at 80 mV, min (uA) | 0.3 | 0.59 | 0.54 | 0.53 |
| Both on together (DC sweep and steps) | never | never | never | never |
| Booster current from 1 us after ENA, max (nA) | 5 | 0.11 | 0.18 | 2.7 |
| CU, CD from 1 us after ENA, max (mV) | | 21 | 20 | 25 |
| Booster current in a 100 mV step, peak (uA) | | 0.65 to 0.69 | 0.57 to 0.62 | 0.60 to 0.62 |

Up and down trip at the same differential to within 1 mV. CU and CD start at VSS in power-down, which is their idle level, so they need no settling after wake.

### Slew

Slew is measured at OUT into 1 pF to ground between 0.5 V and VDD - 0.3 V, for a step of INP from 0.1 V below INN to 0.1 V above it and back (ota_main_slew.sp). Delay is from the step to the first crossing of the window edge (0.5 V rising, VDD - 0.3 V falling). OUT starts from the rail, so the delay includes the travel from the rail to the window.

| Corner | Input common mode | Slew up (V/us) | Slew down (V/us) | Delay up (us) | Delay down (us) |
|--------|-------------------|----------------|------------------|---------------|-----------------|
| tt | 0.1 / 0.6 / 1.1 V | 0.64 / 0.64 / 0.65 | 0.60 / 0.60 / 0.58 | 1.6 / 1.6 / 1.6 | 1.0 / 1.0 / 1.1 |
| ss_hot | 0.1 / 0.54 / 0.98 V | 0.58 / 0.59 / 0.59 | 0.57 / 0.54 / 0.56 | 1.9 / 2.0 / 1.9 | 1.2 / 1.5 / 1.3 |
| ff_hot | 0.1 / 0.66 / 1.22 V | 0.59 / 0.59 / 0.60 | 0.53 / 0.53 / 0.52 | 1.6 / 1.6 / 1.5 | 1.0 / 1.0 / 1.0 |

### Gain, transconductance and supply current

Transconductance, A0 with OUT at VDD - 0.5 V, and supply current are from ota_main_dc.sp. The input common mode runs from 0.05 V to VDD - 0.05 V, and IDD is taken at 0.6 V input.

| Corner | IB | gm min / max (uS) | gm spread | A0 min (dB) | IDD (uA) | IDD power-down (nA) |
|--------|----|-------------------|-----------|-------------|----------|---------------------|
| tt | 100 nA | 0.68 / 0.73 | 3.7 % | 62.2 | 0.485 | 2.5 |
| tt | 200 nA | 1.16 / 1.28 | 4.8 % | 62.4 | 0.995 | 2.5 |
| ss_hot | 100 nA | 0.54 / 0.59 | 4.3 % | 58.5 | 0.619 | 5.0 |
| ff_hot | 100 nA | 0.71 / 0.82 | 6.8 % | 50.6 | 0.566 | 35.9 |

The supply current rises with the input common mode, because above VREF the nMOS pairs carry the tails and the booster fold sources carry 1.1 times the nMOS sense tail each. At tt, an operating-point sweep of the dc bench copy gives the following.

| IB | IDD at 0.05 V to 0.49 V input (uA) | IDD at 0.6 V (uA) | IDD at 0.82 V to 1.15 V (uA) |
|----|------------------------------------|-------------------|------------------------------|
| 100 nA | 0.48 | 0.48 | 0.75 to 0.76 |
| 200 nA | 0.90 | 0.99 | 1.41 |

Offset and gain at the ends of the output range are from ota_main_range.sp. A servo on INN holds OUT at 0.4 V, 0.75 V and VDD - 0.2 V, and the input common mode runs from 0.05 V to VDD - 0.05 V.

| Corner | Systematic offset, max (mV) | A0 at OUT = 0.4 V (dB) | A0 at OUT = 0.75 V (dB) | A0 at OUT = VDD - 0.2 V (dB) |
|--------|-----------------------------|------------------------|-------------------------|------------------------------|
| tt | 0.068 | 60.0 | 62.4 | 42.9 |
| ss_hot | 0.043 | 57.2 | 58.6 | 35.4 |

We did not run a mismatch simulation. From the device areas we expect sigma(Vos) near 2 mV, with the input pairs (64 um2), the load mirror M3/M4 (64 um2) and the sinks M9/M10 (168 um2) contributing about equally. This estimate has not been checked. The booster sense pairs (4 um2 and 16 um2) have a larger offset, which moves both trip points the same way and narrows one side of the dead zone.

## Open points

- With IB = 200 nA the supply current is 1.41 uA at input common modes above about 0.8 V (tt), above the 1.2 uA target. The previous booster gave 1.26 uA there, and the fold sources of the present one add the difference. The target is met at 0.6 V input only.
- The booster current at 15 mV reaches 4.1 nA at ff_hot, close to the 5 nA target. It is the subthreshold leakage of MSU and MSD at 70 C. Longer switches would lower it, at the cost of comparator speed.
- At VDD - 0.2 V, M4 and M6 share 0.2 V and both leave saturation. A0 falls to 43 dB (tt) and 35 dB (ss_hot). At 0.4 V, A0 is just 60 dB at tt. A0 at OUT = 0.75 V is 58.6 dB at ss_hot.
- A0 at ff_hot is 51 dB, and power-down current at ff_hot is 36 nA. Both come from leakage and output conductance at 70 C in the fast corner.
- VBP settles over about 25 us after ENA (tt), because one 25 nA unit charges the gates of all the L=32u pMOS sources. The previous booster put 19 um of L=32u gate on VBP and took over 40 us. The booster is safe during that time, but the core tail MT also follows VBP, so the wake time of the core is set by it.
- The comparators need about 1 us to 1.5 us to switch after a step, because each node is driven by only about 30 nA. Whether the booster overshoots or chatters in the closed loop must be checked with the loop benches.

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
  which leaves the booster little more than the class-A slew. A booster whose
  current falls as the error closes (proportional rather than on or off) is
  the next attempt.
