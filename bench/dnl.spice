dnl    static codes of the R-2R ladder
.include ../ip/sar_core.spice
.include ../ip/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* dnl.spice    static ladder codes around the major carries
* ---------------------------------------------------------------------------

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vground vss 0 0

* code set by the bit sources, one operating point a code
vd9 din9 0 0
vd8 din8 0 0
vd7 din7 0 0
vd6 din6 0 0
vd5 din5 0 0
vd4 din4 0 0
vd3 din3 0 0
vd2 din2 0 0
vd1 din1 0 0
vd0 din0 0 0
vclock clock_in 0 pwl(0 0 1u 0)

* input buffers
xbuffer9 din9 vss vss vdda vdda d9 sky130_fd_sc_hd__buf_2
xbuffer8 din8 vss vss vdda vdda d8 sky130_fd_sc_hd__buf_2
xbuffer7 din7 vss vss vdda vdda d7 sky130_fd_sc_hd__buf_2
xbuffer6 din6 vss vss vdda vdda d6 sky130_fd_sc_hd__buf_2
xbuffer5 din5 vss vss vdda vdda d5 sky130_fd_sc_hd__buf_2
xbuffer4 din4 vss vss vdda vdda d4 sky130_fd_sc_hd__buf_2
xbuffer3 din3 vss vss vdda vdda d3 sky130_fd_sc_hd__buf_2
xbuffer2 din2 vss vss vdda vdda d2 sky130_fd_sc_hd__buf_2
xbuffer1 din1 vss vss vdda vdda d1 sky130_fd_sc_hd__buf_2
xbuffer0 din0 vss vss vdda vdda d0 sky130_fd_sc_hd__buf_2
xbufferc clock_in vss vss vdda vdda cmp_clk sky130_fd_sc_hd__buf_2

* ain at mid-supply
xrtop vdda ain vss sky130_fd_pr__res_high_po w=0.69 l=40
xrbottom ain vss vss sky130_fd_pr__res_high_po w=0.69 l=40
cain ain vss 1.5p

* comparator bias from the beta multiplier, its ibias output loaded by the op-amp's diode
ven en_in 0 {vdd}
xbuffer_en en_in vss vss vdda vdda en sky130_fd_sc_hd__buf_2
xbias      vdda vss en ibias nbias bias
xdiode     ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_nbias nbias vss 30f   $ estimated wire load

* device under test
xdut vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac sar_core
xload cmp vss vss vdda vdda cmp_b sky130_fd_sc_hd__inv_2

* Sources are stepped with alter, so the circuit is parsed once.
.csparam supply = {vdd}
.option klu

.control
save vdac vdda
echo "" > vdac.txt
foreach code 0 63 64 127 128 255 256 511 512 1023
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter @vd$bit[dc] = $&level
  end
  op
  let vdac_level = v(vdac)
  let vdda_level = v(vdda)
  echo "$code $&vdac_level $&vdda_level" >> vdac.txt
  destroy all
end
.endc
.end
