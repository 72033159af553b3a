# Layout

## ota_main

layout/ota_main.tcl draws the cell in seven rows of devices from the kit's Magic generators. Every transistor and resistor has its own tap ring, a ptap ring at VSS for nMOS devices and an ntap ring in its own N-well for pMOS devices. From the bottom the rows are:

- the fold sinks M9 and M10 and the steering mirror MS1/MS2, then the bias nMOS (IB diode units, MB1, MB3, MB7) and the booster's fold keeper MFK
- the nMOS input pair, the nMOS sense pair and MB6
- the nMOS cascodes M7 and M8, the output switch MON and MSD, then the nMOS devices of the slew booster
- MBU and MOP, then the pMOS devices of the slew booster and MD11
- the pMOS core: the pMOS input pair, MSW, MT, the load mirror M3/M4 and the cascodes M5/M6, then O1's power-down switch MD14 and the kick capacitors CKC and CKR of VBPC and VREF
- bias pMOS (MB2, MB4, MB5, MB8, the switches MS4, MS8, the power-down switches MD12, MD13 of VBPC and VREF, and the booster's keeper MPBK)
- CKO, RKA, RKB and the kick capacitors CKI, CKN and CKP along the top edge

Every MIM of the cell is 8 um tall, CKO, CKI, CKN and CKP in the top row and CKC and CKR at the end of the pMOS core row, whose devices are 8 um wide. Drawn as squares, CKC and CKR (10 um and 11.5 um) made the top row the longest, and the core 127058 um2; in the pMOS core row as squares they made ota_main 4.3 um taller. As 8 um-tall rectangles of the same areas, with CKI, CKN and CKP reshaped the same way, the top row lost 3 um of height, and the core came to 123091 um2 before CKO, CKC and CKR grew to their present sizes (`signoff run signoff/duivi_core.toml` on each drawing).

Devices on the signal path stand at the left end of their rows, next to the trunks, and the bias devices further right. Above each row a channel holds one horizontal Metal2 track per net at a 0.6 um pitch, and every terminal rises to its track on a Metal3 stub. The inputs, OUT, and the folding and output nodes (INP, INN, OUT, OI, O1, NF1, NF2, PF1, PF2, PBU and TN) have an empty track on either side. Nets that meet in more than one channel, and the ports, join through vertical Metal3 trunks at the left edge. The trunks of OUT, INN, INP, NF2, NF1, PF2 and PF1 stand last, in that order next to the rows, at a 2 um pitch, and the other spaced nets have two empty trunk places on either side. The rings of a row are joined by a Metal1 bar along the bottom of the row, which is tapped to the channel. MPS1, MPS2 and MSWS have their bulk at TPS, so they form a group of their own with a separate bar and 1.2 um clear on each side of it.

### Matching

Each pair is split into two parallel units of half width, placed A B B A in one row. Netgen merges the units back into the schematic devices.

| Pair | Unit W/L | Row |
|------|----------|-----|
| MP1, MP2 | 4u/8u | pMOS core, at the left end, MSW beside the pair |
| MN1, MN2 | 2u/16u | second from the bottom |
| MPS1, MPS2 | 2u/1u | booster pMOS, in the TPS group with MSWS |
| MNS1, MNS2 | 1u/8u | second from the bottom, beside MN1/MN2 |

No dummies are drawn.

### Ports

VDD and VSS are Metal2 rails, 2 um wide, over the full width at the top and bottom edges. The other ports are 0.5 um Metal2 squares on their trunks, 2.75 um below the top edge, and nothing on Metal3 lies above them. INP is the exception: it sits 3 um above the bottom edge, where the top level takes FB to the attenuator, so FB carries no trunk above its last track.

| Port | Centre (um) |
|------|-------------|
| INP | 35.6, 3.0 |
| INN | 33.6, 156.04 |
| OUT | 31.6, 156.04 |
| IB | 5.0, 156.04 |
| ENA | 7.0, 156.04 |
| ENA_B | 9.0, 156.04 |

The cell is 204.04 um x 158.79 um.

Routing inside the cell uses Metal1 to Metal3. The capacitor plates are brought down to Metal3 beside each capacitor, the top plate through a TopMetal1 tab and TopVia1 on its left and the bottom plate through a Metal5 tab on its right. Each of these via stacks has a Metal4 pad of 0.29 um by 0.89 um, so Metal4 at the top level must keep clear of the eight pads between x = 48 um and 174.5 um, y = 137.5 um and 142.7 um.

### Kit notes

- At L = 0.13 um the kit's gate pad Metal2 sits 0.12 um from the drain and source Metal2 (M2.b). These devices are generated with `viagate 0 gtc 0 full_metal 0`, and the gate's Metal1 is taken up through the open top side of the ring to a via of our own.
- `botc 0` (no bottom gate contact) gives pSD.i and pSD.j violations in the generated devices, so both gate contacts are kept.
- Drain and source pads of the 0.25 um wide devices (MB6, MEU, MED) are below the Metal1 and Metal2 minimum areas as generated, and get extra metal on the side away from the gate.

### Sign-off

The first drawing of the cell was checked alone in a scratch signoff project (kind analog, ihp-sg13g2, corners tt, ss and ff) with the layout from `make build/layout/ota_main.gds` at commit c1cdf54 and the schematic netlist from `make netlists`. `signoff run signoff/blk.toml` gave:

| Check | Result |
|-------|--------|
| drc | pass, no violation |
| lvs | pass, 76 devices and 8 ports match |
| pex | 2035 fF of wiring (extracted, capacitance only) |
| area | 191.24 um x 123.39 um, 23597 um2 (ota_main.area_um2, layout) |

The spec check of that project has no rows and was not counted.

## Block drawing (ota_aux, atten, mirror_out)

The three blocks are drawn by layout/ota_aux.tcl, layout/atten.tcl and layout/mirror_out.tcl with the procedures of layout/draw.tcl. Every transistor is a single-finger device from the kit's generator in its own tap ring, a ptap ring for nMOS and an ntap ring in its own N-well for pMOS. Every resistor is a chain of rhigh units (`bar 0`), each in its own ptap ring at VSS.

We draw the rows the same way in all three blocks:

- Each terminal has a via2 landing outside its device's ring, D to the left and S to the right at mid height, G above or below the ring, and a resistor head beyond the nearer end of its ring.
- A row of devices feeds its own channel of horizontal Metal2 tracks, one track per net, and every landing drops on Metal3 to its track. Terminals on VDD or VSS drop straight to the rail beside the row. The pitch is 0.6 um in atten and 1.2 um in ota_aux and mirror_out, and a channel may leave a track empty to keep two nets apart.
- Nets that meet in two channels, and the ports, join on vertical Metal3 columns at 0.8 um pitch right of the rows.
- Rings of the row next to a rail are tied to it by a Metal2 strap, the others by a landing on a VDD or VSS track.
- MIM top plates are brought out through a TopMetal1 tab and TopVia1 on the left, bottom plates through a Metal5 tab on the right, each down to Metal3 through a via4 and via3 stack. Routing stays on Metal1 to Metal3 otherwise.

The Metal4 pads of these stacks (0.4 um square) lie inside the regions below, in block coordinates, and Metal4 at the top level must keep clear of them.

| Cell | x (um) | y (um) |
|------|--------|--------|
| ota_aux | 306.9 to 350.3 | 26.9 to 29.8 |
| atten | 89.4 to 102.7 | 27.8 to 29.5 |
| mirror_out | 193.5 to 247.8 | 10.3 to 30.4 |

VDD and VSS are Metal2 rails, 2 um wide, over the full width at the top and bottom edges. Every other port is a 0.5 um Metal2 square centred 3.0 um above the bottom edge, on its Metal3 column, with nothing on Metal3 below it. A of mirror_out is the exception (see below).

### Kit notes

- The generator's transistor rings are drawn with `gtc 0 gbc 0 full_metal 0`, which leaves Metal1 on the left and right sides of the ring only. The gate contacts then leave the ring on Metal1 to a via1 just outside it. Both gate contacts are kept, because `topc 0` or `botc 0` gives pSD.i and pSD.j violations.
- With `viasrc 0 viadrn 0 viagate 0` the drain and source contacts of the 0.25 um and 0.3 um wide devices are below the Metal1 minimum area. Their via1 gets a Metal1 bar on the ring side of the contact, 0.18 um clear of the gate contacts and of the ring.
- The ring's Metal1 is no longer closed, so the tie to a rail lands on the ring's left side, 0.52 um off the device's centre, clear of the D landing.

## ota_aux

From left to right the cell holds the rhigh strings, the two transistor rows with their channels, the join and port columns, and the MIMs CC, CB1 and CB2 over the channels, with the kick capacitor CKI above CC. The nMOS row stands on the VSS rail and feeds channel N above it. The pMOS row stands above channel P and feeds it from above, and the pMOS wells and VDD terminals join a VDD track there, which rises to the rail on its column. The strings stand on the VSS rail and drop into channel N, from their feet or from their heads.

The loop margins of the core depend on a few nodes of this cell more than on any other wiring, so the rows are arranged around them:

- O1, the gate of MPO, is the most sensitive node: each fF on it cost about 2 deg of pm_aux_narrow in our extracted runs. MNC2 stands in the upper row between MPO and the input pair, 3 um clear of the pMOS wells, with its ring tied to a VSS track of channel P. O1 (MPL2, MPD3, MPO and MNC2) is joined on a short Metal2 strap just above the row and comes to about 3 fF.
- D1 rises from MNC1 straight across channel N to the lowest track of channel P, instead of joining at the columns.
- The input pair (MPT, the dummies and MP1/MP2) stands at the right end of the upper row, next to the columns, so that INP (node A) and INN are short.
- Both channels have a 1.2 um pitch.
- The kick CKI stands 2 um right of CC and 4 um above it, in the empty upper part of the cell, so the core keeps its width. Its plates drop to channel N: one to the IB track, the other to KX, whose track runs to RKX at the end of the strings. RKX ties KX to ENA, so the long wire is KX, held by 30 kOhm and 0.3 pF, and the gate line IB gets no new wire beyond its drop.

| String | Units | w (um) | Unit l (um) | Ends |
|--------|-------|--------|-------------|------|
| RB | 7 | 0.5 | 58 | VSS, SNB |
| RR | 26 | 0.5 | 52 | VSS, SNR |
| RF1, RF2 | 7 | 1 | 57.57 | VSS, SF1 or SF2 |
| RL1, RL2 | 10 | 0.5 | 49 | VDD, SL1 or SL2 |
| RO | 2 | 0.5 | 42 | VSS, SNO |
| RKX | 1 | 0.5 | 10 | ENA, KX |

The unit counts keep every unit near 55 um, so the strings fit the height of the cell; RKX is one short unit. RF1 and RF2 come to 402.99 um against 403 um.

### Matching

MP1 and MP2 (12u/1.5u, ng=2) are drawn as four 6u/1.5u fingers in the order MP1A MP2A MP2B MP1B, between two dummy fingers of the same size whose terminals and wells are all on VDD. Netgen merges the fingers back into the schematic devices and drops the dummies.

### Ports

| Port | Centre (um) |
|------|-------------|
| INP | 298.81, 3.0 |
| INN | 299.61, 3.0 |
| OUT | 300.41, 3.0 |
| IB | 301.21, 3.0 |
| ENA | 302.01, 3.0 |
| ENA_B | 302.81, 3.0 |

The cell is 358.71 um x 67.48 um.

## atten

The 20 rhigh units (1.4u/121u) of R1, R2 and RS stand in one row with a dummy unit at each end. The order from the left is

DUM R1 R2 RS R1 R2 R1 R2 RS R1 R2 | R2 R1 RS R2 R1 R2 R1 RS R2 R1 DUM

which is mirrored about the centre, so each string has its centroid at the centre of the array. Each string starts at the foot of its first unit and alternates between head links in a channel above the array and foot links in channel R below it. R1 and RS run from the right end of the array, so that FB and A start next to the join columns. The links of one string share a track. The dummies have both heads and their rings on VSS. In channels M and R, FB, A and NM have an empty track on either side.

Below channel R, the switch row stands on the VSS rail and feeds channel M. MSW1 and MSW2 (8u/0.13u, ng=4) are four 2u/0.13u fingers each. MNW, MNN, MPW and MPN follow, and the wells of MPW and MPN join a VDD track of channel M, which rises to the VDD rail on its column. CF stands right of the join columns.

| Port | Centre (um) |
|------|-------------|
| FB | 77.8, 3.0 |
| A | 80.2, 3.0 |
| NM | 81.0, 3.0 |
| RNG | 81.8, 3.0 |
| RNG_B | 82.6, 3.0 |
| ENA | 83.4, 3.0 |

The cell is 105.5 um x 152.58 um.

## mirror_out

RZG stands at the left as five 0.8u/41u units on the VSS rail. The lower row holds the nMOS devices and the long pMOS devices MBC, MTCL and MPDR, and feeds channel N above it. The upper row of pMOS hangs from the VDD rail and feeds channel P below it. MTR and the small pMOS devices stand at its left, and the mirror groups (T1/T2, then T1C/T2C) at its right end, next to the columns, so that A and IOUT are short. CG and CX stand right of the join columns, over the channels. Both channels have a 1.2 um pitch, and A runs between VBC and IOUT, away from G. CG is one 18.3u MIM across T1: its top plate leaves on the Metal3 column left of it for GZ and its bottom plate on the column right of it for A, both down to channel P.

### Matching

T1, T2, T1C and T2C are each split into two halves of half width, placed A B B A between two dummies of the same size with all terminals on VDD:

| Group | Half W/L | Order |
|-------|----------|-------|
| T1, T2 | 3.5u/7u | TD1 T1A T2A T2B T1B TD2 |
| T1C, T2C | 7u/3u | TCD1 T1CA T2CA T2CB T1CB TCD2 |

MTR (22u/3.5u) is drawn as four 5.5u/3.5u quarters to keep the upper row low.

### CG split

This split concerns the earlier CG of 2 pF from GZ to VDD, before commit 416a440 moved CG across T1 as one 0.5 pF unit (doc/mirror_out.md).

The kit's MIM is at most 30 um on a side, so CG in xschem/mirror_out.sch is now four 16.35u x 16.35u units in parallel (m=4) instead of one 32.7u square. The area is the same (1069 um2) and the perimeter doubles. We ran the loop and settle benches at tt on the schematic before (an export of 68335de) and after the change:

| Figure | Before | After |
|--------|--------|-------|
| pm_wide (loop) | 55.63 deg | 55.72 deg |
| pm_narrow (loop) | 64.09 deg | 64.19 deg |
| pm_aux_wide (loop) | 69.84 deg | 69.84 deg |
| pm_aux_narrow (loop) | 61.86 deg | 61.86 deg |
| settle_en (settle) | 7.836 us | 7.861 us |
| settle_range (settle) | 3.466 us | 3.471 us |
| ready_margin (settle) | 3.666 us | 3.640 us |
| ready_fall (settle) | 1.235 ns | 1.235 ns |
| rng_extra_edges (settle) | 0 | 0 |

The runs were `signoff sim signoff/duivi.toml loop --corner tt` and `signoff sim signoff/duivi.toml settle --corner tt`, after the change at commit 9a15d37. The main loop gains 0.1 deg and the enable settling moves by 25 ns, so the split does no harm.

A leaves its column above channel P, 5 um below the VDD edge, where the top level meets ota_aux's INP.

| Port | Centre (um) |
|------|-------------|
| G | 178.48, 3.0 |
| A | 179.28, 51.6 |
| IOUT | 180.08, 3.0 |
| PRE | 180.88, 3.0 |
| ENA | 181.68, 3.0 |
| ENA_B | 182.48, 3.0 |
| VBC | 183.28, 3.0 |
| VCLR | 184.08, 3.0 |
| IPRE | 184.88, 3.0 |

The cell is 230.18 um x 57.6 um.

## duivi_core

layout/duivi_core.tcl sources the four block scripts and places their cells. ota_main, atten and ota_aux stand in one row on a common VSS rail, in that order with 6 um between them. ota_main and ota_aux are mirrored left to right, so that their ports face atten, whose join columns gather FB, A and NM. mirror_out stands upside down on ota_aux, also mirrored, so the two share the VDD rail along the top of ota_aux and the A column of mirror_out lies 12 um from the INP column of ota_aux. The wiring follows spice/duivi_core.sp.

The nets of the two loops are kept short and alone:

- FB runs from ota_main's INP port, at the foot of its trunk, to atten's FB column on a Metal4 track 3.5 um below the row, about 120 um long.
- A runs on the same track height from atten's A column to ota_aux's INP column, about 90 um. Above ota_aux's upper row, the INP column and mirror_out's A column are carried up on Metal3 and joined by a Metal4 jog 6 um below the shared rail.
- NM runs 3 um below FB and A, and the enables a further 3 um down, so no other net runs beside FB, A or NM.

ENA and ENA_B reach atten and ota_aux on the lower channel, and mirror_out on an upper channel above the tallest block. ota_main's ENA and ENA_B trunks continue on Metal3 through the cell from one channel to the other.

- VSS: a Metal2 strap over the bottom rails of the row, joined to the rail of mirror_out (now at its top) by a Metal3 riser in the gap left of ota_aux.
- VDD: a 4 um Metal4 strap above the upper channel, fed on Metal3 from the VDD rail of every block. The rail shared by ota_aux and mirror_out is reached right of mirror_out.

A port used by one block only runs on its Metal3 column straight to the nearer edge. Every port of the cell is labelled there, flush with the edge. FB and FBX are joined in duivi_afe, so their pins stand 92 um apart on the bottom edge.

| Port | Layer | Edge | x (um) |
|------|-------|------|--------|
| VIN, GX, IBM | Metal3 | top | 170.44, 172.44, 199.04 |
| IPRE, VCLR, VBC | Metal3 | top | 366.84, 367.64, 368.44 |
| PRE, IOUT, G | Metal3 | top | 370.84, 371.64, 373.24 |
| ENA_B, ENA | Metal3 | bottom | 195.04, 197.04 |
| FB | Metal3 | bottom | 287.84 |
| RNG, RNG_B | Metal3 | bottom | 291.84, 292.64 |
| VSS | Metal3 | bottom | 319.04 |
| IBA, FBX | Metal3 | bottom | 379.04, 379.84 |
| VDD | Metal4 | left | y = 165.79 |

Magic drops the pSD over an rhigh body when a generated cell is written to GDS a second time in one session. The top script therefore mutes the block scripts' own `gds write` while it sources them.

The cell is 682.76 um x 181.39 um (123846 um2, duivi_core.area_um2 of the sign-off run below). `make layout-png` draws doc/layout_duivi_core.png from build/layout/duivi_core.gds.

![duivi_core](layout_duivi_core.png)

## Parasitics and loop margins

The benches simulate Magic's extraction of the core, so every fF of wiring on a loop node is seen by the loop bench. We list the wiring capacitance of each net as the sum of all of Magic's capacitors on it in build/extracted/duivi_core.spice, written by `signoff extract signoff/duivi_core.toml duivi_core` (capacitance only). The first column is the first floorplan at commit 46bc497, the second this layout at commit 5cf57a7.

| Net | 46bc497 (fF) | 5cf57a7 (fF) |
|-----|--------------|--------------|
| A | 208.9 | 44.1 |
| FB | 249.4 | 123.2 |
| FBX | 37.3 | 30.2 |
| NM | 97.3 | 39.2 |
| VIN | 160.0 | 100.4 |
| G | 128.8 | 83.7 |
| GX | 96.4 | 20.4 |
| IBM | 156.7 | 159.9 |
| O1 of ota_aux (xaux_o1) | 33.6 | 3.3 |
| D1 of ota_aux (xaux_d1) | 37.2 | 15.5 |
| NF1, NF2 of ota_main | 86.7, 89.4 | 22.3, 25.2 |
| PF1, PF2 of ota_main | 85.3, 76.9 | 29.7, 30.3 |
| all wiring of the core | 5153 | 4530 |

The loop bench ran on the extracted core, one corner per run, with `signoff sim signoff/duivi.toml loop --corner CORNER`, and once at each of tt, ss_cold and ff_hot on the schematic with `--schematic`. The runs of this layout were at commit 5cf57a7.

| Row (at least 50 deg) | tt, 46bc497 | tt | ss_cold | ff_hot | tt, schematic | ss_cold, schematic | ff_hot, schematic |
|------------------------|-------------|----|---------|--------|---------------|--------------------|-------------------|
| pm_wide | 33.03 | 52.34 | 46.65 | 49.81 | 57.17 | 55.97 | 52.74 |
| pm_narrow | 53.77 | 63.55 | 62.02 | 62.78 | 66.05 | 66.35 | 64.15 |
| pm_aux_wide | 39.42 | 60.84 | 65.41 | 56.12 | 68.70 | 71.15 | 63.96 |
| pm_aux_narrow | 22.14 | 55.38 | 56.43 | 51.33 | 61.22 | 63.02 | 55.12 |

Figures are in degrees. The first four columns are the extracted core, the last three the schematic, which does not depend on the layout.

Most of the gain came from the floorplan (A and FB no longer run beside ENA and ENA_B across the core), from O1 of ota_aux, and from the folding nodes of ota_main. We found the sensitive nets by scaling the capacitors of one net at a time in the extracted netlist of a loop run and running that deck again:

- O1 of ota_aux set pm_aux_narrow almost alone: at tt, 20 fF on it cost 30 deg and 10 fF about 22 deg.
- pm_wide depends on A (its pole with RS), on NF1, NF2, PF1 and PF2 of ota_main, and on F1, F2, TAIL, D1, SL1 and SL2 of ota_aux. At ss_cold each of these groups gave 1.5 deg to 4 deg back when its wiring was taken out.
- FB weighs less than its size suggests, because the input pair of ota_main loads it with far more gate capacitance. Less capacitance on G, GX, O1 or OI of ota_main lowers pm_wide, so these nets were not shortened for their own sake.

### Compensation for the drawn core

This section records the compensation at G up to commit 416a440, which moved CG across T1 (doc/mirror_out.md), so its figures are those of the earlier circuit.

With this layout pm_wide still missed 50 deg at ss_cold (46.65 deg) and at
ff_hot (49.81 deg), at full scale in the wide range. We tried two changes of
the compensation at G on the extracted loop decks of those runs (the
netlist edited, the deck run again):

| change | pm_wide at ss_cold | pm_wide at ff_hot | lowest crossover at ss_cold |
|---|---|---|---|
| none | 47.1 deg | 49.7 deg | 101 kHz |
| RZG 1.4 times | 33.9 deg | 51.3 deg | 103 kHz |
| RZG 2 times | 18.4 deg | not run | 109 kHz |
| CG 1.2 times (units of 17.9u) | 51.6 deg | not run | 90 kHz |
| CG at five units of 16.35u | 52.6 deg | 56.2 deg | 87 kHz |

A larger RZG moves the zero at G down, but with high resistors (ss_cold) it
lifts the full-scale crossover past the next poles. We kept CG at five
units (2 pF), which fits beside the other four in mirror_out without growing
the core. The loop bench on the extracted core then gave pm_wide 52.58 deg
at ss_cold and 56.38 deg at ff_hot, and every other loop row above 51 deg
(`signoff sim signoff/duivi.toml loop --corner C` on the layout of commit b5aad4f).
The cost is a lower crossover at low input: settle_en on the extracted core
was 7.57 us at tt and 12.57 us at ss_hot.

### Open

- At wake, IOUT of the extracted core spikes to +5.4 uA 1.4 ns after EN rises and to -6.3 uA at the release of PRE, each for a few nanoseconds (`make demo`, mission bench at tt, layout of commit 4c75f86). The schematic shows neither. PRE's port column in mirror_out runs beside IOUT's up to the top edge (6.6 fF between the two nets), so each edge of PRE couples into the next stage. Both spikes fall while READY is low, and no row judges them. A VSS column between the two is the next step.
- FB and FBX carry 153 fF together. About 100 fF of it is ota_main's INP: three channel tracks across the pair rows, its trunk, and the gate contacts of MN1, MP1, MNS1 and MPS1 beside their tap rings. Less of it would need the pair rows of ota_main redrawn around a local INP and INN trunk.
- The area is 123846 um2 against the core_area limit of 125000 um2, so a wider channel pitch in ota_main does not fit without a new floorplan.

## Sign-off of ota_aux, atten, mirror_out and duivi_core

Each cell was checked alone in a scratch signoff project outside the repository, with one configuration per cell (kind analog, kit ihp-sg13g2, corners tt, ss and ff). The layouts came from `make build/layout/CELL.gds` and `make layout` at commit 21c6aa9, and the schematics from `make netlists`. For duivi_core the schematic is the four block netlists followed by the duivi_core subcircuit of spice/duivi_core.sp without its cw_ capacitors. `signoff run signoff/CELL.toml` gave:

| Cell | drc | lvs | Wiring (pex, extracted) | Size (um) | Area (um2) |
|------|-----|-----|-------------------------|-----------|------------|
| ota_aux | pass, no violation | pass, 33 devices and 8 ports match | 1165 fF | 358.79 x 67.48 | 24211 |
| atten | pass, no violation | pass, 27 devices and 8 ports match | 873 fF | 105.5 x 147.78 | 15591 |
| mirror_out | pass, no violation | pass, 24 devices and 11 ports match | 668 fF | 250.05 x 40.2 | 10052 |
| duivi_core | pass, no violation | pass, 160 devices and 16 ports match | 5167 fF | 675.53 x 172.08 | 116245 |

The wiring figures are capacitance only. The areas are CELL.area_um2 of the same runs. The spec check of that project has no rows and was not counted.

The present layout (`make netlists layout` on the circuit with ota_aux's kick CKI and RKX, CC at 8u, and in ota_main the parked VBPC, VREF and O1 with CKC, CKR and CKO, MFK, MPBK at 0.5u/15u and CKP at 0.18 pF) was signed off as a whole with `signoff run signoff/duivi_core.toml`, which ended in SIGNOFF PASS. The blocks were not checked alone again.

| Check | Result |
|-------|--------|
| drc | pass, no violation |
| lvs | pass, 170 devices and 18 ports match |
| pex | 4716 fF of wiring (extracted, capacitance only) |
| spec | core_area 123846 um2 (at most 125000), core_gm_ratio 1.9987 to 1.9995 over the three corners |

## Kit rules

The specification asks for two of the kit's rules to be measured by a script
of our own as well: LU.b (every N+ area outside a well within 20 um of a
substrate tie) and the space beside wide metal lines. We tried both against
signoff's drc, which runs the kit's KLayout deck, on small cells of our own:

- A lone nMOS without a tap ring, 40 um from the nearest tie, failed drc
  with LU.b. signoff checks LU.b, so the project writes no script for it.
- Two Metal2 lines 2 um wide, 20 um long and 0.21 um apart passed drc,
  although M2.e asks for 0.24 um beside a line wider than 0.39 um. Two Metal1
  lines 1 um wide and 0.2 um apart passed as well (M1.e asks for 0.22 um).
  The deck logs that it executes M1.e and M2.e and reports nothing.

flow/kit_rules.py therefore checks the wide-line rules (M1.e, M1.f, M2.e to
M5.e, M2.f to M5.f and TM2.bR) on the flattened GDS, and `make kit-rules`
runs it on duivi_core as part of `make check`. tests/test_kit_rules.py holds
its known answers (tests/cases/kit_rules.txt): a pair closer than the space,
a pair at the space, a run below the rule's run, narrow pairs, a wide line
beside a narrow one, and a missing or garbled file, which must fail. On the
present core it finds no violation.

The planted layout fault, tests/faults/layout_strap_wide_space.patch, draws
a second VSS strap 0.21 um below the 2 um rails of the row. signoff's drc and
lvs pass it, and `make kit-rules` reports M2.e, which the [[fault]] entry of
signoff/duivi_core.toml requires.

## Failures met in the sign-off of the drawn core

- **Power-down operating point at ss_cold.** With the extracted core, the
  power-down deck (benches/power_down.sp) found no operating point at
  ss_cold ("timestep too small", trouble at node IREF), so ipd had no figure
  there. Most nodes hang on leakage in power-down. Fix: itl1 and itl6 at 1000
  in that deck, which gave 0.66 nA, against 0.58 nA on the schematic. A
  larger rshunt or `uic` also converged, but at 2.7 nA, a different state of
  the floating nodes, so we kept the plain operating point.
- **Headroom bench lost its block.** It instantiates mirror_out alone, which
  is no longer a listed cell once duivi_core is, and ngspice stopped with
  "unknown subckt". Fix: the bench includes mirror_out's schematic netlist,
  so mirror_headroom is judged on the schematic, as the README table says.
- **Schematic fault no longer caught.** atten_r2_unit_short patches atten's
  schematic, while the benches simulate the layout, so gm_ratio no longer
  moved. Fix: the fault belongs to signoff/duivi_core.toml now, where LVS
  catches it.
- **Clamp of G slower in the drawn core.** VCLR's wiring (46 fF) slowed the
  clamp, and overload_peak rose to 3.07 uA at ff_hot. Fix: MTCL at 1u/17u
  (doc/mirror_out.md).
- **Loop margins of the first floorplan.** See "Parasitics and loop margins"
  and "Compensation for the drawn core" above.
- **Kick wire on ota_aux's IB line.** The first drawing of ota_aux's kick put
  RKX on the IB side, so that the wire from CKI to RKX, along the top track
  of channel N, hung on the gate line IB through 30 kOhm. Its couplings of
  about 1 fF each to D1 and to FBX took the follower margin with slow MOS
  and wcs passives at 1.32 V and 0 C (narrow, VIN = 0.1 V) to 23.9 deg with
  a crossover of 7.7 MHz (`signoff run signoff/duivi.toml -j 6`, extracted
  core). In that run's loop deck, with the wire's coupling capacitors taken
  out of the netlist the margin was 56.4 deg, with RKX shorted 56.0 deg, and
  with CKI cut to 0.5u x 0.5u still 22.3 deg. Fix: RKX on the ENA side, so
  the long wire is KX, held by RKX and CKI, and CKI's other plate drops
  straight to the IB track; `signoff sim` of the loop bench there gave
  56.3 deg.
