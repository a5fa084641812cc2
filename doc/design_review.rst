abotemp design review table
===========================

Each finding of the design reviews ("abotemp design review of the plan": R1 to R8 on the plan,
the second review of the plan's cases 1 and 2, L1 to L5 on the first landing, N2, N4 and N5 on
the new rows) and each finding of our own runs, with the test or run that covers it and its state.
Unless a row names another run, figures come from the clean-clone CI run of commit 5eb27fb
(``.ci/run`` with an empty HOME, 2026-12-24: ``signoff run`` on both configurations, every
corner), given as tt / ss_cold / ff_hot, with the core's extracted netlist (Magic's capacitance
with the emitter routes' resistance) and the other blocks as schematics. "Block runs" are ``signoff sim`` of one bench at one corner, or
the hold bench run longer outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 16 12

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - PNP high injection and reverse Early voltage bend VP-VN at 2.5 uA per unit
     - serious
     - Iu = 0.5 uA
     - ``core_dc`` (own configuration, extracted core), ``dc_temp`` nl_c at every corner
     - met: core_dc 0.128 C at tt on the extracted core; dc_temp 0.185 / 0.179 / 0.197 C
   * - R2
     - VP-VN depends on the absolute unit current
     - serious
     - Iu = 0.5 uA; Iu change over supply and bias mismatch budgeted
     - ``dc_room`` iu_ua, ``dc_supply`` diu_pct
     - met: dsupply_c 0.0009 / 0.0008 / 0.0011 C, Iu 0.05% over supply
   * - R3
     - the filter input floats while the selector is blanked
     - serious
     - track-and-hold, hold capacitors (now 4 pF, see L2), half-size dummies on both sides of
       every switch (D4)
     - ``tran`` dyn_c (project row dyn_error, 0.1 C)
     - met: 0.0052 / 0.0109 / 0.0503 C
   * - R4
     - one mismatch draw must serve all 32 sub-states
     - serious
     - one instance, the sub-states as one DC sweep of one source (in dc_room, of tran's DC twin)
     - ``dc_room`` t1_c beside t_c
     - met: sigma 0.011 C averaged, 0.49 C for sub-state 0 alone (100 samples)
   * - R5
     - wake-up counts overlapped the bias start and the pre-charge
     - serious
     - counts in sequence; the sequencer's reset now also waits for the reference (BOK)
     - ``tran`` wake_us and rdy_err_c, ``startup``
     - met: wake_us 33.6 / 43.1 / 30.1 us, rdy_err_c 0.011 / 0.012 / 0.012 C
   * - R6
     - switches lack gate drive at ss, -40 C, 1.62 V
     - serious
     - lvt switches with the body on a terminal; selector wells now on the hold nodes, VSB still 0
     - ``headroom`` at ss_cold (schematic cells, see "extracted core" below)
     - met: least overdrive 184 mV (crossbar), selector 224 mV
   * - R7
     - power-down depended on the sequencer and VDDD
     - serious
     - ENA forces the power-down set; every level shifter reset by ENA (L3)
     - ``pd``
     - met: 0.0008 / 0.0007 / 0.023 uA, outputs under 0.004 mV
   * - R8
     - a DC bench cannot see a wrong state
     - serious
     - every point of dc_temp, dc_supply and headroom checked (DRV outputs at rails, unit current
       0.5..2x); dc_room, the 100-sample mismatch run at 27 C, sweeps tran's DC twin (ideal gate
       sources, no driver) and checks the unit current; planted fault ls_stuck
     - fault ``ls_stuck`` fails drv_margin (``drv``, every corner; the DC state check caught it in a
       block run at tt); ``drv`` pd_ok checks every latch with VDDD at 0
     - met: ls_stuck caught
   * - S1
     - (second review, case 1) a supply rising while EN is high left the sequencer unreset
     - serious
     - ENS = EN, both supplies and BOK, the sequencer's asynchronous reset
     - ``order`` (project row supply_order)
     - met: 199.4 / 204.4 / 199.4 clocks (limit 186)
   * - S2
     - (second review, case 2) 1% unit mismatch would break the ripple row when hot
     - serious
     - unit mirror L = 20 + 10 um (0.31% sigma)
     - ``tran_mm`` at ff_hot (schematic cells)
     - met: 0.086 C with the 3-sigma tone of the 0.4% budget
   * - L1
     - tran's DC twin solved by KLU, 0.32 mV high at tt
     - serious
     - the twin is a circuit of its own, swept with the default sparse solver and the DC benches'
       tolerances after the transient (solved inside the transient's circuit it settled in a false
       state); tran with Gear at tolerances where halving them moves dyn_c by 0.02 C or less
     - ``tran`` dc_avg_mv against dc_supply's 1.8 V point with the whole driver (equal to 0.1 uV
       when it was fixed); ``make tran_convergence`` (table "dyn_c convergence")
     - met: reference fixed; halving every tolerance moves dyn_c 0.0154 C at most over the three
       corners and tt at -40 and 125 C (see "dyn_c convergence", and D4)
   * - L2
     - the selector's pfet wells on EA and EB put the output 2.1 to 2.2 C high
     - serious
     - wells on the hold nodes; the hold capacitors 2 to 4 pF (the opening switch's charge differs
       between the two levels, and the filter's slow coupling turns it into an offset near 1/C)
     - ``tran`` dyn_c and dyn_signed_c; ``hold`` (project row selector_offset)
     - met: dyn_c 0.0052 / 0.0109 / 0.0503 C; dyn_signed_c at tt -0.017 / +0.005 / +0.016 C at -40 / 27 / 125 C (see D4);
       selector_offset sigma 0.072 C (30 samples, limit 0.088 C; 0.064 C before the emitter-side
       dummies, which add their own mismatch)
   * - L3
     - 7.29 uA into VDD at ff_hot with VDDD absent and EN low
     - serious
     - found with the driver alone and an ammeter on every device: two level shifters floating
       through mid-rail; ENA now gates each shifter's set side and resets it
     - ``pd`` (locked row pd_current)
     - met: 0.023 uA at ff_hot
   * - L4
     - a VDD dip to 0.9 V for 10 us left the reference off at ss_cold
     - serious
     - a start-up that watches the reference continuously (no current once running or in
       power-down), BOK into the sequencer's reset
     - ``startup`` (three events), ``brownout`` (whole macro, tt)
     - met: settle_us 4.9 / 7.1 / 5.7 us; after the dip RDY falls within 1.6 us and rises again
       188.4 clocks after the dip, within 0.002 C of the settled output
   * - L5
     - the sensitivity is 2.2% above (k/q) ln 15
     - note
     - none: the kit's device; the transfer line and n_eff per corner are printed for the datasheet
     - ``dc_temp`` slope_uv_per_c, n_eff, read_err_c against the typical line (64.555 mV at 0 C,
       238.585 uV/C)
     - reported: n_eff 1.0224 / 1.0215 / 1.0238; reading error 0.19 / 0.28 / 0.34 C at most
   * - N4
     - dropping all of EA's and EB's wire estimate when the core is drawn flatters the transients
     - minor
     - 5 fF each for the route to the selector stays in abotemp_analog, marked estimated
     - ``tran`` on the extracted core
     - done
   * - N5
     - dyn_c signs that differ over temperature add to the output's nonlinearity unseen
     - minor
     - tran prints dyn_signed_c
     - ``tran`` at tt, -40 / 27 / 125 C
     - met: spread 0.033 C, under 0.3 C
   * - B1
     - the reference's loop had 26 to 28 deg of phase margin at every corner (found by the new
       bias_loop bench; the earlier design too)
     - serious
     - CC 0.2 to 0.8 pF
     - ``bias_loop`` (locked row bias_stability)
     - met: 55.3 / 55.2 / 56.6 deg
   * - B2
     - every DC operating point fell back to gmin stepping; CI took 206 core-minutes
     - minor
     - sub-states as DC sweeps, nodesets at the reference's operating point (signoff runs ngspice
       in HSPICE mode, which solves every sweep point from scratch)
     - CI time in the README
     - done
   * - B3
     - trapezoidal integration rang on the emitter nodes once the core was drawn (0.9 mV between
       a closed switch's terminals in a waveform)
     - minor
     - Gear integration in every whole-macro bench
     - hold bench block runs
     - done
   * - N2
     - a circuit fault that moves a model figure cannot be caught by model_agreement, since the
       model takes its parameters from the faulty block
     - serious
     - project row unit_current (0.35 to 0.75 uA) on the model bench's block run; planted fault
       bias_r1_wide (R1 placed as the 0.69 um wide res_high_po)
     - ``model`` iu_ua; fault bias_r1_wide
     - met: 0.498 / 0.452 / 0.569 uA (block runs, 27 C); with the fault 1.32 / 1.15 / 1.59 uA while
       agree_c stays 0.002 / 0.021 / 0.001 C
   * - M1
     - the model's unit currents, taken as the drop in the core's supply current with one unit
       switched off, read unit 0 0.2% low at ff_hot and agree_c 0.097 C: with both switches open
       the unit's drain rises to VDD and its two lvt switches leak about 56 nA
     - minor
     - each unit's current is read from its own mirror device in the 32 sub-states of tran's DC
       twin, on the high and on the low branch
     - ``model`` agree_c
     - met: 0.0015 / 0.0005 / 0.0011 C (before the low-branch currents were read at their own
       sub-states, the sweep of 16 points had been indexed as one of 32)
   * - Q1
     - with EN_S low from power-up the sequencer's registers stayed unknown in Icarus (no reset
       edge, and the synchroniser's clock is gated), and 23 of 24 outputs went x when EN_S rose;
       the Verilator bench had hidden it with a 2 ns EN_S pulse
     - serious
     - the synchroniser runs on the free clock, so its flops see edges while EN_S holds them;
       the pulse is gone from the Verilator bench
     - ``seq_reset`` (locked row), fault seq_no_reset
     - met: 0 unknown outputs, RDY 186 clocks after EN_S
   * - Q2
     - the Yosys front ends rejected the count's reset written as one condition of EN_S and the
       synchroniser
     - minor
     - the asynchronous and the synchronous reset as two branches
     - ``flow``
     - met: setup 2.746 ns, hold 0.171 ns, 0 violations
   * - Q3
     - RDY rose 202.4 clocks after EN at ss_cold (101.2 us, tran), over the specification's
       at most 200 clocks after enable: the count was 194 clocks from ENS, which waits for the
       reference to start
     - serious
     - see D1
     - project row rdy_time (``tran`` rdy_us, 100 us)
     - closed by D1
   * - D1
     - RDY rose 202.4 clocks after EN at ss_cold (tran) and 200.4 at the crossing ff, 125 C,
       1.62 V, over the specification's 200: the 24-clock bias wait was sized for a count from
       EN, and ENS also waits for the reference (BOK)
     - serious
     - bias wait 8 clocks, and the pre-charge's last 12 clocks with VN on the low branch,
       unblanked (N_LOW); RDY at 184 (186 from ENS); rows supply_order and brownout_rdy hold 186
     - project row rdy_time (``tran`` rdy_us, 100 us) at every corner; ``tran`` at ff_hot_lowv
       once (see "The crossings"); ``seq_rtl``, ``order``, ``brownout``
     - met: RDY 95.7 / 97.2 / 94.7 us after EN (191.4 / 194.4 / 189.4 clocks), 192.4 clocks at
       ff_hot_lowv; wake-up 33.6 / 43.1 / 30.1 us, so the stretch line (50 us) is met as well;
       rdy_err_c 0.011 / 0.012 / 0.012 C; supply_order 199.4 / 204.4 / 199.4 clocks,
       brownout_rdy 188.4 clocks
   * - D2
     - EA and EB were sensed where the crossbar's current joined the emitter lines, +58 uV
       (0.25 C) on averaged VP-VN that the capacitance-only extraction could not see
     - serious
     - Kelvin lines on every active emitter (force and sense, B's routes the mirror of A's); the
       simulated netlist carries the routes' resistance (``make layout``, Magic's capacitance
       with resistors from the drawn geometry); signoff's own resistance extraction stops on
       the cell ('tool:' row core_rc_extraction in signoff/pending)
     - ``core_dc`` and ``dc_temp`` at tt before and after (block runs, table "The emitter
       routes" below); every bench on the new netlist
     - met: the routes move mean VP-VN by +61 uV before and by 0.00 uV after; the netlist leaves
       out the VDD column, VSS and the L and H buses (core_rc_extraction)
   * - D3
     - one line of the layout script that puts both A devices in one column passed DRC, LVS and
       every figure; the base straps broke the quad's point symmetry (about 9 uV, estimate)
     - serious
     - metal1 grid over the collector rings with point-symmetric straps; a 2 um VDD column; a
       test of the GDS
     - ``tests/test_layout.py`` (pytest with the klayout module): equal A and B centroids, the
       full dummy ring, equal route lengths per layer for A and B, the units' order; planted case
       tests/cases/quad_aabb.patch (A A / B B), which the centroid assertion must catch
     - met: the test passes on the drawn core and its planted case fails the centroid assertion
       alone (pytest in the CI run)
   * - D4
     - halving tran's tolerances moved dyn_c by 0.022 C at ss_cold (0.02 C allowed); the running
       output moved 0.155 C between 1.62 and 1.98 V at ff, 125 C, where the static average moved
       0.003 C; dyn_c 0.18 C at tt, 125 C against the project's 0.1 C, listed nowhere
     - serious
     - tran at every tolerance half of the earlier setting; the hot-end cause found (the
       opening switch's gate charge on its well, the hold node, half returned; the closing
       switch's uncancelled half charge on the low branch) and mended with half-size dummies on
       the emitter side of every selector switch as well; bench tran_supply
     - ``tran`` against the same deck with every tolerance halved again (``make
       tran_convergence``, table "dyn_c convergence"); project rows dyn_error_typical (tt, -40
       and 125 C) and supply_change_running (``tran_supply`` at ff_hot); the 27 C pair once
       outside CI
     - met: dyn_c 0.0052 / 0.0109 / 0.0503 C, at tt 0.017 and 0.016 C at -40 and 125 C (was
       0.18 C at 125 C); halving every tolerance moves it 0.0154 C at most; supply_change_running
       +0.015 C at ff, 125 C (was 0.155 C); the 27 C pair (``make supply_27``, commit 58a5ce3)
       +0.004 / -0.029 / +0.007 C; selector_offset sigma 0.072 C (limit 0.088 C)
   * - D5
     - no wire load on the 36 gate routes from the driver to the core, the selector's eight gate
       lines, the bypass, ENA, PD and BOK
     - serious
     - route estimates from a floorplan sketch (README, "The drawn core and the wire loads"),
       marked as estimates in abotemp_analog, 1.2 to 25 fF; no series resistance (the longest,
       ENA, about 100 ohm against its driver's kilohms)
     - ``tran`` and ``hold`` on the loaded netlist
     - done: tran and hold ran on the loaded netlist in the CI run (figures under R3 and L2)
   * - D6
     - the model is compared only where it was fitted; its check cannot see a stuck swap
     - serious
     - none yet: the next work
     - none yet
     - open
   * - D7
     - the ADC's sampling was not characterised: a 2 pF capacitor reset to VSS kicks each output
       by about 117 mV (hand calculation)
     - serious
     - bench sample (static sub-state from sources, selector blanking at 2 MHz, each output on its
       own 2 pF reset to VSS through a transmission gate, bottom-plate sampling); sampling
       condition and acquisition time in the datasheet
     - project row adc_sampling (``sample`` err_c, 0.1 C, every corner)
     - met: err_c 0.0033 / 0.0173 / 0.0001 C, acquisition 183 / 227 / 141 us; at the crossings
       242 / 142 / 133 us (ff_hot_rchigh / ff_hot_lowv / ss_cold_rclow, block runs at 2c39cc6)
   * - D8
     - a new user's ``make demo`` stopped at once; the datasheet's accuracy and interface tables
       were missing
     - serious
     - none yet: the next work (``make demo`` now builds the layout it needs)
     - none yet
     - open
   * - D9
     - self-made tests let mutants of the nonlinearity, the model and the parameter reader through
     - serious
     - none yet: the next work
     - none yet
     - open

dyn_c convergence
-----------------

The tran bench at three settings on the landed netlist (the Kelvin core's netlist with its
routes' resistance, the selector with dummies on both sides, the route estimates), KLU and Gear
throughout, block runs (``signoff sim``, 2026-12-23 and 24, several runs at once on one machine).
CI's setting is ngspice's defaults with vntol halved and a 0.1 pC charge tolerance; "halved"
halves reltol, vntol, abstol and the charge tolerance together (``make tran_convergence``
writes that deck), and "halved again" halves them once more. Figures are dyn_signed_c in C.

.. list-table::
   :header-rows: 1

   * - condition
     - CI's setting
     - halved
     - halved again
     - largest move
   * - tt, 27 C
     - +0.0071
     - -0.0016
     - +0.0037
     - 0.0087
   * - ss_cold
     - +0.0106
     - +0.0052
     - +0.0065
     - 0.0054
   * - ff_hot
     - +0.0514
     - +0.0377
     - +0.0434
     - 0.0137
   * - tt, -40 C
     - -0.0160
     - -0.0006
     - -0.0006
     - 0.0154
   * - tt, 125 C
     - +0.0179
     - +0.0253
     - +0.0253
     - 0.0074

Halving every tolerance of CI's setting moves dyn_c by 0.0154 C at most, and halving again by
0.006 C at most, within the specification's 0.02 C at every corner and at both ends of the
temperature range. Before the selector's emitter-side dummies the same halving moved it 0.022 C
at ss_cold (0.069 against 0.092 C): the pedestals that the dummies now return were what the step
control resolved differently. CI keeps its setting: the halved one costs 1.57 times its CPU time
(1473 against 930 s at tt on an earlier netlist, five runs at once), and with the sample and tran_supply benches added CI would pass the
200 core-minute budget (estimate from these runs' CPU times, which rise with the machine's load). With
trapezoidal integration and a 0.1 pC charge tolerance, the setting of the first landing, the
bench read -0.138 C at an earlier netlist, and the hold bench showed +0.31 C against -0.18 C
with Gear.

The emitter routes
------------------

core_dc (the core's own configuration) and dc_temp at tt, block runs (``signoff sim``,
2026-12-23) on three netlists of the core: the layout before the Kelvin lines with capacitance
only, the same with its routes' resistance inserted, and the Kelvin layout with the
resistance of its routes (the netlist that ``make layout`` now makes). "Route effect" is the
mean VP-VN with the route resistance less that without it.

.. list-table::
   :header-rows: 1

   * - netlist
     - core_dc nl_c
     - dc_temp nl_c
     - route effect on mean VP-VN
   * - before the Kelvin lines, capacitance only
     - 0.12819 C
     - 0.18542 C
     - (reference)
   * - before the Kelvin lines, with the routes' resistance
     - 0.12635 C
     - 0.1898 C
     - +61 uV at 25 C (dc_temp +43 to +94 uV from -40 to 125 C)
   * - Kelvin lines, with the routes' resistance
     - 0.12812 C
     - 0.18541 C
     - +0.00 uV

The resistance that the netlist leaves out (the VDD column, about 30 uV of spread between the
units' sources, computed from the drawn 2 um column and not simulated; VSS; the L and H buses, which carry
the current before the force lines) stays in signoff/pending (core_rc_extraction).

The crossings
-------------

Each block's shortest bench once at the crossings of the specification's ranges (the command of
``make crossings``, 2026-12-24, on the Kelvin core's netlist with its routes' resistance and the
selector with dummies on both sides; slow and cold is the locked corner ss_cold): fast and hot
at low supply (ff_hot_lowv: ff, 125 C, 1.62 V, res and cap low), slow transistors with fast
passives (ss_cold_rclow: ss, -40 C, 1.62 V, res and cap low), fast transistors with slow
passives (ff_hot_rchigh: ff, 125 C, 1.98 V, res and cap high). The clock input and the
sequencer ran inside pd, a whole-macro transient. tran ran once at each crossing (``signoff
sim`` of tests/cases/crossings.toml, same day and netlist): RDY's count at ff_hot_lowv, and the
filter's budget lines, which move at the passive crossings.

.. list-table::
   :header-rows: 1

   * - block, bench
     - ff_hot_lowv
     - ss_cold_rclow
     - ff_hot_rchigh
     - state
   * - bias: startup settle_us, bias_loop pm_deg
     - 6.46 us, 56.5 deg
     - 7.28 us, 54.8 deg
     - 6.80 us, 56.1 deg
     - met (12 us, 45 deg)
   * - core: core_dc nl_c
     - 0.127 C
     - 0.126 C
     - 0.130 C
     - met (0.5 C)
   * - driver: drv margin_ns, every state check
     - 15.1 ns, pass
     - 16.1 ns, pass
     - 15.1 ns, pass
     - met (5 ns)
   * - selector: hold hold_c (nominal, a few microseconds)
     - +0.010 C
     - +0.002 C
     - +0.039 C
     - reported (no row on the nominal)
   * - filter: sel_filt att62k_db, tau_dom_us (stretch budget lines)
     - 23.1 dB, 18.1 us
     - 20.8 dB, 15.5 us
     - 31.3 dB, 30.6 us
     - budget lines missed at the passive crossings; listed in signoff/pending (filter_corners);
       tran below
   * - whole macro: pd pd_ivdd_ua, pd_vout_mv, discharge
     - 0.019 uA, 0.005 mV, 3.3 us
     - 0.0007 uA, 0.0006 mV, 2.7 us
     - 0.023 uA, 0.004 mV, 3.4 us
     - met (1 uA, 1 mV)
   * - whole macro: tran wake_us, ripple_c, dyn_signed_c, rdy_us (rdy_err_c)
     - 32.1 us, 0.0006 C, +0.031 C, 96.2 us = 192.4 clocks (0.006 C)
     - 31.7 us, 0.0023 C, +0.011 C, 97.2 us = 194.4 clocks (0.006 C)
     - 44.5 us, 0.0018 C, +0.063 C, 94.7 us = 189.4 clocks (0.078 C)
     - met: binding wake_up (100 us), ripple (0.25 C), the project rows dyn_error (0.1 C),
       rdy_time (100 us) and rdy_error (0.5 C), and the stretch wake-up line (50 us), which
       ff_hot_rchigh missed with 91.1 us in the previous landing

CI time
-------

The clean-clone run named in the README (commit 5eb27fb, nothing else running on the machine):
179.4 core-minutes of user time and 1.3 of system time, 48.6 minutes with four
simulations at once. Its tran runs end at 204.2 us; the window's mean then lies within 0.002 C
of a run to 300.2 us at every corner and at tt -40 and 125 C (read from the waveforms of the
clean-clone run of commit e05f922, whose tran ran to 300.2 us). That run read 262.4
core-minutes while four to six block simulations ran beside it on the same machine for half of
its 70 minutes. The same 40 us of the tran deck at tt took 354 s of CPU time with eight
simulations on the machine and 121 s with four, so CPU time measured this way moves by a
factor of about three with the machine's load, and each figure here holds for its own run.
The benches added since the previous landing are sample (three corners) and tran_supply (two
runs to 116.2 us at ff_hot).

The earlier landings' runs: 127.0 core-minutes at commit ce7546b (tran 68 in five runs of 12 to
15 minutes, dc_temp 21, order 12, hold 7, pd 7, tran_mm 5, brownout 4, dc_supply 2.5, drv 2,
dc_room 1.3, the faults and the core's configuration about 3, in the run of commit dc14e24);
247.6 core-minutes in the landing before, with tran at 0.7 of every default tolerance.
