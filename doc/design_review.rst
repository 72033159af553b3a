Design review
=============

The plan was reviewed before the circuit was built, by reading the
specification and the architecture and working concrete cases through them.
Nothing was simulated in the review. A second reading of the plan added three
cases (R1 to R3). Every finding below changed the design or a bench, and each
has a test or run that watches it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - EN low, CLK at 1 MHz, ff_hot: ten flops held in reset still switch
       their clock nodes, about 240 nA against the 100 nA limit.
     - blocks ipd
     - CLK reaches the flops only through one AND cell with EN, and every
       flop stays in reset until the synchronised release.
     - power bench (ipd_na, seq_pd_na) at every corner with CLK running
   * - DR2
     - EN rises at mid-scale, ss_hot: G starts at VDD and a weak-inversion
       pair slews it for 8 us to 14 us.
     - blocks settle_en, ready_order
     - PRE holds G at a full-size replica of T1 at mid-scale until the bias is
       up; ota_main has a slew booster at its output (0.5 V/us to 0.65 V/us
       into 1 pF in its block bench).
     - settle bench, EN at both ends and the middle of each range
   * - DR3
     - Narrow, VIN = 0.1 V, ss_hot: the crossover falls to 60 kHz to
       130 kHz, while phase margin caps the top near 0.47 MHz.
     - blocks settle_en
     - Constant-gm input by tail steering, ota_main's tail doubled in the
       narrow range, T1 in strong inversion, and a compensation zero at G
       (2 pF with 150 kOhm) that allows the top crossover to reach 450 kHz.
     - loop bench at low, mid and full-scale input in both ranges; settle
       bench at VIN = 0.1 V in both ranges
   * - DR4
     - RANGE narrow to wide, ss_cold: a large C_F across R1 leaves a slow
       tail of 5.3 (R1 || R2) C_F.
     - blocks settle_range
     - C_F is 0.13 pF (9.3 um square MIM), used only for ota_aux alone.
     - settle bench, RANGE in both directions
   * - DR5
     - RANGE high through power-down: RNG at its reset value makes one range
       wake wrong and switch 3 us to 4 us later.
     - costs settle_en
     - RNG follows RANGE through a latch while EN is low.
     - settle bench, three wakes with RANGE high through power-down; own
       row rng_edges
   * - DR6
     - VDD ramps with EN high: the flops come up anywhere, READY can be high
       before IOUT exists.
     - requirement no row watched
     - Port rule: EN low while VDD ramps (the hub's power-on reset). Every
       output is gated by EN.
     - mission bench ramps VDD with EN low (printed row
       ready_in_ramp); Icarus reset test (seq_reset)
   * - DR7
     - Wide, VIN = 1.22 V, ff_hot: ota_aux must source 0.9 uA into R1 + R2.
     - blocks inl_wide, gm_ratio
     - Class-A pull-up sized above 1 uA.
     - dc bench (inl_wide, gm_ratio) at ff_hot up to VDD - 0.1 V
   * - DR8
     - True offset sigma of 3.6 mV reads above 4 mV in 18 % of 30-seed sets.
     - costs offset margin
     - Budget 2.9 mV true sigma, T1 and T2 at 49 um2 each.
     - offset_wide, offset_narrow on 30 seeds
   * - DR9
     - Narrow, VIN = VDD: G goes to VSS and IOUT reaches 4 uA to 10 uA.
     - requirement no row watched
     - Clamp of G: a 1/25 sense of T1 against 100 nA turns on a follower
       that holds G once T1 passes 2.5 uA.
     - overload bench; own rows overload_peak, overload_recover,
       falling_steps
   * - DR10
     - A ringing step that enters the 0.5 % band early and leaves it again
       passes a first-entry measure.
     - lets a broken circuit pass
     - Every settling figure is the last exit from the band.
     - tests/test_measure.py (ringing step with a known last exit) and
       tests/test_posts.py (ringing RANGE event)
   * - DR11
     - A wake that creeps towards its final value is timed against the
       window's last sample: 7.56 us read for 13.36 us at tt.
     - lets a failing row pass
     - Final value from the settled operating point.
     - tests/test_posts.py (slow tail)
   * - R1
     - Wide, READY high; RANGE rises just after a CLK edge. READY stays high
       for up to 2 us while IOUT still has the old scale.
     - READY wrong by 2x
     - READY is forced low combinationally while RANGE differs from RNG.
     - sequencer bench (READY falls at the pin's edge, no CLK edge between);
       own row ready_fall at every corner; planted fault
       seq_ready_on_range
   * - R2
     - Slow MOS with low resistors at 1.08 V: narrow full scale is 1.62 uA,
       and a mirror sized at ss_cold with high resistors runs out of
       headroom.
     - gain error at the top of narrow
     - T1C and T2C are sized with W/L = 4.7 and VBC leaves 0.15 V to 0.3 V
       across T1, checked at 1.62 uA with VA = 0.55 V.
     - headroom bench at every corner (1.62 uA forced); own row
       headroom.copy_spread_pct
   * - R3
     - EN and RANGE rise in one write: the latch closes on the old value and
       the synchroniser starts from reset, so RNG changes after the wake.
     - costs settle_en by about 1 us
     - The RNG latch stays transparent until the synchronised release, and
       the synchroniser takes over RNG only once it holds samples taken
       after the latch closed.
     - sequencer bench (EN with RANGE, RANGE just before and just after the
       release); settle bench event at 111 us with EN and RANGE together;
       own row rng_edges

Review of the sequencer supply domain
-------------------------------------

doc/power_domain.md changes the architecture to meet ipd: the sequencer's
flip-flops and logic get a supply of their own behind a thick-oxide header,
with a few always-on cells for reset, clock gating and output isolation. It
was reviewed against the specification alone, with simulations of kit cells
and devices in the review's own decks (a stand-in core of ten flops and a
latch, ideal EN and CLK through 1 Ohm, because kit-buffer drivers stopped
ngspice there too). The domain has since been built as a schematic-level
netlist, and the last column names the run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The analog share must fall from 106 nA to about 55 nA, and the plan
       gave off devices longer channels. In this kit the nMOS off current at
       ff_hot rises from 1.1 nA/um at L = 0.13 um to 7 nA/um at 0.5 um to
       1 um (reverse short-channel effect), while the pMOS one falls.
     - blocks ipd
     - Longer channels for off pMOS only. Off nMOS devices get a stacked
       device (two of 0.13 um leak 0.23 nA/um) or a thick-oxide switch.
     - benches/blocks/leakage_pd.sp at ff_hot, then ipd at every corner
   * - P2
     - The kit's cells abut their VDD rails and N-wells, and the stock
       OpenROAD flow has one supply, so a routed sequencer shorts VSEQ to
       VDD and its leakage returns.
     - blocks ipd on the drawn block, and LVS
     - duivi_seq_core is its own OpenROAD block with its own VDD pin. The
       always-on cells, the header and CSEQ are placed beside it with a well
       gap in a hand-written level that LVS and extraction cover.
     - LVS and extraction of the level with the two blocks
   * - P3
     - The RNG mux needs not EN_OK, and no listed cell gave it. With ENA_B
       as its select, RNG fell to 0 V for 75 ns at ss_cold on wake with
       RANGE high.
     - RNG edge on wake
     - A ninth always-on cell, an inverter on EN_OK (0.87 nA at ff_hot).
     - wake with VSEQ from 0 V and RANGE high at every corner, own
       row rng_edges
   * - P4
     - The header carries 23 uA at ss_cold, not 50 uA, so EN_OK rises 75 ns
       and VSEQ reaches 90 % 105 ns after EN. Each clock edge droops VSEQ by
       40 mV to 57 mV, not 30 mV. EN_OK rises only 6 ns to 17 ns after the
       flops' reset has taken hold, a margin set by the and2's switching
       point.
     - margin of the wake
     - Figures corrected in the plan. A designed power-good threshold is
       added when the domain is built.
     - wake with VSEQ from 0 V at every corner: EN to EN_OK under 0.2 us,
       flops at their reset values

The review found sound: header leakage (16 pA at ff_hot) and on-resistance
(6.3 kOhm at ss_cold), always-on leakage (26.4 nA at ff_hot with CLK running,
against 30 nA), no crowbar current with the VSEQ-side inputs floating at
0 V, 0.3 V or 0.66 V, a clean wake and power-down at every corner in its
decks (EN falling just before or after EN_OK included), and VSEQ, EN_OK, PRE
and READY held low through a VDD ramp with EN low.

Review of ota_main's tail following T1
--------------------------------------

doc/ota_main.md proposed taking ota_main's tail from a fixed 96 nA minus a
copy of T1's current at 1/23, to raise the main loop's lowest crossover for
settle_en at the slow corners. It was reviewed against the specification and
the plan alone, with the review's own decks on the kit (a stand-in ota_main
with ideal biases, an ideal ota_aux and a behavioural clamp). The findings
stopped the change, so it was not built and no test of the project covers
them; the last column names the test that a revised scheme must bring.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A 1u/23u copy does not scale by W/L against the 7u/7u T1: the ratio
       was 14.3 to 15.8 over the corners and the crossing, so the tail
       reached zero at 1.43 uA to 1.53 uA of T1 current, inside the wide
       range at ff_hot (full scale 1.81 uA).
     - blocks nonlinearity and settling at ff_hot
     - copy built from T1's own unit, ratio by unit count, knee above the
       largest in-range T1 current
     - DC bench of the tail against T1's current at every corner, with a
       floor at the top of each range
   * - T2
     - Past the knee the loop locks at the clamp of G: the sink takes all of
       MT's current and the feedback through the copy turns positive. In the
       review's overload deck the present circuit recovered in every case
       and the change stayed locked in the wide range at all five corners;
       in-range steps (0.3 V to 1.1 V, wide, tt) locked it too.
     - blocks settling and overload recovery
     - a fixed floor of tail current that the copy cannot remove, the copy
       subtracted in a separate node that clips at zero
     - overload recovery in both ranges at every corner and the crossing,
       wake at the top of each range, full-range step at ff_hot
   * - T3
     - The copy does not double with IB in the narrow range, so the narrow
       full-scale crossover rose 26 % (tt) to 45 % (ss_cold), where the
       crossing already gives 26.5 deg.
     - margin
     - copy ratio switched with RNG, after the floor of T2
     - loop bench at 0.1 V and full scale, both ranges, every corner and the
       crossing
   * - T4
     - Mismatch of the copy: knee sigma 49 nA (3.3 %), full-scale tail sigma
       9 % over 30 seeds at tt.
     - margin
     - copy mirror sized with T1, floor above 3 sigma of the knee
     - 30-seed run of the tail path
   * - T5
     - ota_main's input-referred offset scales with 1/tail, so it bows the
       transfer (0.12 % gain error and 0.04 % bow per mV at tt) and grows
       without bound as the tail falls to zero.
     - margin
     - the floor of T2; offset budgeted at the lowest tail
     - linearity and gm_ratio at ff_hot over mismatch seeds
   * - T6
     - The copy adds 0.18 pF at G (0.80 pF from T1 and T2), which lowers
       every crossover by about 7 %.
     - cosmetic
     - copy gate counted in the G budget
     - loop bench, lowest crossover
   * - T7
     - The copy branch itself draws 40 nA at mid-scale (tt) to 117 nA at
       the top of the wide range (ff_hot), which the proposal left out.
     - cosmetic
     - branch added to ota_main's budget
     - power bench at tt
   * - T8
     - The proposal divided the crossover by the attenuation; in the wide
       range VFB is twice VA, so the feedback multiplies it.
     - cosmetic
     - none: the proposal was not built (doc/ota_main.md, attempt 8)
     - none

The review found sound: the small-signal gain of the new local loop (about
1/11000 of the main loop's), no direct differential offset from the copy,
the low-input speed-up (a tail 1.7 to 1.9 times today's at VIN = 0.1 V), and
power-down leakage (14 pA in the copy, at most 3.9 nA in its sink at ff_hot).
A scheme with a floor whose knee follows RS at every corner was not designed
in this round, so settle_en stays open at ss_cold and ss_hot
(doc/open_limits.md).

Review of the compensation across T1
------------------------------------

doc/mirror_out.md moves CG from G-to-VDD to across T1 (0.5 pF from GZ to A,
RZG about 390 kOhm), so that the main loop's crossover no longer follows
gm(T1) RS. The change was reviewed against the specification and the changed
plan alone, with the review's own decks: kit devices for T1, T2, their
cascodes, RS, CG, RZG, the precharge, the clamp and the pull-up, and
behavioural stand-ins for ota_main and ota_aux. The last column names the
project's run that covers each finding, on the extracted core of 416a440.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - In the review's stand-in the clamp of G starts at 1.39 uA to 1.45 uA
       of T1 current, below the full scale of 1.8 uA with bcs passives, and
       the top of both ranges is clipped with low resistors when hot. Found
       before the change as well. The stand-in's clamp nMOS was smaller than
       the circuit's (1u/0.5u against 2u/0.5u), and it ran T1 at the
       replica's 2.4 uA during PRE, where the replica has 6.3 times T1's W/L.
     - blocks inl at bcs if true
     - None in this change. The circuit clips only with slow MOS and bcs
       passives at 1.08 V and 70 C (inl_narrow 0.70 %), a crossing listed
       in signoff/pending; a clamp threshold set by a resistor like RS is the
       next step there.
     - dc bench at every corner (inl_wide 0.037 % at ff_hot, where full scale
       is 1.8 uA); make crossings
   * - M2
     - EN falls: the pull-up's channel charge dips GZ, which no longer has
       2 pF to VDD, and drags G and A; in the stand-in IOUT rose 5.8 % for
       about 50 ns (1.8 % with CG to VDD).
     - costs iout_at_power_down
     - None. On the extracted core the power-down peak fell with the
       change, from 1.10 to 1.13 to 1.080 to 1.098 times the settled IOUT,
       where the enables' wiring dominates; the row stays open.
     - mission bench, own row iout_at_power_down, every corner
   * - M3
     - Wake at VIN = 0.1 V: the precharge leaves IOUT well above its final
       value and CG holds that charge, so IOUT undershoots after the
       release; 9.33 us in the stand-in at ss with wcs passives, 1.32 V and
       0 C, likely more on the extracted core.
     - costs settle_en
     - A lower precharge (about 0.6 uA) was proposed and is not built. The
       undershoot remains; the keeper MPBK ends the drift of the booster's
       pull-up mirror that followed it, and the kick CKI starts the loop
       earlier (M7).
     - settle bench at every corner and at 1.08 V, 70 C and 1.32 V, 0 C
       (settle_en, ready_order and their own rows)
   * - M4
     - 1/gm(T1) at 100 nA is 425 kOhm at tt, not 330 kOhm, so the zero of CG
       stays in the right half plane at some low-input corners (1.9 deg at
       113 kHz in the stand-in).
     - cosmetic
     - Text corrected in xschem/mirror_out.sch and doc/mirror_out.md.
     - loop bench at VIN = 0.1 V, every corner
   * - M5
     - The plan quoted 17 deg and -5 deg as the present margin without
       saying that the second is a crossing outside the corner list.
     - cosmetic
     - Both conditions named in doc/mirror_out.md.
     - none
   * - M6
     - Narrow range at 1 kHz: T1 and T2 alone give 731 nV/rtHz in the
       stand-in, against the stretch target of 400 nV/rtHz. Found before
       the change as well.
     - stretch row
     - None in this change.
     - noise bench, stretch row noise_narrow (1056 nV/rtHz at tt)
   * - M7
     - CG on node A raised ota_aux's crossover (49.1 deg, ss, 1.32 V,
       0 C); wakes slowed.
     - blocks pm_aux, settle_en
     - CC 8u; kicks CKI, CKP; keeper MPBK.
     - own rows at 1.32 V, 0 C and 1.08 V, 70 C
   * - M8
     - Long power-down: floating VBPC, VREF, O1 and booster fold nodes
       drift by leakage; wake 10.62 us at ss_cold.
     - blocks settle_en
     - VBPC, VREF, O1 parked at VDD and kicked; fold keeper MFK; MPBK
       0.5u/15u.
     - settle bench, settle_long.sp

The review found sound, in its stand-in: a small-signal margin of 69.8 deg
or more at 37 combinations of corner, supply and temperature with fc from
111 kHz to 368 kHz (its stand-in lacks the extracted core's high-frequency
poles, so it gave 56.5 deg where the extraction gave -5 deg before the
change); RANGE steps within 7.16 us; overload peaks of 2.32 uA and recovery
within 8.20 us; RZG of 388 kOhm and CG of 0.505 pF; node A kicked to
-0.34 V at wake and +0.115 V at power-down with no junction forward-biased.
It did not check the internals of the two amplifiers, the extracted core,
mismatch, supply current or the sequencer.

What ran
--------

All runs below are on the schematic netlists (xschem leaf cells, hand-written
levels, the sequencer's gate-level netlist), in `signoff run
signoff/duivi.toml -j 8` on commit 1aafeab and in single-bench runs of
`signoff sim signoff/duivi.toml BENCH --corner C`. The settle and mission
runs take the sequencer's logic from d_cosim, and the power bench adds the
transistor-level sequencer (doc/simulation.md). Every whole-circuit
transient reached its end at every corner.

- DR1: the power bench ran at every corner with CLK running. ipd was
  1.8 nA to 16 nA at ss_cold, tt and ss_hot, but 390 nA at ff_hot, 267 nA
  of it the sequencer's standard cells (doc/leakage.md), so ipd is open.
  doc/power_domain.md is the plan for a switched sequencer supply.
- DR2, DR3: the settle bench ran at every corner. settle_en was 7.8 us
  (tt), 10.7 us (ss_cold), 11.5 us (ss_hot) and 6.8 us (ff_hot), so it is
  open at the slow corners, and ready_order was met everywhere (0.03 us to
  4.7 us). Before the wake work on ota_main, mirror_out and bias (cascode
  bias, precharge and bias lines held near their levels through power-down,
  proportional booster) settle_en was 14.4 us to 14.9 us. The late event is
  the wake at VIN = 0.1 V in the wide range, where the crossover is lowest;
  G slews at 0.05 V/us to 0.19 V/us, below the plan's 0.3 V/us
  (doc/ota_main.md).
- DR4: settle_range was 3.2 us to 4.0 us over both directions and every
  corner, met.
- DR5, R3: RNG made no edge beyond the RANGE pin's in the settle run at
  every corner (own row rng_edges, met), through three wakes with RANGE
  high through power-down and one with EN and RANGE together.
- DR3: the loop bench met 50 deg at every corner (worst 52.0 deg, wide,
  ff_hot).
  At the crossings outside CI, fast MOS with high passives gave 13.8 deg
  (doc/crossings.md), which is open.
- DR6: the mission run held READY at 0.06 V to 0.22 V through the VDD ramp
  (0.22 V at ss_cold, where the kit buffer at READY works below its
  threshold voltage), and the Icarus reset test found no unknown output.
- DR7: inl_wide and gm_ratio were met at ff_hot (0.027 %, 1.999).
- DR8: offset_wide and offset_narrow are met (3.21 mV and 2.39 mV sigma of
  30 samples, against 11.5 mV and 5.85 mV before ota_aux got its
  weak-inversion pair and degenerated mirrors). The block budget is in
  doc/offset.md.
- DR9: the overload bench ran at every corner. IOUT stayed monotonic and
  recovered in 4.8 us to 5.9 us, but it peaked at 3.61 uA at ff_hot, above
  the 3 uA of the plan (2.4 uA to 2.95 uA elsewhere). The own rows were
  goals until then, and a goal sees the tt figure only, so this went
  unseen; they are now rows judged at every corner, and overload_peak is
  pending.
- DR10: the last-exit measurement passes its tests, ringing steps included.
- R1: the sequencer bench checks that READY falls at the RANGE pin's edge with
  no CLK edge in between, and the planted fault seq_ready_on_range is caught.
  The settle bench measured 1.2 ns to 1.3 ns from the pin's edge to READY
  low at every corner (own row ready_fall, at most 100 ns). In d_cosim this
  is the delay of the bridges and one buffer, not of the sequencer's cells.
- R2: the headroom bench held the copy error within 0.047 % at every corner
  (own row mirror_headroom, at most 0.1 %).
- The mission run tracked within 0.022 % of full scale at every corner
  (function), and READY was high at every settled point. When EN fell,
  IOUT spiked to 1.03 to 1.04 times its settled value for a few
  nanoseconds (own row iout_at_power_down, at most 1.005, open); before the power-down
  order was mended it rose to 2.1 to 3.3 times.

The sequencer supply domain was then built and run in single-bench runs
(`signoff sim signoff/duivi.toml BENCH --corner C`, schematic netlists, the
sequencer at transistor level):

- P1: the bias block's feed got a stacked switch, and its leakage at ff_hot
  fell from 42 nA to 1.1 nA in benches/blocks/leakage_pd.sp. ota_main,
  ota_aux and mirror_out are being drawn and were not changed; the savings
  that stacked switches would give there are measured in doc/leakage.md.
  ipd was 81.1 nA at ff_hot, 5.0 nA at tt, 5.7 nA at ss_hot and 0.58 nA at
  ss_cold (power bench).
- P2: not covered, because the domain is not drawn yet.
- P3: EN_OK_B is an inv_1 on EN_OK. In the wake bench with RANGE high
  through power-down, RNG stayed above VDD/2 at every corner (own row
  wake_rng).
- P4: the power-good detector (doc/power_domain.md) put EN_OK 33 ns to
  104 ns after EN, at VSEQ = 0.85 V (ss_cold) to 1.15 V (ff_hot), and 18 ns
  to 35 ns after VSEQ passed 0.59 V. Every flop was at its reset value
  before its first clock edge at every corner (own rows wake_en_ok,
  wake_reset_order and wake_flops).

The core was then drawn (layout/, doc/layout.md), and `signoff run
signoff/duivi.toml -j 8` on commit bf2f2bf ran every bench with duivi_core
from its Magic extraction, the bias block and the sequencer from their
schematics, and the headroom bench on mirror_out's schematic alone:

- DR1, P1 to P4: ipd was met at every corner (0.66 nA to 81.0 nA, power
  bench with the transistor-level sequencer), and the wake rows held.
- DR2, DR3: settle_en was 7.56 us (tt), 12.83 us (ss_cold), 12.56 us
  (ss_hot) and 6.82 us (ff_hot), and ready_order -1.33 us and -1.06 us at the
  slow corners, so both are open. The loop rows were met at every corner
  (worst 51.5 deg, ota_aux's follower loop at ff_hot) only after CG grew from
  four units to five, which lowered the crossover at low input. The first
  floorplan had left 33 deg in the main loop at tt, because node A and FB
  ran 600 um beside the enables (doc/layout.md).
- DR8: offset_wide and offset_narrow were 3.13 mV and 2.57 mV sigma of 30
  samples on the extracted core.
- DR9: overload_peak was 2.85 uA at ff_hot (MTCL at 1u/17u), met at every
  corner.
- R2: mirror_headroom was 0.011 % to 0.047 % on mirror_out's schematic.
- The mission run tracked within 0.021 % of full scale at every corner, but
  IOUT rose to 1.10 to 1.13 times its settled value when EN fell. The
  coupling of the enables' wiring to G, VBC and the mirror's inner nodes is
  the cause (doc/mirror_out.md); iout_at_power_down stays open.
- `make crossings` on the extracted core left the main loop unstable with
  fast MOS and high passives at 1.32 V and 0 C (-4.8 deg), and ota_aux's
  follower loop at 34.6 deg with slow MOS and low passives
  (doc/crossings.md). These stay open.
- `signoff run signoff/duivi_core.toml`: zero DRC errors, an LVS match, the
  schematic slip atten_r2_unit_short caught by LVS and the layout slip
  layout_strap_wide_space caught by `make kit-rules`, because signoff's drc
  does not flag the wide-metal spacing rules (doc/layout.md).

The settle bench was then changed to time each event against the operating
point of its final state and given RANGE changes at VIN = 0.1 V (DR11), the
loop rows were held at 1.32 V and 0 C as well, and CG moved across T1 (M1 to
M6). `signoff run signoff/duivi.toml -j 5` on the circuit of commit 416a440,
with duivi_core from its Magic extraction:

- DR2, DR3, M3: settle_en was 12.42 us (tt), 14.69 us (ss_cold), 13.79 us
  (ss_hot) and 7.71 us (ff_hot), and ready_order -0.92 us, -3.19 us and
  -2.29 us at the first three, so both stay open. settle_range was 5.60 us
  to 8.39 us, met at every corner; before the change it was 11.85 us at
  ss_hot. The main loop kept 55.8 deg or more at every corner and 61.0 deg or
  more at 1.32 V and 0 C (17.0 deg before), with its crossover between
  92 kHz and 368 kHz.
- DR8: offset_wide and offset_narrow were 3.59 mV and 3.36 mV sigma of 30
  samples. The compensation has no part in the DC offset, but the four MIM
  units that left the netlist change the order of the mismatch draws. With
  `--seed 2` the same bench gave 4.17 mV and 3.71 mV, and the circuit before
  the change 4.43 mV and 3.91 mV, so the 30-sample sigma of offset_wide
  scatters across the 4 mV limit.
- DR9: overload_peak was 2.80 uA at ff_hot, met at every corner.
- M2: IOUT rose to 1.080 to 1.098 times its settled value when EN fell;
  iout_at_power_down stays open.
- `make crossings`: the main loop kept 54.2 deg or more at every crossing,
  and ota_aux's follower loop fell to 30.7 deg with slow MOS and low
  passives (doc/crossings.md).
- `signoff run signoff/duivi_core.toml --only drc,lvs`: no DRC violation and
  an LVS match of 161 devices.

ota_aux's CC went to 8u, ota_aux's IB line and ota_main's VBP were kicked
harder at wake and the booster got the keeper MPBK (M7).
`signoff run signoff/duivi.toml -j 6` on that circuit, extracted core:

- DR2, DR3, M3, M7: settle_en was 8.14 us (tt), 9.60 us (ss_cold),
  9.12 us (ss_hot) and 6.69 us (ff_hot), and 9.69 us at worst in the own
  rows at 1.08 V, 70 C and 1.32 V, 0 C; ready_order +1.81 us or more.
  Both are met.
- M7: ota_aux's follower loop kept 56.3 deg with ss and wcs passives at
  1.32 V and 0 C, and the main loop 57.1 deg or more.
- M2: IOUT rose to 1.083 to 1.102 times its settled value when EN fell;
  iout_at_power_down stays open.
- DR8: offset_wide was 3.66 mV at the CI seed, but 5.11 mV and 4.11 mV at
  seeds 2 and 3 (doc/offset.md).
- `make crossings`: the main loop kept 54.6 deg or more at every crossing,
  and ota_aux's follower loop 43.2 deg with slow MOS and low passives
  (doc/crossings.md).

VBPC, VREF and O1 were parked at VDD in power-down with kicks at wake, the
booster got the fold keeper MFK and MPBK went to 0.5u/15u (M8), and the
settle bench got the wakes after long power-downs (settle_long.sp).
`signoff run signoff/duivi.toml -j 7` on that circuit, extracted core:

- DR2, DR3, M3, M8: settle_en was 8.32 us (tt), 10.02 us (ss_cold),
  8.45 us (ss_hot) and 10.77 us (ff_hot), the two misses in the wake at
  VIN = 0.1 V that comes 3 us after full scale; every wake after a long
  power-down took 9.91 us or less. ready_order +0.49 us or more. settle_en
  stays open.
- M7: ota_aux's follower loop kept 56.3 deg with ss and wcs passives at
  1.32 V and 0 C, and the main loop 57.6 deg or more.
- M2: IOUT rose to 1.077 to 1.099 times its settled value when EN fell;
  iout_at_power_down stays open.
- DR8: offset_wide was 3.74 mV at the CI seed.
- `make crossings`: the main loop kept 53.9 deg or more at every crossing,
  and ota_aux's follower loop 43.1 deg with slow MOS and low passives
  (doc/crossings.md).
