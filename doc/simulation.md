# Simulation notes

## Whole-circuit transients and the sequencer

The sequencer's gate-level netlist on the kit's transistors (standard cells,
PSP 103.6 models) stops ngspice 45 with "timestep too small" a fraction of a
nanosecond after a clock edge, anywhere from 3 us to 150 us into a run. The
sequencer alone with its input buffers stops the same way, so the analog core
is not the cause. Gear or trapezoidal integration, KLU, tighter or looser
tolerances, smaller maximum steps, slower edges, rshunt, and extra capacitance
on the nets between cells only moved the stop in time. A 10 fF cshunt on
every node let most runs at tt finish, but in the CI run of commit 826299c
the settle and mission runs at ss_cold and ss_hot and one settle run at tt
still stopped, and the extra capacitance on the cells' inner nodes added
about 0.5 uA to the sequencer's active current. A settle run at ss_cold
without cshunt stopped at 46.5 us (`signoff sim signoff/duivi.toml settle
--corner ss_cold`, before the change below).

A deck of the sequencer alone at ss_cold (its gate-level netlist, the
bench's input buffers, 60 fF on each output, EN rising at 3 us, RANGE
toggling every 20 us, gear of order 2, reltol 1e-4, rshunt 1e12, tran 10n
100u 0 50n) stopped at 23.0 us. Each of these variants stopped as well:

| variant | stop |
|---|---|
| cshunt 1 fF | 5.5006 us |
| cshunt 1 fF and chgtol 1e-12 | 44.5 us |
| cshunt 1 fF and trtol 1000 | 36.5 us |
| cshunt 1 fF and trapezoidal integration | 27.5 us |

Every stop lies 0.6 ns after a CLK edge begins, and ngspice names the inner
node of the EN input buffer, which does not move after 3 us. With trtol at
1000 the truncation-error control is out of play, so the step is cut because
Newton's iteration does not converge at any step size. That points at a
device evaluation that goes wrong at some bias during the clock edge, rather
than at the integration.

We therefore run the sequencer's logic, not its transistors, in the long
whole-circuit transients:

- cosim/duivi_seq_cosim.sp is a second view of duivi_seq with the same pins.
  The synthesised gate-level netlist (build/seq/duivi_seq.v, kit cells) runs
  in Icarus inside ngspice's d_cosim. Inputs pass adc_bridge at VDD/2.
  Each output leaves through a dac_bridge with 0.1 ns edges into an
  sg13g2_buf_1 on VDD, so the core's control lines still see transistor
  edges and their wire loads.
- cosim/duivi_cosim.sp is duivi with that view. settle and mission use it,
  and so does the active part of power.
- Icarus 13 refuses the kit's cell Verilog because of its state-dependent
  edge paths (`ifnone`). The build (`make seq-cosim`) compiles a copy of
  the kit's cell file without those lines. The cells run with zero delay.
- d_cosim maps its vectors onto the wrapper's ports in declaration order,
  and it runs to the end with exit status 0 even when it cannot load the
  logic. tests/test_seq_cosim.py is a known-answer run of the view at tt:
  the times of ENA, ENA_B, PRE, READY, RNG and RNG_B against the RTL's
  cycle counts, with HOLD = 11 so that a reversed HOLD vector reads 13.
  Swapping two HOLD inputs in the wrapper fails it. The settle and mission
  post scripts also fail when READY never rises.
- cshunt is gone from every deck.

In settle and mission the sequencer's cells therefore draw no supply current
of their own, and their gate delays and glitches are not simulated. The
ready_fall figure is the delay of the bridge and one buffer, not of the
sequencer's XNOR and AND3 cells.

## Supply figures

The power bench holds two circuits on separate supplies and the same inputs:
duivi_cosim on VDD and the transistor-level duivi_seq on vdd_seq. The
transistor-level sequencer sees EN only from 15 us to 20 us and its own CLK
only for 20 pulses, so it clocks for five cycles and then stays in
power-down. With ten cycles (EN to 25 us) the run at ff_hot stopped at
24.5 us once the next stage's copy had moved to the bench supply, a change
that does not touch the sequencer; the stop follows any change of the deck.
The next stage's copy device draws from the bench supply, because its
current is the oscillator's (it carried IOUT, 0.6 uA at mid-scale, from VDD
in the first version of the bench).

| figure | what it sums |
|---|---|
| ipd_na | duivi_cosim's VDD current from 3 us to 15 us (EN low, CLK running), plus the transistor-level sequencer's in the same window |
| analog_pd_na | duivi_cosim alone in that window: the analog blocks and the six interface buffers |
| seq_pd_na | the transistor-level sequencer alone in that window |
| power_uw | VDD times duivi_cosim's current at mid-scale (wide from 30 us to 40 us, narrow from 55 us to 65 us, the worse one) plus the transistor-level sequencer's current from 16.6 us to 19.6 us |
| seq_active_ua | the transistor-level sequencer alone from 16.6 us to 19.6 us, after its release |

The six interface buffers stand for the sequencer's own output cells, which
the transistor-level sequencer also holds, so their leakage counts twice in
ipd_na and their switching twice in power_uw. Both figures are pessimistic
by that amount. The bench fails when the transistor-level sequencer does not
release PRE (seq_release_us), which shows that it ran.
