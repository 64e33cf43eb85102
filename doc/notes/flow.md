# channel_ctrl through the stock OpenROAD flow

channel_ctrl is placed and routed on sky130hd by the stock OpenROAD-flow-scripts, driven by
`flow/run_flow.py`. The script copies the RTL, `flow/config.mk`, `flow/constraint.sdc` and
`flow/report_slack.tcl` into the run folder named by SIGNOFF_DIR, runs the flow there, and reads
the worst slack at each corner from the routed database with the extracted parasitics. It prints
figures only when every report and metric it needs was read. The bench `flow` in
signoff/camstair.toml runs it, and `make flow` runs it in build/flow.

Yosys re-encodes the state machine as one-hot, so the netlist has 51 registers. After routing
the block holds 349 cells, of which 77 are taps, 31 are port and repair buffers, and 8 are clock
buffers and inverters.

## Floorplan

We kept the flow's usual settings for a small block: 40% core utilisation, a square core
(aspect 1) with a 2 um margin, and a placement density of 0.6. The die is 85.6 um square.
Clock tree and repair bring the cells to 50% of the core, and the detailed router is clean after
four iterations (61, 17, 12 and 0 violations). The detailed router's seed is fixed
(OR_SEED = 7), and three runs gave the same figures to the last digit.

## Corners and constraints

The flow repairs and reports at both corners in one session (CORNERS = slow fast). The kit has
no Liberty at vddd's own 1.71 and 1.89 V, so we take the nearest ones outside that range:

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 V | 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V | -40 C |

Synthesis maps to the platform's typical Liberty. Hold is repaired to a margin of 0.1 ns
(HOLD_SLACK_MARGIN).

The SDC sets the 5% derate (`set_timing_derate -early 0.95 -late 1.05`), so every slack that the
flow repairs and reports already includes it. The reader checks that the flow's final SDC still
carries both derates, and fails otherwise. The clock qck has a 35 ns period, and the ports are
constrained against it as follows:

| Port | Changes on | Delay after the rising edge |
|---|---|---|
| dco[5:0] | falling edge of the count | 17.5 ns (half a period) |
| load, di[7:0], decision | rising edge | 7 ns (20%) |
| rst_n | asynchronous | 7 ns (20%) |
| outputs | rising edge | 7 ns (20%) required outside |

Inputs are driven by a buf_2, and each output carries 10 fF. The release of rst_n is timed as
if it came with the other inputs. That is safe because the first edge after reset moves only
timer[0] and cal_en, so a release close to an edge delays the count or cal_en by one period.

## Results

Measured on commit 39c6533 with `signoff sim signoff/camstair.toml flow --corner tt`, and again
with `make flow`, both giving the same figures:

| Figure | Value | Worst at |
|---|---|---|
| route_violations | 0 | |
| setup_slack_ns | 15.903 ns | slow, dco[0] to the hold register |
| hold_slack_ns | 0.208 ns | fast, between two state registers |
| design_area_um2 (standard cells, taps included) | 3175.6 um2 | |
| core_area_um2 | 6386.1 um2 | |

At the other corner the setup slack is 17.032 ns and the hold slack 0.688 ns. The flow's own
6_finish.rpt reports the same paths with 15.90 and 0.21 ns, and the reader fails if its figures
and the flow's metrics differ by more than 1 ps. Setup is far from binding because the worst
path starts at dco, half a period late. Hold is the tight check, at the fast corner with the
early derate.

The CI run of commit bd97b13, with channel_ctrl's track-time fix in, gave 0 violations, 15.57 ns
of setup slack (slow) and 0.22 ns of hold slack (fast), with 3127 um2 of cells in a 6314 um2
core. The RTL had changed by one assignment since commit 39c6533, so the two runs are not of the
same netlist.

One run took 3 min 17 s on the clock and 5.8 CPU-minutes (330 s user and 16 s system, three
threads). Earlier runs of the same configuration took up to 6.8 CPU-minutes. About two thirds of
the CPU time is the detailed router's pin access, which runs once in global routing and again in
detailed routing.

## Flow traps

Yosys makes abc's scratch folder under TMPDIR and stops with "mkdtemp failed" when that folder
does not exist, so the script gives the flow TMPDIR=/tmp. The flow's `run` target pipes OpenROAD
through tee and so loses its exit status. The reader therefore requires every corner and check
in the slack report rather than trusting the status. The flow's own `make lvs` is not used. This
machine's tool notes give it as failing as installed, and it was not tried here.
