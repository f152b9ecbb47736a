.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the design review
.. ---------------------------------------------------------------------------

=====================================
Tabard-therm design review findings
=====================================

1 Findings on the plan
======================

The plan was reviewed before design work. The table below lists each
finding with its failing case, its severity, the fix taken into the plan and
the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Corner shift of the bridge ratio
     - ss with res high at 1.7 V and 125 C drives the code past 1007 and the
       amplifier's top; ff with res low at -40 C drops it under the floor
     - fatal
     - high_po arms of 2.85 um segments with about 30% heads, generic_po
       5 um wide, gain 11, balance near 68 C, swing 0.2 V to VDD - 0.25 V
     - sweep bench (code_min, code_max, ain_cold_v, ain_hot_v), rows
       code_low, code_high, slope, temperature_error at every corner
   * - One-point correction through a curved map
     - an offset removed after the map reads the map's slope at another
       temperature: +3.5 to +13 C at 125 C on shifted corners
     - fatal
     - offset applied to the code before the map, with the typical code at
       27 C committed beside the map
     - tests/test_codemap.py (shifted curved transfer with a known wrong
       answer for the temperature-domain correction), row temperature_error
   * - DNL at the MSB carry
     - 20 kOhm units of 2.85 by 175 um give sigma 0.43 LSB at the MSB carry
       and uncompensated switches add -0.34 LSB
     - fatal
     - 6.5 kOhm units of three parallel 2.85 by 170 um strips, Ron at most
       0.1% of 2R, Ron/2 in each series unit and a replica switch in the
       termination leg
     - dnl bench with 20 fixed-seed samples (row dnl), and at ss_cold and
       ff_hot without mismatch, recorded in the datasheet's section 4
   * - Start right after en converts an unpowered input
     - en rises and start follows at once: ain is near 0 V and the code comes
       out near 0
     - serious
     - a wake-up time from en to the first start is a datasheet condition,
       and the logic ignores start until en has passed its synchroniser
     - conversion and sweep benches (en with the clock idle, 2 us wake-up);
       tests/test_sar_logic.py (start before release ignored)
   * - Op-amp offset target against the drift budget
     - 0.8 mV of offset change from 27 C to 125 C becomes 2 C after the
       correction
     - serious
     - target of at most 0.15 mV input-referred offset drift at every corner
     - front_end bench (offset_drift_mv) at each corner
   * - Ladder settling at 12 MHz
     - the 38.7 ns high phase at 12 MHz is shorter than the 42 to 46 ns the
       ladder needs at ss
     - serious, stretch rows only
     - none in the binding design; the stretch rows are printed and gate
       nothing (on the schematic, before the core was drawn, both were met
       in the CI run of commit f030ce5: 0.959 us and 0.91 LSB; with the
       extracted core, in the CI run of commit abc1034, 0.959 us is met and
       function_12mhz is missed at ss_cold with 67.4 LSB, which
       signoff/pending holds)
     - conversion12 bench, stretch rows conversion_time_12mhz and
       function_12mhz
   * - Simulation time
     - a 10 ps step over a whole conversion takes about 25 minutes a run
     - condition
     - TMAX of 100 ps in the block benches, and the analog wakes with the
       clock idle; the whole-circuit runs later moved to a 0.5 ns cap (see
       the run-time finding of section 3)
     - run time of the conversion bench, stated in the README
   * - Smaller points: slope near 2.8 LSB/C, ladder current, 50 fF on vdac
     - heads under 30% of the arm bring the slope near 2.6 LSB/C; the
       20 kOhm ladder drew 80 uA, not 60; more than 50 fF on vdac slows the
       ladder past its 50 ns
     - condition
     - heads kept at about 30%; 6.5 kOhm ladder in the current budget;
       the comparator loads vdac through 10 fF couplings
     - row slope (sweep bench); row supply_current (conversion bench);
       dac_settling bench, whose comparator is the real load

2 Findings of the second review
===============================

A second reading of the plan against the specification gave four cases. Each
was checked with the shortest run that shows it, and the table below gives
the result.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - No bench tests ladder settling at a major carry
     - a ladder with a 12 ns time constant is 3.6 LSB short at the strobe
       after the step from 0 to 512, yet the whole-circuit runs convert at
       least 20 LSB from 512 and dnl uses static codes, so every row passes
     - serious
     - a bench that steps the code 0 to 512, 512 to 256 and 512 to 768 at
       8 MHz and holds vdac at the strobe within 0.25 LSB of its static value
     - dac_settling bench and the own row dac_settling at every corner,
       tests/test_settling.py
   * - Comparator offset moves with the common mode
     - independent offsets of the two input pairs, and kickback into the
       ladder's 6.5 kOhm, change the offset as ain moves from 0.3 to
       1.35 V, which the one-point correction cannot remove
     - serious
     - an auto-zeroed NMOS preamplifier, coupled to both inputs through
       10 fF capacitors, works at one operating point whatever the common
       mode; the StrongARM outputs drive the latch through equal inverters;
       the offset change is held to 2.0 mV (0.4 C) by an own row
     - cmp_offset bench, own row cmp_offset_cm with 10 fixed-seed samples
   * - Start-up row passes with a bias that never starts
     - a bias left in its zero-current state reaches its leakage value at
       once and reports a short settling time
     - serious
     - the startup bench prints settle_us only when both the supply-ramp case
       and the en-step case end at a conducting current above 10 uA
     - startup bench at every corner (row startup)
   * - A start during done may be dropped
     - with busy held until e12, a start sent 12 cycles after the last one
       is ignored and every second conversion is lost
     - serious
     - busy falls at e11, so a start sampled at e12 begins the next
       conversion
     - row logic_bench (bench/logic_tb.sv, sar_logic with the model's
       analog part against the model's own sequence): five back-to-back
       conversions with dones 12 cycles apart, a start at the done edge
       (ignored as busy), a start held across done (two dones 12 cycles
       apart) and a start held high; the same bench on the gate netlist in
       tests/test_sar_logic.py
   * - en falling in mid-conversion
     - en drops while a trial is on the ladder, then rises again; a logic
       that keeps its trial bits or releases start before its synchroniser
       would begin a conversion with the analog still waking
     - serious
     - en clears dac, code, done and cmp_clk at once, and start is ignored
       until en has passed the two-stage synchroniser
     - row logic_bench: en dropped after each edge e0 to e11 of a
       conversion in both clock phases, outputs checked clear within 1 ns,
       no conversion through en low or the synchroniser, then a conversion
       checked against the model; row logic_reset (bench/logic_reset_tb.sv):
       no unknown output with the clock idle or running

3 Findings on the first circuit
===============================

The first circuit that converted at every corner was read against its
neighbours, and each finding was checked with a saved whole conversion or a
block run at tt. The table below gives each finding, its fix and the run that
covers it now. Section 2 of the README gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Comparator offset follows temperature
     - the strobe came 3.9 ns after cmp_clk rose, before the preamplifier
       settled (gain about 1.9 at the strobe), so the StrongARM's own offset
       reached the input almost undivided; its gain went as 1/T, and one
       sample moved by 3.5 mV from 27 C to 125 C
     - serious
     - the preamplifier's tail mirrors the beta multiplier's diode at its
       current density, so gm follows 1/Rs and gm RL is a ratio of high_po
       resistors (gain 8.3 to 8.6 over the three corners, extracted core,
       cmp_noise bench); the strobe waits for a high_po and MIM delay
       matched to the preamplifier's time constant (21.2 to 37.5 ns after
       cmp_clk rises), so the gain has settled
     - own row cmp_offset_drift (cmp_offset_drift bench: offset change from
       27 C to -40 and 125 C at the code converted there, 10 fixed-seed
       samples)
   * - Comparator noise not estimated
     - two 10 fF floating gates carry about 0.64 mV rms of kT/C each, and
       the unsettled preamplifier adds more; the one-point correction
       subtracts a second noisy code
     - serious
     - 100 fF coupling capacitors; the preamplifier's 140 kOhm loads and
       the drawn wiring on its outputs bound its noise bandwidth
     - own row cmp_noise (cmp_noise bench: charge frozen by the auto-zero
       plus the preamplifier's output over its bandwidth, from .noise,
       stated as an estimate)
   * - Floating gate above the supply
     - in the cycle that loads the MSB trial the comparator evaluated with
       the ladder at code 0, and gate1 reached 2.0 V at tt
     - minor
     - the logic raises cmp_clk only while a trial is on the ladder
       (cmp_clk = not clk and evaluate, evaluate set at the MSB load and
       cleared at done), ten pulses a conversion
     - row logic_bench (bench/logic_tb.sv checks cmp_clk at every edge and
       ten pulses a conversion), also on the gate netlist
       (tests/test_sar_logic.py); own row cmp_gate_margin (conversion bench:
       supply less the highest coupled gate from start to done)
   * - Comparator stays on with en low
     - its bias chain and tail ran from vdda whatever en was; 3.6 uA
       standby at tt
     - minor
     - the comparator takes its bias from the beta multiplier's nbias,
       which en low clamps to vss, and has no other static path
     - own row standby_current (standby bench: whole channel, en low, clock
       stopped, transient)
   * - Slope read as a chord
     - the chord between -40, 27 and 125 C hid a local slope of 2.60 LSB/C
       at 125 C behind 2.81 LSB/C
     - minor
     - the sweep also prints the least end derivative of the quadratic
       through the three codes
     - own row slope_local (sweep bench), tests/test_codemap.py
   * - Op-amp offset drift without mismatch
     - opamp_offset_drift ran on the nominal devices only
     - minor
     - the row runs 10 fixed-seed samples
     - own row opamp_offset_drift (front_end bench, 10 samples)
   * - Run time of a whole conversion
     - 41,316 points at a 0.1 ns step cap, 16 minutes a conversion and
       47 minutes of CI
     - condition
     - a 0.5 ns step cap, adopted after every whole-circuit run of CI gave
       the same code and code errors within 0.0002 LSB at both caps on the
       extracted core; CI then took 43 minutes, held up by the comparator's
       mismatch benches, whose offset searches now stop at the latched
       decision and search narrow windows at the same figures, and the dnl
       bench reads its levels at DC; CI took 27 minutes 48 seconds on
       commit 619f302
     - make step-check (README section 6), the comparisons of sections 4
       and 5 of the corner crossings, the CI time stated in the README

4 Findings on the signed-off design
===================================

Runs of the signed-off design outside CI, at the corners and at the
crossings, showed the thin margins below. The table gives each finding, its
fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Stale decision at 12 MHz
     - at ss_cold the strobe came 37.6 ns after cmp_clk rose and cmp 4.1 ns
       later, after the clk edge at 41.7 ns, so from bit 8 on every bit took
       the decision before it: code 255 for 322
     - serious
     - preamplifier loads halved to about 70 kOhm at twice the current and
       width (gain at the strobe 7.9 to 9.0), a 3.5 um MIM capacitor on each
       output setting its time constant, the strobe delay's high_po halved
       to match; on the drawn core the StrongARM and the phase drivers
       strengthened and the tail bias shielded from the delay lines
       (Tabard-therm design failures, sections 40 and 41); the StrongARM's
       input pair then of low Vt devices at 4 um, for the preamplifier's
       low outputs at ss and 125 C, and the strobe delay's capacitor grown
       from 9.4 to 10 um for the ladder's settling under the plates' load
       (sections 43 and 44): decisions at 22.1, 30.2 and 18.7 ns in the
       sign-off run of commit 4da6830
     - own row cmp_decision (conversion12 bench: cmp_clk rising to the
       decision held at cmp, worst of ten, at most 33 ns at every corner);
       stretch row function_12mhz; conversion12 at the five crossings, where
       ss_hot gave 33.09 ns before that change and 31.41 ns after it;
       dac_settling at the crossings, 0.219 LSB at ff_hot_high_rc
   * - Thin slope margin
     - least local slope 2.61 LSB/C at ss_cold and 2.63 to 2.64 at skewed
       crossings with 1.7 V, against 2.5
     - serious
     - gain raised from 11 to 12 (R2 of 72 and each divider half of 144
       units of the one 10 kOhm strip); code map fitted again by
       `make code-map`
     - own row slope_local raised to 2.75 (sweep bench; 2.85 LSB/C worst
       in the CI run of commit 1e636a3, 2.82 LSB/C in the sign-off run of
       commit 4da6830); the front_end bench's codes at the crossings
   * - Systematic comparator offset
     - -0.9 mV without mismatch on the extracted core (cmp_offset bench, tt)
       against -0.02 mV on its schematic; code error up to 1.14 LSB
     - minor
     - the drawn gates coupled unequally to nets that switch after the
       auto-zero opens (hold 0.035 against 0.164 fF, clk_b 0.60 against
       0.66 fF); the comparator is drawn again as a mirrored core, and
       plate2 is switched by copies of plate1's switches: 0.02 mV at every
       corner in the CI run of commit 1e636a3 and in the sign-off run of
       commit 4da6830
     - own row cmp_offset_nominal (cmp_offset bench without mismatch at
       0.69 V common mode, at most 0.3 mV at every corner); the sweep's
       sweep_code_error_lsb
   * - Code noise not estimated beyond the comparator
     - the resistors alone give about 0.54 LSB at ff_hot; the front end's
       noise at ain was not estimated
     - serious
     - .noise of the closed loop at ain with its real load, added to the
       comparator's estimate; the op-amp's Miller capacitor grew from 1.6
       to 2.6 pF, which narrows the loop: 0.54, 0.44 and 0.67 LSB in the CI
       run of commit 1e636a3 and in the sign-off run of commit 4da6830,
       wake-up at most 1.30 us at the corners
     - own row code_noise (cmp_noise bench: code_noise_lsb, at most
       0.8 LSB at every corner); cmp_noise at the crossings; the wake-up
       in the startup bench at the crossings
   * - Held auto-zero switch of the noise bench
     - switches held in subthreshold by a threshold shift conducted
       8.5e-9 S at a skewed corner at 125 C, and left a gate 140 mV from
       pre1 at -40 C
     - minor
     - the amplifying phase runs with the clock high and each gate tied to
       its pre node through 1 GOhm without noise, in the bench's copy of
       the netlist only
     - cmp_noise bench (gm_ratio, gate_error_mv, hold_corner_hz, and a stop
       when the operating point is not the auto-zero's), at the corners and
       the crossings

5 Findings on supply ripple
===========================

The signed-off design was run with ripple on its supply, outside CI, and
reviewed against the power stage's band. The table below gives the five
findings, the fix of each and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Front end behind its supply
     - 20 mV at 1 to 2 MHz gave up to 12.6 mV of ain - r vdda at tt and
       20.7 mV at ff_hot, while the ladder follows vdda at once; whole
       conversions moved by up to 6 LSB at tt and 7 LSB at ff_hot
     - serious
     - R1 and R2 at a third of their impedance and the bridge at half,
       the network balanced by a twin of R2 from
       a stiff mid-scale tap, lead capacitors across R2 and its twin, and
       the loop widened (Tabard-therm design failures, sections 45 to 48)
     - own rows ripple_100k, ripple_1m and ripple_peak (supply_ripple
       bench, at most 0.05 V/V, 0.45 V/V and 1.25 at every corner);
       `make ripple`, whole conversions with 20 mV on both supplies
   * - Network's own capacitance
     - at tt and 100 kHz the loop alone accounts for 0.050 of 0.089 V/V;
       the divider's strings lag the mid-scale term, and the noise gain of
       13 multiplies the lag
     - serious
     - the + side is the same strings as the - side: R1 from the bridge
       and a twin of R2 from a tap of two 80 kOhm strings; the string
       capacitance then acts alike on both
     - the supply_ripple bench prints the network's part at 100 kHz
       (ripple_net_100k_vv) beside the loop's (ripple_loop_100k_vv), by
       the method stated in the deck
   * - Aims out of the loop's reach
     - at ff_hot 0.03 V/V at 100 kHz asks for a 2.4 MHz crossover, where
       the code noise at today's impedance passes 0.8 LSB
     - serious
     - impedance cut first: bridge arms from 20 to 10 kOhm, R1 from 50 to
       15 kOhm and R2 from 720 to 240 kOhm; the op-amp's tail from 20 to
       50 uA and its load mirror doubled; then the Miller capacitor
       halved; aims of 0.05 V/V at 100 kHz and 0.45 V/V at 1 MHz
     - rows code_noise, phase_margin and supply_current at every corner of
       the sign-off; code_noise at the crossings
   * - Aims at the mildest corners
     - the crossing ss_hot (r near 0.81, crossover near 0.6 MHz) was worse
       than every lock corner at its own temperature
     - serious
     - the supply bench runs -40, 27 and 125 C at each corner and keeps
       the worst; the datasheet's supply figures are at 125 C
     - the supply_ripple bench's three temperatures; supply_ripple at the
       five crossings in `make crossings`
   * - Ripple locked to the conversions
     - a 1 or 2 MHz regulator on the conversions' clock gives each bit its
       error at a fixed phase, a code-dependent error that neither the
       one-point correction nor averaging removes
     - serious
     - stated in the datasheet's supply section; conversions spaced by a
       varying gap are left for the modes of the control logic
     - `make ripple`, four phases at each frequency, at tt and 27 C and at
       ff_hot and 125 C; datasheet section 8
