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

* code sequence, 150 ns a code: 0 63 64 127 128 255 256 511 512 1023
.param t0=0.2n t1=150n t2=300n t3=450n t4=600n t5=750n t6=900n t7=1050n t8=1200n t9=1350n
vd9 din9 0 pwl(0 0 {t8} 0 {t8+0.2n} {vdd})
vd8 din8 0 pwl(0 0 {t6} 0 {t6+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd7 din7 0 pwl(0 0 {t4} 0 {t4+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd6 din6 0 pwl(0 0 {t2} 0 {t2+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd5 din5 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd4 din4 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd3 din3 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd2 din2 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd1 din1 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
vd0 din0 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t2} {vdd} {t2+0.2n} 0 {t3} 0 {t3+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0 {t5} 0 {t5+0.2n} {vdd} {t6} {vdd} {t6+0.2n} 0 {t7} 0 {t7+0.2n} {vdd} {t8} {vdd} {t8+0.2n} 0 {t9} 0 {t9+0.2n} {vdd})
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

.control
save vdac vdda
tran 0.1n 1.5u 0 0.1n

* sample each code 2 ns before the next one is applied
meas tran vdac_0 find v(vdac) at=148n
meas tran vdda_0 find v(vdda) at=148n
meas tran vdac_63 find v(vdac) at=298n
meas tran vdda_63 find v(vdda) at=298n
meas tran vdac_64 find v(vdac) at=448n
meas tran vdda_64 find v(vdda) at=448n
meas tran vdac_127 find v(vdac) at=598n
meas tran vdda_127 find v(vdda) at=598n
meas tran vdac_128 find v(vdac) at=748n
meas tran vdda_128 find v(vdda) at=748n
meas tran vdac_255 find v(vdac) at=898n
meas tran vdda_255 find v(vdda) at=898n
meas tran vdac_256 find v(vdac) at=1048n
meas tran vdda_256 find v(vdda) at=1048n
meas tran vdac_511 find v(vdac) at=1198n
meas tran vdda_511 find v(vdda) at=1198n
meas tran vdac_512 find v(vdac) at=1348n
meas tran vdda_512 find v(vdda) at=1348n
meas tran vdac_1023 find v(vdac) at=1498n
meas tran vdda_1023 find v(vdda) at=1498n
echo "0 $&vdac_0 $&vdda_0" > vdac.txt
echo "63 $&vdac_63 $&vdda_63" >> vdac.txt
echo "64 $&vdac_64 $&vdda_64" >> vdac.txt
echo "127 $&vdac_127 $&vdda_127" >> vdac.txt
echo "128 $&vdac_128 $&vdda_128" >> vdac.txt
echo "255 $&vdac_255 $&vdda_255" >> vdac.txt
echo "256 $&vdac_256 $&vdda_256" >> vdac.txt
echo "511 $&vdac_511 $&vdda_511" >> vdac.txt
echo "512 $&vdac_512 $&vdda_512" >> vdac.txt
echo "1023 $&vdac_1023 $&vdda_1023" >> vdac.txt
.endc
.end
