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
