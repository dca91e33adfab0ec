# Ladder array: linear sheet gradient

## Failure

The first drawn array placed each 2R leg's two units side by side in a slot of its own, with the thermometer legs on alternate slots about the centre. Every leg's centroid then sat at its slot, so the legs spread over 350 um of the row. Sign-off's mismatch samples draw each unit independently and see no gradient, so no row caught it. With a linear sheet gradient of 1% per mm along the row, the thermometer legs differ by up to 0.35% from end to end, and the binary section moves against them at the major carries.

## Runs

The `gradient` bench of `signoff/runlad_core.toml` scales every ladder unit of the extracted core by 1 + 0.01 (x - x0) / 1 mm at its drawn centre, x0 being the middle of the row, and runs the converter's linearity deck on it once along x and once along y. The unit centres come from `build/layout/runlad_core.units`, which the layout script writes beside the GDS. All units of the row share one y, so the y run carries no gradient and reads the nominal DNL of the extracted core.

| Array | Run | DNL along x | INL along x | DNL along y | INL along y |
|---|---|---|---|---|---|
| slot order of commit d054b14 | `signoff sim signoff/runlad_core.toml gradient --corner tt --out build/sim_gradient_old`, on commit 366feb2 (the old script with the unit centres added) | 0.2017 LSB at code 448 | 0.1018 LSB at code 448 | 0.0046 LSB | 0.0155 LSB |
| mirrored, this build | `signoff run signoff/runlad_core.toml -j 2 --out build/core_signoff`, on commit 2f88479 | 0.0066 LSB at code 64 | 0.0165 LSB at code 254 | 0.0046 LSB | 0.0155 LSB |

Both runs are on the extracted core at tt, with the buffers and bias as schematic. The old order reads the expected 0.21 LSB at 447 to 448.

A nodal solve of the ladder alone, a scratch script outside the project (ideal resistors, each switch as its table on-resistance, lengths scaled as in the bench), agrees with both runs. It gives 0.205 LSB of DNL at code 448 and 0.107 LSB of INL for the old order, and 0.0031 LSB at code 64 for the mirrored one. Without a gradient the nodal solve leaves 0.001 LSB, which comes from rounding the units' lengths to 10 nm (with exact lengths it leaves nothing, and the mirrored array 0.0020 LSB). The mirrored figure is what the single-unit bridges leave (RBR5 and RBR4 6.25 um from the centre, RBR3 and RBR2 18.75 um, RBR1 and RBR0 31.25 um). Reversing the gradient gives 0.0012 LSB in the same solve, so the bench's +x direction is the worse of the two.

## Fix

The array is redrawn with each leg's upper unit A and lower unit B mirrored about the centre of the row, so every leg's centroid lies on the centre (the layout script prints `centroid_leg_max_um = 0`). The N5 and N4 bridges take the two centre columns, and the other bridges the four beside them. The gradient row (`gradient_dnl`, 0.02 LSB, tt only) now holds the figure.

## Bench on the extracted core

The bench was first written around the schematic ladder and switch array (`cell = ["ladder", "switch_array"]`). On that netlist every point of the DC sweep fell back to gmin stepping under KLU, and one axis took 7 minutes of CPU. SPARSE stopped the sweep early. The bench now takes the extracted core (`cell = "runlad_core"`), on which an axis takes 40 s, and names each extracted unit by the nets it joins (the leg end, the mid node and the ladder node). It checks every unit's length against the drawn one, so a netlist and a drawing that disagree stop the bench.
