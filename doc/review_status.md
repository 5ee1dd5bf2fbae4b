# Review status

Each finding of the design review with the test or run that shows it
gone, and the result so far. Results are from `make test` on schematic transistors unless a line
says otherwise. A finding whose test belongs to a part not built yet stands in signoff/pending
under the key named.

| finding | test or run | result so far |
|---|---|---|
| R1 doublet gm at half its value | gm bench (gm0_ns), step bench at tt | gm0 24.6 nS at tt, within 5% of 25 nS (24.1 nS ss, 31.9 nS ff); step cut-off 9.82 Hz at tt |
| R2 step-fit cut-off near the top of the band, ota capacitance outside the netlists | step bench at tt with an estimated 15 fF wire load on ota in nonius_pole; extracted core | 9.82 Hz at tt on the schematic; the core is not drawn yet; it comes with the layout (pending: layout, extracted) |
| R3 both switches on at the operating point | gate voltages printed by every deck that starts from an operating point; offset with the track phase doubled | at the operating point S1 is closed and S2 open in step, idd, offset, noise, start_release and start_dip (phi at vdd, phi_n near 0 V, phib near 0 V, phib_n at vdd); the doubled-track offset run is not run yet and comes with the corner and mismatch work (pending: review_R3) |
| R4 start-up row timed the capacitor, and passed a dead reference | start bench timing the reference core and its three branches from 90% supply; tests of analysis/startup.py; 10 µs and 100 ms ramps and a dip to a quarter of the supply at all three corners | startup at most 0.38 ms (ss_1v08_0c); the flat-zero and late-start tests pass; the 10 µs ramp, 100 ms ramp and dip are rows of the project's own and meet 1 ms at every corner |
| R5 the 10 mHz mode set by B2's output impedance | B2's output impedance in stab_hold; switch resistance bench; transistor transient at P = 10000, D = 1 | B2 closed-loop output impedance 0.11 to 0.14 MOhm at 1 Hz (target at most 0.5 MOhm); phase margin at least 72° in both switch states; switch on-resistance at 0.6 V 28, 376 and 7.6 kOhm at tt, ss_1v08_0c and ff_1v32_70c (rows ron_s1, ron_s2); the 10 mHz transient is not run yet and comes with the model (pending: review_R5) |
| R6 white noise of the clocked transconductor folds by 1/d | the model's run-mode noise and its pytest case | not run; it comes with the model (pending: model, review_R6) |
| R7 CI time with the master clock as analog time steps | one tt step run: CPU time and time points | the clock runs inside Icarus; the tt step run (22 ms) took 90 s of analysis time, 4.1 s for each simulated ms, with 37,892 time points, 172 for each clock period; the whole `signoff run` took 2 min 35 s on 8 cores |
| R8 reference not proportional to absolute temperature with this kit's mobility | gm_temp bench at tt (rows gm_cold, gm_hot); crossings | gm at zero input 25.3, 24.6 and 25.0 nS at 0, 27 and 70 C (2.97% and 1.61% from 27 C); the crossings are not run yet and come with the corner and mismatch work (pending: crossings) |
| C1 start-up bench passes a dead or once-only start-up | start_release, start_slow, start_dip and start_fast at every corner; planted fault startup_injector_open | all four cases meet 1 ms at every corner; with the injector disconnected the restart takes 6.6 ms at ss_1v08_0c, so the fault fails the startup_release row |

The costs in R7 come from the step run at tt in build/signoff/nonius_pole/spec/step/tt/run.log of
the run recorded in the README, on an 8-core AMD EPYC machine.
