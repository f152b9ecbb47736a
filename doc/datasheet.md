# Tabard-therm datasheet

Ratiometric poly-resistor temperature sensor IP on SKY130, 10 bits in 1.44 us

## 1 Description

Tabard-therm converts die temperature to a 10-bit code for the thermal
protection of a power stage. A Wheatstone bridge of res_high_po against
res_generic_po, fed from the analog supply through a PMOS switch, gives a
differential voltage that grows with temperature, since the two poly layers
have different temperature coefficients. A difference amplifier of gain 12
on a two-stage Miller op-amp moves it to the converter's range around half
the supply. An R-2R ladder referenced to the same supply, an auto-zeroed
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
| clk | input | Conversion clock, 8 MHz, 50% duty |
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
and of the project's own rows over the three corners, from the CI run of
commit bbb48d7 (`bash .ci/run` from a clean clone, which ran
`signoff run signoff/tabard_therm.toml`; SIGNOFF PASS). Each figure is
reproduced by `signoff sim signoff/tabard_therm.toml BENCH --corner CORNER`.
The source column says what was simulated: "extracted core" is sar_core's
netlist extracted from its layout with wiring capacitance, the front end
(bridge, amplifier and bias) is its schematic with estimated wire loads, and
"model" is the real-number model fitted to the model bench's own block runs
at that corner or mismatch sample. A "sample" is one of the row's fixed-seed
mismatch samples at tt.

| Characteristic | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| Conversion time at 8 MHz, start to done, extracted DAC and comparator | at most 1.5 us | 1.438 us | ss_cold | conversion | extracted core, schematic front end |
| Code against the amplifier output, whole circuit on transistors, typical corner | at most 1.5 LSB | 0.2661 LSB | tt | conversion | extracted core, schematic front end |
| Code against the amplifier output, whole circuit on transistors, every corner | at most 1.5 LSB | 0.563 LSB | ss_cold | conversion | extracted core, schematic front end |
| Supply current while converting, 1.8 V, 27 C | at most 600 uA | 391.4 uA | tt | conversion | extracted core, schematic front end |
| Error at -40, 27 and 125 C after one-point offset correction, whole circuit on transistors | at most 3 C | 0.8191 C | ff_hot | sweep | extracted core, schematic front end |
| Least slope between -40, 27 and 125 C, whole circuit on transistors | at least 2.5 LSB/C | 2.806 LSB/C | ss_cold | sweep | extracted core, schematic front end |
| Lowest code from -40 to 125 C | at least 16 LSB | 181 LSB | tt | sweep | extracted core, schematic front end |
| Highest code from -40 to 125 C | at most 1007 LSB | 808 LSB | ss_cold | sweep | extracted core, schematic front end |
| Model code against the transistors at -40, 27 and 125 C | at most 2 LSB | 0 LSB | tt | sweep | model against the transistors |
| DNL at the carries into bits 6 to 9, extracted DAC, fixed-seed mismatch | at most 0.9 LSB | 0.4498 LSB | tt sample 2 of 20 | dnl | extracted core |
| Difference amplifier loop phase margin, loaded by the comparator | at least 55 deg | 60.28 deg | ff_hot | stability | schematic, extracted core as load |
| Bias current within 1% of final after a 10 us supply ramp | at most 10 us | 0.2401 us | ss_cold | startup | schematic |
| Self-checking bench of the SAR logic around the model | at most 0 | 0 | tt | logic | RTL with the model, Icarus |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | tt | logic | RTL with the model, Icarus |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.4706 ns | tt | flow | routed logic, OpenSTA |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1192 ns | tt | flow | routed logic, OpenSTA |
| Routing violations of the SAR logic | at most 0 | 0 | tt | flow | routed logic, OpenSTA |
| Error at -40, 27 and 125 C before the offset correction, printed only (stretch) | printed only | 54.38 C | ss_cold | sweep | extracted core, schematic front end |
| temperature_error_stretch (stretch) | at most 1.5 C | 0.8191 C | ff_hot | sweep | extracted core, schematic front end |
| conversion_time_12mhz (stretch) | at most 1 us | 0.959 us | ss_cold | conversion12 | extracted core, schematic front end |
| function_12mhz (stretch) | at most 1.5 LSB | 67.42 LSB | ss_cold | conversion12 | extracted core, schematic front end |
| Least model code slope over the 5 C steps from -40 to 125 C, parameters from the corner's block runs | at least 2.5 LSB/C | 2.6 LSB/C | tt | model | model |
| Model error over the 5 C steps after the one-point correction, parameters from each mismatch sample's block runs | at most 3 C | 0.9031 C | tt sample 3 of 20 | model | model |
| Ladder error at the comparator strobe after the steps 0 to 512, 512 to 256 and 512 to 768 at 8 MHz | at most 0.25 LSB | 0.0206 LSB | tt | dac_settling | extracted core |
| Comparator offset change from 0.69 V over 0.3 to 1.35 V common mode, fixed-seed mismatch | at most 2 mV | 0.36 mV | tt sample 1 of 10 | cmp_offset | extracted core |
| Supply less the highest coupled preamplifier gate from start to done, so no gate exceeds its rating | at least 0 mV | 105.8 mV | ss_cold | conversion | extracted core, schematic front end |
| Least end slope of the quadratic through the codes at -40, 27 and 125 C, whole circuit on transistors | at least 2.5 LSB/C | 2.611 LSB/C | ss_cold | sweep | extracted core, schematic front end |
| Comparator offset change from 27 C to -40 and 125 C at the code converted at each temperature, fixed-seed mismatch | at most 1 mV | 0.72 mV | tt sample 6 of 10 | cmp_offset_drift | extracted core, schematic front end |
| Comparator input-referred noise of one decision, estimate from .noise: charge frozen by the auto-zero and the preamplifier over its bandwidth | at most 1 mV | 0.7359 mV | ff_hot | cmp_noise | extracted core, .noise estimate |
| Supply current with en low and the clock stopped, transient, whole channel | at most 1 uA | 0.4813 uA | tt | standby | extracted core, schematic front end |
| Op-amp input-referred offset change from 27 C to -40 and 125 C, fixed-seed mismatch | at most 0.15 mV | 0.07547 mV | tt sample 6 of 10 | front_end | schematic, extracted core as load |

The stretch row function_12mhz, conversion at 12 MHz, is missed at ss_cold
(section 10). Figures printed beside the rows in the same run: the whole
channel drew 313 uA at ss_cold and 924 uA at ff_hot while converting; the
model's codes equalled the transistors' at -40, 27 and 125 C at every
corner, and its corrected error over the 5 C steps was 0.79, 0.62 and
1.07 C at tt, ss_cold and ff_hot.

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
(21 to 38 ns over the corners) for the auto-zeroed preamplifier to settle.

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
section 4. The first start must come at least 2 us after en rises,
which leaves more than half again the longest wake-up; every whole-circuit
bench starts its clock 2 us after en.

| Corner | Wake-up, ain within 0.25 LSB | Bias within 1% of final |
|---|---|---|
| tt | 0.71 us | 0.19 us |
| ss_cold | 0.81 us | 0.24 us |
| ff_hot | 0.72 us | 0.15 us |

At the corner crossings the longest wake-up was 1.10 us (Tabard-therm
corner crossings, section 2, outside CI).

![start-up](startup.png)

## 6 Transfer and one-point correction

The code rises by about 2.8 LSB/C from about 180 at -40 C to about 670 at
125 C at tt. The corners move the whole transfer by up to 140 codes, since
the res corner moves the two poly layers apart, while the slope changes
little. The plot below shows the model's code at each corner over the range
in 5 C steps, with parameters fitted to the model bench's own block runs
there, and the whole circuit's codes from the sweep bench on transistors.

![transfer](transfer.png)

A temperature is read from a code with the code map, T = a0 + a1 c + a2 c^2,
fitted by least squares to whole-circuit codes at tt every 15 C from -40 to
125 C and committed as tabard/code_map.json by `make code-map`, run on the
schematic of every block before sar_core was drawn (the drawn core gives the
same codes at tt). The coefficients below are the committed ones.

| Coefficient | Value |
|---|---|
| a0 | -91.339 C |
| a1 | 0.271047 C per LSB |
| a2 | 7.9209e-5 C per LSB squared |
| code at 27 C, typical | 392 |

The one-point correction removes each part's offset. The part converts once
at a known 27 C, giving code27, and every later code is corrected before
the map:

    c = code - code27 + 392
    T = a0 + a1 c + a2 c^2

Without the correction the res corner alone moves the reading by tens of
degrees. The plot below gives the error after it.

![corrected error](temperature_error.png)

## 7 Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the comparator's noise is an estimate from .noise: the charge
that the auto-zero freezes on the coupling capacitors, and the
preamplifier's output noise over its bandwidth, referred to the input
(cmp_noise bench, run of section 4). The table below gives it at each
corner, with the code noise that it gives: one LSB is the supply over 1024,
and one degree about 2.8 LSB.

| Corner | Comparator noise, one decision | Code noise | In temperature |
|---|---|---|---|
| tt, 1.8 V | 0.57 mV rms | 0.32 LSB rms | 0.12 C rms |
| ss_cold, 1.7 V | 0.47 mV rms | 0.28 LSB rms | 0.10 C rms |
| ff_hot, 1.9 V | 0.74 mV rms | 0.40 LSB rms | 0.14 C rms |

The one-point correction subtracts a second conversion, which adds its
noise once more, about 1.4 times these figures. The noise of the bridge and
the difference amplifier, which the auto-zero does not sample, was not
estimated, and no code histogram was simulated.

## 8 Supply current

The whole channel's supply current over a conversion, from the
conversion bench, and in standby with en low and the clock stopped, from
the standby bench, both in the run of section 4 with the extracted core,
are given below. The specification bounds the first at
tt, 1.8 V and 27 C, and the second at tt.

| Condition | tt | ss_cold | ff_hot |
|---|---|---|---|
| Converting, 8 MHz | 391 uA | 313 uA | 924 uA |
| Standby, en low | 0.48 uA | not run | not run |

The bridge takes about 90 uA at tt, the op-amp and gain network about
90 uA, and the bias about 25 uA; the ladder draws its current from the
codes under trial.

## 9 Area

sar_core is drawn: 401.7 by 283.8 um, 114,008 um^2, from its bounding box in
signoff/sar_core.toml (sar_core.area_um2). The SAR logic went through the
stock flow on a 90 by 90 um die, 8,100 um^2, with 1,702 um^2 of cells. The
other blocks are not drawn, and their area is an estimate from
`python3 doc/area.py`: each device's drawn size with its heads, contacts
and spacing, scaled by the 1.42 that the same count gives for sar_core
against its drawn box.

| Block | Area | Source |
|---|---|---|
| sar_core (ladder and comparator) | 114,008 um^2 | drawn, signoff |
| bridge | 42,000 um^2 | estimate |
| gain_network | 26,000 um^2 | estimate |
| opamp | 5,400 um^2 | estimate |
| bias | 550 um^2 | estimate |
| sar_logic | 8,100 um^2 | flow's die |
| Channel | about 196,000 um^2 | sum, before the top-level wiring |

![sar_core](sar_core_layout.png)

## 10 Limits and open items

The IP has the limits and open items below.

- Conversion at 12 MHz, a stretch row, fails at ss_cold: the code came out
  255 where 322 is right (67 LSB), while tt and ff_hot were within
  0.26 LSB. The ladder's settling at ss takes most of the 41.7 ns phase and
  the strobe comes 37.5 ns into it; the cause is not traced. Use 8 MHz.
- The error after the one-point correction was within 0.82 C on
  transistors at the three corners (-40, 27 and 125 C) and within 1.07 C
  on the model every 5 C, against the 1.5 C stretch row; without the
  correction it reaches 54 C at ss_cold.
- Only sar_core is drawn. The bridge, amplifier and bias are simulated as
  schematics with estimated wire loads, and their area is an estimate.
- Noise is an estimate from .noise (section 7); the front end's noise is
  not estimated.
- The comparator's offset and the op-amp's drift were run with 10 fixed-seed
  mismatch samples, the DNL with 20 and the model's whole loop with 20, at
  tt alone; the whole circuit with mismatch was run for four seeds, outside
  CI (Tabard-therm corner crossings, sections 3 and 5).
- The code map was fitted to the schematic of every block before sar_core
  was drawn; the drawn core gives the same codes at tt (181, 392 and 669 at
  -40, 27 and 125 C).
