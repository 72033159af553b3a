# duivi

duivi is a rail-to-rail voltage-to-current converter hard macro in IHP SG13G2.
It is the input stage of a current-controlled-oscillator readout in a
duty-cycled wearable sensor hub. It draws about 4 uA, wakes in microseconds and
offers two transconductance ranges, 1 uS (wide, VIN 0.1 V to VDD - 0.1 V) and
2 uS (narrow, VIN 0.1 V to 0.55 V), set by feedback voltage attenuation with
rhigh resistors. A SystemVerilog sequencer raises READY once IOUT has settled.

The main OTA compares VIN with the feedback voltage VFB and drives the common
gate G of two matched pMOS devices. T1 sources current into node A, where the
source resistor RS (500 kOhm) sinks it, and T2 copies that current to IOUT.
ota_aux makes VFB twice the node A voltage in the wide range and equal to it in
the narrow range, so IOUT is VIN/(2 RS) or VIN/RS.

```
              10k    +----------+  G   +---- mirror_out -----------+
  VIN ------/\/\/----| -        |------| T1 + T1C      T2 + T2C ------> IOUT
                     | ota_main |  |   +-----|---------------------+     into the next
              VFB -->| +        |  |         | node A                    stage's nMOS diode
               |     +----------+  |         +---- RS ---- VSS
               |          PRE -> precharge of G to a replica of T1, clamp of G,
               |                 2 pF behind 150 kOhm at G
               |     +----------+            |
               +-----| ota_aux +|<-----------+
               |     |         -|<---- mux: X in wide, VFB in narrow
               |     +----------+
               +---- R1 ---- X ---- R2 ---- sw_gnd ---- VSS

  IREF -> bias -> tails of both OTAs, VBC, clamp threshold, replica current, power-down
  CLK EN RANGE HOLD[3:0] -> duivi_seq -> ENA ENA_B RNG RNG_B PRE READY
```

## Results

The table is written by flow/results_table.py from `signoff run
signoff/duivi.toml -j 8` on commit f36fd2f (5 minutes on 8 cores), whose
verdict was SIGNOFF OPEN: everything that fails is in signoff/pending. Every
figure comes from the schematic netlists: xschem leaf cells, hand-written
levels and the sequencer's gate-level netlist; nothing is drawn or extracted
yet ("configured" marks the power bench, a command that runs its own decks on
the same netlists). The settle and mission runs take the sequencer's logic
from its gate-level Verilog in ngspice's d_cosim with kit buffers at its
outputs, because the kit's flip-flops stop long transients with "timestep
too small"; the power bench adds the transistor-level sequencer's own supply
(doc/simulation.md). Every row has a figure at every corner it is judged at.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|---|
| gm_ratio | dc.gm_ratio | >= 1.96 and <= 2.04  | 1.999 | 2 | 1.999 | 1.999 | schematic |
| gm_ratio_mismatch | dc.gm_ratio | >= 1.96 and <= 2.04  | 1.992 to 2.006 (30 samples) |  |  |  | schematic |
| inl_wide | dc.inl_wide_pct | <= 1 % of full scale | 0.008796 | 0.003682 | 0.008621 | 0.03883 | schematic |
| inl_narrow | dc.inl_narrow_pct | <= 1 % of full scale | 0.004756 | 0.001831 | 0.003228 | 0.02075 | schematic |
| offset_wide | dc.offset_wide_mv | <= 4 (sigma) mV | 3.21 (sigma of 30) |  |  |  | schematic |
| offset_narrow | dc.offset_narrow_mv | <= 4 (sigma) mV | 2.39 (sigma of 30) |  |  |  | schematic |
| pm_wide | loop.pm_wide_deg | >= 50 deg | 55.63 | 54.24 | 65.7 | 51.99 | schematic |
| pm_narrow | loop.pm_narrow_deg | >= 50 deg | 64.09 | 64.16 | 69.79 | 63.14 | schematic |
| pm_aux_wide | loop.pm_aux_wide_deg | >= 50 deg | 69.84 | 72.85 | 72.24 | 64.1 | schematic |
| pm_aux_narrow | loop.pm_aux_narrow_deg | >= 50 deg | 61.86 | 63.6 | 63.96 | 55.74 | schematic |
| settle_en | settle.settle_en_us | <= 10 us | 7.836 | 10.66 | 11.47 | 6.77 | schematic |
| settle_range | settle.settle_range_us | <= 10 us | 3.466 | 3.704 | 3.951 | 3.17 | schematic |
| ready_order | settle.ready_margin_us | >= 0 us | 3.666 | 0.8423 | 0.02889 | 4.732 | schematic |
| power_active | power.power_uw | <= 10 uW | 4.871 |  |  |  | configured |
| ipd | power.ipd_na | <= 100 nA | 16.42 | 1.77 | 14.06 | 390.2 | configured |
| function_tt | mission.track_err_pct | <= 1 % of full scale | 0.003323 |  |  |  | schematic |
| function | mission.track_err_pct | <= 1 % of full scale | 0.003323 | 0.003172 | 0.00498 | 0.02208 | schematic |
| model_gm_wide | model.gm_err_wide_pct | <= 2 % | not run | not run | not run | not run | none |
| model_gm_narrow | model.gm_err_narrow_pct | <= 2 % | not run | not run | not run | not run | none |
| seq_bench | seq.failures | <= 0  | 0 |  |  |  | configured |
| seq_reset | seq.reset_unknowns | <= 0  | 0 |  |  |  | configured |
| flow_setup | flow.setup_slack_ns | >= 0 ns | not run |  |  |  | none |
| flow_hold | flow.hold_slack_ns | >= 0 ns | not run |  |  |  | none |
| flow_route | flow.route_violations | <= 0  | not run |  |  |  | none |
| noise_narrow | noise.vn_1k_nv | <= 400, stretch nV/rtHz | 1051 | 1158 | 1171 | 964.5 | schematic |
| bw_wide | ac.bw_wide_khz | >= 300, stretch kHz | 608 | 929.1 | 473.6 | 606.3 | schematic |
| bw_narrow | ac.bw_narrow_khz | >= 300, stretch kHz | 564.7 | 917.2 | 344 | 470.8 | schematic |
| overload_peak | overload.iout_peak_ua | <= 3 uA | 2.951 | 2.421 | 2.589 | 3.613 | schematic |
| overload_recover | overload.recover_us | <= 10 us | 4.828 | 5.926 | 5.794 | 5.133 | schematic |
| overload_monotonic | overload.falling_steps | <= 0  | 0 | 0 | 0 | 0 | schematic |
| mirror_headroom | headroom.copy_spread_pct | <= 0.1 % | 0.0266 | 0.04707 | 0.03663 | 0.01054 | schematic |
| ready_fall | settle.ready_fall_ns | <= 100 ns | 1.235 | 1.267 | 1.263 | 1.216 | schematic |
| rng_edges | settle.rng_extra_edges | <= 0  | 0 | 0 | 0 | 0 | schematic |
| ready_in_ramp | mission.ready_before_en_v | printed, stretch V | 0.1289 | 0.2173 | 0.1453 | 0.06086 | schematic |
| ready_at_points | mission.ready_low_points | <= 0  | 0 | 0 | 0 | 0 | schematic |
| iout_at_power_down | mission.pd_peak_ratio | <= 1.005  | 1.042 | 1.035 | 1.028 | 1.043 | schematic |

The whole circuit tracks VIN in both ranges in the mission run at tt, and
READY rises only after IOUT has settled:

![mission run at tt](doc/mission_tt.png)

The plot is made by `make demo` (mission bench, tt, schematic, sequencer
logic in d_cosim) on commit 5416e1d, in the CI run of a clean clone. At
VIN = 0.1 V the wake overshoots to about 0.5 uA before it settles, because
the precharge places G at its mid-scale level.

## Ports

| port | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | the only supply, shared with the sequencer |
| VIN | input | 0.1 V to VDD - 0.1 V (wide), 0.1 V to 0.55 V (narrow) | driven through the sensor's 10 kOhm |
| IREF | input | 250 nA into the pin | reference from the hub, always sunk by the bias diode |
| EN | input | CMOS | high for active, low for power-down; must be low while VDD ramps |
| RANGE | input | CMOS | low for wide, high for narrow |
| HOLD[3:0] | input | static | hold count in CLK cycles, at least 10, and 0 means 16 |
| CLK | input | 1 MHz CMOS | sequencer clock, may run in power-down |
| IOUT | output | 0 to 1.8 uA in range, below 3 uA in overload | sourced into the next stage's diode-connected nMOS |
| READY | output | CMOS | high only while IOUT is within 0.5 % of its final value |

duivi has no power-on reset of its own. The hub's power-on reset must hold EN
low while VDD ramps.

## Sign-off

`signoff` is a required tool. `signoff run signoff/duivi.toml` runs every bench
at tt, ss_cold, ss_hot and ff_hot (and the mismatch rows on 30 fixed seeds at
tt), holds each figure to the locked limits in signoff/duivi.limits.toml, and
ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, the one list of what
is not met or not built yet, which CI prints.

duivi_core (both OTAs, the attenuator with its range switches and RS, the
output mirror and the compensation) is drawn. signoff/duivi.toml lists it with
its layout, so every bench simulates its Magic extraction, while the bias block
and the sequencer stay schematic. signoff/duivi_core.toml (kind analog) holds
the drawn core alone: the kit's DRC deck, LVS against the xschem netlists,
extraction, its area and a dc bench, and the two faults that concern it. In
signoff's own tables a run that mixes the extracted core with schematic cells
is marked "on the schematic"; the table below says which runs took the
extracted core.

## Building and testing

| command | what it does |
|---|---|
| `make` | xschem netlists of the five leaf blocks, the layout of duivi_core, Yosys synthesis of the sequencer's core (duivi_seq_core) to sg13g2_stdcell, OpenROAD's write_cdl and the core's ngspice netlist, and the Icarus build of the sequencer for d_cosim |
| `make layout` | draws duivi_core in Magic from layout/*.tcl with the kit's device generators and writes build/layout/duivi_core.gds (part of `make`) |
| `make kit-rules` | the own check of the wide-metal spacing rules on that GDS (doc/layout.md) |
| `make layout-png` | redraws doc/layout_duivi_core.png from the GDS |
| `make check` | builds, runs `signoff run` on every configuration in signoff/, the wide-metal check and the measurement tests, and ends with `N passed, N failed` |
| `make demo` | installs matplotlib where it is missing, runs the mission bench at tt and writes doc/mission_tt.png (DEMO_PLOT sets another path) |
| `make noise-breakdown` | each device's share of the input-referred noise at 1 kHz, narrow range, tt |
| `make crossings` | the dc, loop and headroom benches at ten crossings of the ranges outside the CI corners |
| `make seq-bench` | the Verilator and Icarus benches of the sequencer alone |
| `bash .ci/run` | what CI runs: installs what it uses, then `make check` and `make demo`, then prints signoff/pending |

The tools are the ones on the machine: xschem, ngspice 45 with the kit's OSDI
models, Yosys with read_slang, OpenROAD, Verilator and Icarus Verilog (also
inside ngspice through d_cosim), and Python 3 with pytest and matplotlib. Every tool and package that the specification names is
served here, so none is replaced.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: ota_main, ota_aux, atten, mirror_out, bias |
| spice/ | hand-written levels: duivi_core, duivi_afe, duivi, and duivi_seq (the sequencer's switched supply and always-on cells) |
| layout/ | Magic Tcl scripts of the drawn core: one per block, duivi_core.tcl placing and wiring them, and draw.tcl with the small drawing procedures they share |
| cosim/ | the sequencer's d_cosim view (its always-on level in kit cells around the synthesised core) and duivi_cosim, the top that the long transients use |
| rtl/, tb/seq/ | the sequencer and its Verilator and Icarus benches |
| flow/ | synthesis, CDL and netlist scripts, and the generator of the ota_main schematic |
| benches/ | ngspice decks named as the locked figures, their post scripts, and block benches |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | design notes, the review table and the plots |
