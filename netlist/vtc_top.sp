* veltankclock top level

.subckt vtc_top vdd vss ibias en d0 d1 d2 clk

* tank
xcore outp outn tail en vss vtc_core
xcoil outp outn vtc_coil
xbank outp outn d0 d1 d2 vb vdd vss vtc_bank

* tail source and bias
xtail vdd vss pbias tail vtc_tail
xbias vdd vss ibias en pbias nbias vb vtc_bias

* clock output
xbuf vdd vss outp outn nbias en clk vtc_buf

* supply decoupling
xdecap vdd vss vtc_decap

* estimated wire loads
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_tail tail vss 10f
cwire_pbias pbias vss 5f
cwire_nbias nbias vss 5f
cwire_vb vb vss 5f

.ends vtc_top
