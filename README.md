# nonius-pole

nonius-pole is a first-order gm-C low-pass filter for the conditioning path of a slow-sensor
interface chip, on IHP SG13G2 at 1.2 V. Its cut-off of 10 Hz is set by time rather than by a tiny
transconductance. A switch joins a 25 nS transconductor to a 40 pF capacitor for a fraction d of
each clock period, which scales the transconductance and the output conductance together, so
fc = d·gm/(2πC) = 0.1 × 25 nS / (2π × 40 pF) ≈ 10 Hz. While the switch is open, a hold buffer keeps
the transconductor's output at the capacitor voltage, so the switch sees almost no voltage and
leaks almost nothing. The transconductor runs in weak inversion from a reference current
proportional to absolute temperature, which holds gm/C steady from 0 to 70 C.

## Block diagram

```
  VDD (analog and switch drivers)                       DVDD (generator, may be off)
  in ──┐                                                 clk 10 MHz, rst_n, period[13:0], duty[13:0]
       │ inp   ┌──────────┐ ota   ┌─────┐ cap                  ┌─────────────┐
       └──────►│  np_gm   ├───┬──►│ S1  ├──┬────────┐          │ np_dutygen  ├─► phi_n, phib
  out ────────►│ doublet  │   │   │ phi │  │        │          └─────────────┘
      inn      └────┬─────┘   │   └─────┘ ═╪═ np_cap│           np_drivers: kit cells on VDD
                    │ibn_gm   │   ┌─────┐  │ 40 pF  │           make phi, phi_n, phib and
                    │         │   │     │  │        │           phib_n from the phases
                    │         └───┤ S2  │◄─┤        │
               ┌────┴─────┐       │ phib│  │  ┌─────┴────┐
               │ np_iref  │       └─────┘  └─►│ np_hold  │ B2 holds ota at the capacitor voltage
               │ SCM ref. ├ ibn_out,          └──────────┘
               └──────────┘ ibn_hold           ┌──────────┐
                                       cap ───►│ np_buf   ├──► out (2 pF load)
                                               └──────────┘ B1 isolates the capacitor
```

| block | file | what it is |
|---|---|---|
| np_iref | xschem/np_iref.sch | self-biased nanoamp reference with a self-cascode MOSFET in place of the resistor, and its start-up; three 1.5 nA outputs |
| np_gm | xschem/np_gm.sch | multi-tanh doublet, two NMOS weak-inversion pairs at 5:1 width, PMOS mirror output |
| np_buf | xschem/np_buf.sch | B1, one-stage unity-gain buffer driving the output |
| np_hold | xschem/np_hold.sch | B2, two-stage unity-gain buffer with Miller compensation, low output impedance |
| np_tg | xschem/np_tg.sch | minimum-size transmission gate, used for S1 and S2 |
| np_cap | xschem/np_cap.sch | 40 pF of cap_cmim, bottom plate to VSS |
| np_drivers | netlist/np_drivers.spice | the four kit gate-line drivers on VDD, fed from the generator's phases |
| np_core | netlist/np_core.spice, layout/np_core.tcl | transconductor, both buffers and both switches, drawn in Magic |
| nonius_pole | netlist/nonius_pole.spice | the IP: core, reference, capacitor, np_drivers and estimated wire loads |
| np_dutygen | rtl/np_dutygen.sv | duty-cycle generator, two non-overlapping phases from a 10 MHz master clock |

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| DVDD | supply | the generator's supply; no device of the IP sits on it; at VDD's level (within 50 mV) while on, may lag VDD or stay off |
| in | input | filter input, from a source of up to 100 kOhm |
| out | output | filter output, up to 2 pF |
| phi_n | input | from np_dutygen: low closes S1 |
| phib | input | from np_dutygen: high closes S2 |

The generator takes the period P and the duty D in master cycles, so d = D/P. The codes are taken
at a period boundary. D = 0 holds the output, and D ≥ P, P < 2 or reset give track (S1 closed,
d = 1, cut-off about 100 Hz) for acquisition at power-up. Both generator outputs low means track,
so a generator in reset leaves the filter following its input. So does an unpowered logic side:
the switch drivers are kit cells on VDD fed from the generator, so generator outputs at 0 V close
S1 and open S2. The power bench holds DVDD off for 20 ms after VDD
and then raises it with the generator in reset, and the output stays within 2 mV of the input at
every corner (rows power_off and power_lag). While both are on, DVDD must sit within 50 mV of VDD:
a phase high at a lower DVDD leaves the drivers' input PMOS partly on (idd at ff_1v32_70c 58.7 nA
with DVDD 50 mV low, 1.62 µA with it 240 mV low; the datasheet, Operating conditions). DVDD rising before VDD has not been
simulated. At P = 10000 and D = 1 (the 10 mHz mode) the model puts the cut-off
at 10.0 mHz at tt, but at ff_1v32_70c the capacitor node's leakage exceeds what 0.01% duty can
carry and the mode does not work (the datasheet, section "The 10 mHz mode").

## Results

Every figure below comes from one run of `bash .ci/run` (which runs `make test`, and so
`signoff run` on signoff/core.toml and signoff/nonius_pole.toml) on a clean clone of commit eb7dca6
("Switch drivers: the four kit cells on VDD fed from the phases ...") with an empty HOME, on
2026-12-25. It ended with exit 0: core SIGNOFF PASS and nonius_pole SIGNOFF PASS (38 of 38 items
of the spec check, all four planted faults caught). Its wall time was 35 min 1 s on 8 cores (spec
check 1,546 s, planted faults 425 s) and its CPU time 224.7 minutes (user 223.4, sys 1.3), over
the 180 CPU-minutes that keep a 2-core machine inside CI's 120 minutes (signoff/pending,
ci_cpu). signoff noted one operating point reached by ngspice's transient fallback, ota_cap of
signoff/core.toml at ss_1v08_0c; the design review (R18) says why it stays.

The whole-filter and block rows simulate the extracted layouts of the drawn cells (np_core, np_gm,
np_buf, np_hold, np_tg) and of the kit's driver cells, with the reference (np_iref) and the
capacitor (np_cap) as schematics. signoff therefore names those rows "met on the schematic", and
so does the view column below. The switch rows, whose bench holds only np_tg and the driver cells,
and the rows of signoff/core.toml (the extracted core alone, and its drawn area) read "met". The
acceptance conditions are a 10 kHz clock, 10% duty, a 100 kOhm source, a 2 pF load and 0.6 V
input common mode. Corners are tt (1.2 V, 27 C), ss_1v08_0c (slow, 1.08 V, 0 C, wcs passives) and
ff_1v32_70c (fast, 1.32 V, 70 C, bcs passives).

| row | limit | view | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|---|
| cut-off, step fit (fc_typ, fc_corners) | 8.5 to 11.5 Hz at tt, 6 to 16 Hz | schematic | 9.87 Hz | 9.13 Hz | 11.58 Hz |
| gm flatness over ±50 mV (gm_flat) | at most 10% | schematic | 2.90% | 3.00% | 2.57% |
| analog supply current (idd) | at most 60 nA | schematic | 23.8 nA | | |
| offset sigma, 30 mismatch samples (offset) | at most 5 mV | schematic | 1.33 mV | | |
| noise 0.1 to 10 Hz, .noise estimate (noise) | at most 60 µVrms | schematic | 21.2 µVrms | | |
| phase margin of B1 (pm_out) | at least 60° | schematic | 88.3° | 88.1° | 88.9° |
| phase margin of B2, worse state (pm_hold) | at least 60° | schematic | 74.5° | 75.6° | 73.4° |
| reference start-up, 1 ms ramp (startup) | at most 1 ms | schematic | 0.05 ms | 0.15 ms | 0 ms |
| restart from a forced zero-current state (startup_release) | at most 1 ms | schematic | 0.35 ms | 0.35 ms | 0.26 ms |
| start-up from a 10 µs ramp (startup_fast_ramp) | at most 1 ms | schematic | 0.35 ms | 0.36 ms | 0.26 ms |
| start-up from a 100 ms ramp (startup_slow_ramp) | at most 1 ms | schematic | 0 ms | 0 ms | 0 ms |
| recovery from a dip to a quarter of the supply (startup_dip) | at most 1 ms | schematic | 0.98 ms | 0.86 ms | 0.30 ms |
| gm at 0 C against 27 C (gm_cold) | at most 5% | schematic | 2.00% | 2.26% | 0.69% |
| gm at 70 C against 27 C (gm_hot) | at most 5% | schematic | 2.26% | 3.29% | 2.59% |
| gm at zero input, sigma/mean of 30 samples (gm0_sigma) | at most 3% | schematic | 2.48% | 2.79% | 1.85% |
| on-resistance of S1 and S2 at 0.6 V (ron_s1, ron_s2) | at most 1 MOhm | met | 28.0 kOhm | 376 kOhm | 7.6 kOhm |
| running filter's offset without mismatch (offset_sys) | within ±2 mV | schematic | +0.13 mV | +0.07 mV | +0.84 mV |
| power-up acquisition to within 5 mV (acquisition) | at most 19 ms | schematic | 11.7 ms | 13.6 ms | 8.9 ms |
| B2's phase margin, worst of 30 samples (pm_hold_mc) | at least 60° | schematic | | | 71.6° |
| start-up from the 1 ms ramp, worst of 30 samples (startup_mc) | at most 1 ms | schematic | | 0.20 ms | 0 ms |
| restart, worst of 30 samples (startup_release_mc) | at most 1 ms | schematic | | 0.36 ms | 0.27 ms |
| out − in with DVDD off after VDD (power_off) | within ±2 mV | schematic | +0.05 mV | −0.19 mV | +0.04 mV |
| out − in as DVDD rises 20 ms late (power_lag) | at most 2 mV | schematic | 0.10 mV | 0.12 mV | 0.04 mV |
| reference output biasing gm, B1, B2 at the small-signal benches' operating points (iref_gm, iref_out, iref_hold) | 1.0 to 2.4 nA | schematic | 1.445 to 1.448 nA | 1.323 to 1.327 nA | 1.817 to 1.838 nA |
| the same at 0, 27 and 70 C (iref_gm_temp) | 1.0 to 2.4 nA | schematic | 1.34 to 1.62 nA | 1.32 to 1.57 nA | 1.40 to 1.82 nA |
| the same in the noise bench (iref_noise) | 1.0 to 2.4 nA | schematic | 1.437 nA | | |
| the same over the gm0 samples (iref_gm0_mc) and the stab_hold samples (iref_hold_mc) | 1.0 to 2.4 nA | schematic | 1.41 to 1.54 nA | 1.29 to 1.42 nA | 1.78 to 1.91 nA |
| capacitance on ota in the drawn core (c_ota, core.toml) | at most 30 fF | met | 12.78 fF | 12.86 fF | 12.72 fF |
| drawn core area (core_area, core.toml) | at most 15,000 µm² | met | 12,585 µm² | | |
| generator bench, failed checks (logic_bench) | 0 | configured | 0 | | |
| generator reset test, unknown output bits (logic_reset) | 0 | configured | 0 | | |
| routed generator, worst setup slack, slow and fast Liberty, 5% derate (flow_setup) | at least 0 ns | configured | 28.84 ns | | |
| routed generator, worst hold slack (flow_hold) | at least 0 ns | configured | 0.15 ns | | |
| routed generator, routing DRC and antenna violations (flow_violations) | 0 | configured | 0 | | |
| model's cut-off against the transistors' (model_fc) | at most 10% | schematic | 0.29% | 0.60% | 0.07% |
| model: 10 mHz mode's cut-off, P = 10000, D = 1 (fc_10mhz, stretch) | 7.5 to 12.5 mHz | schematic | 10.08 mHz | 9.59 mHz | none |
| model: dynamic range at 1% THD (dr, stretch) | at least 60 dB | schematic | 80.6 dB | 78.0 dB | at least 80.7 dB |

The rows from startup_release to startup_release_mc are the project's own. A start-up time
of 0 ms means that the reference had settled before the supply reached 90%. The dip recovery at tt
(0.98 ms) is 2% inside its limit; the reference before its resizing for matching (R9) recovered
in 0.30 ms there. The noise row
is an estimate from `.noise` with S1 held closed, referred to the input and shaped by the ideal
10 Hz response, because ngspice has no periodic noise analysis; the filter model's estimate for
the running filter, also from `.noise` on the blocks, is 31.1 µVrms at tt (the transconductor's
white noise folded by 1/d, B1 through 1 − H, whose share is 7.3 µVrms). The model rows come from the model bench (model/bench.py):
it simulates the transconductor, B1 and the drawn core's clocked terms as block decks and the
whole filter's step on a 4.6 ms record at each corner, builds the model from the blocks, and
compares its cut-off with the transistors' over the same window (10.03, 9.27 and 11.89 Hz on
transistors against 10.01, 9.22 and 11.88 Hz from the model at tt, ss_1v08_0c and ff_1v32_70c). signoff names the model rows "met on the
schematic" because the reference and the capacitor are schematics in its decks. fc_10mhz has no
figure at ff_1v32_70c, where the capacitor node's leakage (1.98 pA at 70 C) exceeds what 0.01%
duty can carry, so signoff records that stretch row as not measured; the open item fc_10mhz_ff
in signoff/pending says so. The dynamic range at ff_1v32_70c is a lower bound (THD below 1% up to
the edge of the model's transconductor grid).
All four planted faults are caught in that run: doublet_one_to_one by gm_flat, startup_injector_open
by startup (at tt and ss_1v08_0c; at ff_1v32_70c leakage alone starts the faulty reference, and
that case stands in signoff/pending), dutygen_codes_mid_period by logic_bench, and
core_bias_lines_shorted (the core's B1 bias port tied to the transconductor's bias line in the
top netlist) by model_fc: the transistors' cut-off falls to 0.86, 0.19 and 2.97 Hz at tt,
ss_1v08_0c and ff_1v32_70c while the model, built from correctly biased blocks, stays at
9 to 12 Hz (fc_err_pct 1,065, 4,718 and 300%). The drawn core passes DRC and LVS
(signoff/core.toml). The crossings of the ranges are recorded in doc/crossings.md. The datasheet
(doc/datasheet.md) is generated from this run by `make datasheet`.

![Core layout](doc/np_core_layout.png)

The layout plots doc/np_core_layout.png and doc/np_gm_layout.png are made by `make layout-plot`
(layout/plot.py) from the GDS that `make layout` draws. The datasheet's plots (the step at the
corners, the cut-off against duty, gm against input and the noise densities) and its tables are
made by `make datasheet RUN=build/signoff/nonius_pole` (analysis/datasheet_plots.py and
analysis/datasheet_table.py) from a sign-off run's folders.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, ngspice 45 with d_cosim, Icarus
Verilog, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off
command. KLayout's Python module draws the layout plot.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in signoff/pending.

`make` netlists the schematics, compiles the generator and draws the core's cells into
build/layout. Run the main job, the step response at typical, which prints the cut-off as
`fc_hz` (about 5 minutes on one core):

```
make step
```

Run the tests, as CI does (the measurement tests, every check of both sign-off configurations,
then the open items; about 30 to 40 minutes on 8 cores):

```
make test
```

`make logic` runs the generator's bench and reset test in Icarus (about 10 s), and `make flow`
takes the generator through the kit's stock OpenROAD flow at 10 MHz into build/flow (about
2.5 minutes on one core). Both are rows of the sign-off run as well.

Two longer records run outside CI, and write their logs under build/: `make crossings` runs each
block's shortest bench at the crossings of the ranges (crossings/crossings.toml) and writes
doc/crossings.md (`make crossings-again AGAIN=corner,...` runs the step again where a crossing gave
no value), and `make offset-records` the offset sigma at the slow and fast corners and with the
track phase doubled (records/offset.toml). `JOBS=N` sets their cores.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and symbols |
| layout/ | Magic Tcl scripts that draw np_tg, np_buf, np_hold, np_gm and np_core, their drawing procedures and the plot script |
| netlist/ | np_core and nonius_pole in SPICE |
| rtl/ | the generator and its d_cosim wrapper |
| tb/ | the generator's self-checking bench, its reference model and the reset test |
| flow/ | the generator's configuration for the kit's stock OpenROAD flow, and its report reader |
| mk/ | make rules for the generator's checks, included by the Makefile |
| benches/ | ngspice decks, one for each figure |
| model/ | the filter model (nonius_pole_model.py) and its bench (bench.py), which runs the block decks benches/model_*.sp |
| analysis/ | post scripts that measure the step, the offset, the start-up and the acquisition, the device range check, the plots and the datasheet's generators |
| tests/ | pytest tests of those measurements, their cases and the planted faults |
| signoff/ | the sign-off configurations (nonius_pole.toml for the filter, core.toml for the drawn core), the specification's limits and the pending list |
| crossings/, records/ | configurations of the records run outside CI |
| doc/ | the datasheet, the design review with its results, design failures and plots |
