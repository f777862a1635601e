# OTA, first-stage CMFB and top level

## 1. Design

The ota cell is a two-stage Miller OTA. The first stage is an NMOS pair (w=40u l=1u) on a 12-unit VBN tail (60 uA fast, 3.8 uA slow) with PMOS loads. Each load is four fixed VBP units in parallel with a part driven by LOADG from the first-stage CMFB. The second stage is a PMOS pair (w=160u l=0.5u) with its n-well on its own 64-unit VBP tail (320 uA fast, 20 uA slow) and NMOS loads of 32 cascoded VBN units, which carry half the tail. Sinks of three VBNF units (6 uA) in both modes and five VBNS units (10 uA) in fast mode set the DDA's correction current on each output. The Miller capacitors are 1 pF cap_cmim units with about 3 kohm rppd nulling resistors.

The cmfb1 cell compares X1P and X1N with VREF1 in two NMOS pairs on one-unit VBN tails. The VREF1-side drains share a PMOS diode whose gate LOADG drives the controlled half of the first-stage loads at twice its current.

The fbnet cell holds Rin = 75 kohm and Rf = 150 kohm (rppd, w=0.5u) with lead capacitors Cs = 2 pF (two 1 pF units) across Rin and Cf = 1 pF across Rf, so Rin Cs = Rf Cf and the signal gain stays flat. The top cell lardiff wires the five blocks and carries estimated wire loads on the bias lines and outputs.

## 2. Design problems met

The problems below were found while the first cut was built. Each was found with the benches named and fixed as stated.

| Problem | Cause | Fix |
|---|---|---|
| The first-stage CM loop had 44 degrees of phase margin in slow mode (stb bench, tt) | All of each load was mirrored from LOADG at six times the CMFB1 diode, so the loop crossed over at 6.4 MHz, close to the pole of the diode and its 13 gate loads | Four fixed VBP units per load and a LOADG part at twice the diode. The margin is now 89 to 97 degrees |
| The second-stage NMOS loads carried 181 uA against a 160 uA half tail in fast mode at tt | The l=1u VBN units gain about 13 % of current between the 0.8 V diode and the 1.8 V output | Kept in the first cut as the correction current that the DDA supplies (24 to 31 uA a side in fast mode, 7.6 to 9.6 uA in slow mode). The review of the first cut found that it followed the masters' mismatch, and the loads are now cascoded, with sinks that set the correction current (repairs note, section 1) |
| The fast-mode closed-loop bandwidth was 11.7 MHz at ss, 85 C with a 40 uA first-stage tail | First-stage gm too low for the 10 MHz row with margin | Tail raised to 60 uA (12 units) |
| The startup bench stopped with 'timestep too small' on the supply branch | Transient started with uic from all nodes at 0 V | The transient now starts from the operating point with the supplies at 0 V |
| Every operating point at tt in slow mode fell back to a transient operating point | Nodes in the off branches of the bias mode switch are held only by subthreshold current | A 1 Tohm shunt on every node (rshunt) in the simulator options |
