* veltankclock drawn core

.subckt vtc_tank outp outn tail en d0 d1 d2 vb pbias settle vdd vss
xcore outp outn tail en vss vtc_core
xtail vdd vss pbias tail settle vtc_tail
xbank outp outn d0 d1 d2 en vb vdd vss vtc_bank
.ends vtc_tank
