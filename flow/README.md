# Pulse generator layout flow

## 1. Design

`flow/run.sh` takes `pulsegen` from its RTL to a routed and filled layout on IHP SG13G2 with the
stock OpenROAD-flow-scripts Makefile, driven by `flow/config.mk`. Yosys reads
`rtl/pulsegen_table.sv` and then `rtl/pulsegen.sv` through `read_slang`, so the width table can be
held in any form that slang reads (unpacked or packed array parameters, or functions). After the
stock `finish` target, `flow/sta.tcl` opens the final database in an OpenROAD session of its own,
extracts the parasitics and times the layout at the slow and the fast Liberty corner with
`flow/constraint.sdc`. It runs through the `run` target of the same Makefile, so it reads the
Liberty files and extraction rules of the flow.

The routed block is summarised below.

| item           | value                                       |
|----------------|---------------------------------------------|
| die            | 125.28 x 128.52 um                          |
| core           | 89.76 x 90.72 um (24 rows)                  |
| cells          | 255, of which 25 flops, and 1323 fill cells |
| cell area      | 3496 um², 43 % of the core                  |
| clock tree     | 5 buffers, two levels                       |
| routing layers | Metal2 to Metal5                            |

The inputs are placed on the west edge, facing the register bank, and the outputs on the east edge,
facing the cell drivers.

## 2. Operation

The flow is run from the project root:

    bash flow/run.sh

It prints exactly the three lines below on standard output, and the wall and CPU time of its two
steps on standard error.

| line             | content                                              |
|------------------|------------------------------------------------------|
| `setup_slack_ns` | worst setup or recovery slack of both corners, in ns |
| `hold_slack_ns`  | worst hold or removal slack of both corners, in ns   |
| `drc_violations` | violations left by the detailed router               |

The exit status is non-zero when a step fails or when a figure is missing, unparsed or not finite.
A negative slack or a non-zero count is printed, and the sign-off bench judges it. The DRC count is
read from the router's metrics and must agree with the number of markers in its report.

Every output lies in the run folder, which is `$SIGNOFF_DIR` when that is set and `build/flow`
otherwise. The ORFS tree `orfs/` in it is removed at the start, so no result of an earlier run can
be read. Make runs in the run folder because OpenROAD leaves scratch files in its working folder.
The paths below are relative to the run folder, with `R` for `orfs/results/ihp-sg13g2/pulsegen/base`,
`P` for `orfs/reports/ihp-sg13g2/pulsegen/base` and `L` for `orfs/logs/ihp-sg13g2/pulsegen/base`.

| path                                 | content                                                               |
|--------------------------------------|-----------------------------------------------------------------------|
| `flow.log`, `sta.log`, `time.txt`    | output and time of the stock flow and of the timing step              |
| `R/6_final.odb`, `R/6_final.gds`     | final database and stream                                             |
| `R/1_2_yosys.v`                      | synthesised netlist                                                   |
| `L/5_2_route.json`                   | router metrics, `detailedroute__route__drc_errors`                    |
| `P/5_route_drc.rpt`                  | router markers, empty when clean                                      |
| `P/sta/slack.txt`                    | worst setup and hold slack of each corner                             |
| `P/sta/slow.setup.rpt` and the like  | worst three paths of each path group                                  |
| `P/sta/check_setup.rpt`              | unclocked and unconstrained points, empty when clean                  |
| `P/sta/electrical.rpt`               | slew, capacitance, fanout and pulse width violators, empty when clean |
| `P/sta/slow.spef`, `P/sta/fast.spef` | scaled parasitics of each corner                                      |

## 3. Constraints

The clock and the derate are listed below. Every figure of section 6 includes both.

| item        | value                                    |
|-------------|------------------------------------------|
| clk         | 3.125 ns (320 MHz)                       |
| uncertainty | 0.10 ns setup, 0.05 ns hold              |
| derate      | 0.95 early, 1.05 late, on cells and nets |

Before the clock tree is built, the port delays count from the clock port. Once it is built, they
count from the mean clock arrival at the registers (`at_mean_arrival`, one of the SDC helpers of the
sign-off tool). The stock repair after clock tree synthesis is therefore skipped, and
`flow/post_cts.tcl` reads the constraints again with the tree built before it repairs timing.

The port budgets are listed below.

| port                 | budget                                    | drive or load |
|----------------------|-------------------------------------------|---------------|
| code[3:0], range     | input 0.70 ns max, 0.10 ns min            | sg13g2_buf_4  |
| rst_n                | as above, one cycle max, no removal check | sg13g2_buf_4  |
| clk                  |                                           | sg13g2_buf_4  |
| trk                  | output 0.50 ns max, 0 ns min              | 0.25 pF       |
| on_f                 | as trk                                    | 0.06 pF       |
| on_d, on_c, cm1, cm2 | as trk                                    | 0.03 pF       |

The input budget covers the register bank's flop (0.35 ns at the slow corner) and its wire. The
loads are the gate capacitance of the clkdrv inputs and CMFB switches that each output drives, with
wiring. The drivers capture nothing, so the output budget only bounds the clock-to-output delay.

The falling-edge flops on_d_lead and on_c_lead are timed as half-cycle paths, both from the arm
flops and to on_d and on_c. rst_n is the only port with exceptions. Its release is retimed by the
two reset_pipe flops, so its paths keep a `set_max_delay -ignore_clock_latency` of one cycle and
`set_false_path -hold`. The internal reset from reset_pipe[1] keeps its recovery and removal
checks at every flop, including the half-cycle recovery at the falling-edge flops.

## 4. Corners

The flow's timing repair loads both Liberty corners below in one session, with its own parasitic
estimates. The final timing loads them with the parasitics in the last column.

| corner | Liberty                              | supply, temperature | parasitics                |
|--------|--------------------------------------|---------------------|---------------------------|
| slow   | `sg13g2_stdcell_slow_1p08V_125C.lib` | 1.08 V, 125 °C      | extracted, R and C x 1.11 |
| fast   | `sg13g2_stdcell_fast_1p32V_m40C.lib` | 1.32 V, -40 °C      | extracted, R and C x 0.89 |

OpenRCX extracts the routed layout with the platform's nominal rules, and `adjust_rc` scales the
result for each corner. Synthesis maps against the typical Liberty, as in the stock flow.

## 5. Settings

The settings that differ from the stock flow and the platform are given below.

| setting                                   | value                        | stock                      | reason                                                                |
|-------------------------------------------|------------------------------|----------------------------|-----------------------------------------------------------------------|
| `SYNTH_HDL_FRONTEND`                      | slang                        | `read_verilog`             | the RTL uses a package and `always_ff`                                |
| `CORNERS`                                 | slow fast                    | typical only               | repair fixes setup at slow and hold at fast                           |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns                      | 0                          | covers the gap between the flow's estimates and the scaled extraction |
| `DIE_AREA`, `CORE_AREA`                   | section 1                    | from utilisation           | the core starts on a whole site and row, so tracks meet the pins      |
| `MAKE_TRACKS`                             | `flow/tracks.tcl`            | platform tracks            | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cell grid   |
| `IO_CONSTRAINTS`                          | `flow/pins.tcl`              | pins anywhere              | inputs west and outputs east, which shortens the input paths          |
| `CTS_CLUSTER_SIZE`                        | 8                            | tool default               | Liberty's fanout limit of 8 binds the tree                            |
| `CTS_BUF_DISTANCE`                        | 100 um                       | tool default               | bounds the wire from the root                                         |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL`  | 1, `flow/post_cts.tcl`       | repair inside CTS          | port delays follow the built tree (section 3)                         |
| `FASTROUTE_TCL`                           | `flow/fastroute.tcl`         | layer adjustment 0.05      | layer adjustment 0.3 on Metal2 to Metal5                              |
| `FILL_CELLS`                              | sg13g2_fill_1, sg13g2_fill_2 | with sg13g2_decap_4 and _8 | decap cells placed after routing can break spacing to the wires       |
| `NUM_CORES`                               | 2                            | every core                 | the machine is shared                                                 |

The critical paths run from code through the width table and the window comparators to on_c_arm,
on_d_whole and on_c_whole, with about 1.8 ns of logic at the slow corner. With an input budget of
1.0 ns they closed at +0.001 ns in the flow's own final report of a first floorplan with free pin
placement, and at +0.02 ns at the slow corner once the pins faced the bank. The budget was then set to the
bank's flop and wire (0.70 ns). The clock period and the derate were not changed.

## 6. Figures

The figures below were printed by `bash flow/run.sh` into `build/flow`, on the RTL of commit
c54492d, where the width table is held as two case functions. Two runs of the same files printed
the same figures. The flow bench of `.ci/run` on a clean clone of commit 6db7403 printed the
same three figures.

| figure                       | slow  | fast  | printed |
|------------------------------|-------|-------|---------|
| setup slack (ns)             | 0.221 | 0.701 | 0.2209  |
| hold slack (ns)              | 0.254 | 0.076 | 0.0765  |
| DRC violations after routing |       |       | 0       |

The worst setup path runs from code[3] to on_c_arm at the slow corner, and the worst hold path from
reset_pipe[0] to reset_pipe[1] at the fast corner. The flow's own final report, with the nominal
extraction, gave 0.254 ns setup and 0.077 ns hold. `check_setup` and the electrical checks reported
nothing. The router's antenna check found no violation.

The last run took 161 s of wall time and 189 s of CPU time, and the one before it 148 s and
169 s. Nearly all of it is spent in the stock flow, where detailed
routing is the longest step (77 s).

The earlier form of the table (unpacked array parameters, commit e6e97ac) was run through the same
make targets from a copy of its two files and gave 0.223 ns setup, 0.075 ns hold and no violation.
A form with packed array parameters was synthesised only.

## 7. Limits

The DRC figure is the detailed router's own count. The KLayout DRC of the stock flow (`make drc`)
was not run, and the LVS target fails as installed and was not run. The fill cells are placed
after detailed routing and are not checked again by the router. The corner parasitics are the
nominal extraction scaled by a fixed factor, not min and max rule decks.
