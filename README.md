# SKAFF

Subthreshold flip-flop library for IHP SG13G2 (work in progress; see issues).
