veltankclock decap_z: impedance at the supply pin with vtc_decap

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vsrc_r 0.5
lsup vsrc_r vdd 0.5n

* gate load of the buffer and switch drivers
cgate vdd 0 3.5p

* 1 A test current, so v(vdd) reads in ohms
iac 0 vdd dc 0 ac 1

xdecap vdd 0 vtc_decap

* batch measures find no data for vm() unless the node is saved
.save v(vdd)
.ac dec 400 100meg 4g
.meas ac z_max_ohm max vm(vdd)
.meas ac z_100meg_ohm find vm(vdd) at=100meg

.end
