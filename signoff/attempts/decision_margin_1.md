# Core decision margin, attempt 1: launch pull-down

Change: the launch pull-down XLN1 of both lines from 1 um to 3 um, so that
the rising START and STOP edges reach stage 0 sooner.

Run: lines bench at ss_cold on the extracted lines (signoff sim
signoff/drivane.toml lines --corner ss_cold --samples 0).

Result: S5 rises 89 ps earlier after START (1.0446 ns against 1.1328 ns in
the run), with t1/t2 at +0.35 percent and the step at 27.44 ps. Kept.
On the core bench at ss_cold, together with attempt 2, Q52 settles 121 ps
(rising) and 14 ps (falling) before CLK falls, against 150 ps.
