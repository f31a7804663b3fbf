Design notes
============

These notes keep what went wrong while the first circuit was built, with its
cause and fix, and the runs that chose the first-cut values. Figures name the
run that made them. Every figure here is from the schematic, with the kit's
junction areas and the estimated wire loads of netlist/vtc_top.sp.

Tail filter and tail capacitor
------------------------------

R_F, C_F and C_T were chosen with ``make tailnoise-sweep``, which runs
benches/tailnoise_sweep.sp at typical. The deck rebuilds the tail from the
kit's devices with the three values as parameters and prints the noise density
of the tail current flowing into the quad at its static operating point. The
quad's drains share one node there, because the coil shorts the tank at DC
and the tail noise enters in common mode.

Tail current noise density in pA/rtHz, from ``make tailnoise-sweep`` at
typical (tt, 1.2 V, 27 C), run on 2026-12-24 with the present quad (NMOS
240 um, PMOS 300 um) and MT (500 um at 0.5 um):

=============== ============= ============= ======= ===== =======
R_F length (um) C_F side (um) C_T side (um) 100 kHz 1 MHz 3.6 GHz
=============== ============= ============= ======= ===== =======
38              36            52            623.6   277.0 15.95
38              36            73            623.6   277.0 16.22
38              80            52            616.1   168.6 16.02
38              80            73            616.1   168.6 16.24
50              36            52            638.8   277.0 15.95
50              36            73            638.8   277.0 16.22
50              80            52            626.4   152.2 16.02
50              80            73            626.4   152.2 16.24
96              36            52            691.2   250.9 15.95
96              36            73            691.2   250.9 16.22
96              80            52            649.7   114.4 16.02
96              80            73            649.7   114.4 16.24
=============== ============= ============= ======= ===== =======

The density at 100 kHz is flicker noise of MT and the mirror and hardly moves
with the filter. At 1 MHz the diode MD, the mirror's reference and R_F
dominate until the filter corner falls below about 1 MHz, and a larger C_F is
what brings it down. At 3.6 GHz the density is set by the quad's own devices
seen through the tail impedance, and C_T moves it by about 2 %, so C_T
stays at 4 pF for its other jobs (feeding the quad's peak current while MT is
near triode, and holding the tail still when vdd moves).

The same sweep with the first quad (NMOS 60 um, PMOS 120 um) and MT at
250 um read about 200, 46 and 12.3 pA/rtHz at the chosen point, and with the
present quad and MT at 250 um 534, 111 and 15.6 pA/rtHz. The first quad held
MT near triode even at typical, where MT's noise reaches the quad
degenerated; with the wider quad MT is in saturation at the static point and
its own noise comes through whole, and the wider MT (see the note on
pushing) works at a higher gm/I, which turns the mirror's voltage noise into
more current noise. The choice of R_F, C_F and C_T was the same each time.

We chose R_F = rppd 0.5 um x 50 um (about 26 kohm) and C_F = cap_cmim
80 um x 80 um (about 9.6 pF). With the diode's 1/gm and MT's gate the time
constant is near 350 ns at typical: in a scratch power-up run (bias, tail
and quad alone at typical, ibias stepped from 0 to 50 uA) the tail current
was within 0.5 % of its final value 2 us after ibias appeared. The same run
has not been made at slow. A longer R_F (96 um) lowers the 1 MHz density
further but nearly doubles the time constant, which leaves the gate short
of settled at 2 us.

Start-up step on the tail gate
------------------------------

The first cut had R_F = 19 kohm and C_F = 2 pF. In band runs the amplitude
then drifted by about 1 % and the period by 30 ppm per 10 ns long after the
swing had grown, so the 30 ns window never met the settling check (0.2 % and
20 ppm). The cause is MT's gate charge. While the tank is still, MT sits in
triode with the tail near 1.08 V, and once the quad runs the tail falls to
about 0.91 V and MT's channel charge moves. The charge lands on pg and decays
with the filter's time constant. A larger C_F makes that step five times
smaller, which is why C_F grew to 9.6 pF. This was run on the band deck at
code 000 and 1.08 V with stand-in bias, bank and buffer cells.

Lost .ic seed
-------------

With a stand-in buffer that left clk on its 50 fF load alone, the operating
point failed (gmin and source stepping both failed) and ngspice silently went
on from a transient operating point. The .ic seed was dropped with it, so the
oscillation grew from numerical noise. The real buffer drives clk, but any
floating node has the same effect, so every new cell is checked for a clean
operating point before its bench runs.

Common-mode step at the start of each run
-----------------------------------------

The first band runs started from a 10 mV seed about the static common mode
of the tank (0.547 V at typical), while the running common mode sits near
0.474 V. The 73 mV step couples through each off unit's capacitors into its
switch nodes, which recover through the rppd resistors and the feed inverter
in about 25 ns, and the frequency crept by 30 to 50 ppm per 10 ns for most of
a 90 ns run. Two changes fixed it. The bank's feed PMOS grew to 8 um per unit
and its resistors shrank to 25 kohm, and every band, pushing and spur deck now
takes the running common mode from a 20 ns run and seeds its measured runs
there. The step then falls to a few millivolts, and a 60 ns run at code 000
settles to 6 ppm and 0.05 % over its last 30 ns at typical (scratch run of
the band deck at code 000 with every cell as transistors).

Buffer toggling on a still tank
-------------------------------

With en high and the tank still, the first buffer toggled clk at about
55 MHz. The duty loop integrates the duty error into the pair's gate bias,
and with no carrier on the gates it drives the pair back and forth across its
own threshold, a relaxation oscillation set by the loop's 100 kohm and 300 fF
averages. It shows in the start-up bench as clock edges before the tank has
grown. It is not yet fixed: the clock is only meant to be used once the
controller's ready is high, and the controller is not built yet. The figure
is from scratch transients of vtc_buf at typical, which were not kept.

In the same scratch runs the duty loop settled 65 to 80 ns after en rose,
inside the start-up time, and the buffer loaded the tank with about 26 to
29.5 fF per side (the coupling capacitor in series with the pair's gate),
which the bank's fixed MIM absorbs.

No start-up at slow
-------------------

With the first quad (PMOS 120 um, NMOS 60 um, both at minimum length) the
oscillator did not start at slow: the startup run at ss, -20 C and 1.08 V
ended with the tank below 1 uV, and the band run at slow decayed from its
10 mV seed at code 000. At typical and 1.08 V code 111 took about 50 ns to
grow, so the pushing window at that point was still growing (7.7 % apart in
amplitude). The cause is the static stack. At slow V_GS + V_SG meets the
supply, MT sits in triode with 19 mV across it, and the quad carries only
157 uA per side, where gm_n + gm_p is 6.9 mS and the loop gain on the coil's
R_p of about 179 ohm is 0.61 (operating point at slow, code 111).

The quad's width sets the static current once the stack meets the supply.
Operating points at slow with the widths scaled gave these static loop gains
on 179 ohm, and short runs at typical, code 000, gave the added capacitance
from the frequency shift:

==================== ============ ================= ===================
NMOS, PMOS width (um) static gain  quad, differential startup t90 at slow
==================== ============ ================= ===================
60, 120               0.61         about 0.22 pF     no start
240, 300              1.51         about 0.67 pF     75.9 ns
240, 360              1.60         about 0.75 pF     59.2 ns
300, 360              1.73         about 0.83 pF     45.9 ns
==================== ============ ================= ===================

The quad is now NMOS 240 um and PMOS 300 um, the widest that stays inside
the 0.7 pF budget, and the fixed MIM pair shrank from 30.75 um to 28.15 um
squares to bring code 011 back to about 1807 MHz. It carries 348 uA per
side at the static point at slow, and its static gain is 1.51 on the coil's
R_p alone and 1.40 once the quad's own g_ds is counted, short of the plan's
1.5 with the g_ds in; the startup run at slow starts all the same, and
with the wider MT of the note on pushing it reads t90 = 36.2 ns (sign-off run of
2026-12-24). A forward-biased PMOS well, the plan's fallback, moved the static
gain only from 0.61 to 0.86 at a well bias of 0.65 V with the first quad,
and it would forward-bias the sources when the tail rises to vdd while
disabled, so it was not taken. Runs: scratch operating points and startup
decks at slow built from the sign-off decks with the quad widths as
parameters, which were not kept.

Slow drift of the frequency after start
---------------------------------------

With the wider quad the running tail sits about 0.13 V below its static
value, and when the quad starts the fall couples a step of about -2.5 mV
onto pg through MT's gate capacitance (scratch band run at typical, -20 C,
code 000, 150 ns). The filter removes it over several hundred ns, and since
the frequency moves by about 170 ppm per mV of pg (through the tail current
and the quad's swing-dependent capacitance) the period crept by about 8 ppm
per 10 ns. The settling check of the band, pushing and spur windows (20 ppm)
then failed by a hair at code 000 (20.4 to 23.2 ppm). The benches now seed pg
as they seed the common mode. After the 20 ns run that gives the running
common mode, a second short run starts from that common mode with pg at its
static value and gives the step, and the measured runs start with pg that
much above the running pbias, so that pg lands on its settled value once
the quad has started. A first try took the step from the common-mode run
itself, where the start also carries the common-mode step, and overshot by
nearly a factor of two (the period then drifted the other way, 22 ppm at
typical and -20 C). Pushing takes the second run at each supply (16 ns),
since the step depends on the static tail voltage; band and spur take it
once per deck and code (20 ns).

The drift is real after every enable; the controller's ready must wait for
it, and the frequency's settling after enable is a figure for the model and
the datasheet.

Supply pushing through MT's output conductance
----------------------------------------------

After the quad grew, the pushing bench at typical read 33.7 MHz/V at code
000 between 1.08 and 1.14 V, against the limit of 25 MHz/V. A scratch run
with MT replaced by an ideal 2.4 mA source read 2.5 MHz/V over the same
step, so nearly all of it came through the tail current. With V_SG of MT
held by the filter, MT's current rose from 2.278 mA to 2.355 mA as its V_SD
went from 0.279 V to 0.332 V (1.3 mS, about 680 ohm), because at V_SG =
0.72 V MT had about as much overdrive as V_SD at the low supply, and the
frequency falls by about 26 MHz per mA of tail current at code 000 (the
quad's capacitance grows with the swing). Attempts, each a scratch pushing
run at typical and code 000 from the sign-off deck:

============================ ==================== ========================
MT (and MD, MPN, MPV scaled) MT's conductance     pushing, 1.08 to 1.14 V
============================ ==================== ========================
250 um at 0.5 um             1.3 mS               33.7 MHz/V
500 um at 1 um               not recorded         30.7 MHz/V
500 um at 0.5 um             0.86 mS              about 22 MHz/V
1000 um at 0.5 um            0.73 mS              about 19 MHz/V
============================ ==================== ========================

The last two pushing figures are the conductance times 26 MHz/mA. MT is
now 500 um at 0.5 um, with MD, MPN and MPV doubled so that the ratios stay;
the sign-off pushing bench at typical then reads 23.6 MHz/V at code 000
between 1.08 and 1.14 V and 4.9 to 17.9 MHz/V elsewhere
(``signoff sim ... pushing --corner tt``, 2026-12-24). 1000 um would gain
little more and doubles MT's gate capacitance again, which doubles the
step on pg at start. The stretch figure of 10 MHz/V needs a tail current
that does not follow V_SD, which a cascode can't give within the headroom
at slow; it is open in signoff/pending.

Time step of the pushing runs
-----------------------------

``make pushing-step`` runs the pushing bench at typical with the sign-off
step of 2 ps (build/pushing-2ps) and again with 1 ps (build/pushing-1ps).
Run on 2026-12-24 with the present circuit:

======= ======= =============== =============== =====================
code    supply  2 ps (MHz)      1 ps (MHz)      1 ps - 2 ps (MHz)
======= ======= =============== =============== =====================
000     1.08 V  1945.868        1946.146        0.278
000     1.14 V  1944.452        1944.728        0.276
000     1.20 V  1943.378        1943.652        0.274
000     1.26 V  1942.493        1942.767        0.274
000     1.32 V  1941.731        1942.003        0.272
111     1.08 V  1662.827        1663.008        0.181
111     1.14 V  1662.371        1662.552        0.181
111     1.20 V  1661.990        1662.170        0.180
111     1.26 V  1661.659        1661.839        0.179
111     1.32 V  1661.365        1661.544        0.179
======= ======= =============== =============== =====================

The step reads the frequency about 140 ppm low at code 000 and 110 ppm low
at code 111, nearly the same at every supply, so the eight pushing figures
of the two runs agree within 0.033 MHz/V (23.598 against 23.631 MHz/V at
the worst interval), inside the 0.3 MHz/V the plan asks for. The 1 ps run
took 637 s on one thread.

Supply pin impedance
--------------------

At typical vtc_decap holds the supply pin under 1 ohm from 100 MHz to
4 GHz. The decap_z bench (``signoff sim signoff/veltankclock.toml decap_z
--corner tt``, 2026-12-24) read a largest impedance of 0.84 ohm over that
range and 0.61 ohm at 100 MHz, with the fixture's supply (0.5 ohm and
0.5 nH) and 3.5 pF of gate load beside the decap. The bench is not part of
the sign-off run, because no row of the specification names its figures,
and it has not been run at slow or fast.

Windows shorter than 50 cycles
------------------------------

The band and pushing posts first measured over the last 30 ns of each run,
which holds only 48 cycles at code 111 at slow (1603 MHz), short of the 50
the plan asks for. The window is now 32 ns (51 cycles at 1603 MHz), the
posts fail when it holds fewer than 50 whole cycles, and the runs grew from
60 to 62 ns so that the window still starts 30 ns after the seed.

Pushing at the crossings: tail current lowered to 2.0 mA
--------------------------------------------------------

The pushing bench run with the passives crossed against the transistors read,
at code 000 between 1.08 and 1.14 V, 31.0 MHz/V at tt with res and cap at bcs
and 43.9 MHz/V at ss, -20 C with them at bcs. Scratch runs of the whole
oscillator at code 000 (90 ns from a 10 mV seed, deck built from the netlists
with the tail replaced by an ideal current source) showed why. At 2.3 mA the
tank swung 0.84 to 0.89 V differential peak, near its voltage limit, and the
frequency fell by about 25 MHz per mA at typical. At ss with bcs passives it
changed by nothing between 0.77 and 0.9 mA but by 20 MHz per mA between 1.5
and 2.0 mA, so the quad's large-signal capacitance grows once the swing nears
the rails. At the same time MT sat at 0.18 V of V_SD at 1.08 V, close to
triode, so its current followed the supply.

A lower tail current helps twice: the tank stays current limited, and the tail
node sits lower, which leaves MT deeper in saturation. Scratch runs with the
real tail at code 000 (1.08 and 1.14 V, the same deck) gave:

=========================== ========= ============== =================
MT and MD (fingers of 5 um) tail      ss, bcs (MHz/V) tt, bcs (MHz/V)
=========================== ========= ============== =================
100 and 2 (ratio 50)        2.3 mA    46             24
100 and 3 (ratio 33)        1.7 mA    1.5            3.8
100 and 4 (ratio 25)        1.3 mA    0.2            2.3
160 and 4 (ratio 40)        2.0 mA    2.2            6.4
=========================== ========= ============== =================

The lowest currents cost swing: at 1.7 mA code 111 at slow swung 0.437 V,
against the 0.35 V of the swing row, and MT kept only 0.17 V of V_SD there.
We took MT at 120 fingers (600 um) and MD at 3 fingers, a ratio of 40 and
2.0 mA, which swung 0.54 to 0.57 V at code 111 at slow (-20 and 110 C) with
0.21 V across MT. MPN and MPV scaled with MD. The scratch runs above carry the
pg step at their start, so their pushing figures are rough. The pushing bench
itself read, at code 000 between 1.08 and 1.14 V:

============================================ ==================
run                                          worst pushing
============================================ ==================
``signoff sim ... pushing --corner tt``      10.7 MHz/V
``... --corner slow``                        8.5 MHz/V
``signoff sim signoff/crossings.toml ...``
``--corner ss_pbcs``                         16.1 MHz/V
``--corner ff_low`` (ff, 1.08 V, 110 C)      11.1 MHz/V
============================================ ==================

The ff_low run reached the bench's 20-minute limit under load with nine of its
ten runs written, and its figure was read from those nine raw files with the
post script's own measurement. What remains, 8 to 16 MHz/V over every
interval, is MT's channel-length modulation in saturation, so the stretch goal
of 10 MHz/V is still missed at tt and at the crossings. One attempt at
the stretch doubled MT to 1200 um at 1 um, for twice the output resistance:
ss_pbcs read 12.9 MHz/V (scratch pushing deck at code 000), at twice the gate
capacitance and so twice the start-up step on pg, and it was not taken. Tail current noise at
typical is unchanged (572, 156 and 15.0 pA/rtHz at 100 kHz, 1 MHz and
3.6 GHz from the tailnoise bench, against 626, 152 and 16.0 before).

Stretch goal of 10 MHz/V: tail current lowered to 1.8 mA
-------------------------------------------------------

With the 150 uA vb, ``make crossings`` (2026-12-26, finished 03:10) still read
11.40 MHz/V at ss_pbcs and 11.00 MHz/V at tt_pbcs, at code 000 from 1.08 to
1.14 V, against the stretch goal of 10 MHz/V. The three recorded attempts at
the stretch goal, each read by the pushing bench at code 000 from 1.08 to
1.14 V:

=== ================================================ =============== =============== =====
no  change                                           ss_pbcs (MHz/V) tt_pbcs (MHz/V) taken
=== ================================================ =============== =============== =====
1   tail at 2.0 mA (MT 120 fingers, ratio 40)        16.1, later     11.00           yes
                                                     11.40
2   MT 1200 um at 1 um, twice the output resistance  12.9            not run         no
3   tail at 1.8 mA (MT 108 fingers, ratio 36)        6.80            7.22            yes
=== ================================================ =============== =============== =====

Attempt 2 came from a scratch deck and doubled the step of MT's gate charge
at start. Attempt 3 was first run on a copy of the clean-clone CI run of
23edfc6 with MT at 108 fingers in the schematic and in the merged extracted
netlist (``signoff sim signoff/crossings.toml pushing --corner ss_pbcs`` and
``--corner tt_pbcs``, 2026-12-26). The lower current costs swing: the same
copy's band bench read the swing at slow, 110 C, at 0.448 V (0.505 V at
2.0 mA) against 0.35 V, 28 % above it, and the lowest frequency at fast at
1725.9 MHz (1723.8 MHz) against 1750 MHz. MT is now four rows of 27 fingers
with the same two-finger dummies; a row of odd length ends in a drain strip,
and the layout script carries the drain strap to it. DRC and LVS of the
redrawn tail and core passed (``signoff run signoff/veltankclock_core.toml
--only drc,lvs,pex``), and the crossings table below is the rerun on the
redrawn core, where pushing reads at most 7.32 MHz/V.

Band and pushing decks at slow on the 1.8 mA tail
-------------------------------------------------

The first clean-clone run of the 1.8 mA tail (7f9bb35, 2026-12-26) failed the
band and pushing posts' settled check at slow (ss, 1.08 V, -20 C): the
tank's amplitude moved by 0.223 % (band, code 111) and 0.267 % (pushing,
code 111 at 1.08 V) over the window, against 0.2 %. The scratch runs of the
attempt had run band only at slow, 110 C, where it passed, and the 2.0 mA
tail had passed the same check in the clean-clone run of 23edfc6. Reading
the waveforms of the band deck at codes 111 and 110 (40 ns runs, scratch
copies of the deck) showed the cause. Each run started at code 000's running
common mode, about 0.40 V, while code 111 runs at 0.441 V (the common mode
falls as the amplitude grows); the common mode stepped within 0.1 ns of the
start, the step coupled through the unit capacitors onto the switch nodes,
and an on unit's nodes, seeded at 53 mV, rose to about 90 mV and came back
through their 25 kohm feed over some 40 ns, which moved the tank's loss and
so its amplitude through the window.

Two changes to the decks did not help: a 12 ns code-111 seed run (0.206 %
at code 110), and a kick rescaled by the amplitude at the end of each step
run (0.379 % in pushing). The decks now read, from their seed runs at codes
000 and 111 (band 48 ns each, pushing 56 ns at code 000 and 48 ns at code
111), the running common mode and every switch node's running level, and
seed each run with them (in band the common mode is interpolated over the
code like the kick, and each unit's nodes take the on or off level of its
bit). Pushing sizes code 111's kick from the last 0.8 ns of its seed run
and needs nothing more. With those seeds the band deck's kick, still sized
from the seed run's eighth nanosecond, left code 000's period 22.3 ppm apart
over the window against 20 ppm, and sized from the seed run's last 0.8 ns it
landed code 111 12 % high, because the seeded tank takes a kick differently;
so a 1 ns run at each end of the band under the seeds now scales the kick
onto the seed run's final amplitude. ``signoff sim signoff/veltankclock.toml
band --corner slow`` and ``pushing --corner slow`` then passed (2026-12-26,
build/fix_band and build/fix_push), and so did the clean-clone run of
8e827a2 at every corner. The longer seed runs cost band 25.5 CPU minutes in
that run against 18.4 in the run of 23edfc6, and pushing 30.2 against 26.2.

Settling pulse on the tail filter
---------------------------------

While disabled MT sits in triode with the tail at vdd, and at enable its
channel charge lands on C_F. In an enable run at code 000 without seeds
(scratch deck through the fixture, 900 ns, tt) pg stepped 19 mV below pbias
and still sat 8.5 mV below it at 300 ns, so the frequency was 3300 to 4500 ppm
low for most of the run. A smaller C_F would settle faster but move the noise
corner, which the tail noise at 1 MHz needs where it is.

vtc_bias now makes a settling pulse. MPD, a fifteenth of MD (3.3 uA), charges
CD (about 1.2 pF) from the moment en rises, and settle stays high until CD
crosses the next inverter's threshold, about 190 ns at tt. While settle is
high a small switch in vtc_tail (MSN and MSP, 8 um each) joins pg to pbias, whose
diode holds it at about 2 kohm, so the step is gone within the pulse, and
then the filter takes over. While en is low MNR empties CD, so the pulse is
rearmed at every enable, and at power-up with en high it also speeds the
first charge of pg.

Scratch enable runs (500 ns, codes 000 and 111) read pg within 1 mV of pbias
when the pulse ends, and the frequency 300 ns after enable at code 111 within
16 ppm of its settled value at tt, 5 ppm at slow and 29 ppm at fast. Code 000
still drifted by about 700 ppm at 300 ns, from the bank's bias (see the bank
note). The first cut had CD at 0.9 pF (a 138 ns pulse) and 4 um switches. The
startup bench at tt then failed its own settled check at code 000: the
frequency still moved by 27.6 ppm over the last 80 ns of the run, because pg
was left 0.3 mV from pbias when the pulse ended and the filter took it from
there. With the pulse at 190 ns and the switches at 8 um, a scratch enable run
at tt, code 000, read pg within 0.04 mV of pbias after the pulse and the
frequency within 10 ppm of its final value from 190 to 270 ns. A 1.5 pF CD
(232 ns) gained nothing more.

The startup bench now runs codes 000 and 111 to 420 ns without any pg
seed and prints frequency_error_ppm, the frequency over the 20 ns before the
point 300 ns after the enable edge against the last 40 ns of the run, which
the project's own row startup_settling holds at 200 ppm.

Bank switch nodes after enable and code changes
-----------------------------------------------

An enable run at code 000 without seeds (scratch deck through the fixture,
900 ns, tt) showed vb falling from 0.60 to 0.33 V at enable and the off units'
switch nodes reaching -0.38 V at the tank's negative peaks for about 550 ns.
The tank floats up while the foot switch is open, and at enable its common mode
drops to about 0.45 V. The drop couples through every off unit's MIM into its
switch nodes, whose only way back was the 25 kohm resistors from a vb that a
5 uA diode held. With the nodes below 0 V the off switches and their junctions
conducted at every negative peak, and the frequency was 3300 ppm low 300 ns
after enable.

The bank now works the other way round. While disabled vb sits at vdd (its
diode MNV returns through MNVS, which en turns on) and every unit is off,
because each code bit is ANDed with en before its driver, so all switch nodes
wait at vdd. At enable the common-mode drop brings them down near vb, which now
carries 50 uA into a 1 pF MIM. When a bit turns off, an RC of about 5 ns delays
its switch gate while two followers per unit (MUA, MUB, from vdd) lift the
switch nodes to vdd less a threshold, so the tank's swing cannot take them
below 0 V the moment the switch opens, and the window stays open until the gate
is below about 0.3 V so that the followers also take the switch's channel
charge. On units sit at 50 to 85 mV instead of 0 V (MNU from vdd into MN3),
which keeps the switch's ripple of about 10 mV above 0 V. The fixed MIM pair
grew from 28.15 to 28.5 um to bring code 011 back near 1800 MHz.

Failures on the way, each in a scratch run at slow or tt: pulling the feed to
vdd forward-biased MP3's drain into its vb n-well, so the nodes are lifted
directly instead; closing the window as the gate fell let the switch's channel
charge drop the nodes by 0.16 V, so the window waits for the gate; followers at
minimum length stopped at 0.53 V at slow, so they are 0.5 um long; drawing the
on level from vb sagged vb to 0.28 V at code 111, so MNU draws from vdd; and a
first cut without the en gate still took the on units' nodes of code 111 to
-0.47 V at enable at fast, with 1.79 V from gate to source, above the
1.65 V rating of the SG13G2 Process Specification, because those units
were on while disabled.

The bankstep bench read the lowest switch-node voltage and the time for every
node to come back within 50 mV of its running level after an enable edge at
code 000 and after steps 000 to 111 and 111 to 000 (the startup bench now
reads both, see "Start-up and code steps in one run"). With the en gate in place
(``signoff sim ... bankstep``): tt 0.054 V and 53.4 ns, slow 0.034 V and
54.0 ns. Scratch enable runs at code 111 (250 ns) gave a lowest node of
0.076 V at fast and 0.055 V at tt, and at most 1.24 V from a switch gate to its
nodes.

A code step still costs amplitude. At 000 to 111 the four units of d2 close
while their nodes sit near vb, and at 1.08 V the switch can't turn fully on
until the feed resistors have pulled the nodes down, so for some 10 ns it sits
near the on-resistance that draws the most power from the tank. The tank's
amplitude fell from 0.74 to 0.016 V for about 30 ns at slow and to 0.31 V at
tt before it recovered (bankstep runs above). Pulling the nodes down at
turn-on would take them below 0 V in the same way that the repair above
removed, so the design accepts the dip: a code change is a restart for the
clock's user, and the controller drops ready around it.

Inner nets of the extracted core
--------------------------------

The first sign-off runs on the drawn core stopped in ngspice with ".ic syntax
error" at ``.ic v(xdut.xtank.xtail.pg)``. The extracted tank is flat, so MT's
gate is the net ``xtail_pg`` inside vtc_tank, and ``signoff sim`` passes the
deck's inner-net names through unchanged, also with vtc_top listed as a cell
(a trial run of the band deck, 2026-12-25). The band, pushing, spur and
bankstep decks now name the extracted nets (``xdut.xtank.xtail_pg``,
``xdut.xtank.xbank_a1``), which every sign-off run simulates. A run of those
decks with ``--schematic`` does not find them; signoff/pending keeps this as
a tool row.

Planted faults
--------------

tests/faults/quad_unit_wrong_drain.patch wires the lower left unit of each
quad as the other device, so its drain lands on the wrong tank node; LVS
sees one side with three units and the other with one (``signoff run
signoff/veltankclock_core.toml --only drc,lvs,pex,faults``, caught).

tests/faults/duty_average_wrong_input.patch feeds RAN, the resistor of the
complement average, from the replica instead of replica_b, so both averages
carry the same signal and the duty loop has nothing to correct. On a
patched copy the buffer_mc bench read 42.9 % at the worst of its 20 seeds,
four of them below 45 % (``signoff sim ... buffer_mc --corner tt``), against
48.7 to 51.3 % without the patch. Two other
slips were tried first and dropped. C_F returned to vss needs the layout's
vdd strap, which reaches the tail through C_F's bottom plate, drawn again,
or LVS reports vdd shorted to vss before any spur is read. The duty error
pair's gates swapped stops clk altogether, so the dutyloop post script finds
no cycles and the row has no figure, and under load those runs reached the
bench's time limit, which the sign-off counts as a crash rather than a
catch.

Cost of a run and the time step
-------------------------------

With the drawn core extracted, the bank's lift followers and the buffer's
clock release in place, one nanosecond of the whole circuit costs about five
times what it did when the plan's CPU budget was set. Scratch runs of 12 ns at
tt, code 011, on the extracted core (one thread each, the machine shared with
other runs, frequency from 12 periods from 3 ns) read:

================================== =========== ==============
run                                CPU         frequency
================================== =========== ==============
2 ps step                          55.6 s      1818.56 MHz
4 ps step                          35.0 s      1817.63 MHz
6 ps step                          24.7 s      1816.08 MHz
4 ps, reltol 1e-3                  44.0 s      1817.63 MHz
2 ps with at most 10 ps by LTE     40.6 s      1813.44 MHz
2 ps with at most 20 ps by LTE     34.7 s      1813.33 MHz
================================== =========== ==============

Run side by side, the 4 ps deck took 45.4 s as it stands and 18.5 s with the
buffer replaced by 26 fF on each tank node, so the buffer is about 60 % of the
cost, most of it the release logic, and an
adaptive step loses 0.28 % of frequency and rejects a quarter of its steps.
The fixed step's error grows with its square, -515 ppm at 4 ps and -1364 ppm
at 6 ps, nearly the same at every supply, as at 2 ps (the note above). So
pushing and spur run at 4 ps, where the error between supply points stays far
inside the 0.3 MHz/V that the plan asks for, and band at 6 ps, whose
frequencies read about 2.5 MHz low at 1800 MHz, less than a tenth of the
margin at either band edge. The seed runs of band, pushing and spur last
8 ns, and every band and pushing run 20 ns, 8 ns of settling and a 12 ns
window of at least 18 cycles (see "Settling of the frequency benches on the
drawn core"). A pushing run at tt with a 6 ps step read the slopes between
supply points up to 0.56 MHz/V away from the 4 ps run (code 000 at 1.26 to
1.32 V, 5.02 against 5.58 MHz/V), more than the 0.3 MHz/V allowed, so
pushing stays at 4 ps.

Spur runs at code 000 alone. The pushing bench reads code 000 pushing four to
ten times more than code 111 at every corner (on the extracted core at tt,
9.13 against 2.04 MHz/V), and the spur bench at tt on the schematic read
-65.1 dBc at code 000 against -73.8 dBc at 111.

Parallel fingers in the extracted netlists
------------------------------------------

Magic extracts a transistor drawn as n fingers as n devices.
tools/merge_fingers.tcl (its tests in tests/merge.test) merges each device's
fingers back into one device with ng = n and the extracted areas summed, the
kit's own way of writing a multi-finger device, and the drawn cells are
simulated from the merged netlists in build/merged/ (``make merged``), with
every wire capacitance of the extraction kept. The choice moves the
frequency: the kit's MOS cards scale the outer-fringe capacitance (cfrw) by
1/ng, so the merged netlist carries less gate capacitance than the same
fingers netlisted one by one and reads the frequency higher (README,
results).

Crossings
---------

``make crossings`` runs pushing, startup, dutyloop and decap_z at the
crossings of the specification's ranges, on the extracted core, outside CI:
ff_low (ff, 1.08 V, 110 C), ss_pbcs (ss, 1.08 V, -20 C, res, cap and hbt at
bcs), ff_pwcs (ff, 1.32 V, 110 C, at wcs), tt_pbcs and tt_pwcs. The table is
from ``make crossings`` of 2026-12-26 (build/crossings, started 04:30,
finished 04:43), on the circuit with the 1.8 mA tail, at the benches'
sign-off steps (startup at 12 ps), except the pushing column, which comes
from the pushing bench alone rerun with its common-mode and switch-node
seeds (``signoff sim signoff/crossings.toml pushing --corner
ff_low,ss_pbcs,ff_pwcs,tt_pbcs,tt_pwcs``, build/crossings_push, finished
06:30); the earlier seeds read 6.96, 6.81, 3.79, 7.22 and 3.35 MHz/V in
the same order. Pushing is the worst interval; the pushing deck sets the
supply itself, so ff_low is the fast corner's process and temperature with
bcs passives. Start-up figures are code 111 / code 000.

========== ========== ============= ============= ============= ============= ======== =========
crossing   pushing    t90 (ns)      error (ppm)   switch_min    settle (ns)   dutyloop z_max
           (MHz/V)                                (V)                         (%)      (ohm)
========== ========== ============= ============= ============= ============= ======== =========
ff_low     7.10       10.44 / 6.82  19.9 / 56.5   .0585 / .0629 52.8 / 52.2   4.43     0.837
ss_pbcs    6.89       32.46 / 16.38 1.9 / 28.4    .0396 / .0411 48.6 / 45.7   9.62     0.864
ff_pwcs    3.92       7.17 / 7.80   11.1 / 53.5   .0759 / .0880 63.6 / 59.2   4.90     0.817
tt_pbcs    7.32       12.84 / 6.14  9.0 / 57.1    .0560 / .0579 48.0 / 46.2   6.36     0.845
tt_pwcs    3.43       17.28 / 7.51  2.3 / 32.4    .0562 / .0645 62.1 / 57.3   4.13     0.832
========== ========== ============= ============= ============= ============= ======== =========

Every start-up run read no early edge and no runt, and the envelope varied by
at most 0.32 %. Every row holds at every crossing; the settling of the switch
nodes, at most 63.6 ns at ff_pwcs against 100 ns, is the closest. The run
before, on the 2.0 mA tail (finished 03:10), read pushing of 9.47, 11.40,
5.47, 11.00 and 5.48 MHz/V in the same order, ss_pbcs and tt_pbcs missing
the stretch goal; the note on the stretch goal above gives the change. Before vb
carried 150 uA, the startup deck at ff_pwcs, code 111, ended before the
switch nodes had settled (the note on switch nodes after a code step below).
The pushing runs all passed the deck's settled check and the landing of pg
within 0.25 mV (at most 0.12 mV off in the rerun).

Clock release and the duty loop
-------------------------------

In the first circuit clk followed the buffer from the moment en rose. An
enable run at code 000, tt, read a first high pulse of about 3.8 ns and a
per-cycle duty that came down from 74 % to 55 % only 15 ns after the first
edge, because the duty loop started from its disabled state, and with a still
tank the loop relaxed clk near 55 MHz.

After an enable edge, or when ibias arrives with the supply already up,
vtc_buf now holds clk low until the tank carries the clock. A clock detector
empties CS (14 fF) to vss every cycle and shares it with the activity node
(CACT, about 1.5 pF), which MPU lifts with about 2 uA, so activity falls to a
Schmitt trigger's threshold after about a hundred cycles at 1.6 to 2 GHz and
not at the tens of MHz of a relaxing loop. Activity starts high because MPE
presets it while en is low and MKP holds it while ibias is absent; a supply
that ramps with en high and ibias following it meets neither, so the release
is not held then (README, clk). The release then passes two flip-flops on the
buffer's own clock and a last set-only latch that sets while inv2 is high, so
pass rises while inv3 is low and the fourth stage, a NAND of inv3 and pass,
starts with a whole pulse. When en falls, run follows it while inv3 is high
and pass clears while inv3 is low, so the last pulse is whole too. The duty
loop watches a quarter-size replica of the last two stages, which runs
whether clk is held or not, so the loop has settled by the release, and MEQ
joins its two averages while en is low.

The startup bench (codes 000 and 111, enable edge at 20 ns, the tank kicked
with its thermal charge) and the powerup bench (en high, ibias stepped from 0
to 50 uA, no seed, then a disable edge) print early_edges, the clk edges while
the tank is below half its final amplitude, and runt_pulses, the clk pulses
shorter than 40 % of the settled period, both held at 0 by rows of our own.
At tt on the schematic (``signoff sim ... startup`` and ``powerup``), clk
released 74.5 and 83.3 ns after the enable edge at codes 000 and 111 with a
first high pulse of 262 and 305 ps and a duty of 49.8 to 50.0 % over the
first 20 cycles; at power-up it released at 333 and 428 ns with whole first
pulses and its last edge 0.6 ns after the disable edge. The frequency
300 ns after the enable edge was within 10.2 and 1.6 ppm of its settled
value.

The dutyloop bench drives the buffer and its bias with the tank-like swing of
buffer_mc, steps a 0.2 uA current into the clock average at 160 ns and back
at 260 ns, and reads the per-cycle duty of clk. wave::overshoot takes the
largest excursion beyond the final value as a share of the step, and its
tests check it on second-order responses of known damping. On the schematic
the loop overshot by 4.4 % at tt, 6.5 % at slow and 6.3 % at fast against
20 % (``signoff sim ... dutyloop``).

Failures on the way and what is still open. The first cut ended its last
pulse at 155 ps of 514 ps at disable (scratch enable runs, tt, code 000):
MEN pulled the pair's load up and vtc_bias dropped nbias within 0.3 ns, so
the pair quit mid-pulse. MEN is gone, RTG and CTG (about 20 kohm and 150 fF)
let MT's gate follow nbias with 3 ns of delay, and a stop latch passes en to
run only while the local clock is high; runs with en falling at four phases
ended on whole pulses of 250 to 256 ps. The first powerup deck disabled at
520 ns, before the tank at slow, code 111, had grown (22 mV), because with en
already high the settling pulse does not fire and pg settles through the
filter alone; the deck now disables at 600 and 760 ns. Open: at slow the
stop latch can see en late, so the last high pulse stretched to 2.9 to
3.4 ns in two slow runs (not a runt, but not a clean stop either); at
power-up clk released on a tank at 0.27 to 0.33 V, 45 to 55 % of the
enabled amplitude (since fixed, see "Power-up"); a re-enable within about 4 ns of a disable was
not simulated. The startup deck without its kick at tt, code 111 (scratch),
read t90 10.78 ns against 10.77 ns with it, the same release at 83.3 ns and
no early edges or runts. At fast the CI run's startup post stopped on its
frequency-settling check (21.6 ppm against 20 at code 000), so startup has
no figures at fast yet.

The release logic costs simulation time: the buffer is now about 60 % of a
whole-circuit run (the note on the time step).

First clean-clone run on the drawn core
---------------------------------------

The clean-clone CI run of the commit that brought the drawn core into the
sign-off (started 2026-12-25 at 11:00) took about two hours and ended SIGNOFF
FAIL for both configurations. The whole circuit passed 12 of its 31 spec
items; band had no value at slow (not settled, below), pushing stopped in
ngspice at slow and did not settle at fast (36.7 ppm against 20 ppm over one
window), and startup at fast stopped on its own settling check (21.6 ppm
against 20 ppm over the last 80 ns of the run, where the tail gate still
creeps). Both planted faults were caught. The core configuration passed DRC,
LVS, extraction and its fault, and failed core_startup because its deck used
vtc_coil, vtc_bias and vtc_decap, which have no layout, so the row counted
only as met on the schematic. Per run folder, under eight parallel runs, band
took 17.7 to 26.6 min, pushing 32 min, startup 41.5 to 53.9 min and powerup
31.5 to 40.8 min.

What that run read on the extracted core before it ended: startup t90 5.67
and 13.13 ns at tt and 17.50 and 46.31 ns at slow (codes 000 and 111); spur
-68.26 dBc at tt, -72.32 at slow, -66.53 at fast; startup_mc t90 3.91 to
4.27 ns; dutyloop overshoot 4.52 % at tt, 6.45 % at slow and 6.33 % at fast;
buffer_mc duty 48.9 to 51.2 % over 20 seeds.

Settling of the frequency benches on the drawn core
---------------------------------------------------

The first clean-clone run on the drawn core (2026-12-25, 11:00) found band at
slow, code 111, not settled: the amplitude was 0.4980 V over the first five
cycles of its 32 ns window and 0.5031 V over the last five, 1.0 % apart
against 0.2 %. Two things were behind it. The fixed 2 pC kick put that tank
at only 67 % of its running amplitude (0.335 V against 0.503 V), and at slow
the weakest tank grows the rest of the way with a time constant near 2.2 ns.
On top of that the on units' switch nodes start from their static level and
settle to their running level with a time constant near 30 ns (59 to 50 mV
in a 100 ns scratch run at slow, code 111), and the amplitude follows them by
about 0.2 %.

The band and pushing decks now size the kick for each code. Their two seed
runs, at codes 000 and 111, read the tank's swing over the first cycle after
a 2 pC kick and over the last cycle of the 8 ns run, and each code gets the
charge that scales the one to the other, interpolated over the code between
000 and 111. Each code then runs 20 ns, and the post reads a 12 ns window
after 8 ns, at least 18 cycles, so the switch nodes' slow drift moves the
amplitude by less than 0.1 % inside it. The first sizing read the first peak
alone, which at code 111 misses the second half-cycle, and gave kicks up to
50 % too large; the swing over the first 0.75 ns reads it right.

Pushing at slow stopped in ngspice with "Transient op failed" at code 111,
1.26 V in the CI run, and again in later runs at other points: the seeded
operating point of a measured run (code 111, 1.14 V), the plain operating
point at 1.26 V and 1.20 V, and the seeded one of a pg seed run at 1.14 V.
A scratch deck with the seeds of the first of those reproduced it, and the
same point converged with option noopiter, with the common-mode seed 2 mV
higher, with reltol 1e-3 or with a shunt of 1e12 ohm from every node to
ground (option rshunt). noopiter alone only moved the failures to other
points, and so did rshunt, which the whole circuit's configuration keeps
(rshunt = 1e12 adds 1 pA per volt at each node, far below the smallest bias
current in the circuit, MPU's 2 uA into the buffer's activity node). The
cause is the buffer's duty loop: with a still tank it has no stable bias
point (it relaxes near 55 MHz), so its operating point is an unstable
equilibrium through a chain of inverters, and the higher the supply at slow
the higher that chain's gain. The clean-clone run of 2026-12-25, 17:20, lost
four of the ten pushing points at slow this way.

The pushing deck now runs the buffer released, as band does, and starts
every run with the duty loop at its running point: a first 80 ns run at code
000 and 1.2 V reads the loop's averages and the input pair's bias (vcm_p,
vcm_n) besides the running common mode and the kick, and every later run
holds them by .ic, so no operating point leaves the loop free, and takes
MT's static gate voltage from pbias at the first point of a 20 ps run
instead of a plain operating point. Runs of the deck at slow and fast
(``signoff sim ... pushing``, 2026-12-25, 17:40) had no failed operating
point.

Pushing at fast then read 22.5 MHz/V from 1.08 to 1.14 V at code 000 with
clk running, against 9.75 MHz/V in an earlier run with clk held, and the
buffer was taken for the cause. It was the deck's seed of MT's gate. Each
supply's static pbias came from a 20 ps run in which pg was still held at
the previous point's seed, and pbias follows pg through R_F by about a tenth
(0.102 at fast), so the static value was several mV off, and the seed's
formula ignored the same pull. pg then sat 1.06 mV above pbias at 1.08 V and
0.80 mV below it at 1.14 V, and at about 205 ppm of frequency per mV of pg
that is 12.7 MHz/V. The offset lasts for the filter's few hundred ns, so it
is constant inside a 20 ns run and the settled check cannot see it. Scratch
decks at fast, code 000 (build/push, 4 ps, frequency from 8 to 20 ns) read
22.48 MHz/V with clk running, 22.64 with clk held and 22.91 with the buffer
on an ideal 1.2 V supply of its own under the old seeding, and 9.59, 9.76
and 10.02 under the new one, so the buffer's share is within 0.4 MHz/V.

The static runs now leave pg unseeded, a 20 ps run with pg seeded 20 mV
above pbias reads the pull, and the seed is pg_static + (pbias_running -
pg_running) / (1 - pull). Each code has its own step run at each supply,
since code 111 with code 000's step landed up to 1.34 mV off at slow. Code
111's lasts 12 ns and is read over its last 3 ns: its kick, sized at 1.2 V,
overshoots the smaller amplitude at 1.08 V, and at slow the tank and pg took
about 8 ns to come back, so an 8 ns step run left pg 0.27 mV off there. The runs write pg and pbias, and the post fails a window in which pg
sits more than 0.25 mV from pbias (about 1.7 MHz/V at fast, code 000). A
first limit of 0.15 mV failed at ss, 1.08 V, -20 C with res and cap at bcs,
code 111, where the tank still grows into the window and pg sat 0.217 mV off
after a 6 ns step run and 0.177 mV after an 8 ns one. With the new
seeding and code 111 still on code 000's step (``signoff sim`` of the
scratch deck, build/push/sim_*), pushing read at most 9.59 MHz/V at fast,
7.79 at tt and 4.56 at slow, always at code 000 from 1.08 to 1.14 V.

Both tank nodes seeded at the same voltage failed at slow, code 000, 1.2 V,
where the quad sits at its balance point, so the decks keep the 10 mV
differential seed.

Start-up and code steps in one run
----------------------------------

The startup bench now runs one code per run (``.param code=7``, and the
sign-off's ``at = {code = [0]}`` rows add code 000), so the two codes run side
by side. Each run enables at 5 ns with the tank's thermal kick and no seed,
steps to the other end of the band at 310 ns and runs to 430 ns at a fixed
10 ps step with trtol=40. The bankstep bench is folded in: the switch nodes'
lowest voltage and settling are read after the enable edge and after the
step. A second, seeded run at the starting code gives the settled frequency at
the same step, so the frequency 300 ns after the edge is no longer compared
with the end of the same run, where at fast the tail gate still crept by
21.6 ppm over 80 ns. Its seeds are the running values read from the enable
run before the step: the tank's common mode, the duty averages, pg landed as
in the band deck, and the 14 switch nodes, each seeded at twice its running
level less its level in a 12 ns trial run, because the kick's common-mode
transient reaches them through the MIMs and they need about 30 ns to return.
The post checks that the seeded run matches the enable run before its step
(amplitude within 1 %, each switch node within 2 mV).

Runs of the final deck (``signoff sim ... startup``, 2026-12-25), code 111
unless marked:

=================== ====== ======== ========= =========== ========= ==========
run                 t90 ns envelope error ppm early/runt  switch V  settle ns
=================== ====== ======== ========= =========== ========= ==========
tt                  13.14  0.084 %  14.6      0 / 0       0.0553    54.3
tt, code 000        5.73   0.059 %  46.6      0 / 0       0.0567    53.3
slow                46.68  0.130 %  6.0       0 / 0       0.0398    55.5
fast, code 000      5.15   0.081 %  6.5       0 / 0       0.0771    49.8
=================== ====== ======== ========= =========== ========= ==========

Failures on the way: ngspice's reset drops options set before it, so trtol
and noopiter are set again after every reset (with trtol lost, 10 % of a
core run's steps were rejected); op clears the save list, so a save follows
it; a seeded run of 20 ns at slow, code 111, was not settled (0.252 %), so
the settled run lasts 24 ns and is read from 12 ns. Open: at slow the seeded
amplitude sits 0.43 % below the enable run's (0.5070 against 0.5092 V) while
the frequency agrees within 6 ppm, and the enable run at tt, code 000, still
rises by about 5 ppm per 20 ns at 300 ns, so part of its 46.6 ppm is that
creep. The clk edges make the error control reject 5 to 14 % of the steps.

Power-up
--------

Power-up here is ibias arriving with en high and the supply already up. There
the settling pulse at first never fired, so pg settled through R_F and C_F
alone, the tank started about 300 ns (code 000) and 500 ns (code 111) after
ibias at slow, and clk released on a tank at 45 to 55 % of its enabled
amplitude. vtc_bias now has a bias detector: node idle is high only while en
is high and no bias current flows (MPH, 0.15/10 um from vdd, against MNK, a
small copy of MNN on nbias), and MNH then keeps CD empty, so the pulse runs
once the current appears. idle falls below 0.5 V at an ibias of 14 uA at tt,
17 uA at slow and 10 uA at fast (DC sweep of the bias cell), far above the
pin's leakage. It draws 0.4 to 0.7 uA while enabled and nothing while
disabled, and the pulse from an enable edge moved by 0.10 % at tt (189.74
against 189.93 ns in a whole-circuit enable run) and by at most 0.28 % at
slow and fast (bias and tail alone).

The powerup bench runs one code per run with en high from the start, ibias
stepped at 1 ns, no seed, a fixed 10 ps step with trtol=40, and the disable
edge at 265.5 ns (code 000) and 330.6 ns (code 111), 55 ns after the latest
release at slow. Runs of 2026-12-25 (``signoff sim ... powerup``):

=========== ========= =================== ===========================
run         release   tank at release     clk before the disable edge
=========== ========= =================== ===========================
tt, 000     119.0 ns  93.1 % of 0.723 V   146 ns
tt, 111     147.1 ns  95.4 % of 0.591 V   184 ns
slow, 000   210.1 ns  97.9 % of 0.712 V   55 ns
slow, 111   274.7 ns  99.9 % of 0.502 V   56 ns
fast, 000   107.3 ns  91.9 % of 0.663 V   158 ns
fast, 111   132.0 ns  95.3 % of 0.567 V   199 ns
=========== ========= =================== ===========================

early_edges and runt_pulses were 0 in all six runs.

The drawn core's own bench
--------------------------

signoff/veltankclock_core.toml lists the drawn cells alone (vtc_tank and its
three parts). The coil comes in as a model through the configuration's
spice include (netlist/vtc_coil_model.sp, the values of vtc_coil), since the
kit has no inductor model, and benches/core_startup.sp has stand-ins for the
cells without layout: the pbias diode and the vb branch of vtc_bias at its
sizes on an ideal 50 uA sink, the settling pulse as a 196 ns source (vtc_bias
alone gave 196, 200 and 190 ns at tt, slow and fast), the decoupling as
740 pF with 0.65 ohm (an AC run of vtc_decap at tt), and the buffer's input
as 26 fF a side. The enable edge is at 5 ns and a run stops once the post has
36 ns after the growth at slow (70 ns at code 000, 100 ns at code 111). The
post fails when the amplitude still grows by more than 0.5 % over that
window, so a short window never reads an early t90. ``signoff run
signoff/veltankclock_core.toml --only spec`` read t90 of 6.16 and 13.44 ns
at tt, 18.32 and 47.24 ns at slow and 5.87 and 5.19 ns at fast (codes 000
and 111), about 65 to 110 s of CPU per corner. A run without the kick at slow
(250 ns) read 17.43 and 46.49 ns against 18.13 and 46.60 ns with it.

Buffer benches
--------------

dutyloop now seeds the buffer like buffer_mc (release latches set, averages
at half the supply), steps 0.2 uA into the clock average once at 70 ns and
stops at 160 ns, at a 6 ps step with trtol=40. At tt the new deck read an
overshoot of 4.41 % at 2 ps and 4.71 % at 6 ps (425 against 155 s of CPU).
buffer_mc runs to 45 ns at 6 ps and reads its duty over the last 10 ns; at tt,
sample 19, the duty read 49.337 % at 2 ps, 49.341 % at 6 ps and 49.373 % at
10 ps, and stopping at 45 ns reads within 0.081 % of the duty at 80 ns on
four samples. The planted duty fault still fails duty_mismatch: on a patched
copy the worst of 20 samples read 40.843 %, six of them outside 45 to 55 %.

Runt at the disable edge
------------------------

A powerup run at slow, code 000, with en falling at 380.55 ns gave a low pulse
of 158.7 ps (30 % of the period) 1.2 ns after the edge. When en falls, the
tank's common mode steps up and couples through the coupling capacitors
(gate_p rose from 0.70 to 1.07 V within 0.5 ns), so the input pair runs into
triode while the tank decays, and pass cleared only 2.0 ns after the edge,
so clk ran on a distorted input for a few cycles. Two fixes alone did not
remove the runt in the same run: MNR and MET fed from tail_gate, the delayed
copy of nbias (124.0 ps), and a stronger clear of pass (126.7 ps), because the
run latch fell only 70 ps before its clock-low window closed. The run latch
is now about twice as strong (MPL0, MPL1 and MPL4 2 um, MNL4 1.5 um), so run
falls in the clock-high half period in which en is sampled, pass clears in the
next clock-low (q5_b's pull-up stack 3 um, pass's pull-down 3 um), and clk
stops within 0.9 ns. MNR and MET stay on tail_gate, which equals nbias in
steady state.

Scratch runs with this buffer, en dropped 20 ns after a seeded start (band
deck's seeds): at slow, four phases of en against clk ended with a last high
pulse of 266 to 305 ps and the last clk edge 0.45 to 0.88 ns after en, and
every pulse after the edge at least 49 % of the period; tt and fast ended at
246 and 239 ps. The failing run above, with the new buffer and no seed, read
runt_pulses 0 and its last edge 0.665 ns after en. A nominal buffer_mc run at
tt read 50.135 % with the old buffer and 50.136 % with the new one. Open: at
slow pass falls 15 to 20 ps after inv3 rises in three of six runs, which the
NAND does not follow (clk moved by at most 75 mV), so the rule that pass
falls only while inv3 is low holds there by the gate's delay rather than by
a whole half period; a second latch stage would retime it. A bench that
drops en at several phases of clk is not written; the powerup bench's single
disable edge can miss a phase-dependent runt.

Seeded start-up reference at slow, and its step
-----------------------------------------------

The startup deck's seeded run at slow, code 000, sat 2.6 mV from the enable
run on switch node a1, so frequency_error_ppm had no reference there. The
tail node started at its static value, 0.968 V against 0.833 V running; its
fall stepped pg down by 4.7 mV through MT's gate capacitance and lifted the
tank's common mode by 55 mV for about 1.5 ns, and the switch nodes and vb
took over 70 ns to come back (scratch runs at slow, code 000). The old seed
correction, twice the seed less a trial run's level, then pulled vb down by
1.7 mV. The seeded run now seeds the tail node too, and pg and the switch
nodes straight at the enable run's running levels, in one 48 ns run without
the 12 ns trial run. vb then settles within 6 ns, and the worst switch node
lands 0.51 mV from the enable run's level.

Both runs now take a 12 ps step with trtol=200, which keeps the grid nearly
even, and the enable run ends at 410 ns, 100 ns after the code step. A first
cut at 15 ps failed the seeded run's settled check in the clean-clone run of
5ec4b70 at tt, code 000 (its halves 23.6 ppm apart against 20), while every
other run read at most 8.5 ppm; the same run read 3.4 ppm at 12 ps and
2.5 ppm at 10 ps, taking 367 and 429 s, so the 15 ps grid beat with that
period. Scratch runs of 160 ns at tt took 151 s at 10 ps with trtol=40, 126 s at 15 ps with
trtol=40, 94 s at 15 ps with trtol=200 and 133 s at 20 ps; at 15 ps with
trtol=40 the uneven steps read the envelope three times as rough (0.248
against 0.078 % at tt). Against 10 ps at tt the 15 ps step read the
frequency 0.46 % and the amplitude 1.1 % low, and t90 about 2 % longer at
slow; both runs share the step, so the error figure compares like with like.
At 15 ps the deck's CPU at tt fell from 1019 to 674 s for both codes, and at
slow, code 000, from 504 to 300 s.

The seeded run counts as settled when the two halves of its last 24 ns agree,
the amplitude within 0.2 % and the period within 20 ppm. The old check
compared the first and last five cycles of a 12 ns window, and at 15 ps it
read 76 ppm at tt, code 000: where the step is still cut, zero crossings
shift by 0.02 to 0.12 ps, and a 72 ns seeded run read the same 17.1 ppm
between the halves of 24 to 48 ns as of 48 to 72 ns, so this is step noise,
not settling. That check is the deck's weak point: the 12 ps step keeps it
clear at tt, code 000 (3.4 ppm), and ff_pwcs, code 111, failed it at 15 ps
(crossings). Tests of the
post give the check drifts of 30 ppm and 0.3 % (growing and shrinking),
which fail, and 10 ppm and 0.1 %, which pass. Figures of these runs, code
111 / code 000 at 15 ps (``signoff sim ... startup``, build/start):
frequency error 7.0 / 44.6 ppm at tt, 5.4 / 16.6 at slow and 31.5 / 75.3 at
fast, all with a reference.

Stop retimed on a whole clock-low
---------------------------------

The clean-clone run of 8c8a8b2 read one runt in powerup at tt, code 000: a
70.2 ps high pulse 0.58 ns after the disable edge, where pass cleared within
20 ps of inv3 rising. In a scratch sweep that drops en at eight phases of clk
20 ns after a seeded start (build/stop/sweep, whole circuit, 10 ps step), the
old buffer at slow, code 000, cleared pass 17 to 62 ps after inv3 rose at
every phase run: its clear took about 240 ps from the clock's fall against a
half period of 268 ps.

vtc_buf now samples en before the run latch. A ratioed stage (MNM5 against
MPM5, whose gate sits on vss) trips at about 0.74 V at every corner, so en is
seen early in its fall; it draws 14 to 24 uA while en is high. A latch passes
it to en_sampled only while inv2 is high, with an always-on weak keeper. The
run latch takes en_sampled and is clocked from inv2, so run changes only early
in a clock-high, and pass clears through inv3_b (MN5C1 4 um over MN5C0 3 um),
so it falls only inside a whole clock-low of inv3. The retiming adds up to
half a period of stop latency.

With this buffer the sweep at slow, code 000, read pass falling 138 to 144 ps
after inv3 fell and 81 to 96 ps before it rose, the last edge 0.80 to
1.31 ns after en and no pulse under 45 % of the period. The powerup bench
(``signoff sim ... powerup``, no seed) read no runt at tt, slow and fast,
code 000, and slow, code 111, with the last edge 0.77 to 1.29 ns after en;
tt and fast, code 111, ran on an earlier cut of the same scheme, also
without runts. buffer_mc at tt read 50.051 % against 50.054 % before, and
the dutyloop overshoot 5.07 % against 4.62 % at tt.

Failures on the way. Clocking the latch and the clear from clock_b was too
slow at slow, where clock_b lags clock by about 100 ps. Clearing on inv2
started 78 ps before inv3 fell and stalled pass at 0.8 V on the decaying
tank. A sampling latch driven by clock on one side and inv2 on the other let
a late en reach the run latch after it opened. A clocked keeper hung near
its midpoint for about 200 ps when en came late and cost a whole period. A
skewed inverter sensed en only near 0.4 V at slow and cold. One earlier cut
gave a runt in powerup at slow, code 000 (a low pulse of 38.8 % of the
period, the last edge 1.95 ns after en), where the decaying input already
gave short pulses about 1 ns after en; the earlier sense moved that case into
an earlier window. Open: the worst phase at slow stops about 1.3 ns after en,
close to where the unseeded powerup run sees the input degrade, so the margin
there rests on the tank keeping its swing for that long; keeping the core's
foot switch closed a little longer after en falls would widen it. The sweep
with this buffer was run at slow, code 000, alone, and is not part of the
sign-off: eight phases at two codes would cost about 2.7 CPU minutes per
corner.

Clean-clone run of the cut-down benches
---------------------------------------

The clean-clone CI run of commit 8c8a8b2 (2026-12-25, 17:20) took 37 min,
33 of them in the whole circuit's sign-off, with every bench of this note
except the later pushing deck. It ended SIGNOFF FAIL for the whole circuit
and SIGNOFF PASS for the drawn core (core_startup t90 of 6.16 and 13.44 ns
at tt, 18.32 and 47.24 ns at slow, 5.87 and 5.19 ns at fast, codes 000 and
111). Band, spur, buffer_mc, dutyloop and startup_mc met every row with the
figures in the README. What it missed: pushing at slow (four points lost on
operating points, see the settling note), startup at slow (its seeded run's
plain operating point failed at code 111, and at code 000 the seeded run sat
2.1 mV from the enable run on switch node a1 against the post's 2 mV), and
one runt at the disable edge in powerup at tt, code 000 (a 70.2 ps high
pulse 0.58 ns after the edge, with the stop latch of "Runt at the disable
edge"; signoff/pending listed it until the stop was retimed). The startup
deck's seeded run then started pg at the enable run's running value instead
of solving a plain operating point, and a seeded run that gives no reference leaves out
frequency_error_ppm alone, so the other start-up rows keep their figures.
Per run folder the benches took band 5.6 to 7.6 min, pushing 10.6 to
12.7 min, spur 2.5 to 3.9 min, startup 9.8 to 14.3 min, startup_mc 4.6 to
5.0 min, powerup 5.3 to 7.5 min, dutyloop 2.2 to 2.5 min and buffer_mc 0.5
to 0.9 min, about 250 CPU minutes in all, so CI stays over its 30 minutes by
about 5 minutes with these benches.

Clean-clone run of the final benches
------------------------------------

The clean-clone CI run of commit 2277781 (2026-12-25, 18:08) passed `.ci/run`
in 32 min, 28 of them in the whole circuit's sign-off: SIGNOFF OPEN for the
whole circuit and SIGNOFF PASS for the drawn core, 149 tests passed. Pushing
ran without a failed operating point at every corner and read at most
6.13 MHz/V at slow, 14.37 at tt and 22.48 at fast (all from 1.08 to 1.14 V
at code 000, with clk running). Start-up at slow read t90 47.02 and 17.79 ns
(codes 111 and 000) and a frequency error of 4.1 ppm at code 111; at code
000 the seeded run again sat off on switch node a1, so that figure alone is
missing and was listed in signoff/pending, with the runt at the disable
edge at tt, code 000, until the fixes of the notes above. Pushing, at 13.0 to 14.3 min a corner, was the longest run.

Sign-off CPU, second cut
------------------------

The clean-clone runs of 2277781 and 9f3e0b8 took 32 and 37 min, about 250 CPU
minutes under the sign-off's eight parallel runs, with powerup starting last
and running alone at the end. Changes since:

- startup at a 12 ps step, without its trial run (above).
- startup_mc at a 15 ps step with trtol=200: 137 to 158 s a sample at
  tt under load, and t90 of 3.97 to 4.39 ns and an envelope of 0.795 to
  0.966 % over the five samples, against 3.91 to 4.26 ns and 0.674 to 0.87 %
  at 10 ps (``signoff sim ... startup_mc``, build/lead/smc15).
- powerup drops en 45 ns after clk's first edge instead of at a fixed time
  set by the slowest corner, and takes a 15 ps step with trtol=200. A bench
  timer drops en: a node charges at 1 V/us from
  clk's first edge, and at 45 mV a second one ramps the current that pulls en
  down through its 200 ohm within 1 ns; ngspice stops the run 12 ns after the
  edge (``stop when``). With the edge 55 ns after the release and a 10 ps
  step, the run at tt, code 000, ended at 188 ns instead of 277 ns and took
  166 s; slow is unchanged, since it released latest.
- spur at a 6 ps step. At tt it read -68.36 dBc against -67.99 at 4 ps, 0.37 dB
  apart with 18 dB to the limit, and the run took 100 s against 121 s.
- buffer_mc over 60 ns, read from 50 ns, at a 12 ps step with trtol=200. At
  45 ns the mismatch sample with the largest offset (sample 11) was not
  settled: its duty read 48.640 % over 35 to 45 ns against 48.448 % over 80
  to 90 ns, the loop's overshoot still decaying. Over 50 to 60 ns it reads
  48.462 % at 6 ps, 48.457 % at 8 ps with trtol=40 and 48.445 % at 12 ps
  with trtol=200, which took 27 s against 41 s at 8 ps.
- The rows that run mismatch samples come last in signoff/veltankclock.toml,
  so their short runs fill the machine behind the long ones, and make check
  runs the drawn core's sign-off, the rule check and the tests beside the
  whole circuit's sign-off instead of after it.
- pushing gained two 20 ps runs per supply and a step run for code 111 (the
  pushing note above), and its first run, which reads the duty loop's
  running point, went from 80 ns at 4 ps to 56 ns at 6 ps. At fast the
  loop's averages over 48 to 56 ns were within 1 mV of those over 72 to
  80 ns, and the common mode within 1.6 mV.

- band stays at 6 ps. At 8 ps it read every code at slow 1.5 to 1.6 MHz
  below the 6 ps run (1865.89 against 1867.45 MHz at code 000) and took 295
  s against 431 s, but in the clean-clone run of 85c98b2 its settled check
  failed at tt and fast: the period over the first and last five cycles of a
  window read 42.2 ppm apart at tt and 23.0 ppm at fast against 20, the
  zero crossings beating with the 8 ps grid as the startup deck's did at
  15 ps.
- dutyloop stays at 6 ps: at 12 ps with trtol=200 the overshoot at tt read
  8.40 % against 5.07 %.

The solver stays too. ngspice with the KLU solver and with the sparse
one took 143 s alike on the spur deck, and a scratch run's profile put 85 %
of the time in loading the devices, so only fewer simulated ns help. reltol
1e-3 saved 6 % of the iterations and failed the spur deck's operating point.
The band runs at slow and at slow and -20 C are the same run, twice, because
the swing row asks for both ends of the temperature range at the slow corner,
whose temperature is -20 C already.

Clean-clone runs of this cut: 5ec4b70 took 30 min and ended SIGNOFF FAIL on
startup at tt, code 000, at 15 ps (above); 85c98b2 took 24 min and ended
SIGNOFF FAIL on band at 8 ps; f241c10 (2026-12-26, 00:13) took 27 min and
ended SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for the drawn core,
with about 198 CPU minutes of benches in 1540 s and 153 tests passed.
Pushing in that run read at most 9.50 MHz/V at fast, and the start-up
frequency error at most 39.6 ppm at code 111 and 94.5 ppm at code 000, both
at fast.

Switch nodes after a code step at ff and 1.32 V
-----------------------------------------------

At the ff_pwcs crossing (ff, 1.32 V, 110 C, res, cap and hbt at wcs), code
111, the startup deck's 410 ns run ended before the bank's switch nodes had
settled after the step to code 000, and a 490 ns run read 86.1 ns against the
100 ns of bank_switch_settle. A scratch copy of that run that also saved vb
and the feed nodes showed the cause. The followers lift the seven turning-off
units' nodes to about 0.85 V, well above vb at that corner (0.565 V), and the
lifted charge returns through the feed resistors and MP3 into vb, which rose
to 0.735 V. vb then came down on MNV's 50 uA with a time constant near 52 ns,
and the switch nodes followed it.

vb now carries 150 uA: MPV is three times MD, MNV 12 um at 2 um and MNVS
12 um. MNV's width keeps vb at 0.59 to 0.60 V over the corners (0.56 to
0.59 V before; an operating point of vtc_bias alone); at 15 um it sat 30 mV
lower, which the lowest switch node can't spare at slow. In scratch copies of the ff_pwcs run,
vb rose to 0.652 V at three times the current and settled with a time
constant near 29 ns, and four times gained nothing more. The startup bench
at ff_pwcs (``signoff sim signoff/crossings.toml startup --corner
ff_pwcs``, build/start/x2_ff_pwcs) then read a settling time of 63.7 ns at
code 111 and 59.2 ns at code 000, and frequency errors of 18.9 and 69 ppm.
The supply current grew by 100 uA.

Disable edge against the tank's decay
-------------------------------------

The buffer stops clk inside a whole clock-low of inv3, which at slow can take
until about 1.3 ns after en falls. The tank and the bias took en directly,
so the foot switch opened and nbias fell at the same edge, and the last
pulses came from a decaying tank. The buffer needed a ratioed en sense that
tripped near 0.74 V to stay ahead of them, and that stage drew 14 to 24 uA
while en was high.

vtc_enable now gives the tank and the bias en_core, which rises with en and
falls 4.5 to 5.1 ns after it (fast to slow, a bench of vtc_enable alone with
300 fF on en_core and a 1 ns edge on en), through an rppd and MIM delay and a
NOR of en and its delayed copy. The buffer alone sees en as it falls, so
clk has stopped before the tank does, and its en sense is a plain inverter.
The powerup bench at slow (build/stop/pu10_slow) read no runt at codes 000
and 111, with the last edge 1.37 and 1.44 ns after en.

The first sweep of the stop deck (``make stops``) lost all eight phases at
tt, code 111, to a failed operating point, and an operating-point scratch
sweep of the stop deck's formulation (eight codes at tt, slow, fast and the
five crossings) failed at 10 of 64 points with the new bias, and at 13 to 14
of 64 with the earlier bias, with or without vtc_enable. The node voltages
went to NaN during gmin and source stepping, the duty loop's unstable
equilibrium of the pushing note above. A shunt of 1 Gohm from every node
(option rshunt, 1 nA at 1 V) converged at all 64 points and moved the
static common mode by 56 uV at tt, so the configuration now uses it instead
of 1 Tohm. The same deck read a runt at fast at every phase and code, the
first high pulse after a release seeded as already done (181.8 ps of a
502.6 ps period); the deck now starts the release latches cleared, so the
release is retimed as in a real start (236.3 ps of 502.6 ps at fast,
build/stop/s2f).

``make stops`` (2026-12-26, finished 03:03, build/stops) then dropped en at
eight phases 80 ps apart at codes 000 and 111 at tt, slow and fast, 48 runs:
no runt, the last clk edge 0.52 to 1.58 ns after en (the latest at slow,
code 111), against 4.5 ns or more before en_core falls, and no pulse under
46 % of the period, the shortest being a release's first high pulse at
slow, code 000 (247.9 ps of 536.6 ps). Rerun on the 1.8 mA tail (``make
stops``, 2026-12-26, finished 04:55): no runt, the last clk edge 0.50 to
1.52 ns after en (the latest at slow, code 111, phase 4), and no pulse under
47 % of the period, the shortest a release's first high pulse at fast, code
000 (235.8 ps of 501.4 ps). The waveform of slow, code 111, phase 4 shows
full clk pulses until clk stays low about 1.1 ns after the end of en's
edge, and the tank at full swing until about 7 ns after en starts to fall.
