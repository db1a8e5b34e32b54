=============================
sram16x16 design review table
=============================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who saw only the requirements
and the plan. Each finding below names its failing case, its severity, the fix
and the test or run that covers it. Status is *done* where the covering test
runs in CI, and *open* with its reason otherwise. Every open item also stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - In this kit fs is slow nfet with fast pfet. A half-select corner run as
       fs at 85 C is the easiest case, not the worst.
     - serious
     - The locked corners put sf at 1.4 V 85 C (half-select) and fs at
       1.4 V 0 C (write).
     - hs_snm at sf in ``signoff run``, and ``make crossings`` at sf, fs,
       ss and ff at 1.4 V (``doc/crossings.md``).
     - done
   * - DR-2
     - The replica rewrite had no path into the 12 columns that pin data does
       not select, so their replicas stayed flipped.
     - serious
     - ``control`` forces all four write selects, data 0 and full level
       (every replica leg off) while RR_WRITE and CLK are high.
     - monitor bench prints the largest replica Q after every rewrite.
     - done
   * - DR-3
     - CODE drove the legs directly, so code 7 turned every leg on.
     - moderate
     - ``control`` inverts CODE onto LEGON; benches set CODE, never LEGON.
     - wwl_driver bench: code 7 within 10 mV of VDD, level monotonic, at
       every corner (project rows).
     - done
   * - DR-4
     - The ratioed level collapses at low supply on the weak pull-up corner.
     - serious
     - Tapered legs of at least 0.84 um width; the ladder is checked at
       every corner. ss, not sf, turned out to bind.
     - wwl_driver bench, largest step at most 1.5 times the mean (project
       row).
     - done
   * - DR-5
     - Floating write bitlines collapse under the replica disturb, so the
       replica saw a milder stress than the static margin it guards.
     - serious
     - The write-bitline precharge stays on through a disturb (PCH_N low
       unless CLK, TM and the rewrite phase allow), with 5.04/0.15 precharge
       devices. With 2.52/0.15 the bitline sat at 0.90 to 0.93 VDD.
     - monitor bench: project row monitor_bitline, WBL at mid-disturb at
       least 0.95 VDD over every search step, every corner.
     - done
   * - DR-6
     - Writing delvto replaces the corner shift and the mismatch draw.
     - serious
     - ``tools/age.py`` reads each holding device's delvto once and adds the
       shift; benches reapply the alters with each new shift.
     - ``tests/test_age.py``: ss, two seeds, exactly +/-dvt_age on holding
       devices, 0 elsewhere, different draws.
     - done
   * - DR-7
     - The rewrite held the replica wordline into the precharge, and FLIP was
       sampled at the edge that ended the disturb.
     - serious
     - Rewrite in the CLK-high phase (RWP = CLK and RR_WRITE), rr_write
       ending at the falling edge, the replica wordline low while the
       precharge lifts the bitlines, disturb to the next falling edge, FLIP
       sampled at the next rising edge.
     - monitor bench on transistors, and its code within one step of the
       hs_snm-style pick (project row monitor_agreement). The logic bench
       (row logic_bench) raises FLIP at the last tick of every disturb and
       at the last tick before every sampling edge.
     - done
   * - DR-8
     - A latched TM added a cycle, and a flip at code 0 had no exit.
     - moderate
     - The search starts on the first edge that sees TM after an edge with
       TM low; a flip at code 0 ends it at code 0.
     - ``tests/cases/level_ctrl_cosim_flip_high.sp`` ends at code 0 by
       edge 15. The logic bench (row logic_bench) ends a search at every
       code, and with TM held past edge 17 checks that a flip at code 0 ends
       it there.
     - done
   * - DR-9
     - A code chosen at 1.95 V 0 C and used at 1.4 V 85 C can sit several
       steps too high.
     - serious
     - The drift run shows the reverse: the code searched at 1.95 V 0 C (2)
       sits three steps below the highest holding code at 1.4 V 85 C (5). A
       code fails after a rise, so the datasheet asks for a new search after
       a supply rise of more than 0.05 V or a temperature rise of more than
       30 C.
     - ``make drift`` (``doc/drift.md``).
     - done
   * - DR-10
     - CI did not fit in 30 minutes.
     - serious
     - hs_snm picks its code inside one ngspice session; every macro bench
       prints its CPU time as ``cpu_s``; the macro decks use KLU.
     - CI log. The CI run of commit b8531fc took 36.6 minutes on 8 cores
       against the 30-minute aim, because six jobs share 11,790 s of CPU
       and each pattern run needs 850 to 924 s (pending rows ci_time and
       budget_cpu).
     - open
   * - DR-11
     - A supply ramp at t = 0 erases states set by ``.ic``.
     - moderate
     - The pattern, power and leakage benches start at full supply with
       ``.ic``; the monitor runs a ramp start and a flipped start.
     - pattern and monitor benches.
     - done
   * - DR-12
     - Write margin was measured on fresh cells.
     - moderate
     - wm writes into the state that the shift weakened.
     - wm at ss, 200 samples.
     - done
   * - DR-13
     - Minimum devices cannot meet the margins.
     - serious
     - Cell nfets are 0.84 um wide: pass gates 0.84/0.15 (22 mV sigma in the
       mismatch table of ``tools/tables.py``) and pull-downs 0.84/0.80.
     - hs_snm and wm at 200 samples.
     - done
   * - DR-14
     - The replica's driver and a core driver differ in level, and hs_snm
       did not say which driver set the level.
     - moderate
     - Each hs_snm sample takes the level from the core cell's own driver
       instance at the picked code.
     - hs_snm prints both levels.
     - done
   * - DR-15
     - The flow's platform has typical Liberty only, and no period was
       given.
     - moderate
     - Flow at 25 ns with the kit's 1.40 V slow (ss_n40C_1v40 and
       ss_100C_1v40, each in a corner of its own) and 1.95 V fast Liberty,
       5 % derate.
     - flow bench: its logs must read each Liberty file into its corner; a
       10 ns run by hand gave -0.081 ns of setup slack (``doc/flow.md``).
     - done
   * - DR-16
     - Under d_cosim the controller draws no supply current.
     - moderate
     - The leakage and power decks hold the controller's synthesized netlist
       on kit cells (``cells/level_ctrl_gates.spice``, generated by ``make
       gates``) on a supply of its own, and the power bench's search runs on
       it.
     - leakage and power print the controller's transistor count and
       current; signoff checks the committed netlist against the built one.
     - done

2. Cases from the second review
===============================

A second reading of the plan raised four more cases. Each that held is kept
below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2-1
     - A stuck FLIP (never or always high) ends every search at 7 or 0 and
       still passes every row, since no figure compares the monitor's code
       with the code picked for the same devices.
     - serious
     - hs_snm picks its code with the replica row, its driver and the real
       detector over the monitor's disturb window, and the replica is skewed
       so that searches end between codes 1 and 6 at tt and sf.
     - monitor bench: project row monitor_agreement, the monitor's final code
       within one step of that pick for every start and shift, every corner.
     - done
   * - R2-2
     - Nothing repeats the search as cells age at a steady supply and
       temperature, so a code chosen at 0 mV is used at 50 mV.
     - serious
     - With the guard step the code searched at 0 mV holds at 50 mV at every
       point of the sf grid, with 57.7 mV at the tightest run (1.4 V 85 C),
       so aging alone needs no new search; without it, code 6 at 1.4 V 0 C
       and code 5 at 1.4 V 85 C miss (29.9 and 39.7 mV).
     - ``make drift`` (``doc/drift.md``).
     - done
   * - R2-3
     - The controller has no reset. A replica wordline woken on would draw
       shunt current in standby, and a tester starting with TM high could
       read a random code.
     - serious
     - rr_en, rr_write and det_clr are gated by TM in the controller; a search
       starts only after a rising edge with TM low; the benches seed the
       controller's random power-up state. The datasheet requires TM low for
       one clock edge before a search.
     - pattern and monitor benches with random power-up state; the Icarus
       reset test (row logic_reset) from unknown flops; the logic bench (row
       logic_bench) powers up with TM high from ten states and requires the
       replica controls low from edge 17.
     - done
   * - R2-4
     - A read of 1 at a slow or paused clock fails: RBL floats with 15 ports
       leaking.
     - moderate
     - A half keeper on every RBL (0.42/1.00 pfet, 5.6 uA at ff against
       0.6 nA of leakage).
     - Keeper hold of 2 us at ff 1.95 V 85 C (project row).
     - done

3. Findings on the first cut
============================

The first cut was reviewed in the same way, with short simulations at single
corners. Its findings led to the resized core cell and replica.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-17
     - The trim did no work. With a 1.26/0.15 pull-down the aged core at sf
       held 221 mV of half-select margin at code 7, and the replica's code
       followed process, not aging.
     - serious
     - Pull-down 0.84/0.80, so that code 7 misses the limit at sf when aged
       and the picked code meets it. The replica is the core cell with both
       pass gates five times wider.
     - hs_snm rows at every corner; ``make trim_benefit`` (code 7 against the
       picked code at sf, 200 samples, in the datasheet); project row
       monitor_code_fall at tt and sf.
     - done
   * - DR-18
     - The simulator's tolerance decided the code at tt.
     - serious
     - The monitor bench runs each flipped-start search again at reltol
       1e-4, with a 0.1 ns step limit and no device bypass; the pattern and
       power benches must reach the monitor's code.
     - Project row monitor_numerics (0 steps); goals pattern_code_error_*
       and power_code_error_tt.
     - done
   * - DR-19
     - The read bench was not the read path.
     - moderate
     - read_access is measured on the whole macro, CLK edge to Q, read 0 and
       read 1, the worse taken.
     - read bench (``benches/read.py``).
     - done
   * - DR-20
     - In test mode the precharge returned when rr_write fell, through the
       controller's bridge, with the replica wordline still high.
     - minor
     - The rewrite phase is stretched by the same two delay cells as the
       clock before it may release the precharge.
     - Project row monitor_rewrite: replica Q after every rewrite at most
       0.2 VDD.
     - done
   * - DR-21
     - The code is unknown at power-up, and code 7 no longer protects an
       aged cell at sf.
     - serious
     - No write before the first search. The datasheet procedure says so,
       and the pattern and power benches search before their first write.
     - pattern and power benches, and the Icarus reset test (row
       logic_reset), which finds no unknown output after the datasheet's
       start sequence from unknown flops.
     - done
   * - DR-22
     - A narrow pull-down draws up to 56 mV of sigma(Vth).
     - serious
     - The pull-down is weakened by its length (0.84/0.80), chosen from
       hs_snm mismatch runs at sf.
     - hs_snm, 200 samples, every corner.
     - done
   * - DR-23
     - A code chosen at one supply and temperature and used at another can
       sit steps too high.
     - serious
     - The drift grid at sf shows that a code fails only after a rise of
       supply or temperature. The datasheet asks for a new search after a
       supply rise of more than 0.05 V or a temperature rise of more than
       30 C, and at every power-up. The 0.05 V bound leaves no margin at
       1.4 V 85 C.
     - ``make drift``, recorded in ``doc/drift.md``.
     - done
   * - DR-24
     - The sign-off sums about 16,000 s of CPU, past what a 2-core machine
       finishes in 120 minutes.
     - serious
     - ``signoff run`` uses at most six jobs and no more than the cores. The
       hs_snm butterfly ramps take 2 ns steps and its replica disturbs 1 ns
       steps; the monitor's tight reruns stop at the settling edge. The
       operating point of the ``.ic`` decks is left as it is
       (``doc/failures/ic_operating_point.md``).
     - The CI log prints the summed CPU and the largest process: 11,974 s
       and 3.10 GB in the CI run of commit b8531fc on 8 cores, with the
       power-on reset, the joint-drift and early-write rows, 974 s over the
       11,000 s target; before them, 11,115 s (commit f0b5a3a), and
       12,097 s in 102.9 minutes on 2 cores (commit fbeee45). The changes
       and studies are in ``doc/cpu_budget.md`` (pending row budget_cpu).
     - open
   * - DR-25
     - A tight rerun of every search would add at least 3,300 s of CPU.
     - serious
     - Only the monitor bench runs its searches again at the tight setting.
     - as DR-18.
     - done


4. Findings on the signed-off macro
===================================

The signed-off macro was reviewed again for what happens between searches:
at power-up, after a TM fall, and after the supply and temperature move from
where the code was searched. Each finding below is covered in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-26
     - A search at sf 1.4 V 0 C on fresh cells picks code 6 without
       mismatch; used aged (50 mV) at 1.45 V 30 C, inside both bounds of the
       window then given, it leaves 15.0 mV of half-select mean - 4 sigma
       (200 samples). The window had been set one axis at a time.
     - serious
     - The controller takes one guard step off the pick, floored at code 0
       (``GUARD_STEPS`` in ``rtl/level_ctrl.sv``). The window is set from
       joint moves of supply (up to 0.10 V) and temperature (up to 30 C),
       with every sample at its own pick.
     - ``make drift`` with joint use points (``doc/drift.md``, section 5);
       CI rows ``hs_snm_mean_joint_sf``, ``hs_snm_sigma_joint_sf`` and goal
       ``hs_snm_m4s_joint_sf_mv`` at the worst joint move (searched at sf
       1.4 V 55 C, used at 1.5 V 85 C, 200 samples).
     - done
   * - DR-27
     - The drift grid steps the supply by 0.15 V, so a 0.1 V window never
       reaches another grid supply and every move passes on the grid.
     - serious
     - Use points at +0.05 V and +0.10 V, each 30 C warmer, from every
       searched grid point.
     - as DR-26.
     - done
   * - DR-28
     - The controller has no reset: CODE wakes in any state, and a TM fall
       in mid-search leaves the level it was passing through. At sf 1.4 V
       85 C, 50 mV, code 7 leaves -2.4 mV of mean - 4 sigma.
     - serious
     - A power-on reset (``cells/por.spice``) holds the controller at code 0
       until a threshold release and a delay after it, and again after a
       brown-out; the outputs are gated by the reset; an early TM fall
       returns code 0.
     - ``por`` bench at every corner (both ramps and a brown-out, clock
       stopped); logic bench and Icarus reset test; ``early_write`` macro
       bench at sf, 50 mV (a row written and read back under the reset,
       CODE 0 before any search and after an aborted one).
     - done
   * - DR-29
     - With TM held high from power-up and the reset released into a slow
       ramp, a search runs wholly below 1.4 V; an asynchronous release can
       split the flops on the start edge.
     - serious
     - The release is synchronised to CLK by two flops, and a search starts
       only on a TM rise seen after the release. The datasheet allows TM high
       only with VDD in range.
     - Icarus reset test and logic bench with TM high from power-up: code 0
       until TM toggles.
     - done
   * - DR-34
     - If TM falls just before a rising edge, a core write can start while
       the last replica disturb, with its precharge held on, runs to the next
       falling edge.
     - moderate
     - The controller's TM_HOLD output blocks the core's phases for the
       cycle after TM falls.
     - logic bench (TM_HOLD timing); ``early_write`` bench (a write in that
       cycle leaves the word unchanged).
     - done

The guard step changed one planted fault. With the core's pass gates doubled
and the replica's unchanged, the core at the guarded pick at sf keeps
58.0 mV of half-select mean - 4 sigma on transistors (40 samples, schematic,
static butterfly), so the slip no longer breaks a row, while the model gives
46.8 mV. The patch now widens the core's pass gates four times (3.36 um),
which leaves 16.5 mV on transistors (40 samples) and 3.0 mV in the model at
sf. These runs were made with ``signoff sim`` on copies of commit c390944
with the pass gates widened.

5. Findings on the model and the claims
=======================================

A later review found that one of the macro's own rows could not fail, and
that some figures and claims lacked the run that would make them. Each
finding below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-30
     - ``hs_error_mv`` compared the model at the pick's level, a fit level,
       and at 50 mV, between two fit shifts of a fit linear in shift, so it
       measured only curvature (0.01 to 0.59 mV) and could not fail. The
       model's sigma was never compared in CI, and at sf its mean - 4 sigma
       sat a code step low, since it took the pick of nominal devices.
     - serious
     - The model's pick takes the replica row's own mismatch (16 cells, one
       shared driver error) and its HS-SNM is a mixture over the codes
       picked. ``hs_error_mv`` compares at a level halfway between two
       codes' levels; ``hs_tail_error_mv`` compares the held lobe at the
       model's 4-sigma point; a goal at each corner holds the model's mean -
       4 sigma within 15 mV of the locked hs_snm rows' (design target 8 mV).
     - goals ``model_m4s_error_*_mv`` at five corners (CI, 2.57 mV at worst,
       ss); rows model_hs_snm and model_hs_tail; tests in
       ``tests/test_model.py``: a model 30 mV off fails all three, a sigma
       halved through the sensitivities fails the tail row and the goal,
       through the threshold sigmas the goal.
     - done
   * - DR-31
     - A comparison sample of the model bench's own would scatter by about
       7 mV in mean - 4 sigma inside 3 minutes a corner.
     - serious
     - The goals compare with the locked 200-sample rows, as formulas of
       both rows' figures, so no run is added.
     - as DR-30
     - done
   * - DR-35
     - ``signoff sim`` prints the pattern and read rows as met on the
       schematic, though their decks hold the drawn row extracted.
     - moderate
     - The views in the README and the datasheet follow ``signoff run``'s
       report, which lists row16 apart from the schematic cells of the
       pattern, read, leakage, power and early-write benches. The pattern
       and read benches read the view from their own netlist.
     - rows pattern_row_extracted and read_row_extracted (CI); pending row
       ``sim_view_label`` (tool)
     - open (tool)
   * - DR-36
     - The model's lowest supply covers only the half-select and code-0
       write tails, and the 40 MHz clock was never simulated on the whole
       macro.
     - moderate
     - The datasheet says what the lowest supply covers. Recorded make
       targets run the transistor pattern at the model's 1.112 V and at
       1.012 V at tt, and at 40 MHz at ss and sf, all at 50 mV.
     - ``make vmin_pattern`` and ``make pattern_40mhz`` (``doc/stress.md``):
       0 of 272 bits wrong in each of the four runs
     - done
   * - DR-37
     - The drawn row's own configuration ran tt, ss and ff only, so the
       extracted row never met code 7 at sf or code 0 at fs.
     - moderate
     - sf and fs added to ``signoff/row16.toml``.
     - row_pattern at five corners, codes 0 and 7 (CI)
     - done
   * - DR-38
     - 200 ns butterfly ramps read half-select lobes up to 28 mV high at ss.
     - serious
     - 1 ms ramps, read at 350 steps; model refitted.
     - row hs_snm_static (CI)
     - done
   * - DR-39
     - The replica powers up holding 1 and, on a part used with no search,
       ages in that state, so the searched code rises with aging (by one
       step at tt, sf and ff on the monitor bench).
     - serious
     - An nfet from Q to VSS in each replica cell (0.42/0.15), gated by the
       controller's new output RR_RESET, holds the replica at 0 from
       power-up and whenever no search runs with TM high.
     - rows monitor_powerup_aged, monitor_replica_powerup,
       monitor_replica_idle and replica_powerup_ones (CI); planted fault
       ``rr_reset_only_on_tm`` (logic_bench);
       ``make powerup_margin`` (87.55 mV at sf on commit 2318cbe)
     - done

The runs below 1.4 V start with the power-on reset released. A part powered
up to 1.012 V never releases it (nor one powered up to 1.112 V at tt, ss or
fs), so it stays at code 0 and cannot search, and no write at code 0 below
1.4 V was simulated.

6. Findings on the two-phase write
==================================

The two-phase write changes the architecture beyond the specification, so
its plan had the same review. Each finding below names the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-32
     - A trip at VDD/2: at L = 0.15 um the pass gate is near saturation
       once its drain is 0.4 V above the 0 node, so a half-selected cell in
       phase II with its 0-side bitline at VDD/2 sees about the stress of
       code 6 or 7, which fails at sf.
     - serious
     - The trip level comes from a sweep of the held lobe at full WWL
       against the 0-side bitline at sf 85 C, 50 mV (``make tpw``,
       ``doc/tpw.md``): with the line at 0.4 V it keeps 470 and 840 mV of
       mean - 4 sigma at 1.4 and 1.95 V (200 samples), while at 1.4 V a
       line 0.1 V above VDD/2 keeps 19 mV (40 samples). The timing columns
       carry a core column's load and a trip inverter skewed low, and the
       gates after it add their delay, so phase II starts with the
       half-selected line at 0.30 V at sf 1.95 V (200 samples, highest
       0.35 V), where the held lobe keeps 873 mV of mean - 4 sigma, and at
       0.12 V at 1.4 V (573 mV). A trip inverter at VDD/2 alone still leaves that line at
       0.47 to 0.61 V at 1.95 V and 0.21 to 0.33 V at 1.4 V (40 samples
       each, a patched copy), since the line falls faster than the trip's
       gates switch, so the planted fault is a trip that does not wait for
       the lines at all.
     - rows tpw_hs_mean_sf, tpw_hs_3sigma_sf and goal tpw_hs_m4s_sf_mv
       (CI, sf 1.95 V 85 C, 200 samples); fault tpw_trip_on_lines (CI);
       the 1.4 V row, the hammer at 1.4 and 1.95 V, the pattern at fs and
       the power at tt (``make tpw``)
     - done
   * - DR-33
     - CI's CPU cannot carry the new rows: at the measured rates the
       revision's rows add at least 3,700 s to 11,115 s, about 124 minutes
       on a 2-core machine.
     - serious
     - One two-phase CI row of 200 samples at about 2.3 s each, whose
       planted fault reruns only the first 40; the rest are make targets
       with recorded results. The hs_snm bench's replica search by halves
       takes about 290 s off the hs_snm rows. The model's two-phase
       figures come from sessions the model bench already runs.
     - the CI log's summed CPU: 12,256 s in the run of commit 34795fb, with
       325 s of ngspice for the new row and 74 s for its fault's rerun,
       13,272 s in the run of commit 1214113 with the static butterfly, and
       15,396 s in the run of commit 0c14eb7 with the replica's reset
       device; pending row ``budget_cpu``
     - open
