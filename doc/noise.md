# Noise

The stretch row noise_narrow asks for at most 400 nV/rtHz at 1 kHz in the
narrow range, as a .noise estimate. The noise bench (benches/noise.sp) holds
VIN at 0.325 V through the 10 kOhm source and refers the noise of the current
into the next stage to VIN.

## Where the noise comes from

`make noise-breakdown` runs the noise bench at tt and splits the
input-referred density at 1 kHz by device (flow/noise_breakdown.py). On the
schematic, before the offset work on ota_aux, it gave 1958 nV/rtHz:

| device | nV/rtHz | share of power |
|---|---|---|
| ota_aux load mirror MPL1, MPL2 (0.5u/1u) | 1142, 1152 | 69 % |
| mirror_out T1, T2 (7u/7u) | 537, 537 | 15 % |
| ota_aux input pair MP1, MP2 (2u/2u) | 379, 379 | 7 % |
| ota_main load mirror M3, M4 | 258, 258 | 3 % |
| ota_aux folding sinks MNF1, MNF2 | 201, 203 | 2 % |
| ota_main sinks M9, M10 | 183, 183 | 2 % |
| ota_main pMOS pair MP1, MP2 | 158, 158 | 1 % |
| each rhigh unit of RS | 47 | below 0.1 % |

Nearly all of it is flicker noise. The small ota_aux devices, which also set
its offset, dominate. T1 and T2 come next, and the plan's 90 um2 each (now
49 um2) would bring them to about 250 nV/rtHz each. The rhigh units do make
noise in this kit's r3_cmc model, as the table shows.

After the offset work on ota_aux (larger weak-inversion pair, degenerated
load mirror and sinks, doc/ota_aux.md) the same target gave 970 nV/rtHz:

| device | nV/rtHz | share of power |
|---|---|---|
| mirror_out T1, T2 (7u/7u) | 537, 537 | 61 % |
| ota_main load mirror M3, M4 | 258, 258 | 14 % |
| ota_aux input pair MP1, MP2 (12u/1.5u) | 192, 192 | 8 % |
| ota_main sinks M9, M10 | 183, 183 | 7 % |
| ota_main pMOS pair MP1, MP2 | 158, 158 | 5 % |
| ota_aux load mirror MPL1, MPL2 (1u/2u, degenerated) | 97, 99 | 2 % |
| each degeneration resistor of the ota_aux sinks | 50 | below 1 % |

T1 and T2 now dominate. At the plan's 90 um2 each they would give about
250 nV/rtHz each, and the sum would still sit near 600 nV/rtHz, above the
stretch row's 400 nV/rtHz, unless ota_main's mirror and sinks grow too.

## Measurement

The first bench took the noise on the voltage of the next stage's
diode-connected nMOS, so that device's own noise (1865 nV/rtHz referred to
VIN, 47 % of the 2704 nV/rtHz then printed) counted as duivi's. The bench
now senses the current into the next stage through a noiseless CCVS on the
ammeter, which leaves the diode out.
