# Failure model of half-select and write

## 1. Description

The model predicts the half-select static noise margin (HS-SNM) and the write
margin of the 8T cell as functions of the write-wordline (WWL) level and the
aging shift, their mismatch sigma, the code that a mismatched replica row
picks, and from these the failure probability of a bit and the yield of a
memory. It lives in `model/failure_model.py` (numpy and scipy) and takes every
parameter from transistor runs that the `model` bench (`benches/model.py`)
makes at the corner it is judged at.

Three comparisons with transistors can fail the model. The bench compares its
nominal HS-SNM with a transistor butterfly at a level and a shift that no fit
run used (`hs_error_mv`), and its held lobe at its own 4-sigma point with a
transistor butterfly at that point (`hs_tail_error_mv`). A goal at each corner
compares its mean - 4 sigma with that of the locked hs_snm rows' 200 samples.

The figures below are model figures unless a table says otherwise. The
transistor runs behind them simulate the schematic.

## 2. Equations

### 2.1 Margins

Each lobe of the butterfly is fitted by least squares as a surface that is
quadratic in the level L and linear in the shift s, with a cross term:

    SNM_lobe(L, s) = sum over i = 0..2, j = 0..1 of c_ij * L^i * s^j

The core cell holds 1 and is aged for 1, so its Q-high lobe (the held lobe)
shrinks with the shift while the other lobe grows. The model's HS-SNM is the
smaller of the two surfaces, as the hs_snm bench takes the smaller lobe.

The write flip voltage V_flip(s) is the WWL at which the column's write driver
flips a cell that is aged for the value written into it. It is linear between
the fit shifts, and the write margin at a code is

    WM(code, s) = L(code) - V_flip(s)

where L(code) is the core driver's DC level at that code.

### 2.2 Mismatch

The sigma of a margin M is the root-sum-square of its sensitivities to the
threshold of each device, each times the kit's threshold sigma for that
device's size:

    sigma_M^2 = sum over latch devices i of (dM/dVth_i * sigma_Vth,i)^2 + (dM/dL * sigma_L)^2
    sigma_L^2 = sum over driver devices j of (dL/dVth_j * sigma_Vth,j)^2

The six latch devices (two pull-ups, two pull-downs, two pass gates) are moved
one at a time by +/-10 mV of |Vth| through their delvto, and dM/dVth_i is the
central difference. The HS-SNM sensitivities are taken at codes 0, 3 and 7 and
are linear in level between them; against every code, this moved no sigma at
sf by more than 0.01 mV (model bench at sf, schematic, commit 4ff8894 with
every code in a copy). dM/dL is the slope of the held lobe's surface for
HS-SNM and exactly 1 for the write margin. The driver's pull-up and its seven
shunt legs are moved the same way at every code. The threshold sigmas come
from the project's mismatch table (`doc/tables/mismatch.csv`, 40 kit mismatch
samples a size at tt). A size that the table lacks (the long shunt legs, the
replica's wide pass gates) is scaled by 1/sqrt(W L) from the row of the
nearest length.

### 2.3 Replica pick

The search steps down from code 7 and stops at the first code at which no
cell of the 16-cell replica row flips. Each replica cell flips where the
replica WWL passes its own trip level T, Gaussian about the nominal trip T0
with sigma_T from its latch sensitivities as in section 2.2. The replica
driver's level error e (sigma_L at that code) is common to the whole row, so
the chance that the row clears code c is

    P_clear(c) = E_e[ Phi((T0 - L(c) - e) / sigma_T)^16 ]

which the model sums over 40 Gauss-Hermite points of e. The pick is c with
probability P_clear(c) - P_clear(c + 1) (P_clear(8) = 0, and code 0 takes the
rest), and the controller's guard step moves each pick down by one code,
floored at 0. The HS-SNM of a part is then a mixture over the codes k with
these weights w_k:

    mu_hs      = sum over k of w_k mu_k
    sigma_hs^2 = sum over k of w_k (sigma_k^2 + mu_k^2) - mu_hs^2

mu_hs - 4 sigma_hs is the figure that the comparison with the hs_snm rows
takes. Most replica rows at sf pick one code below the nominal pick, so a
model at the nominal pick alone sits a code step (about 17 mV) low there.

### 2.4 Failure and yield

A half-selected cell fails below 40 mV of HS-SNM and a write fails below
50 mV of write margin, the limits that the locked mean - 4 sigma rows guard.
With Gaussian margins at each code,

    p_hs  = sum over k of w_k Phi((40 mV - mu_k) / sigma_k)
    p_wm  = Phi((50 mV - mu_wm) / sigma_wm)
    p_bit = 1 - (1 - p_hs) (1 - p_wm)
    Y(N)  = (1 - p_bit)^N

The write margin is taken at code 0, the lowest level that a search can reach
and the one that the write-margin row judges. yield_16kbit is Y(16,384) at
the corner's own supply (1.4 V at ss, fs and sf).

### 2.5 Lowest supply

vmin is the lowest supply at typical (tt, 27 C, 50 mV) at which the model's
272-bit macro (256 core and 16 replica cells) still passes the pattern with a
yield of at least 99 %, each bit judged by the criteria of section 2.4 over
the codes that the replica row picks at that supply. This leaves a bit at
most 3.7e-5 of failure, 3.96 sigmas of a Gaussian bit, close to the 4 sigmas
that the locked rows ask of each margin. The bench repeats the replica pick
and the fits at 1.0, 1.1, 1.2, 1.3, 1.4, 1.6 and 1.8 V, takes at each supply
the slack of the bit in sigmas (-Phi^-1(p_bit) - 3.96), and interpolates
linearly where the slack last crosses zero going down.

vmin covers the cells' half-select and code-0 write tails only. The read
sense, the decoders, the controller and the timing are not in the model, and
no whole-macro run below 1.4 V is part of the sign-off.

For the two-phase write (datasheet section 13) the bench takes the same bit
criteria with the write at full level, where phase II ends every write, and
the half-select of phase I at the replica's picks, since phase II with its
0-side bitline low keeps far more margin (section 13.2 of the datasheet). It
uses the fits of the same supplies and prints each supply's slack as
`slack_tpw_*` and, where the supplies bracket the crossing, `vmin_tpw_v`.
The model does not cover the time that phase II needs.

### 2.6 Aging rate

The shift of a holding device under static stress follows the power law of
Low-Voltage Aging-Tolerant SRAM Designs, section 3.2.1 (equation 3.1):

    dVth(t) = K_DC * t^n

The thesis gives the form but no value of K_DC or n for this process, so
both are assumed: n = 1/6, the reaction-diffusion exponent, and K_DC such
that the shift reaches the specification's 50 mV after ten years of static
stress (a cell holding one value for its life, so the prefactor of the
thesis's equation 3.2 is 1). The shift that costs the held lobe one code step
at the nominal pick's code is

    ds_step = (SNM(L(code - 1), s) - SNM(L(code), s)) / (-dSNM/ds)

and the time for the shift to grow by ds_step is shortest from a fresh cell,

    t_step = 10 years * (ds_step / 50 mV)^6

The bench prints both (step_shift_mv and search_interval_years).

## 3. Fit plan and comparisons

### 3.1 Sessions

Each corner takes five ngspice sessions, and typical repeats the first four
at each supply of section 2.5. The sessions and their runs are listed below.

| Session | Circuit                                   | Runs                                                              |
|---------|-------------------------------------------|-------------------------------------------------------------------|
| pick    | hs_snm's deck: replica row, detector, core cell and driver | DC disturbs at codes 7, 6, ... at 50 mV; butterfly of the core cell at the pick less the guard step |
| replica | one replica cell, aged for 0, on a WWL source, bitlines held high | coarse and fine DC sweeps of the trip at 50 mV; a 400 ns ramp through it; twelve moved-device ramps |
| cell    | core cell and its driver                  | driver level at codes 0 to 7 with each driver device moved; butterflies at codes 0 to 7 at 0 and 100 mV; twelve moved-device butterflies at codes 0, 3 and 7 at each shift |
| write   | wm's deck: code-0 driver, column I/O and cell | coarse and fine DC sweeps of the flip at 0 and 100 mV; twelve moved-device WWL ramps through the flip at each shift |
| compare | core cell on a WWL source                 | butterfly at the comparison level and 50 mV; butterfly at the model's 4-sigma point |

Every butterfly, in the pick, cell and compare sessions, is the hs_snm
bench's static one: each forced node rises over 1 ms and is read at 350 even
steps, within 0.19 mV of DC sweeps of the same points at every corner (row
hs_snm_static). The model is fitted to those butterflies and compared with
them.

Past the trip, a replica cell with both bitlines high sits near a single
state with both nodes at mid-supply, where DC sweeps needed gmin stepping at
ff and fs, so the replica's sensitivities come from ramps. A ramp lags the DC
fold by about the same amount in every run (2.7 to 19.9 mV over the corners,
printed as replica_ramp_lag_mv), so the differences hold. The write
sensitivities come from ramps for the same reason of cost (at sf the write
session took 34 s with DC sweeps and 9 s with ramps, and the write-margin
sigma moved from 20.0 to 19.7 mV).

The bench also prints pick_model, the code whose level lies just below the
nominal trip. At every corner it equals the pick of the transistor session.

### 3.2 Comparisons

The comparison level lies halfway between the levels of the nominal pick's
code and the next code up (codes 6 and 7 at code 7), and the shift is 50 mV,
between the fit shifts of 0 and 100 mV. No fit run used that point.

- `hs_error_mv` (the locked row model_hs_snm, 15 mV at most) is the model's
  nominal HS-SNM there against the transistor butterfly.
- `hs_tail_error_mv` (project row model_hs_tail, 15 mV at most) is the held
  lobe at the model's 4-sigma point against a transistor butterfly at that
  point. The point moves each latch threshold by d_i = -4 sigma_i^2 s_i /
  sigma_M and the level by the same rule, where s_i are the model's
  sensitivities and sigma_M their root-sum-square; the model puts the lobe
  at mu - 4 sigma_M there.
- The goals model_m4s_error_CORNER_mv hold the model's mu_hs - 4 sigma_hs
  (section 2.3) within 15 mV of the locked hs_snm rows' mean - 4 sigma over
  200 samples, at each corner. The design target is 8 mV. The goals are
  formulas of both rows' figures, so they add no run.

A sample of the model bench's own could not stand in for the 200-sample rows:
inside 3 minutes a corner (about 60 samples) mean - 4 sigma scatters by about
7 mV, so a correct model would fail at one corner in six.

The tests in `tests/test_model.py` change the kept sessions of tt and sf
(`tests/cases/model_tt.json` and `model_sf.json`, written by the bench and
copied by `make model_cases`, here on commit 2318cbe) and read the figures
that the bench would print. The goal error sets them against the hs_snm
rows at tt and sf (200 samples, the CI run of commit 0c14eb7, whose circuits
are those of commit 2318cbe). Their results against the limit of 15 mV are
given below.

| Change to the model                        | hs_error_mv (tt / sf) | hs_tail_error_mv | Goal error      |
|--------------------------------------------|-----------------------|------------------|-----------------|
| None                                       | 0.41 / 0.34           | 0.29 / 0.06      | -1.55 / +1.39   |
| Both lobes 30 mV high                      | 29.59 / 29.66         | 29.71 / 29.94    | +28.45 / +31.39 |
| Every sensitivity halved (sigma halved)    | 0.41 / 0.34           | 31.15 / 31.41    | +24.46 / +30.42 |
| Every threshold sigma halved               | 0.41 / 0.34           | 0.29 / 0.06      | +34.34 / +28.13 |

A mean 30 mV off fails all three. A sigma halved through the sensitivities
fails the tail comparison and the goal; the nominal comparison holds no sigma
and cannot see it. A sigma halved through the kit's threshold sigmas fails
only the goal, since the tail point tests the sensitivities, and only the
200-sample rows test the kit's mismatch itself.

## 4. Assumptions

- Margins are Gaussian in the tail at each code. The 1,000-sample check
  (section 6) tests the mean, sigma and 0.1 % quantile, not the tail at 6
  sigma and beyond that the yield figures reach.
- Threshold mismatch is the only mismatch, and its draws are independent. The
  kit's mismatch also moves other parameters, which the threshold sigma of the
  table absorbs only near threshold.
- The column's write driver, precharge and the read port add nothing to the
  spread of either margin.
- A replica cell trips at its DC fold. The pick session's 50 ns disturbs
  need a little more, so the model's picks lean slightly low.
- The detector's own offset adds nothing, since a flipping replica cell
  swings rail to rail.
- The aging-rate constants of section 2.6 are assumptions, not kit or
  measured data.

## 5. Results

The figures below come from the model bench in the CI run of commit
0c14eb7, one run a corner, fitted to schematic runs with static butterflies,
with the replica's reset device in its replica session. The CPU column is the
bench's own `cpu_s`, the ngspice sessions that it starts, and at tt includes
the six further supplies of the vmin search.

The first table gives the replica's trip and the codes that its mismatch
spreads the pick over, less the guard step.

| Corner | Nominal pick | Trip (V) | Trip sigma (mV) | Ramp lag (mV) | Code shares after the guard step |
|--------|--------------|----------|-----------------|---------------|----------------------------------|
| tt     | 3            | 1.6675   | 13.89           | 3.85          | 2: 84.5 %, 1: 15.5 %             |
| ss     | 7            | 1.4769   | 13.72           | 19.42         | 6: 100 %                         |
| ff     | 0            | 1.7064   | 13.54           | 2.65          | 0: 100 %                         |
| fs     | 7            | 1.5909   | 13.98           | 7.02          | 6: 100 %                         |
| sf     | 4            | 1.3167   | 14.35           | 7.68          | 2: 89.4 %, 1: 10.2 %, 3: 0.4 %, 0: 0.01 % |

The second table gives the comparisons. Transistor and model SNM are at the
comparison level and 50 mV; the tail columns are the held lobe at the
model's 4-sigma point.

| Corner | Level (V) | Transistor SNM (mV) | Model SNM (mV) | hs_error_mv | Transistor tail (mV) | Model tail (mV) | hs_tail_error_mv |
|--------|-----------|---------------------|----------------|-------------|----------------------|-----------------|------------------|
| tt     | 1.6165    | 205.77              | 205.35         | 0.41        | 142.38               | 142.09          | 0.29             |
| ss     | 1.3819    | 188.54              | 188.40         | 0.14        | 125.71               | 126.00          | 0.30             |
| ff     | 1.7195    | 172.98              | 172.62         | 0.35        | 108.31               | 108.22          | 0.09             |
| fs     | 1.3859    | 268.07              | 267.64         | 0.42        | 207.24               | 207.39          | 0.15             |
| sf     | 1.2951    | 128.51              | 128.17         | 0.34        | 65.05                | 64.99           | 0.06             |

The third table sets the model's HS-SNM over its picks against the hs_snm
rows (200 samples, schematic, the same CI run), with the goal's error, and
gives the rest of the model's figures.

| Corner | Model mean / sigma (mV) | Model mean - 4 sigma (mV) | Rows' mean - 4 sigma (mV) | Goal error (mV) | WM code 0 (mV) | WM sigma (mV) | yield_16kbit | CPU (s) |
|--------|-------------------------|---------------------------|---------------------------|-----------------|----------------|---------------|--------------|---------|
| tt     | 220.47 / 17.74          | 149.50                    | 151.05                    | -1.55           | 514.1          | 20.1          | 1.00000000   | 128.2   |
| ss     | 199.36 / 15.57          | 137.09                    | 135.51                    | +1.58           | 245.0          | 21.2          | 1.00000000   | 17.8    |
| ff     | 182.06 / 16.08          | 117.72                    | 116.29                    | +1.43           | 660.1          | 20.6          | 1.00000000   | 20.0    |
| fs     | 276.11 / 15.02          | 216.05                    | 214.81                    | +1.24           | 222.3          | 19.3          | 1.00000000   | 17.5    |
| sf     | 155.05 / 16.53          | 88.94                     | 87.55                     | +1.39           | 421.1          | 19.9          | 0.99999997   | 17.3    |

Every corner meets the 8 mV design target, with 1.58 mV at worst (ss). With
the pick of nominal devices alone, the CI run of commit b8531fc (200 ns
butterfly ramps) gave 83.9 mV at sf against the rows' 97.5 mV, 13.6 mV
apart. The largest misfit of a lobe surface at its own fit points is
0.05 mV (ss). Where the yield is printed as 1, its shortfall is below 1e-14;
at sf it is 3e-8. At ss the model's write margin at code 0
(245.0 mV, sigma 21.2 mV) matches the wm row's 200-sample figures of the CI
run (243.4 mV, 22.2 mV).

vmin at typical is 1.112 V. The slack of a bit, in sigmas beyond the 3.96 of
the 99 % budget, is given below for each supply of the search. Below 1.2 V
the write at code 0 sets it, and the half-select slack never comes near it.

| Supply (V) | 1.0   | 1.1   | 1.2  | 1.3   | 1.4   | 1.6   | 1.8   |
|------------|-------|-------|------|-------|-------|-------|-------|
| Slack      | -4.64 | -0.42 | 3.03 | 36.04 | 36.04 | 36.04 | 36.04 |

A slack of 36.04 is a bit whose failure is too rare to resolve (40 sigmas).

With the write at full level (the two-phase write) the slack is 36.04 at
every supply of the search, 1.0 V included, so the model's lowest supply for
that mode lies below 1.0 V, the lowest fit supply, and the bench prints no
`vmin_tpw_v` (model bench at tt, `signoff sim`, on commit a17ad25).

## 6. Check against 1,000 samples

`make model_check` compares the model with 1,000 transistor samples of the
hs_snm bench at sf and of the wm bench at ss, and its record is
`doc/model_check.md` (static butterflies, with the guard step and the
replica's reset device, on commit d36db2d). The samples' own replica rows,
less the guard step, put the core at code 2 in 959, code 1 in 32 and code 3
in 9. Weighted by those codes, the model's HS-SNM mean is within 0.6 mV of
the transistors' (153.9 against 154.4 mV), and its write-margin mean within
0.1 mV (245.0 against 244.9 mV). Both sigmas are low, by 3 % (16.1 against
16.5 mV) and 10 % (21.2 against 23.4 mV), so the model's tail probabilities
are optimistic. The table's threshold sigmas come from 40 samples a size, which
alone leaves about 11 % of uncertainty in each, and the kit's mismatch is
not all in the threshold. No sample of either run fell below its limit.

The model's own pick distribution at sf (section 5) gives code 2 in 89.4 %,
code 1 in 10.2 %, code 3 in 0.4 % and code 0 in 0.01 %. It sends more rows
one code down than the samples did, as a trip at the DC fold would (section
4), and its mean over those codes lies 1.4 mV above the 200-sample row's in
the same CI run (155.1 against 153.7 mV).

## 7. Search interval from aging

At the assumed rate of section 2.6 the shift that costs one code step at the
controller's code (one guard step below the nominal pick), and the time for a
fresh part to age by it, are given below for each corner (model bench in the
CI run of commit 0c14eb7).

| Corner | Code | Step shift (mV) | Time from a fresh part (years) |
|--------|------|-----------------|--------------------------------|
| tt     | 2    | 47.6            | 7.45                           |
| ss     | 6    | 40.6            | 2.85                           |
| ff     | 0    | 42.3            | 3.68                           |
| fs     | 6    | 32.1            | 0.70                           |
| sf     | 3    | 34.0            | 0.98                           |

At sf, the half-select corner, one code step of margin (16.6 mV at code 3)
is lost to 34.0 mV of shift, which the assumed law reaches 0.98 years after
a search on a fresh part. A later step takes far longer, since the law slows
with time (34 to 68 mV takes 62 years more). The shortest figure, 0.70 years
at fs, belongs to a corner that keeps 216 mV of mean - 4 sigma at code 6, so
a step there costs nothing that the rows judge. The datasheet therefore asks
for a search at least every 11 months on a part that stays powered. The
figure rests on the assumed K_DC and n, not on kit or measured aging data.
