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
* kickback as it does in the 62.5 ns reset phase at 8 MHz.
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
save cmp vdac

* codes nearest 0.69, 0.3, 0.5, 0.9, 1.1 and 1.35 V at 1.8 V; 0.69 V first,
* the reference of the others
set change = 0
foreach code 393 171 284 512 626 768
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alterparam bit$bit = $&level
  end

  * static vdac with the comparator in reset
  reset
  op
  let vdac_static = v(vdac)
  let vdda_static = v(vdda)
  let common_mode = 1e3 * vdac_static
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
    echo "cmp_offset: offset at code $code outside the search range"
    quit 1
  end
  echo "offset_mv_at_code_$code = $&offset_at"
  if $code = 393
    set reference = "$&offset_at"
  end
  let change = abs(offset_at - $reference)
  if change > $change
    set change = "$&change"
  end
end

let offset_mv = $reference
let offset_change_mv = $change
echo "offset_mv = $&offset_mv"
echo "offset_change_mv = $&offset_change_mv"
.endc
.end
