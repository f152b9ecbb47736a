* ---------------------------------------------------------------------------
* tabard_therm.spice    temperature sensor top cell
* ---------------------------------------------------------------------------
.subckt tabard_therm vdda vddd vss clk start en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* front end
Xbridge vdda vss en vtop bp bn                     bridge
Xgain   vtop vss bp bn sum_n sum_p ain             gain_network
Xopamp  vdda vss ibias sum_p sum_n ain             opamp
Xbias   vdda vss en ibias nbias                    bias

* converter
Xcore   vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac
+       sar_core
Xlogic  vddd vss clk start en cmp cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+       code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+       sar_logic

* wire loads
cwire_ain     ain     vss 80f   $ estimated wire load, op-amp to comparator
cwire_ibias   ibias   vss 30f   $ estimated wire load
cwire_nbias   nbias   vss 30f   $ estimated wire load, bias to comparator
cwire_vtop    vtop    vss 40f   $ estimated wire load, bridge to divider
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

.ends tabard_therm
