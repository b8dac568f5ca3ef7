# Step margin, attempt 1: gate-only start loads

Change: the start stage's added load made of gates only (schematic lines,
grid extracted).

Result: 28.3 ps at ss_cold on the lines bench, past the 26.5 ps of the own
row and the 28 ps limit. Not kept (design note 2.9).
