# Control logic

The control logic (`lna_ctrl`) turns the enable and the static trim code into the DAC's
active-low bit switches and the power-down pair. It is combinational and has no clock.
The macro's transistor benches simulate it as kit standard cells from ip/lna_ctrl.spice
(one sg13g2_inv_1, two sg13g2_inv_2 and five sg13g2_nand2_1). rtl/lna_ctrl.sv holds the
same function in SystemVerilog, and that is what the OpenROAD flow builds.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | in | High turns the macro on |
| trim[4:0] | in | Static bias code, 0 to 31 |
| dac_bn[4:0] | out | DAC bit switches, active low, dac_bn[i] = !(trim[i] & en) |
| pd | out | High while disabled, to switch off the fixed DAC units and pull the bias down (pd = !en) |
| pdb | out | Complement of pd (pdb = en) |
| vdd, vss | supply | 1.08 to 1.32 V (SPICE netlist only) |

## Function

| en | trim | dac_bn | pd | pdb |
|---|---|---|---|---|
| 0 | any, also x or z | 11111 | 1 | 0 |
| 1 | code | 31 - code (the bitwise complement) | 0 | 1 |

While en is low, every output must be a known level whatever the trim pins carry, so
that the macro powers down cleanly before the trim code is driven.

## Testbench

rtl/lna_ctrl_tb.sv drives all 64 combinations of en and trim and compares every output
bit with a reference model that forms the switched code arithmetically (the trim code
while enabled, 0 while disabled) and takes dac_bn as 31 less that code. A comparison
with `!==` counts x and z as mismatches. Before the vectors, it holds en low in five
reset cases (trim never driven, all z, all x and two mixes of x, z, 0 and 1) and counts
the output bits that are x or z.

The logic bench (benches/logic.py) runs the testbench in Icarus on three views of the
logic:

| View | Source | Cell models |
|---|---|---|
| rtl | rtl/lna_ctrl.sv | none |
| synthesised | 1_2_yosys.v from the flow's own synthesis of rtl/lna_ctrl.sv, run in the bench's folder | the kit's sg13g2_stdcell.v and sg13g2_udp.v |
| spice | a Verilog transcription of ip/lna_ctrl.spice, written by the bench into its folder | the kit's sg13g2_stdcell.v and sg13g2_udp.v |

The transcription keeps every instance and net of the SPICE subcircuit and connects the
pins by name, from the port order of the kit's SPICE cells. It fails on a cell that the
kit lacks, a supply pin that is not on vdd or vss, a net with two drivers or an internal
net with none. The synthesised view is rebuilt from the RTL on every run, so a changed
RTL can never be judged on an old netlist.

The bench prints one line for each view, then `failures` (mismatches summed over the
three views, row logic_bench) and `unknown_outputs` (x or z output bits in the reset
cases, summed over the three views, row logic_reset). It exits non-zero when a tool is
missing, a view does not compile, or a view runs anything other than 64 vectors and
5 reset cases. Run it with:

    make logic

`signoff sim signoff/lna.toml logic` gave 0 failures and 0 unknown outputs in each of
the three views (RTL, flow synthesis and the SPICE netlist's cells, no analog
simulation).

## Timing constraints

flow/constraint.sdc times the logic against a virtual clock `vclk` of 10 ns, which has
no source pin. The logic has no clock of its own, so without it OpenSTA finds no
constrained path and reports an infinite slack, which would pass untimed. Every input
gets an input delay and every output an output delay of 2 ns against vclk, so each
port-to-port path has 6 ns for setup. The hold check sees the same 2 ns on both sides.

| Constraint | Value |
|---|---|
| Input driver | sg13g2_buf_1 |
| Load on pd and pdb | 0.2 pF, the gates of the DAC's fixed-unit switches |
| Load on dac_bn[4:0] | 0.1 pF, above the largest bit's switches |
| Derate | 0.95 early, 1.05 late |

## Flow

flow/run.sh runs the stock OpenROAD-flow-scripts flow in $FLOW_HOME on platform
ihp-sg13g2, with flow/config.mk as the design configuration and the work folder under
the bench's own folder. The flow repairs and times both the slow (1.08 V, 125 C) and
the fast (1.32 V, -40 C) Liberty corners in one session. The die is 95 um square, with
a 60 um core, because the platform's power grid needs about 55 um for its top-metal
straps. Routing uses tracks on the cells' grid (flow/make_tracks.tcl), and fill leaves
out the decap cells.

After the flow, flow/report.tcl loads the routed design with the parasitics that
OpenRCX extracted from it and lists every endpoint's worst setup and hold slack at each
corner. flow/figures.py reads that report and the detailed router's DRC report and
log. It fails, and prints no figure, when a section or an output is missing, a path is
unconstrained (no path, or an infinite slack), a line can't be read, or the router's
count disagrees with its DRC report. Run it with:

    make flow

The figures below come from `signoff sim signoff/lna.toml flow`, on the flow's own
routed layout of the RTL with its extracted parasitics. The macro's benches still
simulate the SPICE netlist, so these figures say nothing about the analog blocks.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack (ns) | 4.6957 at pd | 5.4698 at pd | flow_setup (4.6957) |
| Worst hold slack (ns) | 4.6400 at dac_bn[1] | 4.2610 at dac_bn[1] | flow_hold (4.2610) |
| Detailed-route violations | 0 (one route) | | flow_routed (0) |

Besides fill, the routed design holds 19 cells: the inverter and five NAND gates of the
synthesis, and 13 buffers that the flow puts on every port. pdb is a buffer of en in this
netlist and two inverters in the SPICE netlist, so the two netlists differ in their cells
and agree in their function, which the logic bench shows for both.

## Planted fault

tests/faults/logic_enable_polarity.patch takes en as active low in rtl/lna_ctrl.sv.
Row logic_bench must then fail, and signoff applies it as fault logic_enable_polarity.
On a patched copy, `signoff sim signoff/lna.toml logic` gave 138 failures and 42
unknown outputs, from the RTL and synthesised views (69 failures and 21 unknown
outputs each), while the SPICE view stayed clean.
