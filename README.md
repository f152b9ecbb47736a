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
ip/, and the SAR logic in rtl/.

```
            vtop                    ain              vdac
 en ─► bridge ──bp,bn──► gain_network + opamp ──► sar_core (dac, comparator) ◄── dac[9:0]
         ▲                    ▲ ibias              ▲      │ cmp        ▲ cmp_clk
         │                  bias ◄── en ── nbias ──┘      ▼            │
        vdda                                          sar_logic ◄── clk, start, en ──► code[9:0], done
```

| Block | File | Content |
|---|---|---|
| bridge | ip/bridge.spice | PMOS switch and two half-bridges, 20 kOhm arms balanced near 68 C |
| gain_network | ip/gain_network.spice | Gain of 11 in high_po, mid-scale divider, 1.5 pF MIM on the output |
| opamp | ip/opamp.spice | Two-stage Miller op-amp, lvt PMOS input pair with cascodes |
| bias | ip/bias.spice | Beta multiplier, K = 4, with start-up and enable clamps; gives ibias to the op-amp and nbias to the comparator |
| sar_core | ip/sar_core.spice, ip/dac.spice, ip/comparator.spice | R-2R ladder on vdda with its switches; auto-zeroed preamplifier biased from nbias and coupled through 100 fF, StrongARM and NAND latch; drawn by layout/sar_core.tcl |
| sar_logic | rtl/sar_logic.sv | SAR sequence, synthesised to sky130_fd_sc_hd by `make` |
| tabard_therm | ip/tabard_therm.spice | Top cell |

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

The table below gives the worst figure of each row of the specification
over the corners tt, ss_cold and ff_hot, from the CI run of commit abc1034
(`bash .ci/run` from a clean clone with an empty HOME, which runs
`signoff run signoff/tabard_therm.toml`). In every bench sar_core is the
netlist extracted from its layout, with wiring capacitance only, and the
other analog blocks are their schematics; signoff's table therefore says
"met on the schematic", since the bridge, amplifier and bias are not drawn.
Each figure is reproduced by
`signoff sim signoff/tabard_therm.toml BENCH --corner CORNER` with the bench
and corner of its line.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| conversion_time | at most 1.5 us | 1.438 us | ss_cold | conversion |
| function_typical | at most 1.5 LSB | 0.27 LSB | tt | conversion |
| function | at most 1.5 LSB | 0.56 LSB | ss_cold | conversion |
| supply_current | at most 600 uA | 391 uA | tt | conversion |
| temperature_error | within 3 C | 0.82 C | ff_hot | sweep |
| slope | at least 2.5 LSB/C | 2.81 LSB/C | ss_cold | sweep |
| code_low | at least 16 | 181 | tt | sweep |
| code_high | at most 1007 | 808 | ss_cold | sweep |
| dnl | at most 0.9 LSB | 0.41 LSB | tt, sample 11 of 20 | dnl |
| phase_margin | at least 55 deg | 60.3 deg | ff_hot | stability |
| startup | at most 10 us | 0.240 us | ss_cold | startup |
| dac_settling (own row) | at most 0.25 LSB | 0.021 LSB | tt | dac_settling |
| cmp_offset_cm (own row) | at most 2.0 mV | 0.35 mV | tt, sample 1 of 10 | cmp_offset |
| cmp_gate_margin (own row) | at least 0 mV | 106 mV | ss_cold | conversion |
| slope_local (own row) | at least 2.5 LSB/C | 2.61 LSB/C | ss_cold | sweep |
| cmp_offset_drift (own row) | at most 1.0 mV | 0.70 mV | tt, sample 6 of 10 | cmp_offset_drift |
| cmp_noise (own row, an estimate) | at most 1.0 mV rms | 0.74 mV | ff_hot | cmp_noise |
| standby_current (own row) | at most 1 uA | 0.48 uA | tt | standby |
| opamp_offset_drift (own row) | at most 0.15 mV | 0.075 mV | tt, sample 6 of 10 | front_end |
| temperature_error_raw (printed only) | none | 54.4 C | ss_cold | sweep |
| temperature_error_stretch (stretch) | within 1.5 C | 0.82 C | ff_hot | sweep |
| conversion_time_12mhz (stretch) | at most 1.0 us | 0.959 us | ss_cold | conversion12 |
| function_12mhz (stretch) | at most 1.5 LSB | 67.4 LSB, missed | ss_cold | conversion12 |

The rows model_agreement, logic_bench, logic_reset, setup_slack, hold_slack
and route_violations are not measured yet, since the real-number model, the
logic bench and the logic's OpenROAD flow are not built; they stand in
signoff/pending with that reason. The verdict of that run is SIGNOFF OPEN.
The stretch row function_12mhz is missed at ss_cold (code 255 where 322 is
right), while tt and ff_hot give 0.26 and 0.25 LSB; signoff/pending holds
it with its figure, and its cause is not traced yet.

In the same run the comparator's strobe came 26.9, 37.5 and 21.2 ns after
cmp_clk rose at tt, ss_cold and ff_hot, with the preamplifier's gain at 8.6,
8.6 and 8.3 (cmp_noise bench), and the whole channel drew 313 uA at ss_cold
and 924 uA at ff_hot while converting (conversion bench; the row holds at tt
only). Sections 2 and 3 of doc/crossings.md give the blocks' benches at the
corner crossings and the sweep with mismatch.

The cmp_noise figure is an estimate: the noise frozen on the coupling
capacitors when the auto-zero opens, from a .noise analysis in the auto-zero
phase, and the preamplifier's noise over its bandwidth in the amplifying
phase, referred to the input; ngspice's transient itself is noiseless.

## 3 Drawn core

sar_core, the R-2R ladder with its switches and the comparator, is drawn by
layout/sar_core.tcl from the kit's device generators in Magic (`make layout`,
which writes build/layout/sar_core.gds). The ladder's 97 high_po strips stand
in one row with dummy strips at both ends, the units of bits 9 to 7 share
their centroid, and every series and leg unit is wired alike. The switches
sit beside their legs, mirrored. In the comparator's device rows the
preamplifier pair and the StrongARM pairs stand mirrored, the two coupling
capacitors are drawn alike, pre1 and pre2 get wires of one length, and the
ain and vdac feeds run straight on metal1 with the same length. Guard rings
surround the transistors, and every port is labelled on metal in the top cell.
The picture below is drawn from the GDS by doc/plot_layout.py.

![sar_core](doc/sar_core_layout.png)

The core's own configuration, signoff/sar_core.toml, runs DRC, LVS and
extraction on it, holds the extracted ladder's settling to 0.25 LSB at the
three corners, and plants one layout fault (the via that joins the two units
of the MSB leg left out, tests/faults/sar_core_msb_leg_via.patch), which LVS
must catch. In the CI run of commit abc1034 it gave SIGNOFF PASS: DRC clean in
Magic and KLayout, 249 devices and 17 ports matched by LVS, 3,660 fF of
wiring extracted, the fault caught by LVS, and a settling error of at most
0.094 LSB (ss_cold; 0.024 at tt and 0.007 at ff_hot). The core is 401.7 by
283.8 um, 114,008 um^2 (sar_core.area_um2); the ladder takes 359.0 by
283.8 um and the comparator 229.0 by 41.7 um, turned upright beside it.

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
sar_core included. At commit a53046f `make convert` printed code 392 and
27.08 C in 10.6 minutes, at a 0.1 ns step cap; it has not been run again
since.

The tests and the sign-off that CI runs:

    make test

`make test` builds the SAR logic and the drawn core, runs the pytest suite
and then `signoff run signoff/sar_core.toml` and
`signoff run signoff/tabard_therm.toml` side by side. `bash .ci/run` installs
what these need first and prints the open items of signoff/pending.
`make code-map` converts at typical every 15 C from -40 to 125 C and writes
the code map tabard/code_map.json. Outside CI, `make crossings`,
`make sweep-mismatch` and `make step-check` run the corner crossings, the
whole-circuit sweep with mismatch and the step cap comparison of section 6;
doc/crossings.md gives their results.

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

The conversion12 runs at ss_cold miss the stretch row function_12mhz at both
caps; signoff/pending says so. The wake-up before the first clock stays
2 us, against 0.81 us, the longest wake_us of the startup bench over the
three corners in the CI run below, and 1.10 us, the longest at the corner
crossings (doc/crossings.md).

One conversion at tt and 27 C on the extracted core thus took 9.7 minutes at
0.5 ns and 20.1 minutes at 0.1 ns on one thread, with other runs sharing the
eight cores.

The CI run of commit abc1034, from a fresh clone in a temporary folder with
an empty HOME, with nothing else running on the eight cores, took 43 minutes
against an aim of 30 and gave the figures of sections 2 and 3. The two
sign-off configurations run side by side, and signoff/sar_core.toml was done
in about 11 minutes. Of signoff/tabard_therm.toml's 42 minutes, the
conversions and the sweeps (twelve whole-circuit runs) were done 14 minutes
in, and the three conversion12 runs 23 minutes in. The comparator's mismatch benches ran last: each of
cmp_offset's 10 samples took 8 to 9 minutes and each of cmp_offset_drift's
5 to 6 minutes, since both search the offset with many short transients at a
0.1 ns step on the extracted core, and they held the last 20 minutes with
fewer cores busy. Shorter offset searches would bring CI under 30 minutes;
that change, with its comparison, has not been made.

The CI run of commit 2e21951, which changed only the figure parsing of the
noise bench and of `make step-check` and the records, was run the same way
and gave the same figures and verdicts (SIGNOFF PASS for sar_core, SIGNOFF
OPEN for the channel) in 44 minutes.

Outside CI, `make crossings CROSSING_JOBS=5` took 30 minutes and the mismatch
sweep 31 minutes, run together on the eight cores after that CI run, and
`make step-check` took 59 minutes with six jobs.
