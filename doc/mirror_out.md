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
| MBCS | 0.5u/0.13u pMOS, gate ENA_B | in the drain of MBC, open in power-down so that VBC keeps its level |
| MBCD | 0.5u/0.13u pMOS, gate ENA, drain and source on VBC | dummy that cancels the charge MBCS puts on VBC when it opens |
| MBCK | 1u/0.13u nMOS, gate at VSS | off device whose leakage lets VBC drift down in a long power-down |
| MTR | 22u/3.5u diode at 2.4 uA (IPRE) | replica of T1 for the precharge of G, see below |
| MPS | 4u/0.5u nMOS, gate PRE | passes IPRE into the replica, wide enough for 2.4 uA at ss_cold |
| MPSP | 2u/0.5u pMOS, gate PRE_B | in series with MPS, blocks the leakage of MPS and of the IPRE fingers in power-down |
| MPN, MPP | 1u/0.13u | ties G to the replica while PRE is high |
| MZN, MZP | 1u/0.13u | bypass RZG while PRE is high |
| MTCL | 1u/17u, gate on G | senses T1 at about 1/17 (tt) against the 100 nA of ICLP |
| MCL | 2u/0.5u nMOS from VDD to G | the clamp, driven by VCLR |
| CX | 4u x 4u MIM on VCLR (about 27 fF) | dominant pole of the clamp loop |
| CG, RZG | one 18.3u x 18.3u MIM (0.5 pF) from GZ to A, and 0.8u/205u rhigh (about 390 kOhm) from G to GZ | Miller compensation across T1, so the crossover does not follow gm(T1) RS; see below |
| MPD, MPDR | 0.3u/0.13u switch, gate ENA, in series with 0.3u/20u at gate VSS | pull GZ, and through RZG G, to VDD in power-down |

## Precharge of G

While PRE is high, MPN/MPP tie G to the replica MTR and MZN/MZP short RZG, so
G and the plate of CG charge together. IPRE is 2.4 uA, four times the
mid-scale current, so G, CG and the replica (3 pF while CG ran to VDD) moved
0.45 V in about 0.5 us at tt. MTR has 6.3 times the W/L of T1, so G settles where T1 carries
about 0.55 uA at tt, a little below mid-scale (0.6 uA). The low-input wakes are
the slow ones, because the loop is slowest there, so the precharge level sits
on their side. The figures below are from `benches/blocks/afe_wake.sp` (the
whole analog core with the sequencer's lines as sources, schematic), VIN at
VDD/2 in the wide range, with ENA at 2 us and PRE released at 3.5 us. They
were taken while CG ran from G to VDD, before commit 416a440, and were not
taken again since.

| corner | IOUT 0.5 us after ENA | 0.75 us | 1.0 us | 1.5 us (release) | final |
|---|---|---|---|---|---|
| tt | 0.35 uA | 0.56 uA | 0.58 uA | 0.55 uA | 0.60 uA |
| ss_cold | 0.00 uA | 0.11 uA | 0.38 uA | 0.47 uA | 0.41 uA |
| ss_hot | 0.04 uA | 0.43 uA | 0.51 uA | 0.52 uA | 0.48 uA |
| ff_hot | 0.70 uA | 0.69 uA | 0.69 uA | 0.68 uA | 0.97 uA |

The replica sets the current of T1, not IOUT's share of the range, so at
ff_hot, where RS is low, the precharge is 70 % of the final value.

At ss_cold the first 0.3 us are lost to the bias: NG comes up from the charge
shared with the IREF diode and then on 250 nA, and IPRE follows it. The
cascode bias VBC wakes from below (see power-down), where the diode MBC
charges it fast, so the cascodes conduct within 0.1 us.

## Compensation of the main loop

CG (0.5 pF) sits across T1, from G through RZG (about 390 kOhm) to node A.
G is the dominant node, and the loop's unity-gain frequency is about

    fc = gm(ota_main) beta / (2 pi CG) x gm(T1) RS / (1 + gm(T1) RS + C_G / CG)

where C_G is the rest of G's capacitance (the gates of T1, T2 and MTCL, about
1 pF) and beta is 2 in the wide range and 1 in the narrow range, where
ota_main's tail doubles. gm(T1) RS runs from about 1.3 at VIN = 0.1 V, where
T1 carries 100 nA in weak inversion, to about 6 at full scale in the wide
range at 0 C. It enters the crossover only through the last factor, which
changes about 2.3 times over that span. A capacitor from G to VDD passes
gm(T1) RS on whole, which spread the crossover of the earlier circuit from
61 kHz to 847 kHz (see failures).

The next poles are node A with RS, ota_aux's closed loop (1.4 MHz at a gain
of two) and the folding nodes of ota_main. With CG across T1 the pole that
CG splits off falls with gm(T1), to a few hundred kHz at 100 nA, so the
lowest input sets how small CG may be, and the top of the range no longer
does. RZG is close to 1/gm(T1) at the bottom of the range (about 425 kOhm at
100 nA with n near 1.6 at tt, design review M4), so the zero of CG sits far out there, in the
left or the right half plane by corner, and moves into the left half plane
near 1 MHz at the top, where 1/gm(T1) is about 70 kOhm. A larger RZG
decouples CG above 1/(2 pi RZG CG) and lets the top crossover rise again.

Loop bench on the extracted core (`signoff run signoff/duivi.toml -j 6` on
e40f2b1), crossover at VIN = 0.1 V and at full scale, and the
worst margin over low, mid and full-scale input:

| corner | wide fc | wide PM | narrow fc | narrow PM |
|---|---|---|---|---|
| tt | 125 kHz to 279 kHz | 64.9 deg | 147 kHz to 236 kHz | 70.1 deg |
| ss_cold | 120 kHz to 239 kHz | 65.9 deg | 141 kHz to 195 kHz | 72.2 deg |
| ss_hot | 93 kHz to 194 kHz | 66.3 deg | 111 kHz to 167 kHz | 73.0 deg |
| ff_hot | 134 kHz to 310 kHz | 57.1 deg | 150 kHz to 246 kHz | 66.8 deg |
| tt, 1.32 V, 0 C | 152 kHz to 369 kHz | 62.3 deg | 176 kHz to 284 kHz | 68.3 deg |
| ss (wcs), 1.32 V, 0 C | 146 kHz to 364 kHz | 62.4 deg | 169 kHz to 278 kHz | 69.8 deg |
| ff (bcs), 1.32 V, 0 C | 153 kHz to 356 kHz | 59.8 deg | 179 kHz to 283 kHz | 67.0 deg |

The crossover spans 93 kHz to 369 kHz over every corner and input, four
times, against fourteen times with CG to VDD. The least margin is at mid and
full scale in the wide range at ff_hot, where ota_aux's own loop has its
least margin too (57.9 deg as follower). CG and RZG also load node A, the
input of ota_aux, which raises ota_aux's loop gain; ota_aux's CC pays for it
(doc/ota_aux.md).

## Clamp of G

When VIN leaves the range the loop drives G towards VSS. MTCL carries about
T1/17 at tt, and once that exceeds ICLP VCLR rises and MCL sources current into G,
which holds IOUT below 3 uA. In the range, VCLR sits near VSS and MCL is off
with a negative gate-source voltage.

The clamped level is not the same at every corner, because MTCL's channel is
longer than T1's. In the DC sweeps of the overload bench it was 2.54 uA at
tt, 2.27 uA at ss_cold and 3.06 uA at ff_hot with MTCL at 1u/28u, so the
clamp alone broke 3 uA at ff_hot. The overshoot comes on top of that level:
VCLR must swing from VSS to about one threshold above G before MCL conducts,
and only the excess of the sense current over ICLP charges it. The attempts,
each measured with `signoff sim signoff/duivi.toml overload --corner C` on
the schematic:

| attempt | MTCL | CX | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 1 (follower replaced by sense and compare, CX from 0.15 pF) | 1u/28u | 73 fF | 2.96 uA | 2.64 uA | 2.72 uA | 3.61 uA |
| 2 | 1u/22u | 73 fF | 2.67 uA | 2.28 uA | not run | 3.33 uA |
| 3 | 1u/22u | 5u x 5u | 2.54 uA | 2.18 uA | not run | 3.19 uA |
| 4 | 1u/19u | 5u x 5u | 2.39 uA | 2.03 uA | not run | 2.98 uA |
| 5 | 1u/19u | 4u x 4u | 2.34 uA | 1.97 uA | 2.08 uA | 2.89 uA |
| 6, kept, extracted core | 1u/17u | 4u x 4u | not run | not run | not run | 2.85 uA |

With attempt 5 (schematic) the clamped DC level (narrow range) is 1.94 uA at tt, 1.68 uA
at ss_cold, 1.73 uA at ss_hot and 2.26 uA at ff_hot, against a full-scale IOUT
of 1.10 uA, 0.83 uA, 0.97 uA and 1.80 uA there, and the clamp settles
after one overshoot. The dc bench at ff_hot gave inl_wide 0.039 % and at most
0.116 % over its 30 samples, so the lower threshold does not reach into the
range. The settle bench gave settle_en 7.71 us at tt and 6.63 us at ff_hot,
as before. recover_us stayed at 4.8 us (tt) to 5.7 us (ss_hot).

On the extracted core the peak at ff_hot rose to 3.07 uA with attempt 5
(`signoff run signoff/duivi.toml -j 8`), because the wiring of VCLR adds
46 fF to the 27 fF of CX and slows the clamp. In that run's deck, without CX
the peak was 2.93 uA, with CX at 2.5u x 2.5u 2.99 uA, and with MTCL at
1u/17u 2.85 uA; the last left the dc bench at ff_hot unchanged (inl_wide
0.037 %). Attempt 6 keeps CX and takes MTCL to 1u/17u, which gave 2.85 uA
at ff_hot in `signoff sim signoff/duivi.toml overload --corner ff_hot` on the
extracted core. The clamped level at ff_hot is then about 2.0 uA against a
full scale of 1.80 uA.

## Power-down

When EN falls, IOUT must fall without first rising. Every device in the IOUT
path is a pMOS, and any pMOS whose gate moves up quickly pushes part of its
channel charge out of its drain, into IOUT. The order is therefore:

- ota_main opens its output switch at the edge of ENA, so neither its dying
  core nor its input, which ota_aux pulls to VSS, can pull G down (doc/ota_main.md).
- VBC does not move. MBCS opens, ICAS stops, and VBC holds its level on the
  gates of T1C and T2C. MBCD, a copy of MBCS with its drain and source on VBC
  and its gate on ENA, takes back the channel charge that MBCS puts on VBC
  as it opens.
- MPD closes and pulls GZ up through MPDR, about 1 MOhm. G follows through
  RZG, so it starts to rise smoothly. MPD is a minimum device, so the charge
  of its channel goes to VDD and PDR rather than to GZ.

In the mission run on the extracted core (`signoff run signoff/duivi.toml
-j 6` on e40f2b1, wide range, VIN = VDD/2), IOUT was below 1 % of
its settled value 1.42 us after EN falls at tt, 1.52 us at ss_cold, 2.10 us
at ss_hot and 1.62 us at ff_hot, read from the run's mission.txt. No run of the project times
this fall at other inputs. A lower input should take longer, because 1 % of
a smaller current lies closer to the leakage that IOUT falls towards. The
earlier figure of 1.5 us at tt came from `benches/blocks/afe_wake.sp` on the
schematic of commit 4d2bc9f, with ideal control lines and CG from G to VDD;
it no longer describes the circuit.

In a long power-down the leakage of MBCK takes VBC towards VSS, and VBC then
wakes from below, where MBC charges it with its full current.

The peak of IOUT after EN falls, against its settled value before, from
`benches/blocks/afe_wake.sp` at tt (schematic, EN falls at 20 us). The raw peak
is a spike of about 1 ns at the edge of ENA, the 20 ns average shows the
charge that reaches the next stage.

| input | settled IOUT | raw peak / settled | 20 ns average peak / settled |
|---|---|---|---|
| wide, 0.1 V | 0.10 uA | 1.090 | 1.009 |
| wide, VDD/2 | 0.60 uA | 1.023 | 1.004 |
| wide, VDD - 0.1 V | 1.10 uA | 1.016 | 1.002 |
| narrow, 0.1 V | 0.20 uA | 1.052 | 1.007 |
| narrow, 0.325 V | 0.65 uA | 1.021 | 1.004 |
| narrow, 0.55 V | 1.10 uA | 1.016 | 1.003 |

The earlier circuit gave 1.57 uA from 0.60 uA in the same bench (ratio 2.6),
and 1.44 uA in the mission run at tt.

In the mission run the ratio was still 1.028 (ss_hot) to 1.043 (ff_hot), a
few nanoseconds long. We traced it with the same deck cut to the power-down
(ENA high from the start, both control lines falling together in 1 ns at
3 us, tt), freezing one power-down device at a time at its enabled level:

| frozen | raw peak / settled |
|---|---|
| none | 1.022 |
| kick resistors of ota_main (RKA, RKB) | 1.022 |
| ota_aux's power-down devices | 1.025 |
| the range switch of atten | 1.022 |
| MPD | 1.022 |
| MBCS | 1.006 |
| ota_main's output switch | 1.142 |

MBCS was the cause. When its gate rises it puts its channel charge on VBC,
which lifted VBC by about 0.8 mV, and T2C passed the step to IOUT. A dummy
MBCD of half, equal and twice the width of MBCS gave 1.011, 1.0053 and
1.0058; we kept the equal one. With it, the mission run at tt gave 1.0053
(`signoff sim signoff/duivi.toml mission --corner tt`, schematic).

What remains is a slower bump of 0.5 % that peaks about 40 ns after the
edge. Without the pull-up of G (MPD frozen) it is 0.27 %. Neither a shorter
nor a longer MPDR (2u, 5u, 30u, 40u gave 1.020, 1.009, 1.010 and 1.019), nor
a dummy on PDR, nor a smaller or larger output switch (MON at 0.5u, MOP at
0.7u or 1.5u gave 1.007 to 1.008) brought it lower, so the own row
iout_at_power_down (at most 1.005) stays open with 1.0053 at tt.

Two bumps add up there. The dying core and ota_aux leave IOUT 0.4 % high
about 10 ns after the edge, and that excess decays over about 100 ns, while the
pull-up through MPD and MPDR adds its own bump of about 0.5 % at 40 ns. In the
same deck with MPD's gate falling 200 ns after ENA the two came apart and the
peak was 1.004. A delay of that length on MPD's gate needs about 0.5 us of RC,
which at wake would also hold MPD on against the precharge of G, so it was not
built; an asymmetric delay (slow on, fast off) is the next step.

On the extracted core the ratio is 1.077 to 1.099 in the mission bench
(`signoff run signoff/duivi.toml -j 7` on the present circuit). It was 1.083
to 1.102 before VBPC, VREF and O1 were parked and MFK added (e40f2b1), 1.080
to 1.098 before ota_aux's kick, CKP at 0.18 pF and the keeper MPBK (signoff
run of 416a440), and 1.10 to 1.13 while CG ran from G to VDD (signoff run of
bf2f2bf). The
power-down deck above, run on the extracted core of commit bf2f2bf at tt
with both control lines falling together in 1 ns, gave 1.208. With the
netlist's coupling capacitors between ENA or ENA_B and every net but the
rails removed it gave 1.011, with those between ENA or ENA_B and G or VBC
alone removed 1.122, and with those to IBM or to ota_main's DD removed no
change. The wiring of the enables in the drawn core is therefore the cause:
ENA_B runs beside G in mirror_out's lower channel (7.2 fF) and beside VBC
(6.8 fF), and the rest comes from many smaller couplings. Moving the enable
tracks away from G, VBC and the mirror's inner nodes is the next step; it was
not drawn in this round.

## Headroom at the crossing

The headroom bench holds node A at 0.55 V and sweeps G through the narrow full
scale of 1.62 uA, which is what slow MOS with low (bcs) resistors gives at
1.08 V. The copy error changes by 0.027 % between 0.6 uA and 1.62 uA at tt, 0.047 %
at ss_cold, 0.037 % at ss_hot and 0.011 % at ff_hot (CI run of commit
826299c, schematic). A single-corner run of the same bench at ss_cold
(`signoff sim signoff/duivi.toml headroom --corner ss_cold`) showed 173 mV
across T1 and 357 mV across T1C at 1.62 uA. The own row
mirror_headroom (at most 0.1 %) holds it at every corner. The
headroom bench was not rerun after the changes of this note, none of which
touches T1, T2, their cascodes or VBC's level.

## Design failures

- **Crossover spread with CG to VDD.** CG was 2 pF (five 16.35u MIMs) from GZ
  to VDD behind 150 kOhm, so the crossover followed gm(T1) RS whole. On the
  extracted core it ran from 61 kHz (wide, VIN = 0.1 V, ss_hot) to 847 kHz
  (wide, full scale, ss with wcs passives at 1.32 V and 0 C), where the
  margin was 17 deg, and to 889 kHz with -5 deg with fast MOS and wcs
  passives there. At the bottom the loop's time constant was 2.2 us, and a
  RANGE change at VIN = 0.1 V took 11.85 us at ss_hot (loop and settle
  benches, `signoff sim` on commit 616de33). More CG lowers the bottom and a
  larger RZG lifts the top (see doc/layout.md), so no value of the two met
  both. Fix: CG across T1. We swept CG and RZG on the extracted loop and
  settle decks of that commit with the netlist edited, five conditions each
  (ss_hot; tt, ss with wcs, ff with wcs passives at 1.32 V and 0 C; ff_hot):

  | CG | RZG | lowest fc (ss_hot) | worst PM | PM at ff_hot |
  |---|---|---|---|---|
  | 0.4 pF | 310 kOhm | 101 kHz | 47 deg | 50 deg |
  | 0.4 pF | 390 kOhm | 101 kHz | 43 deg | 52 deg |
  | 0.5 pF | 310 kOhm | 90 kHz | 55 deg | 55 deg |
  | 0.5 pF | 390 kOhm | 90 kHz | 56 deg | 57 deg |
  | 0.6 pF | 310 kOhm | 82 kHz | 57 deg | 58 deg |
  | 0.6 pF | 390 kOhm | 81 kHz | 60 deg | 60 deg |
  | 0.8 pF | 750 kOhm | not run | 26 deg (ss, 1.32 V, 0 C) | not run |

  The worst margin is that of fast MOS with wcs passives at 1.32 V and 0 C,
  a crossing outside the corner list. With 0.4 pF and 390 kOhm the RANGE
  change at 0.1 V took 6.43 us at ss_hot, with 0.5 pF 8.74 us. We kept
  0.5 pF and 390 kOhm for the margin at that crossing. A larger bias of
  ota_aux (1.5 and 2 times) cost ota_aux's follower loop up to 24 deg. With
  ota_main's tail at 1.5 times (run together with ota_aux at twice its bias)
  every crossover rose, and the wide margin with ss and wcs passives at
  1.32 V and 0 C fell to 43 deg. Neither was kept.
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
- **IOUT near zero during PRE.** In power-down MBCU pulled VBC to VDD. At wake
  ICAS (50 nA) had to take the 84 um2 of cascode gate down by 0.65 V, and the
  cascodes conducted only 1.5 us to 3 us after EN (afe_wake.sp, tt). IPRE
  (600 nA) also needed about 2 us to take G and CG down to the replica. Fix:
  VBC holds its level in power-down and wakes from below, IPRE at 2.4 uA with
  a replica of four times the W/L, and the RZG bypass.
- **RZG held G above the replica.** With the larger IPRE, G reached the
  replica level but GZ lagged by RZG CG (0.3 us), and its charge kept G high
  until 1.5 us after ENA at ss_cold. Fix: MZN/MZP. MPS at 1u/0.5u also had
  only 0.39 V of gate drive at ss_cold and limited IPRE; it is 4u/0.5u now.
- **IOUT jumped at power-down.** MBCU pulled VBC up in a few ns and MPD (1u/0.5u
  at G) pulled G up in 10 ns. The channel charge of T1C, T2C, T1 and T2 came
  out of their drains, and IOUT went from 0.60 uA to 1.57 uA (afe_wake.sp,
  tt). Fix: the order above.
- **Pull-down of VBC coupled the edge.** A first fix pulled VBC to VSS in
  power-down through a long nMOS (0.3u/60u) gated by ENA_B. Its gate coupled the
  edge of ENA_B into VBC and IOUT rose to 1.65 uA for a few ns. Fix: VBC holds
  its level, and only leakage moves it.
- **Switch at the source of MBC.** With MBCS between VDD and the source of MBC,
  the source node was left at VDD when MBCS opened, and MBC kept charging VBC
  up by 15 mV while G rose. Fix: MBCS in the drain of MBC, with the gate of MBC
  on VBC.
- **Long pull-up on G.** A single weak pMOS (0.3u/20u and 0.3u/60u) from VDD to
  GZ drew the charge of its own channel from GZ when it turned on and dipped G,
  and IOUT rose by 37 % at VIN = 0.1 V. Fix: a minimum switch and a series
  pMOS whose gate stays at VSS.
- **Clamp overshoot.** See the clamp section: CX from 0.15 pF to 73 fF, then the
  threshold and CX of attempt 5.
- **Leakage of the precharge path.** With MPS alone at 4u/0.5u (and then
  8u/2u) between the replica and the 48 fingers of IPRE, 22 nA to 52 nA
  leaked from VDD through MTR in power-down at ff_hot (operating point of the
  whole core in power-down). Each 2u/2u finger of the bias leaks about 10 nA
  at ff_hot at full drain voltage, and MPS, at zero gate voltage, did not block
  it. Fix: the pMOS MPSP in series, whose gate-source voltage is at most zero
  in power-down. The core then drew 128 nA in power-down at ff_hot and 7.4 nA
  at tt, against 142 nA and 8.2 nA for the earlier circuit in the same deck.
