# Code drift over supply and temperature

## 1. Design

The level search picks the highest WWL code at which the replica row holds,
at the supply, temperature and aging present while it runs. The controller
then takes one guard step off that pick (GUARD_STEPS = 1 in
`rtl/level_ctrl.sv`, floored at code 0) and holds the result on the CODE
pins while the supply, the temperature and the aging move. A step is the
same size at every corner and leaves the replica's ratio, its tracking and
the monitor's agreement as they were, where a replica that flipped earlier
would move every pick and need every flip result run again.

This record gives the half-select margin of the searched codes at other
operating points at the half-select corner (sf), and from it the window
within which a code holds and the rule for a new search. A code holds at a
point when the core cell's half-select SNM at that code, with a 50 mV aging
shift, has mean - 4 sigma of at least 40 mV (the locked goal
`hs_snm_m4s_sf_mv`). The design target is 50 mV.

Every figure here is from the schematic, with the static butterfly (a 1 ms
forcing ramp read at 350 steps, within 0.19 mV of DC sweeps; see the
failure note on butterfly ramp lag). The runs of sections 3, 4 and 5 were
made on commit 4ff8894 (the drift tool's monotonic check as on commit
c390944): the joint part by `python3 tools/drift.py -j 3 --joint-only`, the
grid by `python3 tools/drift.py -j 4 --keep --no-monitor`, which read the
joint runs' logs in place of new runs. Both are `make drift` with more
cores and without the monitor, and keep their runs in `build/drift/`. The
monitor runs of section 6 came from an earlier `make drift`, before the
guard step, and do not depend on the butterfly. Figures taken by
interpolation between grid points say so.

## 2. Method

The grid is sf at 1.4, 1.55, 1.7, 1.85 and 1.95 V and at 0, 27, 55 and 85 C.
The runs are the following.

| Run (build/drift/)         | Bench   | What it gives                                                        |
|----------------------------|---------|----------------------------------------------------------------------|
| picks                      | hs_snm  | replica pick at each point at 0 and 50 mV, no mismatch               |
| nominal_code0 to 7         | hs_snm  | core SNM at 50 mV with the code forced, every code, no mismatch      |
| mismatch_codeC_VV_TC       | hs_snm  | core SNM at 50 mV with code C forced, 40 samples                     |
| monitor                    | monitor | transient search with the controller at the grid's four corners      |
| joint_SV_SC_to_UV_UC       | hs_snm  | searched at one grid point at 0 mV, used at a joint use point, 40 samples |

The code is forced with `SIGNOFF_FORCE_CODE`, set in the environment of
`signoff sim` (`--at force_code=N` sets the same variable). The bench prints
the replica's raw pick as `pick` and the core's code as `code`, which is the
forced code where one is set and the pick less the guard step otherwise. A
joint run sets the search point with `--at search_vdd=V --at search_temp=T
--at search_dvt_age=S`. The pick then runs there, and the same session, with
the same mismatch draw, moves its temperature (`option temp`), its supply
sources and the aging shift to the use point before the butterfly.

The mismatch runs take 40 samples a run where the locked rows take 200, so
sigma is known to about 11 %. They are not run at every code. At each point
the run starts at the highest searched code whose nominal SNM clears 40 mV by
four sigmas (16.2 mV, the sf figure at 200 samples) and walks up or down
until a holding code sits next to a failing one. The nominal runs show that
the SNM falls with the code at every point, so every code below the highest
holding code holds and every code above it fails. A draw in which any sample
fails to simulate is drawn once more with seed 2 (see section 7).

The grid sweep took 5,447 s of ngspice CPU over 1,916 sessions, most of it
in the 43 mismatch runs, and the joint sweep 5,635 s (1,440 samples), both
while other runs shared the machine.

## 3. Codes searched

The replica row picks the following codes (0 mV / 50 mV shift, no
mismatch, run `picks`). The monitor bench agreed with them at the four
corners before the guard step was added (section 6).

| Supply (V) | 0 C   | 27 C  | 55 C  | 85 C  |
|------------|-------|-------|-------|-------|
| 1.40       | 6 / 5 | 5 / 5 | 5 / 4 | 5 / 4 |
| 1.55       | 4 / 3 | 4 / 3 | 3 / 2 | 3 / 2 |
| 1.70       | 3 / 2 | 2 / 2 | 2 / 1 | 1 / 0 |
| 1.85       | 2 / 2 | 1 / 1 | 1 / 0 | 0 / 0 |
| 1.95       | 2 / 1 | 1 / 0 | 0 / 0 | 0 / 0 |

The code falls by one to two steps for each 0.15 V of supply, by one to two
steps from 0 to 85 C, and by up to one step from 0 to 50 mV of aging. These
are the picks of devices without mismatch, and the core's code is one step
lower (code 0 stays at 0). With mismatch the pick is often a step lower still,
because the detector reports the first of 16 replicas to flip. At 1.4 V 0 C
and 0 mV every one of 200 samples picked code 5 where the nominal pick is 6
(run `joint_row`, section 5.3). Section 5 gives the picks of every joint run.

## 4. Highest holding code

The table below gives, at each point with the 50 mV shift, the highest code
that holds and the mean - 4 sigma (mV) of the codes run next to it, over 40
samples. Sigma is 15.9 to 18.0 mV everywhere.

| Supply (V) | 0 C                    | 27 C                   | 55 C                   | 85 C                   |
|------------|------------------------|------------------------|------------------------|------------------------|
| 1.40       | 5 (5: 58.0, 6: 29.9)   | 5 (5: 50.0, 6: 25.9)   | 5 (5: 44.3, 6: 23.2)   | 4 (4: 57.7, 5: 39.7)   |
| 1.55       | 4 (4: 68.7, 5: 39.4)   | 4 (4: 56.1, 5: 30.8)   | 4 (4: 45.5, 5: 23.1)   | 3 (3: 55.1, 4: 35.9)   |
| 1.70       | 4 (4: 53.9, 5: 22.4)   | 3 (3: 65.8, 4: 38.4)   | 3 (3: 40.4, 4: 16.6)   | 2 (2: 54.3, 3: 33.9)   |
| 1.85       | 3 (3: 72.6, 4: 37.8)   | 3 (3: 49.2, 4: 18.7)   | 2 (2: 55.1, 3: 29.3)   | 1 (1: 56.3, 2: 34.8)   |
| 1.95       | 3 (3: 63.1, 4: none)   | 2 (2: 69.4, 3: 37.7)   | 2 (2: 44.1, 3: 16.2)   | 1 (1: 45.5, 2: 22.2)   |

At 1.7 V 55 C both figures come from the seed-2 draw. At 1.95 V 0 C one
sample of each draw of code 4 failed to simulate, so code 4 counts as
failing there. Its nominal SNM is 87.5 mV, which would leave about 23 mV.
At the top of the grid codes 6 and 7 lose the held lobe altogether (nominal
SNM of -17.4 and -16.8 mV at 1.95 V 85 C).

A code holds at a point when it is no higher than the highest holding code
there. The highest holding code never rises with supply or temperature, so
a code that holds at a point holds at every lower supply and temperature.
Without the guard, the code searched at 0 mV does not hold at 50 mV at two
points of the grid: code 6 at 1.4 V 0 C (29.9 mV) and code 5 at 1.4 V 85 C
(39.7 mV). With the guard the core sits one step lower, and the searched
code less the guard holds at every point of the grid, searched at 0 or at
50 mV (58.0 and 57.7 mV at those two points).

## 5. Guard step and joint moves

### 5.1 Joint runs

A code is used after the supply and the temperature have both moved, so the
window is set from joint moves. From every grid point, searched at 0 mV,
each sample was used at 50 mV at two points, 0.05 V and 0.10 V up in supply
and each 30 C up in temperature, capped at 1.95 V and 85 C (36 pairs, 40
samples each, every sample at its own pick less the guard step). The table
gives the picks and the SNM (mV, schematic, static butterfly) of the joint
part of `make drift` (`python3 tools/drift.py -j 3 --joint-only`, on commit
4ff8894).

| Searched    | Used        | Picks (code: samples) | Mean  | Sigma | Mean - 4 sigma |
|-------------|-------------|-----------------------|-------|-------|----------------|
| 1.40 V 0 C  | 1.45 V 30 C | 5: 40                 | 131.1 | 16.1  | 66.7           |
| 1.40 V 0 C  | 1.50 V 30 C | 5: 40                 | 125.2 | 16.1  | 60.7           |
| 1.40 V 27 C | 1.45 V 57 C | 4: 3, 5: 37           | 123.7 | 15.8  | 60.5           |
| 1.40 V 27 C | 1.50 V 57 C | 4: 3, 5: 37           | 117.3 | 15.8  | 54.0           |
| 1.40 V 55 C | 1.45 V 85 C | 4: 32, 5: 8           | 129.3 | 16.9  | 61.7           |
| 1.40 V 55 C | 1.50 V 85 C | 4: 32, 5: 8           | 122.7 | 17.0  | 54.7           |
| 1.40 V 85 C | 1.45 V 85 C | 4: 38, 5: 2           | 132.0 | 16.9  | 64.2           |
| 1.40 V 85 C | 1.50 V 85 C | 4: 38, 5: 2           | 125.5 | 17.0  | 57.3           |
| 1.55 V 0 C  | 1.60 V 30 C | 3: 5, 4: 35           | 142.2 | 16.8  | 75.1           |
| 1.55 V 0 C  | 1.65 V 30 C | 3: 5, 4: 35           | 137.0 | 16.8  | 69.8           |
| 1.55 V 27 C | 1.60 V 57 C | 3: 39, 4: 1           | 145.9 | 15.7  | 83.2           |
| 1.55 V 27 C | 1.65 V 57 C | 3: 39, 4: 1           | 140.4 | 15.7  | 77.7           |
| 1.55 V 55 C | 1.60 V 85 C | 2: 7, 3: 33           | 135.0 | 16.2  | 70.2           |
| 1.55 V 55 C | 1.65 V 85 C | 2: 7, 3: 33           | 128.8 | 16.3  | 63.7           |
| 1.55 V 85 C | 1.60 V 85 C | 2: 38, 3: 2           | 148.9 | 17.1  | 80.5           |
| 1.55 V 85 C | 1.65 V 85 C | 2: 38, 3: 2           | 143.3 | 17.2  | 74.5           |
| 1.70 V 0 C  | 1.75 V 30 C | 2: 14, 3: 26          | 159.5 | 19.2  | 82.8           |
| 1.70 V 0 C  | 1.80 V 30 C | 2: 14, 3: 26          | 155.1 | 19.4  | 77.6           |
| 1.70 V 27 C | 1.75 V 57 C | 2: 40                 | 152.8 | 16.3  | 87.6           |
| 1.70 V 27 C | 1.80 V 57 C | 2: 40                 | 148.1 | 16.3  | 82.8           |
| 1.70 V 55 C | 1.75 V 85 C | 1: 38, 2: 2           | 150.8 | 16.0  | 86.7           |
| 1.70 V 55 C | 1.80 V 85 C | 1: 38, 2: 2           | 145.9 | 16.1  | 81.6           |
| 1.70 V 85 C | 1.75 V 85 C | 0: 30, 1: 10          | 151.7 | 16.4  | 86.1           |
| 1.70 V 85 C | 1.80 V 85 C | 0: 30, 1: 10          | 146.9 | 16.4  | 81.2           |
| 1.85 V 0 C  | 1.90 V 30 C | 1: 2, 2: 38           | 167.1 | 16.6  | 100.6          |
| 1.85 V 0 C  | 1.95 V 30 C | 1: 2, 2: 38           | 163.7 | 16.7  | 96.9           |
| 1.85 V 27 C | 1.90 V 57 C | 1: 40                 | 163.1 | 16.5  | 97.1           |
| 1.85 V 27 C | 1.95 V 57 C | 1: 40                 | 159.7 | 16.6  | 93.5           |
| 1.85 V 55 C | 1.90 V 85 C | 0: 40                 | 137.9 | 16.6  | 71.6           |
| 1.85 V 55 C | 1.95 V 85 C | 0: 40                 | 133.6 | 16.6  | 67.1           |
| 1.85 V 85 C | 1.90 V 85 C | 0: 40                 | 137.9 | 16.6  | 71.6           |
| 1.85 V 85 C | 1.95 V 85 C | 0: 40                 | 133.6 | 16.6  | 67.1           |
| 1.95 V 0 C  | 1.95 V 30 C | 1: 39, 2: 1           | 190.5 | 16.0  | 126.5          |
| 1.95 V 27 C | 1.95 V 57 C | 0: 36, 1: 4           | 159.7 | 16.6  | 93.4           |
| 1.95 V 55 C | 1.95 V 85 C | 0: 40                 | 133.6 | 16.6  | 67.1           |
| 1.95 V 85 C | 1.95 V 85 C | 0: 40                 | 133.6 | 16.6  | 67.1           |

Every pair holds. The core's code is the pick less one, except that a pick
of 0 stays at 0 (1.7 V 85 C and above). Where every sample sits at code 0
the use point alone sets the SNM, so pairs that share a use point repeat
their figures. Searched and used at 1.95 V 85 C is aging alone.

### 5.2 Worst joint point

The lowest mean - 4 sigma of the sweep is the search at 1.4 V 27 C used at
1.5 V 57 C (54.0 mV over 40 samples), with the search at 1.4 V 55 C used at
1.5 V 85 C next (54.7 mV). Forty samples give sigma to about 11 %, and the
low-supply pairs mix two codes. The five pairs below, the lowest four of the
earlier record with the 200 ns ramps and the point first chosen for the CI
row, were therefore run again with 200 samples each, on commit 4ff8894, with
commands of the following form (runs kept under `build/drift_work/`).

```
signoff sim signoff/sram.toml hs_snm --corner sf --samples 200 -j 2 --at vdd=1.5 --at temp=57 \
    --at dvt_age=0.05 --at search_vdd=1.4 --at search_temp=27 --at search_dvt_age=0 \
    --out build/drift_work/joint_row_27C
```

The table gives the 200-sample figures (mV, schematic, static butterfly). The
search at 1.4 V 55 C is the CI row's own run (CI run of commit 0c14eb7, with
the replica's reset device, whose added devices draw every sample anew); the
other rows are from commit 4ff8894, before that device, and were not run
again.

| Searched    | Used        | Picks (code: samples) | Mean  | Sigma | Mean - 4 sigma |
|-------------|-------------|-----------------------|-------|-------|----------------|
| 1.40 V 0 C  | 1.50 V 30 C | 5: 200                | 123.1 | 16.5  | 57.1           |
| 1.40 V 27 C | 1.50 V 57 C | 4: 21, 5: 179         | 115.8 | 17.7  | 44.9           |
| 1.40 V 55 C | 1.50 V 85 C | 4: 141, 5: 59         | 118.6 | 18.7  | 43.7           |
| 1.40 V 85 C | 1.50 V 85 C | 3: 4, 4: 191, 5: 5    | 124.1 | 16.8  | 57.0           |
| 1.55 V 55 C | 1.65 V 85 C | 2: 38, 3: 162         | 126.8 | 18.0  | 54.9           |

The worst joint point is the search at 1.4 V 55 C used at 1.5 V 85 C, with
43.7 mV, and the search at 1.4 V 27 C used at 1.5 V 57 C is close behind
with 44.9 mV. Both meet the 40 mV limit and miss the 50 mV design target by
about 6 mV. The first point has the highest sigma of the sweep, because
about a quarter of its samples pick one code lower than the rest. It is the
CI row `hs_snm_mean_joint_sf` with `hs_snm_sigma_joint_sf` and the goal
`hs_snm_m4s_joint_sf_mv` in `signoff/sram.toml` (the bench `joint_drift`,
the hs_snm command under its own name; 3.1 s of ngspice CPU a sample and
616 s for the row in that run).
Without the guard step the same samples give 100.6 mV mean, 19.1 mV sigma
and 24.2 mV of mean - 4 sigma (a copy of the bench with the guard set to 0,
`build/drift_work/joint_row_55C_noguard`).

### 5.3 Moving inside a session

The signoff header sets the temperature with `.temp` and the supply with
`.param vdd`. A joint session starts its sources at the search supply, sets
the search temperature with `option temp` before the first disturb, and after
the pick sets `option temp` to the use temperature, alters every supply source
and forcing ramp to the use supply, and adds the use shift to the delvto
values read before the search. The check runs below are kept under
`build/drift_work/` (schematic, same seeds in each pair). With the code
forced, a session moved from 1.55 V 0 C to 1.5 V 30 C at 50 mV
(`proof_a_moved`) gave the SNM of a plain run at 1.5 V 30 C (`proof_plain`) to
within 0.01 mV in each of 6 samples. A session moved from 1.55 V 0 C at 0 mV
to 1.4 V 55 C at 50 mV (`proof_b_moved` against `proof_b_plain`) did the same
in the 4 of 6 samples whose replica picked the same code as the plain run. The
search half of a session moved from 1.4 V 0 C gave the picks and replica
levels of a plain run at 1.4 V 0 C in each of 6 samples (`proof_moved` against
`proof_search`). A different pick leaves the replica driver at another level
during the butterfly, whose transients start with the replica's enable edge,
and moves the SNM by 0.05 to 0.8 mV through the time steps (`proof_moved`
against `proof_plain`). With the replica's enable held off during the
butterfly, in copies of the decks of sample 3, the difference fell from 0.79
mV to 0.03 mV. These proof runs were made with the 200 ns butterfly ramps and were
not run again with the static butterfly.

The point first chosen for the CI row, the search at 1.4 V 0 C used at 1.5 V
30 C, gave (schematic, static butterfly) 123.1 mV mean, 16.5 mV sigma and
57.1 mV of mean - 4 sigma with 200 samples (run `joint_row`), and 98.7 mV,
16.5 mV and 32.7 mV without the guard (`joint_row_noguard`). With code 6,
the nominal pick at 1.4 V 0 C fresh, forced at 1.45 V 30 C and 50 mV, the
core has 80.8 mV mean, 16.5 mV sigma and 15.0 mV of mean - 4 sigma (run
`code6_1.45V_30C`, 200 samples).

### 5.4 Window and re-search rule

Every joint pair holds, so a code searched at any grid point at 0 mV holds
after the supply has risen by up to 0.10 V and the temperature by up to
30 C, together or apart, with aging up to 50 mV. A rise of one alone is
covered because the SNM at a fixed code falls as either rises (section 4).
A code searched aged holds at least as well, because the pick falls with
aging (section 3). A fall of supply or temperature raises the SNM at the
held code. The tester must therefore search again when either of the
following has happened since the last search:

- the supply has risen by more than 0.10 V;
- the temperature has risen by more than 30 C.

A fall of supply or temperature and aging up to 50 mV need no new search. A
search at the highest supply and temperature of use gives a code that holds
at every lower supply and temperature.
Both bounds are the largest rises run. Searches were run at the grid's
points only, and a search between them is covered by the smooth change of
the pick and the margin, which was not run. The tightest margin, 43.7 mV at
1.4 V 55 C to 1.5 V 85 C, leaves no room for a wider window.

### 5.5 One axis at a time, before the guard

The runs of this section came before the guard step and were made with the
200 ns butterfly ramps; they were not run again.

Before the guard the window was read from the grid one axis at a time. Over
the grid's own spacings every code held within 0.1 V and 30 C of its search
point, but the supply step is 0.15 V everywhere except between 1.85 and
1.95 V, so a 0.1 V window never reached another grid supply. Linear
interpolation of the measured mean - 4 sigma put the limit of a supply rise
at about 0.05 V for code 5 searched at 1.4 V 85 C (49.8 mV at 1.4 V, 21.9 mV
at 1.55 V). Two runs off the grid with code 5 forced at 85 C and 50 mV
confirmed it, with 40.4 mV at 1.45 V and 31.3 mV at 1.5 V (schematic, 40
samples each, sigma 15.9 mV), made with the following command (and `vdd=1.5`).

```
SIGNOFF_FORCE_CODE=5 signoff sim tools/crossings.toml hs_snm --corner sf --samples 40 -j 1 \
    --out build/drift/check_code5_1.45V_85C --at vdd=1.45 --at temp=85 --at dvt_age=0.05
```

That rule asked for a new search after a supply rise of 0.05 V or a
temperature rise of 30 C. It rested on the nominal pick at each point and on
one axis at a time. A joint move inside it fails with the nominal pick (code
6 from 1.4 V 0 C used at 1.45 V 30 C, 15.0 mV in section 5.3). The guard step
and the joint runs replace it.

## 6. Monitor at the grid's corners

The transient monitor (`monitor` bench, with the d_cosim controller) ran at
the four corners of the grid before the guard step was added. Its final
codes agree with the replica picks of section 3 at every corner and shift.
With the guard the controller's final code is the pick less one step,
floored at 0. The monitor was not run again for this record.

| Point       | Code 0 mV | Code 25 mV | Code 50 mV | Replica pick 0 / 25 / 50 mV | Settled by edge |
|-------------|-----------|------------|------------|-----------------------------|-----------------|
| 1.4 V 0 C   | 6         | 5          | 5          | 6 / 5 / 5                   | 5               |
| 1.4 V 85 C  | 5         | 4          | 4          | 5 / 4 / 4                   | 7               |
| 1.95 V 0 C  | 2         | 1          | 1          | 2 / 1 / 1                   | 13              |
| 1.95 V 85 C | 0         | 0          | 0          | 0 / 0 / 0                   | 15              |

## 7. Failed samples and what was not run

Sample 8 of the first draw at 1.7 V 55 C (codes 3 and 4) and samples of both
draws of code 4 at 1.95 V 0 C gave no figure. The hs_snm bench rejects a
session in which ngspice falls back from dynamic to true gmin stepping, even
though true gmin stepping completed. These runs are listed in section 4 and
in the failure note "hs_snm sample rejected after a gmin fallback". No
sample of the joint runs failed to simulate.

The grid covers sf only. The other corners pick codes 7 (ss, fs), 0 (ff) and
3 (tt) in the sign-off run, and were not swept. The write margin was not
rerun over the grid, because it is set at code 0, which every search can
reach, and holds at ss, fs and ff at 1.4 V (see `doc/crossings.md`).
Supplies between grid points were not simulated except as stated in
section 5, and no search was run between grid points.
