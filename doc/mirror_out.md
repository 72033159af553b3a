# mirror_out

The output mirror copies the current of T1 (into node A and RS) to IOUT through
T2. Both sit under equal cascodes T1C and T2C, so the copy holds while node A
and IOUT sit at different voltages.

## Design

| device | size | reason |
|---|---|---|
| T1, T2 | 7u/7u | 49 um2 each for sigma(T2/T1) below 1 %, and W/L = 1 keeps 1.8 uA in strong inversion |
| T1C, T2C | 14u/3u | W/L = 4.7 keeps Vdsat near 0.1 V at 1.8 uA |
| MBC | 0.3u/30u diode at 50 nA (ICAS) | puts VBC 0.65 V below VDD, leaving 0.15 V to 0.3 V across T1 |
| MTR | 7u/7u diode at 600 nA (IPRE) | full-size replica of T1 at mid-scale, the precharge level of G |
| MTCL | 1u/28u, gate on G | senses T1 at 1/25 against the 100 nA of ICLP |
| MCL | 2u/0.5u nMOS from VDD to G | the clamp, driven by VCLR |
| CX | 10u x 10u MIM on VCLR | dominant pole of the clamp loop |
| CG, RZG | 36.5u x 36.5u MIM (2 pF) to VDD through 145u rhigh (about 150 kOhm) | dominant pole of the main loop at G, with a zero near 0.5 MHz |

While PRE is high, the transmission gate MPN/MPP ties G to the replica MTR, so
G starts near the mid-scale level instead of at VDD. In power-down MPD pulls G
to VDD, MBCU turns the cascodes off and MCLD holds the clamp off.

## Compensation of the main loop

G is the dominant pole of the main loop. With only the gates of T1 and T2 on
it (about 1 pF), the crossover reached 330 kHz to 760 kHz at tt with the
slew-boosted ota_main, and the phase margin was 1 deg to 2 deg (loop bench,
tt, schematic). ota_aux's closed loop (2 MHz to 3 MHz), node A and the mirror
pole inside ota_main take 25 deg to 35 deg at 300 kHz. We tried plain
capacitors from G to VDD and capacitors behind a series resistor, all at tt
with an ideal resistor first:

| CG | RZG | fc wide, low to full | PM wide | PM narrow |
|---|---|---|---|---|
| 1 pF | none | 145 kHz to 503 kHz | 29.0 deg | 31.8 deg |
| 2 pF | none | 92 kHz to 378 kHz | 42.5 deg | 46.8 deg |
| 3 pF | none | 67 kHz to 301 kHz | 51.7 deg | 55.9 deg |
| 4 pF | none | 53 kHz to 250 kHz | 58.4 deg | 61.9 deg |
| 3 pF | 60 kOhm | 68 kHz to 315 kHz | 64.3 deg | 67.1 deg |
| 2 pF | 100 kOhm | 93 kHz to 407 kHz | 56.2 deg | 59.4 deg |
| 2 pF | 150 kOhm | 94 kHz to 447 kHz | 58.7 deg | 62.2 deg |
| 1.5 pF | 150 kOhm | 114 kHz to 480 kHz | 49.8 deg | 52.6 deg |

We kept 2 pF with 150 kOhm, which keeps the lowest crossover near 90 kHz.
With the kit's rhigh in place the loop bench gave these worst margins
(`signoff sim signoff/duivi.toml loop --corner C`, schematic):

| corner | PM wide | PM narrow | PM ota_aux, gain of two | PM ota_aux, follower |
|---|---|---|---|---|
| tt | 58.9 deg | 62.4 deg | 83.3 deg | 66.9 deg |
| ss_cold | 57.8 deg | 70.7 deg | 86.2 deg | 70.2 deg |
| ss_hot | 67.2 deg | 75.0 deg | 84.2 deg | 71.3 deg |
| ff_hot | 57.4 deg | 62.1 deg | 77.8 deg | 60.6 deg |

The spread of the crossover with input (about 4.8 times from VIN = 0.1 V to
full scale in the wide range) comes from gm(T1) RS, which follows the current
in weak inversion at the bottom of the range.

## Clamp of G

When VIN leaves the range the loop drives G towards VSS. MTCL carries T1/25,
and once that exceeds ICLP (T1 above 2.5 uA) VCLR rises and MCL sources current
into G, which holds IOUT below 3 uA. In the range, VCLR sits near VSS and MCL
is off with a negative gate-source voltage.

## Headroom at the crossing

The headroom bench holds node A at 0.55 V and sweeps G through the narrow full
scale of 1.62 uA, which is what slow MOS with low (bcs) resistors gives at
1.08 V. The copy error changes by 0.027 % between 0.6 uA and 1.62 uA at tt, 0.047 %
at ss_cold, 0.037 % at ss_hot and 0.011 % at ff_hot (CI run of commit
826299c, schematic). A single-corner run of the same bench at ss_cold
(`signoff sim signoff/duivi.toml headroom --corner ss_cold`) showed 173 mV
across T1 and 357 mV across T1C at 1.62 uA. The own goal
headroom.copy_spread_pct (at most 0.1 %) holds it at every corner.

## Design failures

- **Labels on one point.** The first schematic placed the ICAS label on the
  same pin point as VBC, which xschem netlists as one net. The cascode bias was
  shorted to the bias line. Fix: the pins were renamed and every label placed
  on its own point, and the netlist is read back for each subcircuit.
- **Follower clamp loaded G in the range.** The first clamp was an nMOS
  follower from a fixed level one Vgs above the T1 replica (at 2.5 uA). In
  weak inversion it already sourced 14 nA into G at VIN = 1.1 V in the wide
  range, which ota_main had to sink, so the input error reached -27 mV at the
  top of the range (dc bench, tt, schematic: gm_ratio 1.975, inl_wide 0.91 %,
  offset_wide -8.3 mV). A follower cannot be both off by 1 nA at 1.8 uA and on
  by 3 uA, because its current changes only one decade per 90 mV of G. Fix:
  the sense and compare clamp above, whose follower gate sits at VSS in the
  range. The dc bench then gave gm_ratio 2.001, inl_wide 0.025 % and
  offset_wide -0.96 mV at tt.
