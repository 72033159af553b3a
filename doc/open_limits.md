# Open limits and attempts

The figures below are from the signoff run of commit bf2f2bf, where the
benches took duivi_core from its Magic extraction, unless a row says
otherwise. ipd and overload_peak are met there and are kept for their
history. The attempts counted are changes made to meet that limit and
measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| ipd (100 nA) | met: 81.0 nA at ff_hot, 5.1 nA at tt, 5.8 nA at ss_hot, 0.66 nA at ss_cold | 1: the sequencer moved onto a switched supply VSEQ behind a thick-oxide header, with always-on cells, a power-good detector and output isolation (doc/power_domain.md); the sequencer's share at ff_hot fell from 274 nA to 29.8 nA in benches/blocks/leakage_pd.sp, and ipd at tt from 16 nA to 7.2 nA. 2: a stacked switch under the bias block's MFEED, whose leakage fell from 42 nA to 1.1 nA at ff_hot (doc/bias.md). The bench now measures ipd on the whole circuit, so the six interface buffers of the d_cosim view are no longer counted twice. Changes to the off devices of ota_main and ota_aux that would save up to 27 nA more at ff_hot are measured in doc/leakage.md but not made |
| settle_en (10 us) | 12.83 us at ss_cold, 12.56 us at ss_hot (7.56 us at tt, 6.82 us at ff_hot); 10.7 us and 11.5 us there on the schematic before CG grew to five units for the drawn core | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track; 2: booster current cut from 0.6 uA to 20 nA against chatter; 3: bias lines and VBC held near their levels through power-down, precharge at 2.4 uA, proportional booster (from 14.4 us to 14.9 us down to 10.7 us and 11.5 us on the schematic). The remaining late event is the wake at VIN = 0.1 V, wide; attempts 4 to 7 in doc/ota_main.md; 8: the tail of ota_main following T1, reviewed (doc/design_review.rst, T1 to T8) and not built |
| ready_order (0 us) | -1.33 us at ss_cold, -1.06 us at ss_hot | follows settle_en: with HOLD = 10 READY rises 11.5 us after EN |
| iout_at_power_down, own row (1.005) | 1.10 to 1.13 on the extracted core; 1.0053 at tt on the schematic, a bump of 0.5 % about 40 ns after EN falls | 1: power-down order mended in ota_main and mirror_out (from 2.07 to 3.28 before); 2: the dummy MBCD against the charge of MBCS on VBC (from 1.028 to 1.043); 3: MPDR from 2u to 40u, a dummy on PDR and the output switch's sizes, none better; 4: MPD's gate delayed by 200 ns by an ideal source gave 1.004 at tt, not built; 5: on the extracted core (1.10 to 1.13) the enables' wiring coupling was found to be the cause (1.208 against 1.011 without it), the layout not changed yet (doc/mirror_out.md) |
| main-loop margin at the crossings (50 deg) | -4.8 deg (unstable), fast MOS with high passives at 1.32 V and 0 C, and 34.6 deg for ota_aux's follower loop with slow MOS and low passives (make crossings on bf2f2bf, extracted core) | 1: CG at five units for the drawn core, which raised the CI corners only (doc/layout.md, doc/crossings.md) |
| overload_peak, own row (3 uA) | met: 2.85 uA at ff_hot on the extracted core (overload bench) | 1: clamp of G changed from a follower to a sense-and-compare loop; 2 to 5: MTCL shortened from L = 28u to 19u and CX cut from 73 fF to 27 fF; 6: MTCL at 17u against the wiring of VCLR in the drawn core (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 968 nV/rtHz at ff_hot, 1056 nV/rtHz at tt | the measurement now leaves out the next stage's diode, and the ota_aux change for offset halved it (doc/noise.md) |
