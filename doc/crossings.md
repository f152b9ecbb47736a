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

The benches run at each crossing corner are stability, startup, front_end,
cmp_offset, dac_settling, dnl, cmp_offset_drift and cmp_noise. Benches whose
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

`make crossings CROSSING_JOBS=5` ran on the working tree of commit abc1034
after its CI run, with only the text of these records changed since (30
minutes on the eight cores, beside `make sweep-mismatch`). In every run
sar_core is the netlist extracted from its layout and the other blocks are
their schematics. All 40 runs gave their figures. Every row judged at a
crossing held: phase_margin, startup, dac_settling and cmp_noise. The rows
of front_end, cmp_offset, dnl and cmp_offset_drift carry mismatch samples,
so at the crossings they ran once without mismatch and were not judged;
their figures are printed below against the limits of those rows. The table
below gives the main figure of each bench; build/crossings/crossings.md of
that run holds every printed figure and the command of each line, of the
form `signoff sim build/crossings/tabard_therm_crossings.toml BENCH --corner
CORNER -j 1`.

| Corner | Phase margin (deg) | Start-up (us) | Wake-up (us) | Op-amp drift (mV) | Offset change over common mode (mV) | Settling (LSB) | DNL (LSB) | Comparator drift (mV) | Noise (mV rms) | Strobe after cmp_clk (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | 69.4 | 0.199 | 0.65 | 0.045 | 0.488 | 0.0547 | 0.021 | 0.64 | 0.51 | 26.6 |
| ff_hot_high_rc | 65.7 | 0.189 | 1.08 | 0.035 | 0.039 | 0.0437 | 0.149 | 0.21 | 0.63 | 31.8 |
| ff_hot_low_vdd | 61.3 | 0.178 | 0.76 | 0.031 | 0.039 | 0.0251 | 0.049 | 0.29 | 0.73 | 22.8 |
| ss_hot | 67.2 | 0.231 | 1.10 | 0.044 | 0.059 | 0.0209 | 0.081 | 0.59 | 0.61 | 36.9 |
| ff_cold | 66.9 | 0.148 | 0.54 | 0.032 | 0.059 | 0.0116 | 0.045 | 0.20 | 0.55 | 19.7 |

The limits are 55 deg, 10 us, 0.15 mV, 2.0 mV, 0.25 LSB, 0.9 LSB, 1.0 mV
and 1.0 mV rms, in the order of the table; the wake-up is held against the
2 us that the whole-circuit benches wait, and the strobe against the
62.5 ns phase at 8 MHz. No block stopped working and no figure passed its
limit, so no crossing was added as a row and none stands in
signoff/pending. The comparator's drift without mismatch reaches 0.64 mV at
ss_cold_low_rc and 0.59 mV at ss_hot, the drawn core's own share of the
1.0 mV allowed; with mismatch the row is judged at tt only, where its worst
of 10 samples was 0.70 mV in the CI run.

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

It ran on the same working tree as section 2, with the extracted core, as
`SIGNOFF=signoff python3 -m tabard.crossings mismatch --jobs 3`, the
target's command without its layout step, since `make crossings` was
drawing and reading the same GDS at the time (31 minutes). The table below
gives what it printed.

| Seed | Code at -40 C | Code at 27 C | Code at 125 C | Error after correction (C) | Error before correction (C) |
|---|---|---|---|---|---|
| 1 | 189 | 401 | 678 | 0.44 | 3.84 |
| 2 | 178 | 390 | 668 | 0.82 | 0.58 |
| 3 | 159 | 372 | 650 | 0.82 | 6.69 |
| 4 | 200 | 411 | 688 | 0.44 | 7.63 |

With mismatch in the whole loop, the error after the one-point correction
stays within 0.82 C at tt for the four seeds, against 3 C, and within the
1.5 C of the stretch row. Mismatch moves the codes by up to 22 LSB, which
the correction takes out: the errors before it reach 7.6 C. The typical
code map gives 181, 392 and 669 without mismatch (CI run of commit
abc1034).
