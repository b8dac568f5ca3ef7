# Core decision margin, attempt 3: tap drivers and latch pull-downs

Change, tried one at a time on top of attempts 1 and 2: the tap output
inverters of both lines 1.5 times wider (9 and 13.5 um), and the latch
pull-downs XLP3 and XLS3 of the arbiter at 2 um instead of 1 um.

Run: core bench at ss_cold on the extracted core.

Result: tap inverters, rising 146 ps and falling 10 ps; latch pull-downs,
rising 161 ps and falling 6 ps. Neither kept, because the falling margin,
the one that misses, did not improve.

Analysis: at ss_cold S5 arrives 0.84 ns after a START at the late end of
its window (1.0 ns after CLK rises), and an arbiter 2 ps from its
threshold takes 0.45 to 0.55 ns to settle Q, so about 0 to 160 ps are left
before CLK falls at 2.45 ns. 150 ps on both edges needs the START window to
end near 0.85 ns, a change of the conversion timing for the plan's review.
