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

## 2 Results

The table below gives the worst figure of each row of the specification
over the corners tt, ss_cold and ff_hot, from the CI run of commit f030ce5
(`bash .ci/run`, which runs `signoff run signoff/tabard_therm.toml`). Every
figure comes from the schematic with estimated wire loads, the whole channel
on transistors where the row says so; no layout is drawn yet. Each is
reproduced by `signoff sim signoff/tabard_therm.toml BENCH --corner CORNER`
with the bench and corner of its line.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| conversion_time | at most 1.5 us | 1.438 us | ss_cold | conversion |
| function_typical | at most 1.5 LSB | 0.55 LSB | tt | conversion |
| function | at most 1.5 LSB | 0.91 LSB | ff_hot | conversion |
| supply_current | at most 600 uA | 373 uA | tt | conversion |
| temperature_error | within 3 C | 0.92 C | ss_cold | sweep |
| slope | at least 2.5 LSB/C | 2.80 LSB/C | ss_cold | sweep |
| code_low | at least 16 | 181 | tt | sweep |
| code_high | at most 1007 | 806 | ss_cold | sweep |
| dnl | at most 0.9 LSB | 0.53 LSB | tt, sample 12 of 20 | dnl |
| phase_margin | at least 55 deg | 64.2 deg | ff_hot | stability |
| startup | at most 10 us | 0.150 us | ss_cold | startup |
| dac_settling (own row) | at most 0.25 LSB | 0.016 LSB | ss_cold | dac_settling |
| cmp_offset_cm (own row) | at most 2.0 mV | 0.64 mV | tt, sample 1 of 10 | cmp_offset |
| opamp_offset_drift (own row) | at most 0.15 mV | 0.129 mV | ss_cold | front_end |
| temperature_error_raw (printed only) | none | 53.6 C | ss_cold | sweep |
| conversion_time_12mhz (stretch) | at most 1.0 us | 0.959 us | ss_cold | conversion12 |
| function_12mhz (stretch) | at most 1.5 LSB | 0.91 LSB | ff_hot | conversion12 |

The rows model_agreement, logic_bench, logic_reset, setup_slack, hold_slack
and route_violations are not measured yet, since the real-number model, the
logic bench and the logic's OpenROAD flow are not built; they stand in
signoff/pending with that reason. The verdict of that run is SIGNOFF OPEN.

No noise analysis has been run. The comparator's coupling capacitors of
10 fF give about 1 mV rms of kT/C noise at its input by hand estimate,
about 0.6 LSB; ngspice's transient is noiseless, so no figure above
includes it.

The comparator departs from the plan's complementary StrongARM. Its input
pairs had independent offsets whose share moved with the common mode, and
the offset change over 0.3 to 1.35 V reached 13.6 mV over 10 mismatch
samples (cmp_offset bench, tt, `signoff sim signoff/tabard_therm.toml
cmp_offset --corner tt`, schematic, before the change). An
auto-zeroed preamplifier now sits at one operating point whatever the
common mode, ahead of a single NMOS StrongARM.

## 3 Use on a fresh machine

One whole-circuit conversion at typical, 1.8 V and 27 C, printing the code
and the temperature that it reads:

    make convert

At commit a53046f it printed code 392 and 27.08 C (schematic, tt), in 10.6
minutes with no other run on the machine.

The tests and the sign-off that CI runs:

    make test

`make test` builds the SAR logic, runs the pytest suite and then
`signoff run signoff/tabard_therm.toml` whole. `bash .ci/run` installs what
these need first and prints the open items of signoff/pending. `make code-map`
converts at typical every 15 C from -40 to 125 C and writes the code map
tabard/code_map.json.

## 4 Sign-off

The project needs the `signoff` command, which runs the benches at the
typical, slow-cold and fast-hot corners and holds every figure to the
specification. Only a last line of SIGNOFF PASS is signed off. While rows
stand in signoff/pending the verdict is SIGNOFF OPEN. The rows and cells that
are open, with their reasons and best figures, are listed in signoff/pending.

## 5 Run times

One whole-circuit conversion at typical and 27 C, about 41,000 points at a
step of at most 0.1 ns and reltol 1e-4, took 11 minutes on one ngspice
thread in `make code-map` (with six other runs on the machine), and 25
minutes in CI, where fifteen such runs share the eight cores. `make code-map` took 31
minutes with eight jobs. The CI run of commit f030ce5 took 34 minutes on
8 cores, against an aim of 30. The CI run of commit 6b446b4, from a fresh
clone in a temporary folder with an empty HOME, took 39 minutes and gave the
same figures as the table in section 2.
