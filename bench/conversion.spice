conversion: one conversion of the whole channel at 8 MHz
* ---------------------------------------------------------------------------
* conversion.spice    whole channel, one conversion at 8 MHz
* ---------------------------------------------------------------------------

.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include ../build/sar_logic.spice
.include ../ip/tabard_therm.spice

.param fclk = 8meg

* coupled gates and latch outputs, saved for core_probes.spice
* signoff renames a probe for the extracted netlist only in a drawn cell
* that the deck places itself, and sar_core sits inside the top cell, so the
* probes carry the extracted core's flat names; a run with --schematic needs
* xcomparator.NET in place of xcomparator_NET here and there.
.control
save v(xdut.xcore.xcomparator_gate1) v(xdut.xcore.xcomparator_gate2)
+    v(xdut.xcore.xcomparator_o1) v(xdut.xcore.xcomparator_o2) v(xdut.cmp) v(xdut.cmp_clk)
.endc

.include whole_circuit.spice

.include core_probes.spice

.end
