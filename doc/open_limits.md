# Open limits and attempts

Each limit below is missed in the signoff run of commit dbd892e
(schematic). The attempts counted are changes made to meet that limit and
measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| ipd (100 nA) | 401 nA at ff_hot, 17 nA at tt | none yet. The breakdown at ff_hot is in doc/leakage.md and the reviewed plan for a switched sequencer supply in doc/power_domain.md |
| settle_en (10 us) | 14.4 us at ff_hot, 14.9 us at ss_cold | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track (doc/ota_main.md); 2: booster current cut from 0.6 uA to 20 nA against chatter |
| ready_order (0 us) | -2.9 us at ff_hot, -3.4 us at ss_cold | follows settle_en |
| iout_at_power_down goal (1.005) | 2.07 at ff_hot, 3.28 at ss_cold | none yet |
| main-loop margin at the crossings (50 deg) | 13.8 deg, fast MOS with high passives at 1.32 V and 0 C | none yet (doc/crossings.md) |
| overload goals (3 uA, 10 us) | 3.60 uA at ff_hot, 14.7 us at ss_hot | 1: clamp of G changed from a follower to a sense-and-compare loop (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 912 nV/rtHz at ff_hot, 970 nV/rtHz at tt | the measurement now leaves out the next stage's diode, and the ota_aux change for offset halved it (doc/noise.md) |
