# veltankclock

veltankclock is a 1.8 GHz complementary cross-coupled LC clock oscillator for
the core clock of an accelerator die on IHP SG13G2. It runs from the core's
1.2 V supply (1.08 to 1.32 V, -20 to 110 C), which it shares with switching
logic, and is built to hold its frequency when that supply moves. Every node
that sets the frequency is referred to ground or held by a current source. The
tail current source sits on top, between vdd and the quad, and its gate is
filtered against vdd by an rppd and cap_cmim low-pass, with a cap_cmim
on the tail node. A 3-bit switched cap_cmim bank sets the band and a
CML-to-CMOS buffer drives the clock.

```
 ibias ──► vtc_bias ──pbias──► vtc_tail ──tail──► vtc_core quad ◄══ outp, outn ══► vtc_coil (2 nH, Q 10)
 (50 uA sink)  │ │ │         MT, R_F, C_F to vdd     │ foot switch    ║         vtc_bank (d2 d1 d0, vb)
 en ───────────┴─┼─┼───────► C_T to vss             │ on en           ║
                 │ └──vb (bank off-state bias)                         ║         vtc_decap on vdd
                 └──nbias────────────────────────────────────────► vtc_buf ──► clk (50 fF)
```

## Results

The table below is from the first circuit, before the repairs, the clock
release and the drawn core of doc/design_review.rst rows 11 to 16. The
clean-clone CI run of the present circuit, on the extracted core, did not
finish within its session and found two decks that do not settle at slow and
fast; doc/design_notes.rst ("Open after the first run on the drawn core")
gives what it read, and the bench runs behind each repair are in the same
file.

Figures from build/signoff/veltankclock/spec/table.md of the CI run of
2026-12-24 on a clean clone of main (`.ci/run` with an empty HOME, which ran
`signoff run signoff/veltankclock.toml` to SIGNOFF OPEN). Every row runs at tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, with the swing row also at 110 C) and
fast (ff, 1.32 V, 110 C), except the nominal frequency and the power, which
the specification sets at tt, and buffer_mc, which runs 20 mismatch seeds at
tt. Every figure is from the schematic netlists with the estimated wire loads,
since nothing is drawn yet. Rows with no figure belong to parts not built yet,
which signoff/pending lists. The clock swing reads above 100 % because the
last inverter's edges overshoot the rails (at typical, code 011, clk runs from
-39 mV to 1.255 V on a 1.198 V pin).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Frequency step between adjacent codes, falling as the code rises | at least 0, at most 60 | 50.519 | MHz | slow | met on the schematic |
| Highest frequency of the eight codes | at least 1850 | 1893.3 | MHz | slow | met on the schematic |
| Lowest frequency of the eight codes | at most 1750 | 1721.4 | MHz | fast | met on the schematic |
| Largest supply pushing between neighbouring supply points from 1.08 to 1.32 V | at most 25 | 23.619 | MHz/V | tt | met on the schematic |
| Supply pushing, stretch goal | at most 10 | 23.619 | MHz/V | tt | missed on the schematic (stretch) |
| Phase-modulation spur from 10 mV at 100 MHz on the supply pin, from the tank's differential zero crossings | at most -50 | -57.67 | dBc | slow | met on the schematic |
| Tank swing, differential peak, slow process at 1.08 V | at least 0.35 | 0.6246 | V | slow temp=110 | met on the schematic |
| Time from a 1 ns enable edge to 90% of the final amplitude | at most 300 | 36.23 | ns | slow | met on the schematic |
| Clock duty cycle at every code | at least 45, at most 55 | 49.228 | % | tt | met on the schematic |
| Clock duty cycle of the buffer driven by tank-like swing, 20 mismatch seeds | at least 45, at most 55 | 48.298 | % | tt sample 19 | met on the schematic |
| Supply power at every code | at most 7.2 | 4.09 | mW | tt | met on the schematic |
| Phase noise at 1 MHz offset, an estimate from .noise | at most -115 |  | dBc/Hz |  | not measured (stretch) |
| Clock frequency at the nominal code 011, typical corner | at least 1750, at most 1850 | 1807.4 | MHz | tt | met on the schematic |
| Smallest clock swing over all cycles as a share of the supply, at every code | at least 90 | 105.49 | % | fast | met on the schematic |
| Peak-to-peak variation of the tank amplitude over the last 100 ns of the start-up run | at most 2 | 1.112 | % | fast | met on the schematic |
| Model frequency against the transistors at every code | at most 1 |  | % |  | not measured |
| Failed checks of the self-checking controller bench around the model | at most 0 |  |  |  | not measured |
| Controller outputs that are unknown after reset, in Icarus | at most 0 |  |  |  | not measured |
| Worst setup slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  | not measured |
| Worst hold slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  | not measured |
| Routing and DRC violations of the routed controller | at most 0 |  |  |  | not measured |
| Mean source-drain voltage of the tail transistor while oscillating, slow corner | at least 150 | 207.9 | mV | slow | met on the schematic |
| Ripple amplitude at the supply pin while running, recorded at every corner | no limit | 0.958 | mV | tt | measured on the schematic (stretch) |

## Commands

Build the netlists, run the band bench at the typical corner and print its table:

    make band

Run both sign-off configurations (the whole circuit, and the drawn core in
signoff/veltankclock_core.toml), our own rule check and the tests:

    make check

Draw the core, extract it and merge its fingers (build/layout/, build/merged/),
then run our own rule check on the drawn GDS:

    make layout merged
    make rules

`make crossings` runs the shortest bench of each block at the crossings of
the specification's ranges (ff at 1.08 V and 110 C, ss with res and cap at
bcs, ff with them at wcs, tt with each), outside CI.

`make test` runs the tests alone. `.ci/run` is what CI runs: it builds
everything from source, prints signoff/pending and runs `make check`.

The project needs `signoff` (the sign-off command installed on the machine),
ngspice 45, xschem, Magic, Netgen, KLayout, tclsh 8.6 and the IHP SG13G2 kit
under `$PDK_ROOT`.
`signoff run signoff/veltankclock.toml` judges every row of the specification
at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which
holds the rows not yet met with their figures and the parts not yet built.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | ground | |
| ibias | input | 50 uA reference current drawn out of the pin |
| en | input | high runs the oscillator |
| d0, d1, d2 | input | band code, the frequency falls as the code rises |
| clk | output | CMOS clock into 50 fF, low while en is low or ibias is absent |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, vtc_bank_gen.tcl types out vtc_bank.sch |
| netlist/ | vtc_top.sp and vtc_tank.sp, hand-written, vtc_top.sp with the estimated wire loads outside the drawn core; vtc_coil_model.sp, the coil as a model for the drawn core's own configuration |
| layout/ | one Magic Tcl script for each drawn cell (vtc_core, vtc_tail, vtc_bank, and vtc_tank, which joins them), and a KLayout script that marks the rppd bodies |
| benches/ | ngspice decks, the shared fixture and the Tcl post scripts |
| tools/ | wave.tcl, the raw reader and waveform measurements; merge_fingers.tcl, which merges the extracted fingers; rules.tcl and rules.drc, our own check of LU.b and the wide-metal spacing |
| tests/ | tests of wave.tcl, the post scripts, the finger merge and the rule check, whose inputs are written under tests/cases/; the planted faults under tests/faults/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and a picture of each drawn cell |

## Bench times

CPU time of one corner on one thread. Band and pushing at typical were timed
with ngspice alone on the deck that `signoff run` wrote, two runs sharing
the 8-core machine; the rest are wall times of each run folder in the
sign-off run, which runs eight at a time.

| Bench | Runs at one corner | Time | Plan |
|---|---|---|---|
| band | eight codes, 62 ns each, after two 20 ns seed runs | 264 s | 4 min |
| pushing | codes 000 and 111 at five supplies, 62 ns each, after a 20 ns seed run and a 16 ns one per supply | 344 s | 5 min |
| spur | codes 000 and 111, 75 ns each, after two seed runs per code | 124 to 132 s | 4 min |
| startup | code 111, 420 ns | 99 to 112 s | 5 min |
| buffer_mc | one mismatch seed | 11 to 13 s | 20 s |
| tailnoise | .noise at three offsets | 1 s | 30 s |

Band and pushing are over the plan's budget, by 10 % and 15 %. The 2 ps step
sets their cost, and the seed runs that put MT's gate and the tank's common
mode at their running values (doc/design_notes.rst) add 40 ns to band and
100 ns to pushing. A run with reltol = 1e-3 in place of 1e-4 gave the same
band to 0.01 MHz in 238 s, but the tighter tolerance stays until the
benches have been tried with it at every corner.

## CI time

The CI run that made the results took 501 s (8.4 min) on the 8-core
machine from a clean clone: building the netlists, the tests and the whole
sign-off run, which took most of it. The limit is 30 min.

The present circuit, simulated on the extracted core with the clock release
in the buffer, takes far longer: in the clean-clone run of 2026-12-25 a band
run took 17.7 to 26.6 min and a pushing run 32 min under eight parallel runs,
so CI is well over its 30 min limit (doc/design_notes.rst, "Open after the
first run on the drawn core").
