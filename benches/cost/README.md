# Read-run cost in ngspice

The read path is not built yet, so its Monte Carlo run cost was measured on a stand-in of the same size built from the project's own cell. The stand-in is an array of 16 rows of `bitcell_long` (6 PSP devices a cell, from `eritrack.netlist`) in 10 columns (960 devices), with 4 columns (384) and 16 columns (1,536) as the smaller and larger sizes. Row 0 reads: its word line rises at 100 ps with a 50 ps edge, the other word lines stay low, every cell of row 0 holds Q = 0 and the other rows hold Q = VDD. The run starts from `.ic` with `uic`: the bitlines, all Q and QB nodes, VDD and the word lines carry initial values. Each bitline has a 10 fF load to VSS, a round figure for its 61 um of Metal2 (16 cells of 3.79 um) and the column periphery, not an extracted value. The load is needed: in a trial run without it, the word-line edge kicked the bitline to 1.49 V and the bitline was at 0.29 V by 560 ps. The figures below answer case 3 of the second review of the plan (design review table, section 2).

## 1. Machine and commands

All runs were made on an 8-core AMD EPYC with 23 GB of memory (`nproc` gives 8), with ngspice-45 using Sparse 1.3. KLU is compiled in but was not selected. Each run is a fresh `ngspice -b` process with `OMP_NUM_THREADS=1` and `set num_threads=1` in the deck. User CPU time was 95 to 100 % of wall time in every run. The 55 runs were made one at a time, each in its own folder under `/tmp/cost_runs`, with the kit's `.spiceinit` copied unchanged beside the deck. Other ngspice jobs, not part of this measurement, ran at the same time, and the one-minute load average at the start of a run was 0.95 to 3.8 in the first repeat, 3.9 to 6.5 in the second and 6.3 to 6.9 in the third. The two `tt` model sections were `mos_tt` and, for the Monte Carlo runs, `mos_tt_mismatch` with `.option seed=1`.

The runs were made from the repository root with this loop:

```
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run() {  # tag columns stop step corner seed
    folder=/tmp/cost_runs/$1
    python3 benches/cost/make_stand_in.py $folder --columns $2 --stop $3 --step $4 --corner $5 --seed $6 > /dev/null
    uptime > $folder/uptime
    (cd $folder && /usr/bin/time -f "%e %U %S %M" -o time ngspice -b stand_in.sp > log 2>&1)
}
for repeat in 1 2 3; do
    for columns in 4 10 16; do
        run c${columns}_setup_r$repeat $columns 1p 1p mos_tt 1
        for stop in 1.3n 4n; do
            for step in 20p 2p; do
                run c${columns}_${stop}_${step}_r$repeat $columns $stop $step mos_tt 1
            done
        done
    done
    run c10_mismatch_setup_r$repeat 10 1p 1p mos_tt_mismatch 1
    for step in 20p 2p; do
        run c10_mismatch_1.3n_${step}_r$repeat 10 1.3n $step mos_tt_mismatch 1
    done
done
run c10_mismatch_1.3n_20p_seed2 10 1.3n 20p mos_tt_mismatch 2
```

The deck runs `tran STEP STOP 0 STEP uic`, so the step limit is also the print step. Wall time is from `/usr/bin/time`, and the analysis time is the `Total analysis time` line of `rusage all`. Set-up is wall time minus analysis time. Every time below is the median of three repeats, with the range in brackets.

## 2. Set-up

The table gives the cost of a 1 ps transient, which is set-up plus the first picosecond of the `uic` start.

| Devices | Wall time of the 1 ps run (s) | Before the analysis (s) | First 1 ps (s) | Deck lines counted by ngspice |
|---|---|---|---|---|
| 384 | 1.86 (1.38 to 2.17) | 1.64 | 0.22 | 49,871 |
| 960 | 3.89 (3.80 to 4.66) | 3.36 | 0.53 | 124,481 |
| 1,536 | 5.48 (5.15 to 5.87) | 4.53 | 0.95 | 199,091 |
| 960, mismatch | 5.02 (3.15 to 6.10) | 4.37 | 0.65 | |

Set-up grows with the device count, at 3.2 ms a device above 0.7 s (a straight-line fit to the nine `mos_tt` runs), which gives 3.9 s at 1,000 devices. Most of it is ngspice's subcircuit and parameter expansion (3.1 to 3.9 s at 960 devices), since every kit MOSFET is a subcircuit that includes its parameter file: the 394-line deck at 960 devices expands to 124,481 lines. The first picosecond takes 16 time points and 45 iterations. The mismatch set-up spread is too wide to tell it from the nominal one.

## 3. Transient

The table gives the analysis time of the full transient and two costs per device per picosecond. The overall cost is the analysis time divided by devices and simulated time. The marginal cost is the difference between the 4 ns and 1.3 ns runs divided by devices and 2.7 ns.

| Devices | Step limit | Time points, 1.3 ns / 4 ns | Analysis, 1.3 ns (s) | Analysis, 4 ns (s) | Overall, 1.3 ns (us per device per ps) | Marginal (us per device per ps) |
|---|---|---|---|---|---|---|
| 384 | 20 ps | 83 / 217 | 0.89 | 2.02 | 1.78 | 1.09 |
| 384 | 2 ps | 668 / 2018 | 6.39 | 16.72 | 12.80 | 9.96 |
| 960 | 20 ps | 83 / 217 | 2.43 | 5.13 | 1.95 | 1.04 |
| 960 | 2 ps | 668 / 2018 | 18.09 | 45.84 | 14.50 | 10.71 |
| 1,536 | 20 ps | 83 / 217 | 4.32 | 9.03 | 2.16 | 1.14 |
| 1,536 | 2 ps | 668 / 2018 | 30.69 | 74.91 | 15.37 | 10.66 |

The step limit, not the error control, sets the step count: each run takes the simulated time over the limit plus about 18 points (one of them rejected), at 2 to 3 Newton iterations a point. A time point costs 20 to 23 us per device at either limit, so the cost per device per picosecond is about 21 us divided by the step limit in picoseconds. Device evaluation (`Transient load time`) is about 90 % of the analysis and factoring and solving 4 to 6 %, so a faster linear solver would save little. On this stand-in the bitline split at 1.3 ns is -783.0 mV at 20 ps and -782.6 mV at 2 ps; the read path, with its sense-enable edge, may need a finer limit than this smooth discharge does.

## 4. Read run and fault phase

The table gives the wall time of one run at 960 devices and the fault phase of 280 runs, on one core and on 8 cores (35 runs a core). At 1,000 devices every figure is about 4 % higher. The 8-core figures assume no slowdown from sharing the machine, which was not measured. As a guide, the same run varied by up to 34 % here while other jobs were running.

| Run | Step limit | Wall time a run (s) | 280 runs, one core (min) | 280 runs, 8 cores (min) |
|---|---|---|---|---|
| 1.3 ns, `mos_tt` | 20 ps | 5.35 (5.08 to 6.81) | 25 | 3.1 |
| 1.3 ns, `mos_tt` | 2 ps | 21.3 (20.2 to 24.5) | 99 | 12.4 |
| 1.3 ns, `mos_tt_mismatch` | 20 ps | 6.59 (4.82 to 6.68) | 31 | 3.8 |
| 1.3 ns, `mos_tt_mismatch` | 2 ps | 21.1 (20.7 to 22.3) | 98 | 12.3 |
| 4 ns, `mos_tt` | 20 ps | 7.92 (7.62 to 9.62) | 37 | 4.6 |
| 4 ns, `mos_tt` | 2 ps | 48.9 (45.2 to 53.4) | 228 | 28.5 |

The review's table gives 6 s of set-up, 12 us at 2 ps and 4 us at 20 ps, so 11 to 22 s a 1.3 ns run and 52 to 101 minutes a fault on one core. The measured run is 5.4 to 21.3 s and the fault 25 to 99 minutes. The 2 ps end roughly agrees with the table (10 to 15 us against 12 us), while the table overstates the 20 ps cost (1.0 to 2.2 us rather than 4 us) and the set-up (3.9 s at 1,000 devices rather than 6 s). With `.option seed=1` the three mismatch repeats gave the same split (-764.7 mV at 20 ps), and seed 2 gave -739.7 mV against -783.0 mV without mismatch, so the draws are fixed by the seed and the mismatch is applied.

## 5. Whether 4 s a run is reachable

A run of about 1,000 devices in a fresh ngspice process cannot reach 4 s. At 960 devices the 1 ps run alone takes 3.89 s, so no shorter simulated time or coarser step limit can bring a run under 4 s. The best measured read run (1.3 ns at 20 ps) takes 5.35 s. Either of two changes would reach 4 s at the 20 ps limit. At 2 ps both fall short unless the device count or the simulated time also shrinks several times over.

- Fewer devices. At 1.3 ns and 20 ps, interpolating between 384 devices (2.40 s) and 960 devices (5.35 s) gives 4 s at about 700 devices. At 2 ps even 384 devices take 7.9 s, and a straight line puts 4 s at about 200 devices, which was not run.
- Set-up paid once. If one ngspice process parsed the circuit once and ran many samples, a run would cost its analysis alone: 2.4 s at 1.3 ns and 20 ps, which meets 4 s, and 18.1 s at 2 ps, which does not. At 2 ps and 960 devices, 4 s of analysis covers about 0.3 ns of simulated time. This was not tried, and whether `mos_tt_mismatch` draws new values without a fresh parse was not checked.

## 6. What was not run

The read path itself (precharge, sense amplifier, timing columns, replica column) was not simulated, since it is not built; the stand-in has no periphery beyond its 10 fF bitline loads, and its load is not extracted. No runs were made at other corners, supplies or temperatures, with the `MINIMUM` cell, or with KLU. No runs were made in parallel, so the 8-core figures are the one-core figures divided by 8. The machine was not quiet, since other jobs ran through most of the runs. Only seeds 1 and 2 of the mismatch model were run, and no access time or sense margin was measured.
