cmp_noise    decision and code noise of one conversion, estimate from .noise
.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* cmp_noise.spice    decision and code noise from .noise, an estimate
* ---------------------------------------------------------------------------

* Run by tabard/noise.py, which gives the corner's models and cells in place
* of the includes above, adds the gates' DC hold to its copy of the netlist
* and renames the comparator's devices for the extracted core. The hold,
* 1 GOhm without noise, stays in every analysis of the deck; beside the
* auto-zero switch and over a 90 ns transient it moves nothing.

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

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

* The front end sets the code at each temperature and biases the comparator.
* For the code noise it drives front_ain into the top cell's load alone: the
* gain network's own 1.5 pF, the wire and a second core's comparator input.
ven en_in 0 {vdd}
xbuffer_en en_in vss vss vdda vdda en sky130_fd_sc_hd__buf_2
xbridge vdda vss en vtop bp bn                        bridge
xgain   vtop vss bp bn sum_n sum_p front_ain          gain_network
xopamp  vdda vss ibias sum_p sum_n front_ain          opamp
xbias   vdda vss en ibias nbias                       bias
cwire_ain   front_ain vss 80f   $ estimated wire load, op-amp to comparator
cwire_ibias ibias     vss 30f   $ estimated wire load
cwire_nbias nbias     vss 30f   $ estimated wire load
cwire_vtop  vtop      vss 40f   $ estimated wire load

* comparator input on front_ain
xfront_core vdda vss nbias front_ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk front_cmp
+           front_vdac sar_core
cwire_front_cmp front_cmp vss 15f   $ estimated wire load

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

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
save cmp vdac ain front_ain vdda supply xdut.xcomparator.gate1 xdut.xcomparator.gate2
+    xdut.xcomparator.pre1 xdut.xcomparator.pre2 xdut.xcomparator.strobe

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

* converted code from the front end
op
let code = floor(1024 * v(front_ain) / v(vdda))
let supply_v = v(supply)
set code = "$&code"
set supply_v = "$&supply_v"
echo "code = $code"
echo "supply_v = $supply_v"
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

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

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

* amplifying phase: operating point with the clock high
* The auto-zero switches are off, as in the real amplifying phase. Left
* floating, the gates would take their DC from junction leakage, which at
* ss_cold puts the tail in triode, so tabard/noise.py ties each gate to its
* own drain through 1 GOhm without noise. Both pair devices must keep the
* auto-zero's gm.
alterparam clock_high = 0
reset
op
let gm_zero1 = @m.xdut.xcomparator.xmp1.msky130_fd_pr__nfet_01v8[gm]
let gm_zero2 = @m.xdut.xcomparator.xmp2.msky130_fd_pr__nfet_01v8[gm]
set gm_zero1 = "$&gm_zero1"
set gm_zero2 = "$&gm_zero2"
destroy all
alterparam clock_high = 1
reset
op
let gm_ratio1 = @m.xdut.xcomparator.xmp1.msky130_fd_pr__nfet_01v8[gm] / $gm_zero1
let gm_ratio2 = @m.xdut.xcomparator.xmp2.msky130_fd_pr__nfet_01v8[gm] / $gm_zero2
let gate_error1 = abs(v(xdut.xcomparator.gate1) - v(xdut.xcomparator.pre1))
let gate_error2 = abs(v(xdut.xcomparator.gate2) - v(xdut.xcomparator.pre2))
let gm_ratio = gm_ratio1
if abs(gm_ratio2 - 1) > abs(gm_ratio1 - 1)
  let gm_ratio = gm_ratio2
end
let gate_error_mv = 1e3 * gate_error1
if gate_error2 > gate_error1
  let gate_error_mv = 1e3 * gate_error2
end
echo "gm_ratio = $&gm_ratio"
echo "gate_error_mv = $&gate_error_mv"
let gm_error = abs(gm_ratio - 1)
if gm_error > 0.02
  echo "cmp_noise: the amplifying phase's operating point is not the auto-zero's"
  quit 1
end
destroy all

* amplifying phase: corner of the hold
* The hold turns the coupling into a high pass. Its corner, where the gate
* difference falls 3 dB below its level at 1 MHz, must stay a decade below
* the 1 MHz where the noise integral starts.
ac dec 20 1 1g
let transfer = mag((v(xdut.xcomparator.gate1) - v(xdut.xcomparator.gate2))
+                  / (v(ain) - v(vdac)))
let transfer_band = -1
let hold_corner_hz = -1
meas ac transfer_band find transfer at = 1meg
let hold_level = 0.7071 * transfer_band
meas ac hold_corner_hz when transfer = $&hold_level rise = 1
if transfer_band <= 0
  echo "cmp_noise: no coupling at 1 MHz in the amplifying phase"
  quit 1
end
if hold_corner_hz <= 0
  echo "cmp_noise: the gates' hold has no corner below 1 MHz"
  quit 1
end
if hold_corner_hz > 1e5
  echo "cmp_noise: the gates' hold conducts within the noise band"
  quit 1
end
destroy all

* amplifying phase: preamplifier output over its own bandwidth
noise v(preamp) vain dec 20 1meg 100g
setplot noise2
let amplify_mv = onoise_total * 1e3 / ($coupling * $preamp_gain)
echo "amplify_mv = $&amplify_mv"

* one decision, referred to the input
let cmp_noise_mv = sqrt($frozen_mv^2 + amplify_mv^2)
echo "cmp_noise_mv = $&cmp_noise_mv"
set cmp_noise_mv = "$&cmp_noise_mv"
destroy all

* ---------------------------------------------------------------------------
* Code noise
* ---------------------------------------------------------------------------

* front end at ain
* One .noise of the closed loop of bridge, gain network and op-amp, driving
* its real load, gives the loop's own bandwidth. The span starts at 10 Hz,
* for readings repeated at up to 10 Hz: slower flicker is common to
* neighbouring readings and reads as offset. ain_flicker_mv and the density
* at 10 Hz show how little the bound moves the total. vain is only the
* reference that .noise asks for; tabard/noise.py reads each device's share
* from ain_devices.txt.
set ain_low_hz = 10
set ain_high_hz = 1e10
echo "ain_span_low_hz = $ain_low_hz"
echo "ain_span_high_hz = $ain_high_hz"
noise v(front_ain) vain dec 20 $ain_low_hz $ain_high_hz 1
setplot noise1
let ain_density_low_nv = onoise_spectrum[0] * 1e9
echo "ain_density_low_nv = $&ain_density_low_nv"
setplot noise2
let ain_noise_mv = onoise_total * 1e3
echo "ain_noise_mv = $&ain_noise_mv"
print all > ain_devices.txt

* one conversion, input-referred, at the corner's supply
let code_noise_lsb = sqrt(ain_noise_mv^2 + $cmp_noise_mv^2) / (1e3 * $supply_v / 1024)
echo "code_noise_lsb = $&code_noise_lsb"
.endc
.end
