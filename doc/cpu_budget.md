# sram16x16 sign-off CPU budget

## 1. Budget

The whole sign-off (`signoff run signoff/sram.toml`, with the model, the drawn
row's configuration and the faults still to come) must stay under 11,000 s of
CPU, so that CI fits 120 minutes on a two-core machine. The configurations
that exist now are aimed at about 9,000 s. A whole-macro ngspice run holds
2.9 GB resident (3.3 GB of address space), so `make signoff` runs at most six
jobs at once on the 24 GB machine, and no more than it has cores.

`make signoff` prints one line after each configuration's verdict with the
CPU time summed over every process of the run and the resident size of its
largest process, as measured by `/usr/bin/time`.

## 2. Where a whole-macro run spends its time

The split below comes from `rusage all` in a pattern deck at tt with a 50 mV
shift (schematic, 157 cycles), run twice side by side on this machine, once
with the old `.ic` start state and once with the switch start state of
section 3.1.

| Phase                          | `.ic` start | Switch start |
|--------------------------------|------------:|-------------:|
| Parse and subcircuit expansion |        12 s |         14 s |
| Initial operating point        |        20 s |          1 s |
| Transient                      |       745 s |        769 s |
| Transient iterations           |      59,835 |       59,836 |
| Accepted time points           |      11,215 |       11,222 |
| Whole run (user and system)    |       777 s |        784 s |

The transient is 97 % of the run, at 71 time points a 50 ns cycle and 5.3
Newton iterations a time point. Both decks took the same iterations, so the 24 s
difference in transient time is load on the shared machine, not the deck. The
same bench took 682 s at one time and 766 s at another, and the first cut's
1,170 to 1,490 s came from a whole CI run on eight cores, so only runs made
side by side are compared here.

The same pair at sf with a 50 mV shift took 639 s with `.ic` and 609 s with
switches. Both picked code 4 and read 0 errors, and their 279 sampled levels
agree within 1 uV.

## 3. Changes

### 3.1 Start state with `.ic`, kept

For every `.ic` node ngspice 45 probes each column of the matrix on every
operating-point iteration. With 544 storage nodes and about 20,000 equations
the operating point took 20 to 60 s, depending on the load. Holding the same
nodes through switches (1 ohm on, 1e15 ohm off) that open 10 ps into the
transient took it to about a second, but put an ideal switch on every storage
node of the macro, so the decks keep `.ic` (see the failure note on the
operating point). The leakage, power and pattern figures after this change
in section 4 were measured with the switches and are not those of the decks
as kept.

### 3.2 Butterfly ramps in 2 ns steps, replaced

The hs_snm bench's two 200 ns forcing ramps took 2 ns steps in place of
1 ns, which halved their time points. The replica pick is not affected, since
it is decided before the ramps. Section 3.9 replaces these ramps.

### 3.3 Jobs and the CI line

`signoff run -j` is given `min(6, nproc)` in the Makefile, and the CPU line of
section 1 follows each verdict. `.ci/run` installs `time` where it is missing.

### 3.4 Inputs at the falling edge, kept

The macro benches moved their inputs 2 ns after each falling edge of CLK, so
each cycle had three bursts of activity: the rising edge, the falling edge
with the precharge, and the inputs through the opening latches. The inputs
now move at the falling edge itself, which is the hold that the datasheet
gives (the whole high phase) with no margin beyond it, so the benches also
test the harder case. The first 30 cycles of the pattern deck at tt, 50 mV
(the search and the first ten writes), run side by side on commit fbeee45
with `rusage all`, compare as follows.

| Inputs move                  | Accepted time points | Transient iterations | Transient (s) | Load (s) |
|------------------------------|---------------------:|---------------------:|--------------:|---------:|
| 2 ns after the falling edge  |                1,838 |                9,896 |         160.8 |    113.3 |
| at the falling edge          |                1,655 |                8,922 |         148.1 |    105.1 |

The change takes 10 % off the time points and the iterations, and the saving
falls on the cycles whose inputs move (about 18 time points each), which are
most of the pattern's 156. Single runs on the changed benches gave the same
figures: pattern at tt and sf (codes 3 and 4, 0 errors), read at ss
(2.5426 ns), power at tt (0.123 mW, code 3) and monitor at tt (codes 4, 4
and 3, the tight reruns the same).

### 3.5 Replica disturbs in 1 ns steps, kept

Each hs_snm sample disturbs its replica row for 51 ns at every code from 7
down to its pick, and those transients took most of a sample's time points
at a 0.5 ns step. With a 1 ns step, 70 samples (30 at sf, 20 at ff and 20 at
tt, 50 mV, `signoff sim ... hs_snm --samples N -j 1`, run side by side with
the 0.5 ns bench in copies of commit e6c4e04) kept every pick and every SNM to
0.01 mV, and a sample took 2.02 in place of 2.52 s at sf and 2.84 in place of
3.48 s at ff. A 2 ns step, run the same way on 50 samples, gave the same
figures and no further saving, so the step stays at 1 ns.

### 3.6 Monitor reruns cut to the settling edge, lead at 40 MHz, kept

The tight rerun of each flipped-start search holds a 0.1 ns step limit over
its whole length, so every nanosecond of the run costs ten time points. It
ran two edges past the edge at which the loose run settled, and its lead of
idle cycles ran at 20 MHz. With the guard step the settling edge is the one
whose FLIP ends the search, so the rerun now stops a period after it and
compares its rewrites with the loose run's up to that edge (a guard step and
one more search step leave the same code). The three lead cycles, which only
release the controller's reset and arm the search, run at 40 MHz, the
fastest clock of the datasheet. At sf the monitor bench took 350 s against
422 s with the same controller before both changes (`signoff sim ... monitor
--corner sf`, one after the other on a loaded machine), with the same codes
and rows.

### 3.7 Device bypass in the 200 ns butterfly ramps, not kept

During the butterfly ramps the replica row is idle, so ngspice's device
bypass (`option bypass=1` before the ramps) should skip its evaluations. On
one sf sample run three times each way, the session took 2.05, 2.02 and
1.99 s against 2.11, 1.98 and 2.07 s, within the spread of the runs, and at
ff it moved single SNMs by up to 0.45 mV. It was not kept for those ramps;
the static butterfly of section 3.9 uses it.

### 3.8 Replica search by halves, kept

The hs_snm bench disturbed its replica row at codes 7, 6, 5 and so on down
to its pick, so a sample that picked code 3 ran five disturbs and one that
picked code 0 ran eight. Each disturb starts from the `.ic` state, and a
flip at one code means a flip at every higher code, so the search now
disturbs at code 7 and, where that flips, finds the boundary in codes 6 to 0
by halves (code 3, then 5 or 1, then one more). A sample that picks code 7
still takes one disturb and every other sample takes four. Code 0 is
disturbed when the search ends there, so that the replica's level at the
pick is still measured.

A search that ends on the flipped disturb above its pick leaves the replica
driver at that code. Because the butterfly ramps share their time steps with
the whole deck, that moved SNMs by up to 0.8 mV at tt, so the replica's legs
are set back to the pick's code before the ramps, as the old search left
them.

The new bench was run side by side with the previous one in a copy of the
committed tree, with the same seeds: 40 samples at each of tt, sf and ff
(`signoff sim signoff/sram.toml hs_snm --corner C --at dvt_age=0.05
--samples 40 -j 3`) and 20 samples of the joint drift at its row's points
(`signoff sim signoff/sram.toml joint_drift --corner sf --samples 20 -j 3`
with the row's six `--at` values). In two runs of each tree, every pick,
code, SNM and level of the 140 samples agreed exactly, as did 40 samples
each at ss and fs, all of which pick code 7. The figures a sample are given
in the following table. Its CPU comes from a rerun of every deck of the
first runs, alternating between the two benches, three at a time, and the
transient iterations do not depend on the load.

| Run            | Picks        | Disturbs, before | Disturbs, after | Iterations, before | Iterations, after | CPU (s), before | CPU (s), after |
|----------------|--------------|-----------------:|----------------:|-------------------:|------------------:|----------------:|---------------:|
| tt             | 3 (one 2)    |             5.03 |            4.00 |              2,600 |             2,241 |            2.84 |           2.52 |
| sf             | 3            |             5.00 |            4.00 |              2,529 |             2,192 |            2.59 |           2.30 |
| ff             | 0            |             8.00 |            4.00 |              3,882 |             2,538 |            3.45 |           2.57 |
| joint drift    | 4 and 5      |             3.75 |            4.00 |              2,242 |             2,245 |            2.26 |           2.31 |

The `cpu_s` that the bench runs themselves printed varied by up to 30 %
between runs of the same bench on the shared machine. Over two runs of the
previous bench and two or three of the new one, a sample took 2.19 to 2.25 s
before and 2.12 to 2.22 s after at tt, 2.28 to 2.35 s and 1.97 to 2.26 s at
sf, 3.16 to 3.24 s and 2.10 to 2.69 s at ff, and 2.29 to 2.31 s and 1.95 to
2.56 s in the joint drift. At 200 samples a corner the rerun's figures save
about 290 s a sign-off (60 s at tt and at sf, 180 s at ff), nothing at ss
and fs and nothing measurable in the joint drift. A search that leaves code 0
undisturbed would save one more disturb at ff (2,184 iterations a sample in
40 samples with the same SNMs), but it was not kept, since the replica's
level at pick 0 would go unmeasured.

### 3.9 Static butterfly, kept for its accuracy

The 200 ns ramps read the half-select lobes up to 28 mV high at ss (see the
failure note on butterfly ramp lag), so every butterfly is now a 1 ms ramp
read at 350 even steps, with KLU and device bypass set before it (the
replica row is idle then). DC sweeps of the same points, which the row
`hs_snm_static` runs once a corner, cost about 7 s a session, because in
ngspice's HSPICE mode every DC point starts cold. Measured on this machine
with `signoff sim` (schematic, 50 mV), the static butterfly costs the
following; the runs share the machine, whose timings spread by 10 to 20 %.

| Run                                        | 200 ns ramps | Static butterfly |
|--------------------------------------------|-------------:|-----------------:|
| hs_snm, sf, 20 samples, 4 jobs, mean a sample |    2.87 s |           3.44 s |
| model bench at tt                          |       95.3 s |          128.9 s |
| model bench at ss                          |       12.5 s |           17.6 s |
| tpw trip mode, sf 1.95 V 85 C, nominal     |       1.40 s |           2.22 s |
| hs_snm_static, one corner (adds a DC sweep) |          -  |        8 to 11 s |

Over the 1,200 hs_snm samples of the specification (the five corner rows and
the joint row), the 240 tpw samples, the model's ten corner runs (its rows
and the fault `core_pass_gate_wide`) and the new row, that adds about
1,000 s to a whole sign-off. A 1 ms ramp read at 200 steps costs about
0.3 s a sample less, but it missed the DC sweep by up to 1.09 mV in a
mismatch sample at ss, so it was not kept.

## 4. Figures before and after

Each pair below was measured with `signoff sim` at one corner, the second run
of a pair just after the first. The figures that the rows judge did not move
beyond the stated amounts.

| Bench, corner               | Runs in a sign-off | CPU before | CPU after | Figure before     | Figure after      |
|-----------------------------|-------------------:|-----------:|----------:|-------------------|-------------------|
| pattern, tt, 50 mV          |                  6 |      682 s |     766 s | code 3, 0 errors  | code 3, 0 errors  |
| leakage, ff                 |                  1 |     78.7 s |    14.2 s | 8.4053 uA (macro) | 8.4053 uA (macro) |
| power, tt, 50 mV            |                  1 |      215 s |     159 s | 0.1000 mW (macro) | 0.1000 mW (macro) |
| hs_snm, sf, 50 mV, a sample |              1,000 |     3.21 s |    2.84 s | mean 150.7 mV     | mean 150.3 mV     |

The pattern pair ran at different loads, and its side-by-side split in
section 2 shows the 19 s that the operating point saves. The hs_snm figures
are means over the same 20 samples, run under a load of about ten jobs on
eight cores. Every sample kept code 3, and the SNM of each fell by 0.1 to
1.1 mV (0.46 mV on average), while the sigma went from 17.9 to 18.0 mV. At
ff the same 10 samples (code 0) lost 0.1 to 0.7 mV (0.32 mV on average). The
leakage and power currents agree to five digits.

The before runs were made on commit c599058 and the after runs on 5a64fdb,
all on schematic netlists, with `signoff sim signoff/sram.toml BENCH --corner
CORNER` (`--at dvt_age=0.05` where the row sets it, and `--samples 20` for
hs_snm).

## 5. Estimate for the whole sign-off

At the load of these runs the whole sign-off is estimated at 8,500 to
9,800 s. This is made up of about 4,200 to 4,700 s of pattern, 2,300 to 2,800 s
of hs_snm, 1,250 to 1,500 s of monitor, 600 s of wm and 170 s of leakage and
power, and the read, keeper and WWL driver decks are not counted. The estimate
is 600 to 850 s below the same sum before these changes. It is not a
measurement of a whole run.

## 6. Measured in CI

The CI run of commit f4170aa (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, with two more ngspice processes of the crossings run beside
it) printed the following sums. The estimate of section 5 was made before the
tight reruns of the monitor's searches, the whole-macro read bench with its
0.1 ns step limit, and the drawn row's configuration were added, and at a
lower load.

| Run or bench                  | Runs  | CPU (s)        | Each                 |
|-------------------------------|------:|---------------:|----------------------|
| `signoff run signoff/row16.toml` | 1  | 265            | -                    |
| `signoff run signoff/sram.toml`  | 1  | 12,462         | -                    |
| pattern                       | 6     | 6,581          | 1,005 to 1,180 s     |
| monitor                       | 5     | 2,180          | 292 to 646 s         |
| hs_snm (ngspice only)         | 1,000 | 2,509          | 2.51 s (1.22 to 5.58) |
| wm (ngspice only)             | 200   | 363            | 1.81 s               |
| power, read, leakage          | 3     | 485            | 243, 209 and 33 s    |

A second CI run, of commit 56c1000 (a 4-minute power run beside it at its
start, nothing else), gave the same figures and summed 14,503 s (14,309 s for
the macro, 194 s for the row): pattern 7,749 s (1,204 to 1,383 s a run),
monitor 2,541 s, hs_snm 2,727 s, wm 402 s, and power, read and leakage 503 s.

Both sums are over the 11,000 s budget. At two cores they imply 106 and 121
minutes of the 120 that CI allows. The largest process held 2.76 GB in both.
The fresh pattern at tt, run alone in the first run's clone (`make demo`),
took 935 s against 1,149 s in that CI run, so the CPU of a run grows with the
number of processes beside it, and the sums moved by 14 % between two runs
of the same benches. No run on a 2-core machine was made.

The model bench was added after both runs. Measured alone with `signoff sim`
on commit 795b951 (whole command, `/usr/bin/time`), it took 92 s at tt, where
it also searches vmin over six further supplies, and 15 to 17 s at each other
corner, 157 s in all. A fault aimed at model_hs_snm reruns it at every
corner, which costs the same again.

### 6.1 Flow bench and controller on cells

The flow bench and the controller on kit cells came after both CI runs. Each
was run once outside CI, beside one or two other simulations, with the
following CPU times.

| Bench                          | Before (s) | After (s) | Change                                   |
|--------------------------------|-----------:|----------:|------------------------------------------|
| flow (stock OpenROAD flow)     |          - |        62 | new, one thread                          |
| leakage, ff                    |         33 |        35 | controller on kit cells                  |
| power, tt, 50 mV               |        243 |       307 | controller on kit cells, 1 ns step limit |

Together they add about 130 s to the sum. The power bench's step limit is the
larger part of its change (`doc/failures/controller_flop_time_step.md`).

### 6.2 CI run with the whole specification

The CI run of commit 458cf46 (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running) holds every row of the specification:
the model, the controller's logic and flow benches, the controller on kit
cells in the leakage and power benches, and four planted faults. It took
42.7 minutes and printed the following sums. The bench figures are each
bench's own `cpu_s`, the ngspice sessions that it starts.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| `signoff run signoff/row16.toml` | 1     | 130            | -                               |
| `signoff run signoff/sram.toml`  | 1     | 13,194         | -                               |
| pattern                          | 6     | 5,807          | 893 to 1,037 s                  |
| monitor                          | 5     | 2,623          | 345 to 797 s                    |
| hs_snm (ngspice only)            | 1,000 | 2,876          | 2.88 s (1.27 to 6.14)           |
| wm (ngspice only)                | 200   | 371            | 1.85 s                          |
| power, read, leakage             | 3     | 647            | 364, 190 and 93 s               |
| model                            | 5     | 160            | 102 s at tt, 13 to 19 s elsewhere |
| flow, logic                      | 2     | 82             | 70 and 12 s                     |

The benches' own figures add up to 12,566 s. The other 628 s of the macro's
sum are the WWL driver and keeper decks, the reruns of the three faulted
copies (110 s of wall time) and the Python of the benches and of `signoff`.
Row and macro together summed 13,324 s (user 12,895 s, system 429 s), 21 %
over the 11,000 s budget, and the largest process held 2.96 GB. At two cores
the same sum would take 111 of the 120 minutes that CI allows. The pattern
runs took less than in the two earlier CI runs (893 to 1,037 s against 1,005
to 1,383 s), with no other work on the machine, and the hs_snm samples more
(2.88 s against 2.51 and 2.73 s). No run on a 2-core machine was made.

### 6.3 CI run on two cores

The same `.ci/run` was repeated on a clean clone of commit fbeee45 (which
changes only documents after 458cf46), pinned to two of the eight cores with
`taskset -c 0,1`, so that `nproc` gave 2 and `signoff run` two jobs. It
printed the same figures in every row and caught the same faults. It took
102.9 minutes, 17 minutes inside the 120 that CI allows, and summed 12,097 s
of CPU (11,944 s for the macro, 153 s for the row), 10 % over the budget.
The benches' own figures were as follows.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 5,924          | 897 to 1,049 s                  |
| monitor                          | 5     | 1,913          | 221 to 584 s                    |
| hs_snm (ngspice only)            | 1,000 | 2,571          | 2.57 s                          |
| wm (ngspice only)                | 200   | 319            | 1.59 s                          |
| power, read, leakage             | 3     | 536            | 291, 211 and 35 s               |
| model                            | 5     | 126            | 77 s at tt                      |
| flow, logic                      | 2     | 62             | 53 and 9 s                      |

The pattern runs cost about the same at two jobs as at six (5,924 against
5,807 s), while the smaller decks of the monitor, hs_snm, wm and model
benches took 10 to 27 % less. The
largest process held 2.96 GB, as on eight cores.

### 6.4 CI run with the inputs at the falling edge

The CI run of commit f0b5a3a (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running), whose macro benches move their inputs
at the falling edge (section 3.4), gave the same figures in every row but
0.1229 mW of supply power, now 0.123 mW. It took 35.6 minutes and summed
11,115 s of CPU (10,982 s for the macro, 133 s for the row), 1 % over the
budget, with 2.96 GB in its largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 4,801          | 762 to 835 s                    |
| monitor                          | 5     | 2,089          | 272 to 641 s                    |
| hs_snm (ngspice only)            | 1,000 | 2,522          | 2.52 s                          |
| wm (ngspice only)                | 200   | 320            | 1.60 s                          |
| power, read, leakage             | 3     | 534            | 306, 187 and 41 s               |
| model                            | 5     | 136            | 83 s at tt                      |
| flow, logic                      | 2     | 65             | 56 and 9 s                      |

The pattern runs took 17 % less than in the run of commit 458cf46 (4,801
against 5,807 s), and the other benches less again, since each ran beside
shorter pattern runs. No run of this commit on two cores was made; the run
of commit fbeee45 there took 9 % less CPU than on eight cores.

### 6.5 CI run with the power-on reset and the guard step

The CI run of commit b8531fc (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running) adds the power-on reset's bench at five
corners, the joint-drift row (200 hs_snm samples), the early-write macro run
at sf, a larger logic bench and the controller with its reset in the flow,
and has the changes of sections 3.5 and 3.6. It took 36.6 minutes and summed
11,974 s of CPU (11,790 s for the macro, 183 s for the row), 9 % over the
budget, with 3.10 GB in its largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 5,328          | 850 to 924 s                    |
| monitor                          | 5     | 1,977          | 233 to 657 s                    |
| hs_snm (ngspice only)            | 1,000 | 2,184          | 2.18 s                          |
| joint_drift (ngspice only)       | 200   | 405            | 2.02 s                          |
| wm (ngspice only)                | 200   | 328            | 1.64 s                          |
| power, read, leakage             | 3     | 522            | 297, 186 and 40 s               |
| early_write                      | 1     | 136            | -                               |
| model                            | 5     | 129            | 81 s at tt                      |
| flow, logic                      | 2     | 93             | 83 and 9 s                      |

The hs_snm samples took 13 % less than in the run of commit f0b5a3a (2.18
against 2.52 s) and the monitor 5 % less, with a lead cycle more and the
reruns of section 3.6. The pattern runs took 11 % more (5,328 against
4,801 s). A 30-cycle cut of the tt pattern deck of this run, run with and
without the power-on reset in the macro (`rusage all`), took the same 8,895
iterations and 1,666 time points, so the reset adds no work to the deck, and
the rest of the rise is the run's load and the lead cycle that each search
now needs for the reset's synchroniser. The power-on reset's decks and the
keeper and WWL driver decks print no `cpu_s` and are in the remainder of the
sum with the faults' reruns and the Python of the benches and of `signoff`.

A second CI run, of commit b3a5b2e (after b8531fc only documents and one
reader of Q shared by the pattern and early-write benches, whose measures
stay the same), gave the same value in every row and summed 12,270 s
(12,063 s for the macro, 207 s for the row) in 37.5 minutes, 2.5 % more CPU
than the first for the same work. A third, of commit 6abb6a9 (two refactors
of bench code that leave every deck's measures as they were), gave the same
values again and summed 11,045 s (10,851 s for the macro, 194 s for the row)
in 33.0 minutes, so the sum of the same work moves by 10 % from run to run.

### 6.6 CI run with the model's pick distribution and the row at five corners

The CI run of commit 779642b (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, with three short model runs of `signoff sim` beside it) adds
the drawn row at sf and fs, the model bench's replica and comparison
sessions with its sensitivities at three codes, and two rows that read the
drawn row's view from figures that the pattern and read runs already print.
It took 40 minutes and summed 13,116 s of CPU (12,902 s for the macro, 215 s
for the row), 19 % over the budget, with 3.10 GB in its largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 4,818          | 764 to 841 s                    |
| monitor                          | 5     | 2,722          | 349 to 844 s                    |
| hs_snm (ngspice only)            | 1,000 | 2,487          | 2.49 s                          |
| joint_drift (ngspice only)       | 200   | 547            | 2.73 s                          |
| wm (ngspice only)                | 200   | 442            | 2.21 s                          |
| power, read, leakage             | 3     | 585            | 359, 173 and 53 s               |
| early_write                      | 1     | 132            | -                               |
| model                            | 5     | 195            | 122 s at tt                     |
| flow, logic                      | 2     | 106            | 94 and 12 s                     |

The model bench took 66 s more than in the run of commit b8531fc and the
row's configuration 32 s more, about the 100 s that these changes were
expected to add. The rest of the rise lies in decks that have not changed
since that run: the monitor took 38 % more (2,722 against 1,977 s), the
hs_snm samples 14 % more and the wm samples 35 % more, while the pattern
runs took 10 % less (4,818 against 5,328 s). The same work summed 11,045 to
12,270 s in the three runs of section 6.5, so this run lies above that
spread by about 750 s beyond its new work. A second run, of commit 351db26
(refactors of the model bench whose decks are the same byte for byte, and
documents), gave the same value in every figure and summed 11,279 s (11,001
s for the macro, 279 s for the row) in 34 minutes: pattern 4,895 s, hs_snm
2,013 s (2.01 s a sample), monitor 1,829 s, joint drift 411 s, wm 288 s and
model 160 s. A third, of commit 038ba59 (documents and pending reasons
only), gave the same values again and summed 10,991 s (10,771 s for the
macro, 221 s for the row) in 33 minutes, 9 s inside the budget: pattern
4,528 s, hs_snm 2,111 s, monitor 1,799 s, joint drift 406 s, wm 356 s and
model 157 s.

An hs_snm sample of this run at sf, rerun alone, took 1.95 s: 0.68 s to
parse the kit's models and the netlist, 1.10 s for its five replica
disturbs and 0.17 s for the two butterfly ramps. A search by halves over
codes 6 to 0 after the disturb at code 7 would save one to four disturbs a
sample at tt, sf and ff (about 300 s over the three rows and the joint-drift
row), but it was not made, since it is smaller than the spread between runs
and every pick would need checking against the present search.

### 6.7 CI run with the two-phase write

The CI run of commit 34795fb (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running) adds the two-phase write: its timing
columns in every macro deck, the phase-II half-select row of 200 samples at
sf 1.95 V 85 C and its planted fault, which reruns the first 40 samples. It
has the replica search by halves of section 3.8. It took 37 minutes and
summed 12,256 s of CPU (12,011 s for the macro, 245 s for the row), 11 % over
the budget, with 3.31 GB in its largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 5,287          | -                               |
| monitor                          | 5     | 2,201          | -                               |
| hs_snm (ngspice only)            | 1,000 | 1,830          | 1.83 s                          |
| joint_drift (ngspice only)       | 200   | 379            | 1.90 s                          |
| tpw (ngspice only)               | 200   | 325            | 1.63 s                          |
| wm (ngspice only)                | 200   | 312            | 1.56 s                          |
| power, read, leakage             | 3     | 552            | 301, 203 and 48 s               |
| early_write                      | 1     | 118            | -                               |
| model                            | 5     | 145            | -                               |
| flow, logic                      | 2     | 82             | 72 and 10 s                     |

The four planted faults' reruns took 156 s of wall time, 74 s of it for the
two-phase write's 40 samples. Against the run of commit 6014127 (11,389 s)
the hs_snm samples took 200 s less, and the new row about 325 s of ngspice
plus each sample's Python. The pattern runs took 624 s more (5,287 against
4,663 s), of which the timing columns account for about 3 %, 140 s: a
pattern at tt with them took 825 s against 801 s for the same bench without
them, run at the same time. The rest lies in the spread between runs, which
was 10 % for the same work in sections 6.5 and 6.6.

### 6.8 CI run with the static butterfly, on a shared machine

The CI run of commit d4b167a (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro) has the static butterfly of section 3.9 and its row
`hs_snm_static`. Two further hs_snm runs of two jobs each shared the machine
for its whole length, so its eight cores were all busy, and it ran on a new
machine of the same kind. It took 51 minutes and summed 16,309 s of CPU
(15,962 s for the macro, 347 s for the row), with 3.31 GB in its largest
process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 6,048          | -                               |
| monitor                          | 5     | 3,270          | -                               |
| hs_snm (ngspice only)            | 1,000 | 2,805          | 2.81 s                          |
| joint_drift (ngspice only)       | 200   | 696            | 3.48 s                          |
| tpw (ngspice only)               | 200   | 479            | 2.40 s                          |
| wm (ngspice only)                | 200   | 393            | 1.97 s                          |
| power, read, leakage             | 3     | 730            | 434, 215 and 81 s               |
| early_write                      | 1     | 190            | -                               |
| model                            | 5     | 208            | -                               |
| butterfly_static                 | 5     | 40             | 8 s                             |
| flow, logic                      | 2     | 118            | 108 and 10 s                    |

Benches that the change does not touch took more than in the run of commit
34795fb: the row's configuration 42 % (347 against 245 s), the monitor 49 %,
power 44 %, wm 26 % and the pattern 14 %. The machine, shared and new, thus
accounts for most of the 4,053 s more, and this run does not measure the
change. Section 3.9 measures it side by side: about 1,000 s for a whole
sign-off.

### 6.9 CI run with the static butterfly

The CI run of commit 1214113 (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running) printed the same figures as that of
commit d4b167a. It took 43 minutes and summed 13,272 s of CPU (13,040 s for
the macro, 232 s for the row), 21 % over the budget, with 3.31 GB in its
largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 4,853          | -                               |
| monitor                          | 5     | 2,597          | -                               |
| hs_snm (ngspice only)            | 1,000 | 2,236          | 2.24 s                          |
| joint_drift (ngspice only)       | 200   | 616            | 3.08 s                          |
| tpw (ngspice only)               | 200   | 412            | 2.06 s                          |
| wm (ngspice only)                | 200   | 382            | 1.91 s                          |
| power, read, leakage             | 3     | 593            | 345, 177 and 71 s               |
| model                            | 5     | 200            | -                               |
| early_write                      | 1     | 135            | -                               |
| butterfly_static                 | 5     | 37             | 7 s                             |
| flow, logic                      | 2     | 97             | 85 and 12 s                     |

The five planted faults' reruns took 209 s of wall time. Against the run of
commit 34795fb the butterfly's benches took about 880 s more: hs_snm 406 s,
joint_drift 237 s, tpw 87 s, model 55 s, the new row 37 s and the model and
two-phase faults about 60 s. The benches that the change leaves alone moved
by -8 to +22 % (pattern 4,853 against 5,287 s, monitor 2,597 against
2,201 s), the spread between runs of section 6.7.

A further run, of commit b202e0b (the benches' reader of 0-or-1 settings
moved into `benches/macro.py`, the decks unchanged), printed the same
figures in 40 minutes and summed 12,307 s (12,096 s for the macro, 211 s
for the row), 7 % below the run of commit 1214113 for the same work.

### 6.10 CI run with the replica's reset device

The replica's reset device (an nfet in each replica cell, driven by RR_RESET)
came with three rows on the monitor bench, which run one more macro deck a
corner (the power-up, 10 to 12 s), and with the rows on the replica's power-up
state under mismatch. Those were first the hs_snm bench's power-up mode at sf,
200 samples, a whole search and butterfly a sample after the power-up. In the
CI run of commit 2318cbe (8 cores, six jobs, nothing else running) they took
763 s, and the sign-off summed 16,197 s (15,898 s for the macro, 299 s for
the row) in 48 minutes. With the reset in place their margin equalled the
hs_snm row's at sf to 0.001 mV, so they were replaced by row
replica_powerup_ones: the power-up transient alone on the same 200 draws,
which fails on any replica cell that powers up holding 1. The margin itself
is `make powerup_margin`.

The CI run of commit 0c14eb7 (`.ci/run` on a clean clone, 8 cores, six jobs
for the macro, nothing else running) printed the same figures as that of
commit 2318cbe, apart from the replaced rows. It took 46 minutes and summed
15,396 s of CPU (15,121 s for the macro, 274 s for the row), 40 % over the
budget, with 3.32 GB in its largest process.

| Run or bench                     | Runs  | CPU (s)        | Each                            |
|----------------------------------|------:|---------------:|---------------------------------|
| pattern                          | 6     | 5,512          | -                               |
| hs_snm (ngspice only)            | 1,000 | 2,976          | 2.98 s                          |
| monitor                          | 5     | 2,683          | -                               |
| joint_drift (ngspice only)       | 200   | 716            | 3.58 s                          |
| tpw (ngspice only)               | 200   | 486            | 2.43 s                          |
| wm (ngspice only)                | 200   | 380            | 1.90 s                          |
| replica_powerup (ngspice only)   | 200   | 237            | 1.18 s                          |
| power, read, leakage             | 3     | 604            | 349, 211 and 44 s               |
| model                            | 5     | 225            | -                               |
| early_write                      | 1     | 162            | -                               |
| butterfly_static                 | 5     | 37             | 7 s                             |
| flow, logic                      | 2     | 86             | 74 and 11 s                     |

The five planted faults' reruns took 226 s of wall time. Against the run of
commit 1214113 (13,272 s) the sum rose by 2,124 s, of which the new rows
account for about 300 s (replica_powerup 237 s of ngspice, about 340 s
with its Python, and the monitor's power-up decks about 55 s). The rest is
in benches whose decks the change leaves alone or barely touches: hs_snm
740 s more, pattern 659 s, joint_drift 100 s, while wm, which holds no
replica, took 380 against 382 s. Run side by side on this machine, with two
jobs each, 24 hs_snm samples at tt took 3.72 s a sample on commit 0c14eb7
and 3.48 s on commit 7aea8e5, before the reset device (different draws, as
the added devices draw every sample anew), and 200 samples at sf of commit
7aea8e5, run alone with six jobs, took 3.01 s a sample against 2.79 and
3.18 s in the CI runs of commits 2318cbe and 0c14eb7. So the reset device
costs the hs_snm decks 7 % or less in these comparisons (7 % in the pair at
tt, none seen at sf), and most of the rise came from
the machine on the day; no run of commit 1214113 was repeated on it to
measure that directly.

The same `.ci/run` was then made on a clean clone of commit d36db2d (a
sixth planted fault, on the controller's RR_RESET, and documents after
0c14eb7), pinned to two cores with `taskset -c 0,1`, so that `signoff run`
took two jobs. For its first 25 minutes `make model_check` ran on three of
the other cores. It printed the same figures in every row, caught all six
faults (201 s of wall time for their reruns) and took 111.4 minutes, 8.6
inside the 120 that CI allows. It summed 13,149 s of CPU (12,918 s for the
macro, 231 s for the row), 15 % below the eight-core run of the same work,
as in section 6.3. That is 118 s of CPU a minute, so a sum 7 % higher on two
cores would reach the limit.

## 7. Tried and not kept

The following settings were tried on a 36-cycle pattern deck at tt (the search
and eight writes and reads), compared by their Newton iterations, which do
not depend on the load.

| Setting                                 | Transient iterations | Change |
|-----------------------------------------|---------------------:|-------:|
| As used                                  |               12,671 |      - |
| `method=gear`                            |               15,657 |  +24 % |
| Maximum step 12.5 ns in place of 5 ns    |               12,476 |   -2 % |
| Input edges of 0.5 ns in place of 0.1 ns |               12,152 |   -4 % |
| Controller outputs held (no d_cosim)     |               11,157 |  -12 % |

The last row only shows what the controller costs, since the pattern needs
it. The other gains were too small to justify changing the stimulus or the
step control. Including only the standard cells that the decks use, in place
of the whole library, saved no measurable parse time on the macro and about
0.06 s on an hs_snm sample, because the kit's transistor models are most of
what is parsed. Flattening the netlist for the aging lines takes under a
second of Python a macro run. Looser tolerances were not tried, since the
replica flip that decides the code depends on them.

The same comparison was repeated on the present revision with a 40-cycle
pattern deck at sf, 50 mV (the search and twenty writes), run beside the
whole pattern deck of the same sample. The whole deck spent 14 s in parsing
and expansion, 1 s in its operating point and 832 s in the transient, out of
875 s, at 65 time points a cycle and 5.2 Newton iterations a time point.

| Setting                                 | Accepted time points | Transient iterations | Change in iterations |
|-----------------------------------------|---------------------:|---------------------:|---------------------:|
| As used                                  |                2,346 |               11,986 |                    - |
| `method=gear`                            |                2,757 |               14,583 |                +22 % |
| Maximum step 10 ns in place of 5 ns      |                2,279 |               11,790 |                 -2 % |
| Input edges of 0.3 ns in place of 0.1 ns |                2,169 |               11,726 |                 -2 % |

The fixed cost of a macro run is now 15 s of its 875 s, so it is no longer a
lever. What remains is the number of time points that the clock and input
edges force in each of the 156 cycles, and the device evaluations at each.

Looser tolerances were then tried on the first 32 cycles of the CI pattern
decks of commit 6014127 (the search and ten writes, 1,600 ns), with the
code read from the CODE pins at 1,590 ns, at sf in the first table and at the
other corners in the second, two decks at a time.

| reltol (sf)      | Accepted time points | Transient iterations | CPU (s) | Code |
|------------------|---------------------:|---------------------:|--------:|-----:|
| 2e-3, as used    |                1,677 |                8,989 |   196.7 |    3 |
| 3e-3             |                1,553 |                8,514 |   177.1 |    3 |
| 5e-3             |                1,403 |                7,756 |   166.4 |    3 |
| 1e-2             |                1,287 |                6,864 |   148.5 |    3 |

| Corner | Code at 2e-3 (CI) | Code at 3e-3 | Code at 5e-3 |
|--------|------------------:|-------------:|-------------:|
| tt     |                 2 |            - |            2 |
| ss     |                 6 |            6 |            4 |
| ff     |                 0 |            - |            0 |
| fs     |                 6 |            - |            6 |

At 5e-3 the search at ss ended two codes low, as in the failure note on the
tolerance that decided the code, so no looser setting was kept. A 3e-3
setting saves about a tenth of the transient, but its margin at ss is not
known, and the goals that hold the pattern's code to the monitor's would
fail CI where it moved.

## 8. Standing of the budget

Eight changes were made and measured (section 3: the `.ic` start, the
butterfly ramps, the job count, the inputs at the falling edge, the replica
disturbs in 1 ns steps, the monitor's shorter reruns, the replica search by
halves and the static butterfly), and four studies were made and not kept
(sections 3.7 and 7, looser tolerances among them), together with the
include of only the standard cells in use. The new rows of the power-on
reset, the joint drift and the early write cost about 1,000 s, the model's
comparisons and the row's two corners about 100 s more, the two-phase
write's row and fault about 450 s, of which the search by halves pays about
200 to 290 s, and the static butterfly, which the half-select figures need
for their accuracy, about 900 s. Five CI runs of nearly the same work before
the two-phase write summed 10,991 to 13,116 s on eight cores, the run of
commit 34795fb with it summed 12,256 s, and the run of commit 1214113 with
the static butterfly 13,272 s, and the run of commit 0c14eb7 with the
replica's reset device 15,396 s, so the budget stays open on the pending
list. Pinned to two cores, the run of commit fbeee45 with 12,097 s took 102.9
minutes and the run of commit d36db2d with 13,149 s took 111.4 of the 120
minutes that CI allows (section 6.10), so the margin left is about 7 % of
CPU. The pattern bench is 37 % of the sum,
and its cost is the time points of its 157 cycles, at 5 Newton iterations a
point and about 12 ms of device evaluation and solution an iteration; the
hs_snm, joint-drift and tpw samples and the monitor are 25 % and 20 %.
