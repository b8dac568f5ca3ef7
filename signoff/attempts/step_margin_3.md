# Step margin, attempt 3: narrow VBN diodes, and the drawn lines

Change: four separate minimum VBN diodes, whose corner shift raises the
line current at ss (schematic lines). Kept.

Result: 26.7 ps at ss_cold on the schematic lines (design note 2.9). On
the drawn lines, with the stages set again for t2 = 60 ps at tt (design
note 2.10), the lines bench gives 27.57 ps at ss_cold and 27.58 ps at ss,
1.62 V, 85 C at the held code 7 (before the trim target moved to 19.6 ps), inside the 28 ps limit but not 1.5 ps
inside.

Analysis: most of a stage is inverter delay, which grows about 1.4 times
at ss_cold against about 1.2 times for the starved delay, and the step is
t2/3 with t2 set to 60 ps at tt, so the step at ss_cold follows t2.
