# Controller flow

The frame controller (`ebetrace_ctrl`, rtl/) is taken from its SystemVerilog
to a routed sky130_fd_sc_hd layout by the stock OpenROAD-flow-scripts flow on
the sky130hd platform. Yosys reads the RTL through read_slang. The flow itself
stays in `$FLOW_HOME`, and only its design configuration lives here.

| File | Contents |
|---|---|
| `config.mk` | design configuration: sources, corners, floorplan, repair margin |
| `ebetrace_ctrl.sdc` | clock, port budgets and derates |
| `run_flow.sh` | runs the flow and prints its figures |

## Running

    sh flow/run_flow.sh                      # or: make flow
    signoff sim signoff/ebetrace.toml flow   # the same script as the command bench flow

The script needs `FLOW_HOME`, `PDK_ROOT`, yosys and openroad. It removes the
previous run, then writes everything (logs, reports, ODB, GDS) under
build/flow, and takes under 1.5 minutes. Its standard output is three figures,
and the remaining counts go to standard error. It exits 1 when the flow fails
or when a report or metric it reads is missing or unreadable, so a stale or
partial run never prints a pass.

| Figure | Source | Row |
|---|---|---|
| `setup_slack_ns` | `finish__timing__setup__ws` of the final report, worst over both corners | `flow_setup`, at least 0 |
| `hold_slack_ns` | `finish__timing__hold__ws` of the final report, worst over both corners | `flow_hold`, at least 0 |
| `violations` | sum of the counts below | `flow_violations`, at most 0 |

The violation count adds the detailed router's DRC errors (checked against the
entries of 5_route_drc.rpt, and a mismatch fails the run), antenna nets and
pins after routing, max slew, max capacitance and max fanout violations, and
setup and hold violations of the final report.

## Constraints and corners

| Setting | Value |
|---|---|
| Clock | `clk`, 500 ns (2 MHz), uncertainty 0.1 ns |
| Input and output delay | 100 ns (20 % of the period) on every port but `clk` |
| Input drive, output load | sky130_fd_sc_hd__inv_2, 20 fF |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold repair margin | 0.15 ns (HOLD_SLACK_MARGIN) |
| Die, core | 70 x 70 um, 50 x 50 um |

Both corners are loaded in one session (CORNERS = slow fast), so placement,
clock tree and repair see them together. The kit has no views at the
specification's 1.62 V and 1.98 V. The ss view at 1.60 V and -40 C is slower
than the one at 100 C, and the ff view at 1.95 V and -40 C is the fastest
that the kit has. Parasitics come from the flow's OpenRCX extraction with the
platform's rules, one set for both corners.

The `held` register runs on the falling edge, so the path from it to `sample`
has half a period less the output budget, and it sets the setup slack.

## Results

The flow bench of the clean-clone `.ci/run` at commit c9a3c50, 2026-12-24,
on the controller that holds `rst` high while idle, OpenROAD 26Q2, Yosys
0.69.

| Quantity | Value |
|---|---|
| Setup slack | 147.35 ns (slow corner, `held` to `sample`) |
| Hold slack | 0.183 ns (fast corner, `rst` to itself) |
| Violations | 0 (routing DRC 0, antenna 0, slew, capacitance and fanout 0) |
| Cells | 161, of which 24 registers, 30 tap cells, 3 clock buffers, 18 repair buffers (204 fill cells aside) |
| Cell area | 1434 um2, 59 % of the 2432 um2 core |
| Flow time | 141 s from the first result file to the last, beside the other benches of that run |

## Gate-level simulation

    make gate-sim                    # zero cell delay
    make gate-sim GATE_DELAY='#1'    # unit delay

The target runs the controller's own Icarus testbench (rtl/tb_ebetrace_ctrl.sv)
on the routed netlist 6_final.v, with the kit's cell models (primitives.v and
sky130_fd_sc_hd.v, `-DFUNCTIONAL`). It fails on any failed check and on any
output that is unknown after the first reset. Flops start unknown in these
models, so the reset test is a real one. With the reset pin of the `busy`
register tied high in a copy of the netlist, the testbench reported
`unknown_outputs = 1` and 7 failed checks. The flow is run first when the
netlist is missing or older than its sources.

| Command, 2026-12-23 | Result |
|---|---|
| `make gate-sim` | 93 passed, 0 failed, `unknown_outputs = 0` |
| `make gate-sim GATE_DELAY='#1'` | 86 passed, 7 failed, `unknown_outputs = 0` |

Zero delay is the default because the testbench checks that `sample` rises
at the rising clock edge and falls at the falling one in the same instant,
which the flops' 1 ns unit delay moves. With `#1` the six checks of sample's
edge order fail for that reason, and the check of the outputs 1 ns after a
reset in a slot reads the outputs in the same instant as the flops change.
Every functional count (cycles, slots, `sel` order, sample pulses, hold
margin) passes in both runs. Cell delays are judged by the timing figures
above, not by this simulation.
