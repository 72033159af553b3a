# Layout

## ota_main

layout/ota_main.tcl draws the cell in seven rows of devices from the kit's Magic generators. Every transistor and resistor has its own tap ring, a ptap ring at VSS for nMOS devices and an ntap ring in its own N-well for pMOS devices. From the bottom the rows are:

- bias nMOS (IB diode units, MB1, MB3, MB7), the fold sinks M9 and M10, and the steering mirror MS1/MS2
- MB6, the nMOS input pair and the nMOS sense pair
- the nMOS cascodes M7 and M8, and the nMOS devices of the slew booster
- the pMOS devices of the slew booster, MOP and MD11
- the pMOS core: MT, MSW, the pMOS input pair, the load mirror M3/M4 and the cascodes M5/M6
- bias pMOS (MB2, MB4, MB5, MB8 and the switches MS4, MS8)
- RKA, RKB and the kick capacitors CKI, CKN, CKP and CKO along the top edge

The bias devices sit at the left end of their rows and the booster at the right end. Above each row a channel holds one horizontal Metal2 track per net, and every terminal rises to its track on a Metal3 stub. Nets that meet in more than one channel, and the ports, join through vertical Metal3 trunks at the left edge. The rings of a row are joined by a Metal1 bar along the bottom of the row, which is tapped to the channel. MPS1, MPS2 and MSWS have their bulk at TPS, so they form a group of their own with a separate bar and 1.2 um clear on each side of it.

### Matching

Each pair is split into two parallel units of half width, placed A B B A in one row. Netgen merges the units back into the schematic devices.

| Pair | Unit W/L | Row |
|------|----------|-----|
| MP1, MP2 | 4u/8u | pMOS core, MSW beside the pair |
| MN1, MN2 | 2u/16u | second from the bottom |
| MPS1, MPS2 | 2u/1u | booster pMOS, in the TPS group with MSWS |
| MNS1, MNS2 | 1u/8u | second from the bottom, beside MN1/MN2 |

No dummies are drawn.

### Ports

VDD and VSS are Metal2 rails, 2 um wide, over the full width at the top and bottom edges. The other ports are 0.5 um Metal2 squares 2.75 um below the top edge, and nothing on Metal3 lies above them.

| Port | Centre (um) |
|------|-------------|
| INP | 5.0, 120.64 |
| INN | 7.0, 120.64 |
| OUT | 9.0, 120.64 |
| IB | 11.0, 120.64 |
| ENA | 13.0, 120.64 |
| ENA_B | 15.0, 120.64 |

Routing inside the cell uses Metal1 to Metal3. The capacitor plates are brought down to Metal3 beside each capacitor, the top plate through a TopMetal1 tab and TopVia1 on its left and the bottom plate through a Metal5 tab on its right. Each of these via stacks has a Metal4 pad of 0.29 um by 0.89 um, so Metal4 at the top level must keep clear of the eight pads between x = 100 um and 159 um, y = 103 um and 108 um.

### Kit notes

- At L = 0.13 um the kit's gate pad Metal2 sits 0.12 um from the drain and source Metal2 (M2.b). These devices are generated with `viagate 0 gtc 0 full_metal 0`, and the gate's Metal1 is taken up through the open top side of the ring to a via of our own.
- `botc 0` (no bottom gate contact) gives pSD.i and pSD.j violations in the generated devices, so both gate contacts are kept.
- Drain and source pads of the 0.25 um wide devices (MB6, MEU, MED) are below the Metal1 and Metal2 minimum areas as generated, and get extra metal on the side away from the gate.

### Sign-off

The cell was checked alone in a scratch signoff project (kind analog, ihp-sg13g2, corners tt, ss and ff) with the layout from `make build/layout/ota_main.gds` at commit c1cdf54 and the schematic netlist from `make netlists`. `signoff run signoff/blk.toml` gave:

| Check | Result |
|-------|--------|
| drc | pass, no violation |
| lvs | pass, 76 devices and 8 ports match |
| pex | 2035 fF of wiring (extracted, capacitance only) |
| area | 191.24 um x 123.39 um, 23597 um2 (ota_main.area_um2, layout) |

The spec check of that project has no rows and was not counted.
