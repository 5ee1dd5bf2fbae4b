# Design failures

Each failure met while building the filter, with its cause and the fix that went in. Figures are
from schematic simulations at the corner named.

## Reference (np_iref)

**No defined operating point.** The first self-cascode sizing made 1 + 2·S_top/S_bottom larger
than the pair ratio K, so leakage set the current: 0.1 to 0.4 nA, rising nine times from 0 to 70 C.
The self-cascode now has a ratio of 2 against K = 16.

**Current too sensitive near weak inversion.** With the lower self-cascode device in weak
inversion, a few percent of error anywhere moved the current by 5 to 10%. It now sits in moderate
inversion (i_f about 34), where its current follows the PMOS specific current, which rises about
as T^1.1 in this kit and keeps I/T within ±1.8% over 0 to 70 C at tt.

**Mirror legs 40% apart.** The kit's long lv NMOS lose about 40% of their current per volt of drain
voltage at nanoamps, even at L = 20 µm, and I/T rose 25 to 40% at 70 C. Each mirror leg is now a
cascode on a narrow, long device, which leaves about 4% at tt and 8% at ff_1v32_70c.

**Start-up too slow at ss_1v08_0c.** The first start-up discharged its sense node through a leaking
NMOS with its source at VSS. The sense node charged high during the ramp and sub-picoamp cold
leakage took about 4 ms to discharge it, so the start bench gave no value. The leaker's source
moved to the NMOS gate line and it was widened to 1u/1u. Running, it draws 1.4 pA at tt and 108 pA
at ff_1v32_70c, which adds 7.8% to the unit current there.

**Restart bench stalled at ff_1v32_70c.** With one kit inverter driving both clamps, ngspice
stopped with 'timestep too small' on the PMOS gate line. Each clamp gate now has its own pulse
through 10 kOhm. The NMOS clamp's gate rests at −0.3 V after release in that bench, because at
0 V its leakage pulled the NMOS gate line down and cut the unit current to 1.33 nA.

## Reference, in range and for matching (np_iref)

**Out of the model's range.** The self-cascode units (0.15u/27u) and the NMOS mirror bottoms
(0.15u/100u) lay outside L 10 µm. They are now stacks of 0.15u/9u and 0.15u/10u units; the unit
current moved from 1.52 to 1.44 nA at tt.

**Timestep too small at start-up.** With the larger transconductor among its consumers,
start_fast and start_slow at ss_1v08_0c stopped on the PMOS gate line. The start decks now set
abstol 1e-15 and chgtol 1e-17.

**gm0 spread over mismatch.** Over 30 samples gm0 spread 5.8% at tt, 6.9% at ss_1v08_0c and
4.1% at ff_1v32_70c; the transconductor alone, ideally biased, spreads 1.3 to 1.6%. Runs of the
reference alone at ss_1v08_0c, with mismatch on one group of devices at a time, gave 4.4% from
the diode of the pair, 0.6% from its K side, 3.7% and 3.5% from NMOS legs a and b, 0.1% from leg
c, 2.1% from the self-cascode and 2.4% from the outputs. The outputs copied the diode, a single
2u/4u device in weak inversion, so its offset reached them twice: through the core (2.9% per mV at
ss) and through the copy itself (about 3% per mV). The ratio of legs a and b reached them the same
way, in full through the copy and again through VDD − x. That voltage was only UT ln 16, 66 to
89 mV, because the K side's body sat on VDD, and the smaller it is the harder the current follows
any error in it.

Attempt one: stacked-diode NMOS legs as in np_gm, K = 10 and an 11/32 self-cascode, held I/T
within about ±4% (gm_hot 3.1%) but did not start at ss, because the short-top diode lifts ng
0.17 V at 20 pA and turns the leaker off before the core regenerates; moving the leaker's source
restarts it but leaks 100 to 230 pA at ff and 70 C. Attempt two: 0.3u/10u legs of twenty units
cut gm_hot at ff to 7.9% but left the spread at 7.3% and slowed start_dip at ss to 0.97 ms.

Attempt three: the leg bottoms widened alone to 0.5u and 1u (ten 10u units). The reference alone
spread 7.2% and 9.5% at ss, and its I/T at ff rose 16% and 22% from 27 to 70 C. Nothing was
gained, because the legs' ratio still reached the outputs in full, and wide long NMOS leak more
gate current for their length (about 1 pA per µm of length at 1 µm width against 0.55 pA at
0.15 µm, ff and 70 C).

Attempt four: the outputs copy the K side in place of the diode, each a set of eight 4u/4u units
sourced from x like the K side's eight, so the diode's offset and the a-to-b leg ratio reach them
only through VDD − x. The diode became sixteen 4u/4u units in series (K = 64) and the
self-cascode's bottom was shortened for the outputs' current through it. The reference alone
spread 2.5%, 2.9% and 1.7% at tt, ss and ff; the self-cascode (2.4%) and leg b (2.0%) then led.

Attempt five: K = 128 (the diode sixteen units in series), and the K side and the outputs in
their own well on x, so VDD − x = n UT ln 128, 154 mV at tt, and the current moves 1.4% per mV
at tt and 1.65% at ss, against 2.5 and 2.9% before. The self-cascode was built of 0.3u/9u units
(22 below, 48 above) and the leg bottoms of twenty 0.3u/10u units. On the gm bench over 30
samples gm0 spread 1.8%, 2.0% and 1.8% at tt, ss_1v08_0c and ff_1v32_70c, and gm_temp stayed
within 2% at every corner, but the reference no longer started from the 1 ms ramp: no start by
5 ms at tt and 1.8 ms at ss. Four times the self-cascode's gate area held gs near VDD through the
ramp, the K side stayed off, and the sense copy of the diode still beat the leaker at a few tens
of picoamperes, so the injector stopped early. A sense copied from x turns off with the K side,
but can rise no higher than x, so the injector then leaked about 0.3 nA into ng at ff and 70 C.

Attempt six, the mend: the self-cascode is back to 0.15u/9u units (12 below, 24 above,
rho = 3.5), the sense is a 0.15u/10u device, a quarter of the unit current, and the leaker is
2u/1u, so the sense loses to the leak until the K side conducts. The reference alone spreads
about 1.9%, 2.2% and 1.3% at tt, ss and ff. On the gm bench over 30 samples gm0 spreads 2.5%,
2.8% and 1.8% at tt, ss_1v08_0c and ff_1v32_70c, and gm0 is 24.76 nS at tt without mismatch
(24.58 nS before).

Attempt six taken back out. With it the whole-filter step ran slower (1221 s at tt against 883 s)
and at ss_1v08_0c ran past the 30 minutes a run is given in CI, and the planted start-up fault
left the reference dead at ss, which the start-up measurement reports as no value rather than a
failed row. It was kept on branch reference-k128 until the step ran within its time and the
fault's measurement gave a figure.

Attempt six brought back in. Both causes lay in the simulator and the measurement, not in the
reference. With any XSPICE device ngspice cuts trtol from 7 to 1, and at ss_1v08_0c its Sparse
solver spent most of each piece re-pivoting; every transient deck now sets `set xtrtol=7` and
`.options klu` (see the benches' notes below). The start-up measurement now gives a reference
that has not started by the end of its record a figure, the time from the event to the record's
end, named as a lower bound. On this design the gm bench over 30 fixed-seed samples gives gm0 a
sigma of 1.8% to 2.8% over the three corners (gm0_sigma met, worst 2.78% at ss_1v08_0c), and
gm_temp a cold departure of at most 2.30% and a hot one of at most 3.35% (`signoff sim
signoff/nonius_pole.toml gm gm_temp`, schematic reference, extracted np_gm).

**Fast-hot rise of gm.** gm rose 12.6% from 27 to 70 C at ff_1v32_70c. With gate current off in a
copy of the models the rise stayed near 10%: it came mostly from the NMOS legs, which carried 4 to
5% more than the diode leg there, the leaker and the injector's off current. The same mend cures
it: the a-to-b error from the legs' gate current now reaches the outputs only through VDD − x, at
about a third of the weight. gm_temp now gives a cold departure of 2.1%, 2.3% and 0.5% and a hot
departure of 2.1%, 3.4% and 2.6% at tt, ss_1v08_0c and ff_1v32_70c. The start-up dip case is
the closest row: 0.99 ms at tt.

## Transconductor (np_gm)

**Rebuilt in range, with equal drain voltages.** The doublet is now 24 identical stacks of eight
0.25u/10u NMOS (10:2 units a pair), both sides loaded by equal PMOS diodes, and the output taken
through a PMOS and an NMOS mirror; the built-in offset fell from −3.8 mV to −0.05 mV at
ff_1v32_70c. The mend adds about 3 nA and 3 µVrms.

**Mirrors losing current to gate leakage.** Narrow lv NMOS leak about 6 pA/µm² of gate at ff and
70 C, ten times a 1 µm wide device, and the first mirrors lost 3 to 6% of their current. The sink
and tail bottoms are wide (1u) with little gate area, and the PMOS mirrors small.

**Diodes out of saturation at ff and 70 C.** A long lv NMOS at about 1 nA needs less than 0.1 V of
VGS there. The sink and tails are stacked-diode cascodes with short tops that keep the halo
threshold, so the bottoms see equal drain voltages; the tail bottoms run at twice the sink's
current density.

**gm read as noise.** A point-to-point derivative over 0.5 mV read the solver's 0.2 pA of scatter
as several percent of gm. The gm benches take central differences over 4 mV (8 mV in gm_temp).

**Step run of 14 minutes.** The first in-range cut had 752 devices; it is down to 484.

**Devices dropped by xschem.** Two instances drawn at the same coordinates made xschem drop
devices and exit with code 10. Instances are spread, and every net is checked to have at least
two pins.

## Transconductor, first cut

**Tails 30% high.** The tails carried 1.95 nA in place of 1.5 nA, and gm0 was 33 nS. The single
diode sat at 0.1 V against 0.5 V on the tails, and these devices change their current by 5 to 30%
for 0.3 to 0.4 V of drain voltage even at L = 20 µm. A stacked-diode cascode mirror now gives the
bottom devices equal drain voltages, and the tails are within 0.3%.

**Output-side input units in triode.** Input units of 1u/4u had a drain voltage equal to their VGS
on the output side, only 0.03 V at ff_1v32_70c, which gave −11.6 mV of built-in offset at ff and
gm0 of 28.6 nS at tt. Units of 0.2u/80u near moderate inversion raised VGS; gm0 is 24.6 nS at tt
and flatness improved from 4.4% to 1.6%. About −5 mV of built-in offset remains at ff_1v32_70c,
where no lv NMOS size raised VGS above about 0.07 V.

## Buffers (np_buf, np_hold)

**B1 with too little loop gain.** The first B1 (2u/2u NMOS pair, long bias devices) had 25 dB of
loop gain at tt, 5 dB at ff_1v32_70c and 33 mV of offset. The long lv NMOS have a very low
threshold here (a 1u/5u device carries 2 nA at VGS = 0), so the inn device was in triode and the
bias diode was not saturated. The pair became eight 1u/0.13u devices in series on each side and
each bias unit four 0.3u/0.13u in series, for 36 to 47 dB of loop gain. (Those bias units were
later enlarged for matching; see below.)

**B2 phase margin of 60 to 64°.** The large mirror gates put the mirror pole at about 44 kHz, next to
the 36 kHz unity gain. The mirror became 2u/4u, the output device 2u/0.5u and the Miller capacitor
216 fF, for 72 to 76° in both switch states.

**B2's unity gain spread threefold over mismatch.** Bias copies of four 0.3u/0.13u in series
(0.16 µm²) spread B2's unity gain from 16 to 60 kHz over 30 samples at ff_1v32_70c. The bias
diodes, tails and sinks are now strings of short units (B1: two strings of eight 0.5u/0.13u a
device; B2: strings of twelve 0.75u/0.13u, two for the diode and the tail and eight for the sink).
Short units keep their threshold, so the diodes stay saturated at ff_1v32_70c, where a long unit
would sit in triode. The spread is now 16.2 to 24.4 kHz.

**Step bench 3.5 times slower.** The first matched bias strings (sixteen 1u/0.13u units) put
about 300 devices into the buffers, against about 56 before. Narrower and shorter strings bring
them to 222 devices.

**Low B2 margins at ss_1v08_0c blamed on the mirror.** Margins near 62° over mismatch came from
samples in which the reference sat in a second operating point (see the reference notes), not
from the mirror pole. The mirror, once shortened to 1u/2u, is back at 1u/4u units, and stab_hold
prints B2's current in the track state too, so a collapsed reference shows.

**B2's margin once extracted.** The drawn B2 lost about 2° of margin. Its Miller capacitor is
now 14 by 14 µm (0.29 pF).

**B1's running noise over its share.** B1 sits inside the loop, so its input noise reaches the
output through 1 − H, and at the running cut-off of 10 Hz its 1/f noise (24.0 µV/√Hz at 1 Hz on
the extracted cell) gave 14.6 µVrms over 0.1 to 10 Hz in the filter model against its 10 µV share.
Two thirds of it came from the PMOS mirror (two 0.5u/4u a side, 4 µm²), a third from the pair
(two strings a side of eight 0.5u/0.13u, 1 µm²). The mirror is now two 2u/10u a side (40 µm²) and
the pair two strings a side of twelve 0.6u/0.18u (2.6 µm²): 11.7 µV/√Hz at 1 Hz and 7.3 µVrms
running at tt, three quarters of it from the pair. The mirror pole costs about 2° of margin.

**The pair's gate leakage on the capacitor node.** The inp gates sit on the capacitor, and thin
gates leak at the 0.2 to 0.4 V of VGS they see, mostly at the units' source and drain edges. A
pair of 0.75u/0.13u units with 2.25 times the old area drew 149 fA from the node at tt and 60 fA
at ss_1v08_0c (B1 alone; 56 and 27 fA before): the node's total at ss_1v08_0c went from −15.7 to
−37 fA, the 10 mHz mode's balance error passed 10 mV, its 50 mV step left the model's ±60 mV grid,
and fc_10mhz gave no value there. A fourfold pair drew 284 fA at tt, more than the transconductor
carries at 0.01% duty (about 150 fA). Units of 0.18 µm leak less and make less 1/f noise for their
area, and still keep the follower's VGS at 0.17 V at ff_1v32_70c (0.25 µm units fell to 0.12 V).
With them the node takes +23.1, −24.7 and 1,991 fA at tt, ss_1v08_0c and ff_1v32_70c (+44.6,
−15.7 and 1,976 fA before), and the 10 mHz mode gives 10.07 and 9.58 mHz at tt and ss_1v08_0c.

**B1's operating point in the model's noise deck.** With each mirror side two strings of two
2u/10u in series (80 µm²), the extracted B1 in benches/model_noise.sp reached the first point of
the transfer sweep (0.05 V in) at ss_1v08_0c only by ngspice's transient fallback, which the model
bench refuses; the schematic converged. At 0.05 V the input units and the mirror are all off, and
the strings' inner nodes hang on leakage. Single 2u/10u mirror devices, with no inner nodes,
converge at all three corners, for about 0.3 µVrms more running noise; the cause was not isolated
further.

**Layout rules in the drawing procedures.** Narrow strips need 0.14 µm from their end contacts
to the gate (Cnt.c); a square metal1 pad on a poly contact came too close to the strip's contact
metal (M1.b); wide and narrow drain metal made notches (M1.b); a TopMetal1 landing pad offset from
its strap left a narrow part (TM1.a); an output via sat 0.02 µm from the stage track (M2.b). Each
is mended in layout/devices.tcl or the cell's script.

## Benches and measurements

**Whole-filter transients stop at the phase edges.** With the in-range transconductor (484
devices) and the matched buffers, the step transient stopped with 'timestep too small' at a phase
edge from the generator: at ss_1v08_0c on the schematic (node in, 11.2 µs), and at tt in every
run on the drawn cells' extraction (phase nodes phi_n and phib, from 0.11 to 13.9 ms). Neither
reltol 1e-3, 20 fF of wire on the phase lines, 5 ns phase edges nor rshunt cleared it. Two causes
were found in short runs of the same decks. The default abstol of 1 pA was coarser than the
transconductor's own output current (25 pA per millivolt of input), so the accepted points
carried current errors that the next step could not resolve; with abstol 1e-15 and chgtol 1e-17
the ss_1v08_0c run passed its first edges. The extracted runs still stopped in the middle of the
bench's 2 ns phase ramps, where the dac_bridge output is integrated step by step; with 1 ps or
100 ps ramps and with 20 ns ramps they ran through 1.5 ms windows that had stopped before, and the whole step then ran at all three corners. The [spice] options are now reltol 1e-3, abstol
1e-14, chgtol 1e-17 and gear (at tt the extracted step gave 9.819 Hz in 883 s of analysis with
reltol 1e-3 and 9.832 Hz in 2,156 s with 1e-4), and the bench's phases have 100 ps edges, as a logic output has,
before the IP's own kit drivers. The whole-filter benches now simulate the extracted core at every
corner. The current tolerance is 1e-14 rather than 1e-15 because the planted start-up fault, whose
reference sits at zero current with femtoamperes in its branches, stopped at ss_1v08_0c with
1e-15 (on vhold's ammeter at the release, and on vgm's with reltol 1e-4) and ran through with
1e-14 and 1e-13, showing 8.05 ms. The two start decks that need 1e-15 (start_fast and
start_slow, on g4 at ss_1v08_0c) keep their own line. The same runs showed that these transients cost about seven times what the first cut did
(about 900 to 1,100 s of analysis for the 22 ms step), so the offset record was shortened to
4.5 ms (fit from 0.5 ms over 4 ms) and the offset rows at the corners run outside CI.

**Systematic offset of the drawn core at the fast corner.** On the extracted core the running
filter's offset without mismatch was +4.47 mV at ff_1v32_70c, against +0.89 mV on the schematic core
with the same tolerances (+0.17 and +0.14 mV at tt and ss_1v08_0c). The track-mode offset stayed
at 0.12 mV, so the extra charge came with the clocking. Cause: in the core's wiring the metal4
stub of ota from each switch ran 1.4 µm from the stub of that switch's PMOS gate phase (phi_n,
phib_n) and twice as far from its NMOS gate phase, so the extraction gave ota 1.27 fF to phi_n
against 0.24 fF to phi (1.25 and 0.19 fF for the hold switch). A complementary pair only cancels
when it couples equally; the net 1 fF times 1.32 V is about 1.4 fC an edge, split unequally
between the edges by the switch's state, and the gm of 31 nS at d = 0.1 and 100 µs turns 1.4 fC a
period into about 4.4 mV. Fix: the switches' stubs were reordered (layout/np_core.tcl), so that
ota's stubs run beside a supply stub and the phase stubs beside cap and hold. The extraction
now gives ota 0.15 / 0.12 fF to phi / phi_n and 0.10 / 0.10 fF to phib / phib_n, and the offset
without mismatch is +0.72 mV at ff_1v32_70c and +0.29 mV at tt (`signoff sim` offset bench,
--samples 0, extracted core).

**An acquisition recorded as an offset.** In the offset records at ss_1v08_0c, one of 30 mismatch
samples gave −529 mV. Its operating point had failed gmin and source stepping, and ngspice's
transient fallback had left the 40 pF nearly empty (out at 17 mV), so the 4.5 ms run recorded the
start of an acquisition at 10% duty. Fix: the offset bench gives the operating point a guess,
out and cap at 0.6 V, from which that sample converges by gmin stepping (out 0.598 V); the
solution is the same circuit's, and tt without mismatch moved from +0.29 to +0.20 mV, within the
solver's tolerances. After the fix, on the new reference, one other sample at ss_1v08_0c
(sample 19) still fell back to the transient operating point and then stopped with 'timestep too
small' on phi_n at 0.17 ms. Not fixed yet.

**A solver shunt recorded as offset.** On the reference sized for matching, three of 30 offset
samples at tt (7, 26 and 27) gave a running offset 8.4 to 8.9 mV below their track offset (−12.77
against −3.95 mV, −10.74 against −1.89, −7.37 against +0.98), and the sigma rose to 3.53 mV. Those
three, and only those, had failed gmin stepping and reached the operating point by source stepping.
Sample 27's operating point was right, but the transient then ran with gmin (1 pS) from every node to
ground: in a track-only run of sample 27 the reference, B1 and the supply current moved within
0.5 ms to the circuit's DC solution with gshunt 1e-12 (gs −3.19 mV, ibn_gm −1.2 mV, B1's out−cap
from −2.19 to −4.88 mV, 0.42 nA more supply current), with gmin 1e-13 the drift was a tenth of
that, and with reltol 1e-4 or the reference's nodes given as a guess the point came from gmin
stepping and nothing moved. About 40 nodes sit at the capacitor's voltage (cap, the 20 MIM units'
inner nodes, the gate nodes of B1's and B2's 18 input devices), so about 23 pA left the 40 pF in
hold, and d·gm = 2.5 nS turns that into −9 mV; gshunt 1e-12 on the clean nominal gave −8.5 mV,
and 25.6 GΩ from cap alone moved sample 27 by −9.2 mV running and −0.9 mV in track. It is not the
circuit's: with the point from gmin stepping the three give −3.80, −1.61 and +1.06 mV (reltol 1e-3
with the guess; −3.79, −1.61 and +1.06 mV with reltol 1e-4 and no guess), each within 0.3 mV of its
track offset, and the nominal stays at +0.19 mV. A guess of the reference's nodes carried these
three through gmin stepping but sent sample 3 to source stepping, and a guess of the bias lines
alone sample 17, so no guess was kept. Fix: the offset deck sets gmin to 1 fS, which shrinks the
shunt a thousandfold: sample 27, still by source stepping, then gives +1.05 mV, and the typical
run moves from 0.1877 to 0.1869 mV (hand runs of the records' decks at tt, extracted core).

**Phase-edge stop at one crossing.** The step at ss_1v08_70c_wcs (a crossing run outside CI)
stopped with 'timestep too small' on phi_n at 2.11 ms, with the tolerances and 100 ps edges that
carry every other step run through. After the core's stubs were reordered (the offset note
above), the same run went through: 8.54 Hz (`signoff sim crossings/crossings.toml step --corner
ss_1v08_70c_wcs`, extracted core). The stop's cause was not found: the changed wiring changed the
solver's steps, so the same kind of stop may come back at another corner or layout.

**Time reversal in the Icarus co-simulation.** The first step bench stopped with 'time reversal
in Icarus Shim VPI' about 240 times. When a generator output fell inside an analog step, d_cosim
shortened that step to the output's time, and when ngspice then cut the shortened step again it
asked Icarus to go back. The generator's outputs now reach the analog side 10 µs after the Verilog
time, and the analog step is limited to 5 µs, so an output always lies in the future of the step
and no step is ever shortened. The latency is the same for both phases, so d is unchanged.

**The co-simulation cannot be run twice.** An `op` before the `tran` used up the Icarus
simulation ('This VVP simulation has already run and can not be reused'). The benches now read the
operating point from the transient's first time point.

**Short records defeated the offset fit.** Two of 30 offset samples gave no value: their drift after
the switch to 10% duty was a few microvolts, within the simulator's tolerances of flat, so the
three-parameter fit put the time constant beyond any bound. The fit now searches the time constant
within a factor of ten of the loop's 16 ms and accepts a fit on that bound only where the record
drifts less than 0.2 mV.

**Start benches on the matched reference.** With the reference sized for matching, the 1 ms ramp
(start) stopped with 'timestep too small' on the PMOS diode stack (xref.p1_1, 0.47 ms) at
ss_1v08_0c without mismatch and in 25 of 60 mismatch samples at ss_1v08_0c and ff_1v32_70c, with
the project's current tolerance of 1e-14. Hand runs of that case: 1e-15 ran through with KLU, and
reltol 1e-4 without KLU, but reltol 1e-4 with 1e-14 did not. Fix: the ramp deck sets abstol 1e-15
and chgtol 1e-17, as start_fast and start_slow do; all 60 samples then start, the latest at
0.21 ms (ss_1v08_0c sample 7).

**Restart bench without an operating point.** The restart bench (start_release) forced the running
reference to zero current and released it. At ss_1v08_0c some mismatch samples stopped with
'timestep too small' on the diode stack at the clamps' turn-on: samples 6, 8, 10 and 14 with
abstol 1e-14, and 3, 8 and 10 with 1e-15. No tolerance tried carried every case through:
with reltol 1e-4, samples 3, 8 and 10 ran but 5, 15 and 17 stopped, and the planted fault's dead
reference crawled past 9 minutes at tt; abstol 1e-13, chgtol 1e-14, gshunt 1e-15, backward Euler,
100 µs clamp edges and the forced state as the operating point left sample 3 stopping; the NMOS
clamp alone ran sample 3 only with reltol 1e-4, when the fault stopped; abstol 1e-16 with reltol
1e-4 ran sample 3 in 126 s while the fault crawled. The cause was the operating point, not the
turn-on: each of the six samples that stopped (3, 8 and 10 with 1e-15; 5, 15 and 17 with reltol
1e-4) had failed gmin and source stepping and started from ngspice's transient fallback. Fix: the bench
ramps the supplies from 0 V in 1 ms as the start bench does, with no operating point (uic), forces
from 1.5 to 4.5 ms and records 1.5 ms past the release; samples 3, 8 and 10 and the typical run
then restart in 0.342 to 0.356 ms at ss_1v08_0c (hand runs of their decks).

**The other start decks and the acquisition bench at the slow corner.** The first clean-clone CI
run with the matched reference and the transient settings of R15 (2026-12-24) gave no value at
ss_1v08_0c for four rows, each stopped with 'timestep too small': startup_fast_ramp on xref.p1_1 at
9 µs and startup_slow_ramp at 75 ms (both with abstol 1e-15), startup_dip on xref.p1_1 at 0.16 ms,
before its dip, and acquisition on phi_n at 0.47 ms of the supply ramp (abstol 1e-14). Hand runs of
those decks: the two ramps ran through with abstol 1e-16 and chgtol 1e-18, with reltol 1e-4, with
trapezoidal integration or with Sparse in place of KLU. The dip deck began from an operating point
that ngspice reached only by its transient fallback, and stopped there with abstol 1e-15 or
1e-16 and with trapezoidal integration. Fix, in the benches alone: the 10 µs and 100 ms ramps set
abstol 1e-16 and chgtol 1e-18; the dip deck ramps the supplies from 0 V in 1 ms with no operating
point, as the restart deck does, and dips from 3 to 4 ms (0.856 ms at ss_1v08_0c, `signoff sim`);
the acquisition deck sets abstol 1e-15 and chgtol 1e-17 as the start decks do (13.54 ms at
ss_1v08_0c, `signoff sim`).

**The planted start-up fault at the fast corner.** With the injector's drain on VDD (planted fault
startup_injector_open) the matched reference, forced off and released, restarted by leakage alone
in 0.62 ms at ff_1v32_70c, and from the 1 ms ramp it started 4 µs after the supply reached 90%
there; at tt and ss_1v08_0c it stayed dead (the ramp gives 2.73 ms and at least 4.1 ms). No start
case catches this slip at the fast, hot corner, where the reference's leakage does the injector's
work. The fault is now held by the startup row (1 ms ramp) at tt and ss_1v08_0c. Not fixed: a
leakage start that hides a missing injector at ff_1v32_70c is a property of the slip, not of a
bench.

**Switch resistance bench.** The first bench drove both gates of the transmission gate high, so
only its NMOS conducted, and printed ohms under a name in megohms. It now uses the IP's driver
chain, measures 1 mV across each switch and averages the currents at both ends.

**The step fit passed a broken response.** analysis/step_fit.py read only v(out), so a staircase with
τ = 16 ms gave fc = 9.866 Hz whether it ended at the source's 0.625 V, at 0.525 V (inverted), at
0.580 V (a tenth of the gain) or at 0.655 V (30 mV off), and each would have met fc_typ. Fix: the
fit reads the source too, and fails a record whose fitted final value lies more than 5 mV from the
source's, whose swing, extrapolated back to the source's edge, has the other sign, or whose swing
is more than 10% off the step (tests/test_step_fit.py). The tt step on the drawn core passes those
checks with a final value of 0.62538 V and a swing of 50.42 mV. The model bench holds its short
fit's final value at the source's, so there a wrong level shows as a wrong cut-off, which model_fc
then fails against the model (0.86 and 17.7 Hz for the 0.580 V and 0.655 V records).

**Small-signal figures from a half-started reference.** The gm, noise and stab benches reached
their operating points by gmin stepping, where ngspice gives each step 50 Newton iterations
(itl2) and the plain and the last solve 100 (itl1). Where a step gave up (gm at tt, gm sample 26 at ss_1v08_0c, stab_hold samples 3 and 23
at ff_1v32_70c), source stepping or the transient fallback took over, and the fallback could stop
with the reference half started: one output at 0.11 nA, and gm sample 26 printed 51.5 µV/√Hz at
1 Hz against 9.8 in the other samples, which no row caught. Fix, in the benches: a nodeset of the
reference's four gate lines at its tt design state (benches/iref_op.inc, within 70 mV of the
settled values at every corner) and itl1 500, itl2 200; an ammeter in series with the reference output that biases each block, held by the
rows iref_gm, iref_gm_temp, iref_out, iref_hold, iref_noise, iref_gm0_mc and iref_hold_mc at 1.0 to
2.4 nA, so that a sample in a wrong state fails as a figure. The nodeset alone, with the default
iteration limits, still sent one of 30 samples at ss_1v08_0c to the fallback.

**c_ota from a transient settle.** ota_cap holds the core alone with its bias lines at VSS, as the
row defines it, so the unbiased core's inner nodes rest on femtoamperes of leakage. gmin stepping's
last step needed 200 to 400 iterations at tt, and at the default 100 the bench fell back to a
transient that stopped short of settling (phi at −0.19 mV, hold 53 mV below its DC level). Fix:
itl1 500, itl2 200 and gmin 1 fS, as the offset deck; dynamic gmin stepping then completes at
tt and ff_1v32_70c. Not fixed: at ss_1v08_0c, at 0 C, no setting tried (gmin 0.1 pS to 10 aS, 5,000
iterations, abstol, vntol, pivtol, nodesets of out, hold and the drain nodes) avoided the
transient settle; c_ota there was 12.8643 fF with every setting (12.8642 fF at gmin 0.1 pS), so
the settle moves the figure by less than 0.001 fF.

## Transconductor layout (np_gm)

**Series-stack dummies kept by LVS.** The first end dummies were series stacks with floating
inner nodes, so they were not shorted devices and LVS counted them. A dummy now keeps the unit's
gates, each about 9.8 µm long, with a contact tied to VSS (NMOS) or VDD (PMOS) in every gap
between two gates; every dummy device is shorted, and each stays inside the model's range (a
single long gate had made 81 and 163 µm devices in the simulated netlist).

**drain_p shorted to drain_n.** A metal3 jog to a diode's gate ran along a doublet column's
metal3 of the other side. Each jog now lands on a doublet column of its own net.

**VDD shorted to out.** The well tap bar overlapped the PMOS drain ends. The bar moved above the
stub ends.

**Metal notches and via spacing on the buses.** Columns landing about 0.4 µm apart on one bus
made M1 and M2 notches and via1 spacing errors. The vias of a bus are now collected and drawn once,
with their pads joined.

**Mid nodes left open.** sink_mid and tail_mid_a and tail_mid_b were not joined between their two
columns. They are linked on metal2 in the gap between the cascode tops and bottoms.

**Dummy against its neighbour and the rail.** The contacted dummy was 0.05 µm wider than the unit
(Gat.b to its neighbour's poly) and, with its gate length rounded up, 0.02 µm taller (M1.b to the
rail). The row plan allows for the dummy's width, and its gate length is rounded down.

## Core layout (np_core)

**Metal1 spacing at the switches' ports.** Square 0.31 µm via pads on the transmission gates'
metal1 ports came within 0.18 µm of the diffusion stubs beside them (M1.b). A metal1 port now
gets a narrow, tall pad (0.21 by 0.45 µm), as the gate contacts have.

**No via1 under the switches' ports.** A 0.19 µm via1 square is below what Magic turns into a cut,
so the ports of S1 and S2 were open. The cut is drawn 0.2 µm square.

**ota shorted to hold, VDD to ota.** S2's a and b ports sit above each other, and their metal3
escapes were drawn in the wrong directions, so one ran across the other's pad; another escape
ended on the VDD stub's row. Each switch's upper port now escapes upwards, the lower one
downwards, each to a row of its own.

**Substrate and wells untied.** With the supply labels on the core's own metal3 tracks, Magic's
flat extraction left the substrate and the n-wells as nets of their own, so every NMOS and PMOS
body was open. VSS and VDD are now labelled on a substrate tap and a well tap of the core's own,
wired to their tracks.

**A tall mirror too far from a well tie.** The first drawing of the grown B1, with mirror strips of
two 10 µm gates in series (21 µm tall), put P+ diffusion more than 20 µm from the tap above them
(LU.a). The mirror now has single 10 µm gates, 11 µm tall, all within reach of that tap.

**B1's pair and out bar.** The two inn spines merge only when the B strips' centres are the strip
width plus 0.66 µm apart; drawn farther apart, their contacts came too close (Cnt.b, M1.b). The
out vias of pair and mirror, 0.25 µm apart, broke V1.b, so out joins both rows on a metal1 bar
with one via, 0.19 µm clear of the pair's drain stubs (0.09 µm had made a notch, M1.b).

**out shorted to hold.** The taller first drawing of B1 lifted B2, whose inn and out ports then had
their metal4 stubs on the rows of the transconductor's input stubs, which cross the channel to the
in and out tracks; LVS found out and hold joined. np_core.tcl now moves B2 up until each of its
signal port rows is 1 µm clear of those stubs; with the drawn B1, B2 sits directly above it.

**Core area over its budget.** The core is 12,400 µm² against the plan's 10,000 µm², because the
transconductor's long series stacks make it 36 by 177 µm, and the other cells and the wiring
channel sit beside it. The IP's budget of 0.045 mm² still holds (the core's row allows 15,000 µm²,
what the capacitor, the reference and the drivers leave).

## Filter model (model/, benches/model_*.sp)

**The step's first periods read as a slower loop.** The first model bench fitted the transistors'
step from the step itself, as the step bench does. Right after the 50 mV step the period means of
the output jump by about 1.5 mV and fall back over two to three periods (the kick that the offset
bench's fit also carries at each source edge), which the loop's time constant does not describe
and the duty-averaged model does not have. A 20 ms fit barely notices it (9.844 Hz at tt), but
shorter fits do: from the step, 8 ms and 6 ms of the same tt record give 7.99 and 5.59 Hz. Fix:
the model bench fits both the transistors and the model from 1 ms after the step, where 3, 4 and
8 ms of that record give 10.06, 10.08 and 10.12 Hz. The step bench keeps its 20 ms fit from the
step, as its row defines it; that fit reads about 2% below one that starts 1 ms later.

**A short record and a slow fault give no time constant.** To keep CI within its time, the model
bench's step runs 4.6 ms (step at 0.5 ms, fit from 1.5 ms over 3 ms) in place of 22 ms. With
the planted fault core_bias_lines_shorted the three-parameter fit over that window found no time
constant within a hundredfold of 1.5 ms at tt and ss_1v08_0c, the bench printed no figure, and
signoff counted the row as an error, not as a failure, so the fault was not caught. Fix: both the
transistors' fit and the model's hold the final value at the source's level and fit swing and
time constant alone, searched from a ten-thousandth to ten thousand times 1.5 ms, which stays
well conditioned on a record short against τ (pytest: 16 ms, 8 ms and 0.4 s recovered from 3 ms
of record). The filter's offset of 0.2 to 0.7 mV then biases both fits alike by about 1%.

**The transconductor's grid near the rails.** With the large-signal grid from 0.1 V to VDD − 0.1 V
and errors of ±60 mV, the search for the 1% THD amplitude at ff_1v32_70c ended without a figure:
THD stayed below 1% at 1 Hz up to 500 mV, where the output reached the grid's edge. A grid to
50 mV from either rail with errors of ±160 mV cost 339 s at ss_1v08_0c against 91 s at tt, where
the points near the rails converge slowly. Fix: the grid stays where it was, and where THD stays
below 1% up to the grid's edge the model gives that amplitude as a lower bound of the 1% point and
says so (500 mV at ff_1v32_70c).

**The 10 mHz mode at the fast corner has no balance.** At P = 10000 and D = 1 (0.01% duty) the
transconductor carries at most about 163 fA onto the capacitor at ff_1v32_70c (1.59 nA at its
largest simulated error of 60 mV, times the effective duty), while the capacitor's node takes
1.98 pA of leakage there (44.6 fA at tt, −15.7 fA at ss_1v08_0c). The model finds no balance, so
the mode gives no cut-off at that corner and the stretch row fc_10mhz prints none there. Not
fixed: the 10 mHz mode holds at 27 C and below, and the datasheet says so.

**The 10 mHz mode's leakage is not readable from the kit capacitor.** The first 10 mHz bench left
the leakage between the windows out, and it is two thirds of the mode's offset at tt. Each
cap_cmim unit of np_cap sits behind 55 mOhm, and at 0.6 V ngspice resolves the current through
those resistors only to tens of femtoamperes: a lone np_cap fed a known 44.6 fA read −16, 66 and
124 fA with 5, 2 and 10 µs steps, where an ideal 40 pF read 44.4 fA. Fix: the bench reads the
leakage from a copy of the filter whose capacitor node a source holds at the filter's level
(45.4 fA at tt; 50 fA injected into it read +50.00 fA). Not fixed: the rounding inside each
window's 12 µs measuring interval, about 0.3 mV of the mode's offset.

## Logic supply and switch drivers (np_drivers, np_ls)

**An unpowered logic side closed both switches.** The four kit drivers sat on DVDD. With DVDD at
0 V their outputs sit near 0 V, so both PMOS halves of S1 and S2 conduct, B2 drives the capacitor
through both switches, and the filter stops following its input. The power bench (VDD ramped in
1 ms, DVDD held at 0 V for 20 ms) gave out − in of −58.5 mV at tt, −83.0 mV at ss_1v08_0c (with
reltol 1e-4, the only setting that ran through there) and −87.1 mV at ff_1v32_70c over the
millisecond before DVDD rose. Fix: the gate lines are driven from VDD, so generator outputs at
0 V, in reset or unpowered, decode to track: +0.05, −0.18 and +0.04 mV.

**Kit drivers on VDD fed from DVDD leak where DVDD sits below VDD.** The first fix put the four kit
cells on VDD with their inputs straight from the generator. A high input at DVDD then leaves each
input stage's PMOS 0.24 V short of off when DVDD is 1.08 V and VDD 1.32 V: idd at ff_1v32_70c went
from 41.3 nA to 58.7, 110.5 and 1,623 nA with DVDD 50, 100 and 240 mV below VDD (at tt 0.4 and
1.9 nA more for 50 and 100 mV). Fix: a cross-coupled level shifter (np_ls) for each phase, its
complement made by a kit inverter on DVDD, in front of the kit cells on VDD; a weak, long PMOS
pull-up gated by DVDD sets its output high (track) while DVDD is off. idd at ff_1v32_70c is 40.7 nA
with DVDD at 1.32 V and 42.4 nA at 1.08 V; at tt it is 24.1 nA, about 1 nA above the drivers on
DVDD.

**The level shifters stopped the whole filter's transients.** The first clean-clone CI run with
np_ls (2026-12-25) gave no value for fc_corners at ss_1v08_0c and ff_1v32_70c ('timestep too small'
at 1.02125 ms and 7.3113 ms, each at an edge of the phases after the input step), for model_fc at
ss_1v08_0c (the model's short step, the same way) and for one offset sample at tt (no operating
point); the track operating point of stab_hold at ss_1v08_0c fell to ngspice's transient fallback
and left the reference at 4.17 nA, which iref_hold failed. Hand runs of the ss_1v08_0c step to
1.3 ms with abstol 1e-15 and 1e-16, chgtol 1e-15 and 1e-18, reltol 1e-4, trapezoidal or first-order
gear integration, Sparse, rshunt, xtrtol 1, steps of 2 and 10 µs, 1 ns edges, generator delays of
5 and 20 µs, 1 fF on each latch node, or the shifters without their DVDD-gated pull-up all stopped
at a phase edge after the step. The kit cells on VDD fed straight from the phases ran through it,
through the ff_1v32_70c step to 8 ms and through the offset sample's operating point. Cause not
isolated: one inverter of the project's own on VDD in front of the kit cells stopped at the first
edge too, while two kit inverters in front of them ran through. Fix: the kit cells on VDD fed
from the phases, and DVDD held within 50 mV of VDD while both are on (datasheet); np_ls is gone.
With the shifters the ff_1v32_70c step to 8 ms also cost 255 s of CPU against 152 s.

**The level shifters' instances had their output first.** The first np_drivers netlist named the
level shifters' output as their first port, where np_ls takes in, in_b, dvdd, out. The power bench
still read track (both phases low), but the ron bench, which sets S2 closed, printed phib at 70 mV
and phib_n at 1.2 V, and ron_s2 at 2e10 kOhm. Fix: the ports in np_ls's order; ron_s1 and ron_s2
came back to 27.99, 375.9 and 7.60 kOhm at tt, ss_1v08_0c and ff_1v32_70c, as before the change.

**The power bench stopped on the unpowered buffers' outputs.** The generator's outputs in the bench
come from kit buffers on DVDD; with DVDD at 0 V their outputs float near 94 mV on leakage alone at
ss_1v08_0c, and the VDD ramp stopped at 0.46 ms with 'timestep too small' on that node (abstol
1e-15 with the kit drivers, chgtol 1e-17 with the level shifters). Fix: the bench's own tolerances,
abstol 1e-16 and chgtol 1e-18; every corner runs through in 17 to 38 s.
