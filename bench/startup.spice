startup: bias start-up from a supply ramp and from an enable step
* ---------------------------------------------------------------------------
* startup.spice    bias start-up and wake-up of the front end
* ---------------------------------------------------------------------------

.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ramp = 10u
.param en_edge = 2u

* Gear integration: the trapezoidal rule leaves a slow false tail in the supply current after the en edge.
.option method=gear

* ---------------------------------------------------------------------------
* Case A: supply ramp with en high
* ---------------------------------------------------------------------------

* supplies
Vbias_ramp  bias_ramp_src  0 pwl(0 0 {ramp} {vdd})
Rbias_ramp  bias_ramp_src  vbias_ramp 0.5
Vdda_ramp   dda_ramp_src   0 pwl(0 0 {ramp} {vdd})
Rdda_ramp   dda_ramp_src   vdda_ramp  0.5
Vddd_ramp   ddd_ramp_src   0 pwl(0 0 {ramp} {vdd})
Rddd_ramp   ddd_ramp_src   vddd_ramp  0.5
Rss_ramp    vss_ramp       0          0.5

* enable follows the supply
Ven_ramp    en_ramp_in     0 pwl(0 0 {ramp} {vdd})
Xbuf_ramp   en_ramp_in vss_ramp vss_ramp vddd_ramp vddd_ramp en_ramp sky130_fd_sc_hd__buf_2

* front end
Xbridge_ramp vdda_ramp  vss_ramp en_ramp vtop_ramp bp_ramp bn_ramp                  bridge
Xgain_ramp   vtop_ramp  vss_ramp bp_ramp bn_ramp sum_n_ramp sum_p_ramp ain_ramp      gain_network
Xopamp_ramp  vdda_ramp  vss_ramp ibias_ramp sum_p_ramp sum_n_ramp ain_ramp           opamp
Xbias_ramp   vbias_ramp vss_ramp en_ramp ibias_ramp nbias_ramp                       bias

* wire loads
cwire_ain_ramp   ain_ramp   vss_ramp 80f   $ estimated wire load
cwire_ibias_ramp ibias_ramp vss_ramp 30f   $ estimated wire load
cwire_nbias_ramp nbias_ramp vss_ramp 30f   $ estimated wire load
cwire_vtop_ramp  vtop_ramp  vss_ramp 40f   $ estimated wire load

* ---------------------------------------------------------------------------
* Case B: supply up, enable step
* ---------------------------------------------------------------------------

* supplies
Vbias_step  bias_step_src  0 {vdd}
Rbias_step  bias_step_src  vbias_step 0.5
Vdda_step   dda_step_src   0 {vdd}
Rdda_step   dda_step_src   vdda_step  0.5
Vddd_step   ddd_step_src   0 {vdd}
Rddd_step   ddd_step_src   vddd_step  0.5
Rss_step    vss_step       0          0.5

* enable and static converter inputs
Ven_step    en_step_in     0 pwl(0 0 {en_edge} 0 {en_edge + 0.2n} {vdd})
Vlow_step   low_step_in    0 pwl(0 0 1 0)
Xbuf_step   en_step_in  vss_step vss_step vddd_step vddd_step en_step      sky130_fd_sc_hd__buf_2
Xbuf_clk    low_step_in vss_step vss_step vddd_step vddd_step cmp_clk_step sky130_fd_sc_hd__buf_2
Xbuf_d      low_step_in vss_step vss_step vddd_step vddd_step dzero_step   sky130_fd_sc_hd__buf_2

* front end
Xbridge_step vdda_step  vss_step en_step vtop_step bp_step bn_step                  bridge
Xgain_step   vtop_step  vss_step bp_step bn_step sum_n_step sum_p_step ain_step      gain_network
Xopamp_step  vdda_step  vss_step ibias_step sum_p_step sum_n_step ain_step           opamp
Xbias_step   vbias_step vss_step en_step ibias_step nbias_step                       bias

* next stage
Xcore_step   vdda_step vss_step nbias_step ain_step dzero_step dzero_step dzero_step dzero_step dzero_step
+            dzero_step dzero_step dzero_step dzero_step dzero_step cmp_clk_step cmp_step vdac_step
+            sar_core
Xload_step   cmp_step vss_step vss_step vddd_step vddd_step cmp_b_step sky130_fd_sc_hd__inv_2

* wire loads
cwire_ain_step   ain_step   vss_step 80f   $ estimated wire load
cwire_ibias_step ibias_step vss_step 30f   $ estimated wire load
cwire_nbias_step nbias_step vss_step 30f   $ estimated wire load
cwire_vtop_step  vtop_step  vss_step 40f   $ estimated wire load

.control
save vbias_ramp#branch vbias_step#branch ain_step
tran 1n 20u 0 1n

* bias block supply currents, final values at the end of the window
let current_ramp = -i(vbias_ramp)
let current_step = -i(vbias_step)
wrdata startup.txt current_ramp current_step
let last = length(time) - 1
let final_ramp = current_ramp[last]
let final_step = current_step[last]
let final_ain = v(ain_step)[last]
let final_ramp_ua = final_ramp * 1e6
let final_step_ua = final_step * 1e6
echo "bias_final_ramp_ua = $&final_ramp_ua"
echo "bias_final_step_ua = $&final_step_ua"

* last exit from the 1% band
let error_ramp = abs(current_ramp - final_ramp) / final_ramp
let error_step = abs(current_step - final_step) / final_step
let error_ain = abs(v(ain_step) - final_ain)
meas tran last_ramp when error_ramp = 0.01 cross = last
meas tran last_step when error_step = 0.01 cross = last
meas tran last_ain when error_ain = 0.44m cross = last
let settle_ramp = (last_ramp - 10u) * 1e6
if settle_ramp < 0
  let settle_ramp = 0
end
let settle_en = (last_step - 2u) * 1e6
let wake = (last_ain - 2u) * 1e6

* A bias stuck at zero current settles at once, so no figure is given unless both cases end conducting.
if final_ramp > 10u
  if final_step > 10u
    echo "settle_ramp_us = $&settle_ramp"
    echo "settle_en_us = $&settle_en"
    let settle_us = settle_ramp
    if settle_en > settle_ramp
      let settle_us = settle_en
    end
    echo "settle_us = $&settle_us"
    echo "wake_us = $&wake"
  end
end
.endc

.end
