# Review table

The project's own record of each finding of the design review of the plan ("abotemp design
review of the plan", R1 to R8) and of the second review of the plan (cases 1 and 2, entered here
in the project's words: the issue that carried them names a `doc/design_review.rst`, and this
table is where the project keeps its review findings). Each row names the test or run that
shows it and its state. "Met" means the figure was met in the run named; the figures are in
the README's results table, from the same run.

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| R1 | PNP high injection and VAR bend VP-VN; Iu = 0.5 uA | `core_dc` (core alone, ideal bias and gates: nl_c, project row core_nonlinearity); `dc_temp` nl_c at every corner (row nonlinearity) | R1_STATE |
| R2 | VP-VN depends on the absolute unit current | `dc_room` prints iu_ua beside t_c; `dc_supply` prints iu_min_ua, iu_max_ua and diu_pct beside dsupply_c | R2_STATE |
| R3 | filter input floats while blanked: track-and-hold with 2 pF hold caps and half-size dummies | `tran` prints dyn_c, the settled mean less the DC 32-sub-state average of a twin at the same corner (project row dyn_error, 0.1 C) | R3_STATE |
| R4 | one mismatch draw must serve all 32 sub-states | the DC benches step the sub-states with `alter` in one parse of one instance (`tools/gen_dc.py`); `dc_room` prints t1_c (sub-state 0 alone) beside t_c, and the stretch row substate_spread takes its sigma over the same 100 samples | R4_STATE |
| R5 | wake-up counts overlapped the bias start and pre-charge | counts in sequence in `rtl/abotemp_seq.sv` (checked by `seq_rtl`); `tran` prints wake_us, rdy_us, rdy_err_c (project row rdy_error) and vn_err_byp_mv at every corner; `startup` prints the bias settling time (project row startup, 12 us) | R5_STATE |
| R6 | switches lack gate drive at ss, -40 C, 1.62 V | `headroom` at ss_cold over the 32 sub-states: least overdrive of steering, crossbar, selector and bypass switches (project row headroom, 150 mV), mirror and cascode VSD - VDSAT, high/low unit-current error in ppm | R6_STATE |
| R7 | power-down depended on the sequencer and VDDD | DRV's ENA = EN and VDDD present forces the power-down set; `pd` transient: VDDD absent with EN high and low, EN low, EN falling mid-cycle, both supply orders (project rows pd_current, pd_outputs) | R7_STATE |
| R8 | a DC bench cannot see a wrong state | every DC bench checks each sub-state (each DRV output within 50 mV of the rail the sub-state asks for, unit current 0.5..2 x 0.5 uA, no transient operating point: `optran` is off, so a failed op stops the deck) and prints no figure otherwise; `.nodeset` on VBP and VBC; bridges at the vddd level. Planted fault `ls_stuck` (the SWAP level shifter cannot flip at VDD 1.98 V, VDDD 1.62 V) must fail row supply_change; `drv` prints ls_delay_ns and margin_ns at both opposite-end supply pairs (project row drv_margin) | R8_STATE |
| S1 | (second review, case 1) the sequencer was reset only by EN: a supply rising while EN is high left it in a random state | DRV makes ENS = EN, VDD and VDDD present, the sequencer's asynchronous reset; `seq_rtl` starts from random registers (Verilator `+verilator+rand+reset+2`) and checks the reset; `order` runs both supply orders with EN high and prints order_rdy_clocks (project row supply_order: a full count of 194 clocks after the second supply) | S1_STATE |
| S2 | (second review, case 2) unit mismatch at 1% would break the ripple row when hot, and the mismatch-free tran corners cannot see it | unit matching budgeted at 0.4%: the unit mirror is L = 20 + 10 um in series (about 0.31% from the kit's mismatch coefficients); the transient at ff_hot with a 3-sigma 62.5 kHz pattern of unit errors | S2_STATE |
