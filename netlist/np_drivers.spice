* np_drivers: switch drivers of the IP

.subckt np_drivers VDD VSS DVDD phi_n phib phi phi_n_gate phib_gate phib_n

* complements of the generator's phases, on the logic supply
xphi_n_b phi_n_b phi_n DVDD VSS sg13g2_inv_1
xphib_b phib_b phib DVDD VSS sg13g2_inv_1

* level shifters onto VDD
* Both outputs sit high while DVDD is off, which closes S1 and opens S2 (track). Kit cells on
* VDD fed straight from DVDD would leak through their PMOS wherever DVDD sits below VDD.
xls_phi phi_n phi_n_b DVDD phi_vdd VDD VSS np_ls
xls_phib phib phib_b DVDD phib_n_vdd VDD VSS np_ls

* gate lines, one kit stage each
xphi phi phi_vdd VDD VSS sg13g2_buf_1
xphi_n phi_n_gate phi_vdd VDD VSS sg13g2_inv_1
xphib_n phib_n phib_n_vdd VDD VSS sg13g2_buf_1
xphib phib_gate phib_n_vdd VDD VSS sg13g2_inv_1

.ends np_drivers
