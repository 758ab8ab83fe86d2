# DCVSL cells against the kit

This report was written at commit 76833a2 by `python -m icor.compare run --template templates/hs333.py --limits signoff/icor_hs.limits.toml build/compare`, which you can run again from the project root.

Every cell is simulated in one ngspice session a corner, on the netlist that `signoff extract` writes with wire resistance. The inputs are straight ramps of 50 ps (20 to 80%), and a complementary input switches together with its rail. Each input switches both ways at every level of the other input. In the FO4 bench each output drives the first input of 4 copies of the same cell and 0.6 fF of wire. A second instance of each cell drives 10 fF on every output.

The delay is the worst 50% delay over every event that switches an output. For the dual-rail cells the differential delay runs from the input crossing to the crossing of Y and YB, and the skew is the difference of their 50% crossings. The input capacitance is the largest over the pins of the charge that the pin's source delivers, averaged over its rise and fall at the same other input and divided by vdd. The energy is the charge taken from the cell's own VPWR and VPB supply over one event, times vdd, averaged over the events that switch an output. It contains the charging of the fanout inputs and the wire, the short-circuit current and the leakage over the event, but not the charge of the input sources. Note that a dual-rail cell charges one of its outputs on every such event, and a single-rail cell on every second one.

## tt_025C_1v80

Process tt, 1.8 V, 25 C.

| Cell | Delay (ps) | Differential delay (ps) | Skew (ps) | Input capacitance (fF) | Energy (fJ) | Delay at 10 fF (ps) | Area (um2) |
|---|---|---|---|---|---|---|---|
| icor_hs__dvnand2_1 | 230.2 | 135.2 | 172.6 | 1.56 | 43.4 | 365.4 | 9.59 |
| icor_hs__dvnand2_2 | 211.6 | 115.5 | 163.6 | 2.94 | 74.4 | 234.2 | 14.39 |
| sky130_fd_sc_hd__nand2_1 | 131.2 | n/a | n/a | 2.48 | 21.7 | 134.2 | 3.75 |
| sky130_fd_sc_hd__and2_1 | 183.5 | n/a | n/a | 1.63 | 21.8 | 202.3 | 6.26 |

## ss_100C_1v60

Process ss, 1.6 V, 100 C.

| Cell | Delay (ps) | Differential delay (ps) | Skew (ps) | Input capacitance (fF) | Energy (fJ) | Delay at 10 fF (ps) | Area (um2) |
|---|---|---|---|---|---|---|---|
| icor_hs__dvnand2_1 | 343.4 | 217.4 | 253.8 | 1.52 | 35.3 | 552.9 | 9.59 |
| icor_hs__dvnand2_2 | 301.3 | 181.9 | 221.2 | 2.87 | 60.3 | 341.6 | 14.39 |
| sky130_fd_sc_hd__nand2_1 | 169.8 | n/a | n/a | 2.43 | 17.1 | 178.5 | 3.75 |
| sky130_fd_sc_hd__and2_1 | 284.0 | n/a | n/a | 1.58 | 17.2 | 312.9 | 6.26 |
