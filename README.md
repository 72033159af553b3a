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

RESULTS_TABLE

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

## Building and testing

| command | what it does |
|---|---|
| `make` | xschem netlists of the five leaf blocks, Yosys synthesis of duivi_seq to sg13g2_stdcell, OpenROAD's write_cdl and the ngspice netlist of the sequencer |
| `make check` | builds, runs `signoff run` on every configuration in signoff/ and the measurement tests, and ends with `N passed, N failed` |
| `make demo` | runs the mission bench at tt and writes doc/mission_tt.png (needs matplotlib) |
| `make seq-bench` | the Verilator and Icarus benches of the sequencer alone |
| `bash .ci/run` | what CI runs: installs what it uses, then `make check`, then prints signoff/pending |

The tools are the ones on the machine: xschem, ngspice 45 with the kit's OSDI
models, Yosys with read_slang, OpenROAD, Verilator and Icarus Verilog, and
Python 3 with pytest. Every tool and package that the specification names is
served here, so none is replaced.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: ota_main, ota_aux, atten, mirror_out, bias |
| spice/ | hand-written levels: duivi_core, duivi_afe, duivi |
| rtl/, tb/seq/ | the sequencer and its Verilator and Icarus benches |
| flow/ | synthesis, CDL and netlist scripts, and the generator of the ota_main schematic |
| benches/ | ngspice decks named as the locked figures, their post scripts, and block benches |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | design notes, the review table and the plots |
