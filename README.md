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
  VDD (analog)                                           DVDD (generator and switch drivers)
  in ──┐                                                 clk 10 MHz, rst_n, period[13:0], duty[13:0]
       │ inp   ┌──────────┐ ota   ┌─────┐ cap                  ┌─────────────┐
       └──────►│  np_gm   ├───┬──►│ S1  ├──┬────────┐          │ np_dutygen  ├─► phi_n, phib
  out ────────►│ doublet  │   │   │ phi │  │        │          └─────────────┘
      inn      └────┬─────┘   │   └─────┘ ═╪═ np_cap│           kit cells make phi, phi_n,
                    │ibn_gm   │   ┌─────┐  │ 40 pF  │           phib and phib_n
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
| np_core | netlist/np_core.spice, layout/np_core.tcl | transconductor, both buffers and both switches, drawn in Magic |
| nonius_pole | netlist/nonius_pole.spice | the IP: core, reference, capacitor, switch drivers and estimated wire loads |
| np_dutygen | rtl/np_dutygen.sv | duty-cycle generator, two non-overlapping phases from a 10 MHz master clock |

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| DVDD | supply | switch drivers, from the logic supply |
| in | input | filter input, from a source of up to 100 kOhm |
| out | output | filter output, up to 2 pF |
| phi_n | input | from np_dutygen: low closes S1 |
| phib | input | from np_dutygen: high closes S2 |

The generator takes the period P and the duty D in master cycles, so d = D/P. The codes are taken
at a period boundary. D = 0 holds the output, and D ≥ P, P < 2 or reset give track (S1 closed,
d = 1, cut-off about 100 Hz) for acquisition at power-up. Both generator outputs low means track,
so reset and an unpowered generator leave the filter following its input.

## Results

Every figure below comes from one run of `bash .ci/run` (which runs `make test`, and so
`signoff run` on signoff/core.toml and signoff/nonius_pole.toml) on a clean clone of this tree on
2026-12-23, before the pending row offset_sys was added. The whole-filter and block rows simulate
the extracted layouts of the drawn cells (np_core, np_gm, np_buf, np_hold, np_tg), with the
reference, the capacitor and the kit's driver cells as schematics ("extracted" below). The
acceptance conditions are a 10 kHz clock, 10% duty, a 100 kOhm source, a 2 pF load and 0.6 V
input common mode. Corners are tt (1.2 V, 27 C), ss_1v08_0c (slow, 1.08 V, 0 C, wcs passives) and
ff_1v32_70c (fast, 1.32 V, 70 C, bcs passives).

| row | limit | view | tt | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|---|
| cut-off, step fit (fc_typ, fc_corners) | 8.5 to 11.5 Hz at tt, 6 to 16 Hz | extracted | 9.82 Hz | 8.86 Hz | 13.73 Hz |
| gm flatness over ±50 mV (gm_flat) | at most 10% | extracted | 3.04% | 2.96% | 2.44% |
| analog supply current (idd) | at most 60 nA | extracted | 23.0 nA | | |
| offset sigma, 30 mismatch samples (offset) | at most 5 mV | extracted | 1.42 mV | | |
| noise 0.1 to 10 Hz, .noise estimate (noise) | at most 60 µVrms | extracted | 21.2 µVrms | | |
| phase margin of B1 (pm_out) | at least 60° | extracted | 90.3° | 90.0° | 90.8° |
| phase margin of B2, worse state (pm_hold) | at least 60° | extracted | 74.5° | 75.6° | 73.3° |
| reference start-up, 1 ms ramp (startup) | at most 1 ms | extracted | 0.23 ms | 0.36 ms | 0 ms |
| restart from a forced zero-current state | at most 1 ms | extracted | 0.15 ms | 0.15 ms | 0.10 ms |
| start-up from a 10 µs ramp | at most 1 ms | extracted | 0.15 ms | 0.21 ms | 0.04 ms |
| start-up from a 100 ms ramp | at most 1 ms | extracted | 0 ms | 0 ms | 0 ms |
| recovery from a dip to a quarter of the supply | at most 1 ms | extracted | 0.30 ms | 0.56 ms | 0.10 ms |
| gm at 0 C and 70 C against 27 C | at most 5% | extracted | 2.44%, 2.13% | | |
| on-resistance of S1 and S2 at 0.6 V | at most 1 MOhm | extracted | 28 kOhm | 376 kOhm | 7.6 kOhm |
| running filter's offset without mismatch (offset_sys) | within ±2 mV | extracted | +0.29 mV | +0.17 mV | +0.72 mV |
| power-up acquisition to within 5 mV (acquisition) | at most 19 ms | extracted | 12.0 ms | 14.3 ms | 7.3 ms |
| B2's phase margin, worst of 30 samples (pm_hold_mc) | at least 60° | extracted | | | 71.5° |
| capacitance on ota in the drawn core (c_ota) | at most 30 fF | extracted | 12.9 to 13.1 fF over the corners | | |
| drawn core area (core_area) | at most 15,000 µm² | layout | 12,388 µm² | | |

The rows from the restart down are the project's own. A start-up time of 0 ms means that the
reference had settled before the supply reached 90%. The noise row is an estimate from `.noise`
with S1 held closed, referred to the input and shaped by the ideal 10 Hz response, because ngspice
has no periodic noise analysis. The offset_sys row is from later `signoff sim` runs of the offset
bench (no mismatch, extracted core), after the core's wiring was changed: that CI run had
+4.47 mV at ff_1v32_70c, from ota's unequal coupling to a phase and its complement, and ended
SIGNOFF FAIL on that row alone (core.toml SIGNOFF PASS, both planted faults caught). The rows
gm0_sigma (5.8%, 6.9% and 4.1% sigma/mean over 30 samples, schematic reference) and gm_hot at
ff_1v32_70c (12.65%) are missed and stand in signoff/pending; the failure notes give the
reference attempts. The drawn core
passes DRC and LVS (signoff/core.toml). The crossings of the ranges are recorded in
doc/crossings.md. The model, the generator's own bench and flow, the datasheet and the
reference's resizing for matching are not built yet, and signoff/pending lists them.

![Core layout](doc/np_core_layout.png)

The layout plots doc/np_core_layout.png and doc/np_gm_layout.png are made by `make layout-plot`
(layout/plot.py) from the GDS that `make layout` draws. The step plot that
`python3 analysis/plots.py` makes from a step record at every corner is not made yet; it comes
with the datasheet.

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
then the open items; about 50 minutes on 8 cores shared with other work):

```
make test
```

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
| benches/ | ngspice decks, one for each figure |
| analysis/ | post scripts that measure the step, the offset, the start-up and the acquisition, the device range check, and the plots |
| tests/ | pytest tests of those measurements, their cases and the planted faults |
| signoff/ | the sign-off configurations (nonius_pole.toml for the filter, core.toml for the drawn core), the specification's limits and the pending list |
| crossings/, records/ | configurations of the records run outside CI |
| doc/ | the design review with its results, design failures and plots |
