# Core decision margin, attempt 2: latch pull-up stack

Change: the stacked PMOS of the arbiter's set-reset latch (XLP1, XLP2,
XLS1, XLS2) from 1.68 um to 2.8 um, because a falling Q passes through the
stack.

Run: core bench at ss_cold on the extracted core (signoff sim
signoff/tdc_core.toml core --corner ss_cold).

Result: Q52 falling moves from 123 ps after CLK falls to 14 ps before it
(with attempt 1); rising 121 ps before. Kept. The grid's configuration
still passes DRC and LVS.
