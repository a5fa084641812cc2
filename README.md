# abotemp

abotemp is a temperature-sensing hard macro on SKY130 for automotive body and powertrain
controllers. It puts out a voltage pair, VP and VN, whose difference is proportional to
absolute temperature: two branches of substrate PNPs biased 1:15 by sixteen current units,
rotated one at a time into the low branch (dynamic element matching), swapped between the two
PNP pairs every clock, read through a blanked track-and-hold selector and averaged by a
two-pole RC filter. A SystemVerilog sequencer runs it from a 2 MHz clock. The chip's ADC samples
VP and VN; no trim exists. Requirement: "abotemp specification" (0.5 C nonlinearity over
-40..125 C, 0.3 C 3-sigma spread, wake-up in 100 us, 0.25 C ripple, 0.3 C over supply, 80 uA).

**State: first cut, all blocks at transistor level on schematics; nothing is drawn yet and
nothing is signed off.** Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
the open items stand in `signoff/pending`.

```
 EN ─────┬──────────────────────────────────────┐         VDDD domain │ VDD domain
 CLK ─1k─┼─ CLKIN (Schmitt) ─ clk ─ SEQ (SystemVerilog, d_cosim) ─────┼─ DRV (level shifters,
         │                          lo[15:0] swap sel[3:0] byp pds     │   make-before-break,
         │                          rdy ─> RDY          ^ ENS          │   gate timing) ──┐
         └──────── EN ─────────────────────────────────────────────────┼─> ENA, ENS ─> BIAS ─┤ VBP VBC
                                                                                           v
  CORE: 16 cascode units ─ steering ─ L bus, H bus ─ crossbar ─ EA, EB ─ Q1Q2 | Q3Q4 (pnp_05v5)
                                                                │
                           SEL: 4 TGs, blanked, 2 pF hold caps ─ XP, XN ─ FILT x2 ─ VP, VN (2 pF loads)
```

## Results

All figures are on schematics with estimated wire loads (nothing is drawn yet), per corner: tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, res and cap high), ff_hot (125 C, 1.98 V, res and cap low); the first six rows are the specification's binding rows. The table is made by `tools/results_table.py` from that run's spec/values.csv. Missed rows (dyn_error, pd_current at ff_hot, pd_outputs at ss_cold) stand in `signoff/pending` with their cause as far as known. The three planted faults (seq_swap_stuck, ls_stuck, no_startup) were each caught in the same run.

| row | figure | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| nonlinearity | dc_temp.nl_c | <= 0.5 | 0.1859 | 0.1799 | 0.199 | C |
| mismatch_spread | dc_room.t_c | <= 0.1 (sigma of 100) | 0.01141 | - | - | C |
| wake_up | tran.wake_us | <= 100 | 44.52 | 55.86 | 54.84 | us |
| ripple | tran.ripple_c | <= 0.25 | 0.0008142 | 0.002228 | 0.0003857 | C |
| supply_change | dc_supply.dsupply_c | <= 0.3 | 0.0008549 | 0.0007555 | 0.001121 | C |
| supply_current | tran.iq_ua | <= 80 | 11.83 | - | - | uA |
| vp_high | dc_temp.vdiff_min_mv | >= 40 | 55.06 | 55.08 | 55.04 | mV |
| core_nonlinearity | core_dc.nl_c | <= 0.5 | 0.1282 | 0.1293 | 0.1272 | C |
| dyn_error | tran.dyn_c | <= 0.1 | 0.7101 | 0.7118 | 2.176 | C |
| ripple_mismatch | tran_mm.ripple_c | <= 0.25 | - | - | 0.08614 | C |
| rdy_error | tran.rdy_err_c | <= 0.5 | 0.02777 | 0.1907 | 0.01136 | C |
| seq_failures | seq_rtl.failures | <= 0 | 0 | - | - |  |
| seq_rdy | seq_rtl.rdy_clocks | <= 200 | 194 | - | - | clocks |
| pd_current | pd.pd_ivdd_ua | <= 1 | 0.001641 | 0.2959 | 7.288 | uA |
| pd_outputs | pd.pd_vout_mv | <= 1 | 0.1987 | 1.377 | 0.003952 | mV |
| supply_order | order.order_rdy_clocks | >= 194 | 202.4 | 202.4 | 202.4 | clocks |
| startup | startup.settle_us | <= 12 | 6.747 | 9.687 | 5.441 | us |
| headroom | headroom.overdrive_mv | >= 150 | - | 184.4 | - | mV |
| drv_margin | drv.margin_ns | >= 5 | 16.15 | 16.51 | 15.42 | ns |
| filter_attenuation | sel_filt.att62k_db | >= 24 (stretch) | 25.91 | 28.75 | 23.08 | dB |
| filter_tau | sel_filt.tau_dom_us | <= 25 (stretch) | 21.83 | 26.15 | 18.13 | us |
| noise | noise.noise_c | (stretch) | 0.132 | 0.1162 | 0.1525 | C |
| substate_spread | dc_room.t1_c | (sigma of 100) (stretch) | 0.4912 | - | - | C |

Figures from `.ci/run on a clean clone of commit fc6eb65, empty HOME, 2026-12-22: signoff run signoff/abotemp.toml, verdict SIGNOFF OPEN, 39 minutes on 8 cores`; '-' marks a corner that the row does not ask for; 'no value' a run that gave none.

`signoff/pending` holds one line per open item: keys `abotemp:spec:ROW` are rows of
`signoff/abotemp.toml` that a corner misses today (with the figure), and keys without a colon are
parts of the specification not built yet (the drawn core, the real-number model, the sequencer's
flow, the datasheet) or known design gaps.

## Using it

Two commands do all set-up on a machine with the tools below:

    make demo     # the whole macro at typical: the tran bench (d_cosim) through signoff, tt corner
    make test     # pytest, the sequencer's Verilator bench, and signoff run signoff/abotemp.toml

Tools the project needs (not installed by it): **signoff** (the project's sign-off command,
`signoff help`; the last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off), ngspice 45 with XSPICE d_cosim and `vlnggen`, Verilator 5, the SKY130 kit under
`$PDK_ROOT`, GNU make, g++ and Python 3 (pytest is installed into `build/venv` by `make`).
`.ci/run` is the CI: it installs the Debian packages it calls, runs `make test` and prints
`signoff/pending`.

| path | what |
|---|---|
| `spice/` | one block a file: abotemp_bias, abotemp_unit, abotemp_core, abotemp_sel, abotemp_filt, abotemp_ls, abotemp_drv (generated by `tools/gen_drv.py`), abotemp_clkin; the levels abotemp_analog and abotemp |
| `rtl/` | abotemp_seq.sv (sequencer), abotemp_seq_cosim.v (one input and one output vector for `ngspice vlnggen`; `make cosim` builds it into build/cosim) |
| `benches/` | plain ngspice decks, one job each: dc_temp, dc_room, dc_supply, headroom (generated by `tools/gen_dc.py`), tran, tran_mm (generated by `tools/gen_tran_mm.py` from tran), pd, order, startup, drv (generated by `tools/gen_drv_bench.py`), core_dc, sel_filt, noise; seq_rtl.sh and seq_rtl_tb.sv are the sequencer's Verilator bench |
| `tools/nonlin.py` | the nonlinearity measurement (post script of dc_temp and core_dc); tests in `tests/` |
| `tests/faults/` | deliberate test bugs, applied by signoff to a copy of the project |
| `signoff/` | `abotemp.toml` (cells, benches, project rows, faults), the locked `abotemp.limits.toml`, and `pending` |
| `docs/` | `review.md` (the design-review findings, the test of each and its state), `failures.md` |

## Architecture

As in the architecture of the plan ("abotemp architecture"), revised by its design review, with
these departures:

1. **ENS, the sequencer's enable and reset, replaces EN at the sequencer.** DRV makes
   ENS = EN and VDD present and VDDD present (ENA buffered into the VDDD domain). A supply that
   rises while EN is high therefore still resets the sequencer and gives a full wake-up count
   (second review of the plan, case 1). abotemp_analog gains the output ENS.
2. **PDS, a sequencer output, drives the power-down pull-downs on EA and EB** during the
   bias wait (the architecture has "outputs held at VSS by PD" there but no control for it).
   abotemp_analog and DRV gain the input PDS; DRV forces PD on whenever ENA is low.
3. **DRV has outputs FBYP and FBYPB** for the filters' bypass switches, forced on by ENA low.
4. **The unit mirror is two pfet_01v8 W = 4 in series, L = 20 + 10 um**: the second review
   (case 2) budgets unit matching at 0.4% sigma, which W = 4 L = 20 misses (0.46%), and the
   kit's pfet bins end at L = 20 um.
5. **Filter: R1 = 420 kOhm, C1 = 20 pF, R2 = 1.12 MOhm, C2 = 10 pF** instead of about
   800 kOhm and 10 pF each: the equal ladder splits its poles and misses the 24 dB at
   62.5 kHz budget at typical.
6. **The sequencer's bridges** (d_cosim's dac_bridge) drive the vddd level whatever the VDDD
   pin does; they stand in for the sequencer's output cells.
7. **The cosim wrapper is `rtl/abotemp_seq_cosim.v`** (SystemVerilog in a .v file), not .sv:
   `ngspice vlnggen` names its library after the first argument ending in .v.
8. **The transients run with KLU and `chgtol=1e-13`** (ngspice's default is 1e-14): a third of
   the time points, so that a 300 us whole-macro run fits CI on one thread; tran's dyn_c,
   against a DC twin, is the check on what that costs.

Wake-up counts (parameters of `rtl/abotemp_seq.sv`): bias wait 24 clocks with PD on EA/EB and
every selector switch closed, pre-charge to 48 with both outputs on the high branch and the
filter bypassed, DEM with blanking from 48, bypass released at 104, RDY at 192 (194 with the
synchroniser).
