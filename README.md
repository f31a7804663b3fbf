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
run of commit 8e827a2 on 2026-12-26 (`.ci/run` with an empty HOME, started
06:03), which ended SIGNOFF OPEN for the whole circuit. Every row runs at tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res and cap at wcs, the swing row
also at 110 C) and fast (ff, 1.32 V, 110 C, at bcs), except the nominal
frequency and the power, which the specification sets at tt, and the mismatch
rows, which run fixed seeds at tt. "extracted core" means the bench simulated
vtc_tank from its drawn, extracted and finger-merged netlist with the buffer,
bias, decoupling and coil from their schematics. The band's top at the slow
corner holds on this merged netlist and fails with each finger netlisted as
its own device: code 000 then falls below 1850 MHz, because the kit's MOS
cards scale the outer-fringe capacitance by 1/ng (doc/design_notes.rst,
parallel fingers in the extracted netlists). "buffer schematic" benches
drive the buffer alone. The sign-off prints "met on the schematic" for every
row, because vtc_buf, vtc_bias, vtc_enable, vtc_decap and vtc_coil have no layout. Margin
is the distance to the limit as a share of it (for a limit of 0, in the
row's unit). The clock swing reads above 100 % because the last inverter's
edges overshoot the rails.

| Row | Limit | Worst | Unit | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Frequency step between adjacent codes, falling as the code rises | at least 0, at most 60 | 48.674 | MHz | slow | 19 % | extracted core | met on the schematic |
| Highest frequency of the eight codes | at least 1850 | 1868.4 | MHz | slow | 1 % | extracted core | met on the schematic |
| Lowest frequency of the eight codes | at most 1750 | 1725.9 | MHz | fast | 1 % | extracted core | met on the schematic |
| Largest supply pushing between neighbouring supply points from 1.08 to 1.32 V | at most 25 | 7.095 | MHz/V | fast | 72 % | extracted core | met on the schematic |
| Supply pushing, stretch goal | at most 10 | 7.095 | MHz/V | fast | 29 % | extracted core | met on the schematic (stretch) |
| Phase-modulation spur from 10 mV at 100 MHz on the supply pin, from the tank's differential zero crossings | at most -50 | -63.2 | dBc | fast | 26 % | extracted core | met on the schematic |
| Tank swing, differential peak, slow process at 1.08 V | at least 0.35 | 0.4507 | V | slow temp=110 | 29 % | extracted core | met on the schematic |
| Time from a 1 ns enable edge to 90% of the final amplitude | at most 300 | 55.06 | ns | slow | 82 % | extracted core | met on the schematic |
| Clock duty cycle at every code | at least 45, at most 55 | 47.475 | % | tt | 6 % | extracted core | met on the schematic |
| Clock duty cycle of the buffer driven by tank-like swing, 20 mismatch seeds | at least 45, at most 55 | 48.448 | % | tt sample 11 | 8 % | buffer schematic | met on the schematic |
| Supply power at every code | at most 7.2 | 4.16 | mW | tt | 42 % | extracted core | met on the schematic |
| Phase noise at 1 MHz offset, an estimate from .noise | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Clock frequency at the nominal code 011, typical corner | at least 1750, at most 1850 | 1798.7 | MHz | tt | 3 % | extracted core | met on the schematic |
| Smallest clock swing over all cycles as a share of the supply, at every code | at least 90 | 106.13 | % | fast | 18 % | extracted core | met on the schematic |
| Peak-to-peak variation of the tank amplitude over the last 100 ns of the start-up run | at most 2 | 0.186 | % | fast | 91 % | extracted core | met on the schematic |
| Overshoot of the buffer's duty-cycle loop after a step disturbance, as a share of the step | at most 20 | 6.59 | % | slow | 67 % | buffer schematic | met on the schematic |
| Model frequency against the transistors at every code | at most 1 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench around the model | at most 0 |  |  |  |  |  | not measured |
| Controller outputs that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| Mean source-drain voltage of the tail transistor while oscillating, slow corner | at least 150 | 169.1 | mV | slow | 13 % | extracted core | met on the schematic |
| Frequency 300 ns after a 1 ns enable edge against its settled value, code 111 | at most 200 | 29.8 | ppm | fast | 85 % | extracted core | met on the schematic |
| Frequency 300 ns after a 1 ns enable edge against its settled value, code 000 | at most 200 | 81.7 | ppm | fast code=0 | 59 % | extracted core | met on the schematic |
| clk edges while the tank is below half its final amplitude after a 1 ns enable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its final amplitude after a 1 ns enable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period after a 1 ns enable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period after a 1 ns enable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its settled amplitude, with en high and ibias stepped from 0 to 50 uA, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk edges while the tank is below half its settled amplitude, with en high and ibias stepped from 0 to 50 uA, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period, with en high and ibias stepped from 0 to 50 uA and then a disable edge, code 111 | at most 0 | 0 |  | tt | 0 | extracted core | met on the schematic |
| clk pulses shorter than 40% of the settled period, with en high and ibias stepped from 0 to 50 uA and then a disable edge, code 000 | at most 0 | 0 |  | tt code=0 | 0 | extracted core | met on the schematic |
| Lowest switch-node voltage of the bank after an enable edge at code 111 and after the step to code 000 | at least 0 | 0.0414 | V | slow | 0.0414 V | extracted core | met on the schematic |
| Lowest switch-node voltage of the bank after an enable edge at code 000 and after the step to code 111 | at least 0 | 0.0469 | V | slow code=0 | 0.0469 V | extracted core | met on the schematic |
| Time for every switch node of the bank to come back within 50 mV of its running level after an enable edge at code 111 and after the step to code 000 | at most 100 | 60.6 | ns | slow | 39 % | extracted core | met on the schematic |
| Time for every switch node of the bank to come back within 50 mV of its running level after an enable edge at code 000 and after the step to code 111 | at most 100 | 58.9 | ns | slow code=0 | 41 % | extracted core | met on the schematic |
| Time from a 1 ns enable edge to 90% of the final amplitude at code 000, 5 mismatch seeds | at most 300 | 5.02 | ns | tt sample 2 | 98 % | extracted core | met on the schematic |
| Peak-to-peak variation of the tank amplitude over the last 100 ns of the start-up run at code 000, 5 mismatch seeds | at most 2 | 0.943 | % | tt sample 2 | 53 % | extracted core | met on the schematic |
| Phase-modulation spur from 10 mV at 100 MHz on the supply pin, 5 mismatch seeds | at most -50 | -70.24 | dBc | tt sample 5 | 40 % | extracted core | met on the schematic |
| Ripple amplitude at the supply pin while running, recorded at every corner | no limit | 1.157 | mV | tt |  | extracted core | measured on the schematic (stretch) |

Rows left open, each in signoff/pending with its reason: the model,
controller and flow rows, which are not built yet, and the phase-noise
stretch goal, whose bench is not written. Pushing meets the stretch goal of
10 MHz/V at tt, slow and fast, and at the crossings of doc/design_notes.rst,
since the tail runs at 1.8 mA. The closest binding margins are the band's
top and bottom frequencies (1 % each), the duty cycle (6 %) and the tail's
V_SD at slow (13 %, 169.1 mV against 150 mV; the lower tail current raised
the tank's common mode there).

The drawn core's own configuration, signoff/veltankclock_core.toml, ended
SIGNOFF PASS in the same run: DRC, LVS and extraction of the four drawn
cells, the planted layout fault caught, and core_startup met at every corner.

| Row (veltankclock_core) | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| core_startup, t90 at codes 000 and 111 | at most 300 ns | 6.74, 13.50 ns | 19.48, 51.71 ns | 6.69, 6.11 ns | extracted core |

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
| clk | output | CMOS clock into 50 fF, low while en is low or ibias is absent; after an enable edge, or ibias arriving, with the supply already up, it stays low until the tank runs. With en high while the supply ramps, clk can give short pulses before the tank runs, so raise en once the supply has settled |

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
| band | two 48 ns seed runs and two 1 ns kick runs, then eight codes of 20 ns, 6 ps step | 5 | 4.3 to 6.2 min | 25.5 min |
| pushing | a 56 ns and a 48 ns seed run at 6 ps, then at five supplies a step run and a 20 ns run for each of codes 000 and 111, 4 ps step | 3 | 10.0 to 10.1 min | 30.2 min |
| spur | code 000, 50 ns after two 8 ns seed runs, 6 ps step | 8 | 1.3 to 1.6 min | 10.9 min |
| startup | one code: enable edge, code step at 310 ns, 410 ns, and a seeded 48 ns run, 12 ps step | 6 | 3.8 to 4.0 min | 23.3 min |
| startup_mc | code 000, 190 ns, 15 ps step | 5 | 1.3 to 1.5 min | 6.7 min |
| powerup | one code, ibias step, en dropped 45 ns after clk's first edge, 15 ps step | 6 | 0.9 to 2.0 min | 8.1 min |
| dutyloop | the buffer alone, 160 ns, 6 ps step | 3 | 1.3 to 1.4 min | 4.2 min |
| buffer_mc | the buffer alone, one mismatch seed, 60 ns, 12 ps step | 20 | 0.3 min | 5.9 min |

## CI time

That CI run took 16 min from a clean clone (120 CPU minutes), within the
30 min the project allows: the whole circuit's sign-off ran its benches in
899 s (about 115 CPU minutes) and its planted fault in 53 s, and the drawn
core's sign-off, the rule check and the tests ran beside it. Pushing, at
10 min a corner, is the longest single run and starts first. The same
benches ran about twice as long on this machine before its restart on
2026-12-26: the run of f241c10 then took 27 min, with pushing at 17 to
18.5 min a corner, and the run of 23edfc6 after the restart took 14 min.
