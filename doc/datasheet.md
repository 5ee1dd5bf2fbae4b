# nonius-pole datasheet

nonius-pole is a first-order low-pass filter with a cut-off of 10 Hz, for the conditioning path of
a slow-sensor interface on IHP SG13G2 at 1.2 V. A 25 nS weak-inversion transconductor charges a
40 pF MIM capacitor through a switch that closes for a fraction d of each clock period. Because the
switch scales the transconductance and the output conductance together, the cut-off is

    fc = d · gm / (2π · C)

and it is set by the duty code rather than by a bias current. A hold buffer keeps the
transconductor's output at the capacitor voltage while the switch is open, so the switch sees
almost no voltage and leaks almost nothing. The transconductor is biased from a self-biased
reference whose current follows absolute temperature, which holds gm/C steady from 0 to 70 C.

The IP is the analog filter (cell nonius_pole) and its duty-cycle generator (np_dutygen,
synthesised with sg13g2_stdcell). You supply a 10 MHz master clock and two 14-bit codes.

## Block diagram

```
 in ──► np_gm ──► ota ──S1(phi)──► cap ──► np_buf (B1) ──► out
        doublet    │              40 pF
          ▲        └──S2(phib)──◄ np_hold (B2) ◄── cap
          │
        np_iref (bias for np_gm, B1 and B2)

 clk, rst_n, period[13:0], duty[13:0] ──► np_dutygen ──► phi_n, phib ──► np_drivers (kit drivers
                                                                          on VDD)
```

The output buffer B1 isolates the capacitor from the load, and its output closes the filter's loop
at the transconductor's inverting input. The switch drivers (np_drivers) are four kit cells on VDD
(sg13g2_inv_1 and sg13g2_buf_1), fed straight from the generator's phi_n and phib. Generator
outputs at 0 V, in reset or with DVDD off, make them close S1 and open S2: the filter tracks its
input whenever the logic side is unpowered. A phase high at DVDD leaves each input PMOS
|VDD − DVDD| short of off, so DVDD must sit at VDD's level while both are on (Operating
conditions).

## Ports

| port | cell | direction | function |
|---|---|---|---|
| VDD | nonius_pole | supply | analog supply |
| VSS | both | supply | ground |
| DVDD | nonius_pole, np_dutygen | supply | the generator's supply (no device of nonius_pole sits on it); at VDD's level while on, may be off or lag VDD |
| in | nonius_pole | input | filter input |
| out | nonius_pole | output | filter output |
| phi_n | both | generator to filter | low closes the main switch S1 |
| phib | both | generator to filter | high closes the hold switch S2 |
| clk | np_dutygen | input | master clock, 10 MHz |
| rst_n | np_dutygen | input | reset, active low, asserted asynchronously and released through a two-stage synchroniser |
| period[13:0] | np_dutygen | input | P, the clock period in master cycles |
| duty[13:0] | np_dutygen | input | D, the charge window in master cycles |

## Modes and codes

The generator divides the master clock into periods of P master cycles, and d = D/P. It takes P
and D at a period boundary only, so a code change never makes a short or long phase. The charge
window starts each period and lasts D master cycles. S2 opens as the window opens, and S1 closes
half a master cycle later. S1 opens as the window ends, and S2 closes half a master cycle after
that, so the two switches never conduct together while the filter runs. At a 10 MHz master clock,
D = 1 still closes S1 for 50 ns.

| condition | phi_n | phib | S1 | S2 | mode | d |
|---|---|---|---|---|---|---|
| rst_n low, P < 2, or D ≥ P | low | low | closed | open | track | 1 |
| 1 ≤ D < P | pulsed | pulsed | closed for D − ½ master cycles of each period | closed for P − D − ½ master cycles of each period | run | D/P |
| D = 0 and P ≥ 2 | high | high | open | closed | hold | 0 |

The acceptance setting is P = 1000 and D = 100, which gives a 10 kHz period and d = 10%. Track,
with S1 closed all the time, is meant for acquisition after power-up. Its cut-off is ideally ten times
the acceptance cut-off. Hold freezes the output for as long as the capacitor's leakage allows. Note
that P < 2 gives track whatever D is.

Reset is asserted asynchronously. Both generator outputs go low, which is track, so a generator
in reset leaves the filter following its input. After rst_n rises, the first period starts on the
third rising clock edge, because the release passes through the two-stage synchroniser, and the
filter tracks until then. Asserting reset while the filter holds (D = 0)
switches phib and phi_n in the same instant, so S2 opens as S1 closes with no gap between them.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, DVDD | 1.08 | 1.2 | 1.32 | V |
| DVDD − VDD, both on | −0.05 | 0 | +0.05 | V |
| temperature | 0 | 27 | 70 | C |
| master clock | | 10 | | MHz |

The figures below are simulated at a 0.6 V input common mode, with the input driven through
100 kOhm and the output loaded with 2 pF. Other common modes, sources and loads have not been
simulated.

DVDD may lag VDD or stay off. With DVDD at 0 V the generator's outputs sit at 0 V, and the
drivers on VDD decode that as track, so the filter follows its input. DVDD rising before VDD has
not been simulated; the DVDD side reaches only gates on the VDD side, so it has no path to power
VDD.
The power bench (benches/power.sp) ramps VDD in 1 ms with an empty capacitor, holds DVDD at 0 V for
20 ms and then ramps it in 1 ms with the generator in reset; its rows power_off and power_lag hold
the output within 2 mV of the input before and after DVDD rises (table below). While both supplies
are on, DVDD must sit at VDD's level: with DVDD below VDD each driver's input PMOS conducts while
its phase is high. `signoff sim signoff/nonius_pole.toml idd` runs of the drivers on VDD on
2026-12-24 (core extracted; np_iref and np_cap schematics) gave idd at ff_1v32_70c of 41.3 nA with
DVDD at VDD, and 58.7, 110.5 and 1,623 nA with DVDD 50, 100 and 240 mV below it; at tt 0.4 and
1.9 nA more for 50 and 100 mV. Tie DVDD to VDD's supply, or keep the two within 50 mV. Level
shifters that would free DVDD's level were drawn and dropped: they stopped the whole filter's
transients in ngspice at the slow and fast corners.

## Electrical characteristics

Acceptance conditions are P = 1000 and D = 100 (10 kHz clock, d = 10%), a 100 kOhm source, a 2 pF
load and a 0.6 V input common mode. The corners are tt (typical devices, 1.2 V, 27 C), ss_1v08_0c
(slow devices, 1.08 V, 0 C, the kit's wcs passives, which give the larger MIM capacitance) and
ff_1v32_70c (fast devices, 1.32 V, 70 C, bcs passives).

The table is generated from sign-off runs. "At" lists the corners and mismatch samples that a row
was simulated at. Min and max are taken over all of its values, and typ is its value at tt. "From"
says what made the figure: the filter model, the drawn layout, or the cells that the row's bench
simulated extracted and from their schematics (a command's figure is taken as it prints it). "Signed
off" is signoff's own word for the row. "met on the schematic" means that the row was met with at
least one cell of its bench simulated from its schematic, and "met" that every cell was simulated
as configured, drawn cells from their extraction. A row that the run failed says so, with the
report's reason and its entry on the pending list. A stretch row is printed and gates nothing.

<!-- table: generated by analysis/datasheet_table.py from the clean-clone CI run of commit eb7dca6 of 2026-12-25; the same CI run; do not edit -->
Generated by analysis/datasheet_table.py from the clean-clone CI run of commit eb7dca6 of 2026-12-25, whose verdict is PASS (every check passed).

| Figure | At | Min | Typ (tt) | Max | Limit | Unit | From | Signed off |
|---|---|---|---|---|---|---|---|---|
| Cut-off from an exponential fit to the first 20 ms of a 50 mV step, typical (10 Hz within 15%) (fc_typ) | tt | 9.874 | 9.874 | 9.874 | 8.5 to 11.5 | Hz | extracted; schematic: np_cap, np_iref | met on the schematic |
| Cut-off at every corner of process, supply and temperature, untrimmed (fc_corners) | tt, ss_1v08_0c, ff_1v32_70c | 9.132 | 9.874 | 11.58 | 6 to 16 | Hz | extracted; schematic: np_cap, np_iref | met on the schematic |
| Transconductor gm: largest departure from its zero-input value over 50 mV differential either way (gm_flat) | tt, ss_1v08_0c, ff_1v32_70c | 2.572 | 2.897 | 2.998 | ≤ 10 | % | extracted; schematic: np_iref | met on the schematic |
| Analog supply current, clock logic excluded, from a transient (typical, 1.2 V, 27 C) (idd) | tt | 23.8 | 23.8 | 23.8 | ≤ 60 | nA | extracted; schematic: np_cap, np_iref | met on the schematic |
| Input-to-output offset sigma before any trim, filter running at 10% duty, schematic mismatch (typical) (offset) | tt (sigma of 30 samples) | 1.331 | 1.331 | 1.331 | ≤ 5 | mV | extracted; schematic: np_cap, np_iref | met on the schematic |
| Output noise 0.1 to 10 Hz (rms): .noise estimate with the switch held closed, referred to the input and shaped by the 10 Hz response (noise) | tt | 21.16 | 21.16 | 21.16 | ≤ 60 | uV | extracted; schematic: np_cap, np_iref | met on the schematic |
| Phase margin of the output buffer's unity-gain loop with the 2 pF load (pm_out) | tt, ss_1v08_0c, ff_1v32_70c | 88.08 | 88.3 | 88.86 | ≥ 60 | deg | extracted; schematic: np_iref | met on the schematic |
| Phase margin of the hold buffer's unity-gain loop, worse of its two switch states (pm_hold) | tt, ss_1v08_0c, ff_1v32_70c | 73.41 | 74.52 | 75.61 | ≥ 60 | deg | extracted; schematic: np_iref | met on the schematic |
| Reference start-up, generator in reset: supply ramped from 0 V in 1 ms; time from 90% supply until the reference core and each output branch stay within 5% of their final currents; a branch ending below a quarter of its design current has not started and gives no value (startup) | tt, ss_1v08_0c, ff_1v32_70c | 0 | 0.05316 | 0.1497 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| The model's cut-off against the extracted transistors' step-response cut-off at the same corner (model_fc) | tt, ss_1v08_0c, ff_1v32_70c | 0.07384 | 0.2905 | 0.5977 | ≤ 10 | % | model | met on the schematic |
| Model: cut-off at a 1 kHz clock and 0.01% duty (10 mHz within 25%) (fc_10mhz) |  |  |  |  | 7.5 to 12.5 | mHz | model | not measured; stretch row, gates nothing |
| Model: dynamic range at 1% THD (dr) | tt, ss_1v08_0c, ff_1v32_70c | 77.96 | 80.6 | 80.71 | ≥ 60 | dB | model | met on the schematic; stretch row, gates nothing |
| Self-checking bench of the duty-cycle generator against its reference model: failed checks (logic_bench) | tt | 0 | 0 | 0 | ≤ 0 |  | command (figure as printed) | met |
| Reset test in Icarus: output bits unknown after reset (logic_reset) | tt | 0 | 0 | 0 | ≤ 0 |  | command (figure as printed) | met |
| Routed generator: worst setup slack over the slow and fast Liberty corners, 5% derate, 10 MHz (flow_setup) | tt | 28.84 | 28.84 | 28.84 | ≥ 0 | ns | command (figure as printed) | met |
| Routed generator: worst hold slack over the slow and fast Liberty corners, 5% derate (flow_hold) | tt | 0.1545 | 0.1545 | 0.1545 | ≥ 0 | ns | command (figure as printed) | met |
| Routed generator: routing DRC and antenna violations (flow_violations) | tt | 0 | 0 | 0 | ≤ 0 |  | command (figure as printed) | met |
| Reference restart, supply up: time from releasing a forced zero-current state until the core and each output branch stay within 5% of their final currents (startup_release) | tt, ss_1v08_0c, ff_1v32_70c | 0.2637 | 0.3517 | 0.3526 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Reference start-up from a 100 ms supply ramp, timed from 90% supply as the startup row (startup_slow_ramp) | tt, ss_1v08_0c, ff_1v32_70c | 0 | 0 | 0 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Reference recovery from a supply dip to a quarter of the supply for 1 ms, timed from the supply's return to 90% (startup_dip) | tt, ss_1v08_0c, ff_1v32_70c | 0.3013 | 0.9819 | 0.9819 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Transconductor gm at zero input, biased by the reference: at the corner's process and supply, departure at 0 C from its value at 27 C (gm_cold) | tt, ss_1v08_0c, ff_1v32_70c | 0.6862 | 2.002 | 2.257 | ≤ 5 | % | extracted; schematic: np_iref | met on the schematic |
| Transconductor gm at zero input, biased by the reference: at the corner's process and supply, departure at 70 C from its value at 27 C (gm_hot) | tt, ss_1v08_0c, ff_1v32_70c | 2.259 | 2.259 | 3.285 | ≤ 5 | % | extracted; schematic: np_iref | met on the schematic |
| Reference start-up from a 10 us supply ramp, timed from 90% supply as the startup row (startup_fast_ramp) | tt, ss_1v08_0c, ff_1v32_70c | 0.2584 | 0.3519 | 0.3571 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| On-resistance of the main switch S1 at 0.6 V, driven as in the IP (ron_s1) | tt, ss_1v08_0c, ff_1v32_70c | 7.6 | 27.99 | 375.9 | ≤ 1,000 | kOhm | extracted | met |
| On-resistance of the hold switch S2 at 0.6 V, driven as in the IP (ron_s2) | tt, ss_1v08_0c, ff_1v32_70c | 7.6 | 27.99 | 375.9 | ≤ 1,000 | kOhm | extracted | met |
| Input-to-output offset of the running filter without mismatch (the transconductor's built-in offset and B2's pumping) (offset_sys) | tt, ss_1v08_0c, ff_1v32_70c | 0.06692 | 0.1319 | 0.8413 | -2 to 2 | mV | extracted; schematic: np_cap, np_iref | met on the schematic |
| Power-up with an empty capacitor, generator in reset until 20 ms, then 10% duty: time from 90% supply until the output stays within 5 mV of the input (acquisition) | tt, ss_1v08_0c, ff_1v32_70c | 8.905 | 11.69 | 13.56 | ≤ 19 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Transconductor gm at zero input, biased by the reference: sigma over mean of 30 fixed-seed mismatch samples (gm0_sigma) | tt, ss_1v08_0c, ff_1v32_70c (sigma/mean of 30 samples) | 0.01847 | 0.02481 | 0.02794 | ≤ 0.03 |  | extracted; schematic: np_iref | met on the schematic |
| Phase margin of the hold buffer's loop, worse switch state, every one of 30 mismatch samples (pm_hold_mc) | ff_1v32_70c (30 samples) | 71.63 |  | 75.06 | ≥ 60 | deg | extracted; schematic: np_iref | met on the schematic |
| Reference start-up from the 1 ms supply ramp as the startup row, every one of 30 fixed-seed mismatch samples (startup_mc) | ss_1v08_0c, ff_1v32_70c (30 samples each) | 0 |  | 0.2048 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Reference restart after a forced zero-current state as the startup_release row, every one of 30 fixed-seed mismatch samples (startup_release_mc) | ss_1v08_0c, ff_1v32_70c (30 samples each) | 0.2573 |  | 0.3611 | ≤ 1 | ms | extracted; schematic: np_cap, np_iref | met on the schematic |
| Power-up with DVDD held at 0 V for 20 ms after VDD: output minus input over the millisecond before DVDD rises (power_off) | tt, ss_1v08_0c, ff_1v32_70c | -0.1868 | 0.04993 | 0.04993 | -2 to 2 | mV | extracted; schematic: np_cap, np_iref | met on the schematic |
| DVDD rising 20 ms after VDD, generator in reset: largest output minus input, either sign, over 4 ms from DVDD's rise (power_lag) | tt, ss_1v08_0c, ff_1v32_70c | 0.04058 | 0.09677 | 0.1249 | ≤ 2 | mV | extracted; schematic: np_cap, np_iref | met on the schematic |
| Reference output biasing the transconductor at the gm bench's operating point (iref_gm) | tt, ss_1v08_0c, ff_1v32_70c | 1.323 | 1.445 | 1.817 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |
| Reference output biasing the transconductor in the gm_temp bench, at 0, 27 and 70 C (iref_gm_temp) | tt, ss_1v08_0c, ff_1v32_70c | 1.323 |  | 1.817 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |
| Reference output biasing the output buffer at the stab_out bench's operating point (iref_out) | tt, ss_1v08_0c, ff_1v32_70c | 1.327 | 1.448 | 1.838 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |
| Reference output biasing the hold buffer at the stab_hold bench's operating points, both switch states (iref_hold) | tt, ss_1v08_0c, ff_1v32_70c | 1.327 |  | 1.838 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |
| Reference output biasing the transconductor in the noise bench (the channel currents of its eight output units) (iref_noise) | tt | 1.437 | 1.437 | 1.437 | 1 to 2.4 | nA | extracted; schematic: np_cap, np_iref | met on the schematic |
| Reference output biasing the transconductor in the gm0 bench, every one of 30 fixed-seed mismatch samples (iref_gm0_mc) | tt, ss_1v08_0c, ff_1v32_70c (30 samples each) | 1.291 |  | 1.906 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |
| Reference output biasing the hold buffer in the stab_hold bench, both switch states, every one of 30 fixed-seed mismatch samples (iref_hold_mc) | ff_1v32_70c (60 samples) | 1.798 |  | 1.9 | 1 to 2.4 | nA | extracted; schematic: np_iref | met on the schematic |

The benches of this run simulated np_buf, np_core, np_gm, np_hold, np_tg and the kit's driver cells extracted, np_cap and np_iref as schematics, as the cells.spice of their run folders record.
The run's report notes np_cap, np_iref as simulated from the SPICE netlist, with no layout extracted, which signoff's status words mark as "on the schematic".

Generated by analysis/datasheet_table.py from the same CI run, whose verdict is PASS (every check passed).

| Figure | At | Min | Typ (tt) | Max | Limit | Unit | From | Signed off |
|---|---|---|---|---|---|---|---|---|
| Capacitance on the transconductor's output in the drawn core, both switches open, bias off, at 1 MHz (c_ota) | tt, ss_1v08_0c, ff_1v32_70c | 12.72 | 12.78 | 12.86 | ≤ 30 | fF | extracted | met |
| Drawn area of the core: transconductor, both buffers and both switches, wired (core_area) | the bounding box of np_core | 12,585 |  | 12,585 | ≤ 15,000 | um2 | layout | met |

The benches of this run simulated np_core and the kit's driver cells extracted, as the cells.spice of their run folders record.
<!-- end of table -->

## Noise

<!-- noise: generated by analysis/datasheet_table.py from the clean-clone CI run of commit eb7dca6 of 2026-12-25; do not edit -->
Generated by analysis/datasheet_table.py from the clean-clone CI run of commit eb7dca6 of 2026-12-25.

The noise row reads 21.16 uV at tt, met on the schematic, with np_core and the kit's driver cells extracted, np_cap and np_iref as schematics. It is an estimate from `.noise` with S1 held closed and S2 open by DC levels, referred to the input and shaped by an ideal 10 Hz first-order response over 0.1 to 10 Hz, because ngspice has no periodic noise analysis and its devices are silent in a transient.

While the filter runs, the transconductor is clocked, and the white part of its noise folds by 1/d in power. The filter model takes the transconductor's and B1's noise from `.noise` on the blocks, folds the transconductor's white part by 1/d, adds the source resistance's noise, and passes these through the running filter's response H and B1's noise through 1 − H. At tt it gives 31.06 µVrms over 0.1 to 10 Hz (model_vn_running_uvrms), against 21.16 µVrms for the switch-closed estimate from the same block simulations (model_vn_closed_uvrms). B1's noise alone gives 7.341 µVrms of the running figure (model_vn_b1_running_uvrms). These are the model's figures, printed by the model bench in this run; no row holds them.
<!-- end of noise -->

The noise plot below shows the densities that the model works from.

## The 10 mHz mode

At P = 10000 and D = 1 the clock period is 1 ms and d = 0.01%, which puts the cut-off near 10 mHz
with the same transconductor and capacitor. At this setting the clocked terms that the hold adds to
the duty weigh a hundred times more than at the acceptance setting, relative to d, because they
grow with the clock rate over the duty. The model's cut-off in this mode is the stretch row
fc_10mhz: the model bench printed 10.08 mHz at tt and 9.59 mHz at ss_1v08_0c (fc_slow_mhz in its
log, in the run named in the table) and none at ff_1v32_70c, so signoff records the row as not
measured and the table above shows no value. At ff_1v32_70c the mode
does not work: the capacitor's node takes about 2 pA of leakage at 70 C, while at 0.01% duty the
transconductor carries at most about 0.16 pA onto the capacitor, so the loop has no balance and the
output leaves the input. In the model the mode's offset VOUT − VIN is +16.9 mV at tt (the node's
23 fA of leakage, the switches' charge and B2's offset pumped onto the capacitor, all divided by
the effective duty's small gm) and −5.8 mV at ss_1v08_0c (model_vos_slow_mv). These figures are the model's, from the
model bench of the run named in the table; use the mode at 27 C and below.

<!-- 10 mHz record: the transistor record of this mode, with its run and view, goes here -->
On transistors (the 10 mHz record, `make tenmhz`, a 21 ms transient at tt on 2026-12-24 with the
core extracted and the reference and the capacitor as schematics, outside CI), each 100 ns window
moves 148.7 aC onto the capacitor at +49.7 mV of input difference and −100.6 aC at −50.0 mV. That
gives an effective duty of 0.996 times D/P (the model: 1.019) and a cut-off d_eff·gm/(2πC) of
9.94 mHz. The mode's offset VOUT − VIN, where a period's charge balances, is +26.6 mV at tt
(+25.2 mV in the model of that tree, whose B1 put 45 fA on the node): about 9 mV from the windows and 17.6 mV from 45 fA of leakage into the
capacitor node, 0.40 mV for each further femtoampere. The record covers tt alone, with no mismatch,
and does not run the loop to its 16 s time constant.
<!-- end of 10 mHz record -->

## Typical curves

<!-- plots: generated by analysis/datasheet_plots.py from the clean-clone CI run of commit eb7dca6 of 2026-12-25; do not edit -->
Generated by analysis/datasheet_plots.py.

![step response](datasheet_step.png)

Step response of the whole filter at tt, ss_1v08_0c, ff_1v32_70c (step bench), with the cut-off that the fc_corners row fitted at each corner. From the clean-clone CI run of commit eb7dca6 of 2026-12-25; view: met on the schematic (fc_corners); np_core, kit drivers extracted; np_cap, np_iref schematic.

![cut-off against duty](datasheet_cutoff.png)

The filter model's small-signal cut-off against the duty d = D/P at tt, ss_1v08_0c, ff_1v32_70c, for P = 1000 and P = 10000, with the limits of the rows fc_corners, fc_typ, fc_10mhz. At ff_1v32_70c the model's loop has no balance, and its curve stops, for P = 1000 up to d = 0.001; P = 10000 up to d = 0.0013: the capacitor node's leakage exceeds what the duty-cycled transconductor carries. From the clean-clone CI run of commit eb7dca6 of 2026-12-25; view: model, rebuilt from each corner's model.json; model_fc met on the schematic.

![gm against input](datasheet_gm.png)

gm of the transconductor against its differential input at tt, ss_1v08_0c, ff_1v32_70c, by central differences on the model bench's grid (model_gm) at an output of 0.6 V; the dotted lines mark ±50 mV. From the clean-clone CI run of commit eb7dca6 of 2026-12-25; view: met on the schematic (model_fc, model bench); np_gm extracted; np_iref schematic.

![noise density](datasheet_noise.png)

Input-referred noise density of the transconductor and of the output buffer B1 at tt, from `.noise` on the blocks (model bench, model_noise), and the model's density of the transconductor clocked at d = 0.1, its white part folded by 1/d, shown from 0.1 Hz to 1000 Hz. From the clean-clone CI run of commit eb7dca6 of 2026-12-25; view: met on the schematic (model_fc, model bench); np_buf, np_gm extracted; np_iref schematic.
<!-- end of plots -->

## Layout

The core (transconductor, both buffers and both switches) is drawn in Magic. signoff's core
configuration checks its DRC, LVS, the capacitance on the transconductor's output and its area;
the rows c_ota and core_area stand in the table above when it is generated from that run. The
reference and the 40 pF capacitor are simulated from their schematics and have no layout yet. The
plot below is made by `make layout-plot` from the GDS that `make layout` draws.

![Core layout](np_core_layout.png)

## Limitations

- Only a 0.6 V input common mode, a 100 kOhm source and a 2 pF load have been simulated.
- The reference (np_iref) and the capacitor (np_cap) are schematics in every simulation of the
  whole filter, so no figure is from a fully extracted filter yet.
- DVDD must sit within 50 mV of VDD while both are on; see Operating conditions.
- The noise row is a switch-closed `.noise` estimate, as the noise section explains. It is not a
  measurement of the clocked filter.
- The offset sigma is signed off at tt alone.
- DVDD rising before VDD has not been simulated; see Operating conditions.
- The dynamic range at ff_1v32_70c (80.2 dB) is a lower bound: there THD stays below 1% up to
  500 mV, the largest amplitude that the model's transconductor grid (outputs of 0.10 to 1.20 V)
  holds.
- The 10 mHz mode does not work at ff_1v32_70c (see The 10 mHz mode).
- Reset asserted in hold switches S1 and S2 in the same instant, with no gap between them.
- In hold, the output drifts with the capacitor node's leakage, which no row bounds.
