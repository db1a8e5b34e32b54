# Failure model of half-select and write

## 1. Description

The model predicts the half-select static noise margin (HS-SNM) and the write
margin of the 8T cell as functions of the write-wordline (WWL) level and the
aging shift, their mismatch sigma, and from these the failure probability of a
bit and the yield of a memory. It lives in `model/failure_model.py` (numpy and
scipy) and takes every parameter from transistor runs that the `model` bench
(`benches/model.py`) makes at the corner it is judged at. The bench then
compares the model with a transistor butterfly at a point that no fit used.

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
central difference. dM/dL is the slope of the held lobe's surface for HS-SNM
and exactly 1 for the write margin. The driver's pull-up and its seven shunt
legs are moved the same way at every code. The threshold sigmas come from the
project's mismatch table (`doc/tables/mismatch.csv`, 40 kit mismatch samples a
size at tt). A size that the table lacks (the long shunt legs) is scaled by
1/sqrt(W L) from the row of the nearest length.

### 2.3 Failure and yield

A half-selected cell fails below 40 mV of HS-SNM and a write fails below
50 mV of write margin, the limits that the locked mean - 4 sigma rows guard.
With Gaussian margins,

    p_hs  = Phi((40 mV - mu_hs) / sigma_hs)
    p_wm  = Phi((50 mV - mu_wm) / sigma_wm)
    p_bit = 1 - (1 - p_hs) (1 - p_wm)
    Y(N)  = (1 - p_bit)^N

HS-SNM is taken at the code that the replica row picks at 50 mV. The write
margin is taken at code 0, the lowest level that a search can reach and the
one that the write-margin row judges. yield_16kbit is Y(16,384) at the
corner's own supply (1.4 V at ss, fs and sf).

### 2.4 Lowest supply

vmin is the lowest supply at typical (tt, 27 C, 50 mV) at which the model's
272-bit macro (256 core and 16 replica cells) still passes the pattern with a
yield of at least 99 %, each bit judged by the criteria of section 2.3 at the
code that the replica row picks at that supply. This leaves a bit at most
3.7e-5 of failure, 3.96 sigmas of a Gaussian bit, close to the 4 sigmas that
the locked rows ask of each margin. The bench repeats the replica pick and the
fits at 1.0, 1.1, 1.2, 1.3, 1.4, 1.6 and 1.8 V, takes at each supply the
slack of the bit in sigmas (-Phi^-1(p_bit) - 3.96), and interpolates linearly
where the slack last crosses zero going down. Only the cell margins are
modelled, so the periphery's own limit at low supply is not in vmin.

### 2.5 Aging rate

The shift of a holding device under static stress follows the power law of
Low-Voltage Aging-Tolerant SRAM Designs, section 3.2.1 (equation 3.1):

    dVth(t) = K_DC * t^n

The thesis gives the form but no value of K_DC or n for this process, so
both are assumed: n = 1/6, the reaction-diffusion exponent, and K_DC such
that the shift reaches the specification's 50 mV after ten years of static
stress (a cell holding one value for its life, so the prefactor of the
thesis's equation 3.2 is 1). The shift that costs the held lobe one code step
at the picked code is

    ds_step = (SNM(L(code - 1), s) - SNM(L(code), s)) / (-dSNM/ds)

and the time for the shift to grow by ds_step is shortest from a fresh cell,

    t_step = 10 years * (ds_step / 50 mV)^6

The bench prints both (step_shift_mv and search_interval_years).

## 3. Fit plan

Each corner takes three ngspice sessions, and typical repeats them at each
supply of section 2.4. The sessions and their runs are listed below.

| Session | Circuit                                   | Runs                                                              |
|---------|-------------------------------------------|-------------------------------------------------------------------|
| pick    | hs_snm's deck: replica row, detector, core cell and driver | DC disturbs at codes 7, 6, ... at 50 mV; butterfly of the core cell at the pick (the comparison) |
| cell    | core cell and its driver                  | driver level at codes 0 to 7 with each driver device moved; butterflies at codes 0 to 7 at 0 and 100 mV; twelve moved-device butterflies at the pick at each shift |
| write   | wm's deck: code-0 driver, column I/O and cell | coarse and fine DC sweeps of the flip at 0 and 100 mV; twelve moved-device WWL ramps through the flip at each shift |

The 50 mV shift is never a fit point, so the comparison butterfly at the
replica's pick and 50 mV is a point that the fit did not see. The write
sensitivities come from 400 ns ramps over 80 mV rather than fine DC sweeps. A
ramp lags the DC fold by about the same amount in every run, so the
differences hold, and the flip itself comes from the DC sweeps as in the wm
bench. At sf the write session took 34 s with DC sweeps for the
sensitivities and 9 s with ramps, and the write-margin sigma moved from 20.0
to 19.7 mV.

## 4. Assumptions

- Margins are Gaussian in the tail. The 1,000-sample check (section 6) tests
  the mean, sigma and 0.1 % quantile, not the tail at 6 sigma and beyond that
  the yield figures reach.
- Threshold mismatch is the only mismatch, and its draws are independent. The
  kit's mismatch also moves other parameters, which the threshold sigma of the
  table absorbs only near threshold.
- The column's write driver, precharge and the read port add nothing to the
  spread of either margin.
- HS-SNM is taken at the replica's pick with nominal devices. With mismatch,
  the weakest of the 16 replica cells sets each sample's pick, which moves it
  down by a code or two from the nominal one at sf, so the model's HS-SNM at
  the nominal pick is lower than the mean over samples.
- The aging-rate constants of section 2.5 are assumptions, not kit or
  measured data.

## 5. Results

The figures below come from the model bench in the CI run of commit 458cf46
(`.ci/run` on a clean clone, `signoff run signoff/sram.toml`, one run a
corner), fitted to schematic runs. The transistor SNM is the
butterfly at the replica's pick with nominal devices and a 50 mV shift, and
the model SNM is the model at the same level and shift. The CPU column is the
bench's own `cpu_s`, the ngspice sessions that it starts, and at tt includes
the six further supplies of the vmin search. The same figures came from
single `signoff sim` runs of commit 795b951, at 92 s of CPU at tt and 15 to
17 s at each other corner. These runs came before the controller's guard
step. With it, the CI run of commit b8531fc takes every figure one code lower
(codes 2, 6, 0, 6 and 3) and gives the table of the datasheet's section 11.

| Corner | Code | Level (V) | Transistor SNM (mV) | Model SNM (mV) | hs_error_mv | HS sigma (mV) | WM code 0 (mV) | WM sigma (mV) | yield_16kbit | CPU (s) |
|--------|------|-----------|---------------------|----------------|-------------|---------------|----------------|---------------|--------------|---------|
| tt     | 3    | 1.635     | 196.29              | 195.70         | 0.59        | 15.96         | 514.1          | 20.1          | 1.00000000   | 101.6   |
| ss     | 7    | 1.400     | 200.71              | 200.99         | 0.29        | 14.74         | 245.0          | 21.2          | 1.00000000   | 13.2    |
| ff     | 0    | 1.705     | 183.63              | 183.65         | 0.01        | 16.17         | 660.1          | 20.6          | 1.00000000   | 19.0    |
| fs     | 7    | 1.400     | 264.81              | 264.87         | 0.06        | 14.98         | 222.3          | 19.3          | 1.00000000   | 13.6    |
| sf     | 4    | 1.309     | 128.08              | 127.88         | 0.20        | 15.38         | 421.1          | 19.9          | 0.99990934   | 12.8    |

Every corner meets the 15 mV limit of model_hs_snm, with 0.59 mV at worst
(tt), and the largest misfit of a lobe surface at its own fit points is
0.35 mV (fs). The yield at sf is set by the half-select case (5.5e-9 a bit at
code 4). Where the yield is printed as 1, its shortfall is below 1e-14. At ss the model's write
margin at code 0 (245.0 mV, sigma 21.2 mV) matches the wm row's 200-sample
figures of the CI run (243.4 mV, 22.2 mV).

vmin at typical is 1.112 V. The slack of a bit, in sigmas beyond the 3.96 of
the 99 % budget, is given below for each supply of the search. Below 1.2 V
the write at code 0 sets it, and the half-select slack at the pick never
comes near it.

| Supply (V) | 1.0   | 1.1   | 1.2  | 1.3   | 1.4   | 1.6  | 1.8   |
|------------|-------|-------|------|-------|-------|------|-------|
| Slack      | -4.64 | -0.42 | 3.03 | 36.04 | 36.04 | 3.65 | 36.04 |

A slack of 36.04 is a bit whose failure is too rare to resolve (40 sigmas).

## 6. Check against 1,000 samples

`make model_check` compares the model with 1,000 transistor samples of the
hs_snm bench at sf and of the wm bench at ss, and its record is
`doc/model_check.md`. Weighted by the codes that the samples' own replica rows
picked, the model's HS-SNM mean is within 0.4 mV of the transistors' (145.5
against 145.1 mV), and its write-margin mean within 0.1 mV (245.0 against
244.9 mV). Both sigmas are low, by 8 % (15.8 against 17.2 mV) and 10 %
(21.2 against 23.4 mV), so the model's tail probabilities are optimistic.
The table's threshold sigmas come from 40 samples a size, which alone leaves
about 11 % of uncertainty in each, and the kit's mismatch is not all in the
threshold. No sample of either run fell below its limit.

At the nominal pick (code 4) the model's mean is 17 mV below the samples'
mean, because 958 of the 1,000 replica rows picked code 3. The model takes
the pick of nominal devices, so its HS-SNM, failure probability and yield at
sf are conservative by about one code step.

## 7. Search interval from aging

At the assumed rate of section 2.5 the shift that costs one code step, and
the time for a fresh part to age by it, are given below for each corner.

| Corner | Step shift (mV) | Time from a fresh part (years) |
|--------|-----------------|--------------------------------|
| tt     | 50.2            | 10.3                           |
| ss     | 54.2            | 16.2                           |
| ff     | 42.5            | 3.8                            |
| fs     | 34.7            | 1.1                            |
| sf     | 38.2            | 2.0                            |

At sf, the half-select corner, one code step of margin (17.4 mV at code 4)
is lost to 38.2 mV of shift, which the assumed law reaches 2.0 years after a
search on a fresh part. A later step takes far longer, since the law slows
with time (50 to 88 mV takes 290 years more). The shortest figure, 1.1 years
at fs, belongs to a corner that keeps 203 mV of mean - 4 sigma at code 7, so
a step there costs nothing that the rows judge. A part that stays powered
for more than two years without a search should therefore be searched
again. With the guard step the code at sf is 3, where the CI run of commit
b8531fc gives 36.7 mV of shift for a step and 1.57 years, and the datasheet
asks for a search at least every 18 months. The figure rests on the assumed K_DC and n, not on kit or measured
aging data.
