# Offset

The input-referred offset of duivi is the VIN at which the best-fit line of IOUT crosses zero (dc.offset_wide_mv and dc.offset_narrow_mv). The main loop holds FB at VIN plus the offset of ota_main. ota_aux then sets node A to FB/2 in the wide range and to FB in the narrow range, so its offset counts twice in the wide range. T2/T1 and RS turn node A into IOUT, and a copy error of T2/T1 only moves the zero crossing if it depends on the current. A ratio error of the attenuator changes the wide gain and leaves the zero crossing alone.

## Block benches

Each block has its own mismatch bench in benches/blocks. Every figure below comes from the schematic netlists (build/netlist, written by `make netlists`) at tt with the kit's mos_tt_mismatch and res_typ_mismatch sections, on the fixed seeds 1 to 30. The decks carry `.option seed=1`, and the other seeds are copies of the deck with that line changed:

```
mkdir -p build/blocks
for n in $(seq 1 30); do
  sed "s/^\.option seed=1$/.option seed=$n/" benches/blocks/ota_aux_offset.sp > build/blocks/ota_aux_offset_$n.sp
  (cd build/blocks && ngspice -b ota_aux_offset_$n.sp) | grep ' = '
done
```

build/blocks must hold a .spiceinit that loads the kit's OSDI models (psp103, r3_cmc, mosvar) and sets `num_threads=1`. The same loop runs the other decks.

| Deck | What it measures |
|------|------------------|
| ota_main_offset.sp | ota_main in a DC servo that holds OUT at VDD - 0.5 V, with INN at VIN and INP at FB as in duivi_core. VIN is swept over each range, and the zero crossing of the best fit of FB against VIN is the share of the converter's offset. |
| ota_aux_offset.sp | one ota_aux with the attenuator, as a follower (narrow mux) and as a gain of two (wide). The intercept of the best fit of FB against node A is the share referred to VIN, because the main loop holds FB at VIN. |
| mirror_out_copy.sp | T1 and T2 under a servo on G that sets node A on RS, with IOUT into the next stage's diode. The best fit IOUT = ratio I1 + I0 gives the copy ratio, and I0 is referred to VIN through RS (through 2 RS in the wide range). |
| atten_ratio.sp | 1 + R1/R2 from the best fit of FB against NM in the wide range. |

## Budget

| Block | Figure (sigma of 30) | Share of VIN offset, wide | Share of VIN offset, narrow | Budget |
|-------|----------------------|---------------------------|-----------------------------|--------|
| ota_main, the block of that time | 1.22 mV input offset | 1.22 mV | 1.23 mV | 2.0 mV |
| ota_main, present block | 3.06 mV input offset (wide), 2.96 mV (narrow) | 3.06 mV | 2.96 mV | 2.0 mV |
| ota_aux, previous sizes | 5.10 mV as follower, 5.12 mV as gain of two | 10.23 mV | 5.10 mV | 1.0 mV at its input |
| ota_aux, present sizes | 0.97 mV as follower, 0.97 mV as gain of two | 1.94 mV | 0.97 mV | 1.0 mV at its input |
| T2/T1 of mirror_out | 0.43 % ratio, 1.2 nA offset current | 1.22 mV | 0.70 mV | 0.5 mV |
| attenuator | 0.098 % on 1 + R1/R2 (2.004 MOhm in total) | none | none | |
| Sum of squares, ota_main of that time | | 2.6 mV | 1.7 mV | 2.9 mV |
| Sum of squares, present blocks | | 3.8 mV | 3.2 mV | 2.9 mV |

The gain-of-two error of ota_aux has a sigma of 0.099 %, which is the ratio error of the attenuator. The wide gain error of the converter follows it, and gm_ratio in the mismatch run stays between 1.9937 and 2.0044.

The present ota_main row comes from ota_main_offset.sp on seeds 1 to 30 on the schematic of the circuit with the keeper MPBK (3.05 mV without it, same draws, so the keeper moves only the mean, by -0.14 mV). Its share is dominated by the fold sinks M9 and M10. With the instance parameter mm_ok=0 on every device but one group, the same 30 seeds gave 2.88 mV for M9 and M10 alone, 0.69 mV for the load mirror and the cascodes, 0.59 mV for the pairs with the steering and 0.02 mV for the booster. The sinks carry 80 nA against 24 nA in each pair device, all in weak inversion, so a sink's Vt error reaches the input about 3.3 times over. They went from 168 um2 at L = 24u to 40 um2 at L = 8u on the IB line for a fast wake (doc/ota_main.md), and no mismatch run checked that step; the estimate of 1.6 mV written then was wrong.

T2/T1 takes more than its budget. Its ratio moves with the current because T1 and T2 run in weak inversion at the bottom of the range and in strong inversion at the top, so the Vt and beta mismatch weigh differently along the line. The best fit turns that into an intercept of 1.2 nA. Longer or larger T1 and T2 would cut it, which is a change to mirror_out.

## Whole converter

`signoff sim signoff/duivi.toml dc --corner tt --samples 30 --out build/sim_dc_mc` on the schematic gives these figures:

| Figure | Previous ota_aux | Present ota_aux |
|--------|------------------|-----------------|
| offset_wide (sigma of 30) | 11.5 mV | 2.59 mV |
| offset_narrow (sigma of 30) | 5.85 mV | 1.68 mV |
| gm_ratio, 30 samples | 1.992 to 2.007 | 1.9937 to 2.0044 |

The sums of squares of the block shares (2.6 mV and 1.7 mV) agree with the converter within the spread of 30 samples. The previous figures are the CI run of commit 826299c in the README.

On the extracted core the same bench reads higher, and the draw moves with
the netlist. The dc bench at tt with 30 samples gave:

| run | offset_wide | offset_narrow |
|---|---|---|
| commit bf2f2bf, seed 1 (the default) | 3.13 mV | 2.57 mV |
| commit 616de33, `--seed 2` | 4.43 mV | 3.91 mV |
| commit 416a440, seed 1 | 3.59 mV | 3.36 mV |
| commit 416a440, `--seed 2` | 4.17 mV | 3.71 mV |
| e40f2b1, seed 1 (CI) | 3.66 mV | 2.75 mV |
| present circuit (VBPC, VREF and O1 parked, MFK), seed 1 (CI) | 3.74 mV | 3.09 mV |
| e40f2b1, `--seed 2` | 5.11 mV | 4.74 mV |
| e40f2b1, `--seed 3` | 4.11 mV | 3.72 mV |
| e40f2b1, `--seed 4` | 3.33 mV | 2.88 mV |
| e40f2b1, `--seed 5` | 3.81 mV | 3.22 mV |

416a440 changed only the compensation of the main loop, which has no part in
the DC offset, but its netlist has four MIM devices fewer, so every sample
draws other values; e40f2b1 added a MOS device, a MIM and an rhigh unit
(ota_main's keeper, ota_aux's kick), and the present circuit five MOS
devices and two MIMs more (the parked lines and MFK), with the same effect.
The rows are `signoff run signoff/duivi.toml` (seed 1) and
`signoff sim signoff/duivi.toml dc --corner tt --samples 30 --seed N`. Over
the five seeds of e40f2b1, 150 samples, sigma of offset_wide is 4.05 mV and
of offset_narrow 3.54 mV; seeds 2 to 5 were not run on the present circuit.
offset_wide therefore does not hold
its 4 mV limit with any margin: the CI seed passes, two of five seeds fail.
The sum of squares of the present block shares (3.8 mV wide, 3.2 mV narrow)
agrees with it, and ota_main's fold sinks M9/M10 set most of it (see the
budget). The block shares were not run on the extracted netlists.
