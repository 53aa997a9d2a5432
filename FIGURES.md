# Figures not yet met

One row a figure of the spec or the issue that the library does not meet yet, with what is
short. No release is cut while this table holds a row.

| figure | where | target | measured | what is short |
|---|---|---|---|---|
| stack equivalent width of skaff_dfr_1 at sensor-0v3 (the method sizes each stack to carry the unit device's current) | `skaff size dfr_1 --profile sensor-0v3` | N 2-stacks 0.380 um, P 2-stack 0.301 um (the unit widths) | N 0.470 um (+23%), P 0.345 um (+15%), ngspice | alpha is fitted on 1 um devices while the drawn devices are 0.38-1.055 um, and current per um grows with width at 0.3 V (0.78 at 0.3 um, 1.27 at 2 um): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |
| clk-to-Q rise of skaff_dfr_1 at 0.3 V tt, beside the kit's sg13g2_dfrbp_1 on the same bench (extracted, 5 fF) | `cargo test -p skaff --test liberty peer_comparison -- --nocapture` | no slower than the kit's 560.6 ns | 693.5 ns (+24%) | Q rises when the slave node falls, which waits for clkp (two inverters) to open the NMOS of the slave gate; a larger clkp driver or slave gate would close it at some area. |
| energy per clock of skaff_dfr_1 at 0.3 V with D = 0, same bench | same | no more than the kit's 1.89 fJ | 2.06 fJ (+9%) | the clock inverters at twice the unit (which took 30% off the clk-to-Q rise) charge more gate and wire capacitance each edge. |
