cmp_offset_drift    comparator offset over die temperature at the converted code
.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* cmp_offset_drift.spice    offset drift from 27 C at the converted code
* ---------------------------------------------------------------------------

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vss 0 0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* At each die temperature the front end's operating point gives the code that
* the channel converts, and a static code sets vdac there. Each run starts
* settled in reset, strobes once and reads the decision.
.param bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param ain_level=0.9 strobe=20n edge=0.2n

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
vclock clock_in 0 pwl(0 0 {strobe} 0 {strobe+edge} {vdd})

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
vain  ain_source 0 {ain_level}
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

.control
save cmp vdac front_ain vdda

* 27 C first, the reference of the two ends
set drift = 0
foreach temperature 27 -40 125
  let temperature_value = $temperature
  option temp = $&temperature_value
  set label = room
  if temperature_value < 0
    set label = cold
  end
  if temperature_value > 100
    set label = hot
  end

  * converted code from the front end
  reset
  option temp = $&temperature_value
  op
  let code = floor(1024 * v(front_ain) / v(vdda))
  set code = "$&code"
  destroy all
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alterparam bit$bit = $&level
  end

  * static vdac with the comparator in reset
  reset
  option temp = $&temperature_value
  op
  let vdac_static = v(vdac)
  set level = "$&vdac_static"
  destroy all

  * bisection on ain - vdac to 20 uV
  set low = -40e-3
  set high = 40e-3
  repeat 12
    let middle = ($low + $high) / 2
    let ain_level = $level + middle
    alterparam ain_level = $&ain_level
    reset
    option temp = $&temperature_value
    tran 0.1n 90n 0 0.1n
    let decision = v(cmp)[length(v(cmp)) - 1]
    if decision > 0.9
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
  end

  let offset_at = 1e3 * ($low + $high) / 2
  if abs(offset_at) > 39.9
    echo "cmp_offset_drift: offset at $temperature C outside the search range"
    quit 1
  end
  echo "code_$label = $code"
  echo "offset_mv_$label = $&offset_at"
  if temperature_value = 27
    set reference = "$&offset_at"
  end
  let change = abs(offset_at - $reference)
  if change > $drift
    set drift = "$&change"
  end
end

let offset_drift_mv = $drift
echo "offset_drift_mv = $&offset_drift_mv"
.endc
.end
