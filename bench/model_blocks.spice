* ---------------------------------------------------------------------------
* model_blocks.spice    block runs that give the model's parameters
* ---------------------------------------------------------------------------
* Included by tabard/model.py after the corner's header, the cells and the
* kit's standard cells. Every block is one instance in this one deck, so that
* a mismatch sample gives the model one consistent channel.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vdda_src vdda_src 0    {vdd}
Rdda     vdda_src vdda 0.5
Rss      vss      0    0.5
Vbench   vbench   0    {vdd}

* ---------------------------------------------------------------------------
* Digital inputs
* ---------------------------------------------------------------------------

.param bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param ain_level=0.9 strobe=2n edge=0.2n

Ven_src   en_src    0 {vdd}
Vclk_src  clock_in  0 pwl(0 0 {strobe} 0 {strobe+edge} {vdd})
Vd9       din9      0 {bit9*vdd}
Vd8       din8      0 {bit8*vdd}
Vd7       din7      0 {bit7*vdd}
Vd6       din6      0 {bit6*vdd}
Vd5       din5      0 {bit5*vdd}
Vd4       din4      0 {bit4*vdd}
Vd3       din3      0 {bit3*vdd}
Vd2       din2      0 {bit2*vdd}
Vd1       din1      0 {bit1*vdd}
Vd0       din0      0 {bit0*vdd}

Xbuf_en   en_src   0 0 vbench vbench en      sky130_fd_sc_hd__buf_2
Xbuf_clk  clock_in 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2
Xbuf_d9   din9     0 0 vbench vbench d9      sky130_fd_sc_hd__buf_2
Xbuf_d8   din8     0 0 vbench vbench d8      sky130_fd_sc_hd__buf_2
Xbuf_d7   din7     0 0 vbench vbench d7      sky130_fd_sc_hd__buf_2
Xbuf_d6   din6     0 0 vbench vbench d6      sky130_fd_sc_hd__buf_2
Xbuf_d5   din5     0 0 vbench vbench d5      sky130_fd_sc_hd__buf_2
Xbuf_d4   din4     0 0 vbench vbench d4      sky130_fd_sc_hd__buf_2
Xbuf_d3   din3     0 0 vbench vbench d3      sky130_fd_sc_hd__buf_2
Xbuf_d2   din2     0 0 vbench vbench d2      sky130_fd_sc_hd__buf_2
Xbuf_d1   din1     0 0 vbench vbench d1      sky130_fd_sc_hd__buf_2
Xbuf_d0   din0     0 0 vbench vbench d0      sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

* Ammeters between the bridge and the gain network. Stepping the two input
* ones by a few mV gives a second point on each half bridge's line, hence
* its Thevenin voltage and resistance.
.param probe=0
Vprobe_top vtop     vtop_gain 0
Vprobe_p   bp       bp_gain   {probe}
Vprobe_n   bn       bn_gain   {probe}
Vprobe_fb  ain      fb        0

Xbridge vdda vss en vtop bp bn                                     bridge
Xgain   vtop_gain vss bp_gain bn_gain sum_n sum_p fb               gain_network
Xopamp  vdda vss ibias sum_p sum_n ain                             opamp
Xbias   vdda vss en ibias nbias                                    bias

* comparator input that ain drives in the channel
Xain_load ain vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* Converter
* ---------------------------------------------------------------------------

* ain of the core: amplifier output resistance and its load capacitor
Vain      ain_source 0 {ain_level}
Xrain     ain_source core_ain sky130_fd_pr__res_generic_po w=5 l=5
Xcain     core_ain vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

Xcore vdda vss nbias core_ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac sar_core
Xload cmp 0 0 vbench vbench cmp_b sky130_fd_sc_hd__inv_2

* wire loads of the top cell
cwire_nbias   nbias   vss 30f   $ estimated wire load, bias to comparator
cwire_cmp     cmp     vss 15f   $ estimated wire load
cwire_cmp_clk cmp_clk vss 15f   $ estimated wire load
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

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

* Sources are stepped with alter, so the circuit is parsed once. KLU takes
* a quarter off each transient step here.
.csparam supply = {vdd}
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* front end over die temperature, probes at 0 and stepped
foreach step 0 1
  let probe_value = $step * 10e-3
  alter @Vprobe_p[dc] = $&probe_value
  alter @Vprobe_n[dc] = $&probe_value
  dc temp -40 125 $model_front_step
  set front_file = "front_$step"
  wrdata $front_file v(vdda) v(vss) v(vtop) v(bp) v(bn) v(sum_p) v(sum_n) v(ain) v(xgain.mid)
+        i(Vprobe_top) i(Vprobe_p) i(Vprobe_n) i(Vprobe_fb)

  * codes that the front end asks for, read between its points
  if $step = 0
    let ratio = (v(ain) - v(vss)) / (v(vdda) - v(vss))
    set model_codes = ( )
    foreach temperature $model_temperatures
      let position = ($temperature + 40) / $model_front_step
      let lower = floor(position)
      if lower gt length(ratio) - 2
        let lower = length(ratio) - 2
      end
      let fraction = position - lower
      let code = floor(1024 * (ratio[lower] + fraction * (ratio[lower + 1] - ratio[lower])))
      set model_codes = ( $model_codes "$&code" )
    end
  end
  destroy all
end
alter @Vprobe_p[dc] = 0
alter @Vprobe_n[dc] = 0

* ladder levels at code 0 and each single bit, comparator in reset
foreach temperature $model_ladder_temperatures
  option temp = $temperature
  foreach code 0 1 2 4 8 16 32 64 128 256 512
    foreach bit 9 8 7 6 5 4 3 2 1 0
      let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
      alter @Vd$bit[dc] = $&level
    end
    op
    let ladder_ratio = (v(vdac) - v(vss)) / (v(vdda) - v(vss))
    echo "ladder $temperature $code $&ladder_ratio"
    destroy all
  end
end

* comparator offset at the code that each temperature converts, found by
* bisection on core_ain - vdac from a settled reset; after the first
* temperature the search narrows about the offset found there
save cmp vdac $model_o1 $model_o2

* Each transient stops once the StrongARM has split and cmp has followed;
* the operating point is the settled reset, so cmp_clk rises 2 ns in. The
* stops hold because the trials alter sources without a reset.
let split = supply / 2
let rail_high = 0.9 * supply
let rail_low = 0.1 * supply
stop when v($model_o1) lt $&split when v($model_o2) gt $&rail_high when v(cmp) gt $&rail_high
stop when v($model_o2) lt $&split when v($model_o1) gt $&rail_high when v(cmp) lt $&rail_low

let count = 1
foreach temperature $model_temperatures
  option temp = $temperature
  set code = $model_codes[$&count]
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter @Vd$bit[dc] = $&level
  end

  op
  let vdac_static = v(vdac)
  set level = "$&vdac_static"
  destroy all

  * 27 C over the first window, the ends over a narrow one about the offset
  * found there; a result at a window's edge is searched again over the
  * wide window, and one at its edge fails in tabard/model.py
  if count = 1
    let center = 0
    let half = $model_search_half
    let remaining_steps = $model_search_steps
  else
    let center = first_offset
    let half = $model_track_half
    let remaining_steps = $model_track_steps
  end
  set searching = 1
  while $searching = 1
    let low_value = center - half
    let high_value = center + half
    set low = "$&low_value"
    set high = "$&high_value"
    echo "search $temperature $low $high"
    let remaining = remaining_steps
    let highs = 0
    while remaining gt 0
      let middle = ($low + $high) / 2
      let ain_value = $level + middle
      alter @Vain[dc] = $&ain_value
      tran $model_step $model_stop 0 $model_step
      let last = length(v(cmp)) - 1
      let decision = v(cmp)[last]
      let o1_end = v($model_o1)[last]
      let o2_end = v($model_o2)[last]
      set latched = 0
      if o1_end lt split and o2_end gt rail_high and decision gt rail_high
        set latched = 1
      end
      if o2_end lt split and o1_end gt rail_high and decision lt rail_low
        set latched = 1
      end
      if $latched = 0
        echo "model blocks: no latched decision at $temperature C"
        quit 1
      end
      if decision gt split
        set high = "$&middle"
        let highs = highs + 1
      else
        set low = "$&middle"
      end
      destroy all
      let remaining = remaining - 1
    end
    set searching = 0
    if highs = 0 or highs = remaining_steps
      if half lt $model_wide_half
        let center = 0
        let half = $model_wide_half
        let remaining_steps = $model_wide_steps
        set searching = 1
      end
    end
  end
  echo "comparator $temperature $code $low $high"
  if count = 1
    let first_offset = ($low + $high) / 2
  end
  let count = count + 1
end
.endc
