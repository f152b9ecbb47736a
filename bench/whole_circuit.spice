* ---------------------------------------------------------------------------
* whole_circuit.spice    one conversion of the whole channel
* ---------------------------------------------------------------------------
* Shared by the conversion decks and the sweep. The deck sets fclk. Probes of
* nets inside the drawn core are in the conversion decks, which name them as
* the extracted core does.
* The kit's cells come with the built sar_logic netlist.

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------

.param step_cap = 0.5n
.param t_wake   = 2u
.param tper     = {1/fclk}
.param t_en     = 100n
.param t_clk0   = {t_en + t_wake}
.param t_start  = {t_clk0 + 2.5*tper}
.param t_stop   = {t_clk0 + 15*tper}
.param t_edge   = 0.2n
.csparam step_cap = {step_cap}
.csparam tper     = {tper}
.csparam vhalf    = {vdd/2}
.csparam t_clk0   = {t_clk0}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}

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

* The clock stays low while the analog wakes, then runs. start goes up on the
* third falling edge, after the enable synchroniser has released.
Vclk_src   clk_src   0 PULSE(0 {vdd} {t_clk0} {t_edge} {t_edge} {tper/2 - t_edge} {tper})
Ven_src    en_src    0 PWL(0 0 {t_en} 0 {t_en + t_edge} {vdd})
Vstart_src start_src 0 PWL(0 0 {t_start} 0 {t_start + t_edge} {vdd}
+                          {t_start + tper} {vdd} {t_start + tper + t_edge} 0)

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

* KLU halves the time a step takes on this netlist.
.option klu

.control
save v(vdda) v(vss) v(start) v(done) v(xdut.ain) i(Vdda_src) i(Vddd_src)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran $&step_cap $&t_stop 0 $&step_cap

* conversion time, start at the pin to done
meas tran t_go   when v(start)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let conv_time_us = (t_done - t_go) * 1e6
echo "conv_time_us = $&conv_time_us"

* code, read half a period after done
let t_read = t_done + tper/2
meas tran b9 find v(code9) at=$&t_read
meas tran b8 find v(code8) at=$&t_read
meas tran b7 find v(code7) at=$&t_read
meas tran b6 find v(code6) at=$&t_read
meas tran b5 find v(code5) at=$&t_read
meas tran b4 find v(code4) at=$&t_read
meas tran b3 find v(code3) at=$&t_read
meas tran b2 find v(code2) at=$&t_read
meas tran b1 find v(code1) at=$&t_read
meas tran b0 find v(code0) at=$&t_read
meas tran rail find v(vdda) at=$&t_read
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let code = code + weight * (b$bit gt rail/2)
  let weight = weight / 2
end
echo "code = $&code"

* amplifier output against the code, averaged over the conversion
let ratio = (v(xdut.ain) - v(vss)) / (v(vdda) - v(vss))
meas tran ain_ratio avg ratio from=$&t_go to=$&t_done
meas tran ain_v avg v(xdut.ain) from=$&t_go to=$&t_done
let code_error_lsb = abs(code + 0.5 - 1024*ain_ratio)
echo "code_error_lsb = $&code_error_lsb"
echo "ain_v = $&ain_v"

* supply current over the conversion
let idd = -(i(Vdda_src) + i(Vddd_src))
meas tran idd_avg avg idd from=$&t_go to=$&t_done
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
