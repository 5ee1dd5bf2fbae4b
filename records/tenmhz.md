# The 10 mHz mode on transistors

At P = 10000 and D = 1 the generator makes a 1 kHz period with one 100 ns charge window
(d = 1e-4), and the loop's time constant grows to about 16 s. The bench benches/tenmhz.sp
therefore does not wait for the loop. It runs the whole filter (extracted core, generator in
Icarus through d_cosim) for 21.1 ms while the source sits at the operating point's level, then
50 mV above it, then 50 mV below it, seven periods each. analysis/tenmhz.py reads the charge that
each window moves onto the 40 pF capacitor, turns the difference between the outer phases into the
effective duty d_eff = k/(gm·T), and finds VOUT − VIN of the mode where a period's charge (the
window's and the node's leakage over the hold) vanishes. gm is the chord over ±50 mV of a replica
transconductor in the same deck, and C comes from a replica capacitor on a ramp.

The leakage between the windows is read from a copy of the filter whose capacitor node a source
holds at the filter's level (0.5987 V, the filter's capacitor at the operating point). The filter's
own capacitor cannot show it. Each cap_cmim unit is 2 pF behind 55 mOhm, and at 0.6 V ngspice
rounds the current through those resistors to tens of femtoamperes. A lone np_cap fed a known
44.6 fA read −16 fA over 10 ms with 5 µs steps, 66 fA with 2 µs and 124 fA with 10 µs, where an
ideal 40 pF read 44.4 fA. In this run the filter's own capacitor drifted between the windows by
−55 to +3 fA's worth from one period to the next, against a steady 43 to 49 fA in the copy.

## Run

| item | value |
|---|---|
| date | 2026-12-24 |
| tree | commit 1271180 ("Filter model: block decks, ...") with the files of this bench added and not yet committed; the other uncommitted changes in the tree (datasheet files) touch no netlist or bench that this deck uses |
| command | `make tenmhz`, that is `signoff sim records/tenmhz.toml tenmhz --corner tt --samples 0 --out build/records/tenmhz`, log in build/records/tenmhz.log |
| corner | tt, 1.2 V, 27 C, no mismatch |
| view | core extracted (np_core and the kit's driver cells from layout); np_iref and np_cap schematics, so signoff names the row "met on the schematic" |
| wall time | 9 min 53 s on one core (a second run of this bench at 2 µs steps ran beside it) |
| `rusage all` | 581 s analysis time, 523 s of it matrix load, 24.9 s factor, 6.7 s solve, 14.3 s truncation; 31,706 iterations; 11,788 timepoints, 10,088 accepted (478 a period), 1,700 rejected |

## Figures

The figures marked "model" are the filter model's at tt on the extracted core, from its own bench
(model_hold_term_slow_pct, model_vos_slow_mv and its block figures); they were not re-run here.
Every other figure is the transistors' from this run.

| figure | transistors | model | note |
|---|---|---|---|
| d_eff / d (d_eff_ratio) | 0.99595 | 1.0192 | d = D/P = 1e-4 |
| clocked term (hold_term_pct) | −0.41% | +1.92% | d_eff/d − 1 |
| window from phib's fall to phi's fall (window_ns) | 98.09 ns | 100 ns (D/P) | mid-level crossings of the gate lines, resolved to about 1 ns (below) |
| clocked term against the measured window | +1.53% | +1.92% | 0.99595 × 100/98.09 − 1, worked out here |
| d_eff (d_eff) | 9.9595e-5 | 1.0192e-4 | |
| gm, chord over ±50 mV (gm_ns) | 25.107 nS | gm0 24.68 nS | the model's is the slope at zero |
| C of the replica np_cap (c_pf) | 40.025 pF | | |
| cut-off d_eff·gm/(2πC) over ±50 mV (fc_chord_mhz) | 9.943 mHz | 10.01 mHz (fc_slow_mhz, a step fit, in the clean-clone CI run of commit 1271180) | stretch row fc_10mhz_tt, 7.5 to 12.5 mHz: met |
| charge per window at +49.72 mV (q_above_ac, dv_above_mv) | 148.74 aC | | |
| charge per window at −50.00 mV (q_below_ac, dv_below_mv) | −100.62 aC | | |
| charge per window at −0.124 mV (q_zero_ac, dv_zero_mv) | 22.10 aC | | B2's offset on C_ota, the switches' injection and the transconductor's own offset |
| window-to-window spread, worse outer phase (q_spread_pct) | 2.86% | | of the half swing; each phase's mean is of 5 to 6 windows |
| ota held against the capacitor at the first phase (ota_held_mv) | −0.443 mV | Vos_B2 −0.44 mV | |
| ota's move against the transconductor's current while held (z_hold_mohm) | 0.162 MOhm | Z_B2 + R_S2 = 0.173 MOhm | |
| leakage into the capacitor node between windows, first phase (i_leak_fa) | 45.45 fA | 44.6 fA | from the copy |
| the same at +49.7 mV and −50.0 mV (i_leak_above_fa, i_leak_below_fa) | 48.78 fA, 43.23 fA | | S1 sees ota − cap move by ±0.2 mV |
| VOUT − VIN of the mode (vos_mv) | +26.63 mV | +25.2 mV | the balance of a period's charge |
| its part from the windows (vos_windows_mv) | +8.99 mV | | |
| its part from the leakage over the hold (vos_leak_mv) | +17.64 mV | | |
| VOUT − VIN per fA more leakage (vos_per_fa_mv) | 0.400 mV | | |
| loop time constant C·T/k (tau_s) | 16.01 s | | |
| VOUT − VIN at the end of the first phase (vos_start_mv) | +0.123 mV | | the run starts from track |
| share of the mode's settling that the run covers (settled_pct) | 0.038% | | |
| period (period_ms) | 1.000 ms | | |

The deck also printed op_phi = 1.2 V, op_phi_n = 59 nV, op_phib = 59 nV, op_phib_n = 1.2 V
(track at the operating point, S1 closed and S2 open), op_phi_copy = 1.2 V, op_cap = 0.598691 V,
op_out_minus_in_mv = 0.094 mV and timepoints = 10,088.

The transistors and the model disagree on the clocked term. With d taken as D/P the transistors'
d_eff is 0.4% below d and the model's 1.92% above it, 2.3% of d apart. Part of that gap is the
window itself: measured at the gate lines, from phib's fall to phi's fall, it lasts 98.1 ns
(99.1 ns with 2 µs steps), where the model takes D/P = 100 ns. Against the measured window the
transistors' clocked term is +1.5% (+0.3% with 2 µs steps). The transistors therefore put the
clocked term between −0.6% and +1.5% of d, against the model's +1.92%, and this bench does not
resolve it better than about 1% of d. The mode's offset agrees within 1.4 mV (+26.6 mV on
transistors, +25.2 mV in the model; 27.7 mV with 2 µs steps), and the leakage within 0.9 fA.
Two thirds of the offset is the node's leakage, and the windows supply about 9 mV.

## Checks on the measurement

These are scratch runs of the same deck on the same tree, not part of `make tenmhz`.

| run | result |
|---|---|
| steps of at most 2 µs instead of 5 µs | d_eff_ratio 0.99405, window 99.14 ns, q_zero 25.97 aC, i_leak 45.70 fA (48.78 and 42.99 fA), vos 27.73 mV (windows 10.50, leakage 17.23), fc_chord 9.921 mHz; 13 min 43 s |
| 50 fA more injected into the copy's capacitor node | i_leak 95.46 fA (+50.00 fA), vos 46.55 mV (+19.93 mV, against 0.400 mV/fA × 50 fA = 20.0 mV) |
| the copy alone, without the filter and the replicas | 45.3 to 45.4 fA at the first phase, 48.5 to 48.8 fA above, 43.0 to 43.3 fA below |
| reltol 1e-3 (the configuration's) instead of 1e-4 | no figure: the window from phib's fall to phi's fall read 73 to 100 ns, which the analysis rejects |
| abstol 1e-15 instead of 1e-14 | no figure: the run stopped at 3.01 ms with "timestep too small" on the replica's holding source |

The step size moves the window figures by about 1 ns of window, 0.2% of d_eff and 1.1 mV of the
offset, and the leakage by 0.25 fA. A first scratch copy, whose source current was also integrated
by a controlled source onto 1 pF, read 33 fA at the first phase with ten Newton iterations a point.
Its integrator node started at hundreds of volts, and without the integrator the copy reads 45.4 fA.
The charge that the kit capacitor's rounding adds inside each window's 12 µs (2 µs before phi
rises to 10 µs after it falls) is not removed. At 60 fA it would be 0.7 aC, about 0.3 mV of
offset.

## What was not run

- No corner but tt. The copy's holding level (0.5987 V) is the filter's at tt, and the analysis
  fails a record in which the two lie more than 1 mV apart. The model finds no balance in this
  mode at ff_1v32_70c (1.98 pA of leakage at 70 C).
- No mismatch samples. The mode's offset sigma from B2's offset (R13's estimate: 13 to 22 mV) is
  not measured here.
- The loop is not run to its balance (τ = 16 s). VOUT − VIN is the balance of the measured charges
  per period, from a parabola through the three phases, which is not checked against a settled run.
- The leakage is the copy's, with its capacitor node held by a source. The filter's own capacitor
  node is not resolved in ngspice at 0.6 V.
