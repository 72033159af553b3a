# Open limits and attempts

The figures below are from `signoff run signoff/duivi.toml -j 5` on the
circuit of commit 416a440, where the benches took duivi_core from its Magic
extraction, unless a row says otherwise. ipd, overload_peak, settle_range
and the margin at 1.32 V and 0 C are met there and are kept for their
history. The attempts counted are changes made to meet that limit and
measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| ipd (100 nA) | met: 81.0 nA at ff_hot, 5.1 nA at tt, 5.8 nA at ss_hot, 0.66 nA at ss_cold | 1: the sequencer moved onto a switched supply VSEQ behind a thick-oxide header, with always-on cells, a power-good detector and output isolation (doc/power_domain.md); the sequencer's share at ff_hot fell from 274 nA to 29.8 nA in benches/blocks/leakage_pd.sp, and ipd at tt from 16 nA to 7.2 nA. 2: a stacked switch under the bias block's MFEED, whose leakage fell from 42 nA to 1.1 nA at ff_hot (doc/bias.md). The bench now measures ipd on the whole circuit, so the six interface buffers of the d_cosim view are no longer counted twice. Changes to the off devices of ota_main and ota_aux that would save up to 27 nA more at ff_hot are measured in doc/leakage.md but not made |
| settle_en (10 us) | 12.42 us at tt, 14.69 us at ss_cold, 13.79 us at ss_hot, met at ff_hot (7.71 us), each event timed against the operating point of its final state; timed against the end of its window, as before, the same circuit read 7.56 us to 12.83 us on bf2f2bf | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track; 2: booster current cut from 0.6 uA to 20 nA against chatter; 3: bias lines and VBC held near their levels through power-down, precharge at 2.4 uA, proportional booster (from 14.4 us to 14.9 us down to 10.7 us and 11.5 us on the schematic). The remaining late event is the wake at VIN = 0.1 V, wide; attempts 4 to 7 in doc/ota_main.md; 8: the tail of ota_main following T1, reviewed (doc/design_review.rst, T1 to T8) and not built; 9: CG across T1 (doc/mirror_out.md), which raised the lowest crossover from 61 kHz to 92 kHz but left the wake at 0.1 V to the booster's slow pull-up mirror (PBU), which drifts IOUT out of its band for about 4 us at ss_cold (doc/ota_main.md); an ideal 3 nA source into PBU, as a diagnosis, gave 11.45 us at ss_cold |
| ready_order (0 us) | -0.92 us at tt, -3.19 us at ss_cold, -2.29 us at ss_hot, met at ff_hot (+3.79 us) | follows settle_en: with HOLD = 10 READY rises 11.5 us after EN |
| settle_range (10 us) | met: 8.39 us at ss_hot, 5.60 us to 6.56 us elsewhere, both directions at VIN = 0.1 V and 0.45 V; 11.85 us at ss_hot (narrow to wide at 0.1 V) on 616de33 | 1: CG across T1 (doc/mirror_out.md) |
| pm_wide_1v32_0c and pm_narrow_1v32_0c, own rows (50 deg) | met: 61.0 deg and 67.5 deg at the worst corner (ff with bcs passives); 17.0 deg at ss with wcs passives on 616de33 | 1: CG across T1 |
| iout_at_power_down, own row (1.005) | 1.080 to 1.098 on the extracted core (1.10 to 1.13 on bf2f2bf, with CG from G to VDD); 1.0053 at tt on the schematic, a bump of 0.5 % about 40 ns after EN falls | 1: power-down order mended in ota_main and mirror_out (from 2.07 to 3.28 before); 2: the dummy MBCD against the charge of MBCS on VBC (from 1.028 to 1.043); 3: MPDR from 2u to 40u, a dummy on PDR and the output switch's sizes, none better; 4: MPD's gate delayed by 200 ns by an ideal source gave 1.004 at tt, not built; 5: on the extracted core (1.10 to 1.13) the enables' wiring coupling was found to be the cause (1.208 against 1.011 without it), the layout not changed yet (doc/mirror_out.md) |
| margins at the crossings (50 deg) | main loop met at every crossing (54.2 deg worst, fast MOS with wcs passives at 1.32 V and 70 C); ota_aux's follower loop 30.7 deg with slow MOS and bcs passives at 1.32 V and 70 C (make crossings on 416a440, extracted core) | 1: CG at five units for the drawn core, which raised the CI corners only (doc/layout.md); 2: CG across T1, which took the main loop from -4.8 deg to 54.2 deg or more at the crossings and cost ota_aux's follower loop about 4 deg with slow MOS and bcs passives (doc/crossings.md) |
| overload_peak, own row (3 uA) | met: 2.80 uA at ff_hot on the extracted core (overload bench; 2.85 uA on bf2f2bf) | 1: clamp of G changed from a follower to a sense-and-compare loop; 2 to 5: MTCL shortened from L = 28u to 19u and CX cut from 73 fF to 27 fF; 6: MTCL at 17u against the wiring of VCLR in the drawn core (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 968 nV/rtHz at ff_hot, 1056 nV/rtHz at tt | the measurement now leaves out the next stage's diode, and the ota_aux change for offset halved it (doc/noise.md) |
