# Tabard-therm corner crossings

## 1 Crossings

The sign-off corners tt, ss_cold and ff_hot move process, supply,
temperature and passives together. The specification (section 15, Corner
crossings) also asks for each block's shortest bench to be run once, outside
CI, at the crossings that its ranges allow: slow and cold, fast and hot at
low supply, and passives set against the transistors. The crossing corners
are listed in the table below.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.7 V | -40 C | low | low |
| ff_hot_high_rc | ff | 1.9 V | 125 C | high | high |
| ff_hot_low_vdd | ff | 1.7 V | 125 C | low | low |
| ss_hot | ss | 1.7 V | 125 C | high | high |
| ff_cold | ff | 1.9 V | -40 C | low | low |

The benches run at each crossing corner are stability, startup,
supply_ripple, front_end, cmp_offset, dac_settling, dnl, cmp_offset_drift,
cmp_noise and conversion12,
the last for the comparator's decision time at 12 MHz. Benches whose
rows carry mismatch samples run once without mismatch (`--samples 0`), so
their figures are printed and those rows are not judged.

All of them are run from the project's root by:

    make crossings

The target writes build/crossings/tabard_therm_crossings.toml, which
includes signoff/tabard_therm.toml and adds the crossing corners, and runs
`signoff sim` once for each corner and bench, two at a time on one ngspice
thread each (`make crossings CROSSING_JOBS=N` changes the number). It writes
build/crossings/crossings.md, with every figure printed, whether each row
held, and the command that reproduces each line. The target fails when a
bench is missing from the configuration, when a run ends in an error or
prints no figure, and when a row is missed.

## 2 Results

The crossings ran on the front end of commit 4d4b549, as
`SIGNOFF=signoff python3 -m tabard.crossings corners --jobs 2` (the make
target's command without its layout step, which had drawn the same GDS
just before), beside the sign-off run on the working tree and later the CI
run of commit e38b82a, and was stopped after 48 of its 50 runs to keep the
CI run clear of the machine's memory; its report names commit 4d4b549 with
uncommitted changes, the documents being edited. The two runs left out,
cmp_noise and conversion12 at ff_cold, ran after it as
`SIGNOFF=signoff python3 -m tabard.crossings corners --corner ff_cold
--bench cmp_noise,conversion12 --jobs 2` (10 minutes, beside the CI run).
In the first run signoff shortened supply_ripple's summary line, which the
report then read as no figure although its rows held; tabard/crossings.py
now reads the shortened line, and supply_ripple ran again at all five
corners as `... corners --bench supply_ripple --jobs 2` (1.3 minutes),
which gave every figure and held every row. In every run sar_core is the
netlist extracted from its layout and the other blocks are their
schematics, and every judged row held. The rows of front_end, cmp_offset, dnl and
cmp_offset_drift carry mismatch samples, so at the crossings they ran once
without mismatch and were not judged; their figures are printed below
against the limits of those rows. The local slope is the least end slope
of the quadratic through the front_end bench's ideal codes at -40, 27 and
125 C, which the sweep's slope_local row reads from converted codes. The
table below gives the main figure of each bench; build/crossings/runs
holds every run's log, and each line is reproduced by
`signoff sim build/crossings/tabard_therm_crossings.toml BENCH --corner
CORNER -j 1`.

| Corner | Phase margin (deg) | Start-up (us) | Wake-up (us) | Op-amp drift (mV) | Local slope (LSB/C) | Offset (mV) | Offset change over common mode (mV) | Settling (LSB) | DNL (LSB) | Comparator drift (mV) | Comparator noise (mV rms) | Code noise (LSB rms) | Strobe after cmp_clk (ns) | Decision at 12 MHz (ns) | Code error at 12 MHz (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | 97.6 | 0.267 | 0.66 | 0.101 | 2.86 | 0.02 | 0.04 | 0.0097 | 0.049 | 0.00 | 0.45 | 0.521 | 20.3 | 24.78 | 0.230 |
| ff_hot_high_rc | 107.9 | 0.272 | 0.83 | 0.068 | 2.86 | 0.06 | 0.04 | 0.2190 | 0.032 | 0.00 | 0.58 | 0.595 | 20.9 | 24.78 | 0.480 |
| ff_hot_low_vdd | 97.9 | 0.251 | 0.58 | 0.095 | 2.89 | 0.02 | 0.04 | 0.0327 | 0.051 | 0.08 | 0.70 | 0.751 | 16.3 | 22.03 | 0.392 |
| ss_hot | 105.0 | 0.318 | 0.95 | 0.080 | 2.83 | 0.02 | 0.00 | 0.1006 | 0.014 | 0.04 | 0.54 | 0.627 | 26.0 | 31.64 | 0.303 |
| ff_cold | 101.4 | 0.218 | 0.55 | 0.073 | 2.89 | 0.02 | 0.00 | 0.0022 | 0.040 | 0.04 | 0.51 | 0.503 | 14.1 | 15.86 | 0.066 |

The limits are 55 deg, 10 us, 1.5 us, 0.15 mV, 2.75 LSB/C, 0.3 mV, 2.0 mV,
0.25 LSB, 0.9 LSB, 1.0 mV, 1.0 mV rms, 0.8 LSB rms, 33 ns and 1.5 LSB, in
the order of the table; the strobe has none. No block stopped working and
every judged row held: phase_margin, startup, wake_up, dac_settling,
cmp_noise, code_noise, cmp_decision, function_12mhz and the three ripple
rows. The longest wake-up is 0.95 us at ss_hot, against 1.71 us on the
former front end; the longest decision 31.64 ns, also at ss_hot (31.41 ns
before); the highest code noise 0.751 LSB at ff_hot_low_vdd, whose LSB is
1.66 mV (0.732 LSB before); and the least local slope 2.83 LSB/C at
ss_hot.

The supply_ripple bench at the crossings is given in the table below, its
figures the worst of -40, 27 and 125 C as at the sign-off corners, beside
the loop's crossover from the stability bench at each crossing's own
temperature. The limits are 0.05 V/V, 0.45 V/V and 1.25. Every figure
held; the peak over r reached 1.20 at ss_cold_low_rc, at -40 C where r is
0.30, and the error at 100 kHz 0.041 V/V at ss_hot, whose process,
supply and passives are those of the ss_cold corner at 125 C.

| Corner | Crossover (MHz) | r at -40, 27 and 125 C | 100 kHz (V/V) | 1 MHz (V/V) | Peak over r | Network's part at 100 kHz (V/V) | Loop's part at 100 kHz (V/V) |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | 3.70 | 0.30, 0.52, 0.82 | 0.0263 | 0.250 | 1.20 | 0.0042 | 0.0224 |
| ff_hot_high_rc | 2.96 | 0.20, 0.42, 0.72 | 0.0333 | 0.294 | 0.90 | 0.0051 | 0.0283 |
| ff_hot_low_vdd | 3.98 | 0.19, 0.42, 0.72 | 0.0228 | 0.216 | 0.95 | 0.0031 | 0.0198 |
| ss_hot | 2.62 | 0.30, 0.52, 0.81 | 0.0409 | 0.358 | 0.94 | 0.0069 | 0.0342 |
| ff_cold | 4.61 | 0.19, 0.42, 0.72 | 0.0204 | 0.196 | 0.93 | 0.0030 | 0.0175 |

The noise bench's hold of the floating gates for its amplifying phase, a
noiseless 1 GOhm from each gate to its own pre node in the bench's copy of
the netlist, is shown at the crossings in the table below: the gate's DC
sits within a millivolt of pre, gm keeps the auto-zero's value, and the
hold's corner lies two decades below the 1 MHz where the integral starts.

| Corner | Preamplifier gain | Coupling | gm ratio | Gate from pre (mV) | Hold corner (kHz) | Front end at ain (mV rms) |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | 8.70 | 0.616 | 0.99995 | 0.55 | 9.7 | 0.74 |
| ff_hot_high_rc | 9.07 | 0.670 | 1.00003 | 0.20 | 9.2 | 0.94 |
| ff_hot_low_vdd | 7.53 | 0.624 | 1.00009 | 0.21 | 9.6 | 1.04 |
| ss_hot | 8.21 | 0.682 | 1.00007 | 0.13 | 8.3 | 0.89 |
| ff_cold | 9.29 | 0.605 | 0.99992 | 0.60 | 10.6 | 0.78 |

## 3 Mismatch sweep

The whole-circuit sweep converts at -40, 27 and 125 C at tt with fixed-seed
mismatch for four seeds:

    make sweep-mismatch

The target writes build/sweep_mismatch/tabard_therm_sweep_mismatch.toml,
which includes signoff/tabard_therm.toml and adds a copy of the sweep bench
whose rows carry four samples, and runs it with
`signoff sim ... --corner tt --samples 4`. signoff numbers the samples 1 to 4
and gives each its number as SIGNOFF_SEED and as the simulator's seed, with
mismatch switched on, so the seeds are 1, 2, 3 and 4. Each sample converts
two temperatures at a time (`make sweep-mismatch SWEEP_JOBS=N` changes the
number). For each seed the target prints the codes at -40, 27 and 125 C, the
worst temperature error after the one-point correction (temp_error_c) and
the worst error before it (raw_error_c).

It ran on commit 4da6830, with the extracted core, as
`SIGNOFF=signoff python3 -m tabard.crossings mismatch --jobs 3`, the
target's command without its layout step, since `make crossings` was
reading the same GDS at the time, beside the sign-off run, the crossings
and the step check (51 minutes). The table below gives what it printed.

| Seed | Code at -40 C | Code at 27 C | Code at 125 C | Error after correction (C) | Error before correction (C) |
|---|---|---|---|---|---|
| 1 | 156 | 387 | 689 | 0.09 | 1.97 |
| 2 | 148 | 379 | 681 | 0.09 | 0.78 |
| 3 | 126 | 358 | 662 | 0.60 | 7.28 |
| 4 | 164 | 394 | 696 | 0.32 | 4.39 |

With mismatch in the whole loop, the error after the one-point correction
stays within 0.60 C at tt for the four seeds, against 3 C, and within the
1.5 C of the stretch row. Mismatch moves the codes by up to 24 LSB, which
the correction takes out: the errors before it reach 7.3 C. The typical
code map gives 150, 381 and 683 without mismatch (sign-off run of commit
4da6830). The previous run of this target, on commit abc1034 at gain 11
with the comparator before it was drawn again, gave 0.44 to 0.82 C after
the correction for the same seeds.

## 4 Offset search

The cmp_offset and cmp_offset_drift benches find the comparator's offset by
bisection on ain - vdac. Each trial is one transient that starts from the
operating point with the comparator in reset, strobes once and reads the
decision on cmp. The searches were shortened at the same 0.1 ns step cap,
and the table below lists what changed.

| Item | Before | After |
|---|---|---|
| cmp_clk rises | 20 ns into the run | 2 ns into the run |
| End of a run | 90 ns | at the latched decision, 102 ns at most |
| Window of the reference (code 393, 27 C) | +/-40 mV, 12 steps | +/-10.24 mV, 9 steps |
| Window of the other codes | +/-40 mV, 12 steps | +/-2.56 mV about the reference, 7 steps |
| Window of the drift's ends | +/-40 mV, 12 steps | +/-1.28 mV about the reference, 6 steps |
| Resolution | 19.5 uV | 40 uV, one grid for all windows |
| Offset at a window's edge | fails the bench | searched again over +/-40.96 mV in 11 steps, and fails at that window's edge |
| Between trials | reset, ain_level changed | vain altered, no reset |
| Linear solver | Sparse 1.3 | KLU |
| Transients a sample (cmp_offset, cmp_offset_drift) | 72, 36 | 44, 21 |

A run ends on one of two ngspice stop conditions: o1 below half the supply
with o2 and cmp above 90% of it, or the reverse with cmp below 10%, so it
stops only once the StrongARM has split and cmp has followed. On 17-step
searches at code 393 without mismatch, run to 100 ns with the former timing,
the decision latched 4 to 15 ns after the internal strobe at tt, 5 to 17 ns
at ss_cold and 7 to 22 ns at ff_hot, the longest for inputs within a
microvolt of the offset, and in every trial the first point that met a stop
condition held the decision that cmp held at 100 ns. In the drift bench at
ss_cold, whose runs reach 125 C, the longest run ended 65 ns after cmp_clk,
where the former runs read cmp 70 ns after it. A run that has not latched
100 ns after cmp_clk fails the bench. The new figure run_ns is the longest
run of a bench from its start. Copies of the decks under build/offset_speed/
showed the failures on the schematic core: a run cut to 12 ns stopped both
benches with "no latched decision", and an input moved by 50 mV stopped both
with "outside the search range". With its input moved by 15 mV, cmp_offset
searched again over the wide window and gave -15.02 mV at every code.

Both benches ran before and after at tt without mismatch and with the
10 fixed-seed mismatch samples of their rows, and at ss_cold and ff_hot
without mismatch; sar_core was the netlist extracted from its layout in
every run. The table below gives the row's figure of each run
(offset_change_mv or offset_drift_mv) and the wall time of its ngspice run
on one thread. The Command column gives the new run from the project's
root. The former decks are those of commit 83c3fcd, copied to
build/offset_speed/old_bench/ beside a link build/offset_speed/ip to ip/ so
that their includes resolve, and each former run is the same command on
build/offset_speed/old/tabard_therm_old.toml, a copy of
signoff/tabard_therm.toml whose two benches point at those copies; the
former samples ran without --samples 10, which is the rows' default.

| Bench | Sample or corner | Figure before (mV) | Figure after (mV) | Run time before (s) | Run time after (s) | Command |
|---|---|---|---|---|---|---|
| cmp_offset | tt, no mismatch | 0.156 | 0.16 | 445 | 133 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 0 -j 1` |
| cmp_offset | tt, sample 1 | 0.352 | 0.36 | 412 | 110 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 2 | 0.098 | 0.08 | 405 | 110 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 3 | 0.137 | 0.12 | 410 | 129 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 4 | 0.098 | 0.08 | 401 | 116 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 5 | 0.234 | 0.20 | 412 | 121 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 6 | 0.117 | 0.12 | 423 | 118 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 7 | 0.215 | 0.20 | 400 | 164 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 8 | 0.098 | 0.12 | 452 | 127 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 9 | 0.254 | 0.28 | 579 | 122 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | tt, sample 10 | 0.156 | 0.16 | 415 | 141 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner tt --samples 10 -j 1` |
| cmp_offset | ss_cold, no mismatch | 0.215 | 0.20 | 427 | 146 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner ss_cold --samples 0 -j 1` |
| cmp_offset | ff_hot, no mismatch | 0.039 | 0.04 | 440 | 114 | `signoff sim signoff/tabard_therm.toml cmp_offset --corner ff_hot --samples 0 -j 1` |
| cmp_offset_drift | tt, no mismatch | 0.215 | 0.20 | 267 | 89 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 0 -j 1` |
| cmp_offset_drift | tt, sample 1 | 0.645 | 0.64 | 261 | 77 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 2 | 0.215 | 0.20 | 271 | 91 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 3 | 0.273 | 0.28 | 269 | 80 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 4 | 0.059 | 0.04 | 277 | 94 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 5 | 0.430 | 0.44 | 249 | 67 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 6 | 0.703 | 0.72 | 264 | 75 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 7 | 0.703 | 0.68 | 271 | 89 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 8 | 0.352 | 0.36 | 261 | 74 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 9 | 0.391 | 0.36 | 269 | 87 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | tt, sample 10 | 0.176 | 0.16 | 271 | 74 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt --samples 10 -j 1` |
| cmp_offset_drift | ss_cold, no mismatch | 0.586 | 0.60 | 319 | 93 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner ss_cold --samples 0 -j 1` |
| cmp_offset_drift | ff_hot, no mismatch | 0.195 | 0.16 | 322 | 66 | `signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner ff_hot --samples 0 -j 1` |

Every figure moved by less than one 40 uV step of the new search, at most
35 uV, and the worst samples stayed the same: 0.36 mV at sample 1 against
0.35 mV for the offset change over common mode, and 0.72 mV at sample 6
against 0.70 mV at samples 6 and 7 for the drift. The per-code offsets at tt
without mismatch also stayed within 40 uV of the former ones. The ten
samples took 1258 s against 4309 s for cmp_offset (3.4 times less) and
807 s against 2663 s for cmp_offset_drift (3.3 times less). Started
together at tt without mismatch, while other work kept the load below one,
the new decks took 133 s against 445 s and 89 s against 267 s. The other
runs shared the eight cores with other simulations at loads of 2 to 21
(cmp_offset samples 7 to 10 after the change ran beside a whole sign-off
run), so a single time scatters by up to a third. No search needed the
wide window.

KLU alone moved two of the six per-code offsets of cmp_offset at tt by one
40 uV step against the same deck on Sparse 1.3, with the same figure, and
the drift at tt from 0.24 to 0.20 mV: a decision within some tens of
microvolts of the offset follows the numerical path of its run. The step cap
was therefore left at 0.1 ns. A cap of 0.2 ns took 242 time points against
406 for one run at tt and about 30% less time, and was not compared further.

## 5 Model search and ladder levels

### 5.1 Model offset search

The model bench finds the comparator's offset at 27, -40 and 125 C by the
same kind of search: one transient a trial from the settled reset, stopped
at the latched decision, with the input source altered between trials. Its
windows lie on one 160 uV grid: +/-10.24 mV in 7 steps at 27 C, +/-1.28 mV
about that offset in 4 steps at the ends, and +/-40.96 mV in 9 steps where a
result lands on a window's edge. Its step cap of 0.25 ns was adopted after
the comparison below, made while the grid was 80 uV (8, 5 and 10 steps): the
model bench at the three corners without mismatch, once at 0.1 ns and once
at 0.25 ns (`signoff sim signoff/tabard_therm.toml model --corner
tt,ss_cold,ff_hot --samples 0 -j 3`, from two copies of the working tree
before commit 3a8f9bf that differed in the step cap alone; they read the
front end every 15 C, where the bench now reads it every 55 C). Every final
window, hence every offset and every model figure, came out the same.

| Corner | Offset at 27 C (mV) | At -40 C (mV) | At 125 C (mV) | Model error (C) | Run time 0.1 ns | Run time 0.25 ns |
|---|---|---|---|---|---|---|
| tt | -0.92 | -0.80 | -1.12 | 0.79 | 2 min 6 s for the three | 1 min 43 s for the three |
| ss_cold | -0.52 | -0.72 | -1.12 | 0.62 | | |
| ff_hot | -1.08 | -0.88 | -1.20 | 1.07 | | |

The offsets are the centres of the final 80 uV windows, which were the same
at both caps. The first model runs searched +/-8 mV at 27 C; sample 7 of the
model's mismatch row put the offset at -8 mV, on that edge, which is why the
wide window follows an edge result now.

### 5.2 Ladder levels at DC

The dnl bench read each code's ladder level in one 1.5 us transient at a
0.1 ns step cap, 148 ns after the code was applied, which took about
3 minutes a sample. It now takes each code's operating point, with the
comparator in reset, in about 15 seconds. The table below compares the two
on the 20 fixed-seed samples at tt: the transient figures from the sign-off
run of the working tree before commit 3a8f9bf, the DC figures from
`signoff sim signoff/tabard_therm.toml dnl --corner tt` on that commit.

| Sample | Worst DNL, transient (LSB) | Worst DNL, DC (LSB) | Carry at the worst (DC) |
|---|---|---|---|
| 1 | 0.330 | 0.307 | bit 8 |
| 2 | 0.401 | 0.450 | bit 9 |
| 3 | 0.070 | 0.076 | bit 9 |
| 4 | 0.151 | 0.200 | bit 9 |
| 5 | 0.172 | 0.123 | bit 9 |
| 6 | 0.211 | 0.165 | bit 9 |
| 7 | 0.078 | 0.053 | bit 7 |
| 8 | 0.221 | 0.173 | bit 9 |
| 9 | 0.118 | 0.094 | bit 8 |
| 10 | 0.300 | 0.250 | bit 9 |
| 11 | 0.410 | 0.363 | bit 9 |
| 12 | 0.234 | 0.287 | bit 9 |
| 13 | 0.094 | 0.140 | bit 9 |
| 14 | 0.348 | 0.300 | bit 9 |
| 15 | 0.079 | 0.057 | bit 8 |
| 16 | 0.303 | 0.282 | bit 8 |
| 17 | 0.117 | 0.165 | bit 9 |
| 18 | 0.170 | 0.125 | bit 9 |
| 19 | 0.314 | 0.272 | bit 9 |
| 20 | 0.044 | 0.092 | bit 9 |

The two give the same pattern of carries, sample by sample, but the DC
levels of the codes below a carry (63, 127, 255, 511) lie up to 20 uV higher
than the transient's, while the codes at the carry agree, so the DC DNL is
lower at the carries by 0.01 LSB into bit 6 and by up to 0.05 LSB into
bit 9. The worst over the 20 samples moves from 0.41 to 0.45 LSB, against
0.9. The DC operating point is the static level that the row asks for; the
difference is taken to be what remains of the transient's settling and
tolerance at 148 ns, and it was not traced further. Without mismatch the
difference is larger at the slow corner: the transient read gave 0.059,
0.223 and 0.026 LSB at tt, ss_cold and ff_hot (`signoff sim
signoff/tabard_therm.toml dnl --corner tt,ss_cold,ff_hot --samples 0` on the
working tree before commit 3a8f9bf), the DC read 0.011, 0.019 and 0.033 LSB
(the same command on commit cf3f0aa), all with the extracted core.

### 5.3 Whole loop with mismatch: model and transistors

The model bench's row model_temp_error_mismatch runs the whole loop with
mismatch through the model: each of its 20 fixed-seed samples at tt gives
its own block runs (the front end over temperature, the ladder's levels and
the comparator's offset at -40, 27 and 125 C), and the model fitted to them
converts every 5 C, corrected at 27 C through the committed code map. The
table below is from the CI run of commit bbb48d7.

| Sample | Model code at -40 C | At 125 C | Comparator offset at 27 C (mV) | Op-amp offset at 27 C (mV) | Error after correction (C) |
|---|---|---|---|---|---|
| 1 | 188 | 678 | 1.68 | -1.03 | 0.68 |
| 2 | 176 | 663 | -2.48 | -0.21 | 0.65 |
| 3 | 186 | 675 | 1.52 | 0.15 | 0.90 |
| 4 | 191 | 679 | -1.04 | -1.76 | 0.70 |
| 5 | 205 | 693 | -0.88 | -1.88 | 0.65 |
| 6 | 176 | 663 | -4.72 | 0.23 | 0.42 |
| 7 | 199 | 687 | -8.40 | -0.28 | 0.65 |
| 8 | 190 | 677 | -2.16 | 0.31 | 0.54 |
| 9 | 182 | 669 | -2.32 | 0.12 | 0.62 |
| 10 | 200 | 687 | -0.56 | -1.86 | 0.65 |
| 11 | 171 | 658 | -0.88 | -0.06 | 0.39 |
| 12 | 187 | 674 | 2.80 | -0.23 | 0.70 |
| 13 | 174 | 662 | 1.84 | 1.48 | 0.70 |
| 14 | 200 | 686 | -2.16 | 0.29 | 0.32 |
| 15 | 190 | 677 | 1.04 | -0.74 | 0.54 |
| 16 | 189 | 677 | 0.24 | -1.82 | 0.42 |
| 17 | 171 | 659 | 1.84 | 0.26 | 0.79 |
| 18 | 177 | 666 | -0.72 | -1.15 | 0.79 |
| 19 | 186 | 674 | -1.52 | 0.12 | 0.79 |
| 20 | 176 | 664 | -4.24 | 1.16 | 0.70 |

Over the 20 samples the error after the correction stays within 0.90 C
every 5 C, against 3 C, while mismatch moves the code at -40 C from 171 to
205 and the comparator's offset from -8.4 to +2.8 mV. The transistor-level
sweep of section 3 gave 0.44 to 0.82 C at -40, 27 and 125 C for its four
seeds, with codes at -40 C from 159 to 200. The two agree in spread. Their
samples are not the same circuits: signoff numbers the samples alike, but
the model bench's deck places its blocks apart from the top cell, so the
same seed draws other mismatch, and the two are compared as distributions
only. Most of the model's error is the code map's own curvature, which
gives 0.79 C without mismatch, so the correction leaves little of the
mismatch behind.

## 6 Traces of the two misses

The two rows missed at the crossings by the design of commit 1e636a3
(section 2 of the former results: cmp_decision at ss_hot, 33.09 ns, and
dac_settling at ff_hot_high_rc, 0.2563 LSB) were traced on the extracted
core of that design (the layout of commit 63ce96c, which differs in records
alone). The traces ran outside the project's targets, from folders under
build/ that are not kept: the conversion12 deck with more comparator nodes
saved (its figures equal those of the crossing runs), and copies of the
crossing runs' decks whose extracted netlist had single device lines
changed, with all the drawn wiring left as it was. The fixes of commit
4da6830 were chosen from these runs; section 2 gives the drawn result.

The table below follows the decision that set cmp_decision_ns in
conversion12 at ss_hot and at ss_cold, with the difference at the
StrongARM's inputs at the strobe; times are in ns after cmp_clk rises.

| Corner | Decision | Preamplifier outputs at the strobe | Input at the strobe | Strobe | o1 and o2 split | set_b or reset_b falls | cmp held |
|---|---|---|---|---|---|---|---|
| ss_cold | tenth | 1.08 to 1.12 V | 9 mV | 25.2 | 27.1 | 28.6 | 29.40 |
| ss_hot | ninth | 0.83 to 0.86 V | 4 mV | 24.4 | 30.7 | 32.3 | 33.09 |

At ss and 125 C the beta multiplier's current, and with it the drop on the
preamplifier's loads, is largest, so the StrongARM's input pair had about
0.3 V of overdrive; o1 and o2 fell at its current, through the split and
on to the inverters after them. The table below gives conversion12's
cmp_decision_ns at ss_hot for other input pairs, and for the input pair
kept with the strobe delay's capacitor grown (code 834 in every run).

| Input pair | Strobe capacitor | cmp_decision_ns at ss_hot | At ss_cold |
|---|---|---|---|
| 2 um, regular Vt (drawn) | 9.4 um | 33.09 | 29.40 |
| 3 um, regular Vt | 9.4 um | 32.14 | |
| 4 um, regular Vt | 9.4 um | 31.50 | |
| 2 um, low Vt | 9.4 um | 30.54 | |
| 4 um, low Vt | 9.4 um | 29.73 | |
| 4 um, low Vt | 10 um | 31.28 | 30.08 |

At ff_hot_high_rc, 62 ns after the step 512 to 768, vdac was still 1.0 LSB
short when cmp_clk rose, closing with a time constant near 15 ns; the
ladder alone settles several times faster. A step from 512 to 768 at that
crossing, with the bit driven from an ideal source and cmp_clk held low,
left the errors below 60 ns after the step.

| Circuit on vdac | Error 60 ns after the step (LSB) |
|---|---|
| ladder schematic with 250 fF | 0.0016 |
| sar_core schematic, comparator in auto-zero | 0.79 |
| sar_core extracted, comparator in auto-zero | 1.41 |

In auto-zero both plates sit on vdac and each preamplifier gate is tied to
its own drain. A vdac step carries the gates' common mode with it, and the
pair's fixed tail leaves only the load resistors to bring it back, so the
plates go on drawing charge from the ladder: on the schematic the gates
still sat 40 mV above their settled level 60 ns after the step. The
dac_settling bench at ff_hot_high_rc on the extracted netlist gave the
errors below for later strobes.

| Input pair | Strobe capacitor | Strobe after cmp_clk (ns) | settle_error_lsb |
|---|---|---|---|
| 2 um, regular Vt (drawn) | 9.4 um | 19.21 | 0.2563 |
| 2 um, regular Vt | 10.4 um | 21.72 | 0.1754 |
| 2 um, regular Vt | 11.4 um | 24.43 | 0.1188 |
| 4 um, low Vt | 10 um | 20.67 | 0.2093 |

Commit 4da6830 draws the last line of both tables: the input pair of low
Vt devices at 4 um and the strobe capacitor at 10 um. A larger capacitor
would widen the ladder's margin at the cost of the decision's at ss_hot,
and the two margins were kept alike.

## 7 Comparator drift with fresh seeds

The row cmp_offset_drift read 0.64 mV at tt sample 3 in the sign-off run
of commit 4da6830, against 1 mV, where the design before it gave 0.44 mV
at sample 9. Its ten fixed seeds are a sample of the spread, so ten fresh
samples ran outside CI as
`signoff sim signoff/tabard_therm.toml cmp_offset_drift --corner tt
--samples 10 --seed 2 -j 3` on the same commit (11 minutes). The table
below gives both sets.

| Samples | Drift of each sample (mV) | Largest (mV) | Root mean square (mV) |
|---|---|---|---|
| row's seeds 1 to 10 | 0.04, 0.08, 0.64, 0.12, 0.20, 0.12, 0.48, 0.28, 0.52, 0.20 | 0.64 | 0.33 |
| fresh seeds 20001 to 20010 | 0.40, 0.20, 0.20, 0.08, 0.40, 0.12, 0.20, 0.16, 0.40, 0.24 | 0.40 | 0.26 |

The figure is the larger of the two offset changes, from 27 to -40 C and
from 27 to 125 C, on a 40 uV grid. Over the 20 samples its root mean
square is 0.30 mV; taken as the spread of each change, 1 mV lies about 3.3
standard deviations out. No hand prediction of the drift was made, and its
mechanism was not traced: in sample 3 the offset moves steadily with
temperature (0.82, 0.30 and -0.34 mV at -40, 27 and 125 C). The design
before the change gave 0.16, 0.28 and 0.08 mV on seeds 1 to 3 (the same
command with `--samples 3` on a work tree of commit 63ce96c); with other
device types in the StrongARM the same seed need not draw the same
circuit, so the two designs are compared as spreads only.

## 8 Supply ripple

Whole conversions with 20 mV of sine ripple on vdda and vddd alike, at
0.3, 1 and 2 MHz and at four phases of the ripple at the start edge, run
by `make ripple` (tabard/ripple.py) at tt and 27 C and at ff_hot and
125 C, 8 MHz, sar_core extracted and the other blocks their schematics.
Each code is set beside the code without ripple, and the largest shift at
each frequency beside the prediction: the supply_ripple bench's error per
volt at that frequency and at the corner's temperature, times 20 mV, in
LSB. A conversion without sample-and-hold ends between the extremes of the
error at its decisions, so the prediction bounds the shift; four phases
sample it, and need not reach it.

Before the change, on the front end of commit 55a0c06 (a work tree of that
commit with the bench, the tool and the make target added), `make ripple
RIPPLE_JOBS=2` took 61 minutes beside other runs. The table below gives its
codes.

| Corner | Ripple | Code without ripple | Codes at 0, 90, 180 and 270 deg | Largest shift (LSB) | Prediction (LSB) |
|---|---|---|---|---|---|
| tt | 0.3 MHz | 381 | 383, 383, 380, 379 | 2 | 2.91 |
| tt | 1 MHz | 381 | 384, 385, 382, 380 | 4 | 6.75 |
| tt | 2 MHz | 381 | 379, 375, 380, 384 | 6 | 7.20 |
| ff_hot | 0.3 MHz | 735 | 735, 738, 736, 733 | 3 | 3.00 |
| ff_hot | 1 MHz | 735 | 736, 735, 734, 736 | 1 | 8.55 |
| ff_hot | 2 MHz | 735 | 739, 742, 732, 729 | 7 | 11.18 |

Every shift stayed within its prediction; at 2 MHz the codes spread over
9 LSB at tt and 13 LSB at ff_hot.

After the change, on commit e38b82a (its report names uncommitted
changes, which were comments and documents), `make ripple RIPPLE_JOBS=2`
took 54 minutes, the first 20 beside the CI run. The table below gives its
codes.

| Corner | Ripple | Code without ripple | Codes at 0, 90, 180 and 270 deg | Largest shift (LSB) | Prediction (LSB) |
|---|---|---|---|---|---|
| tt | 0.3 MHz | 380 | 381, 380, 380, 380 | 1 | 0.39 |
| tt | 1 MHz | 380 | 379, 381, 380, 380 | 1 | 1.21 |
| tt | 2 MHz | 380 | 379, 380, 380, 379 | 1 | 2.04 |
| ff_hot | 0.3 MHz | 736 | 736, 736, 736, 735 | 1 | 0.66 |
| ff_hot | 1 MHz | 736 | 737, 735, 735, 736 | 1 | 2.11 |
| ff_hot | 2 MHz | 736 | 738, 736, 733, 735 | 3 | 3.80 |

The codes now stay within one code of the code without ripple at tt and
within three at ff_hot at 2 MHz, against six and seven before. Where the
prediction is under one LSB a code may still move by one, when ain lies
within the error of a code boundary, as at 0.3 MHz; elsewhere every shift
stayed within its prediction.


## 9 Op-amp drift with fresh seeds

The row opamp_offset_drift read at most 0.097 mV (tt sample 6) in the run
of the README's section 2, against 0.15 mV, and 0.115 mV at ss_cold
sample 10 in the same run. Its ten fixed seeds are a sample of the spread,
so 40 fresh samples ran outside CI at each of tt and ss_cold on commit
4d4b549, as `signoff sim signoff/tabard_therm.toml front_end --corner tt
--samples 40 --seed 2 -j 1` (5.4 minutes) and the same at ss_cold with
`-j 2` (3.4 minutes). The figure is the larger of the two changes of
sum_p - sum_n, from 27 to -40 C and from 27 to 125 C. The table below gives
each change as its mean and standard deviation over the 40 samples, and
the figure without mismatch (`--samples 0`).

| Corner | Largest of 40 (mV) | Change to -40 C (mV) | Change to 125 C (mV) | Without mismatch (mV) |
|---|---|---|---|---|
| tt | 0.095 | -0.047, sd 0.014 | +0.061, sd 0.020 | 0.068 |
| ss_cold | 0.127 | -0.058, sd 0.018 | +0.073, sd 0.027 | 0.080 |

Most of the figure is systematic: without mismatch the change to 125 C is
already 0.068 mV at tt. Part of it is the op-amp's finite gain, since
sum_p - sum_n carries ain over the loop's gain and ain rises by 0.53 V from
27 to 125 C at tt against 88.8 dB (about 0.02 mV); the rest is the
op-amp's own offset moving with temperature. The second stage runs at a
lower current density than the load mirror (40 uA in 64 by 2 um against
25 uA in 80 by 5 um); with the second stage at 50 uA, on the working tree
outside CI, the figure without mismatch at ss_cold fell from 0.080 to
0.064 mV and the ten row samples from 0.115 to 0.099 mV, for 10 uA more,
and that change was not taken. By hand, the spread comes from the load
mirror's threshold mismatch, about 0.25 mV for 80 by 5 um, reaching the
input scaled by gm3 / gm1 near 0.5 and moving by a tenth to a fifth of that
over the range, and from the pair's current-factor mismatch times n kT / q,
about 0.01 mV over 100 C: about 0.02 mV together, beside the 0.020 and
0.027 mV simulated. With the mean and standard deviation at ss_cold the
0.15 mV limit lies 2.9 standard deviations above the mean change to 125 C.
