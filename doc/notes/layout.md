# Layout of the drawn core

## 1. Design

The dda and cmfb1 cells are drawn by short klayout.db scripts, layout/dda.py and layout/cmfb1.py, on top of layout/kit.py. Every device is a kit PCell placed by coordinates, and every wire is an explicit box or path. There is no router. A gate contact strip is added to each MOS PCell, since the kit's nmosHV and pmosHV draw none. Horizontal tracks run on Metal2, vertical risers on Metal3, and the few long risers that cross a resistor block or the capacitors on Metal4. Each script writes build/gds/CELL.gds and returns the cell with a map of its ports, which are Metal2 or Metal3 boxes at the cell's edge, labelled in the cell itself. The ota cell is drawn the same way by layout/ota.py, and layout/core.py calls the three scripts and wires their cells into the core.

Run standalone, the scripts build the GDS files as follows.

| Command | Output |
|---|---|
| `$PYTHON_EXE layout/dda.py` | build/gds/dda.gds |
| `$PYTHON_EXE layout/cmfb1.py` | build/gds/cmfb1.gds |
| `$PYTHON_EXE layout/ota.py` | build/gds/ota.gds |
| `$PYTHON_EXE layout/core.py` | build/gds/core.gds |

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

The figures below come from `signoff run CONFIG --only drc,lvs,pex -v` on the cells as drawn at commit 4a9c883, with a configuration of kind analog that lists the one cell. These runs are not part of CI, which checks the core (signoff/core.toml).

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

The DDA's schematic keeps its four isolbox instances, with w and l set to the drawn boxes, because they model the well junctions on the source nodes. Signoff cannot match them. It hands a cell whose schematic holds an isolbox to the kit's KLayout deck, but its own schematic reader does not know the isolbox, so LVS reports that xwella1 "uses isolbox, which is neither a defined subcircuit nor a device of the kit". This is a defect of the sign-off tool, listed as core:lvs:core in signoff/pending. Magic extracts the isolated wells correctly, as the match without the isolbox instances shows, but makes no isolbox device, so the core names the project's own netlist (section 7) as its `extracted`, and signoff's pex check matches that netlist against the schematic, isolbox terminals included.

## 7. Own extraction

Magic extracts the isolated wells but no isolbox device, so a cell whose schematic holds isolbox instances names its own netlist as `extracted` in its [[cell]] entry. That netlist is written by layout/extract.py. The script flattens the cell with klayout.db, runs Magic in batch with the kit's start file, keeps every parasitic capacitor (cthresh 0), and adds one isolbox line for each isolbox PCell in the layout. The w and l of each line are read from the PCell's parameters, and its three terminals are found in the layout itself.

Before Magic reads the flattened copy, every text on metal in the top cell is given a unique name and probe texts are placed on each isolbox. The kit's Magic rules take a text on the Substrate label layer (40/25) as a label of the p-well under it, so one such text is placed on every diffusion inside the ring. A text on NWell labels the ring. The .ext file then shows which net each probe and each label landed on. The substrate terminal is Magic's substrate node. Pin boxes on metal are dropped first, because Magic reads them as metal. MOS lines get pre_layout=0, since the kit's models otherwise add their own estimate of the wiring, and a net that reaches only capacitors (the body of each rppd segment) gets 1e15 ohm to ground so that ngspice has a DC path.

The netlist of the DDA is built with the command below.

| Command | Output |
|---|---|
| `$PYTHON_EXE layout/extract.py build/gds/dda.gds dda -o build/extracted/dda_own.spice` | build/extracted/dda_own.spice |

The port order is taken from the .subckt line of cells/CELL.spice, or of the file given with `--schematic`. Magic's own files are kept in the folder given with `--keep`. The script exits with a nonzero status and writes no netlist in the cases below.

| Case | Reported as |
|---|---|
| Missing GDS, cell or schematic | does not exist, or has no cell |
| Magic error, or no .ext or netlist written | the Tcl error, with the path of magic.log |
| No device found | Magic found no device |
| A schematic port with no text on metal in the top cell | no label on metal ... for port |
| One label on unconnected pieces, or two ports on one net | on separate, unconnected nets, or one net in the layout |
| An isolbox with no closed ring or no diffusion inside, or a p-well in two nets | isolbox N at (x, y) um ... |
| An isolbox ring or p-well on no device and no labelled net | connected to no device or labelled net |
| A substrate that reaches no labelled net | the substrate is tied to no labelled net |

tests/test_extract.py builds one nmosHV in a 5 um isolbox with a substrate tie, checks the isolbox line and its nets, and checks that a ring left unwired, a missing GDS and an unlabelled port each make the script fail.

The wells of the DDA are numbered from left to right, so xiso0 to xiso3 hold xa1, xa2, xb2 and xb1, and the lines read `xiso0 xiso0_well VDD VSS isolbox w=13.34u l=12.65u`. Signoff's pex passes with this netlist as the DDA's `extracted`, and the comparison there covers the isolbox terminals. It gives 517.5 fF of wiring, the same figure as signoff's own Magic run of the cell without isolbox devices. The wiring capacitance on the well nodes is given below, apart from the isolbox junctions that the model adds.

| Node | Instance | Total (fF) | To VSS (fF) |
|---|---|---|---|
| SA1 | xiso0 | 18.09 | 3.94 |
| SA2 | xiso1 | 17.51 | 1.93 |
| SB2 | xiso2 | 17.19 | 2.10 |
| SB1 | xiso3 | 20.22 | 3.19 |

### 7.1 Kit's KLayout LVS deck

The kit's KLayout deck recognises the isolbox, but it does not match cells/dda.spice as written, for four reasons. Its reader takes devices by CDL element letter (M, R, C and D for the isolbox), so the X lines of the project's schematics give it an empty reference netlist. The ptap1 and ntap1 PCells carry texts (sub! and well) that make the deck extract each tie as a tap device, which leaves the substrate and the n-well of the PMOS row on nets of their own. The deck connects the isolbox's nBuLay terminal to nothing else and does not count the ring's N+ diffusion under the diode marker (99/31) as a tie, so the ring terminal of every isolbox floats in its netlist. Magic, by contrast, finds all four rings on VDD. Finally, the deck compares resistor lengths exactly, and xra and xrb are drawn 583.95 um long (30 segments of 19.465 um) against 584 um in the schematic.

The deck reports a match when it is run on a copy of dda.gds without the sub! and well texts, against a CDL copy of the schematic in which the resistors are 583.95 um long and each isolbox's NWell terminal has a net of its own. That run checks everything except the ring connection, which only the own extraction checks.

## 8. OTA floor plan

The ota cell is built in rows of units, from the bottom up, with its supply rails and bias buses along the left edge. Every transistor of cells/ota.spice is drawn as equal units that LVS merges back into one device, so the schematic keeps its sizes. The rows are listed below.

| Row | Contents |
|---|---|
| Output loads | xm8 and xm9 as eight 8-finger units (w=64u) in the order P N N P P N N P, with a dummy at each end |
| Cascodes | xm8c and xm9c in the same order, each unit directly above the load unit that it stacks on |
| Sinks | xm10 to xm13 as 16 single-finger units (w=4u l=10u) turned on their side, with a dummy at each end. The N half repeats the P half mirrored, so each P-side sink shares its centroid with its N-side twin |
| First stage | The input pair as four 2-finger units in the order xm1 xm2 xm2 xm1, between the two 6-finger halves of xm0, with a dummy at each end |
| PMOS row | The first-stage loads as 12 single-finger units (w=8u) in mirror-symmetric order in a VDD well, and xm6 and xm7 as eight 4-finger units (w=40u l=0.5u) in the order A B B A A B B A in a well of their own on tail2 |
| Second-stage tail | xm5 as four 16-finger units (w=128u), with a dummy at each end |
| Compensation | xcc1 and xcc2 side by side above the rows, with xrz1 and xrz2 between them |

The units of each row share one orientation, and the first-stage loads and the second-stage pair are both upright. The dummies have gate, source and drain on the rail or node of their neighbours (VSS, VDD or tail2) and are dropped by LVS as shorted devices.

Each row carries its source and drain tracks on Metal2 across the fingers, and each strip reaches its track through a via column. A row with one gate net joins the gate strips on Metal1. The other rows take a Metal3 riser from each unit up to Metal2 gate tracks above the row. The load and cascode units are linked unit by unit on Metal3, and tail2 joins the pair's track to the tail's through twenty 0.6 um Metal3 links. X1P and X1N rise on Metal4 in the 3.76 um gap between the two wells of the PMOS row and reach the top plates through a TopMetal1 tab below each capacitor. OUTP and OUTN rise on 1 um Metal4 lines at the right edge and reach the resistors and their ports on 0.8 um Metal3.

VSS is a 2 um Metal3 rail at the lower left, fed by a ptap1 strip under each NMOS row and by the source tracks. VDD is a 2 um Metal3 rail above it on the same x. The source and supply tracks of the high-current rows are 1.6 um to 2 um wide. Each well has an ntap1 strip, and the wells reach 0.62 um past it, because the PCell's own well does not meet NW.e1 under thick oxide.

The ports are placed as follows.

| Port | Metal | Edge |
|---|---|---|
| VSS | Metal3 | bottom, on the rail |
| VBNS VBNF VBN VBNC INP INN VBP LOADG | Metal3 | bottom, one bus each |
| VDD | Metal3 | left, on the rail |
| X1N X1P | Metal2 | left |
| OUTP OUTN | Metal3 | right |

## 9. Core floor plan

The core cell places the three sub-cells and wires them as cells/core.spice states. The OTA sits above a channel of four Metal2 tracks, VSS and VDD at 2 um and VBN and VBNF at 0.4 um. The DDA is placed to its right with the bottoms aligned, and CMFB1 is placed in the free corner above the OTA's left buses. The sub-cells' own port labels are removed inside the core, so that only the core's names reach LVS. The OTA's LOADG label would otherwise sit on the core's LOADGO net.

The nets between the sub-cells and the ports are routed as follows.

| Net | Route |
|---|---|
| X1P, X1N | From CMFB1's left edge down two Metal3 drops of 16 um and 18 um onto the OTA's X1 tracks |
| OUTP, OUTN | On 1 um Metal3 from the OTA's right edge up the gap and over the DDA's top edge to its output pins. OUTN takes the inner line and crosses above OUTP, because the OTA has OUTN above OUTP while the DDA has it to the right |
| SENP, SENN, VCM | From the DDA's left edge down the gap to the bottom edge |
| VBN, VBNF | OTA bus, channel track, and a Metal3 line to CMFB1 or the DDA |
| LOADG, VREF1 | From CMFB1 down the left column to the bottom edge |
| LOADGO, SUMP, SUMN, VBNC, VBNS, VBP | The OTA's own buses (LOADG, INP, INN, VBNC, VBNS, VBP), straight down to the bottom edge |
| VDD | Channel track, a 1.6 um Metal3 line in the left column, and a 1.5 um Metal2 stub with 3 x 3 vias onto the OTA's rail |
| VSS | Channel track, the OTA's 2 um rail straight down, and Metal3 lines to CMFB1 and the DDA |

Every port leaves on a Metal3 line at the bottom edge, except OUTP (Metal2) and OUTN (Metal3), which leave at the top edge. The top cell ties SENP and SENN to the outputs and LOADGO to LOADG.

## 10. OTA and core verification

The OTA was checked at commit ee3d23e with a configuration of kind analog that lists ota alone (outside CI), and the core with one that lists core, with the schematic files cells/core.spice, cells/ota.spice, cells/cmfb1.spice and cells/dda.spice. The own rules were checked with `$PYTHON_EXE layout/rules.py lub build/gds/CELL.gds --top CELL` and `... widespace ...`. The results are given below.

| Check | ota | core |
|---|---|---|
| DRC (kit deck and maximal deck) | no violation | no violation |
| LU.b (layout/rules.py) | 0 violations | 0 violations |
| Wide-line spacing (layout/rules.py) | 0 violations | 0 violations |
| LVS against the cells' own schematics | 22 devices and 14 ports match | fails on the isolbox, see section 6 |
| LVS without the wire loads and the four isolbox lines | | 59 devices and 17 ports match |
| Area, area_um2 | 12850 um2 | 21921 um2 |
| Wiring capacitance, wiring_fF | 946.6 fF | 1624.2 fF |

The wiring capacitance that Magic extracts on the OTA's main nodes is given below, for the cell alone and inside the core. The estimates that cells/ota.spice carried before it was drawn were 10 fF on X1P, X1N and tail1 and 30 fF on tail2, OUTP and OUTN, so the extracted values are well above them. The sign-off run on the extracted core (doc/results) shows what they cost.

| Node | X1P | X1N | OUTP | OUTN | tail1 | tail2 | LOADG | LOADGO |
|---|---|---|---|---|---|---|---|---|
| ota alone (fF) | 70.6 | 71.5 | 101.0 | 109.8 | 21.8 | 107.7 | 25.2 | |
| core (fF) | 77.0 | 78.3 | 127.0 | 135.1 | 21.8 | 107.7 | 24.9 | 26.7 |

layout/extract.py runs on core.gds and finds the four isolbox wells, with 1624.2 fF of wiring. Signoff's pex passes with that netlist as the core's `extracted`, while its LVS still refuses the isolbox lines of dda.

The problems below were found by signoff's DRC and LVS while the OTA and the core were drawn.

| Problem | Cause | Fix |
|---|---|---|
| NW.e1 at every n-well tie | The ntap1 PCell's well encloses the tie by 0.24 um, and the rule asks 0.62 um under thick oxide | The drawn wells reach 0.62 um past the ties |
| M2.b between the sinks' output tracks | The OUTP and OUTN tracks were 0.2 um apart | 0.3 um apart |
| M3.b at the resistor feeds | The via pads of OUTP came 0.2 um from the OUTN line | The OUTN line 1.4 um above OUTP |
| V2.b in the core | The core's VDD via landed on the via stack of the OTA's n-well tie | A VDD pin on a clear part of the rail, reached through its own via array |
| LVS of ota refused | cells/ota.spice still held its six cparasitic wire loads, which no layout can draw | The wire loads were removed from cells/ota.spice |

The core's LVS waits for the isolbox support of section 6.
