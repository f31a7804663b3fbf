veltankclock tailnoise_sweep: tail current noise against R_F, C_F and C_T

* The tail is rebuilt here from the kit's devices with its three values as
* parameters, so one run covers the whole grid. MT and the rest match vtc_tail.
.param rf_length=38u cf_side=36u ct_side=52u

vsup vdd 0 dc {vdd}
iib ibias 0 dc 50u ac 1
rib ibias 0 1meg
cib ibias 0 100f
ven en 0 dc {vdd}

xbias vdd 0 ibias en pbias nbias vb settle vtc_bias
xrf pbias pg 0 rppd w=0.5u l={rf_length} b=0
xcf pg vdd cap_cmim w={cf_side} l={cf_side}
xmt tail_source pg vdd vdd sg13_lv_pmos w=540u l=0.5u ng=108
xct tail_source 0 cap_cmim w={ct_side} l={ct_side}
vsense tail_source tail dc 0
xcore tank tank tail en 0 vtc_core
cwire_tail tail 0 10f
cwire_pbias pbias 0 5f
cwire_pg pg 0 5f
hsense sense 0 vsense 1

.control
echo sweep rf_length cf_side ct_side noise_100k noise_1meg noise_3.6g (pA/rtHz)
foreach rf 38u 50u 96u
  foreach cf 36u 80u
    foreach ct 52u 73u
      alterparam rf_length = $rf
      alterparam cf_side = $cf
      alterparam ct_side = $ct
      reset
      set line = "sweep $rf $cf $ct"
      foreach point 100k 1meg 3.6g
        noise v(sense) iib lin 1 $point $point
        setplot noise1
        let density = onoise_spectrum*1e12
        set line = "$line $&density"
        destroy all
      end
      echo $line
    end
  end
end
.endc
