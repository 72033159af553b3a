# Open limits and attempts

The figures below are from `signoff run signoff/duivi.toml -j 7` on the
present circuit (ota_aux's kick and CC at 8u, ota_main's keeper at
0.5u/15u, CKP at 0.18 pF, VBPC, VREF and O1 parked at VDD in power-down with
their kicks, and the fold keeper MFK), where the benches took duivi_core
from its Magic extraction, unless a row says otherwise. ipd, overload_peak,
ready_order, settle_range and the margins at 1.32 V and 0 C are met there and
are kept for their history. The attempts counted are changes made to meet
that limit and measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| ipd (100 nA) | met: 80.2 nA at ff_hot, 4.9 nA at tt, 5.5 nA at ss_hot, 0.65 nA at ss_cold | 1: the sequencer moved onto a switched supply VSEQ behind a thick-oxide header, with always-on cells, a power-good detector and output isolation (doc/power_domain.md); the sequencer's share at ff_hot fell from 274 nA to 29.8 nA in benches/blocks/leakage_pd.sp, and ipd at tt from 16 nA to 7.2 nA. 2: a stacked switch under the bias block's MFEED, whose leakage fell from 42 nA to 1.1 nA at ff_hot (doc/bias.md). The bench now measures ipd on the whole circuit, so the six interface buffers of the d_cosim view are no longer counted twice. Changes to the off devices of ota_main and ota_aux that would save up to 27 nA more at ff_hot are measured in doc/leakage.md but not made |
| settle_en (10 us) | missed: 10.77 us at ff_hot and 10.02 us at ss_cold, in the wide-range wake at VIN = 0.1 V that comes 3 us after EN fell from full scale (10.05 us and 9.56 us for the same wake on e40f2b1); 8.32 us at tt, 8.45 us at ss_hot, own rows met (9.57 us at 1.08 V and 70 C, 8.79 us at 1.32 V and 0 C); every wake after a long power-down within 9.91 us (10.62 us at ss_cold and 10.27 us at ss_hot on e40f2b1) | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track; 2: booster current cut from 0.6 uA to 20 nA against chatter; 3: bias lines and VBC held near their levels through power-down, precharge at 2.4 uA, proportional booster; attempts 4 to 7 in doc/ota_main.md; 8: the tail of ota_main following T1, reviewed (doc/design_review.rst, T1 to T8) and not built; 9: CG across T1 (doc/mirror_out.md), which raised the lowest crossover from 61 kHz to 92 kHz but slowed the wakes; 10 to 13: ota_aux's IB kicked at wake (CKI, RKX) with its CC at 8u, CKP at 0.18 pF, and the keeper MPBK on the booster's pull-up mirror (doc/ota_main.md, doc/ota_aux.md); 14 to 25: the wakes after a long power-down, ending in VBPC, VREF and O1 parked at VDD with kicks, MPBK at 0.5u/15u and the fold keeper MFK; 26: a keeper of the nMOS sense tail, which mended ff_hot in a deck of its wake but slowed ss_cold to 10.37 us and was left out (doc/ota_main.md) |
| ready_order (0 us) | met: +3.01 us at tt, +1.23 us at ss_cold, +2.80 us at ss_hot, +0.49 us at ff_hot (in the wake that misses settle_en), +1.69 us in the own rows; -3.19 us at ss_cold on 416a440 | follows settle_en: with HOLD = 10 READY rises 11.25 us to 11.5 us after EN |
| settle_range (10 us) | met: 6.12 us to 7.18 us at every corner and at 1.08 V, 70 C and 1.32 V, 0 C, both directions at VIN = 0.1 V and 0.45 V; 11.85 us at ss_hot (narrow to wide at 0.1 V) on 616de33 | 1: CG across T1 (doc/mirror_out.md) |
| pm_wide_1v32_0c and pm_narrow_1v32_0c, own rows (50 deg) | met: 59.5 deg and 66.3 deg at the worst corner (ff with bcs passives); 17.0 deg at ss with wcs passives on 616de33 | 1: CG across T1 |
| pm_aux_wide_1v32_0c and pm_aux_narrow_1v32_0c, own rows (50 deg) | met: 62.3 deg and 56.3 deg at the worst corner (ss with wcs passives); 49.1 deg narrow on 416a440 | 1: ota_aux's CC at 8u (doc/ota_aux.md) |
| iout_at_power_down, own row (1.005) | 1.077 to 1.099 on the extracted core (1.083 to 1.102 on e40f2b1, 1.080 to 1.098 on 416a440, 1.10 to 1.13 on bf2f2bf, with CG from G to VDD); 1.0053 at tt on the schematic, a bump of 0.5 % about 40 ns after EN falls | 1: power-down order mended in ota_main and mirror_out (from 2.07 to 3.28 before); 2: the dummy MBCD against the charge of MBCS on VBC (from 1.028 to 1.043); 3: MPDR from 2u to 40u, a dummy on PDR and the output switch's sizes, none better; 4: MPD's gate delayed by 200 ns by an ideal source gave 1.004 at tt, not built; 5: on the extracted core (1.10 to 1.13) the enables' wiring coupling was found to be the cause (1.208 against 1.011 without it), the layout not changed yet (doc/mirror_out.md) |
| margins at the crossings (50 deg) | main loop met at every crossing (53.9 deg worst, fast MOS with wcs passives at 1.32 V and 0 C); ota_aux's follower loop 43.1 deg with slow MOS and bcs passives at 1.32 V and 70 C, met with fast MOS and wcs passives (make crossings on the present circuit, extracted core) | 1: CG at five units for the drawn core, which raised the CI corners only (doc/layout.md); 2: CG across T1, which took the main loop from -4.8 deg to 54.2 deg or more at the crossings and cost ota_aux's follower loop about 4 deg with slow MOS and bcs passives (doc/crossings.md); 3: ota_aux's CC at 8u, which took that loop from 30.7 deg to 43.2 deg at its worst crossing |
| overload_peak, own row (3 uA) | met: 2.84 uA at ff_hot on the extracted core (overload bench; 2.80 uA on e40f2b1, 2.85 uA on bf2f2bf) | 1: clamp of G changed from a follower to a sense-and-compare loop; 2 to 5: MTCL shortened from L = 28u to 19u and CX cut from 73 fF to 27 fF; 6: MTCL at 17u against the wiring of VCLR in the drawn core (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 980 nV/rtHz at ff_hot, 1057 nV/rtHz at tt | the measurement now leaves out the next stage's diode, and the ota_aux change for offset halved it (doc/noise.md) |
| offset_wide (4 mV sigma) | met at the CI seed: 3.74 mV; on e40f2b1 3.66 mV at the CI seed and 5.11, 4.11, 3.33 and 3.81 mV at seeds 2 to 5, 4.05 mV over the 150 samples (doc/offset.md) | none yet; ota_main's fold sinks M9/M10 give 2.88 mV of its 3.06 mV, and degenerated or larger sinks are the next step |
