# Planted cases of the block's stripe check (crates/skaff/src/block/stripes.rs)

Hand-written DEF (a `.def.txt` name: `*.def` is routed output and is never committed), in the
routed block's units and grid: TopMetal1 stripes of VDD at x 68.54..70.74 um and of VSS at
30.74..32.94 um, as the platform's pdn.tcl draws them; skaff_dfr_1 is 8.16 x 7.56 um
(skaff_dfr_1_size.lef).

- flop_beside_stripe.def.txt: no flop under a stripe, each just outside. ff0's right edge meets
  the VDD stripe's left edge, ff1's left edge meets the VSS stripe's right edge, ff2 lies under
  the x range of a short VSS stripe whose bottom meets ff2's top, ff3 is far from both, and a
  kit buffer sits under the VDD stripe (not a flop). The check must fail.
- flop_one_site_under_stripe.def.txt: the same with ff0 one site (0.48 um) to the right: ff0
  overlaps the VDD stripe by 0.48 um and is the only flop under a stripe. The check must pass.

Two cells (crates/skaff/tests/block.rs derives it from flop_one_site_under_stripe.def.txt by one
named edit each): ff1 made a skaff_dfre_1 (9.60 x 7.56 um, skaff_dfre_1_size.lef), its left edge
meeting the VSS stripe's right edge: skaff_dfr_1 has ff0 under the VDD stripe, skaff_dfre_1 has
no flop under a stripe, and the check of both cells must fail naming skaff_dfre_1. The same ff1
one site to the left (x 32.46 um) overlaps the VSS stripe by 0.48 um: the check must pass.
