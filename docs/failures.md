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
