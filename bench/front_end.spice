front_end: bridge, gain network and op-amp at DC over die temperature
* ---------------------------------------------------------------------------
* front_end.spice    front end at DC, -40 to 125 C
* ---------------------------------------------------------------------------

.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vdda_src vdda_src 0    {vdd}
Rdda     vdda_src vdda 0.5
Rss      vss      0    0.5
Vbench   vbench   0    {vdd}

* enable high, converter idle at code 0
Xbuf_en  vbench 0 0 vbench vbench en      sky130_fd_sc_hd__buf_2
Xbuf_clk 0      0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2
Xbuf_d   0      0 0 vbench vbench dzero   sky130_fd_sc_hd__buf_2

* front end
Xbridge vdda vss en vtop bp bn          bridge
Xgain   vtop vss bp bn sum_n sum_p ain  gain_network
Xopamp  vdda vss ibias sum_p sum_n ain  opamp
Xbias   vdda vss en ibias nbias         bias

* next stage
Xcore   vdda vss nbias ain dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero
+       cmp_clk cmp vdac sar_core
Xload   cmp 0 0 vbench vbench cmp_b sky130_fd_sc_hd__inv_2

.control
* -40 C
option temp=-40
op
let ratio = (v(ain) - v(vss)) / (v(vdda) - v(vss))
let ideal_code = 1024 * ratio
let offset_mv = (v(sum_p) - v(sum_n)) * 1e3
let bridge_mv = (v(bp) - v(bn)) * 1e3
echo "ain_ratio_cold = $&ratio"
echo "ideal_code_cold = $&ideal_code"
echo "bridge_cold_mv = $&bridge_mv"
echo "offset_cold_mv = $&offset_mv"

* 27 C
option temp=27
op
let ratio = (v(ain) - v(vss)) / (v(vdda) - v(vss))
let ideal_code = 1024 * ratio
let offset_mv = (v(sum_p) - v(sum_n)) * 1e3
let bridge_mv = (v(bp) - v(bn)) * 1e3
echo "ain_ratio_room = $&ratio"
echo "ideal_code_room = $&ideal_code"
echo "bridge_room_mv = $&bridge_mv"
echo "offset_room_mv = $&offset_mv"

* 125 C
option temp=125
op
let ratio = (v(ain) - v(vss)) / (v(vdda) - v(vss))
let ideal_code = 1024 * ratio
let offset_mv = (v(sum_p) - v(sum_n)) * 1e3
let bridge_mv = (v(bp) - v(bn)) * 1e3
echo "ain_ratio_hot = $&ratio"
echo "ideal_code_hot = $&ideal_code"
echo "bridge_hot_mv = $&bridge_mv"
echo "offset_hot_mv = $&offset_mv"

* op-amp input offset drift from 27 C
let drift_cold = abs(op1.offset_mv - op2.offset_mv)
let drift_hot = abs(op3.offset_mv - op2.offset_mv)
let offset_drift_mv = drift_cold
if drift_hot > drift_cold
  let offset_drift_mv = drift_hot
end
echo "offset_drift_mv = $&offset_drift_mv"
.endc

.end
