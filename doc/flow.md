# level_ctrl through the stock OpenROAD flow

## 1. Flow

The level-search controller (`rtl/level_ctrl.sv`, module `level_ctrl`) is
placed and routed by the kit's stock OpenROAD flow for the sky130hd platform.
`flow/run.sh` runs that flow in a work folder of its own, with the settings in
`flow/config.mk` and the constraints in `flow/constraint.sdc`. The flow
synthesizes with Yosys through its built-in `read_slang` front end. The flow
bench (`benches/flow.py`) runs the script in its run folder, through detailed
routing and the flow's final report, and reads the figures of section 3.

    flow/run.sh build/flow              # whole flow and final report
    flow/run.sh build/gates synth       # synthesis only

## 2. Corners and constraints

The platform holds typical Liberty only, and its slow view is at 1.6 V, above
the macro's 1.4 V floor. The flow therefore times the three kit views in the
following table, each in a corner of its own. Each corner holds exactly one
Liberty file, because OpenSTA times a corner with the last of the files read
into it (section 4).

| Flow corner | Liberty view                       | Used for        |
|-------------|------------------------------------|-----------------|
| slow        | sky130_fd_sc_hd__ss_n40C_1v40      | setup and hold  |
| slow_hot    | sky130_fd_sc_hd__ss_100C_1v40      | setup and hold  |
| fast        | sky130_fd_sc_hd__ff_n40C_1v95      | setup and hold  |

The constraints are listed below. Synthesis maps onto the platform's typical
Liberty, as the stock flow does.

| Constraint                          | Value                     |
|-------------------------------------|---------------------------|
| Clock period (clk)                  | 25 ns                     |
| Input delay (tm, flip)              | 20 % of the period        |
| Reset input (por_n)                 | false path                |
| Output delay (every output)         | 20 % of the period        |
| Input driver                        | sky130_fd_sc_hd__inv_2    |
| Output load                         | 10 fF                     |
| Derate, late and early              | 1.05 and 0.95             |
| Hold repair margin                  | 0.1 ns                    |
| Die and core                        | 60 x 60 um, 40 x 40 um    |

The power-on reset input por_n is asynchronous to clk. It clears the two-flop
synchroniser and gates the outputs at once, and its release reaches the other
flops only through the synchroniser, so no path from the port is timed. The
synchroniser's output drives the reset pins of the other nine flops as an
ordinary path, which OpenSTA times as recovery (late) and removal (early)
checks in the asynchronous path group of each corner.

## 3. Figures

The flow bench reads the worst setup and hold slack of each corner from
`6_corner_slack.rpt`, which `flow/corner_slack.tcl` writes at the end of the
flow's final report from the routed, RCX-extracted design. It takes the worst
over the three corners and checks it against the flow's own metrics
(`finish__timing__setup__ws` and `finish__timing__hold__ws` in
`6_report.json`), which cover every corner at once. Route violations are the
detailed router's DRC errors plus the nets that break the antenna rule
(`5_2_route.json`). The bench also checks that the flow's logs read each
Liberty file of section 2 into its corner and no other Liberty.

The following figures come from the flow bench in the CI run of commit
0c14eb7, on the controller with its power-on reset, guard step, access hold
and replica reset output (RR_RESET), on the routed layout.

| Figure                                   | Value        | Corner   |
|------------------------------------------|--------------|----------|
| Route violations                         | 0            | -        |
| Worst setup slack (det_clr output)       | 2.074 ns     | slow     |
| Worst hold slack (release_sync[1] flop)  | 0.212 ns     | fast     |
| Standard cells, taps and buffers included| 83           | -        |
| Standard-cell area                       | 692 um2      | -        |
| CPU time of the bench                    | 82 s         | -        |

The slacks at each corner are given below. Recovery and removal are the
checks on the flops' reset pins.

| Corner   | Setup (ns) | Hold (ns) | Recovery (ns) | Removal (ns) |
|----------|------------|-----------|---------------|--------------|
| slow     | 2.074      | 1.233     | 11.678        | 2.316        |
| slow_hot | 3.932      | 1.002     | 11.922        | 1.952        |
| fast     | 6.694      | 0.212     | 12.344        | 0.530        |

The synthesized netlist holds 52 cells: 11 flip-flops with an asynchronous
reset (nine on the rising edge, and `disturb` and `tm_held` on the falling
edge), a tie cell for the synchroniser's input, and 40 gates and buffers. The
placed design holds 83 cells: 16 tap cells, 16 port and repair buffers, 4
clock buffers, 2 inverters, the 11 flip-flops and 34 gates. The flow runs on
one thread.

The setup path runs from the falling-edge flop `disturb` to the det_clr
output, so it has half a period. A run by hand of the same tree with the
period cut to 10 ns (`LEVEL_CTRL_PERIOD_NS=10 flow/run.sh
build/rtl_work/period10`) gave a setup slack of -1.155 ns at slow, 0.055 ns
at slow_hot and 2.312 ns at fast (det_clr output), so the bench reads a
shortened period as a failing setup row.

## 4. Fault found on the way

With both slow views read into one corner, the flow of commit b20a0a3
reported 4.818 ns of setup slack, the figure of ss_100C_1v40 alone. Timed
apart, ss_n40C_1v40 gave 3.936 ns. At 10 ns the merged corner would have read +0.59 ns where the cold
view fails. `doc/failures/flow_merged_slow_corner.md` keeps the note.
