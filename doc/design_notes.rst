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

SWEEP_TABLE

The density at 100 kHz is flicker noise of MT and the mirror and hardly moves
with the filter. At 1 MHz the diode MD, the mirror's reference and R_F
dominate until the filter corner falls below about 1 MHz, and a larger C_F is
what brings it down. At 3.6 GHz the density is set by the quad's own devices
seen through the tail impedance, and C_T moves it by less than 1 %, so C_T
stays at 4 pF for its other jobs (feeding the quad's peak current while MT is
near triode, and holding the tail still when vdd moves).

We chose R_F = rppd 0.5 um x 50 um (about 26 kohm) and C_F = cap_cmim
80 um x 80 um (about 9.6 pF). With the diode's 1/gm and MT's gate the time
constant is near 300 ns, so pbias and pg settle within 2 us of ibias
appearing. A longer R_F (96 um) lowers the 1 MHz density further but puts the
time constant near 560 ns, which leaves the gate short of settled at 2 us.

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
