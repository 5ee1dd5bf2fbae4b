Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements alone. Concrete
cases were worked through it (headroom, range, stability and start-up at the worst corner, the
generator's sequences, the CPU time of the longest run), and only faults that could be shown
with a failing case were kept. A second reading of the plan and the specification added case C1.
The table keeps each failing case, its severity, the fix, the test or run that covers it and
its result. A review of the first cut on schematic transistors added R9 to R14, and a review of
the drawn core R15 to R23.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The doublet's gm was taken at half its value. With two 3 nA tails gm is about 50 nS and the
       cut-off about 20 Hz, outside the band at every corner.
     - High
     - Tails of about 1.5 nA, with n from a weak-inversion gm/ID bench at the chosen length.
     - gm bench (gm0 within 5% of 25 nS at tt); step bench at tt.
     - gm0 24.8, 25.1 and 26.2 nS at tt, ss_1v08_0c and ff_1v32_70c on the extracted np_gm with the reference sized for matching; step cut-off 9.84 Hz at tt on the extracted core (the clean-clone CI run of 2026-12-24 recorded in the README).
   * - R2
     - The step-fit cut-off sat near 11.2 Hz at tt (hold term, the 50 mV step across the gm peak,
       go/gm), and 75 fF on ota reaches 11.5 Hz. ota's routing was in no simulated netlist.
     - High
     - Cut-off centred at 10 Hz; hold term at most 2% (C_ota at most 30 fF, low-impedance B2); an
       estimated wire load on ota until the core is drawn, then the extracted core.
     - Step bench at tt, on the extracted core once drawn.
     - The drawn core gives C_ota 12.71 to 12.86 fF (ota_cap bench on the extracted core, every corner). The whole-filter step on the extracted core, with the reference and the capacitor as schematics (signoff: met on the schematic), gives 9.84 Hz at tt, 9.12 Hz at ss_1v08_0c and 11.59 Hz at ff_1v32_70c (the clean-clone CI run of 2026-12-24 recorded in the README).
   * - R3
     - At the operating point d_cosim drives every output 0. With outputs phi, phi_n, phib and
       phib_n that turns on both PMOS halves, so S1 and S2 overlap and the transient starts from a
       wrong state (VOUT − VIN about 3.5 times B2's offset).
     - High
     - The generator exports phi_n and phib, so all-zero and reset both mean track; kit cells make
       the four gate lines; every deck prints the four gate voltages at its operating point.
     - Gate voltages in every deck that starts from an operating point; offset with the track
       phase doubled.
     - Every deck that starts from an operating point prints S1 closed and S2 open there. The doubled-track offset (row offset_track2 of records/offset.toml, `make offset-records`, extracted core, run on the tree of commit 0184640 with the earlier reference) has a sigma of 1.43 mV over 30 samples against 1.41 mV with the normal track phase: the operating point leaves no mark. With the reference sized for matching and the offset bench of R23 the doubled track gives 1.40 mV (`make offset-records`) against 1.40 mV in CI.
   * - R4
     - The start-up row timed the capacitor slewing (about 5 ms), and a reference stuck at zero
       current was "within 5% of its final current" at once.
     - High
     - The row times the reference core and its output branches in reset, and gives no value when
       a branch ends below a quarter of its design current.
     - Tests of the start-up measurement; start bench at every corner; 10 µs and 100 ms ramps and
       a dip.
     - startup 0 to 0.15 ms over the corners; the 10 µs and 100 ms ramps and the dip meet 1 ms at every corner, the dip at tt by 2% (0.98 ms), all in the clean-clone CI run of 2026-12-24 recorded in the README (signoff: met on the schematic). The measurement's flat-zero and late-start tests pass; a reference that has not started now fails with a lower bound (R16).
   * - R5
     - At P = 10000 and D = 1 the hold buffer's output impedance, not d, sets the cut-off (about
       65 mHz against 10 mHz with a one-stage B2 at 11 MOhm).
     - Medium
     - B2 with a second, common-source stage (output impedance at most 0.5 MOhm) and at least 60°
       in both switch states; C_ota at most 30 fF; switch resistance printed at each corner.
     - stab_hold (margin and output impedance); ron bench; a tt transient at P = 10000, D = 1.
     - ron 28, 376 and 7.6 kOhm at tt, ss_1v08_0c and ff_1v32_70c; pm_hold at least 62.4° (ss_1v08_0c, where the reference can sit in a second operating point); the 10 mHz transient (`make tenmhz`, records/tenmhz.toml, outside CI for its 10 CPU-minutes), run at tt on 2026-12-24 on the extracted core with np_iref and np_cap as schematics: d_eff/d = 0.996 on transistors against 1.019 in the model, a clocked term of −0.4% of d (+1.5% against the 98.1 ns window measured at the gate lines, +0.3% with 2 µs steps) against the model's +1.9%, and a cut-off d_eff·gm/(2πC) of 9.94 mHz; the hold buffer's impedance no longer sets it. The bench resolves the clocked term to about 1% of d (the 10 mHz record, "The 10 mHz mode on transistors", section Figures).
   * - R6
     - The clocked transconductor's white noise folds by 1/d, which the switch-closed estimate
       does not show, so the dynamic range reads about 2.5 dB high.
     - Low
     - The locked row stays as defined; the model multiplies the white part by 1/d for the
       run-mode figure, and the datasheet says so.
     - A pytest case on a time-domain duty-cycled white current; the model bench's noise figures.
     - tests/test_model.py (test_duty_cycled_white_current_folds) passes: a seeded white current
       gated at d = 0.1 and 0.25 keeps d times its density below the clock, so that, referred to
       the input through d·gm, the white density grows by 1/d. The model bench at tt, in the
       clean-clone CI run recorded in the README: the switch-closed estimate 21.19 µVrms (the noise
       row reads 21.2), the running filter 33.5 µVrms with the transconductor's white part folded
       by 1/d and B1 through 1 − H (B1's share 14.6 µVrms, R22), and a dynamic range at 1% THD of
       79.9 dB against the running estimate (the stretch row dr; 77.3 and at least 80.2 dB at
       ss_1v08_0c and ff_1v32_70c). Both estimates come from `.noise` on the blocks, not from the
       clocked circuit.
   * - R7
     - A 10 MHz clock as analog time steps makes a 22 ms step run take 11 to 37 minutes, and 30
       offset samples settled for 3τ take hours.
     - Medium
     - The master clock runs inside the Icarus wrapper; the offset bench extrapolates an
       exponential fit of period means over a short run.
     - One tt step run with its CPU time and time points per period recorded.
     - The clock runs inside Icarus. With any XSPICE device ngspice cuts trtol from 7 to 1 for the
       whole circuit, and its default Sparse solver re-pivots; every transient deck now sets
       `set xtrtol=7` and `.options klu` (R15). Three runs of the 22 ms step at tt on the extracted
       core with the earlier reference (`signoff sim signoff/nonius_pole.toml step --corner tt`,
       one ngspice thread each, on 8 shared cores):

       ============================  ==========  ==========  ===========  ============  ========
       settings                      analysis s  points      points a     factor time   fc (Hz)
                                                             period       (s)
       ============================  ==========  ==========  ===========  ============  ========
       trtol 1 (XSPICE), Sparse      963         52,579      239          60.2          9.8162
       xtrtol 7, Sparse              336         19,648      89           19.7          9.8154
       xtrtol 7, KLU (the benches)   304         19,586      89           11.6          9.8112
       ============================  ==========  ==========  ===========  ============  ========

       Both lines together cut the run to a third. The cut-off moves by −0.051%, just outside the
       0.05% that the change was to stay within: xtrtol alone moves it by −0.008% and KLU by a
       further −0.043%, both well inside the 0.13% that reltol 1e-4 against 1e-3 moves it.
   * - R8
     - A plain NMOS self-cascode reference gives I proportional to T^-0.4 with this kit's
       mobility, so gm moves +14% and −17% over 0 to 70 C, and a fast-cold or slow-hot crossing
       can reach 15 Hz.
     - Medium
     - A reference shaped so that I/T is flat within ±5% over 0 to 70 C.
     - gm_temp bench at tt (gm within 5% at 0 and 70 C); the crossings once outside CI.
     - With the reference sized for matching (R9), gm at 0 and 70 C lies within 2.30% and 3.35% of
       27 C at every corner, and within 2.30% and 3.35% at the four block crossings; the step
       cut-off lies between 8.60 and 11.47 Hz at all six step crossings (doc/crossings.md, the
       three `signoff sim` commands of `make crossings` run one after another on this tree).
   * - C1
     - The only start-up run ramps the supply in 1 ms from all-zero nodes, and 1 pF at 1.2 V/ms
       carries about a branch's current, so the ramp alone can kick the loop out of its zero state.
       A dead start-up, or one coupled through a capacitor, passes at all three corners and then
       fails after a brown-out.
     - High
     - A start-up with no capacitor, which re-arms after any dip, and start cases at every corner:
       supply up with the reference forced to zero current and released, a 100 ms ramp and a dip
       to a quarter of the supply, each reaching the design currents within 1 ms.
     - Rows startup_release, startup_slow_ramp, startup_dip and startup_fast_ramp; planted fault
       startup_injector_open, caught by the startup row (R16).
     - All four start cases meet 1 ms at every corner in the clean-clone CI run of 2026-12-24 recorded in the README: at most 0.36 ms for the ramps and the restart, and 0.98, 0.86 and 0.30 ms for the dip at tt, ss_1v08_0c and ff_1v32_70c (the reference before its resizing for matching recovered in at most 0.56 ms). The planted fault startup_injector_open is caught by the startup row at tt and ss_1v08_0c (R16); at ff_1v32_70c leakage starts the faulty reference (pending: fault_startup_ff).
   * - R9
     - The cut-off was not robust to mismatch at the corners. Over 30 samples of the reference
       biasing the transconductor, gm at zero input had a sigma of 9.2% at ss_1v08_0c and 4.1% at
       ff_1v32_70c, almost all from the reference current, so a 3σ part sat near 6.3 Hz and
       16.5 Hz. At ff gm rose 14% from 0 to 70 C, and the buffers' tiny bias copies spread B2's
       unity gain from 16 to 60 kHz.
     - High
     - The reference core, its self-cascode and every bias copy sized for matching (sigma of gm0
       at most 3% at every corner); the start-up leaker's running current and the mirrors'
       drain sensitivity cut; the buffers' bias copies enlarged.
     - Own rows gm0_sigma (30 samples, every corner), gm_cold and gm_hot at every corner,
       pm_hold_mc (30 samples at ff_1v32_70c).
     - Done. The reference is sized for matching (outputs copied from the pair's K side, K = 128 with its body on x); with the transient settings of R15 its whole-filter step runs at every corner. In the clean-clone CI run of 2026-12-24 recorded in the README: gm0's sigma/mean over 30 samples is 2.48%, 2.79% and 1.85% at tt, ss_1v08_0c and ff_1v32_70c (gm0 bench); gm moves at most 2.30% at 0 C and 3.35% at 70 C against 27 C at every corner; pm_hold_mc is at least 71.6° over 30 samples at ff_1v32_70c. With the corner cut-offs of 9.12 and 11.59 Hz, 1 ± 3σ of gm0 lies between 8.4 and 12.2 Hz, inside 6 to 16 Hz.
   * - R10
     - The running filter's systematic offset was +1.6 mV at tt and about +4.4 mV at
       ff_1v32_70c without mismatch, larger than the mismatch sigma, because the doublet's
       output-side units ran with a drain voltage equal to their gate-source voltage.
     - Medium
     - Both doublet sides diode-set by equal PMOS mirror inputs, the output taken through a PMOS
       and an NMOS mirror. In the drawn core, ota's wire stubs run beside supply stubs, so that
       each phase and its complement couple equally onto ota.
     - Own row offset_sys at every corner (at most 2 mV).
     - On the schematic core offset_sys is +0.09, −0.07 and +0.85 mV at tt, ss_1v08_0c and ff_1v32_70c. On the first drawn core it was +4.47 mV at ff_1v32_70c, from 1 fF more coupling of ota to phi_n than to phi; with the stubs reordered the extracted core gives +0.29, +0.17 and +0.72 mV (`signoff sim` offset bench, no mismatch). The mend costs about 3 nA of supply and 3 µVrms of noise.
   * - R11
     - The doublet could not be drawn in common centroid: each pair had one narrow unit against
       five wide ones, and a point-symmetric set of five needs the narrow unit at its centre.
     - Medium
     - Ten wide and two narrow identical units a pair; tails and mirrors of even counts; dummies
       at the array ends.
     - LVS of np_gm and np_core; gm_flat and offset on the extracted core.
     - np_gm is drawn with 24 identical stacks in common centroid with dummies; LVS matches for np_gm and np_core (signoff/core.toml). On the extracted np_gm, gm_flat is 2.44 to 3.04% over the corners; the planted fault doublet_one_to_one (both pairs 6:6 in schematic and layout) gives 42.8% at tt.
   * - R12
     - Devices outside the kit model's stated range (L 0.13 to 10 µm, W 0.15 to 10 µm): the
       doublet units, the gm mirror, the tails and the reference's self-cascode and mirror legs.
     - High
     - Every long device a series stack of units inside the range.
     - The device range test over every netlist; every row re-run.
     - Every sg13_lv device of the schematics and benches is inside the range (tests/test_device_range.py passes); every row was re-run in the CI run recorded in the README.
   * - R13
     - At P = 10000 and D = 1 the offset is set by B2's offset, which it pumps onto the
       capacitor: 7 to 12 times B2's offset at the output.
     - Low
     - The model carries the pumping term; the 10 mHz transient prints VOUT − VIN; the
       datasheet states the mode's offset.
     - The 10 mHz transient and the model's offset term.
     - The 10 mHz transient at tt (run as in R5): VOUT − VIN of the mode +26.6 mV on transistors
       (+27.7 mV with 2 µs steps) against +25.2 mV in the model; of it +9.0 mV from the windows
       (B2's −0.44 mV on C_ota, the switches' injection, the transconductor's offset) and +17.6 mV
       from 45 fA of leakage into the capacitor node over the hold, so at tt leakage, not B2's
       offset, sets the mode's offset. At ff_1v32_70c the node takes 1.98 pA and the model finds
       no balance (stretch row fc_10mhz with no figure there, open item fc_10mhz_ff). Not run:
       other corners, mismatch samples, and a run settled to the mode's 16 s time constant. The
       datasheet states the mode's offset.
   * - R14
     - Two documentation folders, and the review's results kept apart from its table.
     - Low
     - One folder, doc/, with the results in this table.
     - Read on landing.
     - Done: doc/ holds every document, and this table the results.
   * - R15
     - Every transient with the generator cost about three times what it must, and with the
       reference sized for matching the whole-filter step at ss_1v08_0c could not finish: with any
       XSPICE device ngspice cuts trtol from 7 to 1 for the whole circuit, and its Sparse solver
       spent most of each piece re-pivoting.
     - High
     - `set xtrtol=7` before `tran` in every deck that holds d_cosim or a bridge, and
       `.options klu` in every transient deck (never in a noise deck, where KLU breaks .noise).
     - The tt step before and after (R7's row); the step at every corner and crossing; CI's wall
       time.
     - The tt step fell from 963 to 304 s of analysis and from 239 to 89 points a clock period
       (R7). With the matched reference the step at the six crossings took 340 to 452 s on 8 shared
       cores and gave 8.60 to 11.47 Hz (`make crossings`, step part, doc/crossings.md). Not met: CI
       takes 24 min 13 s on 8 cores (the clean-clone CI run of 2026-12-24 recorded in the README), over the 20 minutes aimed at; the mismatch
       samples of the offset, start-up and B2 rows take most of it. A second such run, on the
       tree with the review rows R18 to R22, took 21 min 41 s with the same figures.
   * - R16
     - On the matched reference the planted start-up fault (injector drain on VDD) leaves the
       reference dead, and the start-up measurement printed no figure, so the fault was not
       measured rather than failed.
     - Medium
     - A reference with a branch below a quarter of its design current at the record's end fails
       with a figure: the time from the event to the record's end, printed and named as a lower
       bound. A record must run more than 1 ms past its event.
     - tests/test_startup.py (dead records, a dead branch beside a late one in both orders, the
       last event after a dip, a record too short); the planted fault startup_injector_open.
     - The fault is caught by the startup row (1 ms ramp): 2.73 ms at tt and at least 4.1 ms at
       ss_1v08_0c (lower bound; `signoff sim` of the start bench on a patched copy). At
       ff_1v32_70c leakage alone starts the faulty reference in every start bench (4 µs after the
       ramp, 0.62 ms after the release), so no start-up row can catch it there. The restart bench
       no longer carries the fault: with the tolerances that carry every mismatch sample through
       (R17) the dead reference's run crawls past 9 minutes at tt and stops with 'timestep too
       small' at ss_1v08_0c. In the clean-clone CI run of 2026-12-24 recorded in the README the fault
       is caught by startup: 4.1 ms (lower bound) at ss_1v08_0c, two of the three corners outside
       the limit.
   * - R17
     - Start-up was not checked over mismatch; the release bench stopped with 'timestep too small'
       in four of 30 samples at ss_1v08_0c at the clamps' turn-on, and on the matched reference
       the ramp bench stopped at ss_1v08_0c without mismatch and in 25 of 60 samples.
     - High
     - Own rows startup_mc and startup_release_mc over 30 fixed-seed samples at ss_1v08_0c and
       ff_1v32_70c. The benches are mended, not the design: the ramp deck sets abstol 1e-15 and
       chgtol 1e-17 as the other start decks do; the release deck does the same, starts from a
       1 ms supply ramp with no operating point, turns the clamps on over 100 µs from 1.5 ms,
       releases at 4.5 ms with a 10 µs edge and records 1.5 ms past the release.
     - Rows startup_mc and startup_release_mc.
     - Every sample gives a figure in the clean-clone CI run of 2026-12-24 recorded in the README: startup_mc at most 0.205 ms (ss_1v08_0c sample 7; 0 ms in all 30 samples at ff_1v32_70c) and startup_release_mc at most 0.361 ms (ss_1v08_0c sample 26; 0.257 to 0.267 ms at ff_1v32_70c). The first such run found four more decks stopping at ss_1v08_0c without mismatch (the 10 µs and 100 ms ramps, the dip and the acquisition); they are mended in the benches alone (failure notes), and the run recorded here gives a figure for every row.
   * - R18
     - Small-signal figures came from operating points that signoff could not vouch for: gm,
       ota_cap and some mismatch samples of gm and stab_hold converged only by source stepping or
       ngspice's transient fallback, and a sample whose reference sits in a second state prints a
       wrong noise density or margin.
     - Medium
     - Each bench that holds the reference as xref starts from a nodeset of its four gate lines at
       the tt design state (benches/iref_op.inc, within 70 mV of the settled values at every
       corner) with itl1 500 and itl2 200, and reads the reference output that biases its block
       through an ammeter. Own rows hold that current at 1.0 to 2.4 nA (design 1.5 nA at tt): iref_gm,
       iref_gm_temp, iref_out, iref_hold, iref_noise, and over the mismatch samples iref_gm0_mc
       and iref_hold_mc, so that a half-started (0.02 to 0.2 nA) or unsettled (about 4.4 nA)
       reference fails as a figure. ota_cap sets itl1 500, itl2 200 and gmin 1 fS. The model
       bench refuses a block deck whose reference output lies outside 0.5 to 5 nA
       (tests/test_model_bench.py: the block decks carry the nodeset).
     - No fallback note in CI's signoff output; the reference's current printed and met in every
       sample.
     - In the clean-clone CI run of commit eb7dca6 of 2026-12-25 (recorded in the README) every iref
       row is met: 1.323 to 1.838 nA over the nominal benches and corners, 1.29 to 1.91 nA over the
       90 gm0 samples and 1.80 to 1.90 nA over the 30 stab_hold samples at ff_1v32_70c, and
       nonius_pole's output carries no fallback note. The first CI run of this change, with the
       level shifters of R20, caught one: stab_hold's track operating point at ss_1v08_0c fell to
       the transient fallback and left the reference at 4.17 nA, and iref_hold failed (failure
       notes); with the kit drivers on VDD it converges by gmin stepping (1.327 nA, pm_hold
       75.6°, where the fallback had given 64.5°). One note stays, in signoff/core.toml: ota_cap
       at ss_1v08_0c. c_ota is defined with the bias off, so the unbiased core's inner nodes rest
       on sub-femtoamp leakage at 0 C, and only ngspice's transient settle finds the point; gmin
       0.1 pS to 10 aS, 5,000 iterations, abstol, vntol, pivtol and nodesets of out, hold and the
       drain nodes were tried, and c_ota was 12.8643 fF with every setting (12.8642 fF at gmin
       0.1 pS), so the settle moves the figure by less than 0.001 fF of its 30 fF limit.
   * - R19
     - The documents named the view "extracted" where signoff names it "on the schematic",
       because np_iref, np_cap and the kit's driver cells had no layout in those benches.
     - Low
     - sg13g2_inv_1 and sg13g2_buf_1 are simulated from the kit's layout with extracted
       capacitance ([[cell]] with parasitics = "c" and schematic = ""); every figure's view is
       named as signoff prints it, with the reason.
     - signoff's table in the CI run; the README and doc/crossings.md read against it.
     - The ron bench, which holds only np_tg and the drivers, reads "met" (27.99 kOhm at tt);
       every other row reads "met on the schematic" because the reference and the capacitor are
       schematics. The README's view column and doc/crossings.md now say so, and the README's
       figures come from one CI run (the clean-clone CI run of 2026-12-24 recorded in the README), where ron_s1 and ron_s2 read "met" (27.99, 375.9 and 7.60 kOhm) and core.toml's c_ota and core_area read "met".
   * - R20
     - With the logic supply off, the four kit drivers sit near 0 V, both switches conduct, and the
       filter stops following its input (out − in −50.4 mV at tt).
     - Medium
     - The four kit gate-line drivers (np_drivers) sit on VDD, fed straight from the generator's
       phases: outputs at 0 V, in reset or with DVDD off, close S1 and open S2 (track). A phase
       high at a DVDD below VDD leaves each input PMOS partly on, so the datasheet asks for DVDD
       at VDD's level (within 50 mV) while both are on. Cross-coupled level shifters on VDD, which
       would have freed DVDD's level, were drawn and dropped: with them the whole filter's
       transients stopped in ngspice (failure notes).
     - Own rows power_off and power_lag from benches/power.sp: VDD ramped in 1 ms, DVDD held at
       0 V for 20 ms, then ramped in 1 ms with the generator in reset; out − in over the
       millisecond before DVDD rises, and its largest excursion over 4 ms from then.
     - Before the fix, −58.5, −83.0 and −87.1 mV at tt, ss_1v08_0c and ff_1v32_70c. With the
       drivers on VDD, in the clean-clone CI run of commit eb7dca6 of 2026-12-25: power_off
       +0.05, −0.19 and +0.04 mV, power_lag 0.10, 0.12 and 0.04 mV, with the gate lines in track
       while DVDD is off; idd at tt 23.8 nA. idd with DVDD 50, 100 and 240 mV below VDD
       at ff_1v32_70c: 58.7, 110.5 and 1,623 nA against 41.3 nA (`signoff sim` runs of
       2026-12-24, drivers on VDD).
   * - R21
     - The step measurement never reads the source, so an inverted, low-gain or offset response
       gives the same cut-off as a good one and passes fc_typ and fc_corners.
     - Medium
     - analysis/step_fit.py reads v(src) and fails a record whose fitted final value lies more
       than 5 mV from the source's, whose swing extrapolated to the source's edge has the other
       sign, or whose swing is more than 10% off the step. The model bench applies the same check
       to its short record, whose final value it holds at the source's, so there a wrong level
       shows as a wrong cut-off that model_fc fails. The offset fit already failed an inverted
       doublet response (a misfit) and a tenth of it (too small to pin τ); the acquisition time
       reads out − in; the start-up measurement fails a branch below a quarter of its current.
     - tests/test_step_fit.py: the 0.525, 0.580 and 0.655 V records fail, an inverted swing onto
       the right final value fails, gains of 0.5, 0.85, 1.15 and 2 fail and 0.95 and 1.05 pass, a
       flat source and a missing source column fail; tests/test_offset_fit.py: a tenth of the
       doublet response fails.
     - Pytest passes. The tt step of the drawn core passes the checks: final value 0.62538 V,
       swing 50.42 mV from the source's edge, fc 9.844 Hz.
   * - R22
     - The switch-closed noise estimate credits B1 with about a tenth of the noise it adds when
       the filter runs (14.1 µVrms shaped by 1 − H at 10 Hz against about 1.4 µVrms).
     - Low
     - The model's run-mode noise takes B1's density from `.noise` on B1 shaped by 1 − H at the
       run-mode cut-off, and the datasheet states it. B1's input pair grew to two strings a side of
       twelve 0.6u/0.18u units and its mirror to two 2u/10u devices a side (failure notes), and
       every row was re-run.
     - The model's noise term and its pytest case (tests/test_model.py,
       test_white_noise_through_first_order_pole: a flat density through H and through 1 − H
       against the closed form); the model bench's model_vn_b1_running_uvrms; the datasheet's
       noise section.
     - Before the growth, B1's share was 14.6 µVrms of the running 33.5 µVrms at tt (24.0 µV/√Hz
       at 1 Hz). In the clean-clone CI run of commit eb7dca6 of 2026-12-25: B1's share 7.34, 7.56
       and 6.65 µVrms at tt, ss_1v08_0c and ff_1v32_70c, inside its 10 µV budget, of a running
       31.1, 29.7 and 32.6 µVrms (the model's estimate from `.noise`); the noise row 21.16 µVrms;
       pm_out 88.3, 88.1 and 88.9°; every row met.
   * - R23
     - The offset figure was an ill-conditioned extrapolation: a final value and a free time
       constant fitted to 4 ms of period means, a quarter of the loop's τ. A change of at most
       10 µV in the period means moved vos_mv from 0.199 to 0.766 mV at tt.
     - Medium
     - The source carries a known 10 mV doublet (up 1 ms, down 1 ms, back) from 1.05 ms after the
       release, so the record's own swing pins τ; the fit takes the final value, the release's
       decay, the loop's lag and B1's kick at each source edge. The deck sets gmin to 1 fS, so
       that a sample whose operating point needs source stepping carries no shunt worth a
       microvolt (failure notes: a solver shunt recorded as offset).
     - tests/test_offset_fit.py: a 10 µV constant, drift, bow or ripple of either sign moves the
       figure by less than 50 µV, with the loop's lag and kick, for a record drifting 10 µV and
       one drifting 3 mV; τ of 8 and 32 ms recovered; both doublet signs give the same figure; a
       source without a doublet or with one too small, a swapped source, no running clock, a
       garbled record and a missing column fail. Rows offset, offset_sys and the offset records
       re-run.
     - tests/test_offset_fit.py passes. In the clean-clone CI run of 2026-12-24 recorded in the README the offset sigma over 30 samples is 1.40 mV at tt and offset_sys is +0.19, +0.11 and +0.82 mV at tt, ss_1v08_0c and ff_1v32_70c; every sample gave a figure.
