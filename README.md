# abotemp

abotemp is a temperature-sensing hard macro on SKY130 for automotive body and powertrain
controllers. It puts out a voltage pair, VP and VN, whose difference is proportional to
absolute temperature: two branches of substrate PNPs biased 1:15 by sixteen current units,
rotated one at a time into the low branch (dynamic element matching), swapped between the two
PNP pairs every clock, read through a blanked track-and-hold selector and averaged by a
two-pole RC filter. A SystemVerilog sequencer runs it from a 2 MHz clock. The chip's ADC samples
VP and VN; no trim exists. Requirement: "abotemp specification" (0.5 C nonlinearity over
-40..125 C, 0.3 C 3-sigma spread, wake-up in 100 us, 0.25 C ripple, 0.3 C over supply, 80 uA,
1 uA disabled).

**State: every block at transistor level, the core drawn, extracted with its emitter routes'
resistance and simulated in every bench; the real-number model, the sequencer's reset test and
flow, and the datasheet ([doc/datasheet.md](doc/datasheet.md)) are built.** In the clean-clone
CI run named under Results, `signoff run` ends with `SIGNOFF PASS` for the macro
(signoff/abotemp.toml) and for the drawn core (signoff/abotemp_core.toml): every binding row
of the specification and every row that gates is met at tt, ss_cold and ff_hot; of the stretch
rows, which gate nothing, the filter's two budget lines are missed at one corner each. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, which CI
prints: the filter's stretch budget lines at the corners, the selector offset's mismatch in
steady state, the blocks not yet drawn and their estimated wire loads, and the resistance that
the core's netlist leaves out ('tool:' row).

```
 EN ─────┬──────────────────────────────────────┐         VDDD domain │ VDD domain
 CLK ─1k─┼─ CLKIN (Schmitt) ─ clk ─ SEQ (SystemVerilog, d_cosim) ─────┼─ DRV (level shifters,
         │                          lo[15:0] swap sel[3:0] byp pds     │   make-before-break,
         │                          rdy ─> RDY          ^ ENS          │   gate timing) ──┐
         └──────── EN ─────────────────────────────────────────────────┼─> ENA ─> BIAS ──────┤ VBP VBC
                                                          ENS <─ DRV <─┼── BOK <─┘         v
  CORE (drawn): 16 cascode units ─ steering ─ L bus, H bus ─ crossbar ─ EA, EB ─ Q1Q2 | Q3Q4
                                                                │
                           SEL: 4 TGs, blanked, 4 pF hold caps ─ XP, XN ─ FILT x2 ─ VP, VN (2 pF loads)
```

## The transfer line

VP-VN rises 238.6 uV/C at tt, 2.2% above S0 = (k/q) ln 15 (n_eff 1.022): the kit's PNP model
adds reverse Early, high-injection and recombination terms that do not cancel between 0.25 and
3.75 uA. Without trim the user reads temperature through the typical line, VP-VN = 64.555 mV +
238.585 uV/C x T (dc_temp at tt, extracted core). Read through that line, the corners stay
within 0.19 C (tt), 0.28 C (ss_cold) and 0.34 C (ff_hot) over -40..125 C (dc_temp's
read_err_c, extracted core, in the clean-clone run named under Results); converted with S0
instead, the reading is about 4 C high at 27 C (computed from the typical line). dc_temp prints the slope, n_eff and the reading
error at every corner.

## The real-number model

`model/abotemp_model.sv` describes the analog chain by its equations. Each branch's two PNPs
follow VEB = n Vt ln(IE/IS), with IS and n fitted per device to a block run at the two currents a
device carries in the macro (0.25 and 3.75 uA at tt), so the kit's reverse Early, high-injection
and beta effects at those currents are lumped into n (1.0133 at 27 C). Sixteen unit currents,
each read from its own mirror device in the 32 static sub-states of tran's DC twin, feed the
branches that the sequencer's LO and SWAP name. The selector tracks and holds as SEL says, and
each output is the filter's two-pole RC ladder, bypassed while BYP is high (R1 and R2 from a
block run of the filter at the corner, the capacitors at their design values). The model bench
(`benches/model.tcl`) makes those block runs at each corner and 27 C, writes the parameter file,
runs the model under the sequencer in Icarus for 300 us, and compares the model's settled VP-VN
with the transistors' 32-sub-state average (row model_agreement, in the results table). The
sequencer's Verilator bench drives the model on its nominal tt parameters (`model/params_tt.txt`)
and checks that the model's output stays within 0.5 C of its settled value once RDY is high.

The long studies run outside CI with `make model_studies`. The figures below come from its run
at commit 4b75859, on the design before the Kelvin core, the selector's emitter-side dummies
and the new wake-up counts (its selector offset input, 0.064 C, is the earlier selector's); the
model column is the model's, the last column the transistors' from the CI run named under
Results.

| study | how | model | transistors, for comparison |
|---|---|---|---|
| mismatch | 10,000 samples at tt, 27 C: units 0.347% sigma, PNP saturation current 0.282%, ideality 5.9e-5 (the kit's own mismatch model, through 20 seeded samples of the model bench), selector offset 0.064 C (row selector_offset) | reading sigma 0.0647 C, 3 sigma 0.194 C, worst 0.252 C | dc_room 3 sigma 0.032 C without the selector; with the selector_offset row's 3 sigma (0.217 C) added, 0.25 C |
| linearity | the 32 sub-states at every degree from -40 to 125 C, read by tools/nonlin.py | nl 0.206 / 0.204 / 0.217 C, n_eff 1.0224 / 1.0213 / 1.0237 | dc_temp in 5 C steps: nl 0.185 / 0.179 / 0.197 C, n_eff 1.0224 / 1.0215 / 1.0238 |
| ripple tone | 100 transients at ff_hot parameters, 27 C, random unit errors of the kit's spread | mean 0.026 C, worst 0.059 C | tran_mm at ff_hot with a 3-sigma pattern at the 0.4% budget: 0.086 C (schematic) |

No study failed. The model's nonlinearity lies above the 0.2 C stretch line at every corner while
dc_temp's lies under it: the model's ideality is a quadratic through three temperatures and is
read at every degree, where dc_temp reads every 5 C. The model's figure is no row; the
transistors' stretch row is met, and the binding 0.5 C holds in both.

## The drawn core and the wire loads

`make layout` draws the core (layout/abotemp_core.tcl) and makes the netlist that every bench
simulates, build/layout/abotemp_core_rc.spice. The layout script lists each emitter route's
wires and vias (every active emitter has a force line for the crossbar's current and a sense
line to the EA or EB pin, B's routes the mirror image of A's). layout/abotemp_core_rc.tcl
removes the listed via1 cuts so that the routes become separate nets, Magic extracts the
capacitance, and the pieces are joined again by resistors computed from the drawn lengths and
widths with the kit's sheet resistance, width bias, via resistance and temperature
coefficients. signoff checks that this netlist matches the schematic and keeps Magic's
capacitance. signoff's own resistance extraction does not serve this cell (signoff/pending,
core_rc_extraction); the netlist leaves out the resistance of the VDD column, of the VSS metal1
over the quad and of the L and H buses. tests/test_layout.py reads the GDS and asserts equal A
and B centroids in the quad, the full dummy ring, equal route lengths per layer for A and B
and the units' order; its planted case (tests/cases/quad_aabb.patch) swaps the quad to A A / B B.

The other blocks are schematics. spice/abotemp_analog.spice carries estimated wire loads on
every route between them, marked as estimates, from a floorplan sketch: the driver in a column
right of the core with one slice per unit row, the reference above the core, the selector below
the core's emitter pins, the filters right of the driver; 0.1 fF/um (0.15 over the core), from
1.2 fF on each unit gate to 25 fF on ENA and ENAB.

## Results

Per corner: tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, res and cap high), ff_hot (125 C, 1.98 V,
res and cap low). The first seven rows are the specification's binding rows. The table is made by
`tools/results_table.py` from the values.csv files of the run named under it; the last column
says which netlist each figure comes from.

| row | figure | limit | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| nonlinearity | dc_temp.nl_c | <= 0.5 | 0.1853 | 0.1792 | 0.1968 | C | extracted core |
| mismatch_spread | dc_room.t_c | <= 0.1 (sigma of 100) | 0.01072 | - | - | C | extracted core |
| wake_up | tran.wake_us | <= 100 | 33.6 | 43.13 | 30.15 | us | extracted core |
| ripple | tran.ripple_c | <= 0.25 | 0.004843 | 0.001628 | 0.003171 | C | extracted core |
| supply_change | dc_supply.dsupply_c | <= 0.3 | 0.000855 | 0.0007525 | 0.001123 | C | extracted core |
| supply_current | tran.iq_ua | <= 80 | 11.93 | - | - | uA | extracted core |
| pd_current | pd.pd_ivdd_ua | <= 1 | 0.0007519 | 0.0006805 | 0.02267 | uA | extracted core |
| nonlinearity_stretch | dc_temp.nl_c | <= 0.2 (stretch) | 0.1853 | 0.1792 | 0.1968 | C | extracted core |
| wake_up_stretch | tran.wake_us | <= 50 (stretch) | 33.6 | 43.13 | 30.15 | us | extracted core |
| output_function | tran.dyn_c | <= 0.5 | 0.005163 | 0.01088 | 0.05025 | C | extracted core |
| output_function_typical | tran.dyn_c | <= 0.5 | 0.01697, 0.01589 | - | - | C | extracted core |
| startup | startup.settle_us | <= 12 | 4.906 | 7.145 | 5.688 | us | schematic |
| bias_stability | bias_loop.pm_deg | >= 45 | 55.28 | 55.16 | 56.57 | deg | schematic |
| model_agreement | model.agree_c | <= 0.2 | 0.0015 | 0.0005 | 0.0011 | C | model, block runs on the extracted core |
| seq_failures | seq_rtl.failures | <= 0 | 0 | - | - |  | RTL and model |
| seq_rdy | seq_rtl.rdy_clocks | <= 200 | 186 | - | - | clocks | RTL and model |
| seq_reset | seq_reset.unknown_outputs | <= 0 | 0 | - | - |  | RTL |
| flow_setup_slack | flow.setup_slack_ns | >= 0 | 2.746 | - | - | ns | routed layout |
| flow_hold_slack | flow.hold_slack_ns | >= 0 | 0.171 | - | - | ns | routed layout |
| flow_violations | flow.violations | <= 0 | 0 | - | - |  | routed layout |
| vp_high | dc_temp.vdiff_min_mv | >= 40 | 55.06 | 55.08 | 55.04 | mV | extracted core |
| dyn_error | tran.dyn_c | <= 0.1 | 0.005163 | 0.01088 | 0.05025 | C | extracted core |
| dyn_error_typical | tran.dyn_c | <= 0.1 | 0.01697, 0.01589 | - | - | C | extracted core |
| supply_change_running | tran_supply.drun_c | <= 0.3 | - | - | 0.01538 | C | extracted core |
| selector_offset | hold.hold_c | <= 0.088 (sigma of 30) | 0.07237 | - | - | C | extracted core |
| ripple_mismatch | tran_mm.ripple_c | <= 0.25 | - | - | 0.08592 | C | schematic |
| rdy_error | tran.rdy_err_c | <= 0.5 | 0.01148 | 0.0117 | 0.01157 | C | extracted core |
| pd_outputs | pd.pd_vout_mv | <= 1 | 0.0003659 | 0.0006181 | 0.003956 | mV | extracted core |
| supply_order | order.order_rdy_clocks | >= 186 | 199.4 | 204.4 | 199.4 | clocks | extracted core |
| brownout_rdy | brownout.dip_rdy_clocks | >= 186 | 188.4 | - | - | clocks | extracted core |
| brownout_error | brownout.dip_err_c | <= 0.5 | 0.002443 | - | - | C | extracted core |
| headroom | headroom.overdrive_mv | >= 150 | - | 184.4 | - | mV | schematic |
| drv_margin | drv.margin_ns | >= 5 | 16.14 | 16.11 | 15.12 | ns | schematic |
| filter_attenuation | sel_filt.att62k_db | >= 24 (stretch) | 25.92 | 28.75 | 23.08 | dB | schematic |
| filter_tau | sel_filt.tau_dom_us | <= 25 (stretch) | 21.83 | 26.15 | 18.13 | us | schematic |
| noise | noise.noise_c | (stretch) | 0.132 | 0.1162 | 0.1525 | C | extracted core |
| substate_spread | dc_room.t1_c | (sigma of 100) (stretch) | 0.49 | - | - | C | extracted core |
| unit_current | model.iu_ua | >= 0.35 <= 0.75 | 0.4977 | 0.4515 | 0.569 | uA | model, block runs on the extracted core |
| adc_sampling | sample.err_c | <= 0.1 | 0.003299 | 0.0173 | 0.000146 | C | extracted core |
| rdy_time | tran.rdy_us | <= 100 | 95.7 | 97.2 | 94.7 | us | extracted core |
| core_nonlinearity | core_dc.nl_c | <= 0.5 | 0.1281 | 0.1292 | 0.1272 | C | extracted core |

Figures from `clean-clone .ci/run of commit 5eb27fb, 2026-12-24`; '-' marks a corner that the row does not ask for; 'no value' a run that gave none. 'extracted core': the drawn core's extracted netlist (Magic's capacitance with the emitter routes' resistance) with the other blocks as schematics.

The planted faults (ls_stuck, no_startup, bias_r1_wide, seq_swap_stuck and seq_no_reset in the
macro's configuration, core_dummy_on_ea in the core's) were each caught in the same run, which
ended `SIGNOFF PASS` for both configurations and took 179.4 core-minutes of user time (48.6
minutes with four simulations at once, nothing else running on the machine).

## Using it

Two commands do all set-up on a machine with the tools below:

    make demo     # the whole macro at typical: the tran bench (d_cosim) through signoff, tt corner
    make test     # the core's layout, pytest, the sequencer's Verilator bench, and signoff run
                  # on signoff/abotemp.toml and signoff/abotemp_core.toml

Outside CI, `make model_studies` runs the model's long studies, `make plots` draws the
datasheet's plots from the last `signoff run`, and `make crossings`, `make tran_convergence` and
`make supply_27` make the runs that the design review table and the datasheet record (the
crossings of the specification's ranges, tran with every tolerance halved, and the running
output's supply pair at 27 C).

Tools the project needs (not installed by it): **signoff** (the project's sign-off command,
`signoff help`; the last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off), ngspice 45 with XSPICE d_cosim and `vlnggen`, Verilator 5, Icarus Verilog 13, Yosys and
OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, Magic and KLayout, tclsh, the
SKY130 kit under `$PDK_ROOT`, GNU make, g++ and Python 3 (pytest is installed into `build/venv`
by `make`), and gnuplot (Debian package gnuplot-nox) for `make plots` only. `.ci/run` is the CI: it installs the Debian packages it calls, runs `make test`,
prints `signoff/pending` and the run's CPU time.

| path | what |
|---|---|
| `spice/` | one block a file: abotemp_bias (beta multiplier, watching start-up, BOK), abotemp_unit, abotemp_core, abotemp_sel, abotemp_filt, abotemp_ls, abotemp_drv (generated by `tools/gen_drv.py`), abotemp_clkin; the levels abotemp_analog and abotemp |
| `layout/` | `abotemp_core.tcl`, the Magic script that draws the core from the kit's device generators (`make layout` builds build/layout/abotemp_core.gds); `abotemp_core_rc.tcl`, the netlist with the emitter routes' resistance; `abotemp_core_png.py` draws `doc/abotemp_core.png` (`make layout_png`) |
| `rtl/` | abotemp_seq.sv (sequencer), abotemp_seq_cosim.v (one input and one output vector for `ngspice vlnggen`; `make cosim`) |
| `model/` | abotemp_model.sv, the real-number model; abotemp_study.sv, its static mismatch and linearity studies; params_tt.txt, its nominal parameters for the sequencer's testbench (generated by `make model_params`) |
| `flow/` | the sequencer through the stock OpenROAD flow on sky130hd: config.mk, abotemp_seq.sdc and flow.tcl, which runs the flow and times the routed design at the slow and fast corners (bench flow) |
| `benches/` | plain ngspice decks, one job each: dc_temp, dc_room, dc_supply, headroom (generated by `tools/gen_dc.py`), tran with its DC twin tran_twin.cir (which dc_room sweeps too), tran_mm (generated by `tools/gen_tran_mm.py`), hold (generated by `tools/gen_hold.py`), pd, order, brownout, startup, bias_loop, drv (generated by `tools/gen_drv_bench.py`), core_dc, sel_filt, noise, sample (the chip's ADC sampling VP and VN), tran_supply (the running output at VDD 1.98 and 1.62 V); `on_schematic.tcl` runs headroom and tran_mm on the schematic cells, since extraction renumbers the core's devices they read; seq_rtl.sh and seq_rtl_tb.sv are the sequencer's Verilator bench around the model, seq_reset.tcl and seq_reset_tb.sv its Icarus reset test; model.tcl and model_tb.sv the model bench; spice_run.tcl the ngspice call of the command benches |
| `tools/nonlin.py` | the nonlinearity and transfer-line measurement (post script of dc_temp and core_dc, and of the model's linearity study); tests in `tests/` |
| `tools/` | also model_study.tcl (the model's long studies), plots.tcl and sample_plot.tcl (the datasheet's plots) and results_table.py (the results table above) |
| `tests/` | pytest cases (test_layout.py reads the core's GDS); `faults/` the deliberate test bugs that signoff applies to a copy; `cases/crossings.toml`, the crossing corners for `make crossings`; `cases/tran_half.toml`, tran with its tolerances halved for `make tran_convergence`; `cases/quad_aabb.patch`, the layout test's planted case |
| `signoff/` | `abotemp.toml` (cells, benches, project rows, faults), the locked `abotemp.limits.toml`, `abotemp_core.toml` (the drawn core alone, kind analog), and `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (each review finding, its test and state), `failures.md`, the plots and the core's picture |

## Architecture

As in the architecture of the plan ("abotemp architecture"), revised by its design reviews, with
these departures:

1. **ENS, the sequencer's enable and reset, replaces EN at the sequencer.** DRV makes ENS = EN,
   VDD present, VDDD present and BOK, the bias block's flag that the reference runs. A supply
   that rises while EN is high, or a VDD dip that stops the reference, resets the sequencer and
   gives a whole wake-up count once the reference runs again.
2. **PDS, a sequencer output, drives the power-down pull-downs on EA and EB** during the bias
   wait. DRV forces PD on whenever ENA is low.
3. **DRV has outputs FBYP and FBYPB** for the filters' bypass switches, forced on by ENA low.
   ENA low also resets every level shifter.
4. **The unit mirror is two pfet_01v8 W = 4 in series, L = 20 + 10 um** (0.31% matching against
   the second review's 0.4% budget; the kit's pfet bins end at L = 20 um).
5. **Filter: R1 = 420 kOhm, C1 = 20 pF, R2 = 1.12 MOhm, C2 = 10 pF**, and an IN-to-OUT nfet for
   the discharge in power-down, in an isolated p-well tied to IN.
6. **The selector's hold capacitors are 4 pF and its pfet wells sit on the hold nodes.**
7. **The sequencer's bridges** (d_cosim's dac_bridge) drive the vddd level whatever the VDDD
   pin does; they stand in for the sequencer's output cells.
8. **The cosim wrapper is `rtl/abotemp_seq_cosim.v`** (SystemVerilog in a .v file), since
   `ngspice vlnggen` names its library after the first argument ending in .v.
9. **The whole-macro benches use KLU and Gear integration;** tran and tran_supply run at
   ngspice's default tolerances with vntol halved and a 0.1 pC charge tolerance, where halving
   every tolerance moves tran's dyn_c by 0.0154 C at most over the three corners and tt at -40
   and 125 C (`make tran_convergence`; the design review table, "dyn_c convergence").
10. **The sequencer's reset synchroniser runs on the free clock**, so that its flops see clock
   edges while ENS holds them in reset; the rest of the sequencer runs on the gated clock.

11. **The pre-charge ends on the low branch.** For its last 12 clocks VN tracks EA, the low
   branch, without blanking, while VP stays on EB; the plan's pre-charge kept both outputs on
   the high branch until the rotation, so VN began the blanked rotation about 70 mV from its
   level and took it up only in the tracking halves (wake-up 53 us at ss_cold, against 44.6 us
   with this phase; block runs of tran).

Wake-up counts (parameters of `rtl/abotemp_seq.sv`): bias wait 8 clocks with PD on EA and EB and
every selector switch closed, pre-charge to 28 with both outputs on the high branch and to 40
with VN on the low branch (no blanking), filter bypassed; DEM with blanking from 40, bypass
released at 96, RDY at 184 (186 with the synchroniser, counted from ENS, which follows EN once
the reference runs, 1.7 to 4.3 us).
