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

* coupled gates, saved for their margin below
* signoff renames a probe for the extracted netlist only in a drawn cell
* that the deck places itself, and sar_core sits inside the top cell, so the
* gates carry the extracted core's flat names; a run with --schematic needs
* xcomparator.gate1 and xcomparator.gate2 here.
.control
save v(xdut.xcore.xcomparator_gate1) v(xdut.xcore.xcomparator_gate2)
.endc

.include whole_circuit.spice

* coupled gates against the supply, start to done
.control
meas tran gate1_peak max v(xdut.xcore.xcomparator_gate1) from=$&t_go to=$&t_done
meas tran gate2_peak max v(xdut.xcore.xcomparator_gate2) from=$&t_go to=$&t_done
meas tran rail_low min v(vdda) from=$&t_go to=$&t_done
let gate_peak = gate1_peak
if gate2_peak > gate1_peak
  let gate_peak = gate2_peak
end
let gate_margin_mv = (rail_low - gate_peak) * 1e3
echo "gate_margin_mv = $&gate_margin_mv"
.endc

.end
