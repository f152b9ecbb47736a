* ---------------------------------------------------------------------------
* core_probes.spice    gate margin and decision time of a conversion
* ---------------------------------------------------------------------------
* Included by the conversion decks after whole_circuit.spice. The probes
* carry the extracted core's flat names (see the decks).

.control

* coupled gates against the supply, start to done
meas tran gate1_peak max v(xdut.xcore.xcomparator_gate1) from=$&t_go to=$&t_done
meas tran gate2_peak max v(xdut.xcore.xcomparator_gate2) from=$&t_go to=$&t_done
meas tran rail_low min v(vdda) from=$&t_go to=$&t_done
let gate_peak = gate1_peak
if gate2_peak > gate1_peak
  let gate_peak = gate2_peak
end
let gate_margin_mv = (rail_low - gate_peak) * 1e3
echo "gate_margin_mv = $&gate_margin_mv"

* decision time, worst of the ten
* A decision is made once the StrongARM has split (the lower of o1 and o2
* below mid-supply) and cmp holds the level that it keeps until the next
* evaluation. A decision that repeats the last one leaves cmp still, so the
* split alone times it.
let o1 = v(xdut.xcore.xcomparator_o1)
let o2 = v(xdut.xcore.xcomparator_o2)
let split = (o1 + o2 - abs(o1 - o2)) / 2 lt $&vhalf
let cmp_high = v(xdut.cmp) gt $&vhalf
let cmp_decision_ns = 0
foreach decision 1 2 3 4 5 6 7 8 9 10
  meas tran clk_rise when v(xdut.cmp_clk)=$&vhalf rise=$decision
  let t_held = clk_rise + 0.9 * tper
  meas tran held find v(xdut.cmp) at=$&t_held
  let settled = split * (cmp_high eq (held gt $&vhalf))
  meas tran t_settled when settled=0.5 rise=1 td=$&clk_rise
  let decision_ns = (t_settled - clk_rise) * 1e9
  if decision_ns > cmp_decision_ns
    let cmp_decision_ns = decision_ns
  end
end
echo "cmp_decision_ns = $&cmp_decision_ns"
.endc
