# Crossings

The CI corners pair slow MOS with high (wcs) passives at 1.08 V and fast MOS
with low (bcs) passives at 1.32 V. The specification's ranges allow more
combinations, so `make crossings` reruns the dc, loop and headroom benches at
ten of them outside CI (flow/crossings.py swaps the model sections, the
supply and the temperature in each bench's tt deck and runs its post
script). Together these benches hold every block of duivi_afe: ota_main and
ota_aux (loop margins, transfer), atten (gm_ratio), mirror_out (headroom,
transfer) and bias (every run). The long whole-circuit transients (settle,
mission, power) are not run at the crossings.

## First run

Schematic netlists, commit 7269034 (ota_aux with the 1 mV offset design,
before the wake work on ota_main, mirror_out and bias):

| crossing | MOS | passives | VDD | temp | gm_ratio | inl_wide % | inl_narrow % | pm_wide | pm_narrow | pm_aux_wide | pm_aux_narrow | copy_spread % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0C_1v08 | ss | wcs | 1.08 | 0 | 1.9997 | 0.003 | 0.001 | 54.7 | 68.0 | 73.3 | 64.6 | 0.047 |
| ff_70C_1v08 | ff | bcs | 1.08 | 70 | 1.9981 | 0.029 | 0.019 | 58.7 | 61.8 | 66.0 | 58.7 | 0.036 |
| ss_bcs_1v08_0C | ss | bcs | 1.08 | 0 | 1.9996 | 0.010 | 0.013 | 63.3 | 68.2 | 68.5 | 61.8 | 0.047 |
| ss_bcs_1v08_70C | ss | bcs | 1.08 | 70 | 1.9994 | 0.015 | 0.019 | 65.4 | 70.1 | 66.8 | 61.9 | 0.037 |
| ss_bcs_1v32_0C | ss | bcs | 1.32 | 0 | 1.9994 | 0.012 | 0.005 | 57.0 | 58.8 | 67.6 | 58.6 | 0.015 |
| ss_bcs_1v32_70C | ss | bcs | 1.32 | 70 | 1.9991 | 0.018 | 0.007 | 60.9 | 64.1 | 66.0 | 59.5 | 0.011 |
| ff_wcs_1v08_0C | ff | wcs | 1.08 | 0 | 1.9986 | 0.187 | 0.165 | **37.0** | **44.0** | 73.6 | 51.3 | 0.066 |
| ff_wcs_1v08_70C | ff | wcs | 1.08 | 70 | 1.9983 | 0.237 | 0.226 | 52.5 | 59.5 | 72.2 | 51.9 | 0.036 |
| ff_wcs_1v32_0C | ff | wcs | 1.32 | 0 | 2.0013 | 0.357 | 0.349 | **13.8** | **26.5** | 71.6 | 52.1 | 0.023 |
| ff_wcs_1v32_70C | ff | wcs | 1.32 | 70 | 2.0024 | 0.363 | 0.383 | **36.9** | 52.3 | 71.9 | 50.2 | 0.011 |

Fast MOS with high passives breaks the main loop's phase margin (13.8 deg
at 1.32 V and 0 C against the specification's 50 deg). There RS is at its
high end, so gm(T1) RS and the crossover are at their highest, and fast MOS
at 0 C gives ota_main its highest gm, while the next poles (node A, ota_aux)
do not move up. No CI corner combines the two. The same crossings lift the
nonlinearity to 0.36 % of full scale, still inside 1 %. ota_aux's own loop
holds 50 deg everywhere, with 50.2 deg at the worst crossing.

The main loop must be mended for this case (its crossover held down where
gm(T1) RS is largest, for example with ota_main's tail following T1's
current, or more margin at the top crossover) and the case kept as a row;
until then it stands in signoff/pending.

## Run on the extracted core

`make crossings` on commit bf2f2bf, with duivi_core taken from its Magic
extraction (CG at five units, MTCL at 1u/17u) and the bias block from its
schematic. The headroom bench simulates mirror_out's schematic alone.

| crossing | gm_ratio | inl_wide % | inl_narrow % | pm_wide | pm_narrow | pm_aux_wide | pm_aux_narrow | copy_spread % |
|---|---|---|---|---|---|---|---|---|
| ss_0C_1v08 | 1.9995 | 0.003 | 0.002 | 52.4 | 68.6 | 65.5 | 56.5 | 0.047 |
| ff_70C_1v08 | 1.9981 | 0.035 | 0.015 | 62.2 | 67.4 | 57.4 | 52.5 | 0.034 |
| ss_bcs_1v08_0C | 1.9994 | 0.011 | 0.011 | 69.5 | 72.8 | 59.0 | **42.4** | 0.047 |
| ss_bcs_1v08_70C | 1.9946 | 0.012 | 0.704 | 71.2 | 77.9 | 58.1 | **40.9** | 0.037 |
| ss_bcs_1v32_0C | 1.9993 | 0.012 | 0.006 | 63.3 | 70.2 | 58.6 | **36.5** | 0.015 |
| ss_bcs_1v32_70C | 1.9992 | 0.102 | 0.007 | 68.1 | 73.6 | 57.7 | **34.6** | 0.011 |
| ff_wcs_1v08_0C | 1.9986 | 0.177 | 0.157 | **27.2** | 50.7 | 59.3 | 52.3 | 0.066 |
| ff_wcs_1v08_70C | 1.9985 | 0.232 | 0.216 | 51.0 | 64.2 | 61.2 | 50.8 | 0.034 |
| ff_wcs_1v32_0C | 2.0011 | 0.340 | 0.337 | **-4.8** | **39.4** | 60.4 | **48.0** | 0.023 |
| ff_wcs_1v32_70C | 2.0020 | 0.346 | 0.369 | **24.7** | 61.8 | 62.5 | **46.3** | 0.011 |

The drawn core makes both weak cases worse than the schematic did:

- Fast MOS with high passives: the main loop is unstable in the wide range at
  1.32 V and 0 C (-4.8 deg) and has 24.7 deg to 27.2 deg at two more
  crossings. Its crossover there is the highest of any condition, and the
  poles that the wiring adds to A, the folding nodes of ota_main and ota_aux
  sit closer to it than on the schematic.
- Slow MOS with low passives: ota_aux's follower loop (narrow range) falls to
  34.6 deg to 42.4 deg. The CI corners pair slow MOS with high passives only.
- The clamp of G, now at MTCL 1u/17u, reaches into the narrow range at ss
  with low resistors and 70 C, where full scale is 1.62 uA: inl_narrow is
  0.70 %, still inside 1 %. The clamp's threshold follows the MOS corner and
  full scale follows the resistors, so this crossing and overload_peak at
  ff_hot pull the threshold in opposite directions.

## Present run

`make crossings` on the present circuit (CG across T1, ota_aux's CC at 8u
and its kick, ota_main's VBPC, VREF and O1 parked at VDD in power-down with
their kicks, the fold keeper MFK and the keeper MPBK at 0.5u/15u), with
duivi_core from its Magic extraction and the bias block from its schematic:

| crossing | gm_ratio | inl_wide % | inl_narrow % | pm_wide | pm_narrow | pm_aux_wide | pm_aux_narrow | copy_spread % |
|---|---|---|---|---|---|---|---|---|
| ss_0C_1v08 | 1.9995 | 0.003 | 0.002 | 65.0 | 71.4 | 71.5 | 60.8 | 0.047 |
| ff_70C_1v08 | 1.9975 | 0.029 | 0.010 | 59.6 | 65.7 | 62.1 | 59.4 | 0.034 |
| ss_bcs_1v08_0C | 1.9994 | 0.011 | 0.012 | 62.4 | 70.8 | 63.3 | **49.3** | 0.047 |
| ss_bcs_1v08_70C | 1.9945 | 0.010 | 0.711 | 63.2 | 71.8 | 62.4 | **49.3** | 0.037 |
| ss_bcs_1v32_0C | 1.9993 | 0.012 | 0.006 | 63.6 | 69.3 | 63.4 | **43.6** | 0.015 |
| ss_bcs_1v32_70C | 1.9992 | 0.105 | 0.007 | 63.4 | 70.2 | 62.2 | **43.1** | 0.011 |
| ff_wcs_1v08_0C | 1.9985 | 0.176 | 0.157 | 59.5 | 66.7 | 64.2 | 57.3 | 0.066 |
| ff_wcs_1v08_70C | 1.9978 | 0.205 | 0.206 | 60.2 | 67.6 | 65.4 | 57.2 | 0.034 |
| ff_wcs_1v32_0C | 2.0011 | 0.338 | 0.336 | 53.9 | 62.1 | 64.8 | 53.8 | 0.023 |
| ff_wcs_1v32_70C | 2.0019 | 0.318 | 0.351 | 56.6 | 64.4 | 66.1 | 52.4 | 0.011 |

The main loop keeps 53.9 deg or more at every crossing, because its
crossover does not follow gm(T1) RS. ota_aux's follower loop holds 50 deg
with fast MOS and high passives (52.4 deg or more), and with slow MOS and
low passives it has 43.1 deg to 49.3 deg. Before the parked lines and MFK
(e40f2b1) the same run gave 54.6 deg for the main loop and 43.2 deg to
49.4 deg for the follower there. On commit 416a440, with CC at 7.5u, it gave
30.7 deg to 39.6 deg there and 47.6 deg and 49.5 deg with fast MOS and high
passives at 1.32 V; CG and RZG on node A had cost it 2 deg to 5 deg
(doc/ota_aux.md). The clamp still reaches into the narrow range with slow
MOS and low passives at 1.08 V and 70 C (inl_narrow 0.71 %).

These cases have no row of their own and stand in signoff/pending. Mending
them needs ota_aux's follower loop made robust to the resistor corner, and
a clamp threshold set by a resistor like RS.
