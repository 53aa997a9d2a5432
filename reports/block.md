# skaff_shift16: the block, with SKAFF flops and with the kit's

The spec's block ([block]): a 16-bit shift register with enable, asynchronous reset and a
scan chain (block/src/skaff_shift16.v), routed by ORFS at 1.2 V. The SKAFF build takes
skaff_sdfr_1, skaff_dfre_1, skaff_dfr_1 and skaff_dfrs_1 by bit (i mod 4) with kit muxes;
the kit build takes sg13g2_sdfrbpq_1 behind a kit hold mux on every bit, its preset bits
inverted. Area is summed from the routed DEF and the cells' LEFs; timing is OpenSTA on
the routed netlist at each 1.2 V corner with the corner's Liberty (the kit's and ours) and
the routed SPEF times the corner's RC scale; the shift is the extracted block (Magic, kit
cells as transistors) in ngspice at tt 0.3 V, 25 C.

Made by `make -C block all` and `make -C block all FLOP=kit`, then `skaff block report --write`;
the 0.3 V clock is 100 kHz.

The SKAFF build's cells take 116% of the kit build's area (flops 111%, glue 124%: bits with
dfre_1, dfr_1 and dfrs_1 take their scan path through a kit mux, where sg13g2_sdfrbpq_1 holds it
inside).

| figure | SKAFF flops | kit flops |
|---|---:|---:|
| die area (um^2) | 9246.18 | 9246.18 |
| core area (um^2) | 3483.65 | 3483.65 |
| cell area, no fill (um^2) | 1890.60 | 1627.52 |
| flop area (um^2) | 1132.19 | 1016.06 |
| glue area (um^2) | 758.42 | 611.45 |
| utilisation (cells / core) | 54.3% | 46.7% |
| cells, no fill | 83 | 78 |
| flops | 16 | 16 |
| tt_1p20V_25C setup WNS (ns) | 6.8783 | 7.1351 |
| tt_1p20V_25C setup TNS (ns) | 0.0000 | 0.0000 |
| tt_1p20V_25C hold WNS (ns) | 0.1164 | 0.2775 |
| tt_1p20V_25C hold TNS (ns) | 0.0000 | 0.0000 |
| ss_1p08V_125C setup WNS (ns) | 6.2451 | 6.6846 |
| ss_1p08V_125C setup TNS (ns) | 0.0000 | 0.0000 |
| ss_1p08V_125C hold WNS (ns) | 0.2434 | 0.5070 |
| ss_1p08V_125C hold TNS (ns) | 0.0000 | 0.0000 |
| ff_1p32V_m40C setup WNS (ns) | 7.2562 | 7.3955 |
| ff_1p32V_m40C setup TNS (ns) | 0.0000 | 0.0000 |
| ff_1p32V_m40C hold WNS (ns) | 0.0456 | 0.1422 |
| ff_1p32V_m40C hold TNS (ns) | 0.0000 | 0.0000 |
| 0.3 V shift: clock cycles | 40 | 40 |
| 0.3 V shift: samples x outputs | 42 x 17 | 42 x 17 |
| 0.3 V shift: pattern bits seen at so | 16 | 16 |
| 0.3 V shift: wrong output samples | 0 | 0 |

<!-- provenance block inputs=c36de4be150f2e44 figures=44dc7b3efa53127a -->
