# Layout of the block

islotune/layout.py places the devices in rows, draws the rings and the channel tracks, and checks the plan's spacings before Magic draws it with the kit's device generators (templates/dacea.tcl.j2). Every build then runs the guard-ring check (islotune/rings.py) on the GDS and `signoff extract`, and prints C_P at VB.

## Rows

- Row N holds M2 at its left end and M3 at its right end, each under its VA or VB label, with M1's nfet and the D inverter's nfet between them. Via1 runs along every drain column of M1, M2 and M3, and an m2 bus with a via2 array joins each switch's drains to its track. The sources of M2 and M3 go down to a VSS trunk on met3 and met4 under the row, so the reset current does not cross the thin ring.
- Row P holds M1's pfet, the inverter's pfet, M4 and M5, the current sources M8 and M9, and the diode MB in the middle.
- Row F holds the followers M6 and M7, each in its own n-well with an n-tap ring on its source and a p-tap ring outside, and the hold capacitors CHA and CHB between them.
- Row C holds the output loads CLP and CLN with the bias resistor between them.

The branches mirror about the line through MB and the bias resistor, shape for shape, and the build prints each pair's position and whether its wiring mirrors.

## Wide nets

VA, VB, VIN and the VSS trunk under row N run on met3 and met4, each as wide as its peak current needs at 6.8 mA per um, the DC average rating of met3 and met4 at 90 C in the kit's technology LEF. The kit gives no figure for 125 C. The peak current is V_IN over the least on-resistance of the switch over the five corners, from the device tables. Both layers of a trunk carry the current at one width, so each needs I / 13.6 mA per um, rounded up to 0.01 um.

| Chip | Net | Peak current | Corner | Width |
|---|---|---|---|---|
| ref | VA, VB, VSS trunk | 43.97 mA | ff, -40 C | 3.24 um |
| ref | VIN | 17.99 mA | ff, -40 C | 1.33 um |
| cs47 | VA, VB, VSS trunk | 37.12 mA | ff, -40 C | 2.73 um |
| cs47 | VIN | 9.05 mA | ff, -40 C | 0.67 um |

These figures come from `islotune build` of each chip on commit 1e0aa81. The build prints the width of each trunk as read from the boxes painted for it on met3 and met4, and where that differs from the width its current needs, it prints both. tests/test_layout.py reads the least width along each trunk on both layers from the GDS of both chips and holds it to the need.

V_IN over R_on is an upper bound, because the switch saturates at 3.3 V, and the peak lasts about 22 ns in every 20 us. The vias and the met1 stubs of the switches are rated below that peak by the technology LEF's figures, and are not widened for it. Via3 patches fill the gaps between the via2 arrays and stubs of a track. The VB track is no longer than M3's bus, so no gap is left there, and its via3 is stacked on the bus's via2 array instead.

## Least area

A via2 or via3 leaves 0.11 to 0.13 um2 of met3 or met4 around its cut, under the 0.24 um2 least area of both layers (rules met3.6 and met4.4a). Each track is therefore lengthened about its middle until it covers that area, which takes 0.6 um for a 0.4 um track. This matters where two landings of one net fall together, as the VOUTP feedthrough does 0.01 um from M8's VOUTP stub on the 3.0 V chip with 6.8 um hold capacitors. The plan check refuses any piece of one net under its layer's least area.

## Contact columns

Magic's resistance extraction puts the terminal of a column that serves one gate at the middle of the gate edge. When that point falls between two licon cuts, further from them than the cuts sit from the gate (0.06 um), the drain current is run along the column's diffusion to the cuts rather than across it. An 8.44 um finger of M3 then meets VB through 90 ohm instead of 12 ohm. The kit generator centres the cuts on the finger, so a column of an odd number of cuts has one at the middle. islotune/layout.py sets the generator's diffusion contact coverage of M1, M2 and M3 so that a column of four or more cuts has an odd number, at the cost of one cut where the full column would be even.

| Chip | Port to M2 or M3 terminal, full columns | Odd columns |
|---|---|---|
| ref | 90 ohm at VB | 18.5 ohm at most (VSS) |
| cs47 | 91 ohm at VB, 96 ohm at VSS | 19.3 ohm at most (VSS) |
| env_ref_p0500_r050 | 91 to 97 ohm at VA, VB and VSS | 22.5 ohm at most (VSS) |

About half of what is left is the licon column itself (185 ohm a cut), and the rest is the metal and vias between the column and the pin. On env_ref_p0500_r050 the reset row of `signoff run` at ss 125 C fell from 1.130 mV (commit d5b1adf) to 0.269 mV (commit 851002d), against 0.174 mV on the schematic.

## Extraction

Sign-off extracts wire resistance (parasitics = "rc"). The wiring resistance in the reset loop is 19 ohm against the 224 ohm of R_on2 + R_on3, from the extracted netlist of the layout of commit 23cabc9.

C_P at VB is read with M5 off (H at VBUF) and is 28.4 fF at tt, which adds an offset of 0.937 mV by equation (2). While tracking, M5 joins the hold node to VB (110.3 fF, of which CHB is 83 fF). CHB is never reset and gives its charge back when H falls, so the hold node is printed apart and adds no offset. These figures come from `islotune build chips/ref.toml` on commit 848542a.
