cmp_noise    comparator input-referred noise of one decision, estimate from .noise
.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* cmp_noise.spice    decision noise from .noise, an estimate
* ---------------------------------------------------------------------------

* Run by tabard/noise.py, which gives the corner's models and cells in place
* of the includes above and renames the comparator's devices for the
* extracted core.

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vss 0 0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* The front end's operating point gives the code that the channel converts at
* the corner's temperature, and a static code sets vdac there. ain sits 1 mV
* above vdac for the gain measurement.
.param bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param ain_level=0.9 strobe=20n edge=0.2n clock_high=0 weight=0

vd9 din9 0 {bit9*vdd}
vd8 din8 0 {bit8*vdd}
vd7 din7 0 {bit7*vdd}
vd6 din6 0 {bit6*vdd}
vd5 din5 0 {bit5*vdd}
vd4 din4 0 {bit4*vdd}
vd3 din3 0 {bit3*vdd}
vd2 din2 0 {bit2*vdd}
vd1 din1 0 {bit1*vdd}
vd0 din0 0 {bit0*vdd}
vclock clock_in 0 pwl(0 {clock_high*vdd} {strobe} {clock_high*vdd} {strobe+edge} {vdd})

* input buffers
xbuffer9 din9     vss vss vdda vdda d9      sky130_fd_sc_hd__buf_2
xbuffer8 din8     vss vss vdda vdda d8      sky130_fd_sc_hd__buf_2
xbuffer7 din7     vss vss vdda vdda d7      sky130_fd_sc_hd__buf_2
xbuffer6 din6     vss vss vdda vdda d6      sky130_fd_sc_hd__buf_2
xbuffer5 din5     vss vss vdda vdda d5      sky130_fd_sc_hd__buf_2
xbuffer4 din4     vss vss vdda vdda d4      sky130_fd_sc_hd__buf_2
xbuffer3 din3     vss vss vdda vdda d3      sky130_fd_sc_hd__buf_2
xbuffer2 din2     vss vss vdda vdda d2      sky130_fd_sc_hd__buf_2
xbuffer1 din1     vss vss vdda vdda d1      sky130_fd_sc_hd__buf_2
xbuffer0 din0     vss vss vdda vdda d0      sky130_fd_sc_hd__buf_2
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

* ain: amplifier output resistance and its load capacitor
vain  ain_source 0 {ain_level} ac 1
xrain ain_source ain sky130_fd_pr__res_generic_po w=5 l=5
xcain ain vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* front end, which sets the code at each temperature and biases the comparator
ven en_in 0 {vdd}
xbuffer_en en_in vss vss vdda vdda en sky130_fd_sc_hd__buf_2
xbridge vdda vss en vtop bp bn                        bridge
xgain   vtop vss bp bn sum_n sum_p front_ain          gain_network
xopamp  vdda vss ibias sum_p sum_n front_ain          opamp
xbias   vdda vss en ibias nbias                       bias
xcfront front_ain vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
cwire_ibias ibias vss 30f   $ estimated wire load
cwire_nbias nbias vss 30f   $ estimated wire load
cwire_vtop  vtop  vss 40f   $ estimated wire load

* device under test
xdut  vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac sar_core
xload cmp vss vss vdda vdda cmp_b sky130_fd_sc_hd__inv_2

* probes
* The charge frozen on each gate when the auto-zero opens, over the coupling
* capacitance, is (gate - plate) + weight gate with weight = Cpar / Cc; the
* probe forms its difference between the two sides.
Bfrozen frozen 0 V = v(xdut.xcomparator.gate1) - v(xdut.xcomparator.plate1)
+                  - v(xdut.xcomparator.gate2) + v(xdut.xcomparator.plate2)
+                  + {weight} * (v(xdut.xcomparator.gate1) - v(xdut.xcomparator.gate2))
Bpreamp preamp 0 V = v(xdut.xcomparator.pre2) - v(xdut.xcomparator.pre1)

.control
save cmp vdac ain front_ain vdda xdut.xcomparator.gate1 xdut.xcomparator.gate2
+    xdut.xcomparator.pre1 xdut.xcomparator.pre2 xdut.xcomparator.strobe

* converted code from the front end
op
let code = floor(1024 * v(front_ain) / v(vdda))
set code = "$&code"
echo "code = $code"
destroy all
foreach bit 9 8 7 6 5 4 3 2 1 0
  let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
  alterparam bit$bit = $&level
end
reset
op
let vdac_static = v(vdac)
set vdac_static = "$&vdac_static"
destroy all

* coupling and preamplifier gain just before the strobe leaves ground (2% of
* the supply), where the latch's kickback has not begun. ain runs 1 mV above
* and then 1 mV below vdac, and the two runs are subtracted, since the gates
* also hold what the auto-zero stored on them.
foreach sign 1 -1
  let ain_level = $vdac_static + $sign * 1e-3
  alterparam ain_level = $&ain_level
  reset
  tran 0.1n 90n 0 0.1n
  let vstart = 0.02 * v(vdda)[length(v(vdda)) - 1]
  meas tran t_strobe when v(xdut.xcomparator.strobe) = $&vstart rise = 1
  let t_gain = t_strobe - 0.1n
  let input_diff = v(ain) - v(vdac)
  let gate_diff = v(xdut.xcomparator.gate1) - v(xdut.xcomparator.gate2)
  let pre_diff = v(xdut.xcomparator.pre2) - v(xdut.xcomparator.pre1)
  meas tran input_at find input_diff at = $&t_gain
  meas tran gate_at find gate_diff at = $&t_gain
  meas tran pre_at find pre_diff at = $&t_gain
  if $sign > 0
    set input_above = "$&input_at"
    set gate_above = "$&gate_at"
    set pre_above = "$&pre_at"
  else
    set input_below = "$&input_at"
    set gate_below = "$&gate_at"
    set pre_below = "$&pre_at"
  end
  let strobe_ns = (t_strobe - 20e-9) * 1e9
  set strobe_ns = "$&strobe_ns"
  destroy all
end
let coupling = ($gate_above - $gate_below) / ($input_above - $input_below)
let preamp_gain = ($pre_above - $pre_below) / ($gate_above - $gate_below)
echo "coupling = $&coupling"
echo "preamp_gain = $&preamp_gain"
echo "strobe_ns = $strobe_ns"
let weight = 1 / coupling - 1
set coupling = "$&coupling"
set preamp_gain = "$&preamp_gain"
set weight = "$&weight"
destroy all

* auto-zero: noise frozen on the coupling capacitors
* Flicker noise below 1 MHz is left out, since the auto-zero removes what
* changes little between its end and the strobe.
alterparam weight = $weight
reset
noise v(frozen) vain dec 20 1meg 100g
setplot noise2
let frozen_mv = onoise_total * 1e3
echo "frozen_mv = $&frozen_mv"
set frozen_mv = "$&frozen_mv"
destroy all

* amplifying phase: preamplifier output over its own bandwidth
* Left floating, the gates would take their DC from junction leakage, which
* at ss_cold puts the tail in triode. Their auto-zero NMOS switches are
* therefore held in deep subthreshold (Vth shifted to 0.5 V above their
* gate drive): that holds the gates at the auto-zero's DC, yet leaves them
* open above a few kHz, far below the 1 MHz where the integral starts.
alterparam clock_high = 0
reset
op
let gm_zero = @m.xdut.xcomparator.xmp1.msky130_fd_pr__nfet_01v8[gm]
let shift = 0.5 - v(xdut.xcomparator.pre1) - @m.xdut.xcomparator.xmq1.msky130_fd_pr__nfet_01v8[vth]
set gm_zero = "$&gm_zero"
set shift = "$&shift"
destroy all
alterparam clock_high = 1
reset
alter @m.xdut.xcomparator.xmq1.msky130_fd_pr__nfet_01v8[delvto] = $shift
alter @m.xdut.xcomparator.xmq3.msky130_fd_pr__nfet_01v8[delvto] = $shift
op
let gm_ratio = @m.xdut.xcomparator.xmp1.msky130_fd_pr__nfet_01v8[gm] / $gm_zero
let gate_error_mv = 1e3 * abs(v(xdut.xcomparator.gate1) - v(xdut.xcomparator.pre1))
let switch_gds = @m.xdut.xcomparator.xmq1.msky130_fd_pr__nfet_01v8[gds]
echo "gm_ratio = $&gm_ratio"
echo "gate_error_mv = $&gate_error_mv"
echo "switch_gds = $&switch_gds"
let gm_error = abs(gm_ratio - 1)
if gm_error > 0.02
  echo "cmp_noise: the amplifying phase's operating point is not the auto-zero's"
  quit 1
end
if switch_gds > 1e-8
  echo "cmp_noise: the held auto-zero switch conducts within the noise band"
  quit 1
end
destroy all
noise v(preamp) vain dec 20 1meg 100g
setplot noise2
let amplify_mv = onoise_total * 1e3 / ($coupling * $preamp_gain)
echo "amplify_mv = $&amplify_mv"

* one decision, referred to the input
let cmp_noise_mv = sqrt($frozen_mv^2 + amplify_mv^2)
echo "cmp_noise_mv = $&cmp_noise_mv"
.endc
.end
