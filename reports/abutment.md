# Abutment: the linear check beside the all-pairs array

`make abut-compare` plants the faults below (tests/abutment_plants.py on klayout/abutment.py) and runs both checks with the
kit's DRC (full deck, no density). The linear check builds four short rows per cell (beside the
synthetic worst-case neighbours, itself and its mirror); the array places every ordered pair of
row cells (976 placements in 82 rows), once per planted fault so that every
violation in a run is that fault's.

Side distances (half the same-layer spacing, from the kit's rule values): Activ 0.105 um, P+ Activ 0.180 um, GatPoly 0.090 um, Cont 0.090 um, Metal1 0.090 um, Via1 0.110 um, Metal2 0.105 um, pSD 0.155 um.

| planted fault | linear check | all-pairs array |
|---|---|---|
| jb_dff_neg: P+ Activ 0.175 um from the right edge (1 grid steps past the limit) | pSD.c | pSD.c |
| jb_inv_x4: Activ 0.025 um from the right edge (16 grid steps past the limit) | Act.b | Act.b |
| jb_tspc_ll: Activ 0.025 um from the right edge (16 grid steps past the limit) | Act.b | Act.b |
| jb_inv_x2: Metal1 0.085 um from the left edge (1 grid steps past the limit) | M1.b | not caught |

Cells without a planted fault flagged by the linear check: none.
