dac_settling    ladder settling at the major carries, 8 MHz
.include ../ip/sar_core.spice
.include ../ip/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* dac_settling.spice    ladder steps sampled at the comparator strobe
* ---------------------------------------------------------------------------

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vss 0 0

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Rising clk edges e1 to e16 every 125 ns from 100 ns. Codes: 0, 512 at e1,
* 256 at e2, 512 at e3, 768 at e4, 512 at e8, 256 at e12. The last three are
* held four cycles and give the static levels. The comparator strobes later
* than the falling clk edge by its own delay, and vdac counts where the strobe
* leaves ground (2% of the supply): the latch's kickback moves vdac by about
* 3 LSB within 0.4 ns of that, so a later sample reads the kick, not the ladder.
.param period=125n edge=0.2n
.param e1=100n e2=225n e3=350n e4=475n e8=975n e12=1475n

* trial bits
vd9 din9 0 pwl(0 0 {e1} 0 {e1+edge} {vdd} {e2} {vdd} {e2+edge} 0 {e3} 0 {e3+edge} {vdd}
+              {e12} {vdd} {e12+edge} 0)
vd8 din8 0 pwl(0 0 {e2} 0 {e2+edge} {vdd} {e3} {vdd} {e3+edge} 0 {e4} 0 {e4+edge} {vdd}
+              {e8} {vdd} {e8+edge} 0 {e12} 0 {e12+edge} {vdd})
vdlow dlow 0 0

* comparator clock, high while clk is low
vclock clock_in 0 pwl(0 0 {e1-period/2} 0 {e1-period/2+edge} {vdd} {e1} {vdd} {e1+edge} 0
+                     {e1+period/2} 0 r={e1-period/2})

* input buffers
xbuffer9 din9     vss vss vdda vdda d9      sky130_fd_sc_hd__buf_2
xbuffer8 din8     vss vss vdda vdda d8      sky130_fd_sc_hd__buf_2
xbuffer7 dlow     vss vss vdda vdda d7      sky130_fd_sc_hd__buf_2
xbuffer6 dlow     vss vss vdda vdda d6      sky130_fd_sc_hd__buf_2
xbuffer5 dlow     vss vss vdda vdda d5      sky130_fd_sc_hd__buf_2
xbuffer4 dlow     vss vss vdda vdda d4      sky130_fd_sc_hd__buf_2
xbuffer3 dlow     vss vss vdda vdda d3      sky130_fd_sc_hd__buf_2
xbuffer2 dlow     vss vss vdda vdda d2      sky130_fd_sc_hd__buf_2
xbuffer1 dlow     vss vss vdda vdda d1      sky130_fd_sc_hd__buf_2
xbuffer0 dlow     vss vss vdda vdda d0      sky130_fd_sc_hd__buf_2
xbufferc clock_in vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2

* wire loads of the top cell
cwire_d9      d9      vss 10f   $ estimated wire load, logic to ladder drivers
cwire_d8      d8      vss 10f   $ estimated wire load
cwire_d7      d7      vss 10f   $ estimated wire load
cwire_d6      d6      vss 10f   $ estimated wire load
cwire_d5      d5      vss 10f   $ estimated wire load
cwire_d4      d4      vss 10f   $ estimated wire load
cwire_d3      d3      vss 10f   $ estimated wire load
cwire_d2      d2      vss 10f   $ estimated wire load
cwire_d1      d1      vss 10f   $ estimated wire load
cwire_d0      d0      vss 10f   $ estimated wire load
cwire_cmp     cmp     vss 15f   $ estimated wire load
cwire_cmp_clk cmp_clk vss 15f   $ estimated wire load

* ain at mid-supply, with the amplifier's load capacitor
xrtop    vdda ain vss sky130_fd_pr__res_high_po w=0.69 l=40
xrbottom ain  vss vss sky130_fd_pr__res_high_po w=0.69 l=40
xcain    ain  vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* comparator bias from the beta multiplier, its ibias output loaded by the op-amp's diode
ven en_in 0 {vdd}
xbuffer_en en_in vss vss vdda vdda en sky130_fd_sc_hd__buf_2
xbias      vdda vss en ibias nbias bias
xdiode     ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_nbias nbias vss 30f   $ estimated wire load

* device under test
xdut  vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac sar_core
xload cmp vss vss vdda vdda cmp_b sky130_fd_sc_hd__inv_2

.control
save vdac vdda xdut.xcomparator.strobe
tran 0.25n 1980n 0 0.1n

* the comparator's own strobes: rise 2, 3 and 5 end the step windows, 8, 12
* and 16 end the holds
let vstart = 0.02 * v(vdda)[0]
meas tran strobe_2 when v(xdut.xcomparator.strobe) = $&vstart rise = 2
meas tran strobe_3 when v(xdut.xcomparator.strobe) = $&vstart rise = 3
meas tran strobe_5 when v(xdut.xcomparator.strobe) = $&vstart rise = 5
meas tran strobe_8 when v(xdut.xcomparator.strobe) = $&vstart rise = 8
meas tran strobe_12 when v(xdut.xcomparator.strobe) = $&vstart rise = 12
meas tran strobe_16 when v(xdut.xcomparator.strobe) = $&vstart rise = 16

let strobe_delay_ns = (strobe_2 - 162.5e-9) * 1e9
echo "strobe_delay_ns = $&strobe_delay_ns"
set strobe_2 = "$&strobe_2"
set strobe_3 = "$&strobe_3"
set strobe_5 = "$&strobe_5"
set strobe_8 = "$&strobe_8"
set strobe_12 = "$&strobe_12"
set strobe_16 = "$&strobe_16"
linearize v(vdac) v(vdda)

* static levels at the strobe that ends each hold, interpolated between
* samples as the post script reads the step windows
let dt = 0.25e-9
compose hold_strobes values $strobe_8 $strobe_12 $strobe_16
let statics = hold_strobes
let n = 0
while n < 3
  let k = floor(hold_strobes[n] / dt)
  let share = (hold_strobes[n] - time[k]) / dt
  let statics[n] = v(vdac)[k] + share * (v(vdac)[k + 1] - v(vdac)[k])
  let n = n + 1
end
let static_768 = statics[0]
let static_512 = statics[1]
let static_256 = statics[2]
let k = floor($strobe_12 / dt)
let vdda_static = v(vdda)[k]

* step windows, from the rising edge to the strobe that follows
echo "" > settling.txt
compose starts  values 100e-9 225e-9 475e-9
compose strobes values $strobe_2 $strobe_3 $strobe_5
compose froms   values 0 512 512
compose tos     values 512 256 768
compose levels  values $&static_512 $&static_256 $&static_768
let n = 0
while n < 3
  let t_step = starts[n]
  let t_strobe = strobes[n]
  let code_from = froms[n]
  let code_to = tos[n]
  let level = levels[n]
  echo "step $&code_from $&code_to $&t_step $&t_strobe $&level $&vdda_static" >> settling.txt
  let k = floor(t_step / dt + 0.5)
  let k_end = ceil(t_strobe / dt)
  while k <= k_end
    let t_sample = time[k]
    let v_sample = v(vdac)[k]
    echo "$&t_sample $&v_sample" >> settling.txt
    let k = k + 1
  end
  let n = n + 1
end
.endc
.end
