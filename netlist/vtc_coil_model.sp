* tank coil for benches of the drawn core, the values of xschem/vtc_coil.sch

* The kit has no inductor model, so the drawn core's configuration includes
* this one: 2 nH with 2.26 ohm in series, Q 10 at 1.8 GHz, split about its
* midpoint.
.subckt vtc_coil_model p n
l1 p a 1n
r1 a mid 1.13
r2 mid b 1.13
l2 b n 1n
.ends vtc_coil_model
