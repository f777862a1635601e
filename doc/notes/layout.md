# Layout of the DDA and CMFB1 sub-cells

## 1. Design

The dda and cmfb1 cells are drawn by short klayout.db scripts, layout/dda.py and layout/cmfb1.py, on top of layout/kit.py. Every device is a kit PCell placed by coordinates, and every wire is an explicit box or path. There is no router. A gate contact strip is added to each MOS PCell, since the kit's nmosHV and pmosHV draw none. Horizontal tracks run on Metal2, vertical risers on Metal3, and the few long risers that cross a resistor block or the capacitors on Metal4. Each script writes build/gds/CELL.gds and returns the cell with a map of its ports, which are Metal2 or Metal3 boxes at the cell's edge, labelled in the cell itself.

Run standalone, the scripts build the GDS files as follows.

| Command | Output |
|---|---|
| `$PYTHON_EXE layout/dda.py` | build/gds/dda.gds |
| `$PYTHON_EXE layout/cmfb1.py` | build/gds/cmfb1.gds |

Each cell is checked with `signoff run CONFIG --only drc,lvs,pex -v`, where CONFIG is a configuration of kind analog that lists that cell alone, with layout `build/gds/{cell}.gds` and schematic `cells/{cell}.spice`.

## 2. DDA floor plan

The dda cell is built in five bands, from the bottom up.

| Band | Contents |
|---|---|
| Tail array | The 16 tail units (w=4u l=10u) turned by 90 degrees in two rows of ten columns, with a dummy column at each end and a substrate tie ring around the array |
| Degeneration | xra and xrb as 30 rppd segments each (w=0.5u l=19.465u), alternating |
| Input row | xa1, xa2, xb2, xb1, each in its own isolbox of 12.65 um by 13.34 um |
| PMOS row | xcp, the load mirror as four 2-finger halves in the order xld xlr xlr xld, and xcn, in one n-well with an ntap1 strip along its lower edge |
| Load resistors | xrld and xrlr as five rppd segments each (w=1u l=38u), alternating, with the two cap_cmim capacitors above them and above the PMOS row |

The lower row of the tail array holds the units from each tail node to VSS and the upper row those from the sources to the tail nodes. Each tail takes two columns in each row, placed mirror-symmetrically about the centre, so all four tails share one centroid. The dummies have gate, source and drain on VSS and are dropped by LVS as shorted devices, so the schematic needs none.

The input order xa1 xa2 xb2 xb1 puts the DO devices on the outside and the DR devices inside, so both drain nodes share a centroid and each pair sits side by side. The four wells are placed from one cell without rotation or mirroring. Each box is the smallest that the rules allow around the device and its bulk tie. The NMOS diffusion is 0.62 um from the inner edge of the n-well ring (NW.d1), which also gives 1.27 um of nBuLay enclosure against the 1.24 um of nmosi.b. The bulk tie is a P+ strip beside the source, strapped to it on Metal1. The ring contacts of every box go to VDD on a Metal2 rail.

The degeneration resistors are interleaved segment by segment. Each resistor starts at the outer end of the block below its own outside well, runs inwards to the middle, skips to the far end and comes back to the middle. One end then lies below the outside well and the other near the inner wells, so no source node runs the length of the block. The links of xra are on Metal2 and those of xrb on Metal3. The load resistors are interleaved in the same way, with VDD at the left end and LD and LR at the right end.

The two compensation capacitors sit side by side over the load resistors and the PMOS row, with their top plates joined on TopMetal1 and taken to DR between them. OUTP and OUTN reach the bottom plates on Metal3 and leave the cell at its top edge.

## 3. CMFB1 floor plan

The cmfb1 cell is one row of eight NMOS devices (w=8u l=1u) in the order dummy, xm0a, xm1a, xm2a, xm2b, xm1b, xm0b, dummy, all in the same orientation. The tails sit at the ends and the two sense pairs in the middle, mirrored about the centre. A substrate tie runs along the lower edge and holds the dummies. The diode xm3 has its own n-well with an ntap1 strip at the right. The gate tracks run above the row and the drain and source tracks below it.

## 4. Verification

Signoff gave the figures below on the cells as drawn.

| Check | dda | cmfb1 |
|---|---|---|
| DRC (kit deck and maximal deck) | no violation | no violation |
| LVS against cells/CELL.spice | fails, see section 6 | 7 devices and 7 ports match |
| LVS with the isolbox instances removed from a copy of the schematic | 30 devices and 8 ports match | |
| Area, area_um2 | 4956.6 um2 | 381.58 um2 |
| Wiring capacitance, wiring_fF | 517.5 fF | 31.6 fF |

The wiring capacitance that Magic extracts on the DDA's sensitive nodes is given below.

| Node | SA1 | SB1 | SA2 | SB2 | DO | DR | OUTP | OUTN |
|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 18.1 | 20.2 | 17.5 | 17.2 | 26.9 | 29.2 | 17.5 | 16.7 |

The block bench benches/blocks/dda_loop.sp was run at ss, 85 C, 3.0 V with wcs passives, once on the schematic and once on Magic's extraction with the four isolbox instances added. The results are given below.

| Mode | Netlist | voc_err (mV) | pm_cm (deg) | Crossover (MHz) | voc_f (mV) | voc_2f (mV) |
|---|---|---|---|---|---|---|
| fast | schematic | 0.723 | 74.1 | 0.770 | 0.000 | 0.386 |
| fast | extracted | 0.729 | 73.7 | 0.762 | 0.082 | 0.448 |
| slow | schematic | 1.119 | 63.7 | 0.735 | 0.000 | 0.370 |
| slow | extracted | 1.127 | 63.3 | 0.727 | 0.082 | 0.432 |

The term at f comes from the remaining asymmetry of the source-node wiring, since the wells are equally oriented rather than mirrored.

## 5. Drawing problems met

The problems below were found by signoff's DRC and LVS while the cells were drawn.

| Problem | Cause | Fix |
|---|---|---|
| Off-grid shapes on most layers | A resistor segment length of 584/30 um was rounded to 1 nm and moved everything above it off the 5 nm grid | kit.py snaps every box, path, via and segment length to 5 nm |
| Metal2 and Metal3 under their minimum area (M2.d, M3.d) | The kit's via_stack leaves a 0.29 um by 0.2 um landing pad on each metal between its end layers | kit.via adds a 0.4 um square on each metal in between |
| Gat.d and Cnt.f at the gate strips of multi-finger devices | The added poly strip touched the diffusion between fingers | The strip starts 0.07 um above the fingers |
| pSD notches between the load halves and at the tie ring corners | Neighbouring pSD edges closer than 0.31 um | One pSD box over the load mirror, and ring strips that abut |
| NW.b1, NBL.c and NBL.d between the wells | The isolbox rings were not yet wired, so the deck took them for different nets | The ring contacts are joined to VDD |
| VDD shorted to SENN in LVS | The n-well tie was moved down over the channel tracks, and the Metal2 pad of its via stack landed on the SENN track | The PMOS row sits 2 um above the last channel track |
| TGO.e in cmfb1 | Separate thick-oxide boxes over the NMOS row and the diode's well were 0.25 um apart | One box covers both |

## 6. Open items

The DDA's schematic keeps its four isolbox instances, with w and l set to the drawn boxes, because they model the well junctions on the source nodes. Signoff cannot yet match them. It hands a schematic holding an isolbox to the kit's KLayout deck, and its reader there does not know the isolbox model, so LVS reports that xwella1 "uses isolbox, which is neither a defined subcircuit nor a device of the kit". Magic extracts the isolated wells correctly, as the match without the isolbox instances shows, but no isolbox device, so pex needs the project's own netlist for this cell. Magic's netlist with the four isolbox lines added passes pex as the cell's `extracted`.
