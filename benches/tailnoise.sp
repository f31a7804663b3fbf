veltankclock tailnoise: tail current noise of vtc_tail and vtc_bias into the quad at its operating point

* bias and enable
vsup vdd 0 dc {vdd}
iib ibias 0 dc 50u ac 1
rib ibias 0 1meg
cib ibias 0 100f
ven en 0 dc {vdd}

* The coil shorts the tank at DC and the tail noise enters in common mode, so
* the quad's drains share one node here.
xbias vdd 0 ibias en pbias nbias vb settle vtc_bias
xtail vdd 0 pbias tail_source settle vtc_tail
vsense tail_source tail dc 0
xcore tank tank tail en 0 vtc_core
cwire_tail tail 0 10f
cwire_pbias pbias 0 5f

* tail current into the quad as a voltage, 1 V per A, so the densities print in pA/rtHz
hsense sense 0 vsense 1

.control
op
let itail = i(vsense)*1e3
echo tail current at the static point: $&itail mA

noise v(sense) iib lin 1 100k 100k
setplot noise1
let density = onoise_spectrum*1e12
echo noise_100khz_pa = $&density
destroy all

noise v(sense) iib lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum*1e12
echo noise_1mhz_pa = $&density
destroy all

noise v(sense) iib lin 1 3.6g 3.6g
setplot noise1
let density = onoise_spectrum*1e12
echo noise_3g6hz_pa = $&density
.endc
