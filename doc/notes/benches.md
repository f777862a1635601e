# Benches and flow

## 1. Shared harness

Every bench of the whole circuit includes benches/harness.spice, which holds the supplies, the references, the MODE driver, the input drive and the 2 pF loads. A deck includes it above its own .param lines, so that the deck's values and then the corner's override the harness's defaults. The parameters below select what a bench needs.

| Parameter | Default | Use |
|---|---|---|
| amp, f0 | 0, 100 kHz | tone of each input, peak a side |
| acin | 0 | differential AC drive |
| vicm | VCM | input common mode |
| vstart, ramp | 1, 10 us | vstart=0 ramps the supplies and MODE from zero |
| toggle, ttoggle | 0, 1 s | toggle=1 flips MODE at ttoggle |

The top cell lardiff instantiates lardiff_loops, which holds the blocks and their wiring with each loop brought out on pins of its own. The stability bench and the model bench open the loops there, so they simulate the top cell's wiring and no copy of it. Moving the benches onto the harness and the loop cell left every figure at tt in fast mode unchanged, in single-bench runs against the sign-off run extracted-core.

## 2. Problems met

Each item gives the run that showed the problem, its cause and the fix.

1. In the first whole-circuit run with the harness (development run on the working tree of commit 9e6f7fb), the operating point of mismatch sample 7 at ss_cold in slow mode failed to converge in the dc bench. The supplies and MODE were given only by their ramp waves, and the operating point took another path than with plain DC sources. The sources now carry their DC value beside the wave, which an operating point uses while a transient starts from the wave. The 40 samples at ss_cold then converged in a dc-bench run of the fixed harness, with the same worst DC Voc error (6.6955 mV).
2. In the next run (commit d2937f4) two fault builds failed together. The kit's PCell library writes a fixed file name in the temporary folder and deletes it, so the project copies that the fault checks build at once removed each other's file. The layout targets of the Makefile now give each project copy a temporary folder of its own.
3. The first CI run in a clean clone (commit 30da988) failed the toggle bench at ff, -40 C in fast mode with a time step too small at the MODE edge, which the same commit had passed in the working tree. Magic lists the extracted capacitors in an order that changes from run to run, and the order moved ngspice's time steps. The own extraction now sorts its capacitors, so every extraction of one layout is the same file, and the toggle bench tightens the current tolerance tenfold, with which both orders passed with the same figures. Run model-fit-2 (commit c63d946) and the clean-clone CI runs after it passed.
