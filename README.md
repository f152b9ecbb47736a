# Tabard-therm

Tabard-therm is a temperature sensor IP on SKY130 for the thermal protection
of a power stage. A Wheatstone bridge of res_high_po against res_generic_po
gives a voltage that grows with die temperature, a difference amplifier scales
it, and a 10-bit SAR converter referenced to the same supply turns it into a
code in 12 cycles of 8 MHz (1.5 us). Every voltage in the signal path is a
ratio of the supply, so the code depends on resistor ratios and temperature
alone, and neither sheet resistance nor bias current enters it.

## 1 Block diagram

The channel is built from the blocks below, one SPICE subcircuit each under
ip/, and the SAR logic in rtl/; its model and the logic's flow close the
table.

```
            vtop                    ain              vdac
 en ─► bridge ──bp,bn──► gain_network + opamp ──► sar_core (dac, comparator) ◄── dac[9:0]
         ▲                    ▲ ibias              ▲      │ cmp        ▲ cmp_clk
         │                  bias ◄── en ── nbias ──┘      ▼            │
        vdda                                          sar_logic ◄── clk, start, en ──► code[9:0], done
```

| Block | File | Content |
|---|---|---|
| bridge | ip/bridge.spice | PMOS switch and two half-bridges, 10 kOhm arms balanced near 68 C |
| gain_network | ip/gain_network.spice | Gain of 12 in high_po, a stiff mid-scale tap through a twin of R2, lead capacitors across R2 and its twin, 1.5 pF MIM on the output |
| opamp | ip/opamp.spice | Two-stage Miller op-amp, lvt PMOS input pair with cascodes |
| bias | ip/bias.spice | Beta multiplier, K = 4, with start-up and enable clamps; gives ibias to the op-amp and nbias to the comparator |
| sar_core | ip/sar_core.spice, ip/dac.spice, ip/comparator.spice | R-2R ladder on vdda with its switches; auto-zeroed preamplifier biased from nbias and coupled through 100 fF, StrongARM and NAND latch; drawn by layout/sar_core.tcl |
| sar_logic | rtl/sar_logic.sv | SAR sequence, synthesised to sky130_fd_sc_hd by `make` |
| tabard_therm | ip/tabard_therm.spice | Top cell |
| model | model/tabard_therm_model.sv | Real-number model of the channel in SystemVerilog, fitted by tabard/model.py to block runs at each corner |
| flow | flow/ | Stock OpenROAD flow of the SAR logic on sky130hd, `bash flow/run.sh` |

ip/bridge.spice and ip/gain_network.spice are typed out by ip/gen_networks.py,
and ip/dac.spice by ip/gen_dac.py; the other blocks are hand-written.

The comparator departs from the plan's complementary StrongARM. Its input
pairs had independent offsets whose share moved with the common mode, and
the offset change over 0.3 to 1.35 V reached 13.6 mV over 10 mismatch
samples (cmp_offset bench, tt, schematic, run on the circuit before
commit 859c432, which made the change). An auto-zeroed
preamplifier now sits at one operating point whatever the common mode, ahead
of a single NMOS StrongARM.

## 2 Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the IP for its users: pins,
operating conditions, characteristics, timing, the transfer with its
one-point correction, noise, supply current, area and open items.

The table below gives the worst figure of every row over the corners tt,
ss_cold and ff_hot, from the CI run of commit e38b82a (`bash .ci/run`,
section 6), whose `signoff run signoff/tabard_therm.toml` gave them. The last column says what was
simulated. In every bench that holds sar_core it is the netlist extracted
from its layout, with wiring capacitance only, and the bridge, amplifier
and bias are their schematics, which is why signoff's own table says "met
on the schematic". The model rows come from the real-number model, fitted
to the model bench's own block runs at each corner or mismatch sample; the
logic rows from the RTL in Icarus and the routed logic of the stock flow.
Each figure is reproduced by
`signoff sim signoff/tabard_therm.toml BENCH --corner CORNER` with the bench
and corner of its line (add `--samples 0` to leave a row's mismatch samples
out).

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| conversion_time | at most 1.5 us | 1.4382 us | ss_cold | conversion | whole circuit, extracted core |
| function_typical | at most 1.5 LSB | 0.054445 LSB | tt | conversion | whole circuit, extracted core |
| function | at most 1.5 LSB | 0.57349 LSB | ss_cold | conversion | whole circuit, extracted core |
| supply_current | at most 600 uA | 522.94 uA | tt | conversion | whole circuit, extracted core |
| temperature_error | at most 3 C | 1.1629 C | ss_cold | sweep | whole circuit, extracted core |
| slope | at least 2.5 LSB/C | 3.0612 LSB/C | ss_cold | sweep | whole circuit, extracted core |
| code_low | at least 16 LSB | 148 LSB | tt | sweep | whole circuit, extracted core |
| code_high | at most 1007 LSB | 834 LSB | ss_cold | sweep | whole circuit, extracted core |
| model_agreement | at most 2 LSB | 1 LSB | ss_cold | sweep | model against the whole circuit, extracted core |
| dnl | at most 0.9 LSB | 0.4417 LSB | tt sample 14 (of 20) | dnl | extracted core |
| phase_margin | at least 55 deg | 99.164 deg | ff_hot | stability | schematic, extracted core as load |
| startup | at most 10 us | 0.33328 us | ss_cold | startup | schematic |
| logic_bench | at most 0 | 0 | tt | logic | RTL and model in Icarus |
| logic_reset | at most 0 | 0 | tt | logic | RTL and model in Icarus |
| setup_slack | at least 0 ns | 0.4706 ns | tt | flow | routed logic, OpenSTA |
| hold_slack | at least 0 ns | 0.1192 ns | tt | flow | routed logic, OpenSTA |
| route_violations | at most 0 | 0 | tt | flow | routed logic, OpenSTA |
| temperature_error_raw (stretch) | none | 53.194 C | ss_cold | sweep | whole circuit, extracted core |
| temperature_error_stretch (stretch) | at most 1.5 C | 1.1629 C | ss_cold | sweep | whole circuit, extracted core |
| conversion_time_12mhz (stretch) | at most 1 us | 0.95899 us | ss_cold | conversion12 | whole circuit, extracted core |
| function_12mhz (stretch) | at most 1.5 LSB | 0.57133 LSB | ss_cold | conversion12 | whole circuit, extracted core |
| model_full_range (own row) | at least 2.5 LSB/C | 2.8 LSB/C | tt | model | model fitted to block runs (extracted core, schematic front end) |
| model_temp_error_mismatch (own row) | at most 3 C | 1.1629 C | tt sample 1 (of 20) | model | model fitted to block runs (extracted core, schematic front end) |
| dac_settling (own row) | at most 0.25 LSB | 0.0739 LSB | tt | dac_settling | extracted core |
| cmp_offset_cm (own row) | at most 2 mV | 0.12 mV | tt sample 9 (of 10) | cmp_offset | extracted core |
| cmp_gate_margin (own row) | at least 0 mV | 220.83 mV | ss_cold | conversion | whole circuit, extracted core |
| slope_local (own row) | at least 2.75 LSB/C | 2.8494 LSB/C | ss_cold | sweep | whole circuit, extracted core |
| cmp_offset_nominal (own row) | at most 0.3 mV | 0.02 mV | tt | cmp_offset | extracted core |
| cmp_decision (own row) | at most 33 ns | 31.282 ns | ss_cold | conversion12 | whole circuit, extracted core |
| cmp_offset_drift (own row) | at most 1 mV | 0.52 mV | tt sample 4 (of 10) | cmp_offset_drift | extracted core, front end schematic |
| cmp_noise (own row) | at most 1 mV | 0.70971 mV | ff_hot | cmp_noise | extracted core and schematic front end (.noise estimate) |
| standby_current (own row, typical corner) | at most 1 uA | 0.52795 uA | tt | standby | whole circuit, extracted core |
| opamp_offset_drift (own row) | at most 0.15 mV | 0.096816 mV | tt sample 6 (of 10) | front_end | schematic, extracted core as load |
| code_noise (own row) | at most 0.8 LSB | 0.68534 LSB | ff_hot | cmp_noise | extracted core and schematic front end (.noise estimate) |
| ripple_100k (own row) | at most 0.05 V/V | 0.040902 V/V | ss_cold | supply_ripple | schematic front end, extracted core as load |
| ripple_1m (own row) | at most 0.45 V/V | 0.35793 V/V | ss_cold | supply_ripple | schematic front end, extracted core as load |
| ripple_peak (own row) | at most 1.25 | 0.93856 | ss_cold | supply_ripple | schematic front end, extracted core as load |
| wake_up (own row) | at most 1.5 us | 0.98572 us | ss_cold | startup | schematic, extracted core as load |

The verdict of that run is SIGNOFF PASS for both configurations: every
row is met, the stretch rows included, and signoff/sar_core.toml passes its
DRC, LVS, extraction, row and planted fault. Conversion at 12 MHz holds at
every corner (0.06, 0.57 and 0.47 LSB at tt, ss_cold and ff_hot).

The front end now follows its supply through the power stage's band. The
supply_ripple bench drives vdda with 1 V of AC at -40, 27 and 125 C and
gives |ain - r vdda|, the error between the amplifier's output and the
ladder, which follows vdda at once. Its worst over the three temperatures
was 0.025, 0.041 and 0.020 V/V at 100 kHz and 0.23, 0.36 and 0.20 V/V at
1 MHz at tt, ss_cold and ff_hot, against 0.12 and 0.88 V/V at tt on the
former design, and the error never exceeded r times the ripple (peak over
r at most 0.94). The network's own part at 100 kHz is at most 0.007 V/V;
the rest is the loop's, whose crossover rose from 0.51 to 1.03 MHz to 2.3
to 4.6 MHz (stability bench) at 99 to 104 deg of phase margin. The
network is balanced: the mid-scale term reaches the + input through a twin
of R2 from a stiff tap, so that both inputs see the same strings, and lead
capacitors across R2 and its twin hold the feedback factor flat against
the op-amp's input capacitance. The wake-up after en fell to 0.73, 0.99
and 0.53 us. The datasheet's supply section gives the error against
frequency, and doc/crossings.md, section 8, the whole conversions with
ripple of `make ripple`.

In the same run the comparator's strobe came 19.1, 26.8 and 14.9 ns after
cmp_clk rose at tt, ss_cold and ff_hot (cmp_noise bench), and its decision
was held at cmp 21.8, 31.3 and 17.9 ns after cmp_clk at 12 MHz
(cmp_decision_ns of conversion12; 21.8, 31.1 and 17.8 ns at 8 MHz). The
code error of the sweep's nine conversions stayed within 0.36, 0.57 and
0.48 LSB at tt, ss_cold and ff_hot (sweep_code_error_lsb), the
comparator's offset without mismatch read 0.02 mV at all three corners,
and the whole channel drew 432 uA at ss_cold and 1,094 uA at ff_hot while
converting (conversion bench; the row holds at tt only).

The code map was fitted again to this front end (tabard/code_map.json, 380
at 27 C for 381 before). With it the error after the one-point correction
is at most 0.15, 1.16 and 0.55 C at tt, ss_cold and ff_hot (1.16 C at
ss_cold and 125 C, 0.97 C there at -40 C), against 1.5 C for the stretch
row. The model's codes equal the transistors' at eight of the nine points
of the sweep; at ss_cold and -40 C the transistors convert 305 and the
model 304 (model_agreement, 1 LSB). The model's error every 5 C reaches
0.29, 1.16 and 0.65 C at the three corners (`make model-sweep`, outside
CI), and its mismatch row 1.16 C (samples 1 and 20 of 20).

The planted faults were all caught: the Miller capacitor at a tenth
(phase_margin), the bridge's second half drawn like the first
(model_full_range), the logic that keeps a trial bit (logic_bench) and, in
signoff/sar_core.toml, the missing via of the MSB leg (LVS). Sections 2 to
9 of doc/crossings.md give the blocks' benches at the corner crossings, the
sweep with mismatch, its comparison with the model's mismatch row, the
comparisons behind the offset searches and the ladder levels at DC, the
traces behind the comparator's last change, the comparator's drift on
fresh seeds, the whole conversions with supply ripple and the op-amp's
drift on fresh seeds.

The cmp_noise and code_noise figures are estimates from .noise, since
ngspice's transient is noiseless. cmp_noise is the noise frozen on the
coupling capacitors when the auto-zero opens and the preamplifier's noise
over its bandwidth, referred to the input. code_noise adds, in quadrature,
the front end's noise at ain from a .noise of the closed loop of bridge,
gain network and op-amp with its real load, from 10 Hz to 10 GHz, and
divides by one LSB at the corner's supply: 0.56, 0.46 and 0.69 LSB rms at
tt, ss_cold and ff_hot, with 0.83, 0.66 and 1.06 mV rms at ain.

## 3 Drawn core

sar_core, the R-2R ladder with its switches and the comparator, is drawn by
layout/sar_core.tcl from the kit's device generators in Magic (`make layout`,
which writes build/layout/sar_core.gds). The ladder's 97 high_po strips stand
in one row with dummy strips at both ends, the units of bits 9 to 7 share
their centroid, and every series and leg unit is wired alike. The switches
sit beside their legs, mirrored. The comparator is drawn as a mirrored core:
the preamplifier with its auto-zero and input switches and the StrongARM
lie mirrored about the preamplifier's output short (XMH1 and XMH2) between
supply shields, the two coupling capacitors and the two load capacitors are
drawn alike, and every net that enters the core is drawn across it
mirrored, so that each switching net couples into gate1 and gate2 alike.
o1 and o2 run between shield tracks, and the preamplifier's tail bias runs
beside the vss track and a shield, away from the delay lines. The output
latch lies left of the core, the phase logic and the strobe delay right of
it. Guard rings surround the transistors, and every port is labelled on
metal in the top cell.
The picture below is drawn from the GDS by doc/plot_layout.py.

![sar_core](doc/sar_core_layout.png)

The core's own configuration, signoff/sar_core.toml, runs DRC, LVS and
extraction on it, holds the extracted ladder's settling to 0.25 LSB at the
three corners, and plants one layout fault (the via that joins the two units
of the MSB leg left out, tests/faults/sar_core_msb_leg_via.patch), which LVS
must catch. In `signoff run signoff/sar_core.toml` on commit 4da6830 it
gave SIGNOFF PASS: DRC clean in Magic and KLayout, 253 devices and 17 ports
matched by LVS, 3,879 fF of wiring extracted, the fault caught by LVS, and a
settling error of at most 0.0525 LSB (ff_hot; 0.0459 at tt and 0.0171 at
ss_cold). The core is 404.9 by 283.8 um, 114,916 um^2 (sar_core.area_um2);
the ladder takes 359.0 by 283.8 um and the comparator 245.0 by 44.9 um,
turned upright beside it.

Every bench of signoff/tabard_therm.toml places sar_core, the amplifier's
stability bench as its load, and simulates its extracted netlist with wiring
capacitance only; the other blocks are simulated from their schematics. The
schematic of sar_core carries no wire loads of its own; the top cell keeps
its estimated wire loads between blocks.

## 4 Use on a fresh machine

One whole-circuit conversion at typical, 1.8 V and 27 C, printing the code
and the temperature that it reads:

    make convert

`make convert` and `make code-map` simulate the schematics of every block,
sar_core included. On commit e38b82a `make convert` printed code 380 and
26.94 C in 5.3 minutes, at a 0.5 ns step cap, on one thread beside
`make ripple`.

The tests and the sign-off that CI runs:

    make test

`make test` builds the SAR logic and the drawn core, runs the pytest suite
and then `signoff run signoff/sar_core.toml` and
`signoff run signoff/tabard_therm.toml` side by side. `bash .ci/run` installs
what these need first and prints the open items of signoff/pending.
`make code-map` converts at typical every 15 C from -40 to 125 C and writes
the code map tabard/code_map.json. Outside CI, `make crossings`,
`make sweep-mismatch` and `make step-check` run the corner crossings, the
whole-circuit sweep with mismatch and the step cap comparison of section 6,
and `make ripple` converts with 20 mV of sine ripple on both supplies at tt
and ff_hot (build/ripple/ripple.md); doc/crossings.md gives their results. `make model-sweep` runs the model
bench at the three corners and writes build/model_sweep/model_sweep.md, the
model's code and corrected error every 5 C, and `make plots` draws the
datasheet's plots into doc/ from the last `signoff run` under
build/signoff/tabard_therm (it needs matplotlib: `build/venv/bin/pip install
-r doc/requirements.txt`). `make flow` runs the stock OpenROAD flow of the
SAR logic alone into build/flow/.

The tools that CI checks for are ngspice, Yosys, Icarus Verilog, Magic,
netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME
(/opt/orfs/flow when unset), the SKY130 kit under $PDK_ROOT, and
`signoff`.

## 5 Sign-off

The project needs the `signoff` command, which runs the benches at the
typical, slow-cold and fast-hot corners and holds every figure to the
specification. Only a last line of SIGNOFF PASS is signed off. While rows
stand in signoff/pending the verdict is SIGNOFF OPEN. The rows and cells that
are open, with their reasons and best figures, are listed in signoff/pending.

## 6 Run times

Every whole-circuit run uses a transient step cap of 0.5 ns
(`step_cap` in bench/whole_circuit.spice), with reltol 1e-4. It was adopted
only after `make step-check` ran each whole-circuit run of CI, on the
extracted core, at 0.1 ns and at 0.5 ns (the run on the working tree that
became commit abc1034, six runs at a time on one ngspice thread each, while
`make crossings` and `make sweep-mismatch` also ran on the eight cores). The table below gives both. Every pair
gave the same code, and the code errors differ by at most 0.0002 LSB against
the 0.05 LSB allowed; build/step_check/step_check.md holds the table and the
command of each run.

| Bench | Corner | Temperature | Code 0.1 ns | Code 0.5 ns | Error 0.1 ns | Error 0.5 ns | Time 0.1 ns | Time 0.5 ns | Run 0.1 ns | Run 0.5 ns | Holds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| conversion | tt | -40 C | 181 | 181 | 0.7845 | 0.7844 | 1.4380 us | 1.4380 us | 19.5 min | 10.5 min | yes |
| conversion | tt | 27 C | 392 | 392 | 0.2662 | 0.2661 | 1.4380 us | 1.4380 us | 20.1 min | 9.7 min | yes |
| conversion | tt | 125 C | 669 | 669 | 0.5932 | 0.5932 | 1.4379 us | 1.4379 us | 22.3 min | 9.9 min | yes |
| conversion12 | tt | corner | 392 | 392 | 0.2639 | 0.2639 | 0.9588 us | 0.9588 us | 17.4 min | 9.3 min | yes |
| conversion | ss_cold | -40 C | 323 | 323 | 0.5631 | 0.5630 | 1.4382 us | 1.4382 us | 19.6 min | 9.2 min | yes |
| conversion | ss_cold | 27 C | 533 | 533 | 0.4597 | 0.4597 | 1.4381 us | 1.4381 us | 18.6 min | 9.2 min | yes |
| conversion | ss_cold | 125 C | 808 | 808 | 0.9096 | 0.9096 | 1.4381 us | 1.4381 us | 21.0 min | 7.9 min | yes |
| conversion12 | ss_cold | corner | 255 | 255 | 67.4178 | 67.4178 | 0.9590 us | 0.9590 us | 18.8 min | 7.4 min | yes |
| conversion | ff_hot | -40 C | 226 | 226 | 0.1938 | 0.1938 | 1.4379 us | 1.4379 us | 23.1 min | 7.3 min | yes |
| conversion | ff_hot | 27 C | 439 | 439 | 0.7515 | 0.7515 | 1.4379 us | 1.4379 us | 23.8 min | 7.2 min | yes |
| conversion | ff_hot | 125 C | 717 | 717 | 0.2464 | 0.2464 | 1.4379 us | 1.4379 us | 23.1 min | 6.6 min | yes |
| conversion12 | ff_hot | corner | 717 | 717 | 0.2472 | 0.2472 | 0.9587 us | 0.9587 us | 19.4 min | 5.8 min | yes |

These runs were of the core before the comparator was drawn again; at
ss_cold, conversion12 missed the stretch row function_12mhz at both caps.

On the drawn comparator of commit 4da6830, with its low Vt StrongARM input
pair and later strobe, the comparison was run again on the extracted core
at ss_cold and ff_hot,
the corners of the longest decision and of the fastest latch, as
`SIGNOFF=signoff python3 -m tabard.stepcheck --corner ss_cold --corner
ff_hot --jobs 6` (the make target's command without its layout step, since
the corner crossings read the same GDS at the time), beside the crossings,
the sweep with mismatch and the tail of the sign-off run (54 minutes). The
table below gives what it printed; build/step_check/step_check.md holds it
with the command of each run.

| Bench | Corner | Temperature | Code 0.1 ns | Code 0.5 ns | Error 0.1 ns | Error 0.5 ns | Decision 0.1 ns | Decision 0.5 ns | Run 0.1 ns | Run 0.5 ns | Holds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| conversion | ss_cold | -40 C | 305 | 305 | 0.2974 | 0.2974 | 30.17 ns | 30.15 ns | 34.4 min | 7.7 min | yes |
| conversion | ss_cold | 27 C | 535 | 535 | 0.5081 | 0.5081 | 29.75 ns | 29.75 ns | 33.3 min | 7.3 min | yes |
| conversion | ss_cold | 125 C | 834 | 834 | 0.0272 | 0.0272 | 31.49 ns | 31.44 ns | 32.4 min | 7.0 min | yes |
| conversion12 | ss_cold | corner | 305 | 305 | 0.3064 | 0.3064 | 30.16 ns | 30.15 ns | 31.9 min | 7.1 min | yes |
| conversion | ff_hot | -40 C | 200 | 200 | 0.1171 | 0.1171 | 15.94 ns | 15.94 ns | 34.5 min | 8.5 min | yes |
| conversion | ff_hot | 27 C | 432 | 432 | 0.3688 | 0.3688 | 15.98 ns | 15.98 ns | 33.5 min | 8.7 min | yes |
| conversion | ff_hot | 125 C | 735 | 735 | 0.4277 | 0.4277 | 18.72 ns | 18.66 ns | 22.0 min | 7.7 min | yes |
| conversion12 | ff_hot | corner | 735 | 735 | 0.4268 | 0.4268 | 18.72 ns | 18.69 ns | 18.6 min | 6.6 min | yes |

Every pair gave the same code, code errors within 0.0001 LSB and decision
times within 0.06 ns, against 0.05 LSB and 0.5 ns. The conversion at
ss_cold and 125 C took 31.5 ns to its slowest decision at 8 MHz, where its
half period is 62.5 ns.

tt was last compared at commit abc1034, in the first table, and was not
run again. The step check ran before the front end of commit 4d4b549,
whose loop is three to four times wider; it was not run again on it. The
wake-up before the first clock stays 2 us, against 0.99 us, the longest
wake_us of the startup bench over the three corners in the run of
section 2, and 0.95 us, the longest at the corner crossings
(doc/crossings.md).

The comparator's offset searches (cmp_offset, cmp_offset_drift and the
model bench) stop each trial at the latched decision and search narrow
windows, at the same figures: section 4 of doc/crossings.md gives the
comparison, 3.4 and 3.3 times faster per sample. The model bench's search
runs at a 0.25 ns step cap, and the dnl bench reads its levels at DC;
section 5 of doc/crossings.md gives both comparisons. The sweep converts two
temperatures at a time beside its model runs, since a whole-circuit run
takes about 1.5 GB and three sweeps of three runs each, beside the other
benches, ran the machine out of memory once (an ngspice run was killed).

The CI run of commit e38b82a, `bash .ci/run` from a fresh clone in a
temporary folder beside a copy of shared/, with an empty HOME, took
43 minutes 4 seconds, passed its 123 tests and gave SIGNOFF PASS for both
configurations; section 2 quotes its figures. Beside its last 20 minutes
ran `make ripple` (four conversions at a time) and two short runs of the
corner crossings. Of signoff/tabard_therm.toml's time its rows took
40.0 minutes and its three planted faults 2.9 minutes; signoff/sar_core.toml
took about 12 minutes beside it. That is over the 30 minutes aimed at, and
the reason is the rows' simulation time: taken from the times of each run
folder's files, the rows' runs added up to about 316 minutes of one ngspice
thread each, run about eight at a time. The largest shares were the
comparator's offset searches (cmp_offset, 13 runs, 65 minutes), the sweep
(59), the model bench (23 runs, 40), the conversions at 8 and 12 MHz (38
and 20), the ladder's settling (28), the comparator's drift (26) and the
start-up (23); the three sweeps alone run 20 minutes from the start. The
supply_ripple bench added 1.4 minutes over its three corners. The work
tree's sign-off run of the same front end gave the same figures except
those that read the code map, which was fitted again between the two.

Outside CI, on the front end of commit 4d4b549, `make signoff` on the
working tree took 44 minutes 43 seconds, both configurations side by side,
with the corner crossings and `make ripple` beside its second half; the
corner crossings ran 48 of their 50 runs in 64 minutes at two at a time
(`SIGNOFF=signoff python3 -m tabard.crossings corners --jobs 2`), beside
the sign-off run, `make ripple` and `make code-map`, and were then stopped
to leave the CI run the machine's memory (doc/crossings.md, section 2);
`make code-map` took 24 minutes at four conversions at a time and
`SIGNOFF=signoff python3 -m tabard.model --sweep` 2.0 minutes. `make ripple
RIPPLE_JOBS=2` took 61 minutes on the former front end (doc/crossings.md,
section 8). The mismatch sweep and the step check were last run on commit
4da6830, before this front end.
