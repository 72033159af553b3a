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
  The synthesised core (build/seq/duivi_seq_core.v) inside the always-on
  level in kit cells (cosim/duivi_seq.v, with power-good tied high) runs in
  Icarus inside ngspice's d_cosim. Inputs pass adc_bridge at VDD/2.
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

## Settling figures

The settle bench is a command (benches/post/settle.py --run) that runs three
decks at each corner with the corner's models and the listed blocks:

| deck | circuit | what it gives |
|---|---|---|
| benches/settle_final.sp | duivi_afe with its control lines held (ENA high, PRE low), one operating point per final state | IOUT that each event settles to, for VIN 0.1 V, VDD/2 (0.325 V narrow), VDD - 0.1 V (0.55 V narrow) and 0.45 V in both ranges |
| benches/settle.sp | duivi_cosim, the sequencer's logic in d_cosim | the transient of eleven events: seven wakes and four RANGE changes with EN high |
| benches/settle_long.sp | duivi_cosim, as settle.sp | four wakes in the wide range: from the operating point in power-down (VDD - 0.1 V), after 1 ms of power-down (0.1 V and VDD - 0.1 V) and after 3 us (0.1 V) |

Each event is timed from its EN or RANGE pin edge to the last exit of IOUT
from 0.5 % of the operating point of its final state. A response that still
creeps at the end of its 15 us window is therefore not mistaken for a settled
one. An event that is still outside its band when its window ends counts as
the whole window and is counted in unsettled_events. The operating points run
in a deck of their own because a second analysis in the transient's deck
restarts d_cosim, which then runs without its logic (READY never rose in such
a run at tt). The events of settle_long.sp are numbered after those of
settle.sp (event12 to event15).

### Power-down before a wake

Both transients start from an operating point in power-down. At the
operating point d_cosim has not yet driven its output bridges, so every
control line would sit at VSS, ENA_B and RNG_B included, and the first wake
of settle.sp used to start from a state that no power-down gives. `.ic` holds
ENA_B and RNG_B at VDD for the operating point, so the first wake of each deck
comes from the levels that leakage sets in a power-down of any length: at
VIN = 0.1 V in settle.sp and at VDD - 0.1 V in settle_long.sp. The nodes that
float in power-down drift by leakage over milliseconds, so a wake after 3 us
and one after 1 ms start from different states, and settle_long.sp has both.

CLK is held low in settle_long.sp through most of each 1 ms power-down. In
the d_cosim view CLK reaches only the logic, whose clock is gated off while
EN is low, and with CLK running each clock edge took about 45 of the 108
time points per microsecond. The deck of the first three wakes of
settle_long.sp with CLK running throughout took 34 min at ss_cold and 35 min
at ss (wcs), 1.08 V, 70 C, against 4 min with CLK held, and gave the same
settling and READY times to 0.01 us (circuit of commit e40f2b1, extracted
core, ngspice -b on copies of signoff's run folders).

## Supply figures

The power bench is a command (benches/post/power.py) that runs four decks
at each corner with the corner's models and the listed blocks:

| deck | circuit | window |
|---|---|---|
| benches/power_down.sp | duivi, with the transistor-level sequencer on its switched supply | power-down from 3 us to 15 us with CLK running |
| benches/power_device.sp | duivi_cosim, the next stage's copy on the bench supply | power-down from 3 us to 15 us, wide at VDD/2 from 30 us to 40 us, narrow at 0.325 V from 55 us to 65 us |
| benches/power_sequencer_pd.sp | the transistor-level duivi_seq alone | EN low with CLK running, 3 us to 15 us |
| benches/power_sequencer_active.sp | the transistor-level duivi_seq alone | EN from 1 us to 6 us, six CLK pulses, averaged from 2.6 us to 5.6 us after the release |

| figure | what it is |
|---|---|
| ipd_na | the whole circuit's VDD current in power-down (power_down.sp) |
| vseq_down_mv | highest VSEQ in that window |
| analog_pd_na | the d_cosim device in power-down: the analog blocks and the six interface buffers of the d_cosim view |
| seq_pd_na | the transistor-level sequencer alone in power-down |
| power_uw | VDD times the device's current at mid-scale in the worse range plus the sequencer's active current |
| seq_active_ua | the transistor-level sequencer, active |
| seq_active_stops | 1 where the active sequencer run stopped with "timestep too small", else 0 |

In power-down the sequencer's clock is gated, every flop is held in reset
on a supply that is switched off, and no flop toggles, so the whole-circuit
deck does not stop. The six interface buffers of the d_cosim view stand for
the sequencer's own output cells, so their switching counts twice in
power_uw, which is pessimistic by that amount. The device deck fails when
READY never rises, and the active sequencer deck when PRE is never
released, which shows that each logic ran. Until the switched supply was
built, ipd_na was the sum of the device's and the sequencer's power-down
currents, and so counted the interface buffers' leakage twice.

With the flops on VSEQ, the active sequencer deck stopped at the first clock
edge after EN at tt with a step limit of 50 ns or 0.5 ns, and at 2.5 us at
ff_hot with 0.5 ns. cshunt of 1 fF moved the stop, and 10 fF ran but raised
the sequencer's active current from 0.33 uA to 0.81 uA. The deck now limits
the step to 0.2 ns, which ran to its end at tt, ss_cold and ff_hot in single
runs and takes about 400 s per corner. Should it still stop, its figures
and power_uw are not printed at that corner and seq_active_stops reads 1;
at tt, where power_active is judged, that leaves the row without a figure
and fails it. The next stage's copy device draws from the bench supply,
because its current is the oscillator's (it carried IOUT, 0.6 uA at
mid-scale, from VDD in the first version of the bench).

## Wake of the switched supply

benches/wake.sp is the transistor-level sequencer alone, waking at 1.1 us
with VSEQ from 0 V and RANGE high through power-down. It limits the step to
0.2 ns, because with 5 ns it stopped during the VSEQ ramp at tt and ff_hot,
and with 0.5 ns at the first clock edge at tt once CPOK was enlarged. It
ends at 1.9 us, after the first clock edge, because at ff_hot it stopped at
the following CLK fall (2.0 us). Its figures are in
doc/power_domain.md.
