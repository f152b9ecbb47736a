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

The results of `make crossings` will be given here in a table, one line for
each corner and bench. They are not yet recorded.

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

The results are not yet recorded.
