# Step margin, attempt 2: balanced fast inverter

Change: a fast inverter with balanced pull-up and pull-down (schematic
lines, grid extracted).

Result: 26.9 ps at ss_cold on the lines bench, against 26.5 ps. Not kept
(design note 2.9).
