* veltankclock top level

.subckt vtc_top vdd vss ibias en d0 d1 d2 clk

* enable timing: tank and bias stop after clk
xenable vdd vss en en_core vtc_enable

* tank: the drawn quad, tail and bank, and the coil
xtank outp outn tail en_core d0 d1 d2 vb pbias settle vdd vss vtc_tank
xcoil outp outn vtc_coil

* bias
xbias vdd vss ibias en_core pbias nbias vb settle vtc_bias

* clock output
xbuf vdd vss outp outn nbias en clk vtc_buf

* supply decoupling
xdecap vdd vss vtc_decap

* estimated wire loads
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_pbias pbias vss 5f
cwire_nbias nbias vss 5f
cwire_vb vb vss 5f
cwire_settle settle vss 5f
cwire_en_core en_core vss 10f

.ends vtc_top
