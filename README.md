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

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | ground | |
| ibias | input | 50 uA reference current drawn out of the pin |
| en | input | high runs the oscillator |
| d0, d1, d2 | input | band code, the frequency falls as the code rises |
| clk | output | CMOS clock into 50 fF, low while en is low or ibias is absent |

## Results

RESULTS_TABLE

## Commands

Build the netlists, run the band bench at the typical corner and print its table:

    make band

Run the tests of the measurement package and the post scripts, then the whole sign-off:

    make check

`make test` runs the tests alone. `.ci/run` is what CI runs: it builds
everything from source, prints signoff/pending and runs `make check`.

The project needs `signoff` (the sign-off command installed on the machine),
ngspice 45, xschem, tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run signoff/veltankclock.toml` judges every row of the specification
at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which
holds the rows not yet met with their figures and the parts not yet built.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, vtc_bank_gen.tcl types out vtc_bank.sch |
| netlist/ | vtc_top.sp, hand-written, with the estimated wire loads |
| benches/ | ngspice decks, the shared fixture and the Tcl post scripts |
| tools/ | wave.tcl, the raw reader and waveform measurements |
| tests/ | tests of wave.tcl and the post scripts, whose inputs are written under tests/cases/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review and design notes |

## Bench times

BENCH_TIMES
