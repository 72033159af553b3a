# bias

The bias block turns the hub's IREF (250 nA into the pin) into every current
that the core needs. It has no self-biased loop, so it needs no start-up
circuit: IREF sets every branch directly.

## Design

IREF is sunk by the nMOS diode MREF, seven 2u/2u fingers. The diode stays
biased in power-down, so the hub always sees the same pin voltage, and waking
is only the charge sharing of the gate line NG through MPASS. Every mirror is
built from equal 2u/2u fingers.

| output | direction | current | fingers | user |
|---|---|---|---|---|
| IBM | sourced | 100 nA wide, 200 nA narrow | 2 + 2 through MRSW | ota_main tail |
| IBA | sourced | 100 nA | 2 | ota_aux |
| ICAS | sunk | 50 nA | 1 | VBC diode of the mirror cascodes |
| ICLP | sunk | 100 nA | 2 | clamp threshold (T1 at 2.5 uA) |
| IPRE | sunk | 2.4 uA while PRE is high | 48 | replica of T1 for the precharge of G |

The pMOS sources hang from the diode MPDIO (five fingers), fed with 200 nA by
MFEED. In power-down MPASS opens, MNGD pulls NG to VSS and MPGU pulls PG to
VDD, so every mirror gate is at its rail and only IREF flows. MFSW, an nMOS
switch (1 um / 0.13 um) on ENA, sits under MFEED's source and opens in
power-down, because MFEED alone has VDD across it there.

The second 100 nA of IBM is switched by MRSW (on while RNG_B is low). The
narrow range halves the feedback factor of the main loop, and doubling
ota_main's tail restores its crossover frequency.

IPRE flows only while mirror_out's switch MPS is closed, that is while PRE is
high. At other times the IPRE node sits at VSS and the 48 fingers carry no
current, so IPRE adds nothing to the active or power-down supply figures.

## Wake

NG reaches its level by charge sharing with the IREF diode and then on IREF
itself. With 48 fingers on IPRE the line carries 248 um2 of gate, and at wake
NG comes within 10 mV of its level 0.25 us after ENA at tt and 0.35 us after
ENA at ss_cold (`benches/blocks/afe_wake.sp`, schematic). The IB line of
ota_main, fed by IBM, is within 10 mV 0.25 us after ENA at tt.

## Design failures

- **Ratio error from DIBL.** The first diode had four fingers for 200 nA out
  of 250 nA. The diode's drain sits at 0.16 V, while the outputs sit near
  0.6 V, and at L = 2 um DIBL makes each output finger carry 25 % more than a
  diode finger. We measured 125 nA for a 100 nA output at tt. Fix: the diode
  was sized for the current that an output finger really carries at its own
  drain voltage (seven fingers for 250 nA gives 50 nA per output finger), and
  the pMOS diode got one finger more than its ratio for the same reason. The
  outputs then measured 98 nA (IBM, IBA), 52 nA (ICAS) and 622 nA (IPRE, then
  twelve fingers) at tt on the schematic, in a deck of the bias block alone
  with its outputs held at their working voltages. That deck was not kept, so
  the figure has no bench in the repository; the power bench exercises the
  block in every CI run.
- **Unequal fingers.** A first cut used single devices of unequal widths for
  the ratios. In weak inversion the narrow-width effect shifts the threshold of
  narrow devices, and the ratios came out up to 30 % off. Fix: every device is
  built from the same 2u/2u finger.
- **Precharge too slow.** With twelve fingers (600 nA), IPRE needed about 2 us
  to take G and the 2 pF of CG from VDD to the replica level, longer than PRE
  (doc/mirror_out.md). Fix: 48 fingers, 2.4 uA.
- **Feed leakage in power-down.** MFEED (8 um / 2 um) had its gate at VSS
  and PG at VDD in power-down, and at ff_hot leaked 42 nA, the whole block's
  figure in benches/blocks/leakage_pd.sp. In this kit a long nMOS leaks more
  than a short one there. Fix: the stacked switch MFSW, after which the
  block draws 1.1 nA at ff_hot in the same deck (schematic).
