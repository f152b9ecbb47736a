# Tabard-therm design failures

Each failure met while building the channel is kept here with its cause and
its fix, newest last.

## 1 Ladder DNL of 511 LSB at the MSB carry

- Symptom: the first dnl run at tt printed dnl_max_lsb of about 511.
- Cause: the bench's bit waveforms did not spell the listed codes, so the
  levels read as codes 255 and 256 were codes 0 and 127.
- Fix: the bit waveforms are derived from the code list. The same run then
  gave 0.52 LSB worst over 20 fixed-seed samples at tt.

## 2 dnl bench printed no figures

- Symptom: every mismatch sample of the dnl bench reported that its
  measures found nothing.
- Cause: the deck built the sample times from vectors written as
  `( 0 63 ... )`, which ngspice's control language does not parse, and a
  `meas ... at=$&t` inside a loop.
- Fix: one measure a code at a fixed time.

## 3 Testbench check that called itself

- Symptom: reading the SAR logic testbench before its first run showed that
  the task which checks the outputs for unknowns would recurse without end.
- Cause: the task called itself instead of the generic check.
- Fix: the task records the unknown and calls the generic check.

## 4 Subcircuits defined twice in the whole-circuit decks

- Symptom: ngspice warned that dac and comparator were redefined.
- Cause: the decks included dac.spice and comparator.spice beside
  sar_core.spice, which the sign-off netlist already carries with both.
- Fix: the decks include sar_core.spice alone for the core.

## 5 Comparator offset moved with the common mode

- Symptom: without mismatch, the comparator offset in the cmp_offset bench
  went from +33.5 mV at 0.3 V to -8.8 mV at 1.1 V common mode at tt.
- Cause: the StrongARM kicks both inputs at each strobe. ain is held by the
  1.5 pF on the amplifier output, while vdac recovers only through the
  ladder's 6.5 kOhm, so vdac dropped by about 19 mV at the decision. With
  equal low-impedance sources on both inputs the offset stayed within -2.6 to
  +1.0 mV.
- First fix: the comparator's ain input was fed through a replica of the
  top of the ladder (21 strips, no DC current), so both inputs saw one
  impedance. The change over common mode fell to 6.5 mV at tt, but with
  mismatch it was still 5 to 31 mV over 10 samples against the 2.0 mV row.
- Fix: the comparator now has an auto-zeroed preamplifier coupled through
  10 fF MIM capacitors. Its gates sit at one operating point whatever the
  input common mode, and it keeps the latch's kickback off the inputs, so
  the replica was removed. See item 13 for the figures.

## 6 Whole-circuit conversion printed code 0

- Symptom: the first transistor-level conversion at tt printed code = 0
  although the ten output bits read 391.
- Cause: `let code = ... (b9 > rail/2)` in the control section, where `>`
  redirects output to a file instead of comparing.
- Fix: the comparison is written with `gt`.

## 7 Whole-circuit run time over budget

- Symptom: one conversion at tt took 14.5 minutes on one thread (40,001
  time points), against the plan's 4 minutes. A first version with a 5 us
  wake-up stopped at signoff's 30-minute time-out.
- Cause: the netlist has 9,733 equations, most of them in the kit's
  transistor netlists of the 117 logic cells, and the 100 ps step cap forces
  a point every 100 ps through the wake-up as well as the conversion. Each
  point costs about 20 ms.
- Fix so far: the KLU solver (2.4 times faster a point on this netlist), a
  2 us wake-up (the startup bench measures at most 1 us from en to ain
  within 0.44 mV), and start on the third falling clock edge. The run time
  is still above the plan's figure and is stated in the README.

## 8 front_end bench failed at every corner

- Symptom: ngspice stopped with 'bad type given for option temp'.
- Cause: `option temp=$temp` inside a `foreach` loop.
- Fix: one operating point a temperature, written out.

## 9 False tail in the start-up current

- Symptom: after the en step, the bias block's supply current in the startup
  bench settled only after 4.5 us at tt, while every device current had
  settled long before.
- Cause: ringing of the trapezoidal rule on the supply path.
- Fix: the bench integrates with Gear's method.

## 10 Model bins that stop the simulation

- Symptom: a BSIM fatal error in the bias at ss and -40 C, and in the
  op-amp at tt, during sizing.
- Cause: pfet_01v8 at w = 0.42 and l = 20 um, and 2 um fingers at l = 2 um,
  fall outside the kit's model bins.
- Fix: the start-up pull-up is l = 16 um, and the op-amp's fingers were
  resized.

## 11 Codes read high above 0.8 V at typical

- Symptom: in the first runs of `make code-map` (whole circuit, schematic,
  tt), code_error_lsb was 0.45 to 1.4 LSB from -40 to 35 C, but 3.1 at
  50 C, 4.6 at 65 C, 11.0 at 110 C and 4.4 at 125 C. At 110 C the code was
  639 against 628.6: the trial at 632 was kept with vdac 6 mV above ain, and
  every later bit was kept too.
- Cause: two. The NAND latch loaded the StrongARM outputs o1 and o2 by the
  state that it held, so each decision leaned towards the last one. And
  ngspice's default reltol of 1e-3 left about 1 mV of error on the inputs.
  The cmp_offset bench at tt with no mismatch (`signoff sim
  signoff/tabard_therm.toml cmp_offset --corner tt --samples 0`) gave
  -4.7 to +5.2 mV over the six codes. With 1 pF added on both inputs it
  gave the same, so kickback was not the cause.
- Fix: two equal inverters between each StrongARM output and the latch,
  and reltol = 1e-4 for every simulation ([spice] in
  signoff/tabard_therm.toml, which the code map also reads). The same run
  then gives -0.01 to +0.01 mV at all six codes, and the code map's runs
  with this comparator gave code_error_lsb of 0.003 to 0.50 LSB from -40 to
  50 C. A conversion at ff_hot and 125 C went from 52 LSB to 0.09 LSB. The
  inverters stay in the comparator of item 13.

## 12 A decision against a 13 mV input

- Symptom: while the coupled comparator was sized, a StrongARM with a
  strong tail decided against a 13 mV input in a transient with 0.1 ns
  steps, and correctly with 0.01 ns steps.
- Cause: with a strong tail the integration took under 0.1 ns, shorter
  than the step that the whole-circuit benches allow.
- Fix: a weak tail (w = 0.42, l = 1), which stretches the integration to
  about 0.5 ns.

## 13 Comparator offset moved with mismatch

- Symptom: with the complementary StrongARM, the offset change over 0.3 to
  1.35 V common mode was 2.3 to 13.6 mV over 10 fixed-seed samples at tt,
  even with the latch buffered and at reltol 1e-4, against 2.0 mV.
- Cause: the NMOS and PMOS input paths have independent mismatch offsets,
  and the share of each in the decision moves with the common mode.
- Fix: an NMOS preamplifier auto-zeroed while clk is low, its gates coupled
  to the inputs through 10 fF MIM capacitors, so it works at one operating
  point whatever the input common mode and its offset is stored on the
  capacitors. A single NMOS StrongARM follows it. The change is 0.49 to
  0.64 mV over the same 10 samples (`signoff sim signoff/tabard_therm.toml
  cmp_offset --corner tt`). The absolute offset, -13 to +19 mV, is the
  same at every common mode and goes with the one-point correction. The
  price is the kT/C noise of the floating gates, about 1 mV rms at the
  input by hand estimate; no noise analysis was run.

## 14 Coupled comparator: slow switches and kicked gates

- Symptom: while the coupled comparator was sized, its plate switches as
  standard transmission gates measured about 1.5 MOhm at ss_cold and
  mid-supply, and with the StrongARM pair driven straight from the
  floating gates, the latch kicked them by about 150 mV.
- Cause: both standard devices are near threshold at mid-supply at
  ss_cold; the floating gates have only the 10 fF couplings to hold them.
- Fix: low-Vt plate switches, and an NMOS preamplifier with resistor loads
  between the floating gates and the StrongARM.

## 15 Comparator offset followed die temperature

- Symptom: with mismatch, the comparator offset at the converted code moved
  by up to 3.5 mV between 27 C and 125 C (sigma 8.3, 10.0 and 12.0 mV at
  -40, 27 and 125 C), about 0.7 C after the one-point correction.
- Cause: the strobe came 3.9 ns after cmp_clk rose, while the preamplifier
  needed about 8 ns, so its gain at the strobe was about 1.9 and the
  StrongARM's offset reached the input almost undivided. The preamplifier's
  settled gain gm RL went as 1/T, since its bias came from a resistor chain
  and its pair ran in weak inversion.
- Fix: the tail mirrors the beta multiplier's diode and the pair runs at the
  diode's current density, so gm follows 1/Rs and gm RL is a ratio of two
  high_po resistors. The strobe waits for a delay made of a copy of the load
  resistor and a MIM capacitor, four to five preamplifier time constants.

## 16 Strobe delay from the bias current spread fourfold

- Symptom: a strobe delay that discharged a capacitor with a copy of the
  bias current gave 9 ns at ff_hot and 38 ns at ss_cold, while the
  preamplifier's time constant hardly moved.
- Cause: the beta multiplier's current rises with temperature (its gm is
  held, not its current), and the ss_cold corner lowers it further through
  the high resistors.
- Fix: an RC delay from a copy of the preamplifier's load resistor, so that
  delay and time constant follow each other.

## 17 Noise probe on the floating gates read high

- Symptom: the first noise bench read 0.88 mV rms on gate1 - gate2 in the
  auto-zero phase, and raising the coupling capacitors from 32 to 100 fF
  hardly changed it.
- Cause: the probe took the gate voltage, whose noise above 1 GHz comes from
  the plate switches across a few fF of gate wiring. What the auto-zero
  freezes is the charge on each gate.
- Fix: the probe forms (gate - plate) + (Cpar / Cc) gate on both sides,
  with Cpar / Cc taken from the measured coupling of the same run.

## 18 Amplifying-phase noise on a false operating point

- Symptom: at ss_cold the noise bench's amplifying phase gave a pair gm
  12% below the auto-zero's.
- Cause: with the auto-zero switches off the gates' DC came from junction
  leakage, which at -40 C held them near 0.85 V and put the tail in triode.
- Fix: the bench holds the auto-zero NMOS in deep subthreshold (its
  threshold shifted to 0.35 V above its gate drive), which sets the gates at
  the auto-zero's DC and leaves them open above a few kHz. The bench fails
  when gm moves by more than 2% or the switch conducts within the band.

## 19 Temperature lost on reset

- Symptom: the first cmp_offset_drift run reported the same code and
  offset at -40, 27 and 125 C.
- Cause: ngspice's `reset` restores the deck's temperature, so an
  `option temp` given before it is lost.
- Fix: the bench sets the temperature again after every reset.

## 20 Ladder settling read at the wrong instant

- Symptom: with 100 fF coupling capacitors the dac_settling bench gave
  2.98 LSB at tt.
- Cause: the ladder also charges the coupling capacitors while the
  preamplifier's common mode recovers through its loads, about 26 ns, and
  the bench still sampled vdac at the falling clock edge. The comparator
  compares ain with vdac at its own strobe, some 14 to 30 ns later.
- Fix: the bench finds the comparator's strobes and samples vdac there:
  0.017 LSB at tt.

## 21 Coupled gate above the supply at the MSB load

- Symptom: in a whole conversion at ss_cold the coupled gates reached
  1.769 V against a 1.699 V supply.
- Cause: at the MSB load the ladder steps from code 0 to 512 with both
  plates on vdac in the auto-zero phase, and the gates follow it by the
  capacitive divider before the loads pull them back. The preamplifier's
  outputs sat at 1.29 V, which left too little room.
- Fix: loads of 140 kOhm with a 10 uA tail put the outputs 0.7 V below the
  supply at every corner, which also raises the gain to about 9 and shortens
  the time constant on the drawn wiring.

## 22 Op-amp offset drift with mismatch

- Symptom: with 10 fixed-seed samples at tt, the op-amp's input-referred
  offset drift from 27 C to either end was 0.067 to 0.244 mV, four samples
  above 0.15 mV; without mismatch it was 0.106 mV.
- Cause: the kit's mismatch on these devices is a threshold shift only, so
  the input pair's own mismatch gives a constant offset. The NMOS load
  mirror's mismatch reaches the input scaled by gm3/gm1, about 1.0, a ratio
  that falls as the load's gm/Id falls faster with temperature than the
  pair's (0.058 mV sigma of drift from each load device at 16 by 2 um). The
  finite gain of 76 dB added about 0.1 mV as the output moved from 0.32 to
  1.17 V. Found by stepping each device's gate by 1 mV at -40, 27 and 125 C.
- Fix: PMOS cascodes on the input pair, gated from the mirror node, which
  hold both pair drains alike and raise A0 to 88 to 90 dB, and a 40 by 5 um
  load mirror. Larger loads at L = 8 or lvt NMOS cascodes lowered the phase
  margin to 55 to 56 deg and stretched the wake-up past 1 us, and were
  dropped. The drift is now 0.014 to 0.075 mV over the same 10 samples, and
  0.032 to 0.044 mV without mismatch at the three corners
  (`signoff sim signoff/tabard_therm.toml front_end --corner tt`, schematic).

## 23 Latch kickback read as ladder error

- Symptom: after the comparator was resized, dac_settling gave 0.81 LSB at
  tt and 1.02 LSB at ff_hot on the extracted core, with vdac flat at its
  final value for the last 20 ns of every window.
- Cause: the StrongARM's kickback moves vdac by about 3 LSB within 0.4 ns
  of the strobe edge. The bench read vdac where the strobe crossed half the
  supply, on that kick, and read the static levels at the nearest 0.25 ns
  sample but the step windows interpolated, so a few tens of picoseconds
  between the two readings showed as a settling error.
- Fix: the bench reads vdac where the strobe leaves ground (2% of the
  supply), the instant that the comparator's input is frozen, and reads the
  static levels by the same interpolation as the windows. Read at 10% of the
  supply the error was 0.0086 LSB at tt but the kick's start already put
  vdac 0.3 LSB off in the last sample, so the printed settling time was the
  whole window.

## 24 Comparator timing on the drawn core

- Symptom: on the extracted core the strobe came 36.1 ns after cmp_clk rose
  at tt, against 22.6 ns on the schematic, and one conversion at 12 MHz at
  tt gave code 385 with a code error of 6.73 LSB (conversion12 at a 0.1 ns
  step cap, `make step-check`). At ss_cold the strobe came 50 ns after
  cmp_clk, and the conversion at 125 C gave code 799 with a code error of
  8.08 LSB, which points to decisions not finished when clk rose; the
  waveforms were not traced.
- Cause: the comparator is drawn as one row of 229 by 41.7 um, so its
  timing nets carry 15 to 68 fF of wiring (clk_d 68 fF, connect 52 fF,
  delay1 35 fF, delay_rc 34 fF). The release inverters, 0.42 by 0.5 um for
  about 0.1 ns a stage, take 0.4 to 2.2 ns a stage on that load, so the
  plates connect 7.2 ns after cmp_clk instead of 0.9 ns, and the strobe's
  RC delay runs 15% longer.
- Fix: release inverters of minimum size, and a strobe capacitor of 9.4 by
  9.4 um (about 180 fF) that counts the drawn 34 fF. The strobe now comes
  26.9 ns after cmp_clk at tt, 37.5 ns at ss_cold (36.9 ns at 125 C) and
  21.2 ns at ff_hot, with the preamplifier's gain settled at 8.0 to 8.6
  (`signoff sim signoff/tabard_therm.toml cmp_noise --corner CORNER`,
  extracted core). The conversion at ss_cold and 125 C gives code 808 with
  0.91 LSB, and the 12 MHz conversion at tt 0.26 LSB (`make step-check`).
  At 12 MHz and ss_cold the code is still wrong (code 255, 67.4 LSB); that
  stretch figure stays in signoff/pending.

## 25 Probes inside the drawn core

- Symptom: on the extracted core, the conversion runs stopped at the gate
  measures with "no such vector as 'v(xdut.xcore.xcomparator.gate1)'", and
  the cmp_noise bench found no device xdut.xcomparator.xmq1.
- Cause: the extracted sar_core is flat: its inner nets are named
  xcomparator_NET and its devices are numbered anew. signoff renamed the
  probes of xdut.xcomparator in a deck that places the core itself, but not
  those of xdut.xcore.xcomparator, where the core sits inside the top cell,
  and it renames no device.
- Fix: the gate measures moved from bench/whole_circuit.spice into the two
  conversion decks, under the extracted core's net names (a run with
  --schematic needs the schematic's names there). The noise bench
  runs through tabard/noise.py, which finds the three devices that it holds
  and reads in the extracted netlist by their nets and renames them and the
  probes (tests/test_noise.py).

## 26 Noise bench on the extracted core

- Symptom: on the extracted core the cmp_noise bench gave a coupling of
  -4.3 and then 1.73 at tt, where a capacitive divider gives under 1, and at
  ss_cold and 125 C it stopped with "the held auto-zero switch conducts
  within the noise band" (5.1e-8 S against 1e-8 S).
- Cause: the gains were read 0.1 ns before the strobe crossed half the
  supply, already on the latch's kickback, and the gate difference also held
  the difference that the auto-zero stores on the drawn, not quite symmetric
  gates. At 125 C a switch held 0.35 V beyond its threshold still conducts
  too much.
- Fix: the bench reads the gains before the strobe leaves ground (2% of the
  supply), from two runs with ain 1 mV above and 1 mV below vdac whose
  difference cancels what is stored, and holds the switches 0.5 V beyond
  their threshold; the gm check still holds the amplifying phase's operating
  point to 2% of the auto-zero's. Coupling 0.74 and gain 8.6 at tt, and
  4.7e-11 S on the held switch (`signoff sim signoff/tabard_therm.toml
  cmp_noise --corner tt`, extracted core).

## 27 Two layout builds at once

- Symptom: `make sweep-mismatch`, started beside `make crossings`, failed
  all four samples with "there is no file build/layout/sar_core.gds".
- Cause: each target first runs `make layout`, which removes the GDS before
  Magic writes it again, while signoff was reading it for the other target.
- Fix: none in the Makefile. The two targets run one after the other, or the
  second as its command without the layout step, as doc/crossings.md
  records.

## 28 Offset search of one trial

- Symptom: the first faster cmp_offset run printed offsets of -5.12 and
  -20.48 mV, exactly at its window edges, and the first model block run
  searched each temperature with one transient. ngspice logged "steps: no
  such variable" and "Undefined number after command 'repeat', assume 1",
  and went on to print figures.
- Cause: ngspice reads a `repeat` count when it parses the enclosing block,
  before the `set` inside that block has run.
- Fix: both searches count their trials in a `while` loop.

## 29 Stop conditions never met

- Symptom: the first offset runs with `stop when` all ran their full length.
- Cause: in control lines `<` and `>` redirect output (as in failure 6), and
  `reset` clears stop conditions.
- Fix: the stops use `lt` and `gt`, and the trials change the input source
  with `alter` instead of `alterparam` and `reset`. A stopped run whose
  operating point needed gmin stepping ends with "Too many iterations
  without convergence" instead of "pause requested"; the decision and the
  stop time are the same either way, and the decks say so.

## 30 Model block file names cut at the dot

- Symptom: the model bench found no front-end table, and the run folder held
  a file named front_.
- Cause: ngspice read `front_$step.txt` as the variable `step.txt`.
- Fix: the table is written as `front_$step` through a variable of its own.

## 31 Delay cells on the dac ports

- Symptom: the stock flow left 0.12 ns of the dac bits' 3 ns budget at the
  slow corner.
- Cause: the flow buffered the ports with clkdlybuf4s15_1, a delay cell of
  about 0.7 ns, and later resized some to dlymetal6s4s_1; the platform does
  not exclude delay cells.
- Fix: BUFFER_PORTS_ARGS gives buf_2, and the slack rose to 0.47 ns.

## 32 Model bench started with its mismatch samples

- Symptom: a check of the planted bridge fault and a first `make model-sweep`
  ran for many minutes on a loaded machine, and corners were missing from
  build/model_sweep.
- Cause: `signoff sim` runs a row's mismatch samples unless given
  `--samples 0`, so each call also started the 20 samples of
  model_temp_error_mismatch; and each call empties its `--out` folder, so
  three calls into one folder removed each other's corners.
- Fix: `make model-sweep` makes one call for the three corners with
  `--samples 0`, and keeps its log outside the run folder.

## 33 Flow run under make

- Symptom: in CI the flow bench failed with "No rule to make target
  2_1_floorplan.sdc", while `bash flow/run.sh` alone and `signoff run`
  alone routed the logic.
- Cause: `make signoff` runs the two configurations with -j2 and output
  sync, and MAKEFLAGS carried both into the stock flow's own make, whose
  targets then raced.
- Fix: flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls
  the flow.

## 34 Whole-circuit run killed

- Symptom: in a sign-off run of the channel the conversion bench at ss_cold
  ended with ngspice exit code -9, and its three rows gave no value.
- Cause: the kernel's out-of-memory killer. A whole-circuit run takes about
  1.5 GB, and the three sweeps each ran three conversions and a model run
  beside the conversion and conversion12 benches, on 24 GB.
- Fix: the sweep converts two temperatures at a time beside its model run
  (TABARD_SWEEP_JOBS can change that).

## 35 Model offset search too narrow for mismatch

- Symptom: sample 7 of model_temp_error_mismatch failed its bench with the
  comparator offset at 27 C outside the search range of -8 to 8 mV.
- Cause: under mismatch the offset reached -8.4 mV, against about -1 mV
  without it.
- Fix: the search starts over +/-10.24 mV and, where a result lands on a
  window's edge, searches again over +/-40.96 mV; only an edge result there
  fails.

## 36 Preamplifier noise doubled with half the load

- Symptom: with the load resistors halved (149 to 74 um) and the pair and
  tail doubled, the preamplifier's gain held at 8.6 but its noise over its
  bandwidth rose from 0.37 to 0.70 mV at tt, and cmp_noise at ff_hot
  reached 1.08 mV against 1.0 (cmp_noise bench, schematic core).
- Cause: the loads' own distributed capacitance, not the devices, set the
  preamplifier's pole. It grows with the strip's length, so half the length
  moved the pole from about 35 to about 300 MHz, and the noise bandwidth
  with it.
- Fix: a 3.5 by 3.5 um MIM capacitor from each of pre1 and pre2 to vss sets
  the time constant near 2.7 ns, a quarter of the strobe delay's RC. cmp_noise
  then read 0.53, 0.41 and 0.73 mV at tt, ss_cold and ff_hot with the
  strobe 9.6, 13.1 and 7.7 ns after cmp_clk (schematic core).

## 37 Comparator offset of -0.9 mV from the drawn core

- Symptom: without mismatch the extracted comparator read -0.90 mV at
  0.69 V common mode and -0.74 to -0.94 mV at the other five codes
  (cmp_offset bench, tt, `--samples 0`), while its schematic read -0.02 mV.
- Cause: the drawn core couples the floating gates unequally to nets that
  switch after the auto-zero opens: 0.035 fF from hold into gate1 against
  0.164 fF into gate2, 0.598 against 0.656 fF from clk_b, and 1.92 against
  1.55 fF from each pre node to its own gate. With about 140 fF on a gate,
  0.1 fF of difference on a 1.8 V edge is about 1 mV.
- Fix: the comparator is drawn again as a mirrored core: the preamplifier,
  its auto-zero and input switches and the StrongARM lie mirrored about
  XMH1 and XMH2 between supply shields, every net that enters the core is
  drawn across it mirrored, and o1 and o2 run between shield tracks. Every
  switching net then couples into gate1 and gate2 alike within 0.001 fF,
  and the offset read -0.02, -0.10 and -0.14 mV at tt, ss_cold and ff_hot
  (cmp_offset bench, extracted core, `--samples 0`). A first mirrored
  layout read +7.7 mV: the strobe track ran beside o1 alone. After the
  changes of sections 40 and 41 the CI run of commit 1e636a3 read 0.02 mV
  at every corner (cmp_offset_nominal).

## 38 Code noise over 0.8 LSB at ff_hot

- Symptom: the first estimate of the code noise (cmp_noise bench, front
  end at ain from .noise, schematic) gave 0.65, 0.53 and 0.82 LSB at tt,
  ss_cold and ff_hot, and 0.81 LSB at the crossing ff_hot_low_vdd, whose
  LSB is 1.66 mV.
- Cause: at ff_hot ain carried 1.34 mV rms over the loop's bandwidth: the
  gain network's resistors 1.0 mV, the op-amp 0.78 mV (its NMOS load mirror
  more than its input pair) and the bridge 0.42 mV, beside the
  comparator's 0.73 mV.
- Fix: the op-amp's Miller capacitor grew from 28 to 36 um square (1.6 to
  2.6 pF), which narrows the loop. At ff_hot the code noise fell to about
  0.67 LSB and at ff_hot_low_vdd to 0.74 LSB; the phase margin rose from 61
  to 74 deg at ff_hot, and the longest wake-up, at ss_hot, became 1.70 us
  against the 2 us before the first start. A 32 um capacitor left
  ff_hot_low_vdd at 0.81 LSB.

## 39 Noise bench hold set by the corner

- Symptom: the hold of failure 26, the auto-zero switches held 0.5 V beyond
  their threshold, reached 8.5e-9 S at a skewed corner at 125 C against the
  bench's own stop at 1e-8 S, and at -40 C left a gate 140 mV from pre1.
- Cause: how far a switch in subthreshold conducts depends on the corner.
- Fix: the amplifying phase's .noise runs with the clock high, the switches
  off as in the real phase, and tabard/noise.py ties each gate to its own
  pre node through 1 GOhm without noise in its copy of the netlist, a
  measurement aid only. The gate then sits within 0.26 to 0.63 mV of pre
  with gm within 0.01% at tt, ss_cold and ff_hot, and the hold's corner
  stays near 10 to 13 kHz (schematic core).

## 40 Decisions lost on the mirrored core at 12 MHz

- Symptom: on the first mirrored core, conversion12 at ff_hot gave code
  639 for 735 with decisions up to 42 ns after cmp_clk, and at tt and
  ss_cold one of the ten decisions never came (the decision measure found
  no split); the StrongARM took 23 ns and more to split 65 mV.
- Cause: bias_tail, the preamplifier tail's gate behind 100 kOhm, ran on a
  track between delay3 and delay0 and took 8.4 and 5.0 fF from them. Their
  edges raised the tail current during the amplifying phase, so the
  preamplifier's outputs fell from 1.1 to about 0.7 V and starved the
  StrongARM's input pair.
- Fix: bias_tail runs between the vss track and a shield, away from every
  delay line, and a shield separates tail_n from strobe. The outputs then
  stayed near 1.04 V at the strobe, and function_12mhz read 0.11, 0.31 and
  0.43 LSB at tt, ss_cold and ff_hot.

## 41 Decision 37 ns after cmp_clk at ss_cold

- Symptom: with bias_tail mended, cmp_decision_ns of conversion12 read
  29.4, 37.1 and 31.0 ns at tt, ss_cold and ff_hot, against 33 ns.
- Cause: the mirrored core puts the StrongARM's halves on either side of
  the preamplifier, so tail_n carries 26 fF of wiring (5 fF before), o1 and
  o2 42 fF (32 fF) and the inverters after them 36 fF (12 fF), all driven by
  the former minimum devices. The phase logic drives 40 to 80 fF on
  connect, hold and hold_b with minimum gates.
- Fix: StrongARM tail 1 by 0.5 um, input pair and NMOS latch 2 um, PMOS
  latch 3 um, the inverters after o1 and o2 1 um; connect, hold and
  hold_b drivers doubled. The StrongARM alone brought the decision to 22.9,
  30.9 and 20.7 ns, and with the drivers the CI run of commit 1e636a3 gave
  21.9, 29.4 and 20.0 ns.

## 42 Two rows missed at the corner crossings

- Symptom: at the crossing ss_hot (ss, 1.7 V, 125 C, passives high)
  conversion12 held its decision at cmp 33.09 ns after cmp_clk against
  33 ns, though it still converted within 0.014 LSB; at ff_hot_high_rc the
  ladder's error at the strobe reached 0.2563 LSB against 0.25 (corner
  crossings, section 2).
- Cause: the first is the strobe delay's RC, slowest with the resistors
  and capacitors high at 125 C, behind the phase logic's drawn wiring. The
  second is not traced; the strobe now comes 19 ns after cmp_clk there
  against 32 ns before, and plate2's switches now release and catch vdac's
  load like plate1's.
- Fix: sections 43 and 44.

## 43 Decision at ss_hot starved by the preamplifier's common mode

- Symptom: at the crossing ss_hot, conversion12's slowest decision (4 mV
  at the StrongARM's inputs) split 6.3 ns after the strobe, and cmp held it
  33.09 ns after cmp_clk. At ss_cold the slowest, 9 mV, split 1.9 ns after
  its strobe.
- Cause: the preamplifier's outputs sit at 0.83 to 0.86 V at ss and
  125 C (1.08 to 1.12 V at ss_cold), since the beta multiplier's current
  rises as mobility falls. The StrongARM's input pair then had about 0.3 V
  of overdrive, and its current, not the latch, set how fast o1 and o2
  fell, through the split and on to the inverters after them.
- Fix: input pair of low Vt devices at 4 um (was 2 um regular Vt). On the
  extracted netlist of the former core with only those lines changed,
  conversion12 at ss_hot gave 32.14 and 31.50 ns at 3 and 4 um, 30.54 and
  29.73 ns with low Vt at 2 and 4 um (corner crossings, section 6).
  Drawn with the strobe delay of section 44 (commit 4da6830), the crossing
  gave 31.41 ns, and the sign-off corners 22.1, 30.2 and 18.7 ns at tt,
  ss_cold and ff_hot. This was the second attempt at the row at this
  crossing; the first was section 41.

## 44 Ladder's tail under the comparator's auto-zero

- Symptom: the ladder's error at the strobe reached 0.2563 LSB at
  ff_hot_high_rc, after the step 512 to 768; 62 ns after the step, when
  cmp_clk rises, vdac was still 1.0 LSB short and closing with a time
  constant near 15 ns.
- Cause: in auto-zero both plates sit on vdac, and each gate is tied to
  its own drain. A vdac step carries the gates' common mode with it, and
  the pair's fixed tail leaves only the 70 kOhm loads to bring it back
  against the coupling and load capacitors: on the schematic at
  ff_hot_high_rc the gates still sat 40 mV above their settled level 60 ns
  after the step. The plates draw that charge from the ladder all the
  while. The ladder alone
  with 250 fF on vdac was 0.0016 LSB from final 60 ns after such a step;
  with the comparator in auto-zero, 0.79 LSB on the schematic and 1.41 LSB
  extracted (corner crossings, section 6). The strobe had also moved from
  31.8 to 19.2 ns after cmp_clk there with the halved preamplifier loads.
- Fix: the strobe delay's capacitor from 9.4 to 10 um a side, which moves
  the strobe about 1.5 ns later at every corner; with the faster input pair
  of section 43 the decision at ss_hot keeps its margin. On the extracted
  netlist of the former core with those lines changed, the ladder's error
  at ff_hot_high_rc read 0.2093 LSB with the strobe at 20.7 ns (0.1754 and
  0.1188 LSB with the capacitor at 10.4 and 11.4 um alone). Drawn
  (commit 4da6830), the crossing gave 0.219 LSB with the strobe at
  20.7 ns, and the sign-off corners at most 0.074 LSB. This was the first
  attempt at this row's crossing.

## 45 Front end behind its supply in the power stage's band

- Symptom: with the supply_ripple bench on the design of commit 55a0c06
  (tt, extracted core as load), |ain - r vdda| per volt on vdda read
  0.089 at 100 kHz and 0.59 at 1 MHz at 27 C, 0.123 and 0.88 at 125 C, and
  its peak over r reached 2.81 at -40 C, where r is 0.15. Whole
  conversions with 20 mV on both supplies moved the code by up to 6 LSB at
  tt and 7 LSB at ff_hot (`make ripple` before the change, Tabard-therm
  corner crossings, section 8).
- Cause: two parts. The loop, crossing over at 0.51 to 1.03 MHz, lets
  through r f / fc. The network's own part, 0.041 V/V at 100 kHz at every
  temperature, came from the mid-scale divider: its 1.44 MOhm halves and
  their 0.62 pF of string capacitance delayed the mid-scale term, and the
  noise gain of 13 multiplied the lag at sum_p.
- Fix: the mid-scale term now comes from a stiff tap of two 80 kOhm
  strings through a twin of R2, so that the + side and the - side are the
  same strings; the network's part fell to 0.0007 V/V at 100 kHz at tt
  with the op-amp unchanged. The whole network went to half its impedance
  (bridge arms of 10 kOhm), and then R1 to 15 kOhm and R2 to 240 kOhm for
  the code noise (section 48).

## 46 Error above the crossover over r at -40 C

- Symptom: with the tail doubled and the Miller capacitor halved, the
  crossover rose to 1.8, 2.5 and 3.2 MHz at ss_cold, tt and ff_hot and the
  errors at 100 kHz and 1 MHz were met, but the peak over r read 1.78 at
  tt and -40 C, against 1.25 (supply_ripple bench, working tree).
- Cause: the op-amp's input capacitance, about 0.5 pF on each input
  against the 28 kOhm of R1 and R2 in parallel, put a pole near 10 MHz
  into the feedback factor, 13 deg of lag at 2.5 MHz. The loop's phase
  fell quickly above the crossover, and 1 / |1 + T| peaked near 6 MHz. The
  op-amp's own coupling from vdda added about 0.06 V/V there, which counts
  most where r is smallest.
- Fix: a MIM lead capacitor across R2, and its copy across the twin so
  that both sides stay in ratio. The phase margin rose from 67 to 90 deg at
  tt and the peak over r fell to 1.04 at ss_cold.

## 47 Op-amp drift with twice the current in its load

- Symptom: opamp_offset_drift read 0.159, 0.166 and 0.180 mV at tt,
  ss_cold and ff_hot (front_end bench, sample 1 of 10), against 0.15 mV.
- Cause: the 40 by 5 um load mirror carried twice its former current, and
  its threshold mismatch reaches the input through gm3 / gm1, which moves
  with temperature.
- Fix: the mirror at 80 by 5 um: 0.083 mV at tt and 0.082 mV at ff_hot.

## 48 Code noise of 0.75 LSB at ff_hot with the wider loop

- Symptom: with the loop at 3.4 MHz at ff_hot the code noise read 0.746 LSB
  (cmp_noise bench, working tree). At the crossing ff_hot_low_vdd, whose
  LSB is 1.66 mV, that is about 0.83 LSB.
- Cause: the front end's noise grows with the loop's band, and R1, 25 kOhm
  at the half impedance, still gave the largest share.
- Fix: R1 to 15 kOhm and R2 to 240 kOhm, the bridge unchanged, which cuts
  the network's noise by a third at no current; a smaller input pair,
  120 by 1 um, whose lower capacitance lets a lead capacitor of 7 um a side
  roll the noise gain off above about 7 MHz; and a 50 uA tail. Lead
  capacitors of 4, 6 and 8 um a side had traded the code noise at ff_hot
  (0.80, 0.75 and 0.69 LSB) against the error at 100 kHz and 125 C at
  ss_cold (0.043, 0.046 and 0.052 V/V), since the gain term lags with them.
  The design gives 0.685 LSB at ff_hot and 0.041 V/V at ss_cold.

## 49 Whole conversions with ripple killed

- Symptom: the first `make ripple` printed no code for four of its 26
  conversions.
- Cause: six conversions of about 1.5 GB each ran beside the design runs,
  and the kernel stopped ngspice for memory.
- Fix: `make ripple` runs two conversions at a time at each corner by
  default (RIPPLE_JOBS), and it was run again whole. A second attempt was
  stopped by hand when it crowded the sign-off run's memory; the third
  gave every code. Whole-circuit runs outside CI now wait for the sign-off
  run's conversions to finish.
