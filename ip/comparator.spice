* ---------------------------------------------------------------------------
* comparator.spice    auto-zeroed coupled preamplifier, StrongARM and SR latch
* ---------------------------------------------------------------------------
.subckt comparator vdda vss nbias inp inn clk out

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------

* clock buffers
XMC1  clk_b      clk        vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMC2  clk_b      clk        vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMC3  clk_d      clk_b      vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMC4  clk_d      clk_b      vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* release delay
* plate1 must leave inn only once the gates float. Otherwise the switch's
* charge, which moves with the common mode, is stored on the coupling
* capacitor. Four stages, each loaded by 15 to 35 fF of drawn wiring, keep
* the two apart. Long devices here took 2 ns a stage on that wiring.
XMD1  delay0_b   clk_d      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, the drawn wiring sets the delay
XMD2  delay0_b   clk_d      vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3  delay0     delay0_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4  delay0     delay0_b   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5  delay1_b   delay0     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6  delay1_b   delay0     vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7  delay1     delay1_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8  delay1     delay1_b   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplify delay
XRA   connect    amplify_rc vss       sky130_fd_pr__res_high_po  w=0.35 l=50                                 $ about 47 kOhm
XCA   amplify_rc vss                  sky130_fd_pr__cap_mim_m3_1 w=2.2  l=2.2                                $ about 11 fF, RC near 0.5 ns
XMD9  amplify_b  amplify_rc vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L limits the crowbar current of the slow edge
XMD10 amplify_b  amplify_rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe delay
* The strobe waits for the preamplifier to settle. Its delay is a high_po
* resistor and a MIM capacitor like the preamplifier's own time constant, so
* the two follow each other over the corners. It also waits for vdac: in
* auto-zero both plates load the ladder, and the gates' common mode they
* drag along relaxes through the preamplifier's loads for tens of ns.
XRD   connect    delay_rc   vss       sky130_fd_pr__res_high_po  w=0.35 l=74                                 $ a load resistor's copy
XCD   delay_rc   vss                  sky130_fd_pr__cap_mim_m3_1 w=10   l=10                                 $ about 200 fF with 34 fF of wiring, five preamplifier time constants
XMDR  delay_rc   clk_b      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ empties the capacitor in the auto-zero phase
XMD13 delay3_b   delay_rc   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L limits the crowbar current of the slow edge
XMD14 delay3_b   delay_rc   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD15 delay3     delay3_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD16 delay3     delay3_b   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* connect, clk_d and delay1
XMK1  connect_b  clk_d      nand1 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2  nand1      delay1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK3  connect_b  clk_d      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK4  connect_b  delay1     vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK5  connect    connect_b  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ connect carries about 80 fF of drawn wiring
XMK6  connect    connect_b  vdda  vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* hold, delay0 and amplify_b
XMJ1  hold_b     delay0     nand3 vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ2  nand3      amplify_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ3  hold_b     delay0     vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ4  hold_b     amplify_b  vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ5  hold       hold_b     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ hold and hold_b carry about 40 fF each
XMJ6  hold       hold_b     vdda  vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* strobe, clk_d and delay3
XMT1  strobe_b   clk_d      nand2 vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMT2  nand2      delay3     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMT3  strobe_b   clk_d      vdda  vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMT4  strobe_b   delay3     vdda  vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMT5  strobe     strobe_b   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMT6  strobe     strobe_b   vdda  vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------

* While clk is low both plates face inn and each preamplifier gate is tied
* to its own drain, so the pair sits at one operating point whatever the
* input common mode and its offset is stored on the coupling capacitors.
* Then the gates float, plate1 leaves inn for inp, and gate1 - gate2
* follows inp - inn.
XCI1  gate1      plate1               sky130_fd_pr__cap_mim_m3_1 w=7   l=7     $ about 100 fF, sets the sampled kT/C of the auto-zero
XCI2  gate2      plate2               sky130_fd_pr__cap_mim_m3_1 w=7   l=7

* plate1 to inn while delay1 is low
XMA1  plate1     delay1_b   inn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ low Vt, the gate still opens at mid-supply at ss_cold
XMA2  plate1     delay1     inn  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ shortest lvt PMOS

* plate1 to inp while connect is high
XMB1  plate1     connect    inp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2  plate1     connect_b  inp  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate2 to inn through copies of plate1's two switches
* Both plates float over the same interval and take the same switch charge
* and clock coupling, and only plate1 moves to inp.
XMA3  plate2     delay1_b   inn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of XMA1
XMA4  plate2     delay1     inn  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3  plate2     connect    inn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of XMB1, onto inn
XMB4  plate2     connect_b  inn  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero while clk is low
XMQ1  gate1      clk_b      pre1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ both ends sit at 1.0 to 1.2 V, so its charge does not move with the input
XMQ2  gate1      clk_d      pre1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3  gate2      clk_b      pre2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ4  gate2      clk_d      pre2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The preamplifier keeps the latch's kickback off the floating gates. Driven
* straight, the StrongARM pair kicked them by about 150 mV.

* tail bias
* The tail mirrors the beta multiplier's diode, so that gm follows 1/Rs and
* the gain gm RL is a ratio of two high_po resistors. en low clamps nbias
* and leaves the comparator without current.
XRB   nbias      bias_tail  vss       sky130_fd_pr__res_high_po  w=0.35 l=110                                $ about 100 kOhm, filter against kickback into the bias
XCB   bias_tail  vss                  sky130_fd_pr__cap_mim_m3_1 w=7    l=7                                  $ about 100 fF

* input pair
XMP0  tail_p     bias_tail  vss    vss sky130_fd_pr__nfet_01v8 w=16   l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ two copies of the bias diode, about 20 uA
XMP1  pre1       gate1      tail_p vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58   $ current density of the bias diode, so gm tracks it
XMP2  pre2       gate2      tail_p vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58

* loads
XRL1  vdda       pre1       vss       sky130_fd_pr__res_high_po  w=0.35 l=74                                 $ about 70 kOhm at 10 uA, 0.7 V drop and gain near 9
XRL2  vdda       pre2       vss       sky130_fd_pr__res_high_po  w=0.35 l=74

* load capacitors
* The loads' own distributed capacitance set the time constant before. Now
* a MIM capacitor does, so the preamplifier settles like the strobe delay's
* RC and its noise bandwidth stays near 60 MHz.
XCP1  pre1       vss                  sky130_fd_pr__cap_mim_m3_1 w=3.5  l=3.5                                $ about 30 fF, 2.7 ns with the load
XCP2  pre2       vss                  sky130_fd_pr__cap_mim_m3_1 w=3.5  l=3.5

* output short until amplify
* Hold pre1 and pre2 together from the end of auto-zero until the plates
* have settled on the inputs. The preamplifier is slow, and would otherwise
* still carry at the strobe the switch charge that plate1 holds for a moment.
XMH1  pre1       hold       pre2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2  pre1       hold_b     pre2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------

* input pair, crossed: pre2 is the high side when inp is high
* Keep the tail moderate. A much stronger one integrated in under 0.1 ns,
* and a transient at 0.1 ns steps then decided against a 13 mV input.
XMN0  tail_n     strobe     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ empties the drawn tail_n, about 25 fF, within 1 ns
XMN1  x1         pre2       tail_n vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58   $ low Vt and wide: the preamplifier's outputs sit near 0.83 V at ss and 125 C
XMN2  x2         pre1       tail_n vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3  ad=1.16   as=1.16   pd=8.58 ps=8.58

* cross-coupled pair
XML1  o1         o2         x1     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ o1 and o2 cross the mirrored core, about 40 fF each
XML2  o2         o1         x2     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XML3  o1         o2         vdda   vdda sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XML4  o2         o1         vdda   vdda sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58

* reset
XMR1  o1         strobe     vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMR2  o2         strobe     vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMR3  x1         strobe     vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMR4  x2         strobe     vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

* latch drivers
* Drive the latch through inverters. Loaded straight by the nand gates, o1
* and o2 saw a load that depends on the held state, and the last decision
* pulled the next one by up to 20 mV.
XMU1  o1_b       o1         vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ drives about 35 fF of wiring to the latch
XMU2  o1_b       o1         vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMU3  set_b      o1_b       vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMU4  set_b      o1_b       vdda   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMU5  o2_b       o2         vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMU6  o2_b       o2         vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMU7  reset_b    o2_b       vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMU8  reset_b    o2_b       vdda   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* nand sr latch
XMS1  q          set_b      vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS2  q          q_b        vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS3  q          set_b      stack1 vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS4  stack1     q_b        vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS5  q_b        reset_b    vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS6  q_b        q          vdda   vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS7  q_b        reset_b    stack2 vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS8  stack2     q          vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* output driver
XMO1  out        q_b        vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMO2  out        q_b        vdda   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends comparator
