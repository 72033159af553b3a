# Open limits and attempts

Each limit below is missed in the CI run of commit 826299c (schematic). The
attempts counted are changes made to meet that limit and measured afterwards.

| limit | best figure | attempts so far |
|---|---|---|
| offset_wide, offset_narrow (4 mV sigma) | 11.5 mV, 5.9 mV | none yet. The cause is ota_aux's 2u/2u input pair and 0.5u/1u load mirror, which were shrunk for bandwidth (doc/ota_aux.md) |
| ipd (100 nA) | 417 nA at ff_hot, 18 nA at tt | none yet. The leakage at ff_hot is not broken down by block; ota_main alone draws 36 nA there (doc/ota_main.md) |
| settle_en (10 us) | 14.6 us at ff_hot | 1: ota_main's bias sources shortened from L = 32u to 8u, which let the mission run track (doc/ota_main.md); 2: booster current cut from 0.6 uA to 20 nA against chatter |
| ready_order (0 us) | -3.1 us at ff_hot in the settle run | follows settle_en |
| overload goals (3 uA, 10 us) | 3.60 uA at ff_hot, 14.6 us at ss_hot | 1: clamp of G changed from a follower to a sense-and-compare loop (doc/mirror_out.md) |
| noise_narrow, stretch (400 nV/rtHz) | 2.4 uV/rtHz at ff_hot | none yet |

settle, mission and power runs also stop with "timestep too small" at some
corners (doc/simulation.md), so several rows have no figure there.
