* np_drivers: switch drivers of the IP

.subckt np_drivers VDD VSS phi_n phib phi phi_n_gate phib_gate phib_n

* The four gate lines, one kit cell each, on the analog supply and fed straight from the
* generator's phases. A generator output at 0 V, in reset or with DVDD off, then closes S1
* (phi at VDD, phi_n_gate at 0 V) and opens S2 (phib_gate at 0 V, phib_n at VDD): the filter
* tracks. A phase high at DVDD leaves each input PMOS |VDD - DVDD| short of off, so DVDD is
* the analog supply's level (both 1.08 to 1.32 V together), as the corners hold them.
xphi phi phi_n VDD VSS sg13g2_inv_1
xphi_n phi_n_gate phi_n VDD VSS sg13g2_buf_1
xphib phib_gate phib VDD VSS sg13g2_buf_1
xphib_n phib_n phib VDD VSS sg13g2_inv_1

.ends np_drivers
