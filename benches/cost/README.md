# Read-run cost in ngspice

The read path is not built yet, so its Monte Carlo run cost was measured on a stand-in of the same size built from the project's own cell. The stand-in is an array of 16 rows of `bitcell_long` (6 PSP devices a cell, from `eritrack.netlist`) in 10 columns (960 devices), with 4 columns (384) and 16 columns (1,536) as the smaller and larger sizes. Row 0 reads: its word line rises at 100 ps with a 50 ps edge, the other word lines stay low, every cell of row 0 holds Q = 0 and the other rows hold Q = VDD. The run starts from `.ic` with `uic`: the bitlines, all Q and QB nodes, VDD and the word lines carry initial values. Each bitline has a 10 fF load to VSS, a round figure for its 61 um of Metal2 (16 cells of 3.79 um) and the column periphery, not an extracted value. The load is needed: in a trial run without it, the word-line edge kicked the bitline to 1.49 V and the bitline was at 0.29 V by 560 ps. The figures below answer case 3 of the second review of the plan (design review table, section 2).

Sections 1 to 5 are the first study, made at `mos_tt`, 1.2 V and 27 C on the cell array alone, and their figures are old. Sections 6 to 10 are the second study. It adds a switching decoder and timer chain beside the array, runs at ss_hot, tries decks that stop at their sense-enable edge through signoff, and puts the CI time against the figures. Section 11 lists what neither study ran.

## 1. Machine and commands

The figures of this section and of sections 2 to 5 are old. All runs were made on an 8-core AMD EPYC with 23 GB of memory (`nproc` gives 8), with ngspice-45 using Sparse 1.3. KLU is compiled in but was not selected. Each run is a fresh `ngspice -b` process with `OMP_NUM_THREADS=1` and `set num_threads=1` in the deck. User CPU time was 95 to 100 % of wall time in every run. The 55 runs were made one at a time, each in its own folder under `/tmp/cost_runs`, with the kit's `.spiceinit` copied unchanged beside the deck. Other ngspice jobs, not part of this measurement, ran at the same time, and the one-minute load average at the start of a run was 0.95 to 3.8 in the first repeat, 3.9 to 6.5 in the second and 6.3 to 6.9 in the third. The two `tt` model sections were `mos_tt` and, for the Monte Carlo runs, `mos_tt_mismatch` with `.option seed=1`.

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

## 6. Stand-in with logic

With `--logic` the stand-in adds a clocked 4-to-16 decoder and a chain of 24 timer units beside the array. Both start from a clock edge at 100 ps with a 50 ps rise, the same edge as word line 0. Neither drives the array, so the bitlines discharge as they do without the logic, and the split at 2.8 ns agrees with the cells-only stand-in to 0.001 mV.

Each timer unit is a NAND2 of its input and an enable, an inverter after it, and a second NAND2 that taps the unit's output with the enable, 10 devices in all. The unit does not invert, so on the clock edge every node of the chain switches once, as the units of a timing multiplier would during a read. The decoder takes A0 and A1 as static inputs with their two inverters, and A2 and A3 as clocked true and complement lines that rest low. Eight NAND2 gates predecode them and sixteen NOR2 gates decode, so every output is low before the clock and only output 0 rises after it. The decoder has 100 devices.

The gate sizes are given in the table below, all at the minimum length of 0.13 um. The inverter and the NAND2 pull-down are sized for the rising clock edge, so that the chain ends inside the read at ss_hot. There the decoder output crosses half the supply at 240 ps and the last unit's output, named SAE, at 2.42 ns, or about 95 ps a unit.

| Gate | NMOS width (um) | PMOS width (um) |
|---|---|---|
| Inverter | 0.6 | 1.8 |
| NAND2 | 1.0 | 0.5 |
| NOR2 | 0.3 | 1.2 |

The uic start disturbs the logic before the clock. In the first picosecond the nodes that rest high dip to 0.29 to 0.41 V, and the unselected decoder outputs and SAE rise to 0.35 V. They recover before the clock edge, though a predecode line is back only to 0.85 V by 90 ps, and no decoder output or timer node switches falsely.

The second study uses 5 columns with the logic, which is 480 cell devices, 240 timer devices and 100 decoder devices, 820 in all. The cells-only stand-ins of 8 columns (768 devices) and 5 columns (480) are run beside it. The new options are `--logic`, `--units`, `--vdd`, `--temp` and `--stop-at-sae`, and `--corner` also takes `mos_ss` and `mos_ss_mismatch`. The old command lines still work and write the same deck but for a `.temp 27` line, which is ngspice's default temperature.

## 7. Runs at ss_hot

The runs were made on the same machine as the first study, one at a time, each a fresh `ngspice -b` process with `OMP_NUM_THREADS=1` and `set num_threads=1`, in its own folder under `/tmp/cost_work`. User time was 90 to 100 % of wall time. Another designer's ngspice jobs ran throughout, two or more processes at a time, and the one-minute load average at the start of a run was 2.1 to 8.7. The model section was `mos_ss` at 1.08 V and 125 C, which is the ss_hot corner, unless a table says otherwise. Wall time, analysis time and set-up are taken as in section 1, and every time but those of single runs is the median of three repeats with the range in brackets.

Each run was made from the repository root with this function, whose arguments after the tag are options of `make_stand_in.py`. A later `--corner`, `--vdd` or `--temp` replaces the one in the function.

```
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run() {  # tag, then options of make_stand_in.py
    folder=/tmp/cost_work/runs/$1
    shift
    python3 benches/cost/make_stand_in.py $folder --corner mos_ss --vdd 1.08 --temp 125 "$@" > /dev/null
    uptime > $folder/uptime
    (cd $folder && /usr/bin/time -f "%e %U %S %M" -o time ngspice -b stand_in.sp > log 2>&1)
}
```

The table below lists the sets of runs. In set A each repeat ran the 820-device runs and then the 768-device runs, and in set B each repeat ran the three stand-ins in turn at each step limit.

| Set | Options | Stop times and step limits | Repeats | Load average |
|---|---|---|---|---|
| A | `--columns 5 --logic` and `--columns 8` | 1 ps at 1 ps, then 2.8 and 4.5 ns at 20, 5 and 2 ps | 3 | 2.1 to 4.8 |
| A, single runs | `--columns 5 --logic` with `--corner mos_tt --vdd 1.2 --temp 27`, with `--corner mos_tt_mismatch --vdd 1.2 --temp 27 --seed 1`, and with `--corner mos_ss_mismatch --seed 1` | 2.8 ns at 20 ps | 1 | 6.1 to 6.4 |
| B | `--columns 5 --logic`, `--columns 8` and `--columns 5` | 2.8 ns at 20, 5 and 2 ps | 3 | 3.1 to 8.7 |
| C | `--columns 5 --logic --stop-at-sae` | 4.5 ns at 20, 5 and 2 ps | 3 | 3.0 to 4.3 |
| D | `--columns 5` and `--columns 1 --rows 10` | 1 ps, and 2.8 ns at 20, 5 and 2 ps for 5 columns and at 5 ps for 1 column | 3 | 5.7 to 6.2 |
| E | `--columns 10 --corner mos_tt --vdd 1.2 --temp 27 --seed 1`, the old command | 1 ps, and 1.3 ns at 20 ps | 3 | 4.3 to 4.5 |

The table below gives set A. The split is v(BL0) - v(BLB0) at the stop time, the figure that the deck prints, and SAE is the time at which the last timer unit crosses half the supply.

| Stand-in | Stop | Step limit | Time points | Newton iterations | Wall time a run (s) | Analysis (s) | Split (mV) | SAE (ns) |
|---|---|---|---|---|---|---|---|---|
| 820, logic | 1 ps | 1 ps | 16 | 45 | 2.06 (1.95 to 2.66) | 0.25 | -1.29 | |
| 820, logic | 2.8 ns | 20 ps | 160 | 638 | 4.98 (4.91 to 8.93) | 3.06 | -829.69 | 2.4384 |
| 820, logic | 2.8 ns | 5 ps | 581 | 1,827 | 10.37 (9.58 to 17.85) | 8.10 | -829.59 | 2.4204 |
| 820, logic | 2.8 ns | 2 ps | 1,421 | 4,095 | 24.65 (22.07 to 26.41) | 23.07 | -829.57 | 2.4194 |
| 820, logic | 4.5 ns | 20 ps | 245 | 851 | 6.69 (6.15 to 7.21) | 4.42 | -1,023.06 | 2.4384 |
| 820, logic | 4.5 ns | 5 ps | 921 | 2,595 | 15.05 (14.57 to 18.23) | 13.18 | -1,023.03 | 2.4204 |
| 820, logic | 4.5 ns | 2 ps | 2,271 | 5,795 | 32.44 (30.41 to 36.23) | 29.83 | -1,023.02 | 2.4194 |
| 768, cells | 1 ps | 1 ps | 16 | 44 | 1.95 (1.71 to 2.59) | 0.25 | -1.29 | |
| 768, cells | 2.8 ns | 20 ps | 158 | 466 | 3.99 (3.56 to 4.38) | 2.03 | -829.69 | |
| 768, cells | 2.8 ns | 5 ps | 579 | 1,701 | 13.13 (11.44 to 13.53) | 11.13 | -829.58 | |
| 768, cells | 2.8 ns | 2 ps | 1,418 | 3,868 | 22.55 (19.04 to 28.71) | 20.97 | -829.56 | |
| 768, cells | 4.5 ns | 20 ps | 243 | 679 | 5.18 (4.10 to 5.23) | 2.90 | -1,023.06 | |
| 768, cells | 4.5 ns | 5 ps | 919 | 2,562 | 14.24 (11.95 to 17.76) | 12.50 | -1,023.02 | |
| 768, cells | 4.5 ns | 2 ps | 2,268 | 5,884 | 29.68 (25.78 to 33.73) | 28.12 | -1,023.00 | |

As in the first study, the step limit sets the step count, at the simulated time over the limit plus about 20 points, and the logic adds Newton iterations rather than time points. The three repeats of a run gave the same time points and figures, so the spread of a row is the machine's alone. The slowest repeat of a row took up to 1.9 times the fastest (17.85 s against 9.58 s at 2.8 ns and 5 ps), and set B repeated the same run in 9.00 to 9.69 s.

The bitline split hardly depends on the step limit. From 20 ps to 2 ps it moves by 0.12 mV at 2.8 ns and by 0.04 mV at 4.5 ns, and 5 ps is within 0.02 mV of 2 ps. The timer edge moves more. SAE comes 19.0 ps late at 20 ps and 1.0 ps late at 5 ps against 2 ps, and the decoder output moves by 1.5 ps. A figure read at a switching edge therefore needs a limit of 5 ps or finer, while a bitline level does not.

The single runs of set A are in the table below. With seed 1 the mismatch moved the split by 5.7 mV at tt and by 14.1 mV at ss_hot, and SAE by 4.6 ps and 11.2 ps.

| Model section | Supply, temperature | Wall time (s) | Analysis (s) | Split (mV) | SAE (ns) |
|---|---|---|---|---|---|
| `mos_tt` | 1.2 V, 27 C | 4.21 | 2.57 | -1,165.54 | 1.6120 |
| `mos_tt_mismatch`, seed 1 | 1.2 V, 27 C | 4.09 | 2.45 | -1,159.85 | 1.6165 |
| `mos_ss_mismatch`, seed 1 | 1.08 V, 125 C | 4.00 | 2.42 | -815.64 | 2.4496 |

Run through signoff, the same 820-device deck at 2.8 ns and 20 ps costs little more. The deck was written by `make_stand_in.py build/cost_work/stand_in_ss --columns 5 --logic --corner mos_ss --vdd 1.08 --temp 125 --stop 2.8n --step 20p` with its `.option seed` line taken out, and named as the deck of bench `stand_in_ss` in a scratch configuration that includes the limits file and lists `bitcell_long` as its only cell. Three runs of `signoff sim build/cost_work/cost.toml stand_in_ss --schematic --corner ss_hot -j 1` took 5.08 to 6.77 s of wall time each, of which ngspice's own elapsed time was 4.40 to 5.96 s. So signoff adds 0.68 to 0.81 s a run, and the extra model sections that it loads do not lengthen the set-up noticeably. With `--samples 2` the two samples took 13.17 s in all, and sample 1 (`mos_ss_mismatch`, seed 1) printed the same SAE and split as the bare run with seed 1.

Set E repeats the first study's commands on the present cell. The 1 ps run took 2.60 s (2.03 to 3.52) against the old 3.89 s, and the 1.3 ns run at 20 ps took 3.41 s (3.26 to 4.71) against the old 5.35 s, with 84 time points against 83. The split is -794.9 mV against the old -783.0 mV. The long cell's pull-up was shortened from 1.0 um to 0.65 um in the change that added the first study, which may account for the split, and this was not checked. Times of the two studies are therefore not comparable run for run.

## 8. Cost of the logic

Set B ran the three stand-ins in turn within each repeat, so that they shared the machine's state. The table below gives their wall and analysis times at 2.8 ns. The logic alone is the 820-device analysis less the 480-device one, and the last column divides its cost per device by that of a cell device.

| Step limit | Wall, 820 with logic (s) | Wall, 768 cells (s) | Wall, 480 cells (s) | Analysis, 820 / 768 / 480 (s) | Analysis of the logic (s) | Logic device over cell device |
|---|---|---|---|---|---|---|
| 20 ps | 5.13 (4.30 to 6.46) | 4.16 (3.69 to 5.20) | 2.60 (2.24 to 2.94) | 2.85 / 1.97 / 1.09 | 1.76 | 2.3 |
| 5 ps | 9.28 (9.00 to 9.69) | 7.60 (7.29 to 9.98) | 4.57 (4.44 to 4.63) | 7.53 / 6.09 / 3.65 | 3.88 | 1.5 |
| 2 ps | 19.86 (17.42 to 22.06) | 17.47 (16.87 to 19.54) | 10.11 (9.31 to 13.79) | 18.34 / 16.05 / 9.15 | 9.19 | 1.4 |

A switching logic device costs 1.4 to 2.3 times a cell device. The excess is largest at 20 ps, where the gates need 4.0 Newton iterations a time point against 2.9 for the cells alone, and at 2 ps the counts are 2.9 and 2.7. The 820-device read with logic costs the analysis of 960 to 1,260 cell devices.

## 9. Stopping at the sense-enable edge

The decks of this section read one `bitcell_long` of the library on 10 fF bitlines, with the word line rising at 100 ps. Three inverters with 0.3 um NMOS and 0.6 um PMOS devices run from BL to SAE, so SAE rises when BL falls through the first inverter's threshold. The parameter `bit` sets the stored value, and with `bit = 1` the cell pulls BLB instead and SAE never rises. The circuit is in `sae_read.inc`, and three decks use it.

- `stop_at_sae.sp` has `stop when` in `.control` before `tran`, then plain `meas`, `let` and `echo` lines, and a netlist `.meas` card.
- `stop_autostop.sp` ends the transient with `.option autostop` and reads `.meas` cards after a `.tran` card.
- `stop_fallback.sp` has the form given at the end of this section.

The scratch configuration `build/cost_work/stop.toml` holds these lines.

```
include = "signoff/eritrack.limits.toml"

[library]
cells     = ["bitcell_long"]
layout    = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "stop_at_sae"
deck = "benches/cost/stop_at_sae.sp"

[[bench]]
name = "stop_autostop"
deck = "benches/cost/stop_autostop.sp"

[[bench]]
name = "stop_fallback"
deck = "benches/cost/stop_fallback.sp"

[[bench]]
name     = "stop_at_sae_may_fail"
deck     = "benches/cost/stop_at_sae.sp"
may_fail = ["t_sae", "card_sae"]
```

The decks were run with these commands.

```
signoff sim build/cost_work/stop.toml stop_at_sae stop_autostop stop_fallback --schematic --corner ss_hot --at bit=0,1 -j 2 --out build/cost_work/signoff_stop
signoff sim build/cost_work/stop.toml stop_at_sae_may_fail --schematic --corner ss_hot --at bit=0,1 -j 2 --out build/cost_work/signoff_stop_may_fail
signoff sim build/cost_work/stop.toml stop_fallback --schematic --corner ss_hot,tt --samples 2 --at bit=0,1 -j 2 --out build/cost_work/signoff_stop_mc
```

The table below gives what signoff printed for each deck at ss_hot.

| Bench | SAE rises (`bit = 0`) | SAE never rises (`bit = 1`) |
|---|---|---|
| `stop_at_sae` | card_sae = 1.8461e-09, t_sae = 1.8461e-09, sae_ns = 1.8461, split_mv = 657.05, stop_ns = 1.8475 | void, "the measure t_sae found nothing, and other figures rest on it" |
| `stop_at_sae_may_fail` | as `stop_at_sae` | void, on ngspice's "Error: RHS "t_sae * 1e9" invalid" and "Error: &sae_ns: no such variable." |
| `stop_autostop` | void, on "Error: scale vector time, frequency or dc has no data." printed three times | void, on the same lines |
| `stop_fallback` | t_sae = 1.8461e-09, split_at_sae = 0.65672, sae_ns = 1.8461, split_mv = 656.72 | sae_ns = 4.5, split_mv = -991.25 |

A deck that stops at its event keeps its figures. After the stop, ngspice prints "tran simulation interrupted", which signoff does not count as an error, and the `.control` lines after `tran` run on the data up to the stop point. A netlist `.meas` card is read too. With a `.control` section, ngspice evaluates such cards a second time at the end of the batch run, so signoff reads each of them twice with the same value. Keep the measures in `.control` to read each figure once.

The autostop option does stop the transient at the crossing (at 1.8475 ns, with t_sae = 1.8461 ns in the log), but it prints its error lines on every run, and signoff voids every run with it.

A failed measure cannot be caught after the fact. A later line that uses it prints an ngspice error, which voids the run even when the bench lists the measure in `may_fail`. So the fallback deck checks first whether SAE has risen, and measures only then. It reads the last time point, which is above the threshold only when the stop has fired. When SAE never rises, the run goes on to the stop time of 4.5 ns, and that time is the figure. No measure fails and no error line is printed in either case. With `--samples 2` at ss_hot and tt, `sae_ns` was 1.8678 to 1.9491 ns and 1.0888 to 1.1274 ns where SAE rises and 4.5 in every run where it does not.

The uic start lifted SAE in this bench to 0.96 V at the first time point and 1.07 V at 0.3 ps. A bare `stop when v(sae) > 0.6` therefore stopped the run at its first time point, so the stop also waits for the word-line edge, and each measure starts at the same time with `td`. The stop falls on the first time point past the threshold, so a figure read at the last point moves with the step limit. In the stand-in of set C, the split at the stop was -749.90 mV at 20 ps against -745.05 mV at 2 ps. Read such figures with a measure at the crossing, as the fallback deck does when SAE rises.

These are the deck lines that work in both cases. The figures printed are `sae_ns` and `split_mv`, and 4.5 is the stop time in nanoseconds.

```
.control
stop when time > 200p when v(sae) > 0.6
tran 5p 4.5n uic

let last = length(time) - 1
let split = v(blb) - v(bl)
if v(sae)[last] > 0.6
  meas tran t_sae when v(sae)=0.6 rise=1 td=200p
  meas tran split_at_sae find split when v(sae)=0.6 rise=1 td=200p
else
  let t_sae = time[last]
  let split_at_sae = split[last]
end

let sae_ns = t_sae * 1e9
let split_mv = split_at_sae * 1000
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
.endc
```

A deck that stops at SAE costs the simulated time up to SAE, not up to its stop time. The table below gives set C, the 820-device stand-in with a 4.5 ns stop time and `--stop-at-sae`, which stopped at 2.42 ns.

| Step limit | Time points | Wall time a run (s) | Split at the stop (mV) | Same stand-in to 2.8 ns, set A (s) | Same stand-in to 4.5 ns, set A (s) |
|---|---|---|---|---|---|
| 20 ps | 142 | 4.37 (3.65 to 4.98) | -749.90 | 4.98 | 6.69 |
| 5 ps | 505 | 8.63 (8.36 to 15.89) | -745.44 | 10.37 | 15.05 |
| 2 ps | 1,231 | 23.78 (15.29 to 25.18) | -745.05 | 24.65 | 32.44 |

## 10. CI estimate

The sign-off plan runs 280 read runs, 280 timer runs and 280 offset runs, each set being 40 samples at 7 corners, and three faults that each re-run 40 read runs on one core. The machine has 8 cores. CI must end within 60 minutes, and with a spread of 34 % the estimate must stay under 44.8 minutes.

The estimate rests on these figures and assumptions.

- A read run is the 820-device stand-in at ss_hot to 2.8 ns, the median of set A. A clean read that stops at SAE simulates no further than this at ss_hot, and less at the other corners, so ss_hot overstates them.
- A fault's read runs go to 4.5 ns, the stop time that a copy with half the replica cells needs, at the median of set A.
- A timer run costs as much as a read run. Its bench is not built, and this takes it at the read path's size.
- An offset run is a search of ten transients of 2.8 ns at 5 ps in one process on 60 devices. Set D measured 0.34 s (0.25 to 0.35) for the 1 ps run and 0.69 s (0.68 to 0.97) for one such transient with 0.46 s of analysis, which gives 4.9 s. The search length is assumed.
- Signoff adds 0.8 s to every run (section 7).
- The rows run first on all 8 cores, and the three faults then run side by side, one core each. The CI time is 280 x (read + timer + offset) / 8 + 40 x fault run.

The table below gives the estimate at each step limit.

| Step limit | Read run (s) | Fault read run (s) | Offset run (s) | Rows (min) | Faults (min) | Estimate (min) | Estimate x 1.34 (min) | Against 44.8 min |
|---|---|---|---|---|---|---|---|---|
| 20 ps | 5.78 | 7.49 | 5.74 | 10.1 | 5.0 | 15.1 | 20.2 | meets, 29.7 min to spare |
| 5 ps | 11.17 | 15.85 | 5.74 | 16.4 | 10.6 | 26.9 | 36.1 | meets, 17.8 min to spare |
| 2 ps | 25.45 | 33.24 | 5.74 | 33.0 | 22.2 | 55.2 | 74.0 | misses by 10.4 min |

At 5 ps, which keeps SAE within 1 ps and the split within 0.02 mV of 2 ps (section 7), the estimate is 26.9 minutes, or 36.1 minutes with the spread, and it meets the plan. At 2 ps it misses by 10.4 minutes, and by 14.0 minutes against the 60-minute limit. Without the stop at SAE every read would run to 4.5 ns, and the estimate would be 17.1 minutes at 20 ps, 32.4 minutes at 5 ps and 64.3 minutes at 2 ps, which misses by 19.5 minutes.

The estimate holds only as far as these conditions hold. With other jobs on the machine, the slowest repeat of a row here took up to 1.84 times the row's median, well beyond 34 %, though the 5 ps estimate times 1.84 is still 49.5 minutes. Eight runs at once on eight cores were not measured. The offset search length and the timer bench's size are assumed. The estimate counts only these simulations, not the rest of CI, and the CI machine itself has not been timed.

## 11. What was not run

The read path itself (precharge, sense amplifier, timing columns, replica column) was not simulated, since it is not built. The stand-in has no periphery beyond its 10 fF bitline loads, which are not extracted, and its decoder and timer chain stand in for the real logic by size and switching only. Neither study ran the `MINIMUM` cell or KLU. The first study ran only at `mos_tt`, 1.2 V and 27 C, and the second at ss_hot, with three single runs at tt. The other five corners were not run.

No timing runs were made in parallel, so the 8-core figures are one-core figures divided among the cores. The machine was never quiet, since other jobs ran through both studies. The mismatch model was run with seeds 1 and 2 in the first study, with seed 1 in the second, and as two samples through signoff. No set-up paid once for many samples was tried. The stop-when forms went through signoff only on the one-cell bench at ss_hot and tt, and the stand-in stopped at SAE only in bare ngspice. No `signoff run` was made, since the scratch configurations have no rows of their own.
