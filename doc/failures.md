# Design failures met

Each entry: symptom, cause, fix. Newest last within each block.

## Bias (abotemp_bias)
- **Iu moved 6% over VDD.** The kit's nfet subthreshold output slope is about 1.5%/100 mV,
  not improved by longer L, and the node under VBP followed VDD. Fix: VBP driven through a
  follower, so the 8x device of the beta multiplier has room for a cascode (0.07% over
  1.62..1.98 V in the block bench).
- **Start-up injected into VBP left the current at 0.** VBC stuck at VDD kept the replica
  cascodes off and the follower fought the pull-down. Fix: inject into the NMOS gates, which
  pulls VBP, VBC and the follower input down together.
- **Start-up cleared too early, the loop crept up for over 30 us.** The clearing nfet acted as
  soon as the NMOS gates rose (they float high in power-down). Fix: inject with a pfet and
  clear with a copy of the unit mirror gated by VBP: clearing needs real reference current.
- **Settling 10.6..12.3 us at ss_cold**, slewing about 1.6 pF on VBP. Fix: follower sink doubled.
- **False 2..4% current steps at ff_hot in the start-up bench.** Trapezoidal ringing at
  breakpoints. Fix: `.option method=gear` in that bench.
- **Re-arming the start-up during a brown-out** (an extra nfet from the start-up node) drew
  2.7 uA in power-down, or made start-up a weak diode (33 us at ss_cold). Reverted; a dip of
  VDD to 0.9 V with ENA high still leaves the reference off at ss_cold (listed in
  signoff/pending).
- **Mirror saturation margin 75 mV at ss_cold** after the unit mirror became a series pair
  (L = 20 + 10 um). The cascode bias resistor set the mirror VSD for the shorter device. Fix:
  RC 730 -> 1000 um: mirror and cascode margins 187 and 205 mV (headroom bench, ss_cold).
- **A VDD dip to 0.9 V for 10 us left the reference off at ss_cold** (130 us later) and took
  over 13 us to recover at tt: the start-up was a set-once latch, re-armed only by ENA low or
  a ramp from 0 V. Fix: a start-up that watches the reference continuously (running flag K,
  pulled up by a unit-mirror copy, pulled down by three watchers whose VGS is negative while
  the reference runs), with an output BOK for the driver.
- **The new start-up throttled itself (ramp settling 11.1 us at tt).** A watcher pulled K to
  VBN (0.5..0.6 V), so the injector saw little gate drive. Fix: watchers into a separate node
  J, which switches K to VSS; the injector gate driven rail to rail by a NAND.
- **K jumped to 0.65 V at enable.** An isolating switch shared charge onto K. Fix: VBN held at
  VSS in power-down and the injector gated by ENA, so no switch is needed.
- **6.4 nA in power-down at ff 125 C.** The BOK gate at minimum L leaked. Fix: L 0.5 in all
  start-up logic (0.59 nA for the whole block).
- **Phase margin 26..28 deg at every corner, the earlier design included.** About 13 pF of unit
  mirror gates on VBP against the follower's 27 uS put a pole near 320 kHz, inside a 680 kHz
  crossover. More follower current raised the crossover as well (24..28 deg). Fix: CC 0.2 to
  0.8 pF (55..57 deg, bias_loop).
- **With the larger CC a VDD ramp hung for 20 us at tt and never started at ss -40 C.** VBD sat
  at 0 with the follower cut off. Fix: watcher MW3 (VBD below VBC), lvt in a well on VBC.
- **After a 1.2 V dip at ss -40 C, K rose with the reference at 25% current.** Fix: J's
  pull-down needs VBD as well as VBN (MJD in series); MKJ lvt.
- **BOK glitched during the restart after a dip.** The running copy was W 1 L 10, which
  conducts at a VBP where the 30 um unit mirror does not. Fix: the copy has the unit's L.

## Core, selector, filter
- **core_dc gave nl_c = 1.96 C with 0.3..0.5 mV jumps at the cold end.** ngspice's default
  reltol of 1e-3 stops an operating point up to 0.8 mV from the solution. Fix:
  `reltol=1e-6 vntol=1e-10 abstol=1e-15` in every DC bench (core_dc 0.128 C).
- **Headroom probe read 1.25 V of switch overdrive.** ngspice reports a pfet's vgs, vth and
  vdsat as magnitudes. Fix: vgs - vth for both flavours.
- **Crossbar at W = 2 dropped 69 mV at ss_cold with 15 units** (cascode margin 113 mV). Fix: W = 6.
- **Selector and bypass pfets had 81..145 mV of overdrive at ss_cold, the nfet none.** The well
  at VDD added about 0.8 V of body bias. Fix: wells tied to the source side (EA/EB, IN, n1):
  224..293 mV.
- **Filter leakage at ff_hot 24..32 uV** against 10 uV: nfet junctions on n1 and OUT times
  R1 + R2. Fix: one minimum nfet across R1 only, a pfet alone across R2 (3.2 uV).
- **The planned 800k/800k/10p/10p filter gave 23.7 dB and 24 us at tt:** the ladder's poles split
  apart. Fix: C1 = 20 pF, R1 = 420 kOhm, R2 = 1.12 MOhm (25.9 dB, 21.8 us at tt). Still open at
  the corners (signoff/pending).
- **High branch tracked with 39 ns at ss_cold (0.37% left after 250 ns).** Selector pfet W = 1,
  about 15 kOhm. Fix: W = 2 (28 ns, 158 ppm).
- **Unit matching over budget:** the second review of the plan (case 2) sets 0.4%; W = 4 L = 20
  gives 0.46%, and W = 4.6 L = 23 would not load (the kit's pfet bins stop at L = 20 um). In
  strong inversion sigma(dI/I) falls only with L. Fix: the mirror is two pfets in series,
  L = 20 + 10 um (about 0.31%).
- **The selector's pfet wells on EA and EB cost about 2 C of dynamic error** (tran, every
  corner). At each closure the falling gate pulled a few fC through the gate-to-well
  capacitance out of the 0.5 uA branch, which recovers with about 140 ns against a 250 ns track
  phase. Fix: wells on the hold nodes XP and XN, where the charge of the closing edge returns at
  the opening edge.
- **The hold bench read -0.007 C where the tran bench settled near -0.10 C.** During the hold
  the hold node relaxes toward the filter's first node through R1 (0.84 us with 2 pF), so the
  level-dependent part of the opening switch's charge (XN, 70 mV lower, takes about 10% more)
  builds up as an offset over the filter's settling, about 60 us. Fix: the hold capacitors
  2 to 4 pF (steady state -0.13..-0.17 to -0.04..-0.08 C in the hold bench run for 60 us);
  the CI hold bench stays short and says that the filter's coupling is not in it.
- **Dummy resizing and wells on the H bus did not remove the offset.** Pfet dummies from 0.5
  to 3 um moved the opening jump by about 1.1 mV per um on both hold nodes alike; wells on
  the H bus gave -0.03 C at tt but +0.19 C at ff_hot and -0.15 C at ss_cold.
- **core_dc and the DC benches printed no figure on the extracted core.** They read device
  currents inside the core, and extraction renumbers its devices. Fix: the unit current is
  read at the reference's replica branch, core_dc checks node voltages and the core's supply
  current, and headroom and tran_mm (which read or alter core devices by name) run on the
  schematic cells through benches/on_schematic.tcl.
- **Magic stopped with `can't read "delx"` on a second run.** `load abotemp_core` picked up the
  .mag of the first run, and gencell took its edit path. Fix: `make layout` empties build/layout.
- **72 Magic errors at the M1B/M2 boundary, then 36 n-well spacing errors.** The cascode's tap
  ring was shorter than the mirror's, and once moved apart the two VDD wells stood 0.07 um
  apart. Fix: the cascode placed so that the wells overlap by 0.045 um.
- **12 metal1 minimum-area errors at the crossbar.** The generator's unused gate contacts.
  Fix: only the gate contact used is drawn (`topc`/`botc`).
- **First LVS: every unit's Sm node open.** The strap stopped 0.34 um short of the L = 10
  device's source. Fix: strap extended.
- **7.3 uA into VDD at ff_hot with VDDD absent and EN low (0.30 uA at ss_cold).** A level
  shifter with IN low and VDDD absent had both nfets off; its latch floated near VDD - |VTP|,
  one node drifted through mid-rail at 125 C and its output inverter conducted (probe: the
  driver alone with an ammeter on every device). Fix: ENA gates the set side and ENAB resets
  the latch (0.023 uA at ff_hot).
- **VP and VN took 99.9 us to fall under 1 mV after EN fell at ss_cold.** The R2 bypass pfet
  stops at its threshold, and a grounded-body nfet on OUT would leak 11 uV at ff_hot. Fix: an
  IN-to-OUT nfet, both filter nfets in an isolated p-well tied to IN (2.6..3.2 us).
- **The R2 pfet's well moved to IN quadrupled ss_cold ripple.** Cause not found (a slow tail in
  the window). Reverted: the well stays on n1.
- **The emitter routes put 43 to 94 uV on averaged VP-VN that the capacitance extraction hid.**
  EA and EB were read where the crossbar's current joined the emitter lines, so each pin carried
  the drop of about 6 (A) and 10 ohm (B) of metal and vias. With those routes' resistance put into
  the netlist, dc_temp at tt read +61 uV (0.26 C) at 25 C and core_dc +62 uV. Fix: Kelvin lines
  (a force and a sense line on each emitter, B's routes the mirror image of A's), and the route
  resistance in the simulated netlist: both benches then read the capacitance-only figures to
  0.02 uV.
- **signoff's own resistance extraction (`parasitics = "rc"`) cannot serve the core.** Magic's
  extresist splits VSS into many nodes through the li of the kit cells' rings, so the twelve
  dummies no longer count as shorted, and it splits each branch's emitters, so Q1 and Q2 no longer
  count as parallel: "pnp: 3 in the layout, 2 in the schematic", before the Kelvin routes and after.
  Run on EA and EB alone, extresist also cut the kit cell's emitter contacts into pieces of 25 to
  84 ohm (its li under the plate), where the kit's PNP model has its own emitter resistance
  (re = 5.4 ohm). Fix: the project's
  netlist (`extracted` in both configurations), Magic's capacitance with the resistance of the
  listed routes.
- **signoff refused the first resistive netlist.** The routes were written as the kit's metal
  resistors (`sky130_fd_pr__res_generic_m2 w= l=`), which signoff compares as devices that the
  schematic lacks; a value with the model name is refused for lack of w. Fix: each route resistor
  is written as its value at 27 C from the kit's sheet resistance and width bias, with the kit's
  temperature coefficients on the instance, which signoff takes as wire.
- **The extracted emitters took the kit cell's label names** (`xq1.Emitter`), which the route
  resistors could not find. Fix: the extraction flattens the core without labels and names every
  net from the layout script's list (pins, the schematic's inner nets and the cut pieces).
- **VP-VN settled low by 0.053, 0.086 and 0.174 C at tt at -40, 27 and 125 C** (dyn_signed_c, tran
  at commit 4d015c3), against the project's 0.1 C. Found in scratch transients outside the project:
  the analog chain driven by the sequencer's steady pattern from PWL sources, started at the static
  operating point, 96 us at tt 125 C. With ideal switches in the selector the run settles on the
  static average to 0.01 uV; with the selector's junction areas set to zero the error stays, so it
  is not leakage. Each opening left XP 0.35 mV and XN 0.39 mV high: the switch pfet's gate charge
  on its well, which is the hold node, and the hold-side half dummy takes back only half of it,
  less at a higher level (about 0.5 mV less per volt). The filter averages the hold half as well,
  and R1 then draws the pedestal's mean out of the low branch while it tracks (re about 68 kOhm at
  125 C): VN 20 uV high at the end of tracking. First attempt: a compensating accumulation pfet on
  each hold node (gate on the complement, well on the hold node, source and drain at VSS) took the
  pedestals to -0.05 mV, but the closing switch's uncancelled half channel charge stayed on the low
  branch, which recovers with re x 4 pF (about 230 ns at 125 C) against a 250 ns track phase:
  -0.12 C at 125 C (scratch run). Fix: half-size dummies on the emitter side as well, the pfet
  dummy's well on the hold node. Pedestals of 1 to 3 uV in the scratch runs; tran now reads
  +0.004, +0.002 and +0.030 C at tt at -40, 27 and 125 C, +0.008 C at ss_cold and +0.045 C at
  ff_hot (tran at commit 224315b, its tolerances halved, on the netlist before the Kelvin
  routes). The selector offset's sigma rose from 0.064 to 0.076 C (hold, 30 samples at tt, limit 0.088 C): each dummy adds its own mismatch.

## Driver, level shifters, clock input
- **Steering delay 32..61 ns** against the 8..20 ns its comment claimed: the delay pfet was
  L = 6 um, and the delay follows mostly VDD. Fix: L = 3 um (15..30 ns).
- **Margin printed as 1e9 ns.** A vector made with `let` belongs to one analysis's plot and
  vanishes after the next `op` or `tran`. Fix: flags and worst values in control variables.
- **A failed measure left an old value** (ngspice keeps it). Fix: an impossible value set before
  each `meas` and checked before printing.
- **ls_delay_ns missing at ss_cold and ff_hot:** the shifter switches about 9 ps before its
  0.5 ns input edge reaches VDDD/2 and the negative delay read as a failure. Fix: only the
  impossible value counts as a failure.
- **Schmitt hysteresis 0.30..0.47 V at first:** feedback devices too strong. Fix: nfet feedback
  W 0.42 L 0.2, pfet W 0.84 L 0.17. Still 0.42..0.50 V at ss_cold (reported; the clock input
  gives one edge per edge at every corner).

## Benches
- **dc_room ran 100 samples while designing.** `signoff sim` runs a row's samples unless told
  `--samples 0`.
- **A DRV output probe failed ("RHS invalid") in the DC state check:** ENS is a port of
  abotemp_analog, so its node is the bench's `ens`, not `xana.ens`.
- **`@m.xana.xcore.xu$k.xml...` found no device:** ngspice read `$k.xml` as one variable name.
  Fix: `{$k}`.
- **A failed operating point would have become a transient one** (ngspice 45 does this by
  default). Fix: `optran 1 1 1 0 0 0` in every deck, so a failed `op` leaves no vector and the
  deck stops with an error.
- **RDY and bypass times "found nothing" in the transients:** `{vddd/2}` in a `meas` or `let`
  inside `.control` is not a parameter expression there. Fix: a fixed 0.8 V threshold (the
  bridges drive 0 or vddd, at least 1.62 V).
- **tran lost its DC twin's vectors ("RHS invalid"):** `.save` also limits what an `op` keeps.
  Fix: the twin's outputs are in the `.save` list.
- **A 300 us whole-macro transient ran over 50 minutes on one thread** and was killed by its
  time-out: 6.5 Newton iterations per time point, 19% of the points rejected. Fix: KLU and a
  charge tolerance of 0.1 pC (`chgtol=1e-13`) for the step control: a third of the time points
  and iterations, 3.4 times faster. Checked: the same tt transient with the default chgtol gives a settled VP-VN
  of 71.460 mV against 71.459 mV, wake_us 44.515 against 44.517 and dyn_c 0.712 against 0.710 C
  (runs `signoff sim` of tran and of a copy with the default, 2026-12-22).
- **pd_outputs 77 mV 15 to 20 us after EN fell mid-cycle (tt).** The filters' R2 bypass is a pfet
  alone (chosen against junction leakage at 125 C), so it stops at its threshold and the
  output then discharges through R2 (about 1.1 MOhm and 12 pF). Fix in the bench: the window
  ends 100 us after the fall and pd prints the discharge time (73 us at tt); a faster
  discharge stays open in signoff/pending.
- **dyn_c 0.71 C at tt and ss_cold, 2.18 C at ff_hot** (project row 0.1 C): the settled transient
  mean lies 0.17 to 0.51 mV above the DC average of the twin. Cause not found yet; the step
  control is ruled out (above). Open in signoff/pending.
- **The unit-error pattern could not be made by altering the mirror width:** the kit's models
  are binned, and W = 4.04 um has no bin ("no model available"). Fix: delvto on both series
  devices, scaled by the measured current sensitivity (0.455% per mV at ff_hot); tran_mm prints
  the tone it obtained (tone_pct).
- **The first CI run ended SIGNOFF FAIL on two counts.** (1) Row drv_margin: the drv deck sets
  VDD and VDDD itself and never uses {vdd}, which signoff takes as an error unless the row says
  so; fix: the row's reason. (2) Fault no_startup: with the start-up branch removed the startup
  deck exited with code 1, and a crash is no catch; fix: when the current measures succeed and
  the reference never starts, the deck prints settle_us = 40 (the run's length, a lower bound),
  which fails the row.
- **Every DC operating point fell back to gmin stepping** (32 of 32 in a dc_room sample; 206
  core-minutes of CI). signoff runs ngspice in HSPICE mode, where each point of a DC sweep is
  solved from scratch, and the deck's nodeset on VBC was 0.48 V from its solution. Fix: the
  sub-states as one DC sweep with the reference's operating point as nodesets (no fallback at
  tt; dc_room 26 to 16 s a sample, dc_temp 13.6 to 4.9 min at tt).
- **tran's DC twin, solved inside the transient's circuit, gave VP-VN of 498 mV or failed to
  converge.** With the sequencer's event-driven instances in the circuit the DC sweep settled
  the twin into a false state. Fix: the twin is a circuit of its own (benches/tran_twin.cir),
  sourced after the transient with this run's corner header (70.975 mV at tt).
- **`shell cmd > file` in a control block wrote an empty file.** ngspice took the `>` as its own
  redirection. Fix: the shell command in single quotes.
- **The emitters read 0.9 mV off their hold nodes through a closed switch** in a waveform: the
  trapezoidal integration rang on EA and EB (about 20 fF once the core was drawn). With a
  charge tolerance of 0.1 pC it gave +0.31 C in the hold bench against -0.18 C with Gear. Fix:
  Gear in every whole-macro bench; it is also faster (686 against 958 s at tt).
- **dyn_c moved 0.036 C between charge tolerances of 0.1 and 0.01 pC.** The Newton tolerance
  (reltol 1e-3, 0.7 mV on the emitters) and the charge tolerance both left switching events
  coarse. Fix: tran at half the default tolerances with 0.05 pC (the hold bench converged to
  -0.06 C with reltol 1e-4 and 0.03 pC, within 0.004 C of tighter runs).
- **A reltol changed during a paused transient (stop, option, resume) had no effect:** the run
  gave the same figure to six digits. Not used.
- **The selector offset's sigma read 0.111 C over 40 samples.** The four-sub-state window of a
  rotation running on leaked unit mismatch in through the low branch's incomplete tracking,
  which cancels only over a whole cycle. Fix: the hold bench repeats a pattern of two rotation
  steps, so the carried parts cancel within the window (0.072 C).
- **`v(xdut.{$n}.x)` inside an ngspice `if` was not expanded.** Fix: the drv bench generator
  writes one check per shifter.
- **The drv bench's VDDD-at-0 case never looked at the latches;** the earlier design's
  operating point drew 190 uA there with pd_ok still 1. Fix: pd_ok needs every latch at a rail.
- **The clean-clone CI of the landing before this one ended with exit 2 after 69 minutes.**
  (1) brownout printed no figure: its deck required RDY's first rise before 100.2 us, and RDY
  rises at 104.7 us (194 clocks from ENS, which follows EN by about 3 us). Fix: RDY must rise
  before the dip. (2) dyn_error read 0.107 C at ss_cold against 0.1 C (below, convergence).
  (3) 247.6 core-minutes of user time against 200. Fix: see the next entries.
- **CI's CPU time:** tran's five runs took about 105 of the 248 core-minutes (estimated from
  the benches' shares in an earlier full run), dc_room about 15. Fixes: (1) ngspice's default
  tolerances with vntol halved ran tran faster than the other settings tried on an earlier netlist
  (936 s against 1177 s at tt, convergence runs outside CI), and halving every tolerance from there moves dyn_c by 0.012 C
  at tt, inside the specification's 0.02 C: tran now runs there. (2) The whole-macro benches
  whose figures are counts, currents and thresholds (order, pd, brownout, tran_mm) run with a
  charge tolerance of 1 pC instead of 0.1 pC; block runs at tt gave the same figures (order
  207.406 clocks both ways, pd 0.00075 against 0.00077 uA, brownout 196.41 clocks and 0.003
  against 0.004 C, tran_mm ripple 0.0654 against 0.0656 C) in 0.5 to 0.7 of the time for
  order, brownout and tran_mm. (3) brownout's timeline moved 40 us earlier (its settled window
  starts at 60.2 us, after tran's 49 us wake-up at tt). (4) dc_room sweeps tran's DC twin,
  without the driver's 450 devices: 100 samples in 1.7 core-minutes (sigma 0.0119 C against
  0.0112 C with other draws). With these a clean-clone CI read 202.5 core-minutes, measured
  while other simulations ran on the machine (tran 22 minutes a run against 13 to 15 alone).
- **dc_supply took 11 minutes at ff_hot, 128 of its 320 points in gmin stepping.** The deck
  swept VDD as a source, and the reference's nodesets, written for the corner's VDD (1.98 V),
  lay 0.36 V from the solution at 1.62 V. Fix: each supply point sets the parameters vdd and
  vddd and re-reads the circuit (alterparam, reset), so the nodesets follow: 50 s at ff_hot,
  dsupply_c 0.00111997 against 0.00112006 C (block run). order, pd and brownout also run at
  reltol 2e-3: the same figures at tt in 0.6 to 0.9 of the time (block runs).
- **Nodesets on the driver's latches did not shorten dc_temp.** A point that fell back to gmin
  stepping showed each level shifter's latch swinging between two Newton iterates; latch nodes
  at mid-rail and 300 Newton steps removed every fallback at -40 and 27 C (20 and 28 s for 32
  points against 77 and 35 s), but at 125 C the same sweep took 2119 iterations against 1243,
  and the whole dc_temp at tt ran longer than before. Reverted.
- **CI read 262 core-minutes** (clean-clone run of commit e05f922) against the 200 allowed, with
  the sample and tran_supply benches added and tran's five runs at 25 to 34 minutes each. Cause:
  partly the machine's load (block simulations ran beside it; the same 40 us of the tran deck took
  354 s of CPU time with eight simulations on the machine and 121 s with up to four), partly
  tran's length: it ran to 300.2 us for a settled window that can end at 204.2 us. Fix: tran ends
  at 204.2 us, its window 140.2 to 204.2 us (the mean within 0.002 C of the longer run's at every
  corner and at tt -40 and 125 C, read from that run's waveforms). ripple_c, the window's peak
  to peak, now holds the tail's last few thousandths of a degree as well (0.0048 C at tt against
  0.0003 C in the longer run), against the row's 0.25 C.

## Real-number model

- **Icarus rejected the first model.** Functions with output arguments, a `case` on a string,
  `getc` and a method called on a method's result do not elaborate in Icarus 13. Fix: values
  returned by functions, the filter step as a task, string keys compared with `==`, and string
  indexing for single characters. The same source builds in Verilator.
- **agree_c 0.097 C at ff_hot, with unit 0 reading 0.2% low.** The unit currents were the drop
  in the core's supply current with one unit switched off. With both of its switches open the
  unit's drain rises to VDD, and its two lvt switches, then at VSG near 0 with 1.3 V across,
  leak about 56 nA at ff, so an "off" unit still drew a tenth of its current. Fix: each unit's
  current is read from its own mirror device in the 32 sub-states of tran's DC twin (the
  extracted core keeps the units' net names). agree_c 0.0009 / 0.0008 / 0.0017 C.
- **The low-branch unit currents were read at the wrong sub-states.** The bench swept the twin's
  even sub-states (16 points) and indexed that vector as if it held all 32, so unit k's
  "low-branch" current came from sub-state 4k, mostly a high-branch one, and past unit 7 from
  outside the vector; the twin was also swept a second time for the average. At nominal the
  two currents differ by about 1e-6, which hid it. Fix: one sweep of all 32 sub-states gives both
  currents and the average; agree_c 0.0011 / 0.0004 / 0.0015 C (was 0.0009 / 0.0008 / 0.0017).
- **The model took 5.5 s for one 300 us run in Icarus.** The two branches' diode equations were
  solved by Newton every 5 ns. Fix: they are solved only when the sub-state changes; 0.7 s.

## Sequencer (abotemp_seq)

- **RDY never rose in the Icarus reset test, and 23 of 24 outputs went x when EN_S rose.** The
  two synchroniser flops sat on the gated clock, with an asynchronous reset from EN_S low. With
  EN_S low from power-up a simulator gives them neither a reset edge nor a clock edge, so they
  stayed x, the count's synchronous reset saw x and never fired, and count, rot and swap_q
  stayed x. The Verilator bench had hidden it with a 2 ns EN_S pulse at the start. Fix: the
  synchroniser runs on the free-running clock, so its flops see clock edges while EN_S holds
  them in reset. Release lands on the same edge as the gated clock's first edge (seq_reset 0
  unknown outputs, seq_rtl 0 failures, 194 clocks).
- **Synthesis stopped at elaboration.** The count's reset `!en_s || !rst_n` under `negedge en_s`
  could not be matched to the event list by either Yosys front end. Fix: `if (!en_s)` for the
  asynchronous reset, then `else if (!rst_n)`.
- **RDY 202.4 clocks after EN at ss_cold**, over the specification's 200. The bias wait of 24
  clocks was sized for a count from EN; once ENS also waited for BOK, the reference's start (4.3
  us at ss_cold) was waited for twice. First attempt: 8 clocks off every count. RDY came at 97.2
  us, but wake-up at ss_cold went from 57.0 to 52.96 us only, since VN still began the blanked
  rotation on the high branch's level (tran at ss_cold, block run). Fix: bias wait 8 clocks, and
  the pre-charge's last 12 clocks put VN on the low branch without blanking (N_LOW): wake-up
  44.58 / 32.97 / 29.51 us and RDY 97.2 / 95.7 / 94.7 us at ss_cold / tt / ff_hot (tran block
  runs at commit 7239af9, the core's capacitance-only netlist).

## Sequencer flow

- **Detailed routing stuck at 10 met3 spacing violations.** The met3 pins at the die edge
  touched the via stacks of a met4 VDD stripe on the core's edge. Fix: CORE_MARGIN = 4.
- **Setup -0.238 ns at the slow corner with a 5 ns output window.** The clock insertion delay of
  2.3 ns at ss -40 C used up the window. Fix: a 10 ns window, which the driver allows (drv bench:
  about 15 ns from the selector's opening to the first steering move, against the drv_margin
  row's 5 ns).
- **LO was timed against the next rising edge with 251 ns of slack.** `set_output_delay -min`
  without `-add_delay` had removed the falling edge's `-max` delay. Fix: `-add_delay` on every
  later output delay.
- **Slacks printed as 0.000.** `sta::worst_slack_cmd` returns seconds. Fix: converted with
  `sta::time_sta_ui`.

## ADC sampling (sample bench)
- **A static selector flattered the acquisition.** With the sub-state's selector closed all the
  time, the sampled VP-VN was within 0.1 C after about 160 us at tt (0.020 C at 200 us); with the
  selector blanking at 2 MHz it took 183 us (0.055 C at 200 us), and at ss_cold 0.083 against
  0.219 C at 200 us. The hold capacitors, tracked 250 ns in every 500 ns, raise the low branch's
  source resistance as the filter sees it, and VN recovers more slowly. Fix: the bench blanks the
  selector through the driver, as the running macro does.
- **Blanking read as sampling error.** Started from the static operating point, blanking moved
  VP-VN by -0.107 C at tt over about 100 us (the filters' slow coupling of the selector's charge),
  all of which landed in the first runs' error. Fix: 150 us of blanking before the sample, the
  reference taken from the two clocks before the closing, and a check on its drift over the last
  20 us. A second instance of the macro without the sampler, as the reference, gave the same
  errors within 0.001 C at three times the cost per time point.
- **The sampler's own opening put 0.32 C on the held difference** (tt, static): the channel charge
  of the transmission gate depends on the signal level, which differs by 70 mV between VP and VN.
  Fix: bottom-plate sampling; the held difference is read 1 ns after the bottom plate opens.
- **At ff_hot the held difference drifted 0.045 C per us after the gate opened,** with both plates
  of each capacitor floating at 125 C. That is the model ADC's conversion phase, not the macro's
  output. Fix: the figure is the difference at the sampling instant, as above.
- **The error trace was written as one row.** `e` is ngspice's constant, and `wrdata e` wrote it
  and not the vector of that name. Fix: the vector is `serr`.
- **The static pass took 84,662 time points (646 s at tt).** A pulse source from a level to the
  same level still puts a breakpoint at every edge, 5,500 of them. Fix: in the static pass the
  pulse starts after the run ends (268 s for the whole bench at tt).
- **No figure in the first full run: "vector carry_c is not available".** `let plot.vector = ...`
  creates nothing in another plot; the vector must exist there. Fix: the carry-over vectors are
  created in the blanked pass's plot first.
