# Review table

The project's own record of each finding of the design review of the plan ("abotemp design
review of the plan", R1 to R8) and of the second review of the plan (cases 1 and 2, entered here
in the project's words: the issue that carried them names a `doc/design_review.rst`, and this
table is where the project keeps its review findings). Each row names the test or run that
shows it and its state. "Met" means the figure was met in the runs named; figures are given tt / ss_cold / ff_hot,
from single-bench `signoff sim` runs of the committed decks on 2026-12-22, and the CI run's
figures are in the README's results table.

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| R1 | PNP high injection and VAR bend VP-VN; Iu = 0.5 uA | `core_dc` (core alone, ideal bias and gates: nl_c, project row core_nonlinearity); `dc_temp` nl_c at every corner (row nonlinearity) | met: core_dc nl_c 0.128 / 0.129 / 0.127 C and dc_temp nl_c 0.186 / 0.180 / 0.199 C (tt / ss_cold / ff_hot) |
| R2 | VP-VN depends on the absolute unit current | `dc_room` prints iu_ua beside t_c; `dc_supply` prints iu_min_ua, iu_max_ua and diu_pct beside dsupply_c | met: Iu 0.489..0.511 uA over 100 samples (dc_room), Iu change over supply 0.05% (dc_supply, every corner); dsupply_c 0.0009 / 0.0008 / 0.0011 C |
| R3 | filter input floats while blanked: track-and-hold with 2 pF hold caps and half-size dummies | `tran` prints dyn_c, the settled mean less the DC 32-sub-state average of a twin at the same corner (project row dyn_error, 0.1 C) | open: dyn_c 0.71 / 0.71 / 2.18 C against 0.1 C (row dyn_error, on signoff/pending); cause not found yet, the transient's step control ruled out (default chgtol gives 0.712 C at tt) |
| R4 | one mismatch draw must serve all 32 sub-states | the DC benches step the sub-states with `alter` in one parse of one instance (`tools/gen_dc.py`); `dc_room` prints t1_c (sub-state 0 alone) beside t_c, and the stretch row substate_spread takes its sigma over the same 100 samples | met: over 100 samples at tt the average reads with sigma 0.011 C, sub-state 0 alone with sigma 0.49 C |
| R5 | wake-up counts overlapped the bias start and pre-charge | counts in sequence in `rtl/abotemp_seq.sv` (checked by `seq_rtl`); `tran` prints wake_us, rdy_us, rdy_err_c (project row rdy_error) and vn_err_byp_mv at every corner; `startup` prints the bias settling time (project row startup, 12 us) | met: wake_us 44.5 / 55.9 / 54.8 us, RDY at 96.7 us, rdy_err_c 0.028 / 0.19 / 0.011 C, VN 0.21 / 0.30 / 0.26 mV from settled at bypass release; startup settles in 6.7 / 9.7 / 5.4 us |
| R6 | switches lack gate drive at ss, -40 C, 1.62 V | `headroom` at ss_cold over the 32 sub-states: least overdrive of steering, crossbar, selector and bypass switches (project row headroom, 150 mV), mirror and cascode VSD - VDSAT, high/low unit-current error in ppm | met at ss_cold: least overdrive 184 mV (crossbar), mirror and cascode VSD - VDSAT 187 and 205 mV, 4.5 ppm high/low unit-current error |
| R7 | power-down depended on the sequencer and VDDD | DRV's ENA = EN and VDDD present forces the power-down set; `pd` transient: VDDD absent with EN high and low, EN low, EN falling mid-cycle, both supply orders (project rows pd_current, pd_outputs) | partly open: the power-down set holds (VDD current 0.0016 / 0.30 uA at tt / ss_cold), but 7.29 uA at ff_hot with VDDD absent and EN low (row pd_current), and VP, VN take 73 / 99.9 us to fall under 1 mV after EN falls (row pd_outputs missed at ss_cold); both on signoff/pending |
| R8 | a DC bench cannot see a wrong state | every DC bench checks each sub-state (each DRV output within 50 mV of the rail the sub-state asks for, unit current 0.5..2 x 0.5 uA, no transient operating point: `optran` is off, so a failed op stops the deck) and prints no figure otherwise; `.nodeset` on VBP and VBC; bridges at the vddd level. Planted fault `ls_stuck` (the SWAP level shifter cannot flip at VDD 1.98 V, VDDD 1.62 V) must fail row supply_change; `drv` prints ls_delay_ns and margin_ns at both opposite-end supply pairs (project row drv_margin) | met: the state checks run in every DC bench; with ls_stuck planted dc_supply prints no figure (state check failed in the SWAP-high sub-states at VDD 1.8 to 1.98 V, tt); drv: level-shifter delay 0.60 / 0.77 / 0.48 ns, margin 16.2 / 16.5 / 15.4 ns |
| S1 | (second review, case 1) the sequencer was reset only by EN: a supply rising while EN is high left it in a random state | DRV makes ENS = EN, VDD and VDDD present, the sequencer's asynchronous reset; `seq_rtl` starts from random registers (Verilator `+verilator+rand+reset+2`) and checks the reset; `order` runs both supply orders with EN high and prints order_rdy_clocks (project row supply_order: a full count of 194 clocks after the second supply) | fixed: order_rdy_clocks 202 at every corner (a full count from ENS); seq_rtl from random registers: failures 0, RDY at 194 clocks. Random registers inside d_cosim are not tried (the Verilator library starts at zero) |
| S2 | (second review, case 2) unit mismatch at 1% would break the ripple row when hot, and the mismatch-free tran corners cannot see it | unit matching budgeted at 0.4%: the unit mirror is L = 20 + 10 um in series (about 0.31% from the kit's mismatch coefficients); the transient at ff_hot with a 3-sigma 62.5 kHz pattern of unit errors | fixed: unit sigma about 0.31% by the kit coefficients; tran_mm at ff_hot with the 3-sigma tone of the 0.4% budget (0.481% obtained): ripple 0.086 C against 0.25 C |
