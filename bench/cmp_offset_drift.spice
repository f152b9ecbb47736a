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
* settled in reset, strobes once and reads the decision. The operating point
* is the settled reset, so cmp_clk can rise 2 ns into the run.
.param bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param ain_level=0.9 strobe=2n edge=0.2n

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

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* KLU takes 10 to 20% off the time a step takes on this netlist.
.option klu

.control
save cmp vdac front_ain vdda xdut.xcomparator.o1 xdut.xcomparator.o2

* 27 C first, the reference of the two ends
set drift = 0
set run_time = 0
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
  let split = v(vdda) / 2
  let rail_high = 0.9 * v(vdda)
  let rail_low = 0.1 * v(vdda)
  set level = "$&vdac_static"
  set split = "$&split"
  set rail_high = "$&rail_high"
  set rail_low = "$&rail_low"
  destroy all

  * end of run at the latched decision
  * A run stops once the StrongARM has split and cmp has followed (o1 low
  * sets cmp high), 4 to 30 ns after the strobe; one not latched 100 ns
  * after cmp_clk fails the bench. A reset clears these stops, so the
  * trials alter vain instead.
  stop when v(xdut.xcomparator.o1) lt $split when v(xdut.xcomparator.o2) gt $rail_high when v(cmp) gt $rail_high
  stop when v(xdut.xcomparator.o2) lt $split when v(xdut.xcomparator.o1) gt $rail_high when v(cmp) lt $rail_low

  * search window
  * 27 C is searched over 10.24 mV about zero and the ends over 1.28 mV
  * about it, beyond the 1.0 mV row. An offset at a window's edge is
  * searched again over 40.96 mV. All three windows split into one grid of
  * 40 uV.
  if temperature_value = 27
    set center = 0
    set half = 10.24e-3
    set steps = 9
  else
    set center = "$reference_low"
    set half = 1.28e-3
    set steps = 6
  end

  * bisection on ain - vdac
  set searching = 1
  while $searching = 1
    let low = $center - $half
    let high = $center + $half
    set low = "$&low"
    set high = "$&high"
    set highs = 0
    set trial = 0
    while $trial lt $steps
      let middle = ($low + $high) / 2
      let ain_level = $level + middle
      alter vain dc = $&ain_level

      * A stopped run ends with "pause requested", or with "Too many
      * iterations without convergence" left from the gmin stepping of its
      * operating point; its points are valid either way.
      tran 0.1n 102n 0 0.1n

      let last = length(v(cmp)) - 1
      let decision = v(cmp)[last]
      let o1_end = v(xdut.xcomparator.o1)[last]
      let o2_end = v(xdut.xcomparator.o2)[last]
      set latched = 0
      if o1_end lt $split and o2_end gt $rail_high and decision gt $rail_high
        set latched = 1
      end
      if o2_end lt $split and o1_end gt $rail_high and decision lt $rail_low
        set latched = 1
      end
      if $latched = 0
        echo "cmp_offset_drift: no latched decision at $temperature C"
        quit 1
      end

      let run_time = 1e9 * time[last]
      if run_time gt $run_time
        set run_time = "$&run_time"
      end

      if decision gt $split
        set high = "$&middle"
        let highs = $highs + 1
        set highs = "$&highs"
      else
        set low = "$&middle"
      end
      let trial = $trial + 1
      set trial = "$&trial"
      destroy all
    end

    * offset at a window edge
    set searching = 0
    if $highs = 0 or $highs = $steps
      if $half = 40.96e-3
        echo "cmp_offset_drift: offset at $temperature C outside the search range"
        quit 1
      end
      set center = 0
      set half = 40.96e-3
      set steps = 11
      set searching = 1
    end
  end

  let offset_at = 1e3 * ($low + $high) / 2
  echo "code_$label = $code"
  echo "offset_mv_$label = $&offset_at"
  if temperature_value = 27
    set reference = "$&offset_at"
    set reference_low = "$low"
  end
  let change = abs(offset_at - $reference)
  if change > $drift
    set drift = "$&change"
  end
end

let offset_drift_mv = $drift
let run_ns = $run_time
echo "offset_drift_mv = $&offset_drift_mv"
echo "run_ns = $&run_ns"
.endc
.end
