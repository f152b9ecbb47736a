* ---------------------------------------------------------------------------
* bias.spice    beta-multiplier bias with start-up
* ---------------------------------------------------------------------------
.subckt bias vdda vss en ibias nbias

* enable
XMI1 en_b  en    vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 en_b  en    vdda vdda sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, K = 4
XM1  nbias nbias vss  vss  sky130_fd_pr__nfet_01v8     w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16   $ moderate inversion keeps the resistor small
XM2  pbias nbias deg  vss  sky130_fd_pr__nfet_01v8     w=32 l=2 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
XRS  deg   vss   vss       sky130_fd_pr__res_high_po   w=1.41 l=30                                       $ about 7.4 kOhm, sets 10 uA at tt
XM3  pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XM4  nbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* output
XM5  ibias nbias vss  vss  sky130_fd_pr__nfet_01v8     w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16   $ copy of XM1, long L holds the ratio at the higher drain voltage

* start-up
XMU  start en_b  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, under 1 uA at every corner
XMD  start nbias vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1   ad=1.16   as=1.16   pd=8.58 ps=8.58   $ pulls start low once the mirror conducts
XMK  start en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ  pbias start nbias vss sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ feeds the diode until start falls

* disable clamps
XMCN nbias en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP pbias en    vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cwire_nbias nbias vss 10f   $ estimated wire load
cwire_pbias pbias vss 10f   $ estimated wire load
cwire_start start vss 5f    $ estimated wire load

.ends bias
