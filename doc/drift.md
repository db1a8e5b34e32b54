# Code drift over supply and temperature

## 1. Design

The level search picks the highest WWL code at which the replica row holds,
at the supply, temperature and aging present while it runs. The code then
stays on the CODE pins while the supply, the temperature and the aging move.
This record gives the half-select margin of every searched code at every other
operating point, at the half-select corner (sf), and from it the window
within which a code holds and the rule for a new search. A code holds at a
point when the core cell's half-select SNM at that code, with a 50 mV aging
shift, has mean - 4 sigma of at least 40 mV (the locked goal
`hs_snm_m4s_sf_mv`).

Every figure here is from the schematic and was made by `make drift`
(`tools/drift.py`), whose runs are kept in `build/drift/`. Figures taken by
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

The code is forced with `SIGNOFF_FORCE_CODE`, set in the environment of
`signoff sim` (`--at force_code=N` sets the same variable).

The mismatch runs take 40 samples a run where the locked rows take 200, so
sigma is known to about 11 %. They are not run at every code. At each point
the run starts at the highest searched code whose nominal SNM clears 40 mV by
four sigmas (16.2 mV, the sf figure at 200 samples) and walks up or down
until a holding code sits next to a failing one. The nominal runs show that
the SNM falls with the code at every point, so every code below the highest
holding code holds and every code above it fails. A draw in which any sample
fails to simulate is drawn once more with seed 2 (see section 7).

The sweep took about 8,000 s of CPU, 6,600 s of it in the 45 mismatch runs
(1,796 samples).

## 3. Codes searched

The replica row picks the following codes (0 mV / 50 mV shift). The monitor
bench agrees with them at the four corners (section 6).

| Supply (V) | 0 C   | 27 C  | 55 C  | 85 C  |
|------------|-------|-------|-------|-------|
| 1.40       | 6 / 5 | 5 / 5 | 5 / 4 | 5 / 4 |
| 1.55       | 4 / 3 | 4 / 3 | 3 / 2 | 3 / 2 |
| 1.70       | 3 / 2 | 2 / 2 | 2 / 1 | 1 / 0 |
| 1.85       | 2 / 2 | 1 / 1 | 1 / 0 | 0 / 0 |
| 1.95       | 2 / 1 | 1 / 0 | 0 / 0 | 0 / 0 |

The code falls by one to two steps for each 0.15 V of supply, by one to two
steps from 0 to 85 C, and by up to one step from 0 to 50 mV of aging.

## 4. Highest holding code

The table below gives, at each point with the 50 mV shift, the highest code
that holds and the mean - 4 sigma (mV) of the codes run next to it, over 40
samples. Sigma is 15.0 to 17.9 mV everywhere.

| Supply (V) | 0 C                    | 27 C                   | 55 C                   | 85 C                   |
|------------|------------------------|------------------------|------------------------|------------------------|
| 1.40       | 6 (6: 65.7)            | 6 (6: 48.9)            | 5 (5: 59.3, 6: 38.0)   | 5 (5: 49.8, 6: 30.8)   |
| 1.55       | 5 (5: 57.1, 6: 27.4)   | 5 (5: 42.3, 6: 16.2)   | 4 (4: 53.6, 5: 31.2)   | 4 (4: 41.9, 5: 21.9)   |
| 1.70       | 4 (4: 62.7, 5: 30.9)   | 4 (4: 44.8, 5: 16.9)   | 3 (3: 45.6, 4: 21.6)   | 2 (2: 58.5, 3: 38.2)   |
| 1.85       | 4 (4: 42.8, 5: 7.7)    | 3 (3: 53.5, 4: 22.9)   | 2 (2: 58.9, 3: 33.1)   | 1 (1: 59.7, 2: 38.1)   |
| 1.95       | 3 (3: 66.9, 4: none)   | 3 (3: 41.1, 4: 8.2)    | 2 (2: 47.4, 3: 19.5)   | 1 (1: 48.6, 2: 25.3)   |

At 1.4 V 0 C and 1.4 V 27 C code 6, the highest code ever searched, holds, so
the runs stop there. At 1.7 V 55 C both figures come from the seed-2 draw. At
1.95 V 0 C one sample of each draw of code 4 failed to simulate, so code 4
counts as failing there. Its nominal SNM is 91.2 mV, which would leave about
30 mV.

A code searched at one point holds at another when it is no higher than the
highest holding code there. A search costs about one code step of margin.
The code searched at 0 mV still holds at 50 mV at every point of the grid, so
aging up to 50 mV after a search needs no new search while the supply and
temperature stay where they were. The smallest margin after aging is at
1.4 V 85 C, where the code searched fresh (5) has 49.8 mV at 50 mV.

## 5. Window and re-search rule

A code holds where the supply and temperature fall after the search, because
the SNM at a fixed code rises as either falls. It fails where they rise. The
code searched at 1.4 V 0 C (code 6) holds only at 1.4 V 0 C and 1.4 V 27 C.
The code searched at 1.95 V 0 C (code 2) holds at 1.4 V 85 C and everywhere
else except 1.85 V 85 C and 1.95 V 85 C.

Over the grid's own spacings, every code searched at either shift holds at
every point within 0.1 V and 30 C of its search point, and the same bound on
rises alone leaves falls unlimited. The 0.1 V step exists only between 1.85
and 1.95 V. Elsewhere the supply step is 0.15 V, and a 0.15 V rise fails at
1.4, 1.55 and 1.7 V. Between grid points, linear interpolation of the
measured mean - 4 sigma puts the limit of a supply rise at about 0.05 V for
code 5 searched at 1.4 V 85 C (49.8 mV at 1.4 V, 21.9 mV at 1.55 V) and
0.10 V for code 6 searched at 1.4 V 0 C. For temperature, the limit is about
50 C for code 6 searched at 1.4 V 0 C (48.9 mV at 27 C, 38.0 mV at 55 C).

Two further runs off the grid confirm the supply limit. With code 5 forced at
85 C and 50 mV, mean - 4 sigma is 40.4 mV at 1.45 V and 31.3 mV at 1.5 V
(40 samples each, sigma 15.9 mV). They are kept as
`build/drift/check_code5_1.45V_85C` and `check_code5_1.5V_85C` and were made
outside `make drift` with the following command (and `vdd=1.5`).

```
SIGNOFF_FORCE_CODE=5 signoff sim tools/crossings.toml hs_snm --corner sf --samples 40 -j 1 \
    --out build/drift/check_code5_1.45V_85C --at vdd=1.45 --at temp=85 --at dvt_age=0.05
```

The tester must therefore search again when either of the following has
happened since the last search:

- the supply has risen by more than 0.05 V;
- the temperature has risen by more than 30 C.

A fall of supply or temperature and aging up to 50 mV need no new search.
The temperature bound is the largest rise tested on the grid. The supply
bound is the confirmed limit at 1.4 V 85 C and leaves no margin there, so a
tester with a coarser supply setting should search at each supply it uses. Where the application allows it, a
search at the highest supply and temperature of use gives a code that holds at
every lower supply and temperature.

## 6. Monitor at the grid's corners

The transient monitor (`monitor` bench, with the d_cosim controller) ran at
the four corners of the grid. Its final codes agree with the replica picks of
section 3 at every corner and shift.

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
in `doc/failures/hs_snm_gmin_fallback.md`.

The grid covers sf only. The other corners pick codes 7 (ss, fs), 0 (ff) and
3 (tt) in the sign-off run, and were not swept. The write margin was not
rerun over the grid, because it is set at code 0, which every search can
reach, and holds at ss, fs and ff at 1.4 V (see `doc/crossings.md`).
Supplies between grid points were not simulated except as stated in
section 5.
