# Sequencer supply domain

This is a reviewed plan, not yet built. In power-down with CLK running, the
transistor-level sequencer drew 274 nA at ff_hot (ff, 1.32 V, 70 C) and the analog blocks 106 nA, against the
specification's 100 nA for the whole macro (doc/leakage.md). The kit's
standard cells leak about 5 nA each there, so the sequencer's flip-flops and
logic get a supply of their own, VSEQ, which is switched off while EN is low.
A few cells stay on VDD to hold the outputs at defined levels.

## Domains

| domain | supply | contents |
|---|---|---|
| always-on | VDD | EN buffer and inverter, power-good gate, clock gate, output isolation |
| sequencer | VSEQ, through the header MHS | the ten flip-flops, the RANGE latch and their logic (duivi_seq_core) |

- MHS is a thick-oxide sg13_hv_pmos (W = 4 um, L = 0.45 um) from VDD to
  VSEQ. Its gate is ENA_B, so it conducts while EN is high. Thick oxide keeps
  its off current in the picoamperes at ff_hot.
- CSEQ, a 2 pF cap_cmim from VSEQ to VSS, supplies the clock edges.
- VSEQ reaches 90 % about 105 ns after EN at ss_cold, where MHS carries
  about 23 uA in saturation. Its on-resistance there is 6.3 kOhm, so the
  active average drops VSEQ by about 2 mV. Each clock edge droops VSEQ by
  40 mV (ss_cold) to 57 mV (ff_hot).

## Always-on cells

All are kit cells on VDD. Every input that comes from the sequencer domain
enters a cell whose other input is low in power-down, so a floating VSEQ
node turns off the cell's series nMOS stack and draws no crowbar current.

| signal | cell | function |
|---|---|---|
| ENA | buf_1 | EN |
| ENA_B | inv_1 | not EN, also the gate of MHS |
| POK | buf_1 in the sequencer domain, input from tiehi | follows VSEQ once it passes a threshold |
| EN_OK | and2_1 | EN and POK: reset (RESET_B) of every flop, enable of the isolation and of the clock gate |
| gated clock | and2_1 | CLK and EN_OK, the only path of CLK to the flops |
| PRE | and2_1 | EN_OK and the core's PRE |
| READY | and2_1 | EN_OK and the core's READY |
| EN_OK_B | inv_1 | not EN_OK, the other select of the RNG mux |
| RNG_B, RNG | a22oi_1, inv_1 | RNG = (EN_OK and the core's RNG) or (EN_OK_B and the RANGE pin) |

- In power-down EN_OK is low, so every flop is in reset, the clock is gated,
  PRE and READY are low, and RNG follows the RANGE pin, as it did through the
  latch before.
- On wake, EN_OK rises only when VSEQ has passed the POK buffer's threshold.
  Until then the flops stay in reset while their supply comes up, and RNG
  still follows the pin. The core's latch is transparent from reset until the
  synchronised release, so when EN_OK hands RNG over to the core, both
  sources carry the RANGE pin's level and RNG makes no edge.
- The core's logic is the present duivi_seq without its clock gate and output
  gating. Its behaviour after EN_OK rises is the present sequencer's after EN
  rises (two-flop release, PRE until release, hold count, RANGE
  synchroniser, READY low while RANGE differs from RNG).

## Leakage budget at ff_hot with CLK running

| part | budget (nA) |
|---|---|
| nine always-on cells (26.4 nA simulated, CLK running) | 30 |
| MHS off (16 pA simulated) | below 1 |
| analog blocks (now 106 nA) | 55 |
| margin | 14 |
| total | 100 |

The analog share is cut at its causes (bias 42 nA, ota_main 35 nA,
mirror_out 23 nA now). In this kit a longer channel cuts the pMOS off
current (2.5 nA/um at L = 0.13 um, 0.1 nA/um at 1 um, ff_hot) but raises the
nMOS one (1.1 nA/um at 0.13 um, 7 nA/um at 0.5 um to 1 um, 2.8 nA/um at
5 um). Off pMOS devices therefore get longer channels, and off nMOS devices
get a stacked device or a thick-oxide switch.

## Active budget

The always-on cells and the header add almost nothing to the sequencer's
0.3 uA at tt. The header drops VSEQ by under 10 mV at the active average.

## Views and checks

- RTL: duivi_seq keeps its ports and holds duivi_seq_core and the
  always-on logic. Only duivi_seq_core is synthesised. The always-on cells,
  MHS, CSEQ and the POK buffer are a hand-written level around it, with an
  equal structural Verilog copy for d_cosim.
- Layout: the kit's cells abut their VDD rails and N-wells, so the stock
  OpenROAD flow cannot hold two supplies in one block. duivi_seq_core is its
  own OpenROAD block with its own VDD pin (VSEQ), and the always-on cells,
  MHS and CSEQ are placed beside it with a well gap in the hand-written
  level, whose LVS and extraction cover the split.
- The power bench measures ipd with this transistor-level sequencer at every
  corner. The settle and mission runs keep the logic in d_cosim, where POK is
  always high.
- A wake with VSEQ starting from 0 V, at every corner, shows that every flop
  leaves reset at its reset value, that EN_OK rises within 0.2 us of EN and
  only after VSEQ has passed the flops' reset level, and that RNG makes no
  edge. In the review's decks the reset took hold at VSEQ = 0.46 V to
  0.59 V and EN_OK crossed mid-rail at VSEQ = 0.66 V to 0.75 V, a margin of
  6 ns to 17 ns that comes from the and2's switching point only. A designed
  threshold (a second POK buffer stage, or a delay from VSEQ) is the first
  thing to add when this is built.
- PRE rises 20 ns to 75 ns after EN, which the d_cosim view (POK always
  high) does not show.
