* ---------------------------------------------------------------------------
* sar_core.spice    R-2R DAC and comparator of the converter
* ---------------------------------------------------------------------------
.subckt sar_core vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac

Xdac        vdda vss d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac  dac
Xcomparator vdda vss nbias ain vdac cmp_clk cmp          comparator

.ends sar_core
