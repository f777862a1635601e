# Layout of the drawn core

## 1. Design

The dda and cmfb1 cells are drawn by short klayout.db scripts, layout/dda.py and layout/cmfb1.py, on top of layout/kit.py. Every device is a kit PCell placed by coordinates, and every wire is an explicit box or path. There is no router. A gate contact strip is added to each MOS PCell, since the kit's nmosHV and pmosHV draw none. Horizontal tracks run on Metal2, vertical risers on Metal3, and the few long risers that cross a resistor block or the capacitors on Metal4. Each script writes build/gds/CELL.gds and returns the cell with a map of its ports, which are Metal2 or Metal3 boxes at the cell's edge, labelled in the cell itself. The ota cell is drawn the same way by layout/ota.py, and layout/core.py calls the three scripts and wires their cells into the core.

Each block has one vertical axis. The two halves of every matched group are mirror images about it, units included, and the tracks of a row are stacked as a palindrome of each differential pair around the common nets, so each half of a pair sees the same neighbours. Where a half cannot be given the same neighbour, a supply line of its own is drawn beside it as a shield, and risers and gate lines are drawn long enough to cross both tracks of a pair. The core's extraction is checked for this balance (section 11).

Run standalone, the scripts build the GDS files as follows.

| Command | Output |
|---|---|
| `$PYTHON_EXE layout/dda.py` | build/gds/dda.gds |
| `$PYTHON_EXE layout/cmfb1.py` | build/gds/cmfb1.gds |
| `$PYTHON_EXE layout/ota.py` | build/gds/ota.gds |
| `$PYTHON_EXE layout/core.py` | build/gds/core.gds |

Each cell is checked with `signoff run CONFIG --only drc,lvs,pex -v`, where CONFIG is a configuration of kind analog that lists that cell alone, with layout `build/gds/{cell}.gds` and schematic `cells/{cell}.spice`.

## 2. DDA floor plan

The dda cell is built in six bands, from the bottom up.

| Band | Contents |
|---|---|
| Tail array | The 16 tail units (w=4u l=10u) turned by 90 degrees in two rows of ten columns, with a dummy column at each end and a substrate tie ring around the array |
| Degeneration | xra and xrb as 30 rppd segments each (w=0.5u l=19.465u), alternating |
| Input row | xa1, xa2, xb2, xb1, each in its own isolbox of 12.65 um by 13.34 um |
| PMOS row | xcp, the load mirror as four 2-finger halves in the order xld xlr xlr xld, and xcn, in one n-well with an ntap1 strip along its lower edge |
| Load resistors | xrld and xrlr as five rppd segments each (w=1u l=38u), alternating, with the two cap_cmim capacitors above them and above the PMOS row |
| Nulling resistors | xrzp and xrzn as eight rppd segments each (w=0.5u l=18.75u), each folded above its own capacitor, the N fold the mirror image of the P fold |

The lower row of the tail array holds the units from each tail node to VSS and the upper row those from the sources to the tail nodes. Each tail takes two columns in each row, placed mirror-symmetrically about the centre, so all four tails share one centroid. The right five columns are mirror images of the left five, with their gate lines on the outer side. The dummies have gate, source and drain on VSS and are dropped by LVS as shorted devices, so the schematic needs none. The channel between the rows holds the tail nodes in the order TA1 TA2 VBNF TB2 TB1, and the source tracks above the array run in the order SA1 SA2 SB2 SB1.

The input order xa1 xa2 xb2 xb1 puts the DO devices on the outside and the DR devices inside, so both drain nodes share a centroid and each pair sits side by side. The four wells are placed from one cell without rotation or mirroring. They are the one group that is not mirrored, because identical, equally oriented wells keep the well capacitance on the four source nodes equal, which the 2f tone needs. Each box is the smallest that the rules allow around the device and its bulk tie. The NMOS diffusion is 0.62 um from the inner edge of the n-well ring (NW.d1), which also gives 1.27 um of nBuLay enclosure against the 1.24 um of nmosi.b. The bulk tie is a P+ strip beside the source, strapped to it on Metal1. The ring contacts of every box go to VDD on a Metal2 rail.

The degeneration resistors are interleaved segment by segment. Each resistor starts at the outer end of the block below its own outside well, runs inwards to the middle, skips to the far end and comes back to the middle. One end then lies below the outside well and the other near the inner wells, so no source node runs the length of the block. The links of xra are on Metal2 and those of xrb on Metal3. The load resistors are interleaved in the same way, with VDD at the left end and LD and LR at the right end. Their ends leave sideways on Metal2 and drop on Metal4 outside the capacitors, VDD on the left and LD and LR on the right, and a VDD line on the right mirrors the VDD drop.

The channel above the wells holds VCM, SENP, SENN, a second VCM track, DO and DR, from the bottom up. SENP and SENN run across the whole row between the two VCM tracks, which the gate risers of xa2 and xb2 join.

The two compensation capacitors sit side by side over the load resistors and the PMOS row, with their top plates joined on TopMetal1 and taken to DR between them. Each nulling resistor runs along x above its capacitor, with its segments linked on Metal1 and both free ends on the side of the axis. The end of the lowest segment takes the bottom plate (ZP or ZN) through a Metal5 strap, and the end of the highest segment meets the output. OUTP and OUTN rise on Metal3 from the correction devices under the capacitors, take the resistor's upper end and leave the cell at its top edge.

## 3. CMFB1 floor plan

The cmfb1 cell is one row of eight NMOS devices (w=8u l=1u) in the order dummy, xm0a, xm1a, xm2a, xm2b, xm1b, xm0b, dummy, with the right four the mirror images of the left four. The tails sit at the ends and the two sense pairs in the middle. A substrate tie runs along the lower edge and holds the dummies. The diode xm3 has its own n-well with an ntap1 strip at the right. The gate tracks run above the row in the order VBN, X1P, VREF1, X1N, VBN, and every gate riser reaches the top track. Below the row, tla and tlb share one track, each on its own half, above the VDD and LOADG tracks.

## 4. Verification

The figures below come from `signoff run CONFIG --only drc,lvs,pex -v` on the cells as drawn at commit 4a9c883, with a configuration of kind analog that lists the one cell. These runs are not part of CI, which checks the core (signoff/core.toml). They were not repeated on the mirrored cells of section 11, which were checked only inside the core (section 10).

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

Before Magic reads the flattened copy, every text on metal in the top cell is given a unique name and probe texts are placed on each isolbox. The kit's Magic rules take a text on the Substrate label layer (40/25) as a label of the p-well under it, so one such text is placed on every diffusion inside the ring. A text on NWell labels the ring. The .ext file then shows which net each probe and each label landed on. The substrate terminal is Magic's substrate node. Pin boxes on metal are dropped first, because Magic reads them as metal. MOS lines get pre_layout=0, since the kit's models otherwise add their own estimate of the wiring.

Magic gives the body of every rppd segment a node of its own, which reaches no device. Left as it is, the coupling between interleaved segments ends on floating nodes and is lost to the simulation. The script reads each resistor's body and ends from the .ext file and moves the body's capacitance onto the ends, half to each. The coupling of an interleaved segment is spread evenly along it, and a uniform line's pi model puts half of it at each end, which is also how the kit's rppd model splits the body's own area and perimeter capacitance. The body's capacitance to the resistor's bulk net (VSS) is dropped, because that model already places it on the bulk terminal. No body node is left in the netlist, and two capacitors between the same nets are merged into one. A net that still reaches only capacitors gets 1e15 ohm to ground so that ngspice has a DC path, and the script fails if a resistor body is wired to a device or a label.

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

tests/test_extract.py builds one nmosHV in a 5 um isolbox with a substrate tie, checks the isolbox line and its nets, and checks that a ring left unwired, a missing GDS and an unlabelled port each make the script fail. It also folds a hand-written set of body capacitors with a known answer, and extracts two interleaved rppd segments to check that no body node is left and that the ends carry at least the coupling between the two bodies.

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

The ota cell is built in rows of units, from the bottom up, with its supply rails and bias buses along the left edge. Every transistor of cells/ota.spice is drawn as equal units that LVS merges back into one device, so the schematic keeps its sizes. Every row is centred on the axis at x = 62.8 um, and the units right of the axis are mirror images of those left of it. The rows and their tracks are listed below, each track list from the bottom up.

| Row | Contents | Tracks |
|---|---|---|
| Output loads | xm8 and xm9 as eight 8-finger units (w=64u) in the order P N N P P N N P, with a dummy at each end | OUTPC, VSS, OUTNC |
| Cascodes | xm8c and xm9c in the same order, each unit directly above the load unit that it stacks on, with a second VBNC bar along the lower edge | OUTPC, OUTP, OUTN, OUTNC |
| Sinks | xm10 to xm13 as 16 single-finger units (w=4u l=10u) turned on their side around a dummy on the axis, with a dummy at each end | VBNF, OUTP, VBNS, OUTN, VBNF |
| First stage | The input pair as four 2-finger units in the order xm1 xm2 xm2 xm1, between the two 6-finger halves of xm0, with a dummy at each end | X1N, tail1, X1P, then VBN, VSS, INP, INN, VSS above the row |
| PMOS row | The first-stage loads as 12 single-finger units (w=8u) in a VDD well on the axis, between two halves of xm6 and xm7, each four 4-finger units (w=40u l=0.5u) in the order A B B A in a well of its own on tail2 | loads X1N, VDD, X1P; pair OUTP, tail2, OUTN; then VBP, LOADG, VDD, X1N, X1P, VDD above the row |
| Second-stage tail | xm5 as four 16-finger units (w=128u), with a dummy at each end | tail2, VDD |
| Compensation | xcc1 and xcc2 side by side above the rows, with xrz1 and xrz2 between them | |

The sink row holds 19 columns. Its left half, from the outside in, is xm12 xm13 xm13 xm10 xm12 xm11 xm11 xm12, and the right half is its mirror image with P and N exchanged. xm10 and xm11 then share one centroid on the axis, as do xm12 and xm13. A device of three or five units cannot be both mirrored and common-centroid about an axis that falls between two columns, so a dummy takes the centre column. The first-stage loads are ordered xm3a xm4a xm4a xm3a xm4b xm3b on the left and mirrored with P and N exchanged on the right, which gives xm3a and xm4a one centroid. xm3b and xm4b have two units each, which one mirrored row cannot make common-centroid, so their centroids lie one unit pitch apart on either side of the axis.

The dummies have gate, source and drain on the rail or node of their neighbours (VSS, VDD or tail2) and are dropped by LVS as shorted devices. The tail sources of the first stage and the sources of the loads and of the second-stage pair are carried down on Metal1 to the substrate or n-well strip below their row, which keeps those supplies out of the palindromes.

Each row carries its source and drain tracks on Metal2 across the fingers, and each strip reaches its track through a via column. A row with one gate net joins the gate strips on Metal1. The other rows take a Metal3 riser from each unit up to Metal2 gate tracks above the row. The load and cascode units are linked unit by unit on Metal3, and tail2 joins each pair half's track to the tail's through 0.6 um Metal3 links. Every such link, and every gate line of the sinks, runs past both tracks of the pair that it crosses. The left pair half's outputs reach the right half's on Metal5 over the loads. X1P and X1N rise on Metal4 0.8 um either side of the axis and reach the top plates through a TopMetal1 tab below each capacitor. OUTP and OUTN rise on 1 um Metal4 lines at the right edge and reach the resistors and their ports on 0.8 um Metal3.

VSS is a 2 um Metal3 rail at the lower left, fed by a ptap1 strip under each NMOS row and by the source tracks. VDD is a 2 um Metal3 rail above it on the same x. The bias buses run in the order VBNS VBNF VBN VBNC VSS INP INN VSS VBP LOADG, with a VSS line on either side of the input buses. The first-stage outputs leave on the left between two VDD tracks. The source and supply tracks of the high-current rows are 1.6 um to 2 um wide. Each well has an ntap1 strip, and the wells reach 0.62 um past it, because the PCell's own well does not meet NW.e1 under thick oxide.

The ports are placed as follows.

| Port | Metal | Edge |
|---|---|---|
| VSS | Metal3 | bottom, on the rail |
| VBNS VBNF VBN VBNC INP INN VBP LOADG | Metal3 | bottom, one bus each |
| VDD | Metal3 | left, on the rail |
| X1N X1P | Metal2 | left |
| OUTP OUTN | Metal3 | right |

## 9. Core floor plan

The core cell places the three sub-cells and wires them as cells/core.spice states. The OTA sits above a channel of four Metal2 tracks, VSS and VDD at 2 um and VBN and VBNF at 0.4 um. The DDA is placed to its right with the bottoms aligned, and CMFB1 is placed above the OTA's left buses, 2.1 um above the upper VDD track of the first-stage outputs. The sub-cells' own port labels are removed inside the core, so that only the core's names reach LVS. The OTA's LOADG label would otherwise sit on the core's LOADGO net. Each inner net of the sub-cells gets a text in the core with the name that the flattened schematic gives it (x1p, x1n, xota_tail1, xdda_SA1 and so on), and each link between two segments of the DDA's resistors is named after its resistor and its number counted from the first end (xdda_xra_1 to xdda_xra_29 from SA1), so that the extraction names every net that the symmetry check needs.

The nets between the sub-cells and the ports are routed as follows.

| Net | Route |
|---|---|
| X1P, X1N | From CMFB1's left edge down two Metal3 drops, 4.5 um and 5.3 um from the OTA's left edge and clear of its VDD rail, onto the OTA's X1 tracks |
| OUTP, OUTN | On 1 um Metal3 from the OTA's right edge up the gap and over the DDA's top edge to its output pins. OUTN takes the inner line and crosses above OUTP, because the OTA has OUTN above OUTP while the DDA has it to the right |
| SENP, SENN, VCM | From the DDA's left edge down the gap to the bottom edge, in the order VCM, SENP, SENN, with a VCM line beside SENN that meets VCM on Metal2 1.2 um above the bottom edge |
| VBN, VBNF | OTA bus, channel track, and a Metal3 line to CMFB1 or the DDA |
| LOADG, VREF1 | From CMFB1 down the left column to the bottom edge |
| LOADGO, SUMP, SUMN, VBNC, VBNS, VBP | The OTA's own buses (LOADG, INP, INN, VBNC, VBNS, VBP), straight down to the bottom edge |
| VDD | Channel track, a 1.6 um Metal3 line in the left column, and a 1.5 um Metal2 stub with 3 x 3 vias onto the OTA's rail |
| VSS | Channel track, the OTA's 2 um rail straight down, the two lines beside the OTA's input buses down to the channel track, and Metal3 lines to CMFB1 and the DDA |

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

The figures of this section are those of the core before it was mirrored. Section 11 gives those of the present core.

## 11. Symmetry of the core

### 11.1 Check of the extraction

layout/symmetry.py reads an extracted netlist and compares, for every differential pair of nets, each side's capacitance to every other net. Where the other net is itself one half of a pair, the P side's coupling to it is compared with the N side's coupling to its mirror, so C(SUMP, OUTP) is held against C(SUMN, OUTN). Every other net is common, and C(P, X) is held against C(N, X). A comparison fails where the two sides differ by more than 10 % of the smaller and by more than 1 fF. The script fails, and writes no verdict, on a missing file, a line that it cannot read and a pair net that the netlist does not hold. It prints the full table, each failure and the largest remaining asymmetry. `make symmetry` runs it on build/extracted/core_own.spice after `make layout`, writes the table to build/symmetry.txt, and is part of `make check`. It runs on any extracted netlist with `python3 layout/symmetry.py NETLIST --pairs FILE`, where FILE lists one pair a line, P half first.

The pairs held in the core are listed below, P half first.

| Pair | Nets |
|---|---|
| Summing nodes | SUMP, SUMN |
| First-stage outputs | x1n, x1p (x1n is the drain on the SUMP side) |
| Outputs | OUTP, OUTN |
| DDA sense gates | SENP, SENN |
| Miller nodes | xota_zp, xota_zn |
| Cascode nodes | xota_OUTPC, xota_OUTNC |
| CMFB1 tails | xcm1_tlb, xcm1_tla |
| DDA sources | xdda_SA1, xdda_SB1 and xdda_SA2, xdda_SB2 |
| DDA tail nodes | xdda_TA1, xdda_TB1 and xdda_TA2, xdda_TB2 |
| Degeneration links | xdda_xra_N, xdda_xrb_N for N from 1 to 29 |
| DDA Miller capacitors' bottom plates | xdda_ZP, xdda_ZN |
| Nulling resistor links | xdda_xrzp_N, xdda_xrzn_N for N from 1 to 7, counted from the bottom plates |

tests/test_symmetry.py runs the script on a small hand-written netlist in tests/cases whose pairs are balanced, and on copies with a 5 fF imbalance on either side, with one on the mirror of a pair net, with imbalances that exceed one limit only, without one pair net, with three kinds of garbled line and without the file.

### 11.2 Results

On the core as drawn before this section (commit 3c53bbf), extracted with the fold of section 7 and the inner nets named, 20 of 552 comparisons failed. The largest were OUTP and OUTN to VBNF (1.65 fF against 14.84 fF, from adjacent sink tracks), SUMP and SUMN to VBN (12.04 fF against 0.39 fF, from adjacent gate tracks), SENP and SENN to VCM (9.46 fF against 1.31 fF) and to DO (0.48 fF against 6.08 fF), and xota_OUTPC and xota_OUTNC to VSS (21.68 fF against 14.99 fF).

The present core (commit b1e3de6, `make layout` and `make symmetry`) passes all 643 comparisons of its 48 pairs. The largest remaining asymmetry is xota_OUTPC and xota_OUTNC to VSS, 25.27 fF against 24.26 fF (4.2 %). The largest difference of each pair is given below, with the pair's total coupling to other nets.

| Pair | Total, P / N (fF) | Largest difference, net | P side (fF) | N side (fF) |
|---|---|---|---|---|
| SUMP / SUMN | 26.31 / 26.46 | x1n / x1p | 1.443 | 1.625 |
| x1n / x1p | 78.62 / 78.91 | VBN | 3.151 | 3.705 |
| OUTP / OUTN | 107.93 / 108.67 | VSS | 17.579 | 18.241 |
| SENP / SENN | 26.58 / 26.48 | xdda_DO | 0.522 | 1.167 |
| xota_zp / xota_zn | 10.25 / 10.34 | VDD | 0.147 | 0.000 |
| xota_OUTPC / xota_OUTNC | 72.94 / 72.02 | VSS | 25.269 | 24.256 |
| xcm1_tlb / xcm1_tla | 3.36 / 3.36 | VDD | 1.414 | 1.393 |
| xdda_SA1 / xdda_SB1 | 17.90 / 21.18 | VSS | 3.789 | 3.243 |
| xdda_SA2 / xdda_SB2 | 15.81 / 16.06 | xdda_xra_14 / xdda_xrb_14 | 0.006 | 0.100 |
| xdda_TA1 / xdda_TB1 | 9.87 / 9.85 | VSS | 1.535 | 1.580 |
| xdda_TA2 / xdda_TB2 | 14.25 / 14.30 | VSS | 1.114 | 1.142 |
| xdda_ZP / xdda_ZN | 14.80 / 15.04 | xdda_LR | 0.326 | 0.696 |
| Degeneration links | 1.9 to 5.3 | largest xdda_xra_15 / xdda_xrb_15 to xdda_xra_29 / xdda_xrb_29 | 0.225 | 0.082 |
| Nulling resistor links | 1.1 to 1.6 | largest xdda_xrzp_1 / xdda_xrzn_1 to VDD | 0.014 | 0.010 |

The totals of SA1 and SB1 differ by 3.3 fF, although no single coupling differs by more than 0.55 fF, because the four wells are translated copies rather than mirror images (section 2).

### 11.3 Area and wiring

The area and the wiring capacitance of the core before and after are given below. Both extractions of the old core are with the fold of section 7, so the comparison shows the cost of the symmetric drawing alone. The fold itself changed Magic's 1624.2 fF to 1487.2 fF on the old core, since it drops the bodies' capacitance to VSS that the resistor model already holds and keeps the coupling between segments that was lost before.

| Figure | Before (commit 3c53bbf) | After (commit a30fd04) |
|---|---|---|
| Area | 21921 um2 | 23135 um2 |
| Wiring capacitance | 1487.2 fF | 1680.9 fF |
| SUMP, SUMN | 40.3 fF, 33.3 fF | 42.2 fF, 42.4 fF |
| x1n, x1p | 78.3 fF, 77.0 fF | 106.5 fF, 106.8 fF |
| OUTP, OUTN | 127.1 fF, 135.3 fF | 134.7 fF, 136.2 fF |
| SENP, SENN | 30.6 fF, 31.9 fF | 42.1 fF, 42.0 fF |
| xdda_SA1, SB1, SA2, SB2 | 18.5, 20.6, 18.3, 18.0 fF | 18.4, 21.6, 18.0, 18.3 fF |

`signoff run signoff/core.toml` on the present core (commit b1e3de6, run cm-nulling) finds the kit's DRC decks clean, matches the own extraction in pex (core.wiring_fF 1694.0, core.area_um2 23191), meets core_gain with 1.9959 V/V at ss_hot_bcs in slow mode, catches the planted fault layout_tie by LU.b, and leaves only the tool's LVS row open (section 6). `make rules` finds no LU.b or wide-line spacing violation.

The first-stage outputs carry 28 fF more each, from their VDD shields and from the loads, which now lie under the X1 risers on the axis. SENP and SENN carry 11 fF more, because both now run across the whole row.

### 11.4 Effect on the whole circuit

The extraction feeds every transistor row of signoff/lardiff.toml. The stability and tone benches were run on it with `signoff sim signoff/lardiff.toml BENCH --corner CORNER --at mode=M --out build/RUN`, at the corners where those rows bind. The README's results (run model-fit-2) give the old figures, and the tone bench was also run at ss_hot in slow mode on the old core, once with the old extraction and once with the fold, to separate the two changes. The results are given below.

| Bench, corner, mode | Figure | model-fit-2 | Old core, old extraction | Old core, fold | Mirrored core (commit a30fd04) |
|---|---|---|---|---|---|
| stb, ss_hot_bcs, fast | pm_dm (deg) | 76.67 | | | 75.99 |
| stb, ss_hot_bcs, fast | pm_cm (deg) | 66.8 | | | 67.57 |
| stb, ss_hot_bcs, fast | pm_cm1 (deg) | 93.98 | | | 93.60 |
| stb, ss_hot_bcs, slow | pm_cm (deg) | 59.27 | | | 59.45 |
| stb, ss_hot_bcs, slow | pm_cm1 (deg) | 86.09 | | | 85.23 |
| stb, ss_hot_bcs, slow | pm_cm_mismatch, least of 20 (deg) | 57.73 | | | 57.93 |
| stb, ff_cold, slow | pm_dm (deg) | 63.87 | | | 63.28 |
| tone, ss_hot, slow | hd3 (dBc) | -85.04 | -85.04 | -85.02 | -84.98 |
| tone, ss_hot, slow | hd3 at vicm = 1.2 V (dBc) | -83.25 | -83.25 | -83.23 | -83.21 |
| tone, ss_hot, slow | voc_f (mV) | | 0.0836 | 0.0894 | 0.0726 |
| tone, ss_hot, slow | voc_2f (mV) | | 0.432 | 0.534 | 0.536 |
| tone, ss_hot_bcs, slow | voc_2f (mV) | 0.4601 | | | 0.586 |
| tone, ss_hot_bcs, fast | voc_2f (mV) | 0.477 | | | 0.601 |
| tone, ss_hot_bcs, fast | voc_2f at vicm = 1.2 V (mV) | 0.4831 | | | 0.607 |

No phase margin moved by more than 1 deg and no HD3 by more than 1 dB. The Voc tone at 2f rose by 24 % to 27 %, and the whole rise comes with the fold, on the old core as on the mirrored one. It is the coupling between the interleaved degeneration segments, which now reaches the moving source nodes instead of ending on floating body nodes, so the old figures were low. The tone at f fell by 13 % on the old extraction and by 19 % on the same fold, which is the effect of the symmetric drawing. Every figure still meets its limit (1 mV for the Voc tone at 2f). The stability bench takes 22 s a corner without its mismatch samples and 3.2 min with them, and the tone bench 1.6 min a corner.

### 11.5 Drawing problems met

The problems below were found by signoff's DRC and pex checks, by the own extraction and by the symmetry check while the core was mirrored.

| Problem | Cause | Fix |
|---|---|---|
| VDD and VSS one net in the own extraction | CMFB1 kept its fixed place while the OTA grew taller, and landed on the OTA's first-stage output route | CMFB1 is placed 2.1 um above the upper VDD track of that route |
| A floating sink gate in pex, and M2.d | The rightmost sink, mirrored, has its gate contact on its right, beyond the end of the gate tracks | The gate tracks reach 2.6 um past the last column |
| A floating tail gate in the DDA, and M2.d | The same for the mirrored tail column next to the right dummy | The VBNF track reaches past that gate line |
| Second-stage output tracks on the loads' tracks | The pair halves' OUTP and OUTN tracks on Metal2 ran across the loads' X1 tracks at the same height | The halves meet on Metal5 over the loads |
| OUTP and OUTN to VBNS, 2.9 fF against 1.6 fF | The sinks' gate lines crossed only the lower output track | Every gate line reaches past the upper output track |
| xota_OUTPC and xota_OUTNC to VBNC, 10.9 fF against 12.5 fF | The cascodes' gate strip along the top couples more to the upper track, wherever the tracks are placed | A second VBNC bar along the lower edge of the cascodes |
| OUTP and OUTN to VDD, 3.7 fF against 1.6 fF in the DDA | The VDD riser and the stubs of the load resistors' VDD end ran on Metal4 under the P capacitor's bottom plate | The ends leave on Metal2 and drop on Metal4 outside the capacitors, with a VDD line along the N capacitor that mirrors the drop |
| x1n and x1p to VBN, 0.9 fF against 2.5 fF | In CMFB1, X1P ran beside VBN and X1N beside VREF1 only | A second VBN track above X1N, as long as the first |
| OUTP and OUTN to VSS, 18.6 fF against 20.6 fF (10.5 %), once the DDA's nulling resistors took the Miller capacitors' bottom plates off the outputs | In the OTA's sink row OUTP ran beside the units and OUTN beside open field, 13.6 against 15.5 fF in the OTA alone. The bottom plates' coupling had hidden it under the 10 % limit | The sink tracks run VBNF OUTP VBNS OUTN VBNF, so each output lies between VBNS and a VBNF track (17.6 against 18.2 fF) |

