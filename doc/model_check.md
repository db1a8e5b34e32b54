# Model check against 1,000 transistor samples

## 1. Runs

The runs below were made by `make model_check` (`tools/model_check.py`) from the schematic, and this page was written on commit d36db2d. The model figures come from the model bench at the same corner, with nominal devices, and the transistor figures from 1,000 seeded mismatch samples of the hs_snm and wm benches at a 50 mV shift. The runs took 4,649 s of CPU in all.

The commands and the commits they ran on were as follows.

| Command | Commit |
|---------|--------|
| `signoff sim signoff/sram.toml hs_snm --corner sf --samples 1000 -j 3 --out build/model_check/hs_snm_sf --at dvt_age=0.05` | d36db2d |
| `signoff sim signoff/sram.toml wm --corner ss --samples 1000 -j 3 --out build/model_check/wm_ss --at dvt_age=0.05` | d36db2d |
| `signoff sim signoff/sram.toml model --corner sf --samples 0 -j 1 --out build/model_check/model_sf` | d36db2d |
| `signoff sim signoff/sram.toml model --corner ss --samples 0 -j 1 --out build/model_check/model_ss` | d36db2d |

## 2. Half-select SNM at sf

The table compares the half-select SNM at sf (1.4 V, 85 C) at the picked code. The model's count below the limit is the expected number of samples, 1,000 times its failure probability.

| Source                                       | Samples | Mean (mV) | Sigma (mV) | 0.1 % quantile  | Below 40 mV    |
|----------------------------------------------|---------|-----------|------------|-----------------|----------------|
| Transistors, every sample at its own pick    |    1000 |     154.4 |       16.5 |           107.5 |              0 |
| Model at the nominal pick (code 3)           |    1000 |     136.9 |       15.8 |            88.1 |        4.3e-07 |
| Model at the samples' own picks              |    1000 |     153.9 |       16.1 |           104.1 |        4.1e-09 |
| Transistors, samples that picked code 3      |       9 |     141.7 |       18.3 |               - |              0 |
| Model at code 3, as many samples             |       9 |     136.9 |       15.8 |            88.1 |        3.8e-09 |

The transistor samples picked their codes as follows: code 1 in 32, code 2 in 959, code 3 in 9. Each sample's replica row has its own draw, and its weakest of 16 cells sets its pick, while the model takes the pick of nominal devices. The model weighted by the samples' own picks therefore shows how much of the difference comes from the pick and how much from the cell. Weighted so, the model's mean is -0.6 mV from the transistors' and its sigma -3 %. No sample fell below the limit, where the model expects 4.1e-09.

## 3. Write margin at ss

The table compares the write margin at ss (1.4 V, 0 C) at code 0, writing into the state that the shift weakened.

| Source                                       | Samples | Mean (mV) | Sigma (mV) | 0.1 % quantile  | Below 50 mV    |
|----------------------------------------------|---------|-----------|------------|-----------------|----------------|
| Transistors                                  |    1000 |     244.9 |       23.4 |           182.8 |              0 |
| Model at code 0                              |    1000 |     245.0 |       21.2 |           179.5 |        1.8e-17 |

The model's mean is +0.0 mV from the transistors' and its sigma -10 %. No sample fell below the limit, where the model expects 1.8e-17.
