# Power-down current

The specification allows 100 nA of supply current in power-down at every
corner up to 70 C, with CLK running. The power bench measures it on the
whole circuit with the transistor-level sequencer (doc/simulation.md). With
the sequencer on its switched supply (doc/power_domain.md) and the bias
block's feed switch, ff_hot (ff, 1.32 V, 70 C) gives 81.1 nA on the
schematic (`signoff sim signoff/duivi.toml power --corner ff_hot`).

Before these changes the signoff run of 1aafeab gave 390 nA at ff_hot,
summed from the d_cosim device and the sequencer alone, so the six interface
buffers (about 28 nA) were counted twice.

## Breakdown at ff_hot

benches/blocks/leakage_pd.sp puts each block on its own supply, wired as in
duivi_core and duivi_afe, with EN low and CLK running, and averages each
supply from 4 us to 12 us (`ngspice -b leakage_pd.sp` in benches/blocks,
with the kit's .spiceinit beside it). Schematic netlists:

| block | before (nA) | now (nA) |
|---|---|---|
| duivi_seq (transistor level) | 274 | 29.8 |
| bias | 42 | 1.1 |
| ota_main | 36.0 | 36.0 |
| mirror_out | 8.4 | 8.4 |
| ota_aux | 5.8 | 5.8 |
| atten | 0.01 | 0.01 |
| total | 367 | 81.1 |

The "before" column is the same deck on main c890ad4. The sequencer's
figure is now the always-on cells, the detector and the header's off
current, with VSEQ a few millivolts above VSS.

## Causes and fixes

In this kit a longer channel cuts the pMOS off current but raises the nMOS
one at ff_hot. Measured on single devices at 1.32 V, 70 C:

| device | off current (nA) |
|---|---|
| nMOS 1 um / 0.13 um | 1.08 |
| nMOS 1 um / 0.5 um | 7.7 |
| nMOS 2 um / 2 um | 10.4 |
| two nMOS 1 um / 0.13 um in series | 0.23 |
| pMOS 1 um / 0.13 um | 2.5 |
| pMOS 2 um / 2 um | 0.11 |
| sg13_hv_pmos 4 um / 0.45 um | 0.016 |

- **Bias.** MFEED (8 um / 2 um), the feed of the pMOS diode, had its gate at
  VSS and its drain at VDD through MPGU, and leaked 42 nA. MFSW, an nMOS
  switch (1 um / 0.13 um) on ENA, now sits under MFEED's source, and the
  stack leaks 0.4 nA. In operation the switch drops a few millivolts at
  200 nA. MCAS leaks 3.8 nA out of VBC, but VBC's level through power-down
  is part of the wake (doc/mirror_out.md), so it was left alone.
- **ota_main, ota_aux, mirror_out.** These blocks are being drawn, so their
  schematics were not changed. The off devices that carry their leakage are
  listed below with the saving that a change would give, each measured in a
  copy of leakage_pd.sp at ff_hot with a modified netlist of that block.
  Every switch is an nMOS of 0.13 um on ENA between the device's source and
  its old source node. Only leakage was simulated, not the active figures.

| block | change | block current (nA) | saving (nA) |
|---|---|---|---|
| ota_main | none | 36.0 | |
| ota_main | switch (1 um) under MDA2 and under MDD2 | 25.0 | 11.0 |
| ota_main | switch (5 um) under M9 and under M10 | 30.3 | 5.8 |
| ota_main | switch (1 um) under MB1 | 32.4 | 3.6 |
| ota_main | switch (1 um) under MSU and under MSD | 34.2 | 1.9 |
| ota_main | switch (1 um) under MSS3 | 34.4 | 1.7 |
| ota_main | MS4 and MS8 from L = 0.5 um to 2 um | 36.0 | 0 |
| ota_main | all of the above | 12.1 | 24.0 |
| ota_aux | none | 5.8 | |
| ota_aux | switch (3 um) under MNF1 and under MNF2 | 2.6 | 3.2 |
| ota_aux | switch (1 um) under MNR | 5.1 | 0.7 |

In ota_main the largest path is MDA2 and MDD2 (0.5 um / 2 um, gates at VSS),
whose leakage the pMOS mirrors MPU, MPU2, MPD and MPD2 copy from VDD, about
12 nA in all. M9 and M10 sink what M3 and M4 leak into the folded branches.
MS4 and MS8 do not set their branches' leakage, so lengthening them gains
nothing. The switches under M9, M10 and MNF1/MNF2 sit in signal paths and
would need their operating points checked. ipd is met at ff_hot without
these changes, with 19 nA to spare.
