# duivi

duivi is a rail-to-rail voltage-to-current converter hard macro in IHP SG13G2.
It is the input stage of a current-controlled-oscillator readout in a
duty-cycled wearable sensor hub. It draws about 4 uA, wakes in microseconds and
offers two transconductance ranges, 1 uS (wide, VIN 0.1 V to VDD - 0.1 V) and
2 uS (narrow, VIN 0.1 V to 0.55 V), set by feedback voltage attenuation with
rhigh resistors. A SystemVerilog sequencer raises READY a hold count of clock
cycles after EN or a RANGE change.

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
               |                 0.5 pF behind 390 kOhm from G to node A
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
signoff/duivi.toml -j 7` on the present circuit (35 minutes on 7 cores).
Everything that failed there is in signoff/pending. The benches took duivi_core from its Magic extraction (layout/duivi_core.tcl) and
the bias block and the sequencer from their schematics: xschem for bias, the
hand-written always-on level and the gate-level netlist of the sequencer's
core. The headroom bench simulates mirror_out's schematic alone, because node
A is not a pin of the drawn core, and the wake bench the sequencer alone
("configured" marks a command that runs its own decks). The settle bench
times each event against the operating point of the analog core in the
event's final state, from a deck of its own. The rows with temp and vdd
run their bench at each corner's process and passives at that supply and
temperature: the loop bench at 1.32 V and 0 C, where both loops' crossovers
are highest, and the settle bench there and at 1.08 V and 70 C, the two
pairings that the corners leave out. In those rows the ss_cold and ss_hot
columns are the same run. The settle and mission runs take the sequencer's logic from its gate-level Verilog in
ngspice's d_cosim with kit buffers at its outputs; the power bench uses the
transistor-level sequencer with its switched supply (doc/simulation.md,
doc/power_domain.md). Every row has a figure at every corner it is judged at.
`signoff run signoff/duivi_core.toml` on the same circuit ended in SIGNOFF PASS: zero
DRC errors in the kit's deck, an LVS match of 170 devices, 4716 fF of
extracted wiring, an area of 123846 um2, and both planted faults caught
(doc/layout.md).

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|---|
| gm_ratio | dc.gm_ratio | >= 1.96 and <= 2.04  | 1.999 | 1.999 | 1.999 | 1.999 | extracted core, schematic bias and sequencer |
| gm_ratio_mismatch | dc.gm_ratio | >= 1.96 and <= 2.04  | 1.994 to 2.004 (30 samples) |  |  |  | extracted core, schematic bias and sequencer |
| inl_wide | dc.inl_wide_pct | <= 1 % of full scale | 0.007735 | 0.00331 | 0.00795 | 0.03488 | extracted core, schematic bias and sequencer |
| inl_narrow | dc.inl_narrow_pct | <= 1 % of full scale | 0.004294 | 0.001868 | 0.004563 | 0.01788 | extracted core, schematic bias and sequencer |
| offset_wide | dc.offset_wide_mv | <= 4 (sigma) mV | 3.74 (sigma of 30) |  |  |  | extracted core, schematic bias and sequencer |
| offset_narrow | dc.offset_narrow_mv | <= 4 (sigma) mV | 3.09 (sigma of 30) |  |  |  | extracted core, schematic bias and sequencer |
| pm_wide | loop.pm_wide_deg | >= 50 deg | 64.06 | 64.95 | 64.92 | 57.56 | extracted core, schematic bias and sequencer |
| pm_narrow | loop.pm_narrow_deg | >= 50 deg | 69.43 | 71.43 | 72.26 | 66.39 | extracted core, schematic bias and sequencer |
| pm_aux_wide | loop.pm_aux_wide_deg | >= 50 deg | 66.19 | 71.47 | 69.17 | 61.11 | extracted core, schematic bias and sequencer |
| pm_aux_narrow | loop.pm_aux_narrow_deg | >= 50 deg | 61.08 | 60.81 | 60.59 | 57.84 | extracted core, schematic bias and sequencer |
| settle_en | settle.settle_en_us | <= 10 us | 8.321 | 10.02 | 8.448 | 10.77 | extracted core, schematic bias and sequencer |
| settle_range | settle.settle_range_us | <= 10 us | 6.744 | 6.666 | 7.184 | 6.81 | extracted core, schematic bias and sequencer |
| ready_order | settle.ready_margin_us | >= 0 us | 3.015 | 1.227 | 2.804 | 0.4851 | extracted core, schematic bias and sequencer |
| power_active | power.power_uw | <= 10 uW | 4.963 |  |  |  | extracted core, schematic bias and sequencer |
| ipd | power.ipd_na | <= 100 nA | 4.947 | 0.6491 | 5.546 | 80.23 | extracted core, schematic bias and sequencer |
| function_tt | mission.track_err_pct | <= 1 % of full scale | 0.004745 |  |  |  | extracted core, schematic bias and sequencer |
| function | mission.track_err_pct | <= 1 % of full scale | 0.004745 | 0.002039 | 0.004952 | 0.02343 | extracted core, schematic bias and sequencer |
| model_gm_wide | model.gm_err_wide_pct | <= 2 % | not run | not run | not run | not run | none |
| model_gm_narrow | model.gm_err_narrow_pct | <= 2 % | not run | not run | not run | not run | none |
| seq_bench | seq.failures | <= 0  | 0 |  |  |  | configured |
| seq_reset | seq.reset_unknowns | <= 0  | 0 |  |  |  | configured |
| flow_setup | flow.setup_slack_ns | >= 0 ns | not run |  |  |  | none |
| flow_hold | flow.hold_slack_ns | >= 0 ns | not run |  |  |  | none |
| flow_route | flow.route_violations | <= 0  | not run |  |  |  | none |
| noise_narrow | noise.vn_1k_nv | <= 400, stretch nV/rtHz | 1057 | 1163 | 1176 | 985.4 | extracted core, schematic bias and sequencer |
| bw_wide | ac.bw_wide_khz | >= 300, stretch kHz | 662 | 893.4 | 521.8 | 565.5 | extracted core, schematic bias and sequencer |
| bw_narrow | ac.bw_narrow_khz | >= 300, stretch kHz | 650.2 | 871.1 | 461.2 | 478.7 | extracted core, schematic bias and sequencer |
| pm_wide_1v32_0c | loop.pm_wide_deg | >= 50 deg, temp=0, vdd=1.32 | 61.47 | 61.44 | 61.44 | 59.51 | extracted core, schematic bias and sequencer |
| pm_narrow_1v32_0c | loop.pm_narrow_deg | >= 50 deg, temp=0, vdd=1.32 | 67.54 | 69.02 | 69.02 | 66.29 | extracted core, schematic bias and sequencer |
| pm_aux_wide_1v32_0c | loop.pm_aux_wide_deg | >= 50 deg, temp=0, vdd=1.32 | 67.03 | 72.32 | 72.32 | 62.27 | extracted core, schematic bias and sequencer |
| pm_aux_narrow_1v32_0c | loop.pm_aux_narrow_deg | >= 50 deg, temp=0, vdd=1.32 | 60.53 | 56.28 | 56.28 | 63.78 | extracted core, schematic bias and sequencer |
| settle_en_1v08_70c | settle.settle_en_us | <= 10 us, temp=70, vdd=1.08 | 9.12 | 8.448 | 8.448 | 9.565 | extracted core, schematic bias and sequencer |
| ready_order_1v08_70c | settle.ready_margin_us | >= 0 us, temp=70, vdd=1.08 | 2.131 | 2.804 | 2.804 | 1.686 | extracted core, schematic bias and sequencer |
| settle_en_1v32_0c | settle.settle_en_us | <= 10 us, temp=0, vdd=1.32 | 7.369 | 8.788 | 8.788 | 7.617 | extracted core, schematic bias and sequencer |
| ready_order_1v32_0c | settle.ready_margin_us | >= 0 us, temp=0, vdd=1.32 | 3.98 | 2.65 | 2.65 | 3.711 | extracted core, schematic bias and sequencer |
| overload_peak | overload.iout_peak_ua | <= 3 uA | 2.389 | 2.047 | 2.152 | 2.84 | extracted core, schematic bias and sequencer |
| overload_recover | overload.recover_us | <= 10 us | 6.06 | 8.44 | 8.117 | 5.682 | extracted core, schematic bias and sequencer |
| overload_monotonic | overload.falling_steps | <= 0  | 0 | 0 | 0 | 0 | extracted core, schematic bias and sequencer |
| mirror_headroom | headroom.copy_spread_pct | <= 0.1 % | 0.0266 | 0.04712 | 0.03663 | 0.01054 | schematic |
| ready_fall | settle.ready_fall_ns | <= 100 ns | 1.235 | 1.267 | 1.263 | 1.216 | extracted core, schematic bias and sequencer |
| rng_edges | settle.rng_extra_edges | <= 0  | 0 | 0 | 0 | 0 | extracted core, schematic bias and sequencer |
| ready_in_ramp | mission.ready_before_en_v | printed, stretch V | 0.1289 | 0.2173 | 0.1453 | 0.06102 | extracted core, schematic bias and sequencer |
| ready_at_points | mission.ready_low_points | <= 0  | 0 | 0 | 0 | 0 | extracted core, schematic bias and sequencer |
| iout_at_power_down | mission.pd_peak_ratio | <= 1.005  | 1.099 | 1.094 | 1.077 | 1.085 | extracted core, schematic bias and sequencer |
| wake_en_ok | wake.en_ok_us | <= 0.2 us | 0.05056 | 0.1036 | 0.09569 | 0.03298 | schematic |
| wake_reset_order | wake.reset_margin_ns | >= 0 ns | 21.94 | 34.31 | 34.9 | 17.8 | schematic |
| wake_flops | wake.flops_not_reset | <= 0  | 0 | 0 | 0 | 0 | schematic |
| wake_rng | wake.rng_dips | <= 0  | 0 | 0 | 0 | 0 | schematic |

settle_en misses at ff_hot (10.77 us) and at ss_cold (10.02 us), both in
the wake at VIN = 0.1 V in the wide range that comes 3 us after EN fell from
full scale (settle_long.sp); it is listed in signoff/pending. Every wake
after a long power-down, from the operating point in power-down or after
1 ms, settles within 9.91 us at every corner and in the own rows at
1.08 V, 70 C and 1.32 V, 0 C, and the own rows of settle_en are met (9.57 us
and 8.79 us at worst). READY rises 0.49 us or more after IOUT has settled
(ready_order), the least at ff_hot in the wake that misses
(doc/ota_main.md). offset_wide passes at the seed that CI draws (3.74 mV),
but the same bench at seeds 2 to 5 gave 5.11, 4.11, 3.33 and 3.81 mV on the
circuit before the parked lines (e40f2b1), so the converter does not hold
its 4 mV with any margin; ota_main's fold sinks set most of it
(doc/offset.md).
iout_at_power_down stays open (signoff/pending).

![mission run at tt](doc/mission_tt.png)

The plot is made by `make demo` (mission bench, tt, extracted duivi_core,
sequencer logic in d_cosim) on the present circuit. The two spikes of IOUT at the
wake, 1.4 ns after EN and at the release of PRE, come from PRE's wiring beside
IOUT's in the drawn core (doc/layout.md); READY is low through both.

![duivi_core layout](doc/layout_duivi_core.png)

The present layout of duivi_core, drawn by `make layout-png` from
build/layout/duivi_core.gds: ota_main at the left, atten with its rhigh units
in the middle, ota_aux at the bottom right with mirror_out upside down above
it (doc/layout.md).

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
| READY | output | CMOS | rises HOLD clock cycles after EN or a RANGE change and falls at once when RANGE changes; with HOLD = 10 it rose 0.49 us or more after IOUT came within 0.5 % of its final value in every event of the settle bench (ready_order), the least at ff_hot in a wake whose settling misses settle_en |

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
