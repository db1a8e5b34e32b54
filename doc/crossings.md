# Corner crossings

## 1. Crossings

The locked corners put the slow and skewed corners at 1.4 V and the fast
corner at 1.95 V. The specification's ranges also allow fast transistors hot
at the lowest supply and the kit's passive corners against either transistor
extreme. Each block's shortest bench was run once at these crossings, outside
CI, with `make crossings` (`tools/crossings.py`). The crossing corners are
defined in `tools/crossings.toml`, which includes `signoff/sram.toml` and is
kept out of `signoff/` so that CI does not run it whole.

The crossings are listed in the following table.

| Corner           | Process | VDD (V) | Temperature (C) | Passives | Benches                                   |
|------------------|---------|---------|-----------------|----------|-------------------------------------------|
| ss               | ss      | 1.40    | 0               | high     | wwl_driver, keeper, read, hs_snm, wm, monitor |
| ff_low_supply    | ff      | 1.40    | 85              | low      | wwl_driver, keeper, read, hs_snm, wm, monitor |
| sf               | sf      | 1.40    | 85              | typical  | hs_snm, monitor                           |
| fs               | fs      | 1.40    | 0               | typical  | wm, pattern                               |
| ff_passives_high | ff      | 1.95    | 85              | high     | wwl_driver, keeper, read                  |
| ss_passives_low  | ss      | 1.40    | 0               | low      | wwl_driver, keeper, read                  |

Benches that age run at a 50 mV shift (`dvt_age = 0.05`). The hs_snm and wm
benches take 40 mismatch samples at each crossing where the locked rows take
200, to keep the run short, so their sigma is known to about 11 %. The
pattern bench ran once, at fs with the 50 mV shift. The command benches took about
1,600 s of CPU, 642 s of it in the pattern run.

## 2. Results

Twenty of the 22 cases pass, and the two monitor cases at ss and
ff_low_supply miss only monitor_code_fall (section 3). The table below is
written by `tools/crossings.py` into `build/crossings/table.md` and copied here
unchanged, from the run of `make crossings` on commit f4170aa, except the
three hs_snm rows. Those were run again on commit 4ff8894, with the
controller's guard step and the static butterfly (`python3 tools/crossings.py
--only ss_hs_snm ff_low_supply_hs_snm sf_hs_snm -j 3`). Each run's name
is its folder under `build/crossings/`. The table says schematic for every
run, but the read and pattern runs simulate the drawn row16, extracted, in
every row of the array, with the other blocks as schematics.
A case passes when every locked or project row that its bench feeds is met
at that crossing and, for a mismatch run, when mean - 4 sigma clears the
locked goal of its bench (40 mV for hs_snm, 50 mV for wm).

| Run | Bench | Corner | Figures | View | Verdict |
|-----|-------|--------|---------|------|---------|
| ss_wwl_driver | wwl_driver | ss | level_code0_v = 1.1483; level_code1_v = 1.1843; level_code2_v = 1.2203; level_code3_v = 1.2561; level_code4_v = 1.292; level_code5_v = 1.3277; level_code6_v = 1.3638; level_code7_v = 1.4; supply_v = 1.4; step_ratio = 1.0074; code7_drop_mv = 0; monotonic = 1 | schematic | pass |
| ss_keeper | keeper | ss | q_low = 1.3999; rbl_low = 1.398; q_hold_min_frac = 0.99995; rbl_hold_min_frac = 0.99856 | schematic | pass |
| ss_read | read | ss | t_read1_ns = 1.3744; t_read0_ns = 2.5426; t_access_ns = 2.5426 | schematic | pass |
| ss_hs_snm | hs_snm, dvt_age 0.05, 40 samples | ss | pick = 7; code = 6; replica_level_v = 1.4; core_level_v = 1.3621..1.3646(sigma 0.000678); snm_mv = 161.02..229.18(sigma 15.8); lobe_q0_mv = 209.28..296.77(sigma 16.8); lobe_q1_mv = 161.02..234.55(sigma 16.6); snm_mv mean = 201.3; snm_mv sigma = 15.8; snm_mv mean - 4 sigma = 137.9 (goal >= 40) | schematic | pass |
| ss_wm | wm, dvt_age 0.05, 40 samples | ss | code0_level_v = 1.1253..1.1645(sigma 0.00848); flip_wwl_v = 0.8624..0.9744(sigma 0.0228); margin_mv = 163.46..286.6(sigma 23.9); margin_mv mean = 238.1; margin_mv sigma = 23.9; margin_mv mean - 4 sigma = 142.4 (goal >= 50) | schematic | pass |
| ss_monitor | monitor | ss | settle_cycles = 1; code_rises = 0; code_0mv = 7; code_25mv = 7; code_50mv = 7; code_fall_steps = 0; numerics_code_steps = 0; rewrite_q_max_v = 0; rewrite_q_max_frac = 0; wbl_mid_disturb_v = 1.3359; wbl_mid_disturb_frac = 0.9542; pick_0mv = 7; pick_25mv = 7; pick_50mv = 7; code_agreement_steps = 0 | schematic | fail (monitor_code_fall) |
| ff_low_supply_wwl_driver | wwl_driver | ff_low_supply | level_code0_v = 1.247; level_code1_v = 1.2651; level_code2_v = 1.2846; level_code3_v = 1.3054; level_code4_v = 1.3274; level_code5_v = 1.3504; level_code6_v = 1.3747; level_code7_v = 1.4; supply_v = 1.4; step_ratio = 1.1564; code7_drop_mv = 0.001; monotonic = 1 | schematic | pass |
| ff_low_supply_keeper | keeper | ff_low_supply | q_low = 1.3998; rbl_low = 1.3994; q_hold_min_frac = 0.99987; rbl_hold_min_frac = 0.99954 | schematic | pass |
| ff_low_supply_read | read | ff_low_supply | t_read1_ns = 0.7325; t_read0_ns = 1.4616; t_access_ns = 1.4616 | schematic | pass |
| ff_low_supply_hs_snm | hs_snm, dvt_age 0.05, 40 samples | ff_low_supply | pick = 6..7(sigma 0.504); code = 5..6(sigma 0.504); replica_level_v = 1.3742..1.4(sigma 0.0128); core_level_v = 1.3492..1.375(sigma 0.0122); snm_mv = 127.73..205.71(sigma 17.1); lobe_q0_mv = 173.8..259.26(sigma 18.3); lobe_q1_mv = 127.73..212.71(sigma 18); snm_mv mean = 175.2; snm_mv sigma = 17.1; snm_mv mean - 4 sigma = 106.8 (goal >= 40) | schematic | pass |
| ff_low_supply_wm | wm, dvt_age 0.05, 40 samples | ff_low_supply | code0_level_v = 1.2424..1.2509(sigma 0.00184); flip_wwl_v = 0.8533..0.9603(sigma 0.0223); margin_mv = 284.52..394.5(sigma 22.3); margin_mv mean = 350.7; margin_mv sigma = 22.3; margin_mv mean - 4 sigma = 261.6 (goal >= 50) | schematic | pass |
| ff_low_supply_monitor | monitor | ff_low_supply | settle_cycles = 1; code_rises = 0; code_0mv = 7; code_25mv = 7; code_50mv = 7; code_fall_steps = 0; numerics_code_steps = 0; rewrite_q_max_v = 0.0017; rewrite_q_max_frac = 0.0012; wbl_mid_disturb_v = 1.3549; wbl_mid_disturb_frac = 0.9678; pick_0mv = 7; pick_25mv = 7; pick_50mv = 7; code_agreement_steps = 0 | schematic | fail (monitor_code_fall) |
| sf_hs_snm | hs_snm, dvt_age 0.05, 40 samples | sf | pick = 3; code = 2; replica_level_v = 1.2752..1.2846(sigma 0.00205); core_level_v = 1.2475..1.2575(sigma 0.00258); snm_mv = 115.91..183.28(sigma 16); lobe_q0_mv = 163.93..252.92(sigma 16.7); lobe_q1_mv = 115.91..189.46(sigma 16.8); snm_mv mean = 156.0; snm_mv sigma = 16.0; snm_mv mean - 4 sigma = 91.9 (goal >= 40) | schematic | pass |
| sf_monitor | monitor | sf | settle_cycles = 7; code_rises = 0; code_0mv = 5; code_25mv = 4; code_50mv = 4; code_fall_steps = 1; numerics_code_steps = 0; rewrite_q_max_v = 0.0011; rewrite_q_max_frac = 0.0008; wbl_mid_disturb_v = 1.3486; wbl_mid_disturb_frac = 0.9633; pick_0mv = 5; pick_25mv = 4; pick_50mv = 4; code_agreement_steps = 0 | schematic | pass |
| fs_wm | wm, dvt_age 0.05, 40 samples | fs | code0_level_v = 1.2165..1.2304(sigma 0.00301); flip_wwl_v = 0.9623..1.0703(sigma 0.0222); margin_mv = 150.2..263.13(sigma 22.3); margin_mv mean = 217.1; margin_mv sigma = 22.3; margin_mv mean - 4 sigma = 127.9 (goal >= 50) | schematic | pass |
| fs_pattern | pattern, dvt_age 0.05 | fs | code = 7; bits = 272; errors = 0 | schematic | pass |
| ff_passives_high_wwl_driver | wwl_driver | ff_passives_high | level_code0_v = 1.7049; level_code1_v = 1.7341; level_code2_v = 1.7656; level_code3_v = 1.799; level_code4_v = 1.8343; level_code5_v = 1.8711; level_code6_v = 1.9098; level_code7_v = 1.95; supply_v = 1.95; step_ratio = 1.1473; code7_drop_mv = 0; monotonic = 1 | schematic | pass |
| ff_passives_high_keeper | keeper | ff_passives_high | q_low = 1.9499; rbl_low = 1.9498; q_hold_min_frac = 0.99996; rbl_hold_min_frac = 0.99991 | schematic | pass |
| ff_passives_high_read | read | ff_passives_high | t_read1_ns = 0.4297; t_read0_ns = 0.8056; t_access_ns = 0.8056 | schematic | pass |
| ss_passives_low_wwl_driver | wwl_driver | ss_passives_low | level_code0_v = 1.1483; level_code1_v = 1.1843; level_code2_v = 1.2203; level_code3_v = 1.2561; level_code4_v = 1.292; level_code5_v = 1.3277; level_code6_v = 1.3638; level_code7_v = 1.4; supply_v = 1.4; step_ratio = 1.0074; code7_drop_mv = 0; monotonic = 1 | schematic | pass |
| ss_passives_low_keeper | keeper | ss_passives_low | q_low = 1.3999; rbl_low = 1.398; q_hold_min_frac = 0.99995; rbl_hold_min_frac = 0.99856 | schematic | pass |
| ss_passives_low_read | read | ss_passives_low | t_read1_ns = 1.3744; t_read0_ns = 2.5426; t_access_ns = 2.5426 | schematic | pass |

The runs were made by these commands, from the project's root.

```
signoff sim tools/crossings.toml wwl_driver --corner ss --samples 0 -j 1 --out build/crossings/ss_wwl_driver
signoff sim tools/crossings.toml keeper --corner ss --samples 0 -j 1 --out build/crossings/ss_keeper
signoff sim tools/crossings.toml read --corner ss --samples 0 -j 1 --out build/crossings/ss_read
signoff sim tools/crossings.toml hs_snm --corner ss --samples 40 -j 1 --out build/crossings/ss_hs_snm --at dvt_age=0.05
signoff sim tools/crossings.toml wm --corner ss --samples 40 -j 1 --out build/crossings/ss_wm --at dvt_age=0.05
signoff sim tools/crossings.toml monitor --corner ss --samples 0 -j 1 --out build/crossings/ss_monitor
signoff sim tools/crossings.toml wwl_driver --corner ff_low_supply --samples 0 -j 1 --out build/crossings/ff_low_supply_wwl_driver
signoff sim tools/crossings.toml keeper --corner ff_low_supply --samples 0 -j 1 --out build/crossings/ff_low_supply_keeper
signoff sim tools/crossings.toml read --corner ff_low_supply --samples 0 -j 1 --out build/crossings/ff_low_supply_read
signoff sim tools/crossings.toml hs_snm --corner ff_low_supply --samples 40 -j 1 --out build/crossings/ff_low_supply_hs_snm --at dvt_age=0.05
signoff sim tools/crossings.toml wm --corner ff_low_supply --samples 40 -j 1 --out build/crossings/ff_low_supply_wm --at dvt_age=0.05
signoff sim tools/crossings.toml monitor --corner ff_low_supply --samples 0 -j 1 --out build/crossings/ff_low_supply_monitor
signoff sim tools/crossings.toml hs_snm --corner sf --samples 40 -j 1 --out build/crossings/sf_hs_snm --at dvt_age=0.05
signoff sim tools/crossings.toml monitor --corner sf --samples 0 -j 1 --out build/crossings/sf_monitor
signoff sim tools/crossings.toml wm --corner fs --samples 40 -j 1 --out build/crossings/fs_wm --at dvt_age=0.05
signoff sim tools/crossings.toml pattern --corner fs --samples 0 -j 1 --out build/crossings/fs_pattern --at dvt_age=0.05
signoff sim tools/crossings.toml wwl_driver --corner ff_passives_high --samples 0 -j 1 --out build/crossings/ff_passives_high_wwl_driver
signoff sim tools/crossings.toml keeper --corner ff_passives_high --samples 0 -j 1 --out build/crossings/ff_passives_high_keeper
signoff sim tools/crossings.toml read --corner ff_passives_high --samples 0 -j 1 --out build/crossings/ff_passives_high_read
signoff sim tools/crossings.toml wwl_driver --corner ss_passives_low --samples 0 -j 1 --out build/crossings/ss_passives_low_wwl_driver
signoff sim tools/crossings.toml keeper --corner ss_passives_low --samples 0 -j 1 --out build/crossings/ss_passives_low_keeper
signoff sim tools/crossings.toml read --corner ss_passives_low --samples 0 -j 1 --out build/crossings/ss_passives_low_read
```

## 3. Observations

The monitor holds code 7 at ss and at ff_low_supply for every shift, and the
replica pick agrees. The project row monitor_code_fall, which signoff applies
at every corner of a crossing run, asks for a fall of one step from 0 to
50 mV, and there is none, so both cases are counted as failing. The row is set
at tt and sf only, where the replica's guard band is set. At these two
crossings the core, one guard step below the pick, keeps a half-select mean -
4 sigma of 137.9 mV (ss, code 6) and 106.8 mV (ff_low_supply, codes 5 and 6)
at 50 mV, so the highest codes are safe and no step is needed. The case is listed in `signoff/pending` as
`crossings_code_fall`. At sf 1.4 V 85 C the monitor settles on codes 5, 4 and
4 for 0, 25 and 50 mV within 7 cycles, and every tight rerun of a search ends
at the same code.

The write bitline at mid-disturb is 0.954 VDD at ss and 0.968 VDD at
ff_low_supply, above the 0.95 VDD that the replica test asks for.

The passive corners change no figure. The ss and ss_passives_low runs load
`res_high__cap_high` and `res_low__cap_low` respectively and give the same
figures to every printed digit, because no block uses a kit resistor or
capacitor, the wire loads of the schematic blocks are plain capacitors, and
the extracted row's capacitances are taken as extracted.

## 4. Not run

The leakage bench was not run at the crossings. Standby leakage is largest
at the locked ff corner (1.95 V, 85 C), and every crossing has a lower
supply or a slower process. The power bench was not run either, because its
row is set at typical. The pattern bench ran at fs only, and the wm bench
was not run at ff_passives_high or ss_passives_low, whose transistors and
supply match ff and ss.
