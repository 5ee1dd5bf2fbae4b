* Operating point from np_iref's design state, for the benches that hold the reference as xref
* Each operating point here takes gmin stepping. At ngspice's 50 Newton iterations a step some
* samples gave up, and the transient fallback left the reference half started (B2 at 0.11 nA).
* The gate lines start the stepping at the reference's tt operating point (1.46 nA an output),
* g4, x and gs from the supply and ng from ground: within 70 mV of their settled values at every
* corner. Without them one of 30 samples at ss_1v08_0c still fell back.
.nodeset v(xref.g4)={vdd - 0.29} v(xref.x)={vdd - 0.15} v(xref.gs)={vdd - 0.70} v(xref.ng)=0.24
.options itl1=500 itl2=200
