# Open limits and attempts

Each limit below is missed in the signoff run of commit 6e0c905
(schematic). The attempts counted are changes made to meet that limit and
measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| offset_wide, offset_narrow (4 mV sigma) | 11.5 mV, 5.85 mV | none yet. The cause is ota_aux's 2u/2u input pair and 0.5u/1u load mirror, which were shrunk for bandwidth (doc/ota_aux.md) |
| ipd (100 nA) | 401 nA at ff_hot, 17 nA at tt | none yet. The breakdown at ff_hot is in doc/leakage.md and the plan for a switched sequencer supply in doc/power_domain.md |
| settle_en (10 us) | 14.3 us at ff_hot, 15.0 us at ss_cold | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track (doc/ota_main.md); 2: booster current cut from 0.6 uA to 20 nA against chatter |
| ready_order (0 us) | -2.8 us at ff_hot, -3.4 us at ss_cold | follows settle_en |
| overload goals (3 uA, 10 us) | 3.60 uA at ff_hot, 14.6 us at ss_hot | 1: clamp of G changed from a follower to a sense-and-compare loop (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 1781 nV/rtHz at ff_hot | none yet. The breakdown is in doc/noise.md |
