* ------------------------------------------------------------------
* drivane.inc  Held trim code and conversion timing
* ------------------------------------------------------------------

* Held trim code
* Chosen once at tt by the trim bench, then held at every corner.
.param trim_code   = 9
.param trim_bit0   = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1   = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2   = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3   = {floor(trim_code/8)}

* Conversion timing
* START and STOP fall no earlier than 3.0 ns, because ARM stays high past
* CLK's fall and a tap that falls under an arbiter still deciding can
* stall its decision.
.param t_period    = 5n
.param t_high      = 2.4n
.param start_early = 0.3n
.param start_late  = 1.0n
.param fall_early  = 3.0n
.param fall_late   = 4.0n
.param t_read      = 4.9n

* Encoder bound, q to code and neg
.param b_enc       = 1.5n

* Bench drivers
.param t_edge      = 40p
.param r_source    = 200
