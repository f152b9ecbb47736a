stability: difference amplifier loop gain by Tian's probe, comparator load
* ---------------------------------------------------------------------------
* stability.spice    loop gain and phase margin of the amplifier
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
Vddd_src vddd_src 0    {vdd}
Rddd     vddd_src vddd 0.5
Rss      vss      0    0.5

* static digital inputs
Ven_src  en_in    0    pwl(0 {vdd} 1 {vdd})
Vlow_src low_in   0    pwl(0 0 1 0)
Xbuf_en  en_in  vss vss vddd vddd en      sky130_fd_sc_hd__buf_2
Xbuf_clk low_in vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
Xbuf_d   low_in vss vss vddd vddd dzero   sky130_fd_sc_hd__buf_2

* front end
Xbridge vdda vss en vtop bp bn                 bridge
Xgain   vtop vss bp bn sum_n sum_p ain         gain_network
Xopamp  vdda vss ibias sum_p sum_n amp_out     opamp
Xbias   vdda vss en ibias nbias                bias

* loop break, Tian's probe
Vprobe  amp_out ain     dc 0 ac 1
Iprobe  0       amp_out dc 0 ac 0

* next stage
Xcore   vdda vss nbias ain dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero
+       cmp_clk cmp vdac sar_core
Xload   cmp vss vss vddd vddd cmp_b sky130_fd_sc_hd__inv_2

* wire loads
cwire_ain   ain   vss 80f   $ estimated wire load, op-amp to comparator
cwire_ibias ibias vss 30f   $ estimated wire load
cwire_nbias nbias vss 30f   $ estimated wire load
cwire_vtop  vtop  vss 40f   $ estimated wire load

.control
save amp_out ain sum_p sum_n vprobe#branch

* voltage injection
ac dec 40 1 1g
let gain_open = mag(v(amp_out) / (v(sum_p) - v(sum_n)))
let a0_db = db(gain_open[0])
echo "a0_db = $&a0_db"

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* combine as Tian's formula
let tv = -ac1.v(amp_out) / ac1.v(ain)
let ti = (1 - i(vprobe)) / i(vprobe)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop_gain.txt loop_db loop_deg
meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg at = ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let loop_dc_db = loop_db[0]
echo "loop_dc_db = $&loop_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
