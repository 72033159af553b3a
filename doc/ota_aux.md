# ota_aux

ota_aux is the auxiliary amplifier of the attenuator. It is a pMOS-input folded-cascode first stage followed by a class-A pMOS output stage, and it is used as a non-inverting stage. INP is node A, INN is the mux output NM and OUT drives FB. In the wide range NM is the tap X of R1/R2 (gain of two). In the narrow range NM is FB itself (follower). OUT carries R1 + R2, C_F across R1 and the gate load of the main OTA input pair.

| Port | Direction | Function |
|------|-----------|----------|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP | input | non-inverting input, node A |
| INN | input | inverting input, mux output NM |
| OUT | output | FB |
| IB | input | 100 nA sourced into the pin while ENA is high |
| ENA, ENA_B | input | enable and its complement |

In power-down IB carries nothing, PB, D1 and O1 are pulled to VDD, and IB, VBC and OUT are pulled to VSS, so every gate sits at a rail.

## Design

The IB diode (MNB) drives the folding sinks, the output sink and MNR. MNR pulls a reference current out of the pMOS diode MPB, and PB biases the tail and the cascode bias branch. The cascode bias is a two-transistor stack (MNK1 on MNK2) that places F1 and F2 near 0.2 V.

Compensation is indirect. CC (about 75 fF) runs from OUT to F2, the low-impedance source of the output cascode MNC2, so the compensation current reaches O1 through the cascode. Compared with a Miller capacitor on O1, the non-dominant pole moves up by roughly Cc/C(O1), and there is no right-half-plane zero, so the nulling resistor has been removed.

| Device | W/L | Current (tt) | Reason |
|--------|-----|--------------|--------|
| MNB | 1u/10u | 100 nA | IB diode |
| MNR | 0.5u/10u | 60 nA | reference for PB, large enough to pull PB down quickly on wake |
| MPB | 0.5u/2u | 60 nA | small gate area on PB |
| MPC | 0.5u/4u | 32 nA | cascode bias current, VBC comes up quickly on wake |
| MNK1 | 0.5u/1u | 32 nA | copy of the cascode at the same current density |
| MNK2 | 0.25u/10u | 32 nA | W/L of 1/40 sets F1/F2 near 0.2 V with little gate area |
| MPT | 2u/2u | 210 nA | tail, short L keeps the PB load small |
| MP1, MP2 | 2u/2u | 105 nA | input pair, small gate area keeps fT well above crossover |
| MNF1, MNF2 | 2.2u/10u | 240 nA | folding sinks, long L for low gm |
| MNC1, MNC2 | 1u/0.5u | 135 nA | cascodes, gm keeps the F2 pole high |
| MPL1, MPL2 | 0.5u/1u | 135 nA | load mirror, short L for a high D1 pole |
| MPO | 2u/0.5u | 245 nA + divider | pull-up, small gate keeps O1 light |
| MNO | 1.3u/4u | 245 nA | output sink, sets gm2 in the narrow range |
| CC | 7u x 7u cap_cmim | | sets GBW and the follower PM |

## Figures

All figures are from the schematic netlist with the real attenuator netlist as load (benches in benches/blocks). Corners: tt is mos_tt, 1.2 V, 27 C. ss_hot is mos_ss, res_wcs, cap_wcs, 1.08 V, 70 C. ff_hot is mos_ff, res_bcs, cap_bcs, 1.32 V, 70 C.

| Figure | Bench | Target | Before tt / ss_hot / ff_hot | After tt / ss_hot / ff_hot |
|--------|-------|--------|-----------------------------|----------------------------|
| Wake to 1 % of 0.6 V (wide) | ota_aux_wake | < 1.0 us | 3.69 / 4.20 / 3.50 us | 1.25 / 1.46 / 1.02 us |
| Closed-loop BW, wide | ota_aux_loop | >= 3 MHz | 0.92 / 0.69 / 0.71 MHz | 3.09 / 2.34 / 3.40 MHz |
| Closed-loop BW, narrow | ota_aux_loop | | 2.06 / 1.48 / 1.37 MHz | 12.2 / 7.2 / 12.9 MHz |
| PM, follower (narrow) | ota_aux_loop | >= 60 deg | 75.0 / 78.7 / 62.5 deg | 66.9 / 70.7 / 60.8 deg |
| PM, gain of two (wide) | ota_aux_loop | >= 55 deg | 81.0 / 84.7 / 74.4 deg | 79.4 / 80.7 / 74.1 deg |
| Minimum A0 | ota_aux_loop | >= 60 dB | 69.4 / 66.2 / 58.8 dB | 59.8 / 56.2 / 55.9 dB |
| Supply current, narrow | ota_aux_dc | about 0.8 uA | 0.60 / 0.62 / 0.58 uA | 0.81 / 0.81 / 0.82 uA |
| Supply current, wide | ota_aux_dc | | 0.93 / 0.91 / 1.04 uA | 1.15 / 1.11 / 1.29 uA |
| Power-down current (with atten) | ota_aux_dc | < 5 nA | 0.24 / 0.44 / 4.09 nA | 0.30 / 0.48 / 5.12 nA |
| Wide step, overshoot | ota_aux_step | | 0.1 / 0.0 / 0.0 % | 14.3 / 10.5 / 11.8 % |
| Wide step, 1 % settling | ota_aux_step | | 712 / 992 / 826 ns | 582 / 723 / 453 ns |

The supply current in power-down includes the attenuator, because the bench measures I(Vdd) of both.

## Failures met

- Wake took 3.5 us to 4.2 us. After the IB step, PB was pulled down from VDD by a 17 nA to 25 nA reference into about 0.15 pF of pMOS gate (MPT was 4u/4u), and only then did VBC and cas_mid (MNK2 was 0.5u/40u) rise on 13 nA. We cut the gate area on PB and cas_mid by a factor of about three, doubled the PB reference and the VBC current, and shrank CC. Wake is now 1.0 us to 1.5 us.
- The remaining wake time is set by the IB node. Its gate load (MNF1, MNF2, MNO, MNR, MNB, about 0.3 pF) charges on 100 nA, and the output step at the end of wake kicks IB through the drain overlap of the sinks. IB then recovers with C/gm of the IB diode (about 0.2 us). Shortening the folding sinks to 1.5u/7u brought wake to 0.82 us to 1.14 us but cost the follower PM at ff_hot (49 deg), so it was not kept.
- With the Miller capacitor cut to 75 fF and the output sink at 0.35 uA, the follower PM fell to 36 deg at ff_hot. gm2/CL was close to the crossover, and the output stage cannot reach the needed gm2 within the supply budget. We moved to indirect compensation into F2.
- With indirect compensation the follower loop first went unstable (crossover near 11 MHz with a resonant peak). The peak came from the inner loop formed by CC, the output cascode and O1. Raising the cascode current to 135 nA, shortening the cascodes and the load mirror, and shrinking MPO damped it.
- The input pair at 8u/2u or 4u/4u (16 um²) has a gate capacitance near 50 fF to 75 fF at 100 nA, so its fT sits at 5 MHz to 8 MHz, right at the follower crossover. The follower PM stayed below 55 deg at ff_hot with any pair larger than 2u/2u. The pair is now 2u/2u, which doubles its own mismatch contribution (pair sigma(Vt) about 1.6 mV instead of 0.8 mV from the kit mismatch coefficients). The load mirror and the folding sinks already contribute more than the pair.

## Open items

- Wake is 1.25 us at tt and 1.46 us at ss_hot against 1.0 us.
- The wide closed-loop BW is 2.34 MHz at ss_hot against 3 MHz.
- A0 is 56 dB to 60 dB against 60 dB. The loss comes from the 0.5u cascodes and the 1u load mirror. The worst point is OUT = 0.1 V in the wide range, where MNO leaves saturation (this point was 58.8 dB at ff_hot before the change).
- The power-down current with the attenuator is 5.1 nA at ff_hot, against 5 nA. The shorter pMOS devices leak more.
- The wide step now overshoots by 10 % to 14 %, although the loop PM is above 74 deg. The overshoot follows the feedforward through C_F, which the faster loop no longer filters.
- sigma(Vos) rises with the smaller input pair.
