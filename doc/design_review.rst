Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand from the SG13G2 process
specification and the kit's model cards, and each finding below comes with the
case that fails. The table keeps the finding, the fix that the plan now carries
and the test or run in this project that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow, -20 C and 1.08 V the static V_GS + V_SG of the quad at
       1.25 mA per side is 1.27 to 1.31 V, above the supply, so MT sits in
       triode before the oscillation starts. Long channels would fix the stack
       but cost more than 1.75 pF of quad capacitance.
     - serious
     - Short channels keep the quad under 0.7 pF. Start-up relies on a loop
       gain of at least 1.5 at the static point, and MT must recover at least
       150 mV of V_SD once the quad runs. The fallback is a forward-biased
       PMOS well.
     - startup row at slow, the project's tail_headroom row
       (band.tail_vsd_mv at slow), the swing row at slow at -20 and 110 C
   * - 2
     - The lossless formula f = 1/(2 pi sqrt(LC)) ignores the coil's 2.26 ohm,
       which lowers f by 0.43 to 0.59 %. With a MIM share above 91 % code 000
       at slow fell below 1850 MHz.
     - serious
     - Budgets use the lossy-coil formula, code 000 sits at 3.30 pF with
       0.177 pF units, and the MIM share stays within 70 to 90 %.
     - band_top, band_bottom and band_step at every corner
   * - 3
     - Enabling by pulling the tail gate to vdd makes the filter recharge
       through the 50 uA sink, about 230 ns at typical and up to 339 ns at
       slow before the envelope even grows.
     - serious
     - en drives an NMOS foot switch at the quad's sources, so pbias and the
       filtered gate stay biased while disabled. The filter corner is set by
       noise and by the 2 us bias settling at power-up.
     - startup row at every corner
   * - 4
     - A whole-circuit run from the symmetric operating point has no seed, so
       the measurement window sits on a growing envelope and start-up time
       carries an arbitrary 13 to 40 ns.
     - serious
     - Band, pushing and spur start from a 10 mV differential .ic, startup
       injects a kT/C-sized charge at the enable edge, and tools/wave.tcl
       refuses a window that has not settled.
     - the growing-envelope test in tests/, every bench at every corner
   * - 5
     - Pushing needs about 1.5 MHz resolved between separate runs, but the
       trapezoidal period error is 43 ppm at 2 ps and 270 ppm at 5 ps, and an
       adaptive step changes it from run to run. A step that follows the
       ripple alone can read about -48 dBc of spur.
     - serious
     - A 2 ps maximum step, the same in every run of band, pushing and spur,
       and windows of at least 50 cycles.
     - the pushing run at typical with 2 ps and 1 ps in doc/design_notes.rst
   * - 6
     - With the fixture's 0.5 ohm and 0.5 nH and no decoupling, 3 to 4 pF of
       gate load resonates near 3.6 to 4.1 GHz with a Q above 20, close to
       2f0, and the edge currents raise tens of mV at the pin.
     - serious
     - vtc_decap, at least 200 pF of MOS capacitance with series resistance,
       keeps the pin under 1 ohm from 100 MHz to 4 GHz.
     - band.vdd_ripple_mv at every corner, the spur row, and the decap_z
       bench, which is run with ``signoff sim`` and is not part of the
       sign-off run
   * - 7
     - Scaling the spur ripple to a peak of 10 mV at the pin also counts the
       circuit's own ripple at the carrier, which can set the 100 MHz part to
       5 mV and read the spur 6 dB low.
     - serious
     - The ripple is the 100 MHz amplitude from the same least-squares fit on
       v(vdd), the spur is scaled to 10 mV, and the fit fails outside 9.5 to
       10.5 mV.
     - the spur tests in tests/ (known spur with a carrier ripple on the
       supply trace, ripple out of range, truncated raw file)
   * - 8
     - One inverter per bank unit made d = 1 turn a unit off, so the
       frequency rose with the code. Driving the bias instead would refer it
       to vdd.
     - serious
     - Two inverters per switch gate, so d = 1 turns a unit on. An on unit
       pulls its switch nodes to vss and an off unit takes the ground-referred
       vb through rppd resistors.
     - band_step (min 0) at every corner
   * - 9
     - The CPU budgets disagreed (a 700 ns start-up could not take 3 min) and
       the planted faults, which rerun a row at every corner, were not
       counted. The total came to 137 to 165 CPU minutes before layout checks.
     - serious
     - Startup ends at 420 ns within 5 min, every run is listed, and faults
       aim at the short benches.
     - the CI time in the README, with the run that made it
   * - 10
     - The loop gain left out the quad's output conductance and the buffer's
       bias resistors, so a nominal 2.5 is only 2.0 to 2.2.
     - minor
     - R_p includes them and the gain budget of 2.5 holds after them.
     - startup row at slow


The reviewers also found these sound: power at typical near 4.7 mW against
7.2 mW, the spur arithmetic (63 MHz/V of dynamic pushing gives -50 dBc), the
current-limited swing of about 0.5 V,
11 dB of room for the phase-noise stretch below the tank limit, the quad's
junctions staying reverse biased, the absence of any self-bias loop that could
latch, and monotonic codes from identical units.

The reviewers also judged the plan's filter time constant of 29 to 42 ns
across corners sound. The first-cut filter is slower, near 300 ns at typical,
because the tail noise at 1 MHz and the start-up step on MT's gate asked for a
larger C_F (doc/design_notes.rst); its settling at power-up is not yet run
at slow or fast.

Review of the first circuit
---------------------------

The first circuit met every transistor row at tt, slow and fast on the
schematic. Its waveforms were then read, and short runs were made at the
crossings of the specification's ranges: an enable run at code 000 without
seeds to 600 ns at tt, at ff with 1.08 V and 110 C and at the fast corner,
the pushing deck with the passives crossed against the transistors, and the
buffer deck with the duty loop's error pair switched off. These are the
faults that the benches hid.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Pushing at code 000 between 1.08 and 1.14 V read 31.0 MHz/V at tt
       with res and cap at bcs and 43.9 MHz/V at ss, -20 C with them at bcs.
       At 2.3 mA the tank sat near its voltage limit and MT near triode at
       1.08 V, and the frequency fell by about 26 MHz per mA of tail current.
     - serious
     - Tail current lowered to 2.0 mA (mirror ratio 40, MT 600 um), which
       keeps the tank current limited and MT saturated at 1.08 V; later to
       1.8 mA (ratio 36, MT 540 um) for the stretch goal of 10 MHz/V.
     - pushing row at every corner, the crossings table in
       doc/design_notes.rst
   * - 12
     - After enable at code 000 vb fell from 0.60 to 0.33 V and the off
       units' switch nodes reached -0.38 V for about 550 ns, so the off
       switches conducted at every negative peak and the frequency was
       3300 ppm low 300 ns after enable.
     - serious
     - See the bank note in doc/design_notes.rst.
     - switch_min_v and switch_settle_ns of the startup bench, from enable
       and from code steps 000 to 111 and 111 to 000, at every corner
   * - 13
     - At every enable MT's channel charge stepped pg by about 19 mV, which
       the filter took more than 600 ns to remove. The frequency was
       4000 ppm low 300 ns after enable at code 000 and 520 ppm at code 111.
     - serious
     - A settling pulse of about 190 ns after enable joins pg to pbias
       through a small switch, then the filter takes over with its noise
       corner unchanged.
     - startup.frequency_error_ppm at codes 000 and 111 at every corner,
       from runs without a pg seed
   * - 14
     - With en high and a still tank the duty loop relaxed clk near 55 MHz,
       and once the tank started the first high pulse was about 3.8 ns and
       the duty came within 55 % only after 15 ns.
     - serious
     - See the buffer note in doc/design_notes.rst.
     - early_edges and runt_pulses from enable and from power-up at every
       corner
   * - 15
     - The duty loop is a feedback amplifier whose stability was not shown.
       Without it the duty read 55.6 % at slow and 39.9 to 52.2 % over 20
       mismatch seeds, so it has to stay.
     - serious
     - The loop stays, and its step response is measured.
     - duty_loop_stability (dutyloop.overshoot_pct at most 20 %) at every
       corner
   * - 16
     - The drawn core's extraction, the bank's lift followers and the
       buffer's clock release made a nanosecond of the whole circuit cost
       about five times what the plan assumed, the buffer alone 60 % of it.
       With a 2 ps step band, pushing and spur alone would have taken most
       of CI's 30 minutes.
     - serious
     - Band runs at 6 ps and pushing and spur at 4 ps, the same in every
       run, with the step's frequency error measured; seed runs of 8 ns and
       12 ns windows after a kick sized for each code; spur at code 000,
       which pushes most at every corner; start-up and power-up one code a
       run, so the sign-off runs them side by side, at a fixed 10 ps step;
       the code steps read in the start-up runs; the drawn core's own
       start-up bench without the buffer.
     - the time step and settling notes in doc/design_notes.rst, the CI
       time and bench times in the README
   * - 17
     - On the extracted core the first clean-clone run gave no band at slow
       (code 111 still growing and drifting by 1.0 % over its window), no
       pushing at slow (the operating point under the seeds did not
       converge at code 111, 1.26 V) and no start-up at fast (its settled
       reference, the end of the run, still crept by 21.6 ppm).
     - serious
     - A kick sized for each code from two seed runs, a 12 ns window after
       8 ns; operating points that start with gmin stepping; the start-up
       bench's settled frequency from a seeded run at the same step.
     - band, pushing and startup rows at every corner; the settling note in
       doc/design_notes.rst
   * - 18
     - At power-up with en already high the tail's settling pulse did not
       fire, so the tank grew on the filter's 350 ns time constant and clk
       released on a tank at 45 to 55 % of its amplitude.
     - moderate
     - A bias detector in vtc_bias holds the pulse's timing capacitor empty
       while en is high and no bias current flows, so the pulse also runs
       when the current appears.
     - powerup rows at codes 000 and 111 at every corner; the release note
       in doc/design_notes.rst
   * - 19
     - The drawn core's start-up bench used the undrawn coil, bias and
       decoupling cells, so its row counted only as met on the schematic.
     - moderate
     - The core configuration lists the drawn cells alone; the coil is a
       model included by the configuration, and the bench has stand-ins of
       the bias and decoupling at the cells' sizes and values.
     - core_startup at every corner in signoff/veltankclock_core.toml
   * - 20
     - At slow, code 000, a disable edge at one phase of clk gave a low pulse
       of 30 % of the period: the tank's common-mode step at disable drove
       the buffer's input pair into triode while its stop latch was still
       waiting for a clock-low window.
     - serious
     - A stronger run latch and pass clear stop clk within 0.9 ns, and the
       pair's bias mirror and error tail follow the delayed tail_gate.
     - powerup_runt_pulses at codes 000 and 111 at every corner; scratch
       runs at four phases (doc/design_notes.rst, runt at the disable edge)
   * - 21
     - At tt, code 000, a disable edge gave a high pulse of 70.2 ps 0.58 ns
       after en fell: at that phase of en against clk, pass cleared within
       20 ps of inv3 rising, so the stop rested on a gate delay.
     - serious
     - A sampling latch passes en to the run latch only while inv2 is high,
       the run latch is clocked from inv2, and pass clears through inv3_b, so
       pass falls only inside a whole clock-low of inv3.
     - powerup_runt_pulses at codes 000 and 111 at every corner; a scratch
       sweep of eight phases of en at slow, code 000 (doc/design_notes.rst,
       stop retimed on a whole clock-low)
   * - 22
     - Pushing at fast read 22.5 MHz/V from 1.08 to 1.14 V at code 000. The
       deck's seed of MT's gate left pg 1.06 mV above pbias at 1.08 V and
       0.80 mV below it at 1.14 V, an offset that lasts for the filter's few
       hundred ns and so passed the settled check.
     - serious
     - The static pbias is read with pg unseeded, the seed allows for the
       share of pg that pbias follows through R_F, each code has its own
       step run, and the post checks pg against pbias in every window.
     - pushing at every corner (its post fails a window with pg more than
       0.25 mV from pbias); the crossings table
   * - 23
     - At ff, 1.32 V, 110 C with res and cap at wcs, code 111, the bank's
       switch nodes took 86.1 ns to come back within 50 mV after the step to
       code 000, and the startup deck's run ended before they settled: the
       lifted nodes' charge returned into vb, which a 50 uA diode held.
     - moderate
     - vb carries 150 uA, with MNV widened so that its level stays.
     - bank_switch_settle at codes 000 and 111 at every corner and at the
       crossings (doc/design_notes.rst, switch nodes after a code step)
   * - 24
     - The disable edge reached the foot switch and the bias at the same
       time as the buffer, whose stop can take 1.3 ns at slow, so the last
       clk pulses came from a decaying tank, and the buffer's early en sense
       drew up to 24 uA.
     - moderate
     - vtc_enable holds the tank and the bias on for about 5 ns after en
       falls; the buffer's en sense is a plain inverter.
     - powerup_runt_pulses at every corner; make stops, a disable edge at
       eight phases at both ends of the band at tt, slow and fast
   * - 25
     - With en high during a supply ramp, the release starts set and clk
       gives short pulses before the tank runs.
     - minor
     - The README asks for en raised once the supply has settled.
     - none; no bench ramps the supply
