# abotemp datasheet

abotemp is a temperature sensor for the SKY130 process, delivered as a hard analog macro. It
puts out two voltages, VP and VN, whose difference is proportional to absolute temperature, and
leaves the conversion to the chip's ADC. The part is untrimmed: a user reads the temperature
through one typical transfer line, given below, and every error in this datasheet is an
untrimmed error.

## Design

Four substrate PNPs (pnp_05v5_W3p40L3p40) form two branches, A (Q1 and Q2) and B (Q3 and Q4).
Sixteen cascoded pfet current units of 0.5 uA each (tt, 27 C) feed them. At any time one unit
goes to the low branch and the other fifteen to the high branch, so the two emitters sit at
base-emitter voltages of a 1:15 current ratio, and their difference is n (kT/q) ln 15. With
n = 1 this is S0 = 233.35 uV/K.

A mismatched unit or PNP would turn that ratio into a fixed error, so we move it around. The
sequencer steps the low-branch unit through all sixteen units (dynamic element matching) and
swaps the roles of branches A and B every clock. One clock is one sub-state, and a full cycle
of 16 units in both swap states takes 32 clocks (16 us at 2 MHz). Averaged over the cycle, the
PNP saturation-current ratio cancels exactly and unit mismatch cancels to first order.

The emitters are read by a track-and-hold selector of four transmission gates with 4 pF hold
capacitors. It always connects VP to the branch carrying fifteen units and VN to the other.
Each clock opens every gate for the high half of the clock (blanking), while the branches
settle after the steering and crossbar switches move, and closes on the new pair for the low
half. Two RC filters (420 kOhm, 20 pF, 1.12 MOhm, 10 pF, on res_high_po and cap_mim_m3_1)
average the held voltages into VP and VN. The 62.5 kHz rotation tone is the lowest that they
must remove.

The current reference is a beta multiplier on res_high_po with a start-up circuit that watches
it continuously and raises BOK while it runs. A driver block level-shifts the sequencer's
controls from VDDD to VDD, moves each unit's steering switches make-before-break at least 5 ns
after the selector has opened, and forces the power-down state by itself whenever EN is low or
VDDD is absent. The sequencer is synthesisable SystemVerilog (rtl/abotemp_seq.sv), clocked
through a Schmitt-trigger input.
The PNP quad and the current array (the core) are drawn in Magic, common-centroid with
dummies (picture below). Every active emitter has a force line that carries the crossbar's
current and a sense line to the EA or EB pin, so the routes' resistance stays out of VP-VN.
The benches simulate the drawn core's extracted netlist: Magic's capacitance with the emitter
routes' resistance. The other blocks are simulated as schematics with estimated wire loads.

![The drawn core](abotemp_core.png)

## Pins

| pin | type | domain | function |
|---|---|---|---|
| VDD | supply | | analog supply: reference, core, selector, filters, driver |
| VDDD | supply | | sequencer and clock-input supply, independent of VDD |
| VSS | ground | | common ground |
| EN | input | VDDD levels | high enables the macro; low powers it down and resets the sequencer |
| CLK | input | VDDD levels | 2 MHz clock, Schmitt-trigger input; gated off inside while the macro is disabled |
| VP | analog output | VDD | averaged voltage of the branch carrying fifteen units |
| VN | analog output | VDD | averaged voltage of the branch carrying one unit |
| RDY | output | VDDD levels | high once the wake-up count has run out (output valid) |

In the simulations RDY and the sequencer's other outputs are driven by d_cosim's bridges at the
VDDD level, which stand in for the sequencer's output cells.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | |
| VDDD | 1.62 | 1.8 | 1.98 | V | any value, whatever VDD is |
| temperature | -40 | 27 | 125 | C | |
| clock frequency | | 2 | | MHz | 50% duty; one sub-state a clock |
| clock source | | | | | edges of a few ns through 1 kOhm, as in every bench |
| load on VP and on VN | | 2 | | pF | cap_mim_m3_1, the ADC's sampling capacitor |

Every figure below comes from three corners. tt is typical process at 27 C and 1.8 V. ss_cold
is slow process at -40 C and 1.62 V with resistors and capacitors high, and ff_hot is fast
process at 125 C and 1.98 V with resistors and capacitors low. VDDD equals VDD at each corner.
The DC temperature sweeps hold each corner's process and supply and sweep -40 to 125 C.

Unless a line names another, every figure here comes from one run, the clean-clone `.ci/run` of
commit 5eb27fb on 2026-12-24 (`signoff run` on both configurations, every corner). Where a
figure says "extracted core", the core is its extracted netlist (Magic's capacitance with the
emitter routes' resistance) and the other blocks are schematics; the source column of the results table says which netlist each row
used. Figures that are not rows of the results table are printed by the bench named beside them
in the same run.

## Transfer line

The user reads temperature T (C) through the typical line

    VP - VN = 64.555 mV + 238.585 uV/C x T

which is the least-squares line of dc_temp at tt (extracted core, the 32 sub-states averaged at
every 5 C from -40 to 125 C). Solved for temperature, T = (VP - VN - 64.555 mV) / 238.585 uV/C.

The slope is 2.2% above S0. The kit's PNP model adds a reverse Early effect, high injection
and recombination, which differ between the 0.25 uA and 3.75 uA device currents and do not
cancel. Read with S0 instead of the fitted slope, (VP - VN) / S0 - 273.15 gives about 31.1 C
at 27 C on the typical line, 4 C high, so the typical line must be used.

Each corner's own fit (dc_temp and tools/nonlin.py):

| corner | slope (uV/C) | n_eff | intercept at 0 C (mV) | nonlinearity (C) | reading error through the typical line (C) |
|---|---|---|---|---|---|
| tt | 238.582 | 1.0224 | 64.555 | 0.185 | -0.100 to +0.186 |
| ss_cold | 238.357 | 1.0215 | 64.569 | 0.179 | -0.082 to +0.277 |
| ff_hot | 238.900 | 1.0238 | 64.549 | 0.197 | -0.084 to +0.338 |

n_eff is the fitted slope over S0. The nonlinearity is the largest residual against the
corner's own line, over that line's slope. The reading error is T_read - T at each sweep point.
Over the three corners and -40 to 125 C, the static reading error lies between -0.10 and
+0.34 C. The largest errors sit at the ends of the range (plots below).

The running macro settles within 0.06 C of the DC average of its 32 static sub-states
(tran.dyn_signed_c: +0.005 C at tt, +0.011 C at ss_cold, +0.050 C at ff_hot, and at tt
-0.017 C at -40 C and +0.016 C at 125 C). The settled
VP-VN of the tran bench (settled_mv) read through the typical line gives the reading error of
the running macro at the five points that the transient covers:

| tran run | settled VP-VN (mV) | reading error (C) |
|---|---|---|
| tt, 27 C | 70.9765 | -0.085 |
| ss_cold, -40 C | 55.0801 | +0.287 |
| ff_hot, 125 C | 94.4706 | +0.388 |
| tt, -40 C | 55.0521 | +0.170 |
| tt, 125 C | 94.4246 | +0.195 |

Mismatch adds a spread on top. The averaged reading at 27 C, typical, over 100 seeded samples
has a sigma of 0.011 C (row mismatch_spread), and the selector's offset outside the rotation's
reach has a sigma of 0.072 C over 30 samples (row selector_offset). Added linearly, as the
selector_offset row budgets them, their 3 sigma is 0.032 + 0.217 = 0.25 C. Widened by that, the
static reading error becomes -0.35 to +0.59 C over corners and temperature, and the running
macro's error at the five transient points -0.33 to +0.64 C. The transient has been run at those
five points only. The selector_offset figure comes from a transient of a few microseconds, which
leaves out the filter's slow coupling, so its mismatch part has not been measured in steady
state.

### The running output over supply

The tran_supply bench runs the whole macro twice, at VDD 1.98 V and at 1.62 V (VDDD at the
corner's value), and compares the settled VP-VN over the cycle that ends 116.2 us in. At ff,
125 C, where the running output moved 0.155 C in the previous landing (design review), it
moves +0.015 C (row supply_change_running, limit 0.3 C, as the binding supply row). At 27 C
the same pair, run once outside CI (`make supply_27` at commit 58a5ce3, which has this deck),
reads +0.004 C at tt, -0.029 C at ss_cold and +0.007 C at ff_hot. The static average's change
over the same range is the row supply_change (dc_supply): 0.0009 / 0.0008 / 0.0011 C.

## Results

Every row of the specification ("abotemp specification", part 2) and every row of the project,
per corner. The table is the output of `python3 tools/results_table.py` on the run named above.
The first seven rows
are the binding rows; a row marked (stretch) is reported and gates nothing. The source column
names the netlist each figure comes from.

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

## Supply current

| condition | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|
| VDD, running (tran.iq_ua, mean over the settled window's four cycles) | 11.93 | 9.40 | 16.56 | uA | extracted core |
| VDD, disabled (row pd_current) | 0.00075 | 0.00068 | 0.023 | uA | extracted core |
| VDDD, disabled, EN low with both supplies up (pd.pd_ivddd_ua) | 0.074 | 0.058 | 0.111 | uA | extracted core |

The specification's supply-current row asks for tt only, and the other two corners are given
for reference. The VDDD current of the running sequencer has not been simulated, since the
sequencer runs as RTL in d_cosim.

## Output noise

The noise bench runs an ngspice `.noise` analysis of the analog part in one static sub-state
(unit 0 on the low branch, no swap, filters switched in) from 0.1 Hz to 100 MHz and integrates
the noise of VP-VN. ngspice has no periodic noise analysis and its devices make no noise in a
transient, so this is an estimate. It leaves out the switches' sampled kT/C noise and any noise
folded by the running sequencer.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| VP-VN noise (noise.noise_uv) | 30.8 | 27.1 | 35.6 | uV rms |
| the same over S0 (row noise) | 0.132 | 0.116 | 0.152 | C rms |
| part from the filters' poly resistors (noise.rnoise_uv) | 26.1 | 21.7 | 31.9 | uV rms |

Most of the noise is the filters' own, set by their capacitors. An ADC that averages its samples
over much longer than the filter's dominant time constant (21.8 us at tt, row filter_tau)
reduces it accordingly.

## Sampling VP and VN

Each output has its filter behind it (R1 + R2 = 1.54 MOhm at tt, with 20 pF and 10 pF), so the
chip's ADC samples a slow source. A 2 pF sampling capacitor that arrives discharged takes its
charge from C2 at once. VP and VN then drop by about a sixth of their value (117 mV on VP at tt)
and VP-VN by about 12 mV (50 C), by hand calculation, and both recover through the filters. The ADC
must keep its switch closed until they have. VN's source, the low branch through its hold
capacitor, is slower than VP's, so for a while the common drop also shows up in VP-VN. That part,
not the 12 mV, sets the acquisition time (plot below).

abotemp keeps the sampled VP-VN within 0.1 C of its settled value under this condition:

| item | condition |
|---|---|
| sampling capacitor | 2 pF per output, one for VP and one for VN, sampled at the same instant |
| capacitor before each sample | reset to VSS |
| acquisition window (switch closed) | 300 us or more |
| sample rate | up to 3.2 kHz, with 12.5 us or more from an opening to the next closing |
| DC current drawn from VP less that from VN | 15 pA or less (0.1 C through R1 + R2, hand calculation at tt) |

Reset to VSS is the usual state of an ADC's capacitor after a conversion, and it draws the whole
charge of the capacitor from the output at every sample. The project row adc_sampling holds the
sampled error at 1.6 kHz, and the bench prints the figure at 3.2 kHz beside it.

| figure (sample bench) | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| acquisition time, from the closing to within 0.1 C (acq_us) | 183.2 | 226.2 | 141.6 | us |
| sampled error, 300 us window, 1.6 kHz (row adc_sampling, signed held_c) | -0.0040 | +0.0153 | -0.0001 | C |
| the same at 3.2 kHz (err2x_c) | 0.0040 | 0.0153 | 0.0001 | C |
| sampled error after a 250 us window (e_w250_c) | +0.008 | +0.048 | +0.003 | C |
| the same after 200 us (e_w200_c) | +0.055 | +0.219 | +0.011 | C |
| the same after 150 us (e_w150_c) | +0.32 | +0.89 | +0.072 | C |
| the same after 100 us (e_w100_c) | +1.46 | +2.90 | +0.45 | C |
| mean shift of VP-VN at 1.6 kHz, as an averaging reader sees it (mean_c) | -0.72 | -0.30 | -1.23 | C |

The sampled error is the difference held on the two capacitors at the sampling instant, when their
bottom plates open, against the mean of VP-VN over the two clocks before the switch closes. It
includes the bottom-plate switch's charge but not the later charge of the ADC's gate, which belongs
to the ADC. The rate does not matter once the window is this long. The tail that one sample leaves
for the next lies below the simulator's resolution at every corner (carry_c and carry2x_c print 0),
so the error at 3.2 kHz equals that at 1.6 kHz. The highest rate that the bench shows is therefore
3.2 kHz, set by the 300 us window and 12.5 us for conversion and reset. Twice that rate leaves at
most about 144 us of window, where the same runs read more than 0.32 C at tt and 0.89 C at ss_cold
(their figures at 150 us).

A reader that averages VP and VN all the time, such as the converter planned as later work, sees
something else. Every sample's charge returns through R1 + R2, so the mean of VP-VN moves in
proportion to the sample rate: -0.72 C at 1.6 kHz at tt, or about -0.45 C per kHz. The estimate f
Cs (VP - VN)(R1 + R2) gives -1.5 C at tt; the charge drawn from VN returns through a higher source
resistance and offsets part of it. The ADC's own samples are not affected, since they are taken
after the recovery.

![Sampled VP-VN error against the acquisition window](sampling.png)

Magnitude of the sampled VP-VN error against the time from the closing of the sampling switch, at
the three corners (sample bench, runs named below). The dip near 40 us is where the error changes
sign: VP-VN first reads low, then high once VP, which recovers faster, has overtaken VN.

### Outside the condition

| case | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| each capacitor carrying the other output's voltage: acquisition time | 157.9 | 183.2 | not within 0.1 C | us |
| the same: sampled error after 300 us, against the output before the sample | -0.005 | +0.004 | +0.105 | C |
| the same: mean shift of VP-VN at 1.6 kHz | -3.14 | -2.93 | -3.42 | C |

A capacitor that carries the other output's voltage (a multiplexed ADC that samples VN and then VP
on one capacitor) kicks VP-VN by twice as much but leaves out the common drop, so it recovers
sooner. At ff_hot, though, the off switch between each output and its capacitor, held at the other
output's level, leaks. Between samples VP-VN then sits 0.10 C low (DC operating points of the
static sub-state with the default sparse solver: 94.4356 mV, against 94.4595 mV with the capacitors
reset to VSS and 94.4590 mV with plain 2 pF loads), and the sample, taken through the closed
switch, reads about 0.1 C above that. Reset to VSS, the same comparison moves VP-VN by 0.5 uV
(0.002 C) at ff_hot.

We have not simulated a capacitor that keeps its own output's last sample, which draws only the
change since then, nor one precharged to another level such as a reference or VDD. The latter draws
(V_pre - V) from both outputs, and its common part shows up in VP-VN as in the reset case, so a
level farther from the outputs than VSS needs a longer window. Each sampling capacitor also adds
its own kT/C noise to the output noise above: 45 uV rms each at 27 C, 0.28 C rms on a single sample
of the difference (hand calculation), which the ADC reduces by averaging.

### How the figures were made

The sample bench (benches/sample.sp) runs abotemp_analog in one static sub-state from sources, with
the selector blanking at 2 MHz through the driver, so that the hold capacitors give the filters the
running macro's source resistance. With the selector static instead, the error after 200 us reads
0.020 C against 0.055 C at tt and 0.083 C against 0.219 C at ss_cold, which would flatter the
acquisition. The sample waits for 150 us of blanking, which moves VP-VN by about -0.1 C through the
filters' slow coupling, and is compared with the output just before it. Each output's sampler is a
transmission gate (nfet_01v8 W 0.42 L 0.5, pfet_01v8_lvt W 1 L 0.35 with its well on the output), a
2 pF cap_mim_m3_1 sampled at its bottom plate, a reset nfet (L 1) and 10 fF of estimated wiring,
driven at VDD levels with 1 ns edges through 1 kOhm. A second, static pass of the same deck takes
three samples to measure the tail at both rates.

Unless named otherwise, the figures in this section come from `signoff sim` of the sample bench at
commit 2c39cc6, one run a corner. The netlist is the schematic of the filter, selector, reference
and driver, with the core's extracted netlist (capacitance only). The rest were run with ngspice on
the bench's decks as signoff sim writes them, with the same netlist: the other-output figures with
`other = 1`, the static-selector comparison with `static = 1`, the convergence check with reltol,
vntol, abstol and the charge tolerance halved, and the DC comparison as operating points, with the
samplers replaced by plain 2 pF loads for its last case. Halving the tolerances moved the row's
figure by 0.0005 C at tt and 0.000002 C at ss_cold, and the acquisition time by 0.2 and 0.03 us. At
the crossings of the specification's ranges (`signoff sim` of tests/cases/crossings.toml at the
same commit), the acquisition time was 242.3 us at ff_hot_rchigh, where the filter's time constants
are longest, 141.8 us at ff_hot_lowv and 133.4 us at ss_cold_rclow, with sampled errors of 0.021,
0.003 and 0.008 C after the 300 us window. The plot is drawn by `tclsh tools/sample_plot.tcl
doc/sampling.png RUN_DIR...` from the three corner runs. In the CI run named at the top, on the present
netlist (the emitter routes' resistance, the selector's emitter-side dummies and the route
estimates), the row reads -0.0033 / +0.0173 / +0.0001 C (signed held_c) and the acquisition
time 183.2 / 226.7 / 141.5 us, the mean shift -0.72 / -0.31 / -1.23 C. The bench costs 260 to 345 s of CPU time a
corner (user time of the runs above, on a shared machine).

## Power-down, wake-up and RDY

With EN low, the driver holds the power-down state whatever the sequencer does. The reference
and its start-up are off, every selector gate and both filter bypasses are closed, EA and EB
are pulled to VSS, and an nfet in each filter discharges VP and VN. A missing VDDD counts as
disabled. After EN falls, VP and VN are below 1 mV within 2.9, 3.3 and 2.7 us (tt, ss_cold,
ff_hot; pd.pd_discharge_us) and stay below 0.004 mV while disabled (row pd_outputs).

The sequencer is held in reset by ENS, which the driver raises once EN is high, both supplies
are present and the reference reports that it runs (BOK). Its clock is gated off while ENS is
low. After ENS rises, a two-clock synchroniser releases the reset, and the wake-up count runs
through these phases (parameters of rtl/abotemp_seq.sv):

| count (clocks after release) | parameter | state | duration at 2 MHz |
|---|---|---|---|
| 0 to 7 | N_BIAS = 8 | bias settles, EA and EB held at VSS, every selector switch closed, filters bypassed | 4 us |
| 8 to 27 | N_LOW = 28 | pre-charge: VP and VN both on the high branch, no blanking, filters bypassed | 10 us |
| 28 to 39 | N_PRE = 40 | pre-charge: VP on the high branch, VN on the low branch, no blanking, filters bypassed | 6 us |
| 40 to 95 | N_BYP = 96 | rotation and swap running with blanking, filters bypassed | 28 us |
| 96 on | | filter resistors switched in | |
| 184 | N_RDY = 184 | RDY rises | |

RDY therefore rises 186 clocks (93 us) after ENS. Measured from EN in the tran bench, the
reference's start adds 1.7 to 4.2 us:

| figure | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|
| output within 0.5 C x S0 of its settled value (row wake_up) | 33.60 | 43.13 | 30.15 | us after EN | extracted core |
| RDY rises (tran.rdy_us, row rdy_time) | 95.70 | 97.20 | 94.70 | us after EN | extracted core |
| the same in clocks | 191.4 | 194.4 | 189.4 | clocks after EN | extracted core |
| output error at RDY (row rdy_error) | 0.011 | 0.012 | 0.012 | C | extracted core |

The output is valid well before RDY (at 87 clocks or less). At the crossing ff, 125 C, 1.62 V, which read
200.4 clocks with the earlier counts, RDY rises 96.2 us (192.4 clocks) after EN (tran once
outside CI, `signoff sim` of tests/cases/crossings.toml on the design of commit e05f922), within
the specification's 200 clocks after enable. The sequencer's own count
is 186 clocks from its enable (row seq_rdy).

A supply that rises while EN is high gives a whole wake-up count in either order. RDY rises
199.4, 204.4 and 199.4 clocks after the second supply starts to ramp (row supply_order). A VDD
dip to 0.9 V with EN high stops the reference, so BOK and then ENS fall and reset the sequencer.
At tt, RDY falls 1.6 us after the dip starts and rises again 188.4 clocks after the dip ends,
with an output error of 0.002 C at that point (rows brownout_rdy and brownout_error).

## Plots

The plots are made by `tclsh tools/plots.tcl RUN_DIR doc [MODEL_STUDY_FILE]` from a run's
`build/signoff/abotemp` folder. The fit and the reading errors come from tools/nonlin.py, the
same code that computes the nonlinearity row. The first three below come from the run named
above, the fourth from the model study of the next section.

![Averaged VP-VN and its reading error against temperature](vp_vn_temp.png)

Averaged VP-VN of the 32 sub-states at each corner (dc_temp, extracted core), with each
corner's fitted slope. The lower panel reads each point through the typical line.

![Residual against each corner's best-fit line](nonlinearity.png)

Residual against each corner's own least-squares line, in degrees. The largest magnitude is the
nonlinearity row.

![Wake-up at tt](wake_up.png)

VP-VN of the tran bench at tt (extracted core) from EN's rise, with the band of +-0.5 C x S0
around the settled value, the wake-up time (row wake_up) and RDY's rise.

![Reading error under mismatch, model](mismatch.png)

The model's mismatch study (next section): the reading error of 10,000 samples at tt, 27 C.

## Model studies

The real-number model (model/abotemp_model.sv) computes each branch's emitter voltage from the
diode law of its two PNPs, with saturation current and ideality fitted per device to block runs
at the currents the device carries, and the sixteen unit currents read from the units' own
mirror devices. The model bench makes those block runs at each corner and 27 C, runs the model
under the sequencer and compares its settled VP-VN with the transistors' 32-sub-state average:
0.0015, 0.0005 and 0.0011 C apart at tt, ss_cold and ff_hot (row model_agreement, limit 0.2 C).
The studies below were made by `make model_studies` at commit 4b75859, on the design before the
Kelvin core, the selector's emitter-side dummies and the new wake-up counts; its selector offset
input (0.064 C) is the earlier selector's. Every figure in the model column comes from the
model; the transistors' column from the run named above.

| study | how | model | transistors, for comparison |
|---|---|---|---|
| mismatch | 10,000 samples at tt, 27 C. Unit current sigma 0.347%, PNP saturation current 0.282%, ideality 5.9e-5, from the kit's mismatch model through 20 seeded samples of the model bench; selector offset 0.064 C (row selector_offset) | reading sigma 0.0647 C, 3 sigma 0.194 C, worst of 10,000 0.252 C | dc_room: 3 sigma 0.032 C without the selector; 0.25 C with the selector_offset row's 3 sigma (0.217 C) |
| linearity | the 32 sub-states at every degree from -40 to 125 C; ideality and unit current quadratic in temperature through model-bench runs at -40, 27 and 125 C | nonlinearity 0.206 / 0.204 / 0.217 C, n_eff 1.0224 / 1.0213 / 1.0237 | dc_temp every 5 C: 0.185 / 0.179 / 0.197 C, n_eff 1.0224 / 1.0215 / 1.0238 |
| ripple tone | 100 transients with the ff_hot corner's parameters at 27 C, random unit errors of the kit's spread | mean 0.026 C, worst 0.059 C peak to peak | tran_mm at ff_hot, a 3-sigma pattern at the 0.4% budget: 0.086 C (schematic) |

The mismatch study puts the 3-sigma spread of the untrimmed reading at 0.19 C with the earlier
selector's offset, under the specification's 0.3 C, and most of it is the selector's offset,
which the rotation cannot reach; with the present selector's 0.072 C sigma the transistors' sum
is 0.25 C.
No study failed. The model's nonlinearity lies above the 0.2 C stretch line at every corner while
dc_temp's lies under it, because the model's ideality is a quadratic through three temperatures
and is read at every degree. The binding 0.5 C holds in both.

## Open items

These items miss a line or leave a question open. They stand in signoff/pending.

- The filter's budget lines (stretch) are missed at the corners: 23.1 dB at 62.5 kHz at ff_hot
  against 24 dB, and a dominant time constant of 26.2 us at ss_cold against 25 us. The ripple and
  wake-up rows judge their effect and are met.
- The selector offset's mismatch part is measured in a short transient (see the transfer line
  above), not in steady state.
- The selector, filters, reference and driver are not drawn; their wire loads are estimates.
- The core's netlist carries the emitter routes' resistance but not that of the VDD column, VSS
  or the L and H buses; signoff's own resistance extraction cannot serve the cell.
