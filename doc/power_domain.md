# Sequencer supply domain

The sequencer's flip-flops and logic (duivi_seq_core) sit on a supply of
their own, VSEQ, which a thick-oxide header switches off while EN is low. The
kit's standard cells leak about 5 nA each at ff_hot (ff, 1.32 V, 70 C), and
before the split the transistor-level sequencer alone drew 274 nA there in
power-down with CLK running, against the specification's 100 nA for the
whole macro (doc/leakage.md). A few kit cells stay on VDD to gate the clock,
hold the core in reset and isolate its outputs.

The domain is built as a schematic-level netlist: rtl/duivi_seq.sv holds
duivi_seq_core and the behaviour of the level around it, the core is
synthesised (`make seq-netlist`), and spice/duivi_seq.sp is the hand-written
transistor level. It is not drawn.

## Domains

| domain | supply | contents |
|---|---|---|
| always-on | VDD | EN buffer and inverter, power-good detector, EN_OK gate, clock gate, output isolation |
| sequencer | VSEQ, through the header MHS | the ten flip-flops, the RANGE latch and their logic (duivi_seq_core, 61 cells) |

- MHS is an sg13_hv_pmos (W = 4 um, L = 0.45 um) from VDD to VSEQ. Its gate
  is ENA_B, so it conducts while EN is high. Its off current is 16 pA at
  ff_hot.
- CSEQ is a 2 pF cap_cmim (36.5 um square) from VSEQ to VSS and supplies
  the clock edges.
- The core keeps the RTL behaviour of the old duivi_seq, with EN replaced by
  EN_OK and with no clock gate or output gating of its own.

## Always-on cells

All cells are the kit's, on VDD. Every input that comes from VSEQ enters a
cell whose other input is low in power-down, so a floating core output opens
a series nMOS stack and draws no crowbar current.

| signal | cell | function |
|---|---|---|
| ENA | buf_1 | EN |
| ENA_B | inv_1 | not EN, also the gate of MHS |
| POK_B | detector (below) | low once VSEQ is up |
| EN_OK | nor2_1 | EN and not POK_B: RESET_B of every flop, enable of the clock gate and of the isolation |
| EN_OK_B | inv_1 | not EN_OK, the pin side of the RNG mux |
| GCLK | and2_1 | CLK and EN_OK, the only path of CLK to the flops |
| PRE | and2_1 | EN_OK and the core's PRE |
| READY | and2_1 | EN_OK and the core's READY |
| RNG_B, RNG | a22oi_1, inv_1 | RNG = (EN_OK and the core's RNG) or (EN_OK_B and the RANGE pin) |

In power-down EN_OK is low, so every flop is in reset, the clock is gated,
PRE and READY are low, and RNG follows the RANGE pin. When EN_OK rises, the
core's latch is transparent and carries the pin's level, so RNG makes no
edge at the hand-over. EN_OK_B lags EN_OK by one inverter, so both sides of
the mux overlap for a moment rather than leaving a gap.

## Power-good detector

POK_B comes from a ratioed inverter on VDD whose input is VSEQ: a pMOS
(1 um / 0.13 um) against a stack of two weak nMOS (0.15 um / 1 um each),
with an 8 um square cap_cmim (CPOK) on its output. The pMOS turns off only
when VSEQ is within about its threshold of VDD, and the weak stack then
discharges CPOK, which adds a delay of some tens of nanoseconds. The flops'
reset has therefore long taken hold when EN_OK rises. In power-down VSEQ is
near 0 V, the pMOS holds POK_B at VDD and the nMOS stack is off.

A DC sweep of VSEQ with the detector alone put its threshold at VDD minus a
pMOS threshold, 0.60 V (ss, 1.08 V, 0 C) to 0.79 V (ff, 1.32 V, 70 C)
with a 0.13 um nMOS stack. That is barely above the 0.46 V to 0.59 V at
which the flops' reset took hold, so the stack was made weak and CPOK was
added for a time margin.

## Wake

benches/wake.sp wakes the transistor-level sequencer with VSEQ from 0 V and
RANGE high through power-down, and reads every flop before its first clock
edge. Schematic netlists, `signoff sim signoff/duivi.toml wake --corner C`:

| corner | EN to EN_OK (us) | VSEQ at EN_OK (V) | EN_OK after VSEQ passed 0.59 V (ns) | flops off reset | RNG below VDD/2 |
|---|---|---|---|---|---|
| tt | 0.051 | 0.98 | 22 | 0 | no |
| ss_cold | 0.104 | 0.85 | 34 | 0 | no |
| ss_hot | 0.096 | 0.89 | 35 | 0 | no |
| ff_hot | 0.033 | 1.15 | 18 | 0 | no |

The first gated clock edge set enable_sync[0] at every corner, so the core
runs once EN_OK is up. The own rows wake_en_ok (at most 0.2 us),
wake_reset_order (at least 0 ns), wake_flops and wake_rng (both 0) hold
these figures at every corner. PRE rises with EN_OK, tens of nanoseconds
after EN, which the d_cosim view (POK always high) does not show.

Two altered copies of an ss_cold run (CPOK then 5 um square) were made to
see that the bench bites. With ENA_B in place of EN_OK_B at the mux (the
review's case P3), RNG fell below VDD/2 on wake. With POK_B tied low, EN_OK
rose 63 ns before VSEQ reached 0.59 V and RNG fell as well. The flops still read their reset
values in that copy, because the simulated flops come up at 0 from a slow
ramp, so wake_flops alone would not have caught it.

## Power-down current

The power bench measures ipd on the whole circuit with this transistor-level
sequencer (benches/power_down.sp, doc/simulation.md). Schematic netlists,
`signoff sim signoff/duivi.toml power --corner C`:

| corner | ipd (nA) | VSEQ in power-down (mV) |
|---|---|---|
| tt | 5.0 | 3.3 |
| ss_cold | 0.58 | 15.5 |
| ss_hot | 5.7 | 1.6 |
| ff_hot | 81.1 | 0.5 |

At ff_hot the sequencer with its always-on cells draws 29.8 nA in
benches/blocks/leakage_pd.sp, against 274 nA before the split. The
breakdown is in doc/leakage.md.

## Views and checks

- RTL: duivi_seq keeps its ports and holds duivi_seq_core and the always-on
  logic, with power-good taken as high. tb/seq runs on it.
- Transistor level: spice/duivi_seq.sp with build/seq/duivi_seq_core.spice.
  spice/duivi.sp, the power bench and the wake bench use it.
- d_cosim: cosim/duivi_seq.v is the always-on level in kit cells around the
  synthesised core, with POK_B tied low. The settle and mission runs use it,
  and tests/test_seq_cosim.py checks its edge times.
- Layout is not drawn. The kit's cells abut their VDD rails and N-wells, so
  the core must be its own block with its own VDD pin (VSEQ), and the
  always-on cells, MHS, CSEQ and the detector must sit beside it with a well
  gap, under an LVS and extraction of the level that covers the split.

## Design failures

- **Threshold too close to the reset level.** The first detector (a 0.13 um
  nMOS stack, no CPOK) switched at VSEQ = 0.60 V at ss_cold, about 10 mV
  above the highest level at which the flops' reset took hold. Fix: weak
  stack (1 um channels) and CPOK. With CPOK at 5 um square, EN_OK rose at
  VSEQ = 0.74 V and 89 ns after EN at ss_cold, but only 14 ns (ff_hot) to
  22 ns (ss_hot) after VSEQ passed 0.59 V. At 8 um square it rises at
  0.85 V and 104 ns after EN at ss_cold, 18 ns to 35 ns after VSEQ passed
  0.59 V.
- **Wake bench stopped during the VSEQ ramp.** With a 5 ns step limit the
  wake stopped with "timestep too small" at 1.13 us (tt) and 1.14 us
  (ff_hot), during the ramp. A 0.5 ns limit ran through the ramp, but at
  ff_hot it stopped at the CLK fall at 2.0 us, and with the larger CPOK it
  stopped at tt at the first clock edge. Fix: a 0.2 ns limit, and the run
  ends at 1.9 us, after the first edge.
- **Active sequencer deck stopped at tt.** Once the flops moved onto VSEQ,
  benches/power_sequencer_active.sp stopped at the first clock edge after EN
  (1.5 us) at tt, where power_active is judged. A 0.5 ns step limit and
  cshunt of 1 fF only moved the stop, and cshunt of 10 fF ran but raised the
  sequencer's active current from 0.33 uA to 0.81 uA. Fix: a 0.2 ns step
  limit, which ran to the end at tt (0.333 uA), ss_cold (0.278 uA) and
  ff_hot (0.719 uA) in single runs of the deck.
- **ipd counted the interface buffers twice.** The power bench added the
  d_cosim device's power-down current, whose six output buffers stand for the
  sequencer's cells, to that of the sequencer alone. Fix: ipd is measured on
  the whole circuit with the transistor-level sequencer.
