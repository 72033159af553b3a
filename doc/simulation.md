# Simulation notes

## Whole-circuit transients stop at digital edges

The settle, mission and power benches run the sequencer's gate-level netlist
(kit standard cells, PSP models) beside the analog core. With the kit's
models and ngspice's default options, every one of these transients stopped
with "timestep too small", at 0.6 ns to 0.9 ns after a CLK or EN edge began,
anywhere from 3 us to 50 us into the run. The node that ngspice names (iref,
vin, en or a buffer's inner node) is only the first node of the matrix and
moved with every change of the deck.

What we ran, at tt:

- The sequencer alone with the bench's buffers, without any analog block,
  failed the same way, so the analog core is not the cause.
- Four flops, an inverter and an AND gate passed 60 us. Adding three
  instances of almost any multi-input cell (nor2b, nor3, nor4, o21ai, xor2,
  xnor2, dlhq) made the same deck fail within 5 us to 60 us. or2, or4 and
  tiehi alone did not.
- These did not help in the sequencer deck: gear of order 1 or 2,
  trapezoidal integration, KLU, reltol 1e-3, abstol 1e-10 or 1e-11,
  vntol 1e-5, itl4 = 100, a maximum step of 10 ns, 20 ns, 50 ns or 100 ns,
  tstep 1 ns or 100 ns, 5 ns input edges, a sine clock, rshunt 1e12, and a
  Thevenin form of the IREF source. Each only moved the failure in time.
- Replacing the kit's rhigh by ideal resistors in the analog core did not
  help either.
- cshunt (a capacitor from every node to ground) of 1 fF and 3 fF still
  failed in one of the small decks; 10 fF passed all of them.

We therefore run the whole-circuit transients with `cshunt=1e-14`. The
extra 10 fF on every node is small against the analog nodes (the gate of T1
and T2 carries 3 pF, node A about 60 fF) but not against the nodes inside
standard cells, so the clock current of the sequencer reads high. Each
toggling node draws C V f = 10 fF x 1.2 V x 1 MHz = 12 nA more. In power-down
with CLK running only the clock gate's inner node can move, and it does not
toggle while EN is low. While enabled, about 40 nodes in the ten flops toggle
every cycle, which adds about 0.5 uA to seq_active_ua and about 0.6 uW to
power_uw. The supply rows are therefore pessimistic by that amount.

The root cause is not known. The failure needs the PSP models of the
standard cells and a breakpoint of a source, and its time moves with any
change in the deck, which points at the Newton iteration right after the
integration order is reset at a breakpoint on nodes with very small
capacitance.

With cshunt = 1e-14 the tt runs of settle, mission and power completed, but
in the CI run the settle and mission runs at ss_cold and one power run at
ss_cold still stopped the same way (at 31 us to 56 us), and one settle run at
tt stopped at 150 us after a change in ota_main. The rows that rest on those
runs are in signoff/pending. A larger cshunt would inflate the clock current
further, so we have not raised it blindly. Finding the device or cell that
makes the Newton iteration fail is the next step.
