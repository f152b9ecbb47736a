standby: supply current of the whole channel with en low
* ---------------------------------------------------------------------------
* standby.spice    whole channel, en low, clock stopped
* ---------------------------------------------------------------------------

.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include ../build/sar_logic.spice
.include ../ip/tabard_therm.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vdda_src vdda_src 0     {vdd}
Rdda     vdda_src vdda  0.5
Vddd_src vddd_src 0     {vdd}
Rddd     vddd_src vddd  0.5
Rss      vss      0     0.5
Vbench   vbench   0     {vdd}

* ---------------------------------------------------------------------------
* Digital inputs
* ---------------------------------------------------------------------------

* en was high and falls at 100 ns, so that the logic and the analog blocks
* are switched off from a working state, not only powered up off. The clock
* and start stay low.
Vclk_src   clk_src   0 PWL(0 0 1 0)
Ven_src    en_src    0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
Vstart_src start_src 0 PWL(0 0 1 0)

Xbuf_clk   clk_src   0 0 vbench vbench clk   sky130_fd_sc_hd__buf_2
Xbuf_en    en_src    0 0 vbench vbench en    sky130_fd_sc_hd__buf_2
Xbuf_start start_src 0 0 vbench vbench start sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Channel and output loads
* ---------------------------------------------------------------------------

Xdut vdda vddd vss clk start en
+    code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+    tabard_therm

Xload9 code9 0 0 vbench vbench load9 sky130_fd_sc_hd__inv_2
Xload8 code8 0 0 vbench vbench load8 sky130_fd_sc_hd__inv_2
Xload7 code7 0 0 vbench vbench load7 sky130_fd_sc_hd__inv_2
Xload6 code6 0 0 vbench vbench load6 sky130_fd_sc_hd__inv_2
Xload5 code5 0 0 vbench vbench load5 sky130_fd_sc_hd__inv_2
Xload4 code4 0 0 vbench vbench load4 sky130_fd_sc_hd__inv_2
Xload3 code3 0 0 vbench vbench load3 sky130_fd_sc_hd__inv_2
Xload2 code2 0 0 vbench vbench load2 sky130_fd_sc_hd__inv_2
Xload1 code1 0 0 vbench vbench load1 sky130_fd_sc_hd__inv_2
Xload0 code0 0 0 vbench vbench load0 sky130_fd_sc_hd__inv_2
Xloadd done  0 0 vbench vbench loadd sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.option klu

.control
save i(Vdda_src) i(Vddd_src) v(xdut.ain) v(xdut.nbias)
tran 1n 20u 0 100n

* current over the last 10 us, once the bias clamps and the amplifier output
* have settled
let idd = -(i(Vdda_src) + i(Vddd_src))
meas tran idd_avg avg idd from=10u to=20u
meas tran ain_end find v(xdut.ain) at=20u
let standby_ua = idd_avg * 1e6
echo "standby_ua = $&standby_ua"
echo "ain_off_v = $&ain_end"
.endc

.end
