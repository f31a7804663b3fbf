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
 en_core ──────┴─┼─┼───────► C_T to vss             │ on en_core      ║
                 │ └──vb (bank off-state bias)                         ║         vtc_decap on vdd
                 └──nbias────────────────────────────────────────► vtc_buf ──► clk (50 fF)
 en ──► vtc_enable ──► en_core, falls about 5 ns after en      en ───────┘
```

The buffer sees en as it falls and holds clk low within a whole clock-low;
vtc_enable keeps the tank and the bias running for about 5 ns more, so the
last pulses come from a tank at full swing.

## Results

Figures from build/signoff/veltankclock/spec/table.md of the clean-clone CI
run of commit f241c10 on 2026-12-26 (`.ci/run` with an empty HOME, started
00:13), which ended SIGNOFF OPEN for the whole circuit. Every row runs at tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res and cap at wcs, the swing row
also at 110 C) and fast (ff, 1.32 V, 110 C, at bcs), except the nominal
frequency and the power, which the specification sets at tt, and the mismatch
rows, which run fixed seeds at tt. "extracted core" means the bench simulated
vtc_tank from its drawn, extracted and finger-merged netlist with the buffer,
bias, decoupling and coil from their schematics; "buffer schematic" benches
drive the buffer alone. The sign-off prints "met on the schematic" for every
row, because vtc_buf, vtc_bias, vtc_enable, vtc_decap and vtc_coil have no layout. Margin
is the distance to the limit as a share of it (for a limit of 0, in the
row's unit). The clock swing reads above 100 % because the last inverter's
edges overshoot the rails.

| Row | Limit | Worst | Unit | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Frequency step between adjacent codes, falling as the code rises | at least 0, at most 60 | 48.261 | MHz | slow | 20 % | extracted core | met on the schematic |
| Highest frequency of the eight codes | at least 1850 | 1867.4 | MHz | slow | 1 % | extracted core | met on the schematic |
| Lowest frequency of the eight codes | at most 1750 | 1723.8 | MHz | fast | 1 % | extracted core | met on the schematic |
| Largest supply pushing between neighbouring supply points from 1.08 to 1.32 V | at most 25 | 9.496 | MHz/V | fast | 62 % | extracted core | met on the schematic |
| Supply pushing, stretch goal | at most 10 | 9.496 | MHz/V | fast | 5 % | extracted core | met on the schematic (stretch) |
| Phase-modulation spur from 10 mV at 100 MHz on the supply pin, from the tank's differential zero crossings | at most -50 | -64.07 | dBc | fast | 28 % | extracted core | met on the schematic |
| Tank swing, differential peak, slow process at 1.08 V | at least 0.35 | 0.5049 | V | slow temp=110 | 44 % | extracted core | met on the schematic |
| Time from a 1 ns enable edge to 90% of the final amplitude | at most 300 | 47.32 | ns | slow | 84 % | extracted core | met on the schematic |
| Clock duty cycle at every code | at least 45, at most 55 | 47.41 | % | tt | 5 % | extracted core | met on the schematic |
| Clock duty cycle of the buffer driven by tank-like swing, 20 mismatch seeds | at least 45, at most 55 | 48.445 | % | tt sample 11 | 8 % | buffer schematic | met on the schematic |
| Supply power at every code | at most 7.2 | 4.284 | mW | tt | 40 % | extracted core | met on the schematic |
| Phase noise at 1 MHz offset, an estimate from .noise | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Clock frequency at the nominal code 011, typical corner | at least 1750, at most 1850 | 1797.2 | MHz | tt | 3 % | extracted core | met on the schematic |
| Smallest clock swing over all cycles as a share of the supply, at every code | at least 90 | 106.15 | % | fast | 18 % | extracted core | met on the schematic |
| Peak-to-peak variation of the tank amplitude over the last 100 ns of the start-up run | at most 2 | 0.185 | % | slow | 91 % | extracted core | met on the schematic |
| Overshoot of the buffer's duty-cycle loop after a step disturbance, as a share of the step | at most 20 | 6.64 | % | slow | 67 % | buffer schematic | met on the schematic |
| Model frequency against the transistors at every code | at most 1 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench around the model | at most 0 |  |  |  |  |  | not measured |
| Controller outputs that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| Mean source-drain voltage of the tail transistor while oscillating, slow corner | at least 150 | 186.3 | mV | slow | 24 % | extracted core | met on the schematic |
| Frequency 300 ns after a 1 ns enable edge against its settled value, code 111 | at most 200 | 39.6 | ppm | fast | 80 % | extracted core | met on the schematic |
| Frequency 300 ns after a 1 ns enable edge against its settled value, code 000 | at most 200 | 94.5 | ppm | fast code=0 | 53 % | extracted core | met on the schematic |
| clk edges while the tank is below half its final amplitude after a 1 ns enable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its final amplitude after a 1 ns enable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period after a 1 ns enable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period after a 1 ns enable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its settled amplitude, with en high and ibias stepped from 0 to 50 uA, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its settled amplitude, with en high and ibias stepped from 0 to 50 uA, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period, with en high and ibias stepped from 0 to 50 uA and then a disable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period, with en high and ibias stepped from 0 to 50 uA and then a disable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| Lowest switch-node voltage of the bank after an enable edge at code 111 and after the step to code 000 | at least 0 | 0.0399 | V | slow | 0.0399 V | extracted core | met on the schematic |
| Lowest switch-node voltage of the bank after an enable edge at code 000 and after the step to code 111 | at least 0 | 0.0451 | V | slow code=0 | 0.0451 V | extracted core | met on the schematic |
| Time for every switch node of the bank to come back within 50 mV of its running level after an enable edge at code 111 and after the step to code 000 | at most 100 | 56.9 | ns | fast | 43 % | extracted core | met on the schematic |
| Time for every switch node of the bank to come back within 50 mV of its running level after an enable edge at code 000 and after the step to code 111 | at most 100 | 55.4 | ns | slow code=0 | 45 % | extracted core | met on the schematic |
| Time from a 1 ns enable edge to 90% of the final amplitude at code 000, 5 mismatch seeds | at most 300 | 4.39 | ns | tt sample 1 | 99 % | extracted core | met on the schematic |
| Peak-to-peak variation of the tank amplitude over the last 100 ns of the start-up run at code 000, 5 mismatch seeds | at most 2 | 0.966 | % | tt sample 2 | 52 % | extracted core | met on the schematic |
| Phase-modulation spur from 10 mV at 100 MHz on the supply pin, 5 mismatch seeds | at most -50 | -67.65 | dBc | tt sample 3 | 35 % | extracted core | met on the schematic |
| Ripple amplitude at the supply pin while running, recorded at every corner | no limit | 1.172 | mV | tt |  | extracted core | measured on the schematic (stretch) |

Rows left open, each in signoff/pending with its reason: the model,
controller and flow rows, which are not built yet, and the stretch goals.
Pushing meets the stretch goal of 10 MHz/V at tt, slow and fast, but reads
11.40 and 11.00 MHz/V at ss and at tt with res and cap at bcs (the crossings
in doc/design_notes.rst). The 22.5 MHz/V read at fast before came from the
pushing deck's seed of MT's gate, which left pg about 1 mV off pbias in
opposite directions at 1.08 and 1.14 V, not from the buffer; the deck now
seeds pg so that it lands on pbias, and its post checks the landing in every
window.

The drawn core's own configuration, signoff/veltankclock_core.toml, ended
SIGNOFF PASS in the same run: DRC, LVS and extraction of the four drawn
cells, the planted layout fault caught, and core_startup met at every corner.

| Row (veltankclock_core) | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| core_startup, t90 at codes 000 and 111 | at most 300 ns | 6.16, 13.44 ns | 18.32, 47.24 ns | 5.87, 5.19 ns | extracted core |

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

`make stops` drops en at eight phases of the running clock, at codes 000
and 111, at tt, slow and fast, outside CI (signoff/stops.toml).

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
| xschem/ | leaf cells as xschem schematics; vtc_bank_gen.tcl types out vtc_bank.sch and vtc_enable_gen.tcl vtc_enable.sch |
| netlist/ | vtc_top.sp and vtc_tank.sp, hand-written, vtc_top.sp with the estimated wire loads outside the drawn core; vtc_coil_model.sp, the coil as a model for the drawn core's own configuration |
| layout/ | one Magic Tcl script for each drawn cell (vtc_core, vtc_tail, vtc_bank, and vtc_tank, which joins them), and a KLayout script that marks the rppd bodies |
| benches/ | ngspice decks, the shared fixture and the Tcl post scripts |
| tools/ | wave.tcl, the raw reader and waveform measurements; merge_fingers.tcl, which merges the extracted fingers; rules.tcl and rules.drc, our own check of LU.b and the wide-metal spacing |
| tests/ | tests of wave.tcl, the post scripts, the finger merge and the rule check, whose inputs are written under tests/cases/; the planted faults under tests/faults/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and a picture of each drawn cell |

## Bench times

Wall time of each run folder in that CI run, where the sign-off runs eight at
a time on the 8-core machine, one ngspice thread each.

| Bench | One run | Runs | Time per run | CPU in all |
|---|---|---|---|---|
| band | eight codes of 20 ns after two 8 ns seed runs, 6 ps step | 5 | 6.7 to 8.7 min | 37.8 min |
| pushing | a 56 ns seed run at 6 ps, then at five supplies a step run and a 20 ns run for each of codes 000 and 111, 4 ps step | 3 | 17.1 to 18.5 min | 53.4 min |
| spur | code 000, 50 ns after two 8 ns seed runs, 6 ps step | 8 | 1.9 to 3.1 min | 19.1 min |
| startup | one code: enable edge, code step at 310 ns, 410 ns, and a seeded 48 ns run, 12 ps step | 6 | 6.7 to 7.8 min | 43.1 min |
| startup_mc | code 000, 190 ns, 15 ps step | 5 | 2.4 to 3.0 min | 12.9 min |
| powerup | one code, ibias step, en dropped 45 ns after clk's first edge, 15 ps step | 6 | 2.1 to 3.4 min | 14.9 min |
| dutyloop | the buffer alone, 160 ns, 6 ps step | 3 | 1.9 to 2.2 min | 6.2 min |
| buffer_mc | the buffer alone, one mismatch seed, 60 ns, 12 ps step | 20 | 0.4 to 0.7 min | 10.6 min |

## CI time

That CI run took 27 min from a clean clone, within the 30 min the project
allows: the whole circuit's sign-off ran its benches in 1540 s (about 198
CPU minutes) and its planted fault in 84 s, and the drawn core's sign-off,
the rule check and the tests ran beside it. The run before it, of 85c98b2,
took 24 min with band at an 8 ps step, which failed its settled check at tt
and fast (doc/design_notes.rst, sign-off CPU). Pushing, at 17 to 18.5 min a
corner, is the longest single run and starts first.
