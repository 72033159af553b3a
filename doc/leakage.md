# Power-down current

The specification allows 100 nA of supply current in power-down at every
corner up to 70 C, with CLK running. The power bench measures it on the
whole circuit (doc/simulation.md). At ff_hot (ff, 1.32 V, 70 C) it gives
401 nA on the schematic (`signoff sim signoff/duivi.toml power --corner
ff_hot`), of which 267 nA is the transistor-level sequencer and 134 nA the
analog part with the d_cosim view's six interface buffers (about 28 nA of
it, counted twice). Before the next stage's copy moved to the bench supply
the same run gave 437 nA.

## Breakdown at ff_hot

benches/blocks/leakage_pd.sp puts each block on its own supply, wired as in
duivi_core and duivi_afe, with EN low and CLK running, and averages each
supply from 4 us to 12 us (`ngspice -b leakage_pd.sp` in benches/blocks,
with the kit's .spiceinit beside it). Schematic netlists:

| block | current (nA) | budget (nA) |
|---|---|---|
| duivi_seq (transistor level, clock gated) | 274 | 40 plus 5 at the clock gate |
| bias | 42 | |
| ota_main | 35 | |
| mirror_out | 23 | |
| ota_aux | 5.1 | |
| atten | 0.01 | |
| analog together | 106 | 30 |
| total | 380 | 100 |

IOUT itself carried 0.2 nA. The standard cells alone use almost three times
the whole limit, so cutting the analog leakage cannot meet the row. The
sequencer needs a supply of its own that is switched off in power-down, with
its outputs held at defined levels and its flip-flops held in reset until
that supply is up. The analog blocks need their 106 nA cut to about 30 nA,
mostly in bias, ota_main and mirror_out, where the off devices see the full
supply.
