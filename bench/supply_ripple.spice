supply_ripple: front end against ripple on vdda, -40, 27 and 125 C
* ---------------------------------------------------------------------------
* supply_ripple.spice    front end error under supply ripple
* ---------------------------------------------------------------------------

.include ../ip/bridge.spice
.include ../ip/gain_network.spice
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, ripple on vdda only
Vdda_src vdda_src 0    dc {vdd} ac 1
Rdda     vdda_src vdda 0.5
Vddd_src vddd_src 0    {vdd}
Rddd     vddd_src vddd 0.5
Rss      vss      0    0.5

* static digital inputs
Ven_src  en_in    0    pwl(0 {vdd} 1 {vdd})
Vlow_src low_in   0    pwl(0 0 1 0)
Xbuf_en  en_in  vss vss vddd vddd en      sky130_fd_sc_hd__buf_2
Xbuf_clk low_in vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
Xbuf_d   low_in vss vss vddd vddd dzero   sky130_fd_sc_hd__buf_2

* front end
Xbridge vdda vss en vtop bp bn                 bridge
Xgain   vtop vss bp bn sum_n sum_p ain         gain_network
Xopamp  vdda vss ibias sum_p sum_n amp_out     opamp
Xbias   vdda vss en ibias nbias                bias

* feedback probe, zero at DC and in the ripple runs
Vprobe  amp_out ain dc 0 ac 0

* next stage
Xcore   vdda vss nbias ain dzero dzero dzero dzero dzero dzero dzero dzero dzero dzero
+       cmp_clk cmp vdac sar_core
Xload   cmp vss vss vddd vddd cmp_b sky130_fd_sc_hd__inv_2

* wire loads
cwire_ain   ain   vss 80f   $ estimated wire load, op-amp to comparator
cwire_ibias ibias vss 30f   $ estimated wire load
cwire_nbias nbias vss 30f   $ estimated wire load
cwire_vtop  vtop  vss 40f   $ estimated wire load

* ---------------------------------------------------------------------------
* Method
* ---------------------------------------------------------------------------
* r is ain over vdda at the operating point, both from vss. The error is
* |ain - r vdda| over |vdda| at the pin, from an AC run with 1 V on vdda.
* The loop's part is the op-amp's differential input referred to ain through
* the feedback factor, (sum_p - sum_n) / beta, with beta = sum_n / ain from a
* second AC run that drives the probe in place of vdda. The network's part is
* what remains, ain + (sum_p - sum_n) / beta - r vdda: the output at which
* sum_n would equal sum_p, the error of an op-amp of unbounded gain.

.csparam supply_dc = {vdd}

.control
save ain vdda vss sum_p sum_n

* figures kept across the runs' plots
set curplot = const
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let index = 0
let ratio_dc = 0
let rail_dc = 0
let worst_100k = 0
let worst_1m = 0
let worst_peak = 0
let worst_net = 0
let worst_loop = 0
let measured = 0

foreach label cold room hot
  let t = const.temps[const.index]
  option temp=$&t
  op
  let ratio_op = (v(ain) - v(vss)) / (v(vdda) - v(vss))
  let const.ratio_dc = ratio_op
  echo "ripple_r_$label = $&const.ratio_dc"

  * DC supply sensitivity, code per mV from vdd to vdd + 10 mV
  let const.rail_dc = v(vdda) - v(vss)
  let supply_up = $&supply_dc + 0.01
  alter @vdda_src[dc] = $&supply_up
  op
  let ratio_up = (v(ain) - v(vss)) / (v(vdda) - v(vss))
  let dc_lsb_per_mv = 1024 * (ratio_up - const.ratio_dc) / ((v(vdda) - v(vss) - const.rail_dc) * 1e3)
  echo "ripple_dc_{$label}_lsb_per_mv = $&dc_lsb_per_mv"
  alter @vdda_src[dc] = $&supply_dc
  op

  * feedback factor, probe driven
  alter @vdda_src[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 20 1e5 1e7
  set beta_plot = $curplot
  let beta = (v(sum_n) - v(vss)) / (v(ain) - v(vss))

  * ripple on vdda
  alter @vprobe[acmag] = 0
  alter @vdda_src[acmag] = 1
  ac dec 20 1e5 1e7
  let rail = v(vdda) - v(vss)
  let error = ((v(ain) - v(vss)) - const.ratio_dc * rail) / rail
  let loop_part = -((v(sum_p) - v(sum_n)) / {$beta_plot}.beta) / rail
  let net_part = error - loop_part
  let error_mag = mag(error)
  let ratio_mag = error_mag / const.ratio_dc
  let net_mag = mag(net_part)
  let loop_mag = mag(loop_part)
  * a failed measure keeps its value, so each starts below any figure
  let e100k = -1
  let e1m = -1
  let n100k = -1
  let l100k = -1
  let peak = -1
  meas ac e100k find error_mag at=1e5
  meas ac e1m   find error_mag at=1e6
  meas ac n100k find net_mag at=1e5
  meas ac l100k find loop_mag at=1e5
  meas ac peak  max ratio_mag from=1e5 to=1e7
  echo "ripple_100k_{$label}_vv = $&e100k"
  echo "ripple_1m_{$label}_vv = $&e1m"
  echo "ripple_net_100k_{$label}_vv = $&n100k"
  echo "ripple_loop_100k_{$label}_vv = $&l100k"
  echo "ripple_peak_ratio_{$label} = $&peak"
  wrdata ripple_{$label}.txt error_mag net_mag loop_mag

  * worst of the temperatures whose five figures were all measured
  if (e100k ge 0) and (e1m ge 0) and (n100k ge 0) and (l100k ge 0) and (peak ge 0)
    let const.measured = const.measured + 1
  end
  if e100k > const.worst_100k
    let const.worst_100k = e100k
    let const.worst_net = n100k
    let const.worst_loop = l100k
  end
  if e1m > const.worst_1m
    let const.worst_1m = e1m
  end
  if peak > const.worst_peak
    let const.worst_peak = peak
  end
  let const.index = const.index + 1
end

* no worst figure unless all three temperatures gave theirs
if const.measured = 3
  echo "ripple_100k_vv = $&const.worst_100k"
  echo "ripple_1m_vv = $&const.worst_1m"
  echo "ripple_peak_ratio = $&const.worst_peak"
  echo "ripple_net_100k_vv = $&const.worst_net"
  echo "ripple_loop_100k_vv = $&const.worst_loop"
else
  echo "supply_ripple: only $&const.measured of three temperatures measured"
end
.endc

.end
