# Tabard-therm datasheet

Ratiometric poly-resistor temperature sensor IP on SKY130, 10 bits in 1.44 us

## 1 Description

Tabard-therm converts die temperature to a 10-bit code for the thermal
protection of a power stage. A Wheatstone bridge of res_high_po against
res_generic_po, fed from the analog supply through a PMOS switch, gives a
differential voltage that grows with temperature, since the two poly layers
have different temperature coefficients. A difference amplifier of gain 12
on a two-stage Miller op-amp moves it to the converter's range around half
the supply; its network is balanced and its loop wide, so that its output
follows ripple on the supply to within 0.05 V/V at 100 kHz and 0.45 V/V at
1 MHz (section 8). An R-2R ladder referenced to the same supply, an auto-zeroed
StrongARM comparator and SAR logic convert it in 12 cycles of an 8 MHz
clock. Every voltage in the signal path is a ratio of the supply, so the
code depends on resistor ratios and temperature alone.

```
            vtop                    ain              vdac
 en ─► bridge ──bp,bn──► gain_network + opamp ──► sar_core (dac, comparator) ◄── dac[9:0]
         ▲                    ▲ ibias              ▲      │ cmp        ▲ cmp_clk
         │                  bias ◄── en ── nbias ──┘      ▼            │
        vdda                                          sar_logic ◄── clk, start, en ──► code[9:0], done
```

The blocks are SPICE subcircuits under ip/ and the logic is
rtl/sar_logic.sv. sar_core (ladder and comparator) is drawn by
layout/sar_core.tcl; the bridge, amplifier and bias are schematics with
estimated wire loads. model/tabard_therm_model.sv is a real-number model of
the whole channel, fitted to block runs at each corner.

## 2 Pins

The top cell tabard_therm has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | Analog supply and ratiometric reference, 1.7 to 1.9 V |
| vddd | supply | Logic supply, at the voltage of vdda |
| vss | ground | Common ground |
| clk | input | Conversion clock, 8 MHz (at most 12 MHz), 50% duty |
| start | input | One-cycle pulse, launched on a falling clk edge, sampled on the next rising edge |
| en | input | High enables the IP. Low powers down the bias, bridge, amplifier and comparator and resets the logic |
| code[9:0] | output | Result, valid when done rises and held until the next done |
| done | output | High for exactly one cycle, cycle 12 of a conversion |

Every bench drives the digital inputs through a sky130_fd_sc_hd__buf_2 and
loads each output with a sky130_fd_sc_hd__inv_2; the supplies come through
0.5 Ohm.

## 3 Operating conditions

The IP is signed off at the three corners below. Every figure of section 4
holds at all three unless its line names fewer.

| Corner | Process | Supply | Die temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | -40 C | high |
| ff_hot | fast | 1.9 V | 125 C | low |

The sweep and model benches also convert at -40, 27 and 125 C at each
corner, so the whole temperature range is reached at every process and
supply corner. Five crossing corners (slow at 125 C, fast at -40 C, fast at
1.7 V, and passives against the transistors) were run outside CI for the
block benches (Tabard-therm corner crossings, section 2).

## 4 Electrical characteristics

The table below gives the worst figure of every row of the specification
and of the project's own rows over the three corners, from
the CI run of commit e38b82a (`bash .ci/run`, whose
`signoff run signoff/tabard_therm.toml` gave SIGNOFF PASS). Each figure is
reproduced by `signoff sim signoff/tabard_therm.toml BENCH --corner CORNER`.
The source column says what was simulated: "extracted core" is sar_core's
netlist extracted from its layout with wiring capacitance, the front end
(bridge, amplifier and bias) is its schematic with estimated wire loads, and
"model" is the real-number model fitted to the model bench's own block runs
at that corner or mismatch sample. A "sample" is one of the row's fixed-seed
mismatch samples at tt.

| Characteristic | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| Conversion time at 8 MHz, start to done, extracted DAC and comparator | at most 1.5 us | 1.4382 us | ss_cold | conversion | extracted core, schematic front end |
| Code against the amplifier output, whole circuit on transistors, typical corner | at most 1.5 LSB | 0.054445 LSB | tt | conversion | extracted core, schematic front end |
| Code against the amplifier output, whole circuit on transistors, every corner | at most 1.5 LSB | 0.57349 LSB | ss_cold | conversion | extracted core, schematic front end |
| Supply current while converting, 1.8 V, 27 C | at most 600 uA | 522.94 uA | tt | conversion | extracted core, schematic front end |
| Error at -40, 27 and 125 C after one-point offset correction, whole circuit on transistors | at most 3 C | 1.1629 C | ss_cold | sweep | extracted core, schematic front end |
| Least slope between -40, 27 and 125 C, whole circuit on transistors | at least 2.5 LSB/C | 3.0612 LSB/C | ss_cold | sweep | extracted core, schematic front end |
| Lowest code from -40 to 125 C | at least 16 LSB | 148 LSB | tt | sweep | extracted core, schematic front end |
| Highest code from -40 to 125 C | at most 1007 LSB | 834 LSB | ss_cold | sweep | extracted core, schematic front end |
| Model code against the transistors at -40, 27 and 125 C | at most 2 LSB | 1 LSB | ss_cold | sweep | model against the transistors |
| DNL at the carries into bits 6 to 9, extracted DAC, fixed-seed mismatch | at most 0.9 LSB | 0.4417 LSB | tt sample 14 of 20 | dnl | extracted core |
| Difference amplifier loop phase margin, loaded by the comparator | at least 55 deg | 99.164 deg | ff_hot | stability | schematic, extracted core as load |
| Bias current within 1% of final after a 10 us supply ramp | at most 10 us | 0.33328 us | ss_cold | startup | schematic |
| Self-checking bench of the SAR logic around the model | at most 0 | 0 | tt | logic | RTL with the model, Icarus |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | tt | logic | RTL with the model, Icarus |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.4706 ns | tt | flow | routed logic, OpenSTA |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1192 ns | tt | flow | routed logic, OpenSTA |
| Routing violations of the SAR logic | at most 0 | 0 | tt | flow | routed logic, OpenSTA |
| Error at -40, 27 and 125 C before the offset correction, printed only (stretch) | printed only | 53.194 C | ss_cold | sweep | extracted core, schematic front end |
| temperature_error_stretch (stretch) | at most 1.5 C | 1.1629 C | ss_cold | sweep | extracted core, schematic front end |
| conversion_time_12mhz (stretch) | at most 1 us | 0.95899 us | ss_cold | conversion12 | extracted core, schematic front end |
| function_12mhz (stretch) | at most 1.5 LSB | 0.57133 LSB | ss_cold | conversion12 | extracted core, schematic front end |
| Least model code slope over the 5 C steps from -40 to 125 C, parameters from the corner's block runs | at least 2.5 LSB/C | 2.8 LSB/C | tt | model | model |
| Model error over the 5 C steps after the one-point correction, parameters from each mismatch sample's block runs | at most 3 C | 1.1629 C | tt sample 1 of 20 | model | model |
| Ladder error at the comparator strobe after the steps 0 to 512, 512 to 256 and 512 to 768 at 8 MHz | at most 0.25 LSB | 0.0739 LSB | tt | dac_settling | extracted core |
| Comparator offset change from 0.69 V over 0.3 to 1.35 V common mode, fixed-seed mismatch | at most 2 mV | 0.12 mV | tt sample 9 of 10 | cmp_offset | extracted core |
| Supply less the highest coupled preamplifier gate from start to done, so no gate exceeds its rating | at least 0 mV | 220.83 mV | ss_cold | conversion | extracted core, schematic front end |
| Least end slope of the quadratic through the codes at -40, 27 and 125 C, whole circuit on transistors | at least 2.75 LSB/C | 2.8494 LSB/C | ss_cold | sweep | extracted core, schematic front end |
| Comparator offset without mismatch at 0.69 V common mode, extracted core | at most 0.3 mV | 0.02 mV | tt | cmp_offset | extracted core |
| cmp_clk rising to the decision held at cmp, worst of the ten decisions of a conversion at 12 MHz | at most 33 ns | 31.282 ns | ss_cold | conversion12 | extracted core, schematic front end |
| Comparator offset change from 27 C to -40 and 125 C at the code converted at each temperature, fixed-seed mismatch | at most 1 mV | 0.52 mV | tt sample 4 of 10 | cmp_offset_drift | extracted core, schematic front end |
| Comparator input-referred noise of one decision, estimate from .noise: charge frozen by the auto-zero and the preamplifier over its bandwidth | at most 1 mV | 0.70971 mV | ff_hot | cmp_noise | extracted core, schematic front end, .noise estimate |
| Supply current with en low and the clock stopped, transient, whole channel, typical corner | at most 1 uA | 0.52795 uA | tt | standby | extracted core, schematic front end |
| Op-amp input-referred offset change from 27 C to -40 and 125 C, fixed-seed mismatch | at most 0.15 mV | 0.096816 mV | tt sample 6 of 10 | front_end | schematic, extracted core as load |
| Input-referred code noise of one conversion, front end at ain and comparator, estimate from .noise | at most 0.8 LSB | 0.68534 LSB | ff_hot | cmp_noise | extracted core, schematic front end, .noise estimate |
| \|ain - r vdda\| per volt of ripple on vdda at 100 kHz, r = ain / vdda at DC, worst of -40, 27 and 125 C, extracted core as load | at most 0.05 V/V | 0.040902 V/V | ss_cold | supply_ripple | schematic, extracted core as load |
| \|ain - r vdda\| per volt of ripple on vdda at 1 MHz, worst of -40, 27 and 125 C, extracted core as load | at most 0.45 V/V | 0.35793 V/V | ss_cold | supply_ripple | schematic, extracted core as load |
| Peak of \|ain - r vdda\| per volt from 100 kHz to 10 MHz over r, worst of -40, 27 and 125 C, extracted core as load | at most 1.25 | 0.93856 | ss_cold | supply_ripple | schematic, extracted core as load |
| en rising to ain within 0.25 LSB of its final value, supply up, converter idle | at most 1.5 us | 0.98572 us | ss_cold | startup | schematic, extracted core as load |

Every row holds, the stretch rows included: conversion at 12 MHz reads
within 0.57 LSB at every corner. Figures printed beside the rows in the same
run: the whole channel drew 432 uA at ss_cold and 1,094 uA at ff_hot while
converting; the code error stayed within 0.57 LSB at every point of the
sweep; the comparator's offset without mismatch read 0.02 mV at every
corner; and the model's codes equalled the transistors' at -40, 27 and
125 C at every corner but one: at ss_cold and -40 C the transistors
convert 305 and the model 304. The error after the one-point correction is
at most 1.16 C, at ss_cold and 125 C, through the code map fitted again to
this front end (section 6).

The ladder's DNL at the carries into bits 6 to 9 is shown below for the 20
fixed-seed samples at tt, from its levels at DC on the extracted core.
Without mismatch the worst carry gives 0.011, 0.019 and 0.033 LSB at tt,
ss_cold and ff_hot, so the switches' spread over the corners adds little
(`signoff sim signoff/tabard_therm.toml dnl --corner tt,ss_cold,ff_hot
--samples 0`, commit cf3f0aa, extracted core).

![DNL](dnl.png)

The difference amplifier's loop gain, broken between the op-amp output and
ain by Tian's probe with sar_core's input as the load, is shown below at the
three corners (stability bench).

![loop gain](loop_gain.png)

## 5 Timing

A conversion takes twelve rising clk edges, e0 to e11. The table below
gives what each edge does.

| Edge | Action |
|---|---|
| e0 | start sampled; the logic turns busy |
| e1 | MSB trial applied to the ladder |
| e2 to e10 | the decision on the bit under trial is stored and the next trial applied |
| e11 | the LSB decision is stored, code is loaded and done rises |
| e12 | done falls; a start sampled here begins the next conversion |

The ladder settles while clk is high. The comparator clock is
cmp_clk = not clk and evaluate, so the comparator evaluates while clk is
low, from the falling edge after e1 to the one after e10, and resets when
clk rises, after the logic has stored its decision. Its strobe waits a high_po and MIM delay
(14.9 to 26.8 ns over the corners) for the auto-zeroed preamplifier and the
ladder to settle, and the decision is held at cmp at most 31.3 ns after
cmp_clk rises (cmp_decision_ns, conversion12 bench at ss_cold, extracted
core, schematic front end, sign-off run of section 4), inside the 41.7 ns
half period of a 12 MHz clock. At the corner crossings the decision took at
most 31.64 ns (ss_hot; conversion12 on the extracted core, outside CI,
Tabard-therm corner crossings, section 2).

```
edge        e0      e1      e2      e3    ...     e10     e11     e12
clk     ____|‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|_ ... ___|‾‾‾|___|‾‾‾|___|‾‾‾|___
start   __|‾‾‾‾‾‾‾|______________________ ... ______________________________
dac     ============| bit 9 | bit 8 | b7  ... | bit 0 |=======================
cmp_clk ________________|‾‾‾|___|‾‾‾|___| ... |‾‾‾|___|‾‾‾|_______________
done    _________________________________ ... _________|‾‾‾‾‾‾‾|_________
code    ==== previous =================== ... =========|==== new =========
```

The diagram is not to scale; each dac field holds the trial of that bit
over the bits already decided, and cmp_clk pulses ten times.

The conversion time runs from start rising at the pin to done rising: 11.5
periods and the clock-to-output delay. A start is ignored while busy, at
the done edge e11, and until en has passed the logic's two-stage
synchroniser.

After en rises, the bias starts and the amplifier output settles before
the first start may be sampled. The table below gives the wake-up
measured by the startup bench (en stepped with the supply up; ain within
0.25 LSB of its final value) and the bias settling, in the run of
section 4; the row wake_up holds it to 1.5 us at every corner. The first
start must come at least 2 us after en rises, which leaves a microsecond
beyond the longest wake-up at the corners; every whole-circuit bench
starts its clock 2 us after en. The loop's crossover, 2.3 to 4.6 MHz over
the corners, sets these wake-ups.

| Corner | Wake-up, ain within 0.25 LSB | Bias within 1% of final |
|---|---|---|
| tt | 0.73 us | 0.26 us |
| ss_cold | 0.99 us | 0.33 us |
| ff_hot | 0.53 us | 0.22 us |

At the corner crossings the longest wake-up was 0.95 us, at ss_hot
(Tabard-therm corner crossings, section 2, outside CI), against 1.71 us on
the former front end.

![start-up](startup.png)

## 6 Transfer and one-point correction

The code rises by about 3.2 LSB/C from about 148 at -40 C to about 683 at
125 C at tt. The corners move the whole transfer by up to 140 codes, since
the res corner moves the two poly layers apart, while the slope changes
little. The plot below shows the model's code at each corner over the range
in 5 C steps, with parameters fitted to the model bench's own block runs
there, and the whole circuit's codes from the sweep bench on transistors.

![transfer](transfer.png)

A temperature is read from a code with the code map, T = a0 + a1 c + a2 c^2,
fitted by least squares to whole-circuit codes at tt every 15 C from -40 to
125 C and committed as tabard/code_map.json by `make code-map`, which
simulates the schematic of every block, sar_core included. It was run on
the front end of commit 4d4b549, in the working tree that became commit
e38b82a (24 minutes, four conversions at a time beside other runs); the
new front end had moved the codes at tt by up to two (148 for 150 at
-40 C, 380 for 381 at 27 C). The coefficients below are the committed
ones.

| Coefficient | Value |
|---|---|
| a0 | -78.742 C |
| a1 | 0.253017 C per LSB |
| a2 | 6.6019e-5 C per LSB squared |
| code at 27 C, typical | 380 |

The one-point correction removes each part's offset. The part converts once
at a known 27 C, giving code27, and every later code is corrected before
the map:

    c = code - code27 + 380
    T = a0 + a1 c + a2 c^2

Without the correction the res corner alone moves the reading by tens of
degrees. The plot below gives the error after it.

![corrected error](temperature_error.png)

## 7 Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise of a conversion is an estimate from .noise
(cmp_noise bench, run of section 4). The front end's noise at ain comes
from one .noise of the closed loop of bridge, gain network and op-amp,
loaded as in the top cell, from 10 Hz to 10 GHz, so the loop's own
bandwidth sets it. The comparator's is the charge that the auto-zero
freezes on the coupling capacitors and the preamplifier's output noise over
its bandwidth, referred to the input. The two add in quadrature to the code
noise of one conversion, in LSB of the corner's supply and in degrees
through the local slope of the sweep at that corner (2.87, 2.85 and
2.90 LSB/C).

| Corner | Front end at ain | Comparator | Code noise | In temperature |
|---|---|---|---|---|
| tt, 1.8 V | 0.83 mV rms | 0.52 mV rms | 0.56 LSB rms | 0.19 C rms |
| ss_cold, 1.7 V | 0.66 mV rms | 0.40 mV rms | 0.46 LSB rms | 0.16 C rms |
| ff_hot, 1.9 V | 1.06 mV rms | 0.71 mV rms | 0.69 LSB rms | 0.24 C rms |

The op-amp (mostly its NMOS load mirror) and the gain network's resistors
give nearly equal shares of the front end's noise, then the bridge. The
loop is wider than before for the supply's sake (section 8); the network
at a third of its former impedance and the lead capacitor across R2, which
rolls the noise gain off above about 7 MHz, hold the code noise under
0.8 LSB at every corner (Tabard-therm design failures, sections 38
and 48).
The conversions come 1.5 us apart, far
apart beside the loop's time constant, so their noise is nearly
independent, and averaging N codes divides it by about the square root of
N, as the table below gives; flicker noise, 0.15 mV of the front end's
figure at tt on the schematic, does not average away. The one-point correction subtracts a second
conversion, which adds its noise once more, about 1.4 times the single
figure unless code27 is itself averaged.

| Corner | One conversion | Mean of 4 | Mean of 16 |
|---|---|---|---|
| tt | 0.19 C rms | 0.10 C rms | 0.05 C rms |
| ss_cold | 0.16 C rms | 0.08 C rms | 0.04 C rms |
| ff_hot | 0.24 C rms | 0.12 C rms | 0.06 C rms |

No code histogram was simulated.

## 8 Supply

### 8.1 Ripple on the supply

The ladder is referenced to vdda and follows it at once; the amplifier's
output ain follows it through the front end. Ripple on vdda therefore
moves the code by the error ain - r vdda seen at the decisions, where r is
ain over vdda at DC. The supply_ripple bench gives that error per volt of
ripple on vdda, with the extracted core as ain's load, at -40, 27 and
125 C at each corner (run of section 4). The table below gives it at
125 C, where r is largest (0.67, 0.81 and 0.72 at tt, ss_cold and ff_hot)
and where the alarm of a power stage works, in LSB and in C per mV of
ripple, and the ripple that keeps the error within 0.5 C. The temperature
is read through the code map's slope at each corner's code.

| Ripple frequency | tt, LSB per mV | tt, C per mV | tt, ripple for 0.5 C | ss_cold, LSB per mV | ss_cold, C per mV | ss_cold, ripple for 0.5 C | ff_hot, LSB per mV | ff_hot, C per mV | ff_hot, ripple for 0.5 C |
|---|---|---|---|---|---|---|---|---|---|
| 100 kHz | 0.014 | 0.0048 | 104 mV | 0.025 | 0.0089 | 56 mV | 0.011 | 0.0038 | 130 mV |
| 300 kHz | 0.042 | 0.014 | 35 mV | 0.073 | 0.027 | 19 mV | 0.033 | 0.012 | 43 mV |
| 1 MHz | 0.13 | 0.045 | 11 mV | 0.22 | 0.078 | 6.4 mV | 0.11 | 0.037 | 13 mV |
| 2 MHz | 0.22 | 0.075 | 6.7 mV | 0.33 | 0.12 | 4.2 mV | 0.19 | 0.067 | 7.5 mV |
| 5 MHz | 0.31 | 0.11 | 4.7 mV | 0.42 | 0.15 | 3.3 mV | 0.31 | 0.11 | 4.6 mV |
| 10 MHz | 0.35 | 0.12 | 4.2 mV | 0.46 | 0.17 | 3.0 mV | 0.36 | 0.13 | 4.0 mV |

![supply ripple](supply_ripple.png)

At DC the code is ratiometric: from vdd to vdd + 10 mV it moved by at most
0.0027 LSB per mV (ss_cold, -40 C; ripple_dc figures of the same runs).
Below about 100 kHz the loop holds ain to the supply within 0.04 V/V. Above
the loop's crossover, 2.3 to 4.6 MHz over the corners (stability bench),
ain no longer follows, and the error tends to r times the ripple (0.92 to
0.93 of it at 10 MHz and 125 C); it never exceeded r times the ripple at
any of the nine points (ripple_peak, at most 0.94). The converter has no
sample-and-hold, so a conversion ends between the extremes of the error
seen at its ten decisions, and the peak error bounds a conversion's.
Ripple on vss acts as ripple of the other sign on vdda.

Ripple that is not locked to the conversions meets each conversion at
another phase, so its error averages towards zero over several codes, as
noise does (section 7). Ripple locked to them, a regulator at 1 or 2 MHz
on the clock of 1 MHz of conversions at 12 MHz, or 2 MHz against 667 kHz
at 8 MHz, meets every bit at the same phase and gives a fixed,
code-dependent error: near a carry a code sticks over the error and skips
twice it. Neither averaging nor the one-point correction removes it, since
a production trim at 27 C sees no application ripple. Ripple within about
a sixteenth of the conversion rate of one of its harmonics beats too
slowly for a mean of 16 codes to remove. Whole conversions with 20 mV of
ripple on both supplies at 0.3, 1 and 2 MHz, at four phases each, stayed
within one code of the code without ripple at tt and 27 C and within three
at ff_hot and 125 C (`make ripple`, outside CI, Tabard-therm corner
crossings, section 8).

### 8.2 Current and energy

The whole channel's supply current over a conversion, from the
conversion and conversion12 benches, and in standby with en low and the
clock stopped, from the standby bench, in the run of section 4 with the
extracted core, are given below with the energy of one conversion (current
times supply times the conversion time). The specification bounds the
current at 8 MHz at tt, 1.8 V and 27 C, and the project's own standby row
bounds the standby current at tt.

| Condition | tt | ss_cold | ff_hot |
|---|---|---|---|
| Converting, 8 MHz | 523 uA | 432 uA | 1,094 uA |
| Energy of a conversion, 8 MHz (1.44 us) | 1.35 nJ | 1.06 nJ | 2.99 nJ |
| Converting, 12 MHz | 540 uA | 447 uA | 1,123 uA |
| Energy of a conversion, 12 MHz (0.96 us) | 0.93 nJ | 0.73 nJ | 2.05 nJ |
| Standby, en low | 0.53 uA | not run | not run, and far above 1 uA, because the ladder's leg switches, held off at code 0, leak when fast and hot |

The bridge takes about 180 uA at tt, the op-amp about 100 uA and the gain
network's mid-scale tap 11 uA, the bias about 25 uA and the comparator's
preamplifier 20 uA; the ladder draws its current from the codes under
trial.

## 9 Area

sar_core is drawn: 404.9 by 283.8 um, 114,916 um^2, from its bounding box in
signoff/sar_core.toml (sar_core.area_um2). The SAR logic went through the
stock flow on a 90 by 90 um die, 8,100 um^2, with 1,702 um^2 of cells. The
other blocks are not drawn, and their area is an estimate from
`python3 doc/area.py`: each device's drawn size with its heads, contacts
and spacing, scaled by the 1.44 that the same count gives for sar_core
against its drawn box.

| Block | Area | Source |
|---|---|---|
| sar_core (ladder and comparator) | 114,916 um^2 | drawn, signoff |
| bridge | 21,800 um^2 | estimate |
| gain_network | 6,800 um^2 | estimate |
| opamp | 6,100 um^2 | estimate |
| bias | 550 um^2 | estimate |
| sar_logic | 8,100 um^2 | flow's die |
| Channel | about 158,000 um^2 | sum, before the top-level wiring |

![sar_core](sar_core_layout.png)

## 10 Limits and open items

The IP has the limits and open items below.

- Conversion at 12 MHz holds at every corner, with the decision at cmp at
  most 31.3 ns after cmp_clk rises (ss_cold) against the 41.7 ns half
  period. At the five corner crossings, outside CI, the decision took at
  most 31.64 ns (ss_hot) and the ladder's error at the strobe at most
  0.219 LSB (ff_hot_high_rc), against 33 ns and 0.25 LSB (Tabard-therm
  corner crossings, section 2).
- The error after the one-point correction was within 1.16 C on
  transistors at the three corners (-40, 27 and 125 C) and within 1.16 C
  on the model every 5 C, against the 1.5 C stretch row; without the
  correction it reaches 53 C at ss_cold.
- Ripple on vdda moves the code by the error of section 8.1: at 125 C,
  20 mV at 1 MHz gives up to 4.3 LSB (1.6 C) at ss_cold. Ripple locked to the
  conversions gives a fixed, code-dependent error that neither averaging
  nor the one-point correction removes; spacing the conversions by a
  varying gap is left to the control logic.
- Only sar_core is drawn. The bridge, amplifier and bias are simulated as
  schematics with estimated wire loads, and their area is an estimate.
- Noise is an estimate from .noise (section 7); no code histogram was
  simulated.
- The comparator's offset and the op-amp's drift were run with 10 fixed-seed
  mismatch samples, the DNL with 20 and the model's whole loop with 20, at
  tt alone; the op-amp's drift also with 40 fresh samples at tt and at
  ss_cold, outside CI (at most 0.127 mV, Tabard-therm corner crossings,
  section 9). The whole circuit with mismatch ran for four seeds at tt,
  outside CI, on the design before the present front end: within 0.60 C
  after the correction (Tabard-therm corner crossings, section 3); it was
  not run again.
- The code map was fitted to the schematic of every block; the drawn core
  gives the same codes at tt (148, 380 and 683 at -40, 27 and 125 C).
