cmp_offset    comparator offset against input common mode
.include ../ip/sar_core.spice
.include ../ip/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* cmp_offset.spice    offset against vdac at six ladder codes
* ---------------------------------------------------------------------------

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vss 0 0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* A static code sets the common mode on vdac. Each run starts settled in
* reset, strobes once and reads the decision, so the ladder recovers from the
* kickback as it does in the 62.5 ns reset phase at 8 MHz. The operating
* point is the settled reset, so cmp_clk can rise 2 ns into the run.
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

* comparator bias from the beta multiplier, its ibias output loaded by the op-amp's diode
ven en_in 0 {vdd}
xbuffer_en en_in vss vss vdda vdda en sky130_fd_sc_hd__buf_2
xbias      vdda vss en ibias nbias bias
xdiode     ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_nbias nbias vss 30f   $ estimated wire load

* device under test
xdut  vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac sar_core
xload cmp vss vss vdda vdda cmp_b sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* KLU takes 10 to 20% off the time a step takes on this netlist.
.option klu

.control
save cmp vdac vdda xdut.xcomparator.o1 xdut.xcomparator.o2

* codes nearest 0.69, 0.3, 0.5, 0.9, 1.1 and 1.35 V at 1.8 V; 0.69 V first,
* the reference of the others
set change = 0
set run_time = 0
foreach code 393 171 284 512 626 768
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alterparam bit$bit = $&level
  end

  * static vdac with the comparator in reset
  reset
  op
  let vdac_static = v(vdac)
  let common_mode = 1e3 * vdac_static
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
  * The reference code is searched over 10.24 mV about zero and the others
  * over 2.56 mV about the reference, beyond the 2.0 mV row. An offset at a
  * window's edge is searched again over 40.96 mV. All three windows split
  * into one grid of 40 uV.
  if $code = 393
    set center = 0
    set half = 10.24e-3
    set steps = 9
  else
    set center = "$reference_low"
    set half = 2.56e-3
    set steps = 7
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
        echo "cmp_offset: no latched decision at code $code"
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
        echo "cmp_offset: offset at code $code outside the search range"
        quit 1
      end
      set center = 0
      set half = 40.96e-3
      set steps = 11
      set searching = 1
    end
  end

  let offset_at = 1e3 * ($low + $high) / 2
  echo "offset_mv_at_code_$code = $&offset_at"
  if $code = 393
    set reference = "$&offset_at"
    set reference_low = "$low"
  end
  let change = abs(offset_at - $reference)
  if change > $change
    set change = "$&change"
  end
end

let offset_mv = $reference
let offset_abs_mv = abs($reference)
let offset_change_mv = $change
let run_ns = $run_time
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "offset_change_mv = $&offset_change_mv"
echo "run_ns = $&run_ns"
.endc
.end
