* ---------------------------------------------------------------------------
* opamp.spice    two-stage Miller op-amp
* ---------------------------------------------------------------------------
.subckt opamp vdda vss ibias inp inn out

* bias mirror
XMB  ibias  ibias  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=32  l=2   nf=8  ad=4.64  as=5.8   pd=34.32 ps=42.9    $ lvt keeps the diode drop near 0.8 V at ss_cold
XMT  tail   ibias  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=160 l=2   nf=40 ad=23.2  as=24.36 pd=171.6 ps=180.2   $ 50 uA tail, for a crossover above 2 MHz at every corner
XMS  out    ibias  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=128 l=2   nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9   $ 40 uA second stage

* input pair
XM1  drain1 inp    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=120 l=1   nf=6  ad=17.4  as=23.2  pd=121.7 ps=162.3   $ small gate: its capacitance against R1 must sit far above the crossover; 150 mV tail headroom at ss_cold
XM2  drain2 inn    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=120 l=1   nf=6  ad=17.4  as=23.2  pd=121.7 ps=162.3

* input pair cascodes
* Their gates sit on the mirror node, so both pair drains stay one gate drop above it and the pair
* keeps 0.18 V across it at ss_cold. Each has its own well: body effect would take that margin.
XM1C first  mirror drain1 drain1 sky130_fd_pr__pfet_01v8_lvt w=80  l=1   nf=4  ad=11.6  as=17.4  pd=81.16 ps=121.7   $ small gates, the mirror node sets a doublet near the crossover
XM2C mirror mirror drain2 drain2 sky130_fd_pr__pfet_01v8_lvt w=80  l=1   nf=4  ad=11.6  as=17.4  pd=81.16 ps=121.7

* first stage load
* The load's threshold mismatch reaches the input scaled by gm3/gm1, a ratio that falls by a tenth
* from 27 to 125 C. Keep the area: at 16 by 2 um this term alone gave 0.08 mV sigma of offset drift,
* and at 40 by 5 um with 20 uA a side the drift reached 0.18 mV.
XM3  mirror mirror vss    vss    sky130_fd_pr__nfet_01v8     w=80  l=5   nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9   $ moderate inversion, gate low enough for the cascodes
XM4  first  mirror vss    vss    sky130_fd_pr__nfet_01v8     w=80  l=5   nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9

* second stage
XM6  out    first  vss    vss    sky130_fd_pr__nfet_01v8     w=64  l=2   nf=16 ad=9.28  as=10.44 pd=68.64 ps=77.22   $ short L for the second pole; 1.25 uA a square, below the load mirror's 1.56

* compensation, MIM bottom plate on the output
XRZ  first  zero   vss       sky130_fd_pr__res_high_po   w=1.41 l=40                                                $ about 9.7 kOhm, puts the zero in the left half plane
XCC  zero   out              sky130_fd_pr__cap_mim_m3_1  w=36 l=18   $ about 1.3 pF, crossover of 2.3 to 4.6 MHz over the corners, code noise under 0.8 LSB at ff_hot

* wire loads
cwire_tail   tail   vss 10f   $ estimated wire load
cwire_drain1 drain1 vss 5f    $ estimated wire load
cwire_drain2 drain2 vss 5f    $ estimated wire load
cwire_first  first  vss 10f   $ estimated wire load
cwire_mirror mirror vss 5f    $ estimated wire load
cwire_out    out    vss 20f   $ estimated wire load

.ends opamp
